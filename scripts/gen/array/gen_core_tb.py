#!/usr/bin/env python3
"""Writes benches/blocks/kompa_core_tb.sp: the whole kompa_core with ideal drivers."""
import os as _os
ROOT = _os.environ.get("KOMPA_ROOT") or _os.path.abspath(_os.path.join(_os.path.dirname(__file__), "..", "..", ".."))
import random
OUT = ROOT + "/benches/blocks/kompa_core_tb.sp"
TR = 0.1
EMPTY = 0xF
def pc(x): return bin(x).count("1")
rng = random.Random(20240601)
# (data, code) of words 0..15; fixed-seed pattern with the cases that matter
words = [(0x000, 0), (0xFFF, 12), (0x5A5, EMPTY), (0x00F, 4), (0x007, 3), (0x0F0, 4), (0x001, 1), (0x002, 1),
         (0xAAA, 6), (0x555, 6), (0x000, EMPTY), (0x00F, 4)]
while len(words) < 16:
    d = rng.getrandbits(12); words.append((d, pc(d)))
WROW, WDATA = 5, 0x3C0          # the write in this bench: 0x3C0 (count 4) over 0x0F0
searches = [0x00F, 0x3C0, 0x002, 0x000]

class Wave:
    def __init__(self, v0): self.pts = [(0.0, v0)]; self.v = v0
    def go(self, t, v):
        if v == self.v: return
        self.pts.append((t, self.v)); self.pts.append((t + TR, v)); self.v = v
    def pwl(self): return " ".join(f"{t:.3f}n {v}" for t, v in self.pts)

VH, VL = "{vdd}", "0"
BL = [Wave(VH) for _ in range(12)]; K = [Wave(VH) for _ in range(12)]
BLP = [Wave(VL) for _ in range(4)]; BLPB = [Wave(VL) for _ in range(4)]
PSL = [Wave(VL) for _ in range(4)]; PSLB = [Wave(VL) for _ in range(4)]
WL = [Wave(VL) for _ in range(16)]; WS = [Wave(VH) for _ in range(16)]; WG = [Wave(VL) for _ in range(16)]
PREB, SRCH, SLP, VDDP = Wave(VL), Wave("0"), Wave("0"), Wave(VH)
REFW = Wave("{vdd/2}")
t = 2.0
# write cycle, 10 ns
tw = t
c = pc(WDATA)
for j in range(4):
    BLP[j].go(tw, VH if (c >> j) & 1 else VL); BLPB[j].go(tw, VL if (c >> j) & 1 else VH)
WS[WROW].go(tw + 0.1, VL); WG[WROW].go(tw + 0.1, VH)   # WS low and WG high first (notes/kompa_cell7_set.md)
WL[WROW].go(tw + 0.6, VH); WS[WROW].go(tw + 3.6, VH); WG[WROW].go(tw + 3.6, VL)
for b in range(12):
    if not (WDATA >> b) & 1: BL[b].go(tw + 4.0, VL)
WL[WROW].go(tw + 6.0, VL)
for b in range(12): BL[b].go(tw + 6.5, VH)
for j in range(4): BLP[j].go(tw + 6.5, VL); BLPB[j].go(tw + 6.5, VL)
t += 10.0
words[WROW] = (WDATA, c)
ts = []
for key in searches:
    t0 = t; ts.append(t0)
    kc = pc(key)
    for b in range(12):
        if not (key >> b) & 1: K[b].go(t0, VL)
    PREB.go(t0 + 0.5, VH)
    for j in range(4):
        if (kc >> j) & 1: PSL[j].go(t0 + 0.7, VH)
        else: PSLB[j].go(t0 + 0.7, VH)
    SRCH.go(t0 + 0.6, "1"); SRCH.go(t0 + 10.0, "0"); PREB.go(t0 + 10.0, VL)
    for b in range(12): K[b].go(t0 + 10.0, VH)
    for j in range(4): PSL[j].go(t0 + 10.0, VL); PSLB[j].go(t0 + 10.0, VL)
    t += 20.0
# REF step of +50 mV in precharge (SAE low), for the REF input capacitance
t_ref = t + 1.0
REFW.go(t_ref, "{vdd/2+0.05}")
t += 3.0
t_sleep = t
SLP.go(t_sleep, VH); VDDP.go(t_sleep + 0.2, VL); PREB.go(t_sleep + 0.2, VL)
for w in BL + K: w.go(t_sleep, VL)
REFW.go(t_sleep + 0.2, VL)
t_end = t_sleep + 6.0

L = []; a = L.append
a("* kompa_core_tb -- the whole kompa_core (16 word rows + replica row, wire loads) with ideal drivers")
a("* Contents: set by .ic (a fixed-seed pattern with two empty words, a duplicate word, same-count")
a(f"* neighbours), then one write (0x{WDATA:03X} over row {WROW}: WS low and WG high, WL up\n* 0.5 ns later with BL high, WS and WG back 3 ns later, BL data 2 ns), then four")
a("* searches (two hits at once, the written row, the D6 same-count neighbour, the all-zero key next to an")
a("* empty word). FEN and SAE are ideal as in kompa_row_tb: FEN when RPML < 0.3*vdd, SAE when")
a("* RDML < REF - 0.25 V, each about 60 ps later. Prints the flags' errors, the line capacitances as")
a("* the drivers see them (charge over one edge / vdd), the REF input capacitance of one latch (a 50 mV")
a("* step of REF with SAE low) and the REF kickback charge of one SAE edge, and the array's sleep leakage")
a("* (VDDP off, every line low, WS = VDD: current from VDD and the WS drivers, last 2 ns of 6 ns).")
a("* Ends with BLOCK PASS or BLOCK FAIL.")
a("")
a("* corner (edit these three lines for another corner)")
a(".lib cornerMOSlv.lib mos_tt")
a(".param vdd=1.2")
a(".temp 27")
a("")
for f in ["kompa_cell7", "kompa_cell7r", "kompa_cell10", "kompa_cell10r", "kompa_sense", "kompa_sense_r", "kompa_core"]:
    a(f".include ../../spice/{f}.sp")
a("")
a("* the array supply node is VDDA, not VDD: ngspice wraps a node token of an instance line with more than\n* about 100 nodes in braces when it matches a .param name (here vdd), which cuts the node off (notes/)")
a("VVDD VDDA 0 {vdd}")
a("VVDDP VDDP 0 PWL(" + VDDP.pwl() + ")")
a("VREF REF 0 PWL(" + REFW.pwl() + ")")
a("")
ports = ([f"BL{b}" for b in range(12)] + [f"BLP{j}" for j in range(4)] + [f"BLPB{j}" for j in range(4)]
         + [f"K{b}" for b in range(12)] + [f"PSL{j}" for j in range(4)] + [f"PSLB{j}" for j in range(4)]
         + [f"WL{w}" for w in range(16)] + [f"WS{w}" for w in range(16)] + [f"WG{w}" for w in range(16)]
         + ["PREB", "FEN", "SAE", "REF", "SLP"] + [f"HITN{w}" for w in range(16)] + [f"MISSN{w}" for w in range(16)]
         + ["RPML", "RDML", "VDDA", "VDDP", "0"])
line = "XC"
for p in ports:
    if len(line) + len(p) + 1 > 100: a(line); line = "+"
    line += " " + p
a(line + " kompa_core")
a("")
a("* stored contents (word: data, code)")
for w, (d, cc) in enumerate(words):
    a(f"* word {w}: data 0x{d:03X} code {cc:04b}" + (" (empty)" if cc == EMPTY else ""))
for w, (d, cc) in enumerate(words if False else [(0x0F0, 4) if i == WROW else x for i, x in enumerate(words)]):
    ics = []
    for b in range(12):
        q = (d >> b) & 1
        ics.append(f"v(xc.xr{w}b{b}.q)={'{vdd}' if q else 0} v(xc.xr{w}b{b}.qb)={0 if q else '{vdd}'}")
    for j in range(4):
        q = (cc >> j) & 1
        ics.append(f"v(xc.xr{w}p{j}.q)={'{vdd}' if q else 0} v(xc.xr{w}p{j}.qb)={0 if q else '{vdd}'}")
    for k in range(0, len(ics), 2):
        a(".ic " + " ".join(ics[k:k + 2]))
a("")
a("* ideal drivers")
for b in range(12): a(f"VBL{b} BL{b} 0 PWL(" + BL[b].pwl() + ")")
for b in range(12): a(f"VK{b} K{b} 0 PWL(" + K[b].pwl() + ")")
for j in range(4):
    a(f"VBLP{j} BLP{j} 0 PWL(" + BLP[j].pwl() + ")")
    a(f"VBLPB{j} BLPB{j} 0 PWL(" + BLPB[j].pwl() + ")")
    a(f"VPSL{j} PSL{j} 0 PWL(" + PSL[j].pwl() + ")")
    a(f"VPSLB{j} PSLB{j} 0 PWL(" + PSLB[j].pwl() + ")")
for w in range(16):
    a(f"VWL{w} WL{w} 0 PWL(" + WL[w].pwl() + ")")
    a(f"VWS{w} WS{w} 0 PWL(" + WS[w].pwl() + ")")
    a(f"VWG{w} WG{w} 0 PWL(" + WG[w].pwl() + ")")
a("VPREB PREB 0 PWL(" + PREB.pwl() + ")")
a("VSLP SLP 0 PWL(" + SLP.pwl() + ")")
a("VSRCH SRCH 0 PWL(" + SRCH.pwl() + ")")
a("BFENR FENR 0 V = v(SRCH) / (1 + exp((v(RPML) - 0.3*vdd) / 0.01))")
a("RFEN FENR FENC 1k")
a("CFEN FENC 0 50f")
a("BFEN FEN 0 V = vdd / (1 + exp((0.5 - v(FENC)) / 0.02))")
a("BSAER SAER 0 V = v(SRCH) / (1 + exp((v(RDML) - v(REF) + 0.25) / 0.01))")
a("RSAE SAER SAEC 1k")
a("CSAE SAEC 0 50f")
a("BSAE SAE 0 V = vdd / (1 + exp((0.5 - v(SAEC)) / 0.02))")
a("")
a(".options method=gear reltol=1e-3")
a(".control")
a("set num_threads=1")
sv = ["v(VDDA)", "v(SAE)", "v(FEN)", "v(RDML)", "v(RPML)"] + [f"v(HITN{w})" for w in range(16)] + [f"v(MISSN{w})" for w in range(16)]
sv += ["i(VVDD)", "i(VREF)", "i(VWL5)", "i(VWS5)", "i(VBL0)", "i(VBLP2)", "i(VBLPB0)", "i(VK0)", "i(VPSL2)", "i(VPSLB0)"]
sv += [f"i(VWS{w})" for w in range(16) if w != 5]
sv += [f"v(xc.xr{WROW}b{b}.q)" for b in range(12)] + [f"v(xc.xr{WROW}p{j}.q)" for j in range(4)]
for k in range(0, len(sv), 12): a("save " + " ".join(sv[k:k + 12]))
a(f"tran 50p {t_end:.1f}n")
a("let vsup = v(VDDA)[0]")
a("echo vdd = $&vsup")
a("meas tran vdd find v(VDDA) at=1n")
a("let lv_half = vdd/2")
a("let nbad = 0")
a("let nmeas = 0")
a(f"* --- the write: row {WROW} bits after it")
a("let werr = 0")
for b in range(12):
    e = (WDATA >> b) & 1
    a(f"meas tran qb{b} find v(xc.xr{WROW}b{b}.q) at={tw + 9.0:.2f}n")
    a(f"if qb{b} {'<' if e else '>'} lv_half"); a("  let werr = werr + 1"); a("end")
for j in range(4):
    e = (c >> j) & 1
    a(f"meas tran qp{j} find v(xc.xr{WROW}p{j}.q) at={tw + 9.0:.2f}n")
    a(f"if qp{j} {'<' if e else '>'} lv_half"); a("  let werr = werr + 1"); a("end")
a("echo write_errors = $&werr")
a("if werr > 0"); a("  let nbad = nbad + 1"); a("end")
a("* --- searches: every flag of every search")
a("let serr = 0")
for k, (t0, key) in enumerate(zip(ts, searches)):
    hits = [w for w, (d, cc) in enumerate(words) if cc != EMPTY and d == key]
    a(f"* search {k}: key 0x{key:03X}, expected hits {hits}")
    a(f"meas tran tsae{k} when v(SAE)=$&lv_half rise=1 td={t0:.2f}n")
    a(f"if tsae{k} > {t0:.2f}n and tsae{k} < {t0 + 10:.2f}n"); a("  let nmeas = nmeas + 1"); a("end")
    for w in range(16):
        a(f"meas tran h{k}w{w} find v(HITN{w}) at={t0 + 9.5:.2f}n")
        a(f"meas tran m{k}w{w} find v(MISSN{w}) at={t0 + 9.5:.2f}n")
        if w in hits:
            a(f"if h{k}w{w} > lv_half or m{k}w{w} < lv_half")
        else:
            a(f"if m{k}w{w} > lv_half or h{k}w{w} < lv_half")
        a("  let serr = serr + 1"); a("end")
a("echo search_flag_errors = $&serr")
a("if serr > 0"); a("  let nbad = nbad + 1"); a("end")
a(f"if nmeas < {len(searches)}"); a("  let nbad = nbad + 1"); a("end")
a("* --- line capacitances: charge through the ideal source over one edge (edge - 50 ps .. + 1 ns) / vdd")
def capm(name, src, tedge):
    a(f"meas tran q_{name} integ i({src}) from={tedge - 0.05:.3f}n to={tedge + 1.0:.3f}n")
    a(f"let c_{name}_ff = abs(q_{name}) / vdd * 1e15")
    a(f"echo c_{name}_ff = $&c_{name}_ff")
capm("wl", "VWL5", tw + 0.6)
capm("ws", "VWS5", tw + 0.1)
capm("bl", "VBL0", tw + 4.0)
capm("blp", "VBLP2", tw)
capm("blpb", "VBLPB0", tw)
capm("k", "VK0", ts[1])
capm("psl", "VPSL2", ts[0] + 0.7)
capm("pslb", "VPSLB0", ts[0] + 0.7)
a("* REF: 50 mV step with SAE low; one latch = (total - 11 fF wire) / 17")
a(f"meas tran q_ref integ i(VREF) from={t_ref - 0.05:.3f}n to={t_ref + 1.0:.3f}n")
a("let c_ref_total_ff = abs(q_ref) / 0.05 * 1e15")
a("let c_ref_latch_ff = (c_ref_total_ff - 11) / 17")
a("echo c_ref_total_ff = $&c_ref_total_ff")
a("echo c_ref_one_latch_ff = $&c_ref_latch_ff")
a("* REF kickback: charge into REF over SAE rising (search 0), 17 latches")
a("let tk1 = tsae0 + 100p")
a(f"meas tran q_kick integ i(VREF) from=$&tsae0 to={ts[0] + 9.0:.3f}n")
a("let q_kick_fc = q_kick * 1e15")
a("echo ref_kick_charge_fc = $&q_kick_fc")
a("meas tran q_kick1 integ i(VREF) from=$&tsae0 to=$&tk1")
a("let q_kick1_fc = q_kick1 * 1e15")
a("echo ref_kick_charge_first100ps_fc = $&q_kick1_fc")
a("* --- sleep leakage of the array: VDD plus the 16 WS drivers, last 2 ns")
a(f"meas tran ivdd avg i(VVDD) from={t_end - 2:.2f}n to={t_end:.2f}n")
a("let iarr = -ivdd")
for w in range(16):
    a(f"meas tran iws{w} avg i(VWS{w}) from={t_end - 2:.2f}n to={t_end:.2f}n")
    a(f"let iarr = iarr - iws{w}")
a("let iarr_ua = iarr * 1e6")
a("let icell_na = iarr / 272 * 1e9")
a("echo array_leak_ua = $&iarr_ua")
a("echo cell_leak_na = $&icell_na")
a("if nbad > 0"); a("  echo BLOCK FAIL"); a("else"); a("  echo BLOCK PASS"); a("end")
a(".endc")
a(".end")
open(OUT, "w").write("\n".join(L) + "\n")
print("wrote", OUT, "t_end", t_end)

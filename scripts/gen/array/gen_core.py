#!/usr/bin/env python3
"""Writes spice/kompa_core.sp: 16 word rows + the replica row, with the estimated wire loads."""
import os as _os
ROOT = _os.environ.get("KOMPA_ROOT") or _os.path.abspath(_os.path.join(_os.path.dirname(__file__), "..", "..", ".."))
OUT = ROOT + "/spice/kompa_core.sp"
ports = ([f"BL{b}" for b in range(12)] + [f"BLP{j}" for j in range(4)] + [f"BLPB{j}" for j in range(4)]
         + [f"K{b}" for b in range(12)] + [f"PSL{j}" for j in range(4)] + [f"PSLB{j}" for j in range(4)]
         + [f"WL{w}" for w in range(16)] + [f"WS{w}" for w in range(16)] + [f"WG{w}" for w in range(16)]
         + ["PREB", "FEN", "SAE", "REF", "SLP"] + [f"HITN{w}" for w in range(16)] + [f"MISSN{w}" for w in range(16)]
         + ["RPML", "RDML", "VDD", "VDDP", "VSS"])
L = []; a = L.append
a("* kompa_core -- the KOMPA-MATCH array: 16 word rows and the replica row, with estimated wire loads")
a("* Ports: BL0..11 BLP0..3 BLPB0..3 K0..11 PSL0..3 PSLB0..3 WL0..15 WS0..15 WG0..15 PREB FEN SAE REF SLP")
a("*        HITN0..15 MISSN0..15 RPML RDML VDD VDDP VSS")
a("* Row w (0..15): XR<w>B<b> kompa_cell7 (b 0..11), XR<w>P<j> kompa_cell10 (j 0..3, j=0 the count's LSB),")
a("* XR<w>S kompa_sense. Chain: DML<w> - bit 11 - ... - bit 0 - FOOT<w> (bit 0 next to the foot); inner")
a("* chain nodes C<w>_<b> sit between bit b and bit b-1. Row nets DML<w>, PML<w>, FOOT<w>.")
a("* Replica row (w = 16, never written: WL and WG at VSS, WS at VDD): XR16B<b> kompa_cell7r, XR16P<j>")
a("* kompa_cell10r (G = VDD in j = 3, the cell farthest from the sense, VSS in j = 0..2), XR16S")
a("* kompa_sense_r; its DML and PML are the ports RDML and RPML; its latch outputs are left unconnected.")
a("* Cells sit on VDD (always on), the sense blocks on VDDP. The blocks are .included by the deck.")
a("* Estimated wire loads (0.2 fF/um; they go when the core is drawn and extracted):")
a("*   column lines, about 55 um over 17 rows:  BL, BLP, BLPB, K, PSL, PSLB  11 fF each")
a("*   row lines, about 65 um:                  WL, WS, WG                    13 fF each")
a("*   DML (bit 11 back to the sense, about 60 um) 12 fF; FOOT (bit 0 to the sense, about 15 um) 3 fF;")
a("*   PML (over the four parameter cells, about 15 um) 3 fF; HITN, MISSN to the flags 2 fF each;")
a("*   sense-column lines PREB, FEN, SAE, REF, SLP (about 55 um) 11 fF each")
a(".subckt kompa_core")
line = "+"
for p in ports:
    if len(line) + len(p) + 1 > 100:
        a(line); line = "+"
    line += " " + p
a(line)
for w in range(17):
    r = w == 16
    a("")
    a(f"* ---- {'replica row (row 17)' if r else f'word row {w}'}")
    dml, pml, foot = ("RDML", "RPML", "FOOT16") if r else (f"DML{w}", f"PML{w}", f"FOOT{w}")
    wl, ws, wg = ("VSS", "VDD", "VSS") if r else (f"WL{w}", f"WS{w}", f"WG{w}")
    for b in range(11, -1, -1):
        nt = dml if b == 11 else f"C{w}_{b+1}"
        nb = foot if b == 0 else f"C{w}_{b}"
        a(f"XR{w}B{b} BL{b} {wl} {ws} {wg} K{b} {nt} {nb} VDD VSS {'kompa_cell7r' if r else 'kompa_cell7'}")
    for j in range(4):
        if r:
            a(f"XR{w}P{j} BLP{j} BLPB{j} VSS PSL{j} PSLB{j} {pml} {'VDD' if j == 3 else 'VSS'} VDD VSS kompa_cell10r")
        else:
            a(f"XR{w}P{j} BLP{j} BLPB{j} {wl} PSL{j} PSLB{j} {pml} VDD VSS kompa_cell10")
    hn, mn = ("RHITN", "RMISSN") if r else (f"HITN{w}", f"MISSN{w}")
    a(f"XR{w}S {dml} {foot} {pml} PREB FEN SAE REF SLP {hn} {mn} VDDP VSS {'kompa_sense_r' if r else 'kompa_sense'}")
    a(f"CW{w}DML {dml} VSS 12f")
    a(f"CW{w}FOOT {foot} VSS 3f")
    a(f"CW{w}PML {pml} VSS 3f")
    a(f"CW{w}HITN {hn} VSS 2f")
    a(f"CW{w}MISSN {mn} VSS 2f")
    if not r:
        a(f"CW{w}WL {wl} VSS 13f")
        a(f"CW{w}WS {ws} VSS 13f")
        a(f"CW{w}WG {wg} VSS 13f")
a("")
a("* ---- column and sense-column wire loads")
for n in ([f"BL{b}" for b in range(12)] + [f"K{b}" for b in range(12)] + [f"BLP{j}" for j in range(4)]
          + [f"BLPB{j}" for j in range(4)] + [f"PSL{j}" for j in range(4)] + [f"PSLB{j}" for j in range(4)]
          + ["PREB", "FEN", "SAE", "REF", "SLP"]):
    a(f"CW{n} {n} VSS 11f")
a(".ends kompa_core")
open(OUT, "w").write("\n".join(L) + "\n")
print("wrote", OUT)

#!/usr/bin/env python3
"""Writes spice/kompa_header.sp (run folder helper; the .sp file is the source)."""
import os as _os
ROOT = _os.environ.get("KOMPA_ROOT") or _os.path.abspath(_os.path.join(_os.path.dirname(__file__), "..", "..", ".."))
import sys
P = dict(
    pd_l=4.0,      # delay pull-up length
    cx_w=1.0, cx_l=2.0,
    hgn_w=1.0,     # header gate pull-down (wake in-rush)
    hdr_w=480.0, hdr_l=0.25, hdr_ng=48,
    detp_w=1.0, detn_w=0.15, detn_l=1.0, deth_w=0.3,
    r2n_l=3.0,
)
for a in sys.argv[1:]:
    k, v = a.split('='); P[k] = float(v)

def fmt(x):
    s = ('%.4f' % x).rstrip('0').rstrip('.')
    return s

def dev(name, d, g, s, b, typ, w, l, c):
    ad = w * 0.29
    pd = 2 * (w + 0.29)
    return ('X%s %s %s %s %s sg13_lv_%s w=%su l=%su ad=%sp as=%sp pd=%su ps=%su' %
            (name, d, g, s, b, typ, fmt(w), fmt(l), fmt(ad), fmt(ad), fmt(pd), fmt(pd)),
            c)

def emit(lines):
    out = []
    for t, c in lines:
        out.append('* ' + c if c else None)
        out.append(t)
    return '\n'.join(x for x in out if x is not None)

ports = (['SLEEP', 'VDDP', 'SLP', 'RSTB'] + ['WL%d' % i for i in range(16)] +
         ['K%d' % i for i in range(12)] + ['PSL%d' % i for i in range(4)] +
         ['PSLB%d' % i for i in range(4)] + ['BL%d' % i for i in range(12)] +
         ['BLP%d' % i for i in range(4)] + ['BLPB%d' % i for i in range(4)] +
         ['WSD%d' % i for i in range(16)] + ['WS%d' % i for i in range(16)] +
         ['H%d' % i for i in range(16)] + ['HANY'] + ['HA%d' % i for i in range(4)] +
         ['HIT%d' % i for i in range(16)] + ['HITANY'] + ['HITADDR%d' % i for i in range(4)] +
         ['VDD', 'VSS'])
clamped = (['WL%d' % i for i in range(16)] + ['K%d' % i for i in range(12)] +
           ['PSL%d' % i for i in range(4)] + ['PSLB%d' % i for i in range(4)] +
           ['BL%d' % i for i in range(12)] + ['BLP%d' % i for i in range(4)] +
           ['BLPB%d' % i for i in range(4)])

hw = P['hdr_w']; hl = P['hdr_l']; ng = int(P['hdr_ng']); wf = hw / ng
z1, z2 = 0.34, 0.38
h_as = wf * (2 * z1 + (ng - 2) / 2 * z2)
h_ad = wf * z2 / 2 * ng
h_ps = 2 * (wf * (2 + (ng - 2) / 2) + 2 * z1 + (ng - 2) / 2 * z2)
h_pd = (wf + z2) * ng

def wrap(words, first, width=110):
    lines, cur = [], first
    for w in words:
        if len(cur) + 1 + len(w) > width:
            lines.append(cur); cur = '+'
        cur += ' ' + w
    lines.append(cur)
    return '\n'.join(lines)

s = []
s.append('''* kompa_header: the always-on domain of KOMPA-MATCH (all on VDD).
*   SLEEP buffer with a delayed sleep entry (>= 12 ns at ff_hot) and an immediate exit,
*   PMOS header VDD -> VDDP, VDDP-up detector, SLP (high = clamp) and RSTB (low = reset the
*   periphery, rises about 1 ns after SLP falls), 56 line clamps, 16 row write-supply drivers
*   WS = NAND(WSD, RSTB), 21 output gates HIT = AND(H, RSTB).
* Ports: SLEEP VDDP SLP RSTB WL0..15 K0..11 PSL0..3 PSLB0..3 BL0..11 BLP0..3 BLPB0..3 WSD0..15
*        WS0..15 H0..15 HANY HA0..3 HIT0..15 HITANY HITADDR0..3 VDD VSS
* Inputs WSD, H, HANY, HA come from VDDP and may float in sleep: every gate they reach has an
* RSTB-gated series NMOS and a parallel RSTB PMOS, so RSTB = 0 alone fixes its output and no
* current flows whatever the floating input does. RSTB is low whenever SLP is high.
* Rules this block must keep (second review of the plan, design review D10 to D13):
*   - a write or search sampled at an edge before SLEEP rose completes before the header, the clamps and the
*     periphery reset act: its WL down, WS back at VDD, its flags set. The plan's way is SLEEP's rise delayed
*     about 1.5 ns into a latch that takes it only while the timing block's BUSY is low; as built here the
*     entry into sleep is delayed by a fixed time (about 20 ns) that outlasts any self-timed write or search,
*     and the BUSY-gated latch and READY are not built yet (signoff/pending, header_busy_ready);
*   - the header is sized to raise VDDP from 0 V, the state after a sleep of milliseconds, within the wake
*     budget; the wake bench and the sleep-current window start from VDDP emptied by a bench switch;
*   - no driver of a clamped line drives it high while the clamps hold (kompa_sldrv and kompa_wrdrv drive
*     K and BL low while RSTB is low, design review D14).
* Leakage figures quoted below are sg13_lv at ff_hot (1.32 V, 85 C): PMOS 4.3 nA/um at L=0.13,
* 2.2 at 0.15, 0.7 at 0.25; NMOS of the same order.
''')

s.append('* Write-supply driver of one row: WS = NAND(WSD, RSTB). 25 fF of cell PMOS sources.')
s.append('.subckt kompa_header_ws WSD RSTB WS VDD VSS')
s.append(emit([
    dev('N1', 'WS', 'WSD', 'n1', 'VSS', 'nmos', 1.0, 0.13,
        '2-stack 1u/1u: WS below 0.1 V in under 0.5 ns at ss_cold; RSTB device at the foot, already on,'),
    dev('N2', 'n1', 'RSTB', 'VSS', 'VSS', 'nmos', 1.0, 0.13, 'so its internal node is at 0 when WSD rises'),
    dev('P1', 'WS', 'WSD', 'VDD', 'VDD', 'pmos', 1.0, 0.13, 'returns WS to VDD in well under 1 ns'),
    dev('P2', 'WS', 'RSTB', 'VDD', 'VDD', 'pmos', 0.15, 0.13, 'holds WS at VDD in reset and sleep only: minimum'),
]))
s.append('.ends kompa_header_ws\n')

s.append('* Output gate: Y = AND(A, RSTB); Y = 0 with no current path while RSTB = 0, whatever A does. 10 fF load.')
s.append('.subckt kompa_header_og A RSTB Y VDD VSS')
s.append(emit([
    dev('N1', 'yb', 'A', 'n1', 'VSS', 'nmos', 0.3, 0.13, 'NAND stack, 0.3u each: its only load is the inverter (about 1.5 fF)'),
    dev('N2', 'n1', 'RSTB', 'VSS', 'VSS', 'nmos', 0.3, 0.13, None),
    dev('P1', 'yb', 'A', 'VDD', 'VDD', 'pmos', 0.3, 0.13, None),
    dev('P2', 'yb', 'RSTB', 'VDD', 'VDD', 'pmos', 0.15, 0.13, 'RSTB pull-up only holds yb high in reset: minimum'),
    dev('P3', 'Y', 'yb', 'VDD', 'VDD', 'pmos', 0.45, 0.15,
        'drives 10 fF; off in sleep, so L=0.15 (half the leakage of 0.13) and W=0.45: about 1 nA'),
    dev('N3', 'Y', 'yb', 'VSS', 'VSS', 'nmos', 0.3, 0.13, 'pulls the output to 0 (on in sleep)'),
]))
s.append('.ends kompa_header_og\n')

s.append(wrap(ports, '.subckt kompa_header'))
s.append('')
s.append('*** SLEEP buffer and delayed sleep entry: X rises slowly (weak PMOS into CX) when SLEEP rises,')
s.append('*** falls at once (NMOS) when SLEEP falls; a SLEEP pulse well short of the delay never reaches hg.')
s.append(emit([
    dev('MIN', 'sb', 'SLEEP', 'VSS', 'VSS', 'nmos', 0.3, 0.13, 'pin buffer: sb = not SLEEP'),
    dev('MIP', 'sb', 'SLEEP', 'VDD', 'VDD', 'pmos', 0.3, 0.2, 'off in sleep: L=0.2 for leakage; sb rise is on the wake path but light'),
    dev('MDP', 'x', 'sb', 'VDD', 'VDD', 'pmos', 0.15, P['pd_l'],
        'weak long pull-up: sets the entry delay with CX (>= 12 ns at ff_hot); never at zero bias on all terminals'),
    dev('MDN', 'x', 'sb', 'VSS', 'VSS', 'nmos', 0.5, 0.13, 'fast discharge of x on wake'),
    dev('MCX', 'xb', 'x', 'xb', 'VDD', 'pmos', P['cx_w'], P['cx_l'],
        'MOS capacitor x to xb, gate on x, channel on xb: inverted while awake, Miller-multiplied as xb falls'),
    dev('MXN', 'xb', 'x', 'VSS', 'VSS', 'nmos', 0.3, 0.13, 'restores the slow x edge; xb = not x'),
    dev('MXP', 'xb', 'x', 'VDD', 'VDD', 'pmos', 0.3, 0.2, 'off in sleep: L=0.2'),
    dev('MGP', 'hg', 'xb', 'VDD', 'VDD', 'pmos', 2.0, 0.13, 'header gate high = header off (entry speed is not critical)'),
    dev('MGN', 'hg', 'xb', 'VSS', 'VSS', 'nmos', P['hgn_w'], 0.13,
        'header gate low on wake: its strength sets the VDDP slew and the in-rush current'),
]))
s.append('')
s.append('*** PMOS header VDD -> VDDP: %d fingers of %s um, L=%s um.' % (ng, fmt(wf), fmt(hl)))
s.append('* L=0.25 has 1/6 the off current of L=0.13 for 1.6x the on resistance (0.7 nA/um off at ff_hot;')
s.append('* 3.6 kohm*um at tt, 3.9 at ss_cold). W=480u: 25 mV drop at 3 mA (tt; 27 mV ss_cold) and 0.24 uA')
s.append('* off-state leakage at ff_hot with VDDP at 0. ad/as/pd/ps as the kit computes them for ng fingers.')
s.append('XHDR VDDP hg VDD VDD sg13_lv_pmos w=%su l=%su ng=%d ad=%sp as=%sp pd=%su ps=%su' %
         (fmt(hw), fmt(hl), ng, fmt(h_ad), fmt(h_as), fmt(h_pd), fmt(h_ps)))
s.append('')
s.append('*** VDDP-up detector: a skewed inverter on VDD with input VDDP (no static current when VDDP is')
s.append('*** at 0 or at VDD). det stays high until VDDP nears VDD; once awake (slpb=1) the stack MH1/MH2')
s.append('*** lowers the trip point, so load dips on VDDP cannot re-assert SLP.')
s.append(emit([
    dev('MDETP', 'det', 'VDDP', 'VDD', 'VDD', 'pmos', P['detp_w'], 0.13, 'strong PMOS: trip point near VDD - |Vtp|'),
    dev('MDETN', 'det', 'VDDP', 'VSS', 'VSS', 'nmos', P['detn_w'], P['detn_l'], 'weak long NMOS: skews the trip point up'),
    dev('MH1', 'det', 'VDDP', 'dh', 'VSS', 'nmos', P['deth_w'], 0.13, 'hysteresis: adds pull-down while awake'),
    dev('MH2', 'dh', 'slpb', 'VSS', 'VSS', 'nmos', P['deth_w'], 0.13, None),
]))
s.append('')
s.append('*** SLP = OR(hg, det): high from the moment the header is turned off until VDDP is back up.')
s.append(emit([
    dev('MOP1', 'op1', 'hg', 'VDD', 'VDD', 'pmos', 1.0, 0.13, 'NOR2 PMOS stack; hg (falls first on wake) next to VDD'),
    dev('MOP2', 'slpb', 'det', 'op1', 'VDD', 'pmos', 1.0, 0.13, 'det (falls last) next to the output'),
    dev('MON1', 'slpb', 'hg', 'VSS', 'VSS', 'nmos', 0.3, 0.13, None),
    dev('MON2', 'slpb', 'det', 'VSS', 'VSS', 'nmos', 0.3, 0.13, None),
    dev('MSP', 'SLP', 'slpb', 'VDD', 'VDD', 'pmos', 0.8, 0.13, 'SLP rise (entry) is not critical: kept weaker than RSTB fall, so RSTB falls first'),
    dev('MSN', 'SLP', 'slpb', 'VSS', 'VSS', 'nmos', 1.0, 0.18, 'SLP fall is on the wake path; off in sleep: L=0.18'),
]))
s.append('')
s.append('*** RSTB: falls with slpb (before SLP rises), rises about 1 ns after SLP falls (weak MRN into r2).')
s.append(emit([
    dev('MRP', 'r2', 'slpb', 'VDD', 'VDD', 'pmos', 0.5, 0.13, 'fast: RSTB falls at once on sleep entry'),
    dev('MRN', 'r2', 'slpb', 'VSS', 'VSS', 'nmos', 0.15, P['r2n_l'], 'weak long pull-down: the 1 ns release delay'),
    dev('MBP', 'RSTB', 'r2', 'VDD', 'VDD', 'pmos', 2.5, 0.18,
        'RSTB driver: 60 fF outside + 37 gate inputs here; off in sleep: L=0.18'),
    dev('MBN', 'RSTB', 'r2', 'VSS', 'VSS', 'nmos', 1.0, 0.13, None),
]))
s.append('')
s.append('*** Line clamps, gated by SLP: NMOS 0.3u/0.13u, tens of uA on (a 100 fF line in a few ns), decades')
s.append('*** above the nA of array leakage into a line (bench: 1.2 uA into BL0 held at 3 mV); small gate load on SLP.')
for n in clamped:
    t, c = dev('C' + n, n, 'SLP', 'VSS', 'VSS', 'nmos', 0.3, 0.13, None)
    s.append(t)
s.append('')
s.append('*** Row write-supply drivers WS = NAND(WSD, RSTB)')
for i in range(16):
    s.append('XWS%d WSD%d RSTB WS%d VDD VSS kompa_header_ws' % (i, i, i))
s.append('')
s.append('*** Output gates: HIT = AND(H, RSTB), HITANY, HITADDR')
for i in range(16):
    s.append('XOH%d H%d RSTB HIT%d VDD VSS kompa_header_og' % (i, i, i))
s.append('XOANY HANY RSTB HITANY VDD VSS kompa_header_og')
for i in range(4):
    s.append('XOA%d HA%d RSTB HITADDR%d VDD VSS kompa_header_og' % (i, i, i))
s.append('.ends kompa_header')
open(ROOT + '/spice/kompa_header.sp', 'w').write('\n'.join(s) + '\n')

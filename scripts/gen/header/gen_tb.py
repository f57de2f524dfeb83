#!/usr/bin/env python3
"""Writes benches/blocks/kompa_header_tb.sp (the .sp file is the source)."""
import os as _os
ROOT = _os.environ.get("KOMPA_ROOT") or _os.path.abspath(_os.path.join(_os.path.dirname(__file__), "..", "..", ".."))
clamped = (['WL%d' % i for i in range(16)] + ['K%d' % i for i in range(12)] +
           ['PSL%d' % i for i in range(4)] + ['PSLB%d' % i for i in range(4)] +
           ['BL%d' % i for i in range(12)] + ['BLP%d' % i for i in range(4)] +
           ['BLPB%d' % i for i in range(4)])
ins = ['WSD%d' % i for i in range(16)] + ['H%d' % i for i in range(16)] + ['HANY'] + ['HA%d' % i for i in range(4)]
outs = ['HIT%d' % i for i in range(16)] + ['HITANY'] + ['HITADDR%d' % i for i in range(4)]
ports = (['SLEEP', 'VDDP_B', 'SLP', 'RSTB'] + clamped + ['WSD%d' % i for i in range(16)] +
         ['WS%d' % i for i in range(16)] + ['H%d' % i for i in range(16)] + ['HANY'] +
         ['HA%d' % i for i in range(4)] + outs + ['VDD', '0'])

def wrap(words, first, width=110):
    lines, cur = [], first
    for w in words:
        if len(cur) + 1 + len(w) > width:
            lines.append(cur); cur = '+'
        cur += ' ' + w
    lines.append(cur)
    return '\n'.join(lines)

s = []
s.append('''* kompa_header_tb: block bench of kompa_header (always-on domain), one corner a run.
* Sequence: asleep from the operating point (VDDP-domain inputs floating near mid-rail, the worst case
* for a current path); SLEEP falls at 50 ns (wake: VDDP, SLP, RSTB); WSD0 pulse at 100 ns (WS0
* fall and rise); H0 pulse at 120 ns (output gate); +2 mA on VDDP at 140-160 ns (3 mA: drop),
* +9 mA at 165-167 ns (10 mA peak); a 5 ns SLEEP pulse at 180 ns that must not sleep; SLEEP rises
* at 200 ns (delayed entry); asleep again, inputs floating from 300 ns; sleep current 420-500 ns.
* Periphery load on VDDP: 3 pF + R for 1 mA. Lines: 20 fF + 100 kohm to VDDP (an idle driver);
* BL0 also 1 Mohm to a separate VDD-level source (array leakage into the line, exaggerated).
* Corner: edit the .lib line, vsup and .temp (tt: mos_tt, vsup=1.2, .temp 27).
.param vsup=1.2
.lib cornerMOSlv.lib mos_tt
.temp 27
.include ../../spice/kompa_header.sp
.options method=gear reltol=1e-3

VVDD VDD 0 {vsup}
VLK vlk 0 {vsup}
* SLEEP: high from the start, falls at 50 ns, 5 ns pulse at 180 ns, rises at 200 ns
VSLEEP SLEEP 0 PWL(0 {vsup} 50n {vsup} 50.1n 0 180n 0 180.1n {vsup} 185n {vsup} 185.1n 0 200n 0 200.1n {vsup})
* level of the VDDP-domain inputs while they float (asleep): 0.45 VDD, near mid-rail
VFL fl 0 PWL(0 {0.45*vsup} 50n {0.45*vsup} 51n 0 300n 0 301n {0.45*vsup})
VPW pw 0 PWL(0 0 100n 0 100.1n {vsup} 110n {vsup} 110.1n 0)
VPH ph 0 PWL(0 0 120n 0 120.1n {vsup} 130n {vsup} 130.1n 0)
BWSD0 WSD0 0 V=v(pw)+v(fl)
BH0 H0 0 V=v(ph)+v(fl)''')
for n in ins:
    if n not in ('WSD0', 'H0'):
        s.append('V%s %s fl 0' % (n, n))
s.append('''
* periphery on VDDP: 3 pF, 1 mA resistive, extra pulsed current (3 mA mean, 10 mA peak)
VAM VDDP_B VDDP 0
CP VDDP 0 3p
RP VDDP 0 {vsup/1m}
IX VDDP 0 PWL(0 0 140n 0 140.5n 2m 160n 2m 160.5n 0 165n 0 165.2n 9m 167n 9m 167.2n 0)
CSLP SLP 0 150f
CRSTB RSTB 0 60f''')
for n in clamped:
    s.append('C%s %s 0 20f' % (n, n))
    s.append('R%s %s VDDP 100k' % (n, n))
s.append('RLKBL0 BL0 vlk 1meg')
for i in range(16):
    s.append('CWS%d WS%d 0 25f' % (i, i))
for n in outs:
    s.append('C%s %s 0 10f' % (n, n))
s.append(wrap(ports, 'XDUT'))
s.append('+ kompa_header')
s.append('''
.control
set num_threads=1
save v(VDD) v(SLEEP) v(VDDP) v(SLP) v(RSTB) v(WSD0) v(WS0) v(H0) v(HIT0) v(BL0) v(xdut.hg) i(VVDD) i(VAM)
tran 20p 500n
let vddval = v(VDD)[0]
let half = vddval/2
* every measure starts from a sentinel that fails its check, so a failed measure cannot pass
let nbad = 0
let t1=1
let t2=1
let t3=1
let t4=1
let t5=1
let t6=1
let t7=1
let t8=1
let t9=1
let t10=0
let v1=0
let v2=0
let v3=0
let v4=0
let v5=9
let v6=9
let v7=0
let v8=9
let v9=9
let v10=0
let v11=9
let i1=1
let i2=1
let i3=1
let v12=0
* wake: SLEEP falls at 50 ns
meas tran t1 trig v(SLEEP) val=half fall=1 targ v(VDDP) val=0.95*vddval rise=1
meas tran t2 trig v(SLEEP) val=half fall=1 targ v(SLP) val=half fall=1
meas tran t3 trig v(SLEEP) val=half fall=1 targ v(RSTB) val=half rise=1
meas tran v1 find v(VDDP) when v(SLP)=half fall=1
meas tran i1 min i(VVDD) from=50n to=60n
* row write supply and output gate
meas tran t4 trig v(WSD0) val=half rise=1 td=90n targ v(WS0) val=0.1 fall=1
meas tran t5 trig v(WSD0) val=half fall=1 td=90n targ v(WS0) val=0.9*vddval rise=1
meas tran t6 trig v(H0) val=half rise=1 td=90n targ v(HIT0) val=half rise=1
meas tran t7 trig v(H0) val=half fall=1 td=90n targ v(HIT0) val=half fall=1
* header drop: 3 mA mean, 10 mA peak; SLP must not move while awake, nor on the short pulse
meas tran v2 avg v(VDDP) from=150n to=160n
meas tran v3 min v(VDDP) from=164n to=170n
meas tran v5 max v(SLP) from=60n to=199n
meas tran v6 max v(xdut.hg) from=175n to=199n
* sleep entry: SLEEP rises at 200 ns
meas tran t8 when v(SLEEP)=half rise=2
meas tran t9 when v(SLP)=half rise=1
meas tran t10 when v(RSTB)=half fall=1
* asleep again, VDDP-domain inputs floating near mid-rail from 300 ns
meas tran i2 avg i(VVDD) from=420n to=500n
meas tran i3 avg i(VAM) from=420n to=500n
meas tran v12 avg v(VDDP) from=420n to=500n
meas tran v4 min v(WS0) from=300n to=500n
meas tran v8 max v(HIT0) from=300n to=500n
meas tran v9 max v(BL0) from=300n to=500n
meas tran v7 min v(WS0) from=0 to=45n
meas tran v10 max v(HIT0) from=0 to=45n
meas tran v11 max v(BL0) from=0 to=45n
let t_wake_vddp95_ns = t1*1e9
let t_wake_slp_ns = t2*1e9
let t_wake_rstb_ns = t3*1e9
let t_rstb_after_slp_ns = (t3-t2)*1e9
let vddp_at_slp_fall_pct = 100*v1/vddval
let i_inrush_peak_ma = -i1*1e3
let t_ws_fall_ns = t4*1e9
let t_ws_rise_ns = t5*1e9
let t_out_rise_ns = t6*1e9
let t_out_fall_ns = t7*1e9
let drop_3ma_mv = (vddval-v2)*1e3
let dip_10ma_mv = (vddval-v3)*1e3
let slp_max_awake_mv = v5*1e3
let hg_max_short_pulse_mv = v6*1e3
let t_sleep_entry_ns = (t9-t8)*1e9
let t_rstb_before_slp_ns = (t9-t10)*1e9
let i_sleep_ua = -i2*1e6
let i_header_off_ua = i3*1e6
let i_gates_sleep_ua = (-i2-i3)*1e6
let vddp_sleep_mv = v12*1e3
let ws_min_sleep_pct = 100*min(v4,v7)/vddval
let hit_max_sleep_mv = max(v8,v10)*1e3
let bl_max_sleep_mv = max(v9,v11)*1e3
echo "t_wake_vddp95_ns = $&t_wake_vddp95_ns"
echo "t_wake_slp_ns = $&t_wake_slp_ns"
echo "t_wake_rstb_ns = $&t_wake_rstb_ns"
echo "t_rstb_after_slp_ns = $&t_rstb_after_slp_ns"
echo "vddp_at_slp_fall_pct = $&vddp_at_slp_fall_pct"
echo "i_inrush_peak_ma = $&i_inrush_peak_ma"
echo "t_ws_fall_ns = $&t_ws_fall_ns"
echo "t_ws_rise_ns = $&t_ws_rise_ns"
echo "t_out_rise_ns = $&t_out_rise_ns"
echo "t_out_fall_ns = $&t_out_fall_ns"
echo "drop_3ma_mv = $&drop_3ma_mv"
echo "dip_10ma_mv = $&dip_10ma_mv"
echo "slp_max_awake_mv = $&slp_max_awake_mv"
echo "hg_max_short_pulse_mv = $&hg_max_short_pulse_mv"
echo "t_sleep_entry_ns = $&t_sleep_entry_ns"
echo "t_rstb_before_slp_ns = $&t_rstb_before_slp_ns"
echo "i_sleep_ua = $&i_sleep_ua"
echo "i_header_off_ua = $&i_header_off_ua"
echo "i_gates_sleep_ua = $&i_gates_sleep_ua"
echo "vddp_sleep_mv = $&vddp_sleep_mv"
echo "ws_min_sleep_pct = $&ws_min_sleep_pct"
echo "hit_max_sleep_mv = $&hit_max_sleep_mv"
echo "bl_max_sleep_mv = $&bl_max_sleep_mv"
* checks (limits from the brief; they hold at every corner)
if t_wake_vddp95_ns > 8
  let nbad = nbad + 1
  echo "check t_wake_vddp95_ns <= 8: FAIL"
end
if vddp_at_slp_fall_pct < 85
  let nbad = nbad + 1
  echo "check vddp_at_slp_fall_pct >= 85: FAIL"
end
if t_rstb_after_slp_ns < 0.5
  let nbad = nbad + 1
  echo "check t_rstb_after_slp_ns >= 0.5: FAIL"
end
if t_rstb_after_slp_ns > 3
  let nbad = nbad + 1
  echo "check t_rstb_after_slp_ns <= 3: FAIL"
end
if t_ws_fall_ns > 0.5
  let nbad = nbad + 1
  echo "check t_ws_fall_ns <= 0.5: FAIL"
end
if t_ws_rise_ns > 1
  let nbad = nbad + 1
  echo "check t_ws_rise_ns <= 1: FAIL"
end
if t_out_rise_ns > 0.4
  let nbad = nbad + 1
  echo "check t_out_rise_ns <= 0.4: FAIL"
end
if t_out_fall_ns > 0.4
  let nbad = nbad + 1
  echo "check t_out_fall_ns <= 0.4: FAIL"
end
if drop_3ma_mv > 30
  let nbad = nbad + 1
  echo "check drop_3ma_mv <= 30: FAIL"
end
if slp_max_awake_mv > 100
  let nbad = nbad + 1
  echo "check slp_max_awake_mv <= 100: FAIL"
end
if hg_max_short_pulse_mv > 100
  let nbad = nbad + 1
  echo "check hg_max_short_pulse_mv <= 100: FAIL"
end
if t_sleep_entry_ns < 12
  let nbad = nbad + 1
  echo "check t_sleep_entry_ns >= 12: FAIL"
end
if t_rstb_before_slp_ns < 0
  let nbad = nbad + 1
  echo "check t_rstb_before_slp_ns >= 0: FAIL"
end
if i_sleep_ua > 0.55
  let nbad = nbad + 1
  echo "check i_sleep_ua <= 0.55: FAIL"
end
if i_sleep_ua < 0
  let nbad = nbad + 1
  echo "check i_sleep_ua >= 0: FAIL"
end
if ws_min_sleep_pct < 95
  let nbad = nbad + 1
  echo "check ws_min_sleep_pct >= 95: FAIL"
end
if hit_max_sleep_mv > 50
  let nbad = nbad + 1
  echo "check hit_max_sleep_mv <= 50: FAIL"
end
if bl_max_sleep_mv > 50
  let nbad = nbad + 1
  echo "check bl_max_sleep_mv <= 50: FAIL"
end
echo "checks_failed = $&nbad"
if nbad = 0
  echo "BLOCK PASS"
else
  echo "BLOCK FAIL"
end
.endc
.end''')
open(ROOT + '/benches/blocks/kompa_header_tb.sp', 'w').write('\n'.join(s) + '\n')

* kompa_fa_tb: block bench of the mirror full adder (tt, 1.2 V, 27 C as written)
* Checks the truth table (all 8 input codes, binary count, 2 ns each) and prints the propagation
* delays of the paths the popcount tree uses: CI->CO, CI->S, A->S (50% to 50%), each output loaded
* by about one adder input plus wire (4 fF). Ends with BLOCK PASS or BLOCK FAIL.
* Corner: edit the .lib line, vdd and .temp (ss_cold: mos_ss 1.08 V -40 C).
.lib cornerMOSlv.lib mos_tt
.include ../../spice/kompa_fa.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-3

VDDP vddp 0 {vdd}
VSS vss 0 0
* binary count: window k = [2k, 2k+2) ns holds A=bit2, B=bit1, CI=bit0
VCI ci 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
VB  b  0 PULSE(0 {vdd} 4n 50p 50p 3.95n 8n)
VA  a  0 PULSE(0 {vdd} 8n 50p 50p 7.95n 16n)
XDUT a b ci s co vddp vss kompa_fa
CS s 0 4f
CCO co 0 4f

.control
set num_threads=1
save a b ci s co vddp
tran 5p 16n
let vsup = v(vddp)[0]
echo vdd = $&vsup
let vh = v(vddp)[0]
let vm = vh/2
let errors = 0
let k = 0
while k < 8
  let tk = 2e-9*k + 1.8e-9
  meas tran vs find v(s) at=$&tk
  meas tran vco find v(co) at=$&tk
  let ea = floor(k/4)
  let eb = floor(k/2) - 2*floor(k/4)
  let ec = k - 2*floor(k/2)
  let tot = ea + eb + ec
  let es = tot - 2*floor(tot/2)
  let eco = floor(tot/2)
  if abs(vs - es*vh) > 0.1*vh
    let errors = errors + 1
  end
  if abs(vco - eco*vh) > 0.1*vh
    let errors = errors + 1
  end
  let k = k + 1
end
* edges of the binary count: CI rises at 2 ns (A=B=0: S rises), at 6 ns (B=1: S falls, CO rises);
* A rises at 8 ns (B=0, CI=0: S rises, CO falls). Each delay is preset to -1: a failed measure reads -1.
let tpd_ci_s_r = -1
let tpd_ci_s_f = -1
let tpd_ci_co_r = -1
let tpd_a_s = -1
meas tran tpd_ci_s_r trig v(ci) val=$&vm rise=1 targ v(s) val=$&vm rise=1
meas tran tpd_ci_s_f trig v(ci) val=$&vm rise=2 targ v(s) val=$&vm fall=1
meas tran tpd_ci_co_r trig v(ci) val=$&vm rise=2 targ v(co) val=$&vm rise=1
meas tran tpd_a_s trig v(a) val=$&vm rise=1 targ v(s) val=$&vm rise=2
let ok = 1
if errors > 0
  let ok = 0
end
if tpd_ci_s_r <= 0 | tpd_ci_s_f <= 0 | tpd_ci_co_r <= 0 | tpd_a_s <= 0
  let ok = 0
end
let p1 = tpd_ci_s_r*1e12
let p2 = tpd_ci_s_f*1e12
let p3 = tpd_ci_co_r*1e12
let p4 = tpd_a_s*1e12
echo "fa.truth_errors = $&errors"
echo "fa.tpd_ci_s_rise_ps = $&p1"
echo "fa.tpd_ci_s_fall_ps = $&p2"
echo "fa.tpd_ci_co_rise_ps = $&p3"
echo "fa.tpd_a_s_rise_ps = $&p4"
if ok = 1
  echo "BLOCK PASS"
else
  echo "BLOCK FAIL"
end
.endc
.end

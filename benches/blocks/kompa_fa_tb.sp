* kompa_fa_tb mirror full adder

.lib cornerMOSlv.lib mos_tt
.include ../../spice/kompa_fa.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-3

VDDP vddp 0 {vdd}

* count A B CI up in binary, one code every 2 ns
VCI ci 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
VB  b  0 PULSE(0 {vdd} 4n 50p 50p 3.95n 8n)
VA  a  0 PULSE(0 {vdd} 8n 50p 50p 7.95n 16n)
XDUT a b ci s co vddp 0 kompa_fa

* load each output with one adder input and its wire
CS s 0 4f
CCO co 0 4f

.control
set num_threads=1
save a b ci s co
tran 5p 16n
let vh = @VDDP[dc]
echo vdd = $&vh
let vm = vh / 2

* check S and CO at the end of every code
let errors = 0
let k = 0
while k < 8
  let tk = 2e-9 * k + 1.8e-9
  let vs = -1
  let vco = -1
  meas tran vs find v(s) at=$&tk
  meas tran vco find v(co) at=$&tk
  let total = floor(k / 4) + floor(k / 2) - 2 * floor(k / 4) + k - 2 * floor(k / 2)
  let es = total - 2 * floor(total / 2)
  let eco = floor(total / 2)
  if (vs = -1) | (abs(vs - es * vh) > 0.1 * vh)
    let errors = errors + 1
    echo "truth error at code $&k: S reads $&vs"
  end
  if (vco = -1) | (abs(vco - eco * vh) > 0.1 * vh)
    let errors = errors + 1
    echo "truth error at code $&k: CO reads $&vco"
  end
  let k = k + 1
end

* time the paths the popcount tree uses
* CI rises at 2 ns (S rises) and at 6 ns (S falls, CO rises), A at 8 ns (S rises, CO falls).
let tpd_ci_s_r = -1
let tpd_ci_s_f = -1
let tpd_ci_co_r = -1
let tpd_a_s = -1
meas tran tpd_ci_s_r trig v(ci) val=$&vm rise=1 targ v(s) val=$&vm rise=1
meas tran tpd_ci_s_f trig v(ci) val=$&vm rise=2 targ v(s) val=$&vm fall=1
meas tran tpd_ci_co_r trig v(ci) val=$&vm rise=2 targ v(co) val=$&vm rise=1
meas tran tpd_a_s trig v(a) val=$&vm rise=1 targ v(s) val=$&vm rise=2
let p1 = tpd_ci_s_r * 1e12
let p2 = tpd_ci_s_f * 1e12
let p3 = tpd_ci_co_r * 1e12
let p4 = tpd_a_s * 1e12
echo "fa.truth_errors = $&errors"
echo "fa.tpd_ci_s_rise_ps = $&p1"
echo "fa.tpd_ci_s_fall_ps = $&p2"
echo "fa.tpd_ci_co_rise_ps = $&p3"
echo "fa.tpd_a_s_rise_ps = $&p4"
if (errors = 0) & (tpd_ci_s_r > 0) & (tpd_ci_s_f > 0) & (tpd_ci_co_r > 0) & (tpd_a_s > 0)
  echo "BLOCK PASS"
else
  echo "BLOCK FAIL"
end
.endc
.end

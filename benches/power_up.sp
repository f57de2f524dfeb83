KOMPA-MATCH power-up bench
.include kompa_dut.sp

* wake at 1200 ns, write word 10 at 1220, search it at 1240, a same-count neighbour key at 1260
VCLK CLK 0 pulse(0 {vdd} 1219.95n 0.1n 0.1n 9.9n 20n)
VWE WE 0 pwl(0 0 1216.8n 0 1216.9n {vdd} 1236.8n {vdd} 1236.9n 0)
VSE SE 0 pwl(0 0 1236.8n 0 1236.9n {vdd})
VVALID VALID 0 pwl(0 0 1216.8n 0 1216.9n {vdd})
VTEST TEST 0 0

* address 10
VADDR0 ADDR0 0 0
VADDR1 ADDR1 0 pwl(0 0 1216.8n 0 1216.9n {vdd})
VADDR2 ADDR2 0 0
VADDR3 ADDR3 0 pwl(0 0 1216.8n 0 1216.9n {vdd})

* data and first key 0x2D6, second key 0x2D5
VD0 D0 0 pwl(0 0 1256.8n 0 1256.9n {vdd})
VD1 D1 0 pwl(0 0 1216.8n 0 1216.9n {vdd} 1256.8n {vdd} 1256.9n 0)
VD2 D2 0 pwl(0 0 1216.8n 0 1216.9n {vdd})
VD3 D3 0 0
VD4 D4 0 pwl(0 0 1216.8n 0 1216.9n {vdd})
VD5 D5 0 0
VD6 D6 0 pwl(0 0 1216.8n 0 1216.9n {vdd})
VD7 D7 0 pwl(0 0 1216.8n 0 1216.9n {vdd})
VD8 D8 0 0
VD9 D9 0 pwl(0 0 1216.8n 0 1216.9n {vdd})
VD10 D10 0 0
VD11 D11 0 0

* SLEEP follows the supply ramp until the wake
* The controller that drives SLEEP sits on the same supply and holds it high from its own power-on reset.
VSLEEP SLEEP 0 pwl(0 0 1u {vdd} 1200n {vdd} 1200.1n 0)

* breakpoints every 250 ps from 1 ns before the wake, as in the sleep bench's busy spans
VGUARD guard 0 pwl(0 0 0.25n 0 r=0 td=1199n)
RGUARD guard 0 1k

.control
set num_threads=1
save v(VDD) i(VDD)
+ v(xdut.xhdr.asleep) v(xdut.xhdr.asleepb) v(xdut.xhdr.hg) v(xdut.vddp) v(xdut.rstb) v(xdut.slp) v(xdut.ready)
+ v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11)
+ v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3)
+ xdut.xcore.xr0.xb0.q xdut.xcore.xr0.xb1.q xdut.xcore.xr0.xb2.q xdut.xcore.xr0.xb3.q xdut.xcore.xr0.xb4.q xdut.xcore.xr0.xb5.q xdut.xcore.xr0.xb6.q xdut.xcore.xr0.xb7.q xdut.xcore.xr0.xb8.q xdut.xcore.xr0.xb9.q xdut.xcore.xr0.xb10.q xdut.xcore.xr0.xb11.q xdut.xcore.xr0.xp0.q xdut.xcore.xr0.xp1.q xdut.xcore.xr0.xp2.q xdut.xcore.xr0.xp3.q
+ xdut.xcore.xr1.xb0.q xdut.xcore.xr1.xb1.q xdut.xcore.xr1.xb2.q xdut.xcore.xr1.xb3.q xdut.xcore.xr1.xb4.q xdut.xcore.xr1.xb5.q xdut.xcore.xr1.xb6.q xdut.xcore.xr1.xb7.q xdut.xcore.xr1.xb8.q xdut.xcore.xr1.xb9.q xdut.xcore.xr1.xb10.q xdut.xcore.xr1.xb11.q xdut.xcore.xr1.xp0.q xdut.xcore.xr1.xp1.q xdut.xcore.xr1.xp2.q xdut.xcore.xr1.xp3.q
+ xdut.xcore.xr2.xb0.q xdut.xcore.xr2.xb1.q xdut.xcore.xr2.xb2.q xdut.xcore.xr2.xb3.q xdut.xcore.xr2.xb4.q xdut.xcore.xr2.xb5.q xdut.xcore.xr2.xb6.q xdut.xcore.xr2.xb7.q xdut.xcore.xr2.xb8.q xdut.xcore.xr2.xb9.q xdut.xcore.xr2.xb10.q xdut.xcore.xr2.xb11.q xdut.xcore.xr2.xp0.q xdut.xcore.xr2.xp1.q xdut.xcore.xr2.xp2.q xdut.xcore.xr2.xp3.q
+ xdut.xcore.xr3.xb0.q xdut.xcore.xr3.xb1.q xdut.xcore.xr3.xb2.q xdut.xcore.xr3.xb3.q xdut.xcore.xr3.xb4.q xdut.xcore.xr3.xb5.q xdut.xcore.xr3.xb6.q xdut.xcore.xr3.xb7.q xdut.xcore.xr3.xb8.q xdut.xcore.xr3.xb9.q xdut.xcore.xr3.xb10.q xdut.xcore.xr3.xb11.q xdut.xcore.xr3.xp0.q xdut.xcore.xr3.xp1.q xdut.xcore.xr3.xp2.q xdut.xcore.xr3.xp3.q
+ xdut.xcore.xr4.xb0.q xdut.xcore.xr4.xb1.q xdut.xcore.xr4.xb2.q xdut.xcore.xr4.xb3.q xdut.xcore.xr4.xb4.q xdut.xcore.xr4.xb5.q xdut.xcore.xr4.xb6.q xdut.xcore.xr4.xb7.q xdut.xcore.xr4.xb8.q xdut.xcore.xr4.xb9.q xdut.xcore.xr4.xb10.q xdut.xcore.xr4.xb11.q xdut.xcore.xr4.xp0.q xdut.xcore.xr4.xp1.q xdut.xcore.xr4.xp2.q xdut.xcore.xr4.xp3.q
+ xdut.xcore.xr5.xb0.q xdut.xcore.xr5.xb1.q xdut.xcore.xr5.xb2.q xdut.xcore.xr5.xb3.q xdut.xcore.xr5.xb4.q xdut.xcore.xr5.xb5.q xdut.xcore.xr5.xb6.q xdut.xcore.xr5.xb7.q xdut.xcore.xr5.xb8.q xdut.xcore.xr5.xb9.q xdut.xcore.xr5.xb10.q xdut.xcore.xr5.xb11.q xdut.xcore.xr5.xp0.q xdut.xcore.xr5.xp1.q xdut.xcore.xr5.xp2.q xdut.xcore.xr5.xp3.q
+ xdut.xcore.xr6.xb0.q xdut.xcore.xr6.xb1.q xdut.xcore.xr6.xb2.q xdut.xcore.xr6.xb3.q xdut.xcore.xr6.xb4.q xdut.xcore.xr6.xb5.q xdut.xcore.xr6.xb6.q xdut.xcore.xr6.xb7.q xdut.xcore.xr6.xb8.q xdut.xcore.xr6.xb9.q xdut.xcore.xr6.xb10.q xdut.xcore.xr6.xb11.q xdut.xcore.xr6.xp0.q xdut.xcore.xr6.xp1.q xdut.xcore.xr6.xp2.q xdut.xcore.xr6.xp3.q
+ xdut.xcore.xr7.xb0.q xdut.xcore.xr7.xb1.q xdut.xcore.xr7.xb2.q xdut.xcore.xr7.xb3.q xdut.xcore.xr7.xb4.q xdut.xcore.xr7.xb5.q xdut.xcore.xr7.xb6.q xdut.xcore.xr7.xb7.q xdut.xcore.xr7.xb8.q xdut.xcore.xr7.xb9.q xdut.xcore.xr7.xb10.q xdut.xcore.xr7.xb11.q xdut.xcore.xr7.xp0.q xdut.xcore.xr7.xp1.q xdut.xcore.xr7.xp2.q xdut.xcore.xr7.xp3.q
+ xdut.xcore.xr8.xb0.q xdut.xcore.xr8.xb1.q xdut.xcore.xr8.xb2.q xdut.xcore.xr8.xb3.q xdut.xcore.xr8.xb4.q xdut.xcore.xr8.xb5.q xdut.xcore.xr8.xb6.q xdut.xcore.xr8.xb7.q xdut.xcore.xr8.xb8.q xdut.xcore.xr8.xb9.q xdut.xcore.xr8.xb10.q xdut.xcore.xr8.xb11.q xdut.xcore.xr8.xp0.q xdut.xcore.xr8.xp1.q xdut.xcore.xr8.xp2.q xdut.xcore.xr8.xp3.q
+ xdut.xcore.xr9.xb0.q xdut.xcore.xr9.xb1.q xdut.xcore.xr9.xb2.q xdut.xcore.xr9.xb3.q xdut.xcore.xr9.xb4.q xdut.xcore.xr9.xb5.q xdut.xcore.xr9.xb6.q xdut.xcore.xr9.xb7.q xdut.xcore.xr9.xb8.q xdut.xcore.xr9.xb9.q xdut.xcore.xr9.xb10.q xdut.xcore.xr9.xb11.q xdut.xcore.xr9.xp0.q xdut.xcore.xr9.xp1.q xdut.xcore.xr9.xp2.q xdut.xcore.xr9.xp3.q
+ xdut.xcore.xr10.xb0.q xdut.xcore.xr10.xb1.q xdut.xcore.xr10.xb2.q xdut.xcore.xr10.xb3.q xdut.xcore.xr10.xb4.q xdut.xcore.xr10.xb5.q xdut.xcore.xr10.xb6.q xdut.xcore.xr10.xb7.q xdut.xcore.xr10.xb8.q xdut.xcore.xr10.xb9.q xdut.xcore.xr10.xb10.q xdut.xcore.xr10.xb11.q xdut.xcore.xr10.xp0.q xdut.xcore.xr10.xp1.q xdut.xcore.xr10.xp2.q xdut.xcore.xr10.xp3.q
+ xdut.xcore.xr11.xb0.q xdut.xcore.xr11.xb1.q xdut.xcore.xr11.xb2.q xdut.xcore.xr11.xb3.q xdut.xcore.xr11.xb4.q xdut.xcore.xr11.xb5.q xdut.xcore.xr11.xb6.q xdut.xcore.xr11.xb7.q xdut.xcore.xr11.xb8.q xdut.xcore.xr11.xb9.q xdut.xcore.xr11.xb10.q xdut.xcore.xr11.xb11.q xdut.xcore.xr11.xp0.q xdut.xcore.xr11.xp1.q xdut.xcore.xr11.xp2.q xdut.xcore.xr11.xp3.q
+ xdut.xcore.xr12.xb0.q xdut.xcore.xr12.xb1.q xdut.xcore.xr12.xb2.q xdut.xcore.xr12.xb3.q xdut.xcore.xr12.xb4.q xdut.xcore.xr12.xb5.q xdut.xcore.xr12.xb6.q xdut.xcore.xr12.xb7.q xdut.xcore.xr12.xb8.q xdut.xcore.xr12.xb9.q xdut.xcore.xr12.xb10.q xdut.xcore.xr12.xb11.q xdut.xcore.xr12.xp0.q xdut.xcore.xr12.xp1.q xdut.xcore.xr12.xp2.q xdut.xcore.xr12.xp3.q
+ xdut.xcore.xr13.xb0.q xdut.xcore.xr13.xb1.q xdut.xcore.xr13.xb2.q xdut.xcore.xr13.xb3.q xdut.xcore.xr13.xb4.q xdut.xcore.xr13.xb5.q xdut.xcore.xr13.xb6.q xdut.xcore.xr13.xb7.q xdut.xcore.xr13.xb8.q xdut.xcore.xr13.xb9.q xdut.xcore.xr13.xb10.q xdut.xcore.xr13.xb11.q xdut.xcore.xr13.xp0.q xdut.xcore.xr13.xp1.q xdut.xcore.xr13.xp2.q xdut.xcore.xr13.xp3.q
+ xdut.xcore.xr14.xb0.q xdut.xcore.xr14.xb1.q xdut.xcore.xr14.xb2.q xdut.xcore.xr14.xb3.q xdut.xcore.xr14.xb4.q xdut.xcore.xr14.xb5.q xdut.xcore.xr14.xb6.q xdut.xcore.xr14.xb7.q xdut.xcore.xr14.xb8.q xdut.xcore.xr14.xb9.q xdut.xcore.xr14.xb10.q xdut.xcore.xr14.xb11.q xdut.xcore.xr14.xp0.q xdut.xcore.xr14.xp1.q xdut.xcore.xr14.xp2.q xdut.xcore.xr14.xp3.q
+ xdut.xcore.xr15.xb0.q xdut.xcore.xr15.xb1.q xdut.xcore.xr15.xb2.q xdut.xcore.xr15.xb3.q xdut.xcore.xr15.xb4.q xdut.xcore.xr15.xb5.q xdut.xcore.xr15.xb6.q xdut.xcore.xr15.xb7.q xdut.xcore.xr15.xb8.q xdut.xcore.xr15.xb9.q xdut.xcore.xr15.xb10.q xdut.xcore.xr15.xb11.q xdut.xcore.xr15.xp0.q xdut.xcore.xr15.xp1.q xdut.xcore.xr15.xp2.q xdut.xcore.xr15.xp3.q

* ramp the macro's supply and the input buffers' from 0 V in 1 us
let supply = @vdd[dc]
alter @vdd[pwl] = [ 0 0 1e-6 $&supply ]
alter @vbuf[pwl] = [ 0 0 1e-6 $&supply ]

* 1 pS from every node to ground, not kompa_dut.sp's 100 pS, which could add up to 2.2 uA to the current
option rshunt=1e12

* Hold every step to 200 ps, the ramp included. With 2 ns and with 500 ps steps the run stopped
* with 'timestep too small' at ss_cold while the array's latches resolved together near 0.69 V.
stop when time gt 1000n
tran 0.5n 1280n 0 0.2n uic
echo "power_up: ramp done"
delete all
stop when time gt 1200n
resume
echo "power_up: waking"
delete all
resume
echo "power_up: simulated to 1280 ns"

* keys, bits 0 to 11, and their count 6 as code bits 0 to 3
compose first_key values 0 1 1 0 1 0 1 1 0 1 0 0
compose second_key values 1 0 1 0 1 0 1 1 0 1 0 0
compose key_code values 0 1 1 0
let high = 0.75*supply
let low = 0.25*supply
let failed = 0

* read the always-on state before the wake
let latch_supply = -99
let asleep = -99
let header_gate = -99
let vddp = -99
let rstb = -99
let clamp = -99
meas tran latch_supply find v(VDD) when v(xdut.xhdr.asleep)=v(xdut.xhdr.asleepb) rise=last
meas tran asleep find v(xdut.xhdr.asleep) at=1199n
meas tran header_gate find v(xdut.xhdr.hg) at=1199n
meas tran vddp find v(xdut.vddp) at=1199n
meas tran rstb find v(xdut.rstb) at=1199n
meas tran clamp find v(xdut.slp) at=1199n
let failed = failed + (latch_supply lt -9) + (asleep lt -9) + (header_gate lt -9) + (vddp lt -9) + (rstb lt -9) + (clamp lt -9)

* VDDP under 40% of the supply: an open header lifts it to within 25 mV of the supply in nanoseconds
let state_errors = (asleep lt 0.9*supply) + (header_gate lt 0.9*supply) + (vddp gt 0.4*supply) + (rstb gt 0.1*supply) + (clamp lt 0.9*supply)

* average the supply current from 100 ns after the ramp
let current = 1
meas tran current avg i(VDD) from=1100n to=1195n
let failed = failed + (current gt 0.5)
let i_after_ramp_ua = -current*1e6

* bound it by the specification's sleep current
let current_errors = i_after_ramp_ua gt 2

* read every word as it came up and find which would hit either key
compose first_expected values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose second_expected values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let undecided = 0
let ones = 0
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let first_match = 1
  let second_match = 1
  let bit = 0
  foreach cell xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 xb10 xb11
    let q = -99
    meas tran q find v(xdut.xcore.xr{$word}.{$cell}.q) at=1199n
    let failed = failed + (q lt -9)
    let one = q gt high
    let undecided = undecided + (q le high)*(q ge low)
    let ones = ones + one
    let first_match = first_match*(1 - one*(1 - first_key[bit]))
    let second_match = second_match*(1 - one*(1 - second_key[bit]))
    let bit = bit + 1
  end
  let code_match = 1
  let bit = 0
  foreach cell xp0 xp1 xp2 xp3
    let q = -99
    meas tran q find v(xdut.xcore.xr{$word}.{$cell}.q) at=1199n
    let failed = failed + (q lt -9)
    let one = q gt high
    let zero = q lt low
    let undecided = undecided + (1 - one - zero)
    let ones = ones + one
    let code_match = code_match*(one*key_code[bit] + zero*(1 - key_code[bit]))
    let bit = bit + 1
  end
  let first_expected[$word] = first_match*code_match
  let second_expected[$word] = second_match*code_match
end
let key_matches = mean(first_expected)*16 + mean(second_expected)*16

* set word 10 as written: the first key hits it, the second breaks its chain at bit 1
let first_expected[10] = 1
let second_expected[10] = 0

* find when READY rose after the wake
let half = supply/2
let ready_time = -99
meas tran ready_time when v(xdut.ready)=$&half rise=1 from=1200n
let failed = failed + (ready_time lt -9)
let ready_ns = (ready_time - 1200.05e-9)*1e9
let ready_errors = ready_time gt 1219.8e-9

* compare the flags in sleep, after the write, and after each search
let flag_errors = 0
let first_errors = 0
let second_errors = 0
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let asleep_flag = -99
  let written_flag = -99
  let first_flag = -99
  let second_flag = -99
  meas tran asleep_flag find v(HIT$word) at=1199n
  meas tran written_flag find v(HIT$word) at=1239.5n
  meas tran first_flag find v(HIT$word) at=1259.5n
  meas tran second_flag find v(HIT$word) at=1279.5n
  let failed = failed + (asleep_flag lt -9) + (written_flag lt -9) + (first_flag lt -9) + (second_flag lt -9)
  let flag_errors = flag_errors + (asleep_flag gt low) + (written_flag gt low)
  let first_errors = first_errors + first_expected[$word]*(first_flag lt high) + (1 - first_expected[$word])*(first_flag gt low)
  let second_errors = second_errors + second_expected[$word]*(second_flag lt high) + (1 - second_expected[$word])*(second_flag gt low)
end

* compare HITANY, and HITADDR after the first search with the lowest expected hit
let any_asleep = -99
let any_written = -99
let any_first = -99
let any_second = -99
meas tran any_asleep find v(HITANY) at=1199n
meas tran any_written find v(HITANY) at=1239.5n
meas tran any_first find v(HITANY) at=1259.5n
meas tran any_second find v(HITANY) at=1279.5n
let failed = failed + (any_asleep lt -9) + (any_written lt -9) + (any_first lt -9) + (any_second lt -9)
let flag_errors = flag_errors + (any_asleep gt low) + (any_written gt low)
let first_errors = first_errors + (any_first lt high)
let second_any = vecmax(second_expected)
let second_errors = second_errors + second_any*(any_second lt high) + (1 - second_any)*(any_second gt low)
let lowest = 15
foreach word 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  if first_expected[$word] gt 0.5
    let lowest = $word
  end
end
let weight = 1
foreach bit 0 1 2 3
  let address_bit = -99
  meas tran address_bit find v(HITADDR$bit) at=1259.5n
  let failed = failed + (address_bit lt -9)
  let expected_bit = floor(lowest/weight) - 2*floor(lowest/(2*weight))
  let first_errors = first_errors + expected_bit*(address_bit lt high) + (1 - expected_bit)*(address_bit gt low)
  let weight = 2*weight
end

* print the figures only if every measure ran
if failed gt 0
  echo "power_up: $&failed measures failed, no figure"
else
  let vddp_mv = vddp*1e3
  let rstb_mv = rstb*1e3
  let errors = state_errors + current_errors + undecided + ready_errors + flag_errors + first_errors + second_errors
  echo "supply_v = $&supply"
  echo "latch_set_v = $&latch_supply"
  echo "asleep_v = $&asleep"
  echo "header_gate_v = $&header_gate"
  echo "vddp_mv = $&vddp_mv"
  echo "rstb_mv = $&rstb_mv"
  echo "clamp_v = $&clamp"
  echo "i_after_ramp_ua = $&i_after_ramp_ua"
  echo "cells_at_one = $&ones"
  echo "undecided_cells = $&undecided"
  echo "key_matches = $&key_matches"
  echo "ready_ns = $&ready_ns"
  echo "state_errors = $&state_errors"
  echo "flag_errors = $&flag_errors"
  echo "first_search_errors = $&first_errors"
  echo "second_search_errors = $&second_errors"
  echo "errors = $&errors"
end
.endc
.end

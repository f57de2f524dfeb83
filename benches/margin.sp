KOMPA-MATCH margin bench
.include kompa_dut.sp
.include ../tests/cases/margin_stim.sp

* latch offsets, from tofs
* CLK stays high, so REF floats at its search level and the enables hold. The bench then drives SAE's
* buffer input and ties the match lines of rows 0 to 3 to REF plus TRIP, and a successive approximation
* moves each TRIP to its latch's trip point. The switches are open during the measured searches, so the
* match lines float on their own capacitance there.
.param tofs=85e-9
.model swbench sw vt=0.5 vh=0.1 ron=1 roff=1e12
VOFS OFS 0 pwl(0 0 {tofs-0.1e-9} 0 {tofs} 1)
SSAE XDUT.XTIM.SAE1 SAEF OFS 0 swbench
VSAEF SAEF 0 pulse(0 {vdd} {tofs+0.8e-9} 0.1n 0.1n 1.3n 2.4n)

* clear every flag before each trial with a decision at 100 mV above REF
* The flag latch loads HITN and MISSN by its state, which moves the trip point by tens of mV
* (notes/margin_bench.md), and each measured search follows one that hit nothing.
VCOND COND 0 pulse(0 0.1 {tofs+0.2e-9} 0.1n 0.1n 2.3n 4.8n)

* update window 1.0 ns after each trial's SAE edge, 0.3 ns of area
VGATE GATE 0 pulse(0 1 {tofs+4.2e-9} 0.05n 0.05n 0.25n 4.8n)

* step halved every trial, from 40 mV: reach 80 mV, resolution 0.6 mV
VSTEP STEP 0 pwl(0 0.04 {tofs+5.5e-9} 0.04 {tofs+5.6e-9} 0.02 {tofs+10.3e-9} 0.02 {tofs+10.4e-9} 0.01
+ {tofs+15.1e-9} 0.01 {tofs+15.2e-9} 0.005 {tofs+19.9e-9} 0.005 {tofs+20.0e-9} 0.0025 {tofs+24.7e-9} 0.0025
+ {tofs+24.8e-9} 0.00125 {tofs+29.5e-9} 0.00125 {tofs+29.6e-9} 0.000625)

* rows 0 to 3: match line forced to REF + TRIP, TRIP raised after a hit and lowered after a miss
BF0 F0 0 V = v(XDUT.REF) + v(TRIP0) + v(COND)
SF0 XDUT.XCORE.XR0.DML F0 OFS 0 swbench
CX0 TRIP0 0 1p
BX0 0 TRIP0 I = v(GATE)*v(STEP)*(v(XDUT.HITN0) < v(XDUT.MISSN0) ? 1 : -1)*1e-12/0.3e-9
BF1 F1 0 V = v(XDUT.REF) + v(TRIP1) + v(COND)
SF1 XDUT.XCORE.XR1.DML F1 OFS 0 swbench
CX1 TRIP1 0 1p
BX1 0 TRIP1 I = v(GATE)*v(STEP)*(v(XDUT.HITN1) < v(XDUT.MISSN1) ? 1 : -1)*1e-12/0.3e-9
BF2 F2 0 V = v(XDUT.REF) + v(TRIP2) + v(COND)
SF2 XDUT.XCORE.XR2.DML F2 OFS 0 swbench
CX2 TRIP2 0 1p
BX2 0 TRIP2 I = v(GATE)*v(STEP)*(v(XDUT.HITN2) < v(XDUT.MISSN2) ? 1 : -1)*1e-12/0.3e-9
BF3 F3 0 V = v(XDUT.REF) + v(TRIP3) + v(COND)
SF3 XDUT.XCORE.XR3.DML F3 OFS 0 swbench
CX3 TRIP3 0 1p
BX3 0 TRIP3 I = v(GATE)*v(STEP)*(v(XDUT.HITN3) < v(XDUT.MISSN3) ? 1 : -1)*1e-12/0.3e-9

.control
set num_threads=1
save v(VDD) v(XDUT.VDDP) v(XDUT.SAE) v(XDUT.REF) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(TRIP0) v(TRIP1) v(TRIP2) v(TRIP3)
+ v(XDUT.XCORE.XR0.DML) v(XDUT.XCORE.XR1.DML) v(XDUT.XCORE.XR2.DML) v(XDUT.XCORE.XR3.DML)
+ v(XDUT.HITN0) v(XDUT.HITN1) v(XDUT.HITN2) v(XDUT.HITN3) v(XDUT.MISSN0) v(XDUT.MISSN1) v(XDUT.MISSN2) v(XDUT.MISSN3)
tran 0.1n 118.7n 0 0.1n uic
let half = v(XDUT.VDDP)[length(time)-1]/2

* decision of each latch: its outputs half a rail apart
let split0 = abs(v(XDUT.HITN0) - v(XDUT.MISSN0))
let split1 = abs(v(XDUT.HITN1) - v(XDUT.MISSN1))
let split2 = abs(v(XDUT.HITN2) - v(XDUT.MISSN2))
let split3 = abs(v(XDUT.HITN3) - v(XDUT.MISSN3))
meas tran ta0 when split0=half rise=1 from=32n to=51n
meas tran ta1 when split1=half rise=1 from=32n to=51n
meas tran ta2 when split2=half rise=1 from=32n to=51n
meas tran ta3 when split3=half rise=1 from=32n to=51n
meas tran tb0 when split0=half rise=1 from=72n to=84n
meas tran tb1 when split1=half rise=1 from=72n to=84n
meas tran tb2 when split2=half rise=1 from=72n to=84n
meas tran tb3 when split3=half rise=1 from=72n to=84n

* match line above REF at each decision
let gap0 = v(XDUT.XCORE.XR0.DML) - v(XDUT.REF)
let gap1 = v(XDUT.XCORE.XR1.DML) - v(XDUT.REF)
let gap2 = v(XDUT.XCORE.XR2.DML) - v(XDUT.REF)
let gap3 = v(XDUT.XCORE.XR3.DML) - v(XDUT.REF)
meas tran a0 find gap0 at=ta0
meas tran a1 find gap1 at=ta1
meas tran a2 find gap2 at=ta2
meas tran a3 find gap3 at=ta3
meas tran b0 find gap0 at=tb0
meas tran b1 find gap1 at=tb1
meas tran b2 find gap2 at=tb2
meas tran b3 find gap3 at=tb3

* flags of both searches, and the trip points
meas tran hit0_a find v(HIT0) at=50n
meas tran hit1_a find v(HIT1) at=50n
meas tran hit2_a find v(HIT2) at=50n
meas tran hit3_a find v(HIT3) at=50n
meas tran hit0_b find v(HIT0) at=84.5n
meas tran hit1_b find v(HIT1) at=84.5n
meas tran hit2_b find v(HIT2) at=84.5n
meas tran hit3_b find v(HIT3) at=84.5n
meas tran x0 find v(TRIP0) at=118.6n
meas tran x1 find v(TRIP1) at=118.6n
meas tran x2 find v(TRIP2) at=118.6n
meas tran x3 find v(TRIP3) at=118.6n

* distance from each trip point, on the side of the right answer (row 0 matches 0x002, row 3 matches 0x400)
let match_a_mv = (x0 - a0)*1e3
let foot_mv = (a1 - x1)*1e3
let top_a_mv = (a2 - x2)*1e3
let second_a_mv = (a3 - x3)*1e3
let match_b_mv = (x3 - b3)*1e3
let top_mv = (b2 - x2)*1e3
let other_b0_mv = (b0 - x0)*1e3
let other_b1_mv = (b1 - x1)*1e3
let cases = vector(8)
let cases[0] = match_a_mv
let cases[1] = foot_mv
let cases[2] = top_a_mv
let cases[3] = second_a_mv
let cases[4] = match_b_mv
let cases[5] = top_mv
let cases[6] = other_b0_mv
let cases[7] = other_b1_mv
let margin = vecmin(cases)
let flags_a = (hit0_a gt half) + (hit1_a lt half) + (hit2_a lt half) + (hit3_a lt half)
let flags_b = (hit0_b lt half) + (hit1_b lt half) + (hit2_b lt half) + (hit3_b gt half)
let flags_ok = (flags_a eq 4) and (flags_b eq 4)
let trips = vector(4)
let trips[0] = abs(x0)
let trips[1] = abs(x1)
let trips[2] = abs(x2)
let trips[3] = abs(x3)
let reach = vecmax(trips)
let offset0_mv = x0*1e3
let offset1_mv = x1*1e3
let offset2_mv = x2*1e3
let offset3_mv = x3*1e3
echo "match_a_mv = $&match_a_mv"
echo "foot_mv = $&foot_mv"
echo "top_a_mv = $&top_a_mv"
echo "second_a_mv = $&second_a_mv"
echo "match_b_mv = $&match_b_mv"
echo "top_mv = $&top_mv"
echo "other_b0_mv = $&other_b0_mv"
echo "other_b1_mv = $&other_b1_mv"
echo "offset0_mv = $&offset0_mv"
echo "offset1_mv = $&offset1_mv"
echo "offset2_mv = $&offset2_mv"
echo "offset3_mv = $&offset3_mv"
echo "flags_ok = $&flags_ok"

* A trip point at the end of the approximation's reach was not found: no margin is printed.
if reach lt 0.079
  echo "margin_mv = $&margin"
else
  echo "margin: an offset reached the end of the search (80 mV), no figure"
end
.endc
.end

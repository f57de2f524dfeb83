KOMPA-MATCH margin bench on the fixture (kompa_marginfix)
.include ../spice/kompa_core.sp
.include kompa_marginfix.sp

* supplies, the clock through a kit buffer
VDD VDD 0 {vdd}
VBUF VBUF 0 {vdd}
XBCLK CLK_PIN CLK VBUF 0 sg13g2_buf_2
.ic v(xbclk.net1)={vdd}
XDUT CLK_PIN SE D0 D1 VDD 0 kompa_marginfix

* two searches at 50 MHz, CLK high from the second edge on
* Key 0x001 hits row 1 at 2.5 ns, so the measured search of 0x002 at 22.5 ns finds row 1 after a hit
* (its break next to the foot) and rows 0 and 2 after a miss.
VCLK CLK 0 pwl(0 0 2.45n 0 2.55n {vdd} 12.45n {vdd} 12.55n 0 22.45n 0 22.55n {vdd})
VSE SE 0 {vdd}
VD0 D0 0 pwl(0 {vdd} 14.5n {vdd} 14.6n 0)
VD1 D1 0 pwl(0 0 14.5n 0 14.6n {vdd})

* latch offsets, from tofs
* CLK stays high, so REF floats at its search level and the enables hold. The bench then drives SAE's
* buffer input and ties the match lines of rows 0 to 2 to REF plus TRIP, and a successive approximation
* moves each TRIP to its latch's trip point. The switches are open during the searches, so the match lines
* float on their own capacitance there.
.param tofs=35.5e-9
* 10 ohm switches and 0.3 ns edges on the conditioning step: with 1 ohm and 0.1 ns one ff_hot sample
* stopped with 'timestep too small' in a conditioning decision (notes/margin_fixture.md)
.model swbench sw vt=0.5 vh=0.1 ron=10 roff=1e12
VOFS OFS 0 pwl(0 0 {tofs-0.1e-9} 0 {tofs} 1)
SSAE XDUT.XTIM.SAE1 SAEF OFS 0 swbench
VSAEF SAEF 0 pulse(0 {vdd} {tofs+0.8e-9} 0.1n 0.1n 2.2n 3.1n)

* condition each flag before each trial with a decision 300 mV beyond the trip point
* The flag latch loads HITN and MISSN by its state, which moves the trip point by tens of mV
* (notes/margin_bench.md). Row 1 is conditioned by a hit, as it was before its measured decision, rows 0
* and 2 by a miss. At ss_cold a hit decision and its flag take about 1.8 ns after SAE (REF sits near the
* input pair's threshold), so each SAE pulse is 2.2 ns long and a conditioning hit holds the DML-side
* input nearly off.
VCOND COND 0 pulse(0 0.3 {tofs+0.2e-9} 0.3n 0.3n 2.9n 6.2n)

* update window just before the trial's SAE falls, 0.3 ns of area
VGATE GATE 0 pulse(0 1 {tofs+5.8e-9} 0.05n 0.05n 0.25n 6.2n)

* step halved every trial, from 40 mV: reach 80 mV, resolution 0.6 mV
VSTEP STEP 0 pwl(0 0.04 {tofs+7.0e-9} 0.04 {tofs+7.1e-9} 0.02 {tofs+13.2e-9} 0.02 {tofs+13.3e-9} 0.01
+ {tofs+19.4e-9} 0.01 {tofs+19.5e-9} 0.005 {tofs+25.6e-9} 0.005 {tofs+25.7e-9} 0.0025 {tofs+31.8e-9} 0.0025
+ {tofs+31.9e-9} 0.00125 {tofs+38.0e-9} 0.00125 {tofs+38.1e-9} 0.000625)

* rows 0 to 2: match line forced to REF + TRIP, TRIP raised after a hit and lowered after a miss
BF0 F0 0 V = v(XDUT.REF) + v(TRIP0) + v(COND)
SF0 XDUT.XR0.DML F0 OFS 0 swbench
CX0 TRIP0 0 1p
BX0 0 TRIP0 I = v(GATE)*v(STEP)*(v(XDUT.HITN0) < v(XDUT.MISSN0) ? 1 : -1)*1e-12/0.3e-9
BF1 F1 0 V = v(XDUT.REF) + v(TRIP1) - v(COND)
SF1 XDUT.XR1.DML F1 OFS 0 swbench
CX1 TRIP1 0 1p
BX1 0 TRIP1 I = v(GATE)*v(STEP)*(v(XDUT.HITN1) < v(XDUT.MISSN1) ? 1 : -1)*1e-12/0.3e-9
BF2 F2 0 V = v(XDUT.REF) + v(TRIP2) + v(COND)
SF2 XDUT.XR2.DML F2 OFS 0 swbench
CX2 TRIP2 0 1p
BX2 0 TRIP2 I = v(GATE)*v(STEP)*(v(XDUT.HITN2) < v(XDUT.MISSN2) ? 1 : -1)*1e-12/0.3e-9

* contents: rows 0 to 2 hold 0x002, 0x001 and 0x800, count 0001
.ic v(xdut.xr0.xb0.q)=0 v(xdut.xr0.xb0.qb)={vdd} v(xdut.xr0.xb1.q)={vdd} v(xdut.xr0.xb1.qb)=0
.ic v(xdut.xr1.xb0.q)={vdd} v(xdut.xr1.xb0.qb)=0 v(xdut.xr1.xb1.q)=0 v(xdut.xr1.xb1.qb)={vdd}
.ic v(xdut.xr2.xb0.q)=0 v(xdut.xr2.xb0.qb)={vdd} v(xdut.xr2.xb1.q)=0 v(xdut.xr2.xb1.qb)={vdd}
.ic v(xdut.xr0.xb11.q)=0 v(xdut.xr0.xb11.qb)={vdd} v(xdut.xr1.xb11.q)=0 v(xdut.xr1.xb11.qb)={vdd}
.ic v(xdut.xr2.xb11.q)={vdd} v(xdut.xr2.xb11.qb)=0
.ic v(xdut.xr0.xb2.q)=0 v(xdut.xr0.xb2.qb)={vdd} v(xdut.xr0.xb3.q)=0 v(xdut.xr0.xb3.qb)={vdd} v(xdut.xr0.xb4.q)=0 v(xdut.xr0.xb4.qb)={vdd}
.ic v(xdut.xr0.xb5.q)=0 v(xdut.xr0.xb5.qb)={vdd} v(xdut.xr0.xb6.q)=0 v(xdut.xr0.xb6.qb)={vdd} v(xdut.xr0.xb7.q)=0 v(xdut.xr0.xb7.qb)={vdd}
.ic v(xdut.xr0.xb8.q)=0 v(xdut.xr0.xb8.qb)={vdd} v(xdut.xr0.xb9.q)=0 v(xdut.xr0.xb9.qb)={vdd} v(xdut.xr0.xb10.q)=0 v(xdut.xr0.xb10.qb)={vdd}
.ic v(xdut.xr1.xb2.q)=0 v(xdut.xr1.xb2.qb)={vdd} v(xdut.xr1.xb3.q)=0 v(xdut.xr1.xb3.qb)={vdd} v(xdut.xr1.xb4.q)=0 v(xdut.xr1.xb4.qb)={vdd}
.ic v(xdut.xr1.xb5.q)=0 v(xdut.xr1.xb5.qb)={vdd} v(xdut.xr1.xb6.q)=0 v(xdut.xr1.xb6.qb)={vdd} v(xdut.xr1.xb7.q)=0 v(xdut.xr1.xb7.qb)={vdd}
.ic v(xdut.xr1.xb8.q)=0 v(xdut.xr1.xb8.qb)={vdd} v(xdut.xr1.xb9.q)=0 v(xdut.xr1.xb9.qb)={vdd} v(xdut.xr1.xb10.q)=0 v(xdut.xr1.xb10.qb)={vdd}
.ic v(xdut.xr2.xb2.q)=0 v(xdut.xr2.xb2.qb)={vdd} v(xdut.xr2.xb3.q)=0 v(xdut.xr2.xb3.qb)={vdd} v(xdut.xr2.xb4.q)=0 v(xdut.xr2.xb4.qb)={vdd}
.ic v(xdut.xr2.xb5.q)=0 v(xdut.xr2.xb5.qb)={vdd} v(xdut.xr2.xb6.q)=0 v(xdut.xr2.xb6.qb)={vdd} v(xdut.xr2.xb7.q)=0 v(xdut.xr2.xb7.qb)={vdd}
.ic v(xdut.xr2.xb8.q)=0 v(xdut.xr2.xb8.qb)={vdd} v(xdut.xr2.xb9.q)=0 v(xdut.xr2.xb9.qb)={vdd} v(xdut.xr2.xb10.q)=0 v(xdut.xr2.xb10.qb)={vdd}
.ic v(xdut.xr0.xp0.q)={vdd} v(xdut.xr0.xp0.qb)=0 v(xdut.xr0.xp1.q)=0 v(xdut.xr0.xp1.qb)={vdd}
.ic v(xdut.xr0.xp2.q)=0 v(xdut.xr0.xp2.qb)={vdd} v(xdut.xr0.xp3.q)=0 v(xdut.xr0.xp3.qb)={vdd}
.ic v(xdut.xr1.xp0.q)={vdd} v(xdut.xr1.xp0.qb)=0 v(xdut.xr1.xp1.q)=0 v(xdut.xr1.xp1.qb)={vdd}
.ic v(xdut.xr1.xp2.q)=0 v(xdut.xr1.xp2.qb)={vdd} v(xdut.xr1.xp3.q)=0 v(xdut.xr1.xp3.qb)={vdd}
.ic v(xdut.xr2.xp0.q)={vdd} v(xdut.xr2.xp0.qb)=0 v(xdut.xr2.xp1.q)=0 v(xdut.xr2.xp1.qb)={vdd}
.ic v(xdut.xr2.xp2.q)=0 v(xdut.xr2.xp2.qb)={vdd} v(xdut.xr2.xp3.q)=0 v(xdut.xr2.xp3.qb)={vdd}

* start awake and precharged: VDDP up, K lines high, match lines and REF full, sense outputs reset,
* every flag clear
* Each REF capacitor keeps its charge behind the kit's series resistor, so that inner node is set too.
* Without it REF started near 0 V and was still 23 mV short at the first edge.
.ic v(xdut.vddp)={vdd} v(xdut.ref)={vdd} v(xdut.xtim.xca.1)={vdd} v(xdut.xtim.xcb.1)={vdd} v(xdut.xtim.rb)={vdd}
.ic v(xdut.xtim.krep)={vdd} v(xdut.xtim.kenbr)={vdd}
.ic v(xdut.xsld.kenb)={vdd} v(xdut.xsld.psenb)={vdd} v(xdut.xsld.xp0.sn)={vdd} v(xdut.xsld.xp1.sn)={vdd}
.ic v(xdut.xsld.xp2.sn)={vdd} v(xdut.xsld.xp3.sn)={vdd}
.ic v(xdut.k0)={vdd} v(xdut.k1)={vdd} v(xdut.k2)={vdd} v(xdut.k3)={vdd} v(xdut.k4)={vdd} v(xdut.k5)={vdd}
.ic v(xdut.k6)={vdd} v(xdut.k7)={vdd} v(xdut.k8)={vdd} v(xdut.k9)={vdd} v(xdut.k10)={vdd} v(xdut.k11)={vdd}
.ic v(xdut.xr0.dml)={vdd} v(xdut.xr0.pml)={vdd} v(xdut.xr1.dml)={vdd} v(xdut.xr1.pml)={vdd}
.ic v(xdut.xr2.dml)={vdd} v(xdut.xr2.pml)={vdd} v(xdut.rdml)={vdd} v(xdut.rpml)={vdd}
.ic v(xdut.xf3.dml)={vdd} v(xdut.xf3.pml)={vdd} v(xdut.xf4.dml)={vdd} v(xdut.xf4.pml)={vdd}
.ic v(xdut.xf5.dml)={vdd} v(xdut.xf5.pml)={vdd} v(xdut.xf6.dml)={vdd} v(xdut.xf6.pml)={vdd}
.ic v(xdut.xf7.dml)={vdd} v(xdut.xf7.pml)={vdd} v(xdut.xf8.dml)={vdd} v(xdut.xf8.pml)={vdd}
.ic v(xdut.xf9.dml)={vdd} v(xdut.xf9.pml)={vdd} v(xdut.xf10.dml)={vdd} v(xdut.xf10.pml)={vdd}
.ic v(xdut.xf11.dml)={vdd} v(xdut.xf11.pml)={vdd} v(xdut.xf12.dml)={vdd} v(xdut.xf12.pml)={vdd}
.ic v(xdut.xf13.dml)={vdd} v(xdut.xf13.pml)={vdd} v(xdut.xf14.dml)={vdd} v(xdut.xf14.pml)={vdd}
.ic v(xdut.xf15.dml)={vdd} v(xdut.xf15.pml)={vdd}
.ic v(xdut.hitn0)={vdd} v(xdut.missn0)={vdd} v(xdut.hitn1)={vdd} v(xdut.missn1)={vdd} v(xdut.hitn2)={vdd} v(xdut.missn2)={vdd}
.ic v(xdut.hitn3)={vdd} v(xdut.missn3)={vdd} v(xdut.hitn4)={vdd} v(xdut.missn4)={vdd} v(xdut.hitn5)={vdd} v(xdut.missn5)={vdd}
.ic v(xdut.hitn6)={vdd} v(xdut.missn6)={vdd} v(xdut.hitn7)={vdd} v(xdut.missn7)={vdd} v(xdut.hitn8)={vdd} v(xdut.missn8)={vdd}
.ic v(xdut.hitn9)={vdd} v(xdut.missn9)={vdd} v(xdut.hitn10)={vdd} v(xdut.missn10)={vdd} v(xdut.hitn11)={vdd} v(xdut.missn11)={vdd}
.ic v(xdut.hitn12)={vdd} v(xdut.missn12)={vdd} v(xdut.hitn13)={vdd} v(xdut.missn13)={vdd} v(xdut.hitn14)={vdd} v(xdut.missn14)={vdd}
.ic v(xdut.hitn15)={vdd} v(xdut.missn15)={vdd} v(xdut.rhitn)={vdd} v(xdut.rmissn)={vdd}
.ic v(xdut.xenc.x0)={vdd} v(xdut.xenc.x1)={vdd} v(xdut.xenc.x2)={vdd} v(xdut.xenc.x3)={vdd} v(xdut.xenc.x4)={vdd}
.ic v(xdut.xenc.x5)={vdd} v(xdut.xenc.x6)={vdd} v(xdut.xenc.x7)={vdd} v(xdut.xenc.x8)={vdd} v(xdut.xenc.x9)={vdd}
.ic v(xdut.xenc.x10)={vdd} v(xdut.xenc.x11)={vdd} v(xdut.xenc.x12)={vdd} v(xdut.xenc.x13)={vdd} v(xdut.xenc.x14)={vdd}
.ic v(xdut.xenc.x15)={vdd} v(xdut.xenc.xany)={vdd}

* simulator accuracy as in kompa_dut.sp
.options method=gear reltol=1e-3 trtol=7 abstol=1e-10 klu rshunt=1e10

.control
set num_threads=1
save v(XDUT.VDDP) v(XDUT.SAE) v(XDUT.REF) v(XDUT.H0) v(XDUT.H1) v(XDUT.H2) v(TRIP0) v(TRIP1) v(TRIP2)
+ v(XDUT.XR0.DML) v(XDUT.XR1.DML) v(XDUT.XR2.DML)
+ v(XDUT.HITN0) v(XDUT.HITN1) v(XDUT.HITN2) v(XDUT.MISSN0) v(XDUT.MISSN1) v(XDUT.MISSN2)
+ v(XDUT.H3) v(XDUT.H4) v(XDUT.H5) v(XDUT.H6) v(XDUT.H7) v(XDUT.H8) v(XDUT.H9) v(XDUT.H10) v(XDUT.H11)
+ v(XDUT.H12) v(XDUT.H13) v(XDUT.H14) v(XDUT.H15)
echo "margin_fix: transient to 79 ns"
tran 0.1n 79n 0 0.1n uic
let half = v(XDUT.VDDP)[length(time)-1]/2

* decision of each latch in the measured search: its outputs half a rail apart
let split0 = abs(v(XDUT.HITN0) - v(XDUT.MISSN0))
let split1 = abs(v(XDUT.HITN1) - v(XDUT.MISSN1))
let split2 = abs(v(XDUT.HITN2) - v(XDUT.MISSN2))
meas tran t0 when split0=half rise=1 from=22.5n to=35.5n
meas tran t1 when split1=half rise=1 from=22.5n to=35.5n
meas tran t2 when split2=half rise=1 from=22.5n to=35.5n

* match line above REF at each decision
let gap0 = v(XDUT.XR0.DML) - v(XDUT.REF)
let gap1 = v(XDUT.XR1.DML) - v(XDUT.REF)
let gap2 = v(XDUT.XR2.DML) - v(XDUT.REF)
meas tran a0 find gap0 at=t0
meas tran a1 find gap1 at=t1
meas tran a2 find gap2 at=t2

* flags of both searches, no stray flag on rows 3 to 15, and the trip points
meas tran hit0_a find v(XDUT.H0) at=22n
meas tran hit1_a find v(XDUT.H1) at=22n
meas tran hit2_a find v(XDUT.H2) at=22n
meas tran hit0_b find v(XDUT.H0) at=35n
meas tran hit1_b find v(XDUT.H1) at=35n
meas tran hit2_b find v(XDUT.H2) at=35n
let others = v(XDUT.H3) + v(XDUT.H4) + v(XDUT.H5) + v(XDUT.H6) + v(XDUT.H7) + v(XDUT.H8) + v(XDUT.H9)
+ + v(XDUT.H10) + v(XDUT.H11) + v(XDUT.H12) + v(XDUT.H13) + v(XDUT.H14) + v(XDUT.H15)
meas tran stray max others from=15n to=35n
meas tran x0 find v(TRIP0) at=78.95n
meas tran x1 find v(TRIP1) at=78.95n
meas tran x2 find v(TRIP2) at=78.95n

* distance from each trip point, on the side of the right answer (row 0 matches 0x002)
let match_mv = (x0 - a0)*1e3
let foot_mv = (a1 - x1)*1e3
let top_mv = (a2 - x2)*1e3
let cases = vector(3)
let cases[0] = match_mv
let cases[1] = foot_mv
let cases[2] = top_mv
let margin = vecmin(cases)
let flags_a = (hit0_a lt half) + (hit1_a gt half) + (hit2_a lt half)
let flags_b = (hit0_b gt half) + (hit1_b lt half) + (hit2_b lt half)
let flags_ok = (flags_a eq 3) and (flags_b eq 3) and (stray lt half)
let trips = vector(3)
let trips[0] = abs(x0)
let trips[1] = abs(x1)
let trips[2] = abs(x2)
let reach = vecmax(trips)
let offset0_mv = x0*1e3
let offset1_mv = x1*1e3
let offset2_mv = x2*1e3
let decision0_ns = (t0 - 22.5e-9)*1e9
let decision1_ns = (t1 - 22.5e-9)*1e9
let decision2_ns = (t2 - 22.5e-9)*1e9
echo "match_mv = $&match_mv"
echo "foot_mv = $&foot_mv"
echo "top_mv = $&top_mv"
echo "offset0_mv = $&offset0_mv"
echo "offset1_mv = $&offset1_mv"
echo "offset2_mv = $&offset2_mv"
echo "decision0_ns = $&decision0_ns"
echo "decision1_ns = $&decision1_ns"
echo "decision2_ns = $&decision2_ns"
echo "flags_ok = $&flags_ok"

* A trip point at the end of the approximation's reach was not found: no margin is printed.
if reach lt 0.079
  echo "margin_mv = $&margin"
else
  echo "margin: an offset reached the end of the search (80 mV), no figure"
end
.endc
.end

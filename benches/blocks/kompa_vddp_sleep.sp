* kompa_vddp_sleep long-sleep level of VDDP
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2
.temp 27
.include ../../spice/kompa_cell7.sp
.include ../../spice/kompa_cell7r.sp
.include ../../spice/kompa_cell10.sp
.include ../../spice/kompa_cell10r.sp
.include ../../spice/kompa_sense.sp
.include ../../spice/kompa_sense_r.sp
.include ../../spice/kompa_fa.sp
.include ../../spice/kompa_sldrv.sp
.include ../../spice/kompa_wrdrv.sp
.include ../../spice/kompa_decoder.sp
.include ../../spice/kompa_timing.sp
.include ../../spice/kompa_encoder.sp
.include ../../spice/kompa_header.sp
.include ../../spice/kompa_popcount.sp
.include ../../spice/kompa_core.sp
.include ../../spice/kompa_top.sp

* asleep with every input low: the header's off current against the periphery's leakage sets VDDP
VDD VDDA 0 {vdd}
VSL SLEEP 0 pwl(0 0 0.2n {vdd})
XDUT 0 0 0 0 SLEEP 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ HIT0 HIT1 HIT2 HIT3 HIT4 HIT5 HIT6 HIT7 HIT8 HIT9 HIT10 HIT11 HIT12 HIT13 HIT14 HIT15 HITANY
+ HITADDR0 HITADDR1 HITADDR2 HITADDR3 TDONE TPASS TFAIL0 TFAIL1 TFAIL2 TFAIL3 VDDA 0 kompa_top
.options method=gear reltol=1e-3 abstol=1e-12 klu

* start VDDP at 0 V (a sed copy starts it at VDD) and let it settle
.ic v(xdut.xhdr.asleep)={vdd} v(xdut.xhdr.asleepb)=0 v(xdut.xhdr.hg)={vdd} v(xdut.vddp)=0

.control
set num_threads=1
let vsup = @VDD[dc]
echo vdd = $&vsup
save v(xdut.vddp) i(VDD)
tran 1n 200u 0 2u uic
meas tran vddp_from_0 find v(xdut.vddp) at=200u
meas tran idd_from_0 avg i(VDD) from=150u to=200u
let vddp_mv = vddp_from_0 * 1000
let idd_ua = -idd_from_0 * 1e6
echo vddp_long_sleep_mv = $&vddp_mv
echo i_vdd_long_sleep_ua = $&idd_ua
.endc
.end

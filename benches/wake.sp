KOMPA-MATCH wake bench
.include kompa_dut.sp
.include ../tests/cases/wake_stim.sp
* bench switch: VDDP to ground through 1 ohm until 3 ns
SVDDP XDUT.VDDP 0 SWC 0 SWMOD
VSWC SWC 0 pwl(0 1 2.9n 1 3n 0)
.model SWMOD SW(VT=0.5 VH=0.1 RON=1 ROFF=1e12)
.control
set num_threads=1
save v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(SLEEP_PIN) v(XDUT.VDDP) v(XDUT.READY) v(XDUT.RSTB) i(VDD)
* steps of at most 100 ps, for the reasons in kompa_dut.sp
tran 0.1n 63n 0 0.1n uic
rusage time totiter
set wr_singlescale
set wr_vecnames
wrdata out.txt v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(SLEEP_PIN) v(XDUT.VDDP) v(XDUT.READY) v(XDUT.RSTB) i(VDD)
.endc
.end

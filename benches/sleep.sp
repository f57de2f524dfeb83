KOMPA-MATCH sleep bench
.include kompa_dut.sp
.include ../tests/cases/sleep_stim.sp

.control
set num_threads=1
save v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(XDUT.VDDP) i(VDD) v(XDUT.XCORE.XR6.XB0.Q) v(XDUT.XCORE.XR6.XB1.Q) v(XDUT.XCORE.XR6.XB2.Q) v(XDUT.XCORE.XR6.XB3.Q) v(XDUT.XCORE.XR6.XB4.Q) v(XDUT.XCORE.XR6.XB5.Q) v(XDUT.XCORE.XR6.XB6.Q) v(XDUT.XCORE.XR6.XB7.Q) v(XDUT.XCORE.XR6.XB8.Q) v(XDUT.XCORE.XR6.XB9.Q) v(XDUT.XCORE.XR6.XB10.Q) v(XDUT.XCORE.XR6.XB11.Q) v(XDUT.XCORE.XR6.XP0.Q) v(XDUT.XCORE.XR6.XP1.Q) v(XDUT.XCORE.XR6.XP2.Q) v(XDUT.XCORE.XR6.XP3.Q)

* 1 pS from every node to ground, not kompa_dut.sp's 100 pS, which could add up to 2.2 uA to the sleep current
option rshunt=1e12

* Steps may grow to 2 us while the clock is stopped. In the busy spans before and after the sleep the
* stimulus's breakpoints (VGUARD) hold them to 100 ps, so that no self-timed event of the macro falls inside
* one step.
tran 0.5n 100941n 0 2u uic
rusage time totiter

set wr_singlescale
set wr_vecnames
wrdata out.txt v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(XDUT.VDDP) i(VDD) v(XDUT.XCORE.XR6.XB0.Q) v(XDUT.XCORE.XR6.XB1.Q) v(XDUT.XCORE.XR6.XB2.Q) v(XDUT.XCORE.XR6.XB3.Q) v(XDUT.XCORE.XR6.XB4.Q) v(XDUT.XCORE.XR6.XB5.Q) v(XDUT.XCORE.XR6.XB6.Q) v(XDUT.XCORE.XR6.XB7.Q) v(XDUT.XCORE.XR6.XB8.Q) v(XDUT.XCORE.XR6.XB9.Q) v(XDUT.XCORE.XR6.XB10.Q) v(XDUT.XCORE.XR6.XB11.Q) v(XDUT.XCORE.XR6.XP0.Q) v(XDUT.XCORE.XR6.XP1.Q) v(XDUT.XCORE.XR6.XP2.Q) v(XDUT.XCORE.XR6.XP3.Q)
.endc
.end

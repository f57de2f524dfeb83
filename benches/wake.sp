KOMPA-MATCH wake bench (specification, wake.t_wake_ns; design review D11, D14, D20, D23): the macro starts
* asleep with VDDP and every node of the periphery at 0 V, and a bench switch holds VDDP at 0 V until 1 ns
* before SLEEP falls at t0 = 4 ns (tests/cases/wake_stim.sp); the 50 MHz clock's first rising edge is at
* t0 + 20 ns and each edge searches a stored word. benches/post.py prints t_wake_ns (t0 is SLEEP's 50%
* at the pin), VDDP at t0 and t0 + 10 ns, READY's rise and the macro's supply current while VDDP ramps.
.include kompa_dut.sp
.include ../tests/cases/wake_stim.sp
* bench switch: VDDP to ground through 1 ohm until 3 ns
SVDDP XDUT.VDDP 0 SWC 0 SWMOD
VSWC SWC 0 pwl(0 1 2.9n 1 3n 0)
.model SWMOD SW(VT=0.5 VH=0.1 RON=1 ROFF=1e12)
.control
set num_threads=1
save v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(SLEEP_PIN) v(XDUT.VDDP) v(XDUT.READY) v(XDUT.RSTB) i(VDD)
* steps of at most 100 ps (the tran line's last value): the reasons are in kompa_dut.sp
tran 0.1n 63n 0 0.1n uic
set wr_singlescale
set wr_vecnames
wrdata out.txt v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(SLEEP_PIN) v(XDUT.VDDP) v(XDUT.READY) v(XDUT.RSTB) i(VDD)
.endc
.end

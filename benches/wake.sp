KOMPA-MATCH wake bench: the macro sleeps (SLEEP high from the start; asleep once the sleep latch has taken SLEEP)
* with VDDP held at 0 V by a bench switch from 40 ns (as after a long sleep); the switch opens 1 ns before
* SLEEP falls at t0 = 60 ns; the 50 MHz clock's first edge is at t0 + 20 ns and every edge searches a
* stored word. benches/post.py prints t_wake_ns, from t0 to the valid flags of the
* first correct search, and VDDP at t0.
.include kompa_dut.sp
.include ../tests/cases/wake_stim.sp
* bench switch: 1 ohm from the macro's VDDP to ground from 40 to 59 ns
SVDDP XDUT.VDDP 0 SWC 0 SWMOD
VSWC SWC 0 pwl(0 0 40n 0 40.1n 1 59n 1 59.1n 0)
.model SWMOD SW(VT=0.5 VH=0.1 RON=1 ROFF=1e12)
.control
set num_threads=1
save v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(XDUT.VDDP) i(VDD)
* trtol 20 and steps of at most 100 ps (the tran line's last value): the reasons are in kompa_dut.sp
option trtol=20
tran 0.1n 150n 0 0.1n uic
meas tran i_min min i(VDD) from=59n to=79n
let i_wake_peak_ma = -i_min*1e3
echo "i_wake_peak_ma = $&i_wake_peak_ma"
set wr_singlescale
set wr_vecnames
wrdata out.txt v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(XDUT.VDDP)
.endc
.end

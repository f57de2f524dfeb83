KOMPA-MATCH sleep bench (specification, sleep.i_sleep_ua and sleep.readback_errors; design review D7, D10,
* D17, D19): a search sets a flag; the edge at 42 ns samples the last write (word 6) and SLEEP rises 0.2 ns
* after it; 2.06 us asleep with the clock running and a command (a write of other data or a search) at
* every edge, all to be refused; from 100 ns into the sleep until its last microsecond a bench switch holds
* VDDP at its long-sleep level at ff_hot (29.6 mV, benches/blocks/kompa_vddp_sleep.sp), then opens; the
* mean current of the macro's supply over that last microsecond; then wake, the flags read just before the
* first search, every word searched alone and a same-count neighbour key of each (tests/cases/sleep_stim.sp).
* benches/post.py prints readback_errors, last_write_errors with word 6's preloaded, written and stored
* values, and the flags in sleep and after the wake.
.include kompa_dut.sp
.include ../tests/cases/sleep_stim.sp
SVDDP XDUT.VDDP VSL SWC 0 SWMOD
VSL VSL 0 29.6m
VSWC SWC 0 pwl(0 0 142.2n 0 142.3n 1 1101.9n 1 1102n 0)
* 100 ohm: the switch takes VDDP from where the entry left it to the long-sleep level within tens of ns
.model SWMOD SW(VT=0.5 VH=0.1 RON=100 ROFF=1e12)
.control
set num_threads=1
save v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(XDUT.VDDP) i(VDD) v(XDUT.XCORE.XR6.XB0.Q) v(XDUT.XCORE.XR6.XB1.Q) v(XDUT.XCORE.XR6.XB2.Q) v(XDUT.XCORE.XR6.XB3.Q) v(XDUT.XCORE.XR6.XB4.Q) v(XDUT.XCORE.XR6.XB5.Q) v(XDUT.XCORE.XR6.XB6.Q) v(XDUT.XCORE.XR6.XB7.Q) v(XDUT.XCORE.XR6.XB8.Q) v(XDUT.XCORE.XR6.XB9.Q) v(XDUT.XCORE.XR6.XB10.Q) v(XDUT.XCORE.XR6.XB11.Q) v(XDUT.XCORE.XR6.XP0.Q) v(XDUT.XCORE.XR6.XP1.Q) v(XDUT.XCORE.XR6.XP2.Q) v(XDUT.XCORE.XR6.XP3.Q) 
* steps: up to 2 ns through the sleep; in the busy spans before and after it the stimulus's breakpoints
* (VGUARD) hold them to 100 ps or less, so that no self-timed event of the macro falls inside one step
* (notes/timestep_too_small.md)
* 1 pS from every node to ground, not kompa_dut.sp's 100 pS, which could add up to 2.2 uA to the sleep current
option rshunt=1e12
tran 0.5n 2761n 0 2n uic
meas tran i_avg avg i(VDD) from=1102n to=2102n
let i_sleep_ua = -i_avg*1e6
echo "i_sleep_ua = $&i_sleep_ua"
meas tran vddp_a find v(XDUT.VDDP) at=1102n
meas tran vddp_b find v(XDUT.VDDP) at=2101n
let vddp_start = vddp_a*1e3
let vddp_end = vddp_b*1e3
echo "vddp_window_start_mv = $&vddp_start"
echo "vddp_window_end_mv = $&vddp_end"
set wr_singlescale
set wr_vecnames
wrdata out.txt v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(XDUT.VDDP) v(XDUT.XCORE.XR6.XB0.Q) v(XDUT.XCORE.XR6.XB1.Q) v(XDUT.XCORE.XR6.XB2.Q) v(XDUT.XCORE.XR6.XB3.Q) v(XDUT.XCORE.XR6.XB4.Q) v(XDUT.XCORE.XR6.XB5.Q) v(XDUT.XCORE.XR6.XB6.Q) v(XDUT.XCORE.XR6.XB7.Q) v(XDUT.XCORE.XR6.XB8.Q) v(XDUT.XCORE.XR6.XB9.Q) v(XDUT.XCORE.XR6.XB10.Q) v(XDUT.XCORE.XR6.XB11.Q) v(XDUT.XCORE.XR6.XP0.Q) v(XDUT.XCORE.XR6.XP1.Q) v(XDUT.XCORE.XR6.XP2.Q) v(XDUT.XCORE.XR6.XP3.Q) 
.endc
.end

KOMPA-MATCH sleep bench: a search, then the last write, with SLEEP rising 0.2 ns after the edge that samples
* it; 2.06 us asleep (a bench switch empties VDDP from 100 to 300 ns, as a long sleep would); the mean supply
* current over the last microsecond of the sleep; then wake, an idle cycle (the flags must read 0), and every
* word searched, with same-count neighbours that must not hit (tests/cases/sleep_stim.sp).
.include kompa_dut.sp
.include ../tests/cases/sleep_stim.sp
SVDDP XDUT.VDDP 0 SWC 0 SWMOD
VSWC SWC 0 pwl(0 0 100n 0 100.1n 1 300n 1 300.1n 0)
.model SWMOD SW(VT=0.5 VH=0.1 RON=1 ROFF=1e12)
.control
set num_threads=1
save v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) i(VDD)
* steps: up to 2 ns through the quiet sleep; in the busy spans before and after it the stimulus's breakpoints
* (VGUARD) hold them to 100 ps or less, so that no self-timed event of the macro falls inside one step
* (notes/timestep_too_small.md); trtol 20, looser than kompa_dut.sp's 4: this bench reads logic levels and
* a mean current, and 20 takes fewer Newton iterations (notes/sim_speed.md)
option trtol=20
* 1 pS from every node to ground, not kompa_dut.sp's 100 pS, which could add up to 2.2 uA to the sleep current
option rshunt=1e12
tran 0.5n 2620n 0 2n uic
meas tran i_avg avg i(VDD) from=1120.2n to=2120.2n
let i_sleep_ua = -i_avg*1e6
echo "i_sleep_ua = $&i_sleep_ua"
set wr_singlescale
set wr_vecnames
wrdata out.txt v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3)
.endc
.end

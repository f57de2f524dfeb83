KOMPA-MATCH access bench
.include kompa_dut.sp
.include ../tests/cases/access_stim.sp
.control
set num_threads=1
save v(CLK) v(CLK_PIN) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(XDUT.FEN) v(XDUT.SAE)
* steps of at most 100 ps, for the reasons in kompa_dut.sp
tran 0.1n 121n 0 0.1n uic
rusage time totiter
set wr_singlescale
set wr_vecnames
wrdata out.txt v(CLK) v(CLK_PIN) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(XDUT.FEN) v(XDUT.SAE)
.endc
.end

KOMPA-MATCH search bench: writes the fixed-seed pattern of tests/cases/search_pattern.txt into all 16 words
* and searches it (specification, search.errors; search.searches counts the searches the run reached). benches/post.py compares every cycle's flags, HITANY and
* HITADDR, read 18 ns after the sampling edge, with the pattern's expected results and prints errors.
.include kompa_dut.sp
.include ../tests/cases/search_stim.sp
.control
set num_threads=1
save v(chk) v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3)
* the checker (tests/cases/search_stim.sp) ends the run at the first cycle with a wrong output: errors are then
* counted up to that cycle, and the cycles after it are not run
stop when v(chk) > 0.25
* steps of at most 100 ps (the tran line's last value): the reasons are in kompa_dut.sp
tran 0.1n 1102n 0 0.1n uic
set wr_singlescale
set wr_vecnames
wrdata out.txt v(chk) v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3)
.endc
.end

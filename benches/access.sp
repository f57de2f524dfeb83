KOMPA-MATCH access bench: CLK rising (50%) to the last of the 16 hit flags settled within 10% of its rail
* (specification, access.t_access_ns), worst over five searches that hit one word, three words and none,
* each output loaded by 10 fF, contents preloaded (tests/cases/access_stim.sp). benches/post.py prints
* t_access_ns, t_hitaddr_ns (the same for HITANY and HITADDR) and the searches' errors; a search whose
* flags are wrong at its reading instant never had valid flags and counts as the whole period.
.include kompa_dut.sp
.include ../tests/cases/access_stim.sp
.control
set num_threads=1
save v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(XDUT.FEN) v(XDUT.SAE)
* steps of at most 100 ps (the tran line's last value): the reasons are in kompa_dut.sp; five searches from
* the first edge after the wake (22 ns), the last read at 120 ns
tran 0.1n 121n 0 0.1n uic
set wr_singlescale
set wr_vecnames
wrdata out.txt v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(XDUT.FEN) v(XDUT.SAE)
.endc
.end

KOMPA-MATCH power bench
.include kompa_dut.sp
.include ../tests/cases/power_stim.sp
.control
set num_threads=1
save v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3) v(VDD) i(VDD)
* steps of at most 100 ps, for the reasons in kompa_dut.sp
tran 0.1n 663n 0 0.1n uic
rusage time totiter
meas tran i_avg avg i(VDD) from=22n to=662n
meas tran v_dd find v(VDD) at=30n
let p_active_mw = -i_avg*v_dd*1e3
let e_search_pj = p_active_mw*20
echo "p_active_mw = $&p_active_mw"
echo "e_search_pj = $&e_search_pj"
set wr_singlescale
set wr_vecnames
wrdata out.txt v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3)
.endc
.end

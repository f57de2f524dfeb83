KOMPA-MATCH access bench: CLK rising (50%) to the last of the 16 hit flags settled within 10% of its rail,
* worst over searches that hit one word, three words and none, each output loaded by 10 fF; contents
* preloaded (tests/cases/access_stim.sp). benches/post.py prints t_access_ns and the searches' errors.
.include kompa_dut.sp
.include ../tests/cases/access_stim.sp
.control
set num_threads=1
save v(XDUT.FEN) v(XDUT.SAE) v(VDD) v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3)
* steps of at most 100 ps (the tran line's last value), so that no self-timed event of the macro falls
* inside one step (notes/timestep_too_small.md); kompa_dut.sp's trtol 4 for this bench's analog figures
tran 0.1n 160n 0 0.1n uic
meas tran v_dd find v(VDD) at=30n
let half = v_dd/2
meas tran t_fen when v(XDUT.FEN)=$&half rise=1 from=59n
meas tran t_sae when v(XDUT.SAE)=$&half rise=1 from=59n
let sae_after_fen_ns = (t_sae - t_fen)*1e9
echo "sae_after_fen_ns = $&sae_after_fen_ns"
set wr_singlescale
set wr_vecnames
wrdata out.txt v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3)
.endc
.end

KOMPA-MATCH search bench
.include kompa_dut.sp
.include ../tests/cases/search_stim.sp
.control
set num_threads=1
save v(chk) v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3)
* the checker (tests/cases/search_stim.sp) ends the run at the first cycle with a wrong output: errors are then
* counted up to that cycle, and the cycles after it are not run
let tstop = 1102n
let next = 10n
stop when v(chk) > 0.25
stop when time > $&next

* steps of at most 100 ps, for the reasons in kompa_dut.sp
tran 0.1n 1102n 0 0.1n uic

* report the simulated time every 10 ns until the end or the checker's stop
let reached = time[length(time) - 1]
let flag = v(chk)[length(time) - 1]
while reached < tstop - 1p
  if flag > 0.25
    break
  end
  let reached_ns = reached * 1e9
  echo progress: $&reached_ns ns of 1102 ns simulated
  delete all
  let next = next + 10n
  stop when v(chk) > 0.25
  stop when time > $&next
  resume
  let reached = time[length(time) - 1]
  let flag = v(chk)[length(time) - 1]
end
rusage time totiter

set wr_singlescale
set wr_vecnames
wrdata out.txt v(chk) v(CLK) v(HIT0) v(HIT1) v(HIT2) v(HIT3) v(HIT4) v(HIT5) v(HIT6) v(HIT7) v(HIT8) v(HIT9) v(HIT10) v(HIT11) v(HIT12) v(HIT13) v(HIT14) v(HIT15) v(HITANY) v(HITADDR0) v(HITADDR1) v(HITADDR2) v(HITADDR3)
.endc
.end

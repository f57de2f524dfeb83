KOMPA-MATCH wake edge bench (design review D13, D23)
* The macro wakes from a long sleep, VDDP and the periphery at 0 V, and SLEEP falls at t0 = 2 ns (at the
* bench source). The first CLK edge comes at t0 - 1, + 0.5, + 1.5, + 3 and + 5 ns. In the first set that
* edge writes word 6 with the complement of its contents in every bit, and the word must end wholly old
* or wholly new. In the second set it searches the key that word 6 holds, and HIT0, HIT6 and HITANY must
* read all 0 (refused) or 0, 1, 1 (answered). Word 0 holds the same code and a word that differs in bits 0
* and 1, so it must miss on its chain. Cells and flags are read 1 ns after the edge's cycle has ended: CLK
* low (a write or search starts only while it is high), BUSY low and the sense enables FEN and SAE off. The
* fixture and its reason are in kompa_race.sp.
.param race_search=1
.include kompa_race.sp

* bench switch: VDDP to ground through 1 ohm until 1 ns before SLEEP falls
SVDDP XDUT.VDDP 0 SWC 0 SWMOD
VSWC SWC 0 pwl(0 1 0.9n 1 1n 0)
.model SWMOD SW(VT=0.5 VH=0.1 RON=1 ROFF=1e12)

* inputs held through the run; the edge is moved in .control
VCLK CLK 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 9.9n 20n)
VSLEEP SLEEP 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0)
VWE WE 0 {vdd}
VSE SE 0 0
VVALID VALID 0 {vdd}
VADDR0 ADDR0 0 0
VADDR1 ADDR1 0 {vdd}
VADDR2 ADDR2 0 {vdd}
VADDR3 ADDR3 0 0

* data 0x596 to write, count 6
VD0 D0 0 0
VD1 D1 0 {vdd}
VD2 D2 0 {vdd}
VD3 D3 0 0
VD4 D4 0 {vdd}
VD5 D5 0 0
VD6 D6 0 0
VD7 D7 0 {vdd}
VD8 D8 0 {vdd}
VD9 D9 0 0
VD10 D10 0 {vdd}
VD11 D11 0 0
VC0 C0 0 0
VC1 C1 0 {vdd}
VC2 C2 0 {vdd}
VC3 C3 0 0

* word 6: data 0xA69, code 1001, the complement of the written word in every bit
* The searches present the stored code 1001 on C, which the bench drives in place of the popcount.
.ic v(xdut.xr6.xb0.q)=1.0 v(xdut.xr6.xb0.qb)=0 v(xdut.xr6.xb1.q)=0 v(xdut.xr6.xb1.qb)=1.0 v(xdut.xr6.xb2.q)=0 v(xdut.xr6.xb2.qb)=1.0 v(xdut.xr6.xb3.q)=1.0 v(xdut.xr6.xb3.qb)=0
.ic v(xdut.xr6.xb4.q)=0 v(xdut.xr6.xb4.qb)=1.0 v(xdut.xr6.xb5.q)=1.0 v(xdut.xr6.xb5.qb)=0 v(xdut.xr6.xb6.q)=1.0 v(xdut.xr6.xb6.qb)=0 v(xdut.xr6.xb7.q)=0 v(xdut.xr6.xb7.qb)=1.0
.ic v(xdut.xr6.xb8.q)=0 v(xdut.xr6.xb8.qb)=1.0 v(xdut.xr6.xb9.q)=1.0 v(xdut.xr6.xb9.qb)=0 v(xdut.xr6.xb10.q)=0 v(xdut.xr6.xb10.qb)=1.0 v(xdut.xr6.xb11.q)=1.0 v(xdut.xr6.xb11.qb)=0
.ic v(xdut.xr6.xp0.q)=1.0 v(xdut.xr6.xp0.qb)=0 v(xdut.xr6.xp1.q)=0 v(xdut.xr6.xp1.qb)=1.0 v(xdut.xr6.xp2.q)=0 v(xdut.xr6.xp2.qb)=1.0 v(xdut.xr6.xp3.q)=1.0 v(xdut.xr6.xp3.qb)=0

* word 0: data 0xA6A, code 1001
.ic v(xdut.xr0.xb0.q)=0 v(xdut.xr0.xb0.qb)=1.0 v(xdut.xr0.xb1.q)=1.0 v(xdut.xr0.xb1.qb)=0 v(xdut.xr0.xb2.q)=0 v(xdut.xr0.xb2.qb)=1.0 v(xdut.xr0.xb3.q)=1.0 v(xdut.xr0.xb3.qb)=0
.ic v(xdut.xr0.xb4.q)=0 v(xdut.xr0.xb4.qb)=1.0 v(xdut.xr0.xb5.q)=1.0 v(xdut.xr0.xb5.qb)=0 v(xdut.xr0.xb6.q)=1.0 v(xdut.xr0.xb6.qb)=0 v(xdut.xr0.xb7.q)=0 v(xdut.xr0.xb7.qb)=1.0
.ic v(xdut.xr0.xb8.q)=0 v(xdut.xr0.xb8.qb)=1.0 v(xdut.xr0.xb9.q)=1.0 v(xdut.xr0.xb9.qb)=0 v(xdut.xr0.xb10.q)=0 v(xdut.xr0.xb10.qb)=1.0 v(xdut.xr0.xb11.q)=1.0 v(xdut.xr0.xb11.qb)=0
.ic v(xdut.xr0.xp0.q)=1.0 v(xdut.xr0.xp0.qb)=0 v(xdut.xr0.xp1.q)=0 v(xdut.xr0.xp1.qb)=1.0 v(xdut.xr0.xp2.q)=0 v(xdut.xr0.xp2.qb)=1.0 v(xdut.xr0.xp3.q)=1.0 v(xdut.xr0.xp3.qb)=0

.control
set num_threads=1
save v(VDD) v(HIT0) v(HIT6) v(HITANY) v(xdut.ready) v(xdut.rstb) v(xdut.busy) v(xdut.fen) v(xdut.sae)
+ v(xdut.xr6.xb0.q) v(xdut.xr6.xb1.q) v(xdut.xr6.xb2.q) v(xdut.xr6.xb3.q) v(xdut.xr6.xb4.q) v(xdut.xr6.xb5.q) v(xdut.xr6.xb6.q) v(xdut.xr6.xb7.q)
+ v(xdut.xr6.xb8.q) v(xdut.xr6.xb9.q) v(xdut.xr6.xb10.q) v(xdut.xr6.xb11.q) v(xdut.xr6.xp0.q) v(xdut.xr6.xp1.q) v(xdut.xr6.xp2.q) v(xdut.xr6.xp3.q)
+ v(xdut.xr0.xb0.q) v(xdut.xr0.xb1.q) v(xdut.xr0.xb2.q) v(xdut.xr0.xb3.q) v(xdut.xr0.xb4.q) v(xdut.xr0.xb5.q) v(xdut.xr0.xb6.q) v(xdut.xr0.xb7.q)
+ v(xdut.xr0.xb8.q) v(xdut.xr0.xb9.q) v(xdut.xr0.xb10.q) v(xdut.xr0.xb11.q) v(xdut.xr0.xp0.q) v(xdut.xr0.xp1.q) v(xdut.xr0.xp2.q) v(xdut.xr0.xp3.q)
let supply_set = @vdd[dc]
let tenth_supply = 0.1*supply_set
set errors = 0
set taken = 0
set voided = 0

* mode 0 writes, mode 1 searches
foreach mode 0 1
  * switch to the search: key 0xA69, code 1001
  if $mode = 1
    alter vwe dc = 0
    alter vse dc = $&supply_set
    alter vd0 dc = $&supply_set
    alter vd1 dc = 0
    alter vd2 dc = 0
    alter vd3 dc = $&supply_set
    alter vd4 dc = 0
    alter vd5 dc = $&supply_set
    alter vd6 dc = $&supply_set
    alter vd7 dc = 0
    alter vd8 dc = 0
    alter vd9 dc = $&supply_set
    alter vd10 dc = 0
    alter vd11 dc = $&supply_set
    alter vc0 dc = $&supply_set
    alter vc1 dc = 0
    alter vc2 dc = 0
    alter vc3 dc = $&supply_set
  end
  compose old6 values 1 0 0 1 0 1 1 0 0 1 0 1 1 0 0 1
  compose old0 values 0 1 0 1 0 1 1 0 0 1 0 1 1 0 0 1

  foreach delay -1 0.5 1.5 3 5 10
    * move the first rising edge, t0 being 2 ns
    let edge_start = (2 + $delay - 0.05)*1e-9
    let cycle_end = edge_start + 10.5e-9
    let stop_time = edge_start + 19e-9
    alter @vclk[pulse] = [ 0 $&supply_set $&edge_start 0.1e-9 0.1e-9 9.9e-9 20e-9 ]

    * run until CLK has fallen and BUSY, FEN and SAE are low, then 1 ns more
    * Steps are of at most 100 ps, as in kompa_dut.sp. A run that never ends its cycle stops before the
    * next edge and is voided below.
    stop when time gt $&cycle_end when v(xdut.busy) lt $&tenth_supply when v(xdut.fen) lt $&tenth_supply when v(xdut.sae) lt $&tenth_supply
    tran 0.1n $&stop_time 0 0.1n uic
    delete all
    let done_time = time[length(time) - 1]
    let read_time = done_time + 1e-9
    if done_time lt stop_time - 0.1e-9
      stop when time gt $&read_time
      resume
      delete all
    end

    * check that the macro is awake and idle at the end
    let last = length(time) - 1
    let supply = v(VDD)[last]
    let ended = (time[last] - done_time) gt 0.95e-9
    let awake = ended * (v(xdut.rstb)[last] gt 0.9*supply) * (v(xdut.ready)[last] gt 0.9*supply) * (v(xdut.busy)[last] lt 0.1*supply)
    let ready_time = -1
    meas tran ready_time when v(xdut.ready)=0.54 rise=1

    * count the cells that hold their old and their new value
    let bit = 0
    let old6_count = 0
    let new6_count = 0
    let old0_count = 0
    foreach cell xb0.q xb1.q xb2.q xb3.q xb4.q xb5.q xb6.q xb7.q xb8.q xb9.q xb10.q xb11.q xp0.q xp1.q xp2.q xp3.q
      let q6 = v(xdut.xr6.$cell)[last] / supply
      let q0 = v(xdut.xr0.$cell)[last] / supply
      let old6_count = old6_count + (q6 gt 0.75)*old6[bit] + (q6 lt 0.25)*(1 - old6[bit])
      let new6_count = new6_count + (q6 gt 0.75)*(1 - old6[bit]) + (q6 lt 0.25)*old6[bit]
      let old0_count = old0_count + (q0 gt 0.75)*old0[bit] + (q0 lt 0.25)*(1 - old0[bit])
      let bit = bit + 1
    end

    * read the flags at the end
    let hit0 = v(HIT0)[last] / supply
    let hit6 = v(HIT6)[last] / supply
    let hitany = v(HITANY)[last] / supply
    let refused = (hit0 lt 0.25) * (hit6 lt 0.25) * (hitany lt 0.25)
    let answered = (hit0 lt 0.25) * (hit6 gt 0.75) * (hitany gt 0.75)

    if $mode = 0
      let wrong = (old6_count lt 16)*(new6_count lt 16) + (old0_count lt 16) + 1 - refused
      let took = new6_count gt 15.5
    else
      let wrong = (old6_count lt 16) + (old0_count lt 16) + 1 - refused - answered
      let took = answered
    end
    let errors_now = $errors + wrong
    let taken_now = $taken + took
    let voided_now = $voided + 1 - awake
    if $delay = 10
      let voided_now = voided_now + 1 - took
    end
    set errors = "$&errors_now"
    set taken = "$&taken_now"
    set voided = "$&voided_now"
    let ready_after_t0 = (ready_time - 2e-9)*1e9
    let read_after_edge = (time[last] - edge_start)*1e9
    echo "wake_edge: mode $mode, edge at t0 $delay ns, read at edge + $&read_after_edge ns: word 6 $&old6_count old $&new6_count new, word 0 $&old0_count old, flags $&hit0 $&hit6 $&hitany, READY at t0 + $&ready_after_t0 ns, awake $&awake"
  end
end

* print the figures only if every run ended awake
if $voided = 0
  echo "errors = $errors"
  echo "commands_taken = $taken"
  echo "supply_v = $&supply"
else
  echo "wake_edge: $voided runs did not end awake and idle or refused the edge after READY, no figure"
end
.endc
.end

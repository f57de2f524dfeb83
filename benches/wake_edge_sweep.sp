* wake edge sweep across READY, shared by wake_edge.sp and wake_edge_search.sp

* bench switch: VDDP to ground through 1 ohm until 1 ns before SLEEP falls
SVDDP XDUT.VDDP 0 SWC 0 SWMOD
VSWC SWC 0 pwl(0 1 0.9n 1 1n 0)
.model SWMOD SW(VT=0.5 VH=0.1 RON=1 ROFF=1e12)

* first edge well after READY, moved in .control
VCLK CLK 0 pulse(0 {vdd} 11.95n 0.1n 0.1n 9.9n 20n)
VSLEEP SLEEP 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0)
VVALID VALID 0 {vdd}
VADDR0 ADDR0 0 0
VADDR1 ADDR1 0 {vdd}
VADDR2 ADDR2 0 {vdd}
VADDR3 ADDR3 0 0

* word 6: data 0xA69, code 1001, the complement of the written word in every bit and the searched key
.ic v(xdut.xr6.xb0.q)=1.0 v(xdut.xr6.xb0.qb)=0 v(xdut.xr6.xb1.q)=0 v(xdut.xr6.xb1.qb)=1.0 v(xdut.xr6.xb2.q)=0 v(xdut.xr6.xb2.qb)=1.0 v(xdut.xr6.xb3.q)=1.0 v(xdut.xr6.xb3.qb)=0
.ic v(xdut.xr6.xb4.q)=0 v(xdut.xr6.xb4.qb)=1.0 v(xdut.xr6.xb5.q)=1.0 v(xdut.xr6.xb5.qb)=0 v(xdut.xr6.xb6.q)=1.0 v(xdut.xr6.xb6.qb)=0 v(xdut.xr6.xb7.q)=0 v(xdut.xr6.xb7.qb)=1.0
.ic v(xdut.xr6.xb8.q)=0 v(xdut.xr6.xb8.qb)=1.0 v(xdut.xr6.xb9.q)=1.0 v(xdut.xr6.xb9.qb)=0 v(xdut.xr6.xb10.q)=0 v(xdut.xr6.xb10.qb)=1.0 v(xdut.xr6.xb11.q)=1.0 v(xdut.xr6.xb11.qb)=0
.ic v(xdut.xr6.xp0.q)=1.0 v(xdut.xr6.xp0.qb)=0 v(xdut.xr6.xp1.q)=0 v(xdut.xr6.xp1.qb)=1.0 v(xdut.xr6.xp2.q)=0 v(xdut.xr6.xp2.qb)=1.0 v(xdut.xr6.xp3.q)=1.0 v(xdut.xr6.xp3.qb)=0

* word 0: data 0xA6A, code 1001, a same-count miss on bits 0 and 1
.ic v(xdut.xr0.xb0.q)=0 v(xdut.xr0.xb0.qb)=1.0 v(xdut.xr0.xb1.q)=1.0 v(xdut.xr0.xb1.qb)=0 v(xdut.xr0.xb2.q)=0 v(xdut.xr0.xb2.qb)=1.0 v(xdut.xr0.xb3.q)=1.0 v(xdut.xr0.xb3.qb)=0
.ic v(xdut.xr0.xb4.q)=0 v(xdut.xr0.xb4.qb)=1.0 v(xdut.xr0.xb5.q)=1.0 v(xdut.xr0.xb5.qb)=0 v(xdut.xr0.xb6.q)=1.0 v(xdut.xr0.xb6.qb)=0 v(xdut.xr0.xb7.q)=0 v(xdut.xr0.xb7.qb)=1.0
.ic v(xdut.xr0.xb8.q)=0 v(xdut.xr0.xb8.qb)=1.0 v(xdut.xr0.xb9.q)=1.0 v(xdut.xr0.xb9.qb)=0 v(xdut.xr0.xb10.q)=0 v(xdut.xr0.xb10.qb)=1.0 v(xdut.xr0.xb11.q)=1.0 v(xdut.xr0.xb11.qb)=0
.ic v(xdut.xr0.xp0.q)=1.0 v(xdut.xr0.xp0.qb)=0 v(xdut.xr0.xp1.q)=0 v(xdut.xr0.xp1.qb)=1.0 v(xdut.xr0.xp2.q)=0 v(xdut.xr0.xp2.qb)=1.0 v(xdut.xr0.xp3.q)=1.0 v(xdut.xr0.xp3.qb)=0

.control
set num_threads=1
save v(VDD) v(CLK_PIN) v(HIT0) v(HIT6) v(HITANY) v(xdut.vddp) v(xdut.ready) v(xdut.rstb) v(xdut.busy) v(xdut.fen) v(xdut.sae)
+ v(xdut.xr6.xb0.q) v(xdut.xr6.xb1.q) v(xdut.xr6.xb2.q) v(xdut.xr6.xb3.q) v(xdut.xr6.xb4.q) v(xdut.xr6.xb5.q) v(xdut.xr6.xb6.q) v(xdut.xr6.xb7.q)
+ v(xdut.xr6.xb8.q) v(xdut.xr6.xb9.q) v(xdut.xr6.xb10.q) v(xdut.xr6.xb11.q) v(xdut.xr6.xp0.q) v(xdut.xr6.xp1.q) v(xdut.xr6.xp2.q) v(xdut.xr6.xp3.q)
+ v(xdut.xr0.xb0.q) v(xdut.xr0.xb1.q) v(xdut.xr0.xb2.q) v(xdut.xr0.xb3.q) v(xdut.xr0.xb4.q) v(xdut.xr0.xb5.q) v(xdut.xr0.xb6.q) v(xdut.xr0.xb7.q)
+ v(xdut.xr0.xb8.q) v(xdut.xr0.xb9.q) v(xdut.xr0.xb10.q) v(xdut.xr0.xb11.q) v(xdut.xr0.xp0.q) v(xdut.xr0.xp1.q) v(xdut.xr0.xp2.q) v(xdut.xr0.xp3.q)

* old contents, bits 0 to 11 then the code
compose old6 values 1 0 0 1 0 1 1 0 0 1 0 1 1 0 0 1
compose old0 values 0 1 0 1 0 1 1 0 0 1 0 1 1 0 0 1
let supply_set = @vdd[dc]
let half_supply = 0.5*supply_set
let tenth_supply = 0.1*supply_set

* first edges in ps from READY's crossing at the CLK pin
* The first run's edge comes 10 ns after SLEEP's fall, well after READY, and gives the crossings that place
* the rest. The two zeros after it become a third and two thirds of the way from the release to READY.
* The command registers decide 0.2 to 0.4 ns after READY's crossing at ss_cold, outside the window around
* it, so seven more edges follow: 0.2 ns steps up from the latest refused edge while the span to the
* earliest taken one is wider than 0.4 ns, then halvings of that span. They put an edge within a few ps of
* the register's own decision.
compose offsets values 0 0 0 (-60) (-40) (-20) 0 20 40 60 0 0 0 0 0 0 0
let fixed_points = 10

* Vectors that outlive a run are made here, before the first one: ngspice drops those made in a run's plot.
let index = 0
let edge_start = 11.95e-9
let cycle_end = 0
let stop_time = 0
let first_release = 0
let first_ready = 0
let pin_delay = 0
let latest_refused = -1e6
let earliest_taken = 1e6
set errors = 0
set taken = 0
set voided = 0
let search_mode = search
if search_mode gt 0.5
  set bench = wake_edge_search
else
  set bench = wake_edge
end

while index lt length(offsets)
  * place the edge, SLEEP falling at t0 = 2 ns
  if index ge fixed_points
    if earliest_taken - latest_refused gt 400
      let offsets[index] = latest_refused + 200
    else
      let offsets[index] = (latest_refused + earliest_taken)/2
    end
  end
  if index gt 0
    let edge_start = first_ready + offsets[index]*1e-12 - pin_delay - 0.05e-9
    alter @vclk[pulse] = [ 0 $&supply_set $&edge_start 0.1e-9 0.1e-9 9.9e-9 20e-9 ]
  end
  let cycle_end = edge_start + 10.5e-9
  let stop_time = edge_start + 19e-9

  * run until CLK has fallen and BUSY, FEN and SAE are low, then 1 ns more
  * Steps are of at most 100 ps, as in the macro benches. A run that never ends its cycle stops at stop_time.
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

  * find the release, READY's crossing at half of VDDP and the edge at the CLK pin
  let release_time = -1
  let ready_time = -1
  let pin_time = -1
  let vddp_at_ready = -1
  let ready_over_half = v(xdut.ready) - 0.5*v(xdut.vddp)
  meas tran release_time when v(xdut.rstb)=$&half_supply rise=1
  if release_time gt 0
    meas tran ready_time when ready_over_half=0 rise=1 td=$&release_time
  end
  if ready_time gt 0
    meas tran vddp_at_ready find v(xdut.vddp) at=$&ready_time
  end
  meas tran pin_time when v(CLK_PIN)=$&half_supply rise=1
  let measured = (release_time gt 0) * (ready_time gt 0) * (vddp_at_ready gt 0) * (pin_time gt 0)

  * take the placement from the first run, whose edge must come at least 1 ns after READY
  if index eq 0
    let first_release = release_time
    let first_ready = ready_time
    let pin_delay = pin_time - edge_start - 0.05e-9
    let gap = (ready_time - release_time)*1e12
    let offsets[0] = (pin_time - ready_time)*1e12
    let offsets[1] = -2*gap/3
    let offsets[2] = -gap/3
    let measured = measured * ((pin_time - ready_time) gt 1e-9)
  end

  * check that the macro is awake and idle at the end
  let last = length(time) - 1
  let supply = v(VDD)[last]
  let ended = (time[last] - done_time) gt 0.95e-9
  let awake = ended * (v(xdut.rstb)[last] gt 0.9*supply) * (v(xdut.ready)[last] gt 0.9*supply) * (v(xdut.busy)[last] lt 0.1*supply)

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

  * judge a write (word 6 whole, word 0 untouched, no flag set) or a search (both words untouched, flags
  * all 0 or word 6 alone hit)
  let hit0 = v(HIT0)[last] / supply
  let hit6 = v(HIT6)[last] / supply
  let hitany = v(HITANY)[last] / supply
  let flags_clear = (hit0 lt 0.25) * (hit6 lt 0.25) * (hitany lt 0.25)
  if search_mode gt 0.5
    let took = (hit0 lt 0.25) * (hit6 gt 0.75) * (hitany gt 0.75)
    let wrong = (old6_count lt 16) + (old0_count lt 16) + 1 - flags_clear - took + 1 - awake
  else
    let took = new6_count gt 15.5
    let wrong = (old6_count lt 16)*(new6_count lt 16) + (old0_count lt 16) + 1 - flags_clear + 1 - awake
  end
  if index eq 0
    let wrong = wrong + 1 - took
  end

  * narrow the span that holds the register's decision
  if took gt 0.5
    if offsets[index] lt earliest_taken
      let earliest_taken = offsets[index]
    end
  else
    if offsets[index] gt latest_refused
      let latest_refused = offsets[index]
    end
  end
  let errors_now = $errors + wrong
  let taken_now = $taken + took
  let voided_now = $voided + 1 - measured
  set errors = "$&errors_now"
  set taken = "$&taken_now"
  set voided = "$&voided_now"

  let edge_from_ready = (pin_time - ready_time)*1e12
  let release_after_t0 = (release_time - 2e-9)*1e9
  let ready_after_t0 = (ready_time - 2e-9)*1e9
  let read_after_edge = (time[last] - pin_time)*1e9
  let target = offsets[index]
  echo "$bench: point $&index, edge at READY + $&target ps, measured $&edge_from_ready ps (release t0 + $&release_after_t0 ns, READY t0 + $&ready_after_t0 ns at $&vddp_at_ready V): word 6 $&old6_count old $&new6_count new, word 0 $&old0_count old, flags $&hit0 $&hit6 $&hitany, read at edge + $&read_after_edge ns, awake $&awake, errors $&wrong"
  if measured lt 0.5
    echo "$bench: point $&index not measured: release $&release_time, READY $&ready_time, VDDP $&vddp_at_ready, edge $&pin_time"
  end
  let index = index + 1
end

* print the figures only if every point was measured
if $voided = 0
  let release_ns = (first_release - 2e-9)*1e9
  let ready_ns = (first_ready - 2e-9)*1e9
  echo "errors = $errors"
  echo "commands_taken = $taken"
  echo "latest_refused_ps = $&latest_refused"
  echo "earliest_taken_ps = $&earliest_taken"
  echo "release_ns = $&release_ns"
  echo "ready_ns = $&ready_ns"
  echo "supply_v = $&supply"
else
  echo "$bench: $voided points not measured, no figure"
end
.endc

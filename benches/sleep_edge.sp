KOMPA-MATCH sleep edge bench
.param race_search=0
.include kompa_race.sp

* first wake at 0.5 ns, the write's edge at tedge
.param tedge=9
VCLK CLK 0 pulse(0 {vdd} {(tedge-0.05)*1e-9} 0.1n 0.1n 9.9n 20n)
VWE WE 0 pwl(0 0 {(tedge-2.05)*1e-9} 0 {(tedge-1.95)*1e-9} {vdd} {(tedge+1.95)*1e-9} {vdd} {(tedge+2.05)*1e-9} 0)
VSE SE 0 0
VVALID VALID 0 pwl(0 0 {(tedge-2.05)*1e-9} 0 {(tedge-1.95)*1e-9} {vdd})
VSLEEP SLEEP 0 pwl(0 {vdd} 0.45n {vdd} 0.55n 0 {(tedge-0.05)*1e-9} 0 {(tedge+0.05)*1e-9} {vdd})

* address 6, data 0x596, count 6
VADDR0 ADDR0 0 0
VADDR1 ADDR1 0 pwl(0 0 {(tedge-2.05)*1e-9} 0 {(tedge-1.95)*1e-9} {vdd})
VADDR2 ADDR2 0 pwl(0 0 {(tedge-2.05)*1e-9} 0 {(tedge-1.95)*1e-9} {vdd})
VADDR3 ADDR3 0 0
VD0 D0 0 0
VD1 D1 0 pwl(0 0 {(tedge-2.05)*1e-9} 0 {(tedge-1.95)*1e-9} {vdd})
VD2 D2 0 pwl(0 0 {(tedge-2.05)*1e-9} 0 {(tedge-1.95)*1e-9} {vdd})
VD3 D3 0 0
VD4 D4 0 pwl(0 0 {(tedge-2.05)*1e-9} 0 {(tedge-1.95)*1e-9} {vdd})
VD5 D5 0 0
VD6 D6 0 0
VD7 D7 0 pwl(0 0 {(tedge-2.05)*1e-9} 0 {(tedge-1.95)*1e-9} {vdd})
VD8 D8 0 pwl(0 0 {(tedge-2.05)*1e-9} 0 {(tedge-1.95)*1e-9} {vdd})
VD9 D9 0 0
VD10 D10 0 pwl(0 0 {(tedge-2.05)*1e-9} 0 {(tedge-1.95)*1e-9} {vdd})
VD11 D11 0 0
VC0 C0 0 0
VC1 C1 0 pwl(0 0 {(tedge-2.05)*1e-9} 0 {(tedge-1.95)*1e-9} {vdd})
VC2 C2 0 pwl(0 0 {(tedge-2.05)*1e-9} 0 {(tedge-1.95)*1e-9} {vdd})
VC3 C3 0 0

* word 6: data 0xA69, code 1001
.ic v(xdut.xr6.xb0.q)=1.0 v(xdut.xr6.xb0.qb)=0 v(xdut.xr6.xb1.q)=0 v(xdut.xr6.xb1.qb)=1.0 v(xdut.xr6.xb2.q)=0 v(xdut.xr6.xb2.qb)=1.0 v(xdut.xr6.xb3.q)=1.0 v(xdut.xr6.xb3.qb)=0
.ic v(xdut.xr6.xb4.q)=0 v(xdut.xr6.xb4.qb)=1.0 v(xdut.xr6.xb5.q)=1.0 v(xdut.xr6.xb5.qb)=0 v(xdut.xr6.xb6.q)=1.0 v(xdut.xr6.xb6.qb)=0 v(xdut.xr6.xb7.q)=0 v(xdut.xr6.xb7.qb)=1.0
.ic v(xdut.xr6.xb8.q)=0 v(xdut.xr6.xb8.qb)=1.0 v(xdut.xr6.xb9.q)=1.0 v(xdut.xr6.xb9.qb)=0 v(xdut.xr6.xb10.q)=0 v(xdut.xr6.xb10.qb)=1.0 v(xdut.xr6.xb11.q)=1.0 v(xdut.xr6.xb11.qb)=0
.ic v(xdut.xr6.xp0.q)=1.0 v(xdut.xr6.xp0.qb)=0 v(xdut.xr6.xp1.q)=0 v(xdut.xr6.xp1.qb)=1.0 v(xdut.xr6.xp2.q)=0 v(xdut.xr6.xp2.qb)=1.0 v(xdut.xr6.xp3.q)=1.0 v(xdut.xr6.xp3.qb)=0

* word 0: data 0xA6A, code 0110
.ic v(xdut.xr0.xb0.q)=0 v(xdut.xr0.xb0.qb)=1.0 v(xdut.xr0.xb1.q)=1.0 v(xdut.xr0.xb1.qb)=0 v(xdut.xr0.xb2.q)=0 v(xdut.xr0.xb2.qb)=1.0 v(xdut.xr0.xb3.q)=1.0 v(xdut.xr0.xb3.qb)=0
.ic v(xdut.xr0.xb4.q)=0 v(xdut.xr0.xb4.qb)=1.0 v(xdut.xr0.xb5.q)=1.0 v(xdut.xr0.xb5.qb)=0 v(xdut.xr0.xb6.q)=1.0 v(xdut.xr0.xb6.qb)=0 v(xdut.xr0.xb7.q)=0 v(xdut.xr0.xb7.qb)=1.0
.ic v(xdut.xr0.xb8.q)=0 v(xdut.xr0.xb8.qb)=1.0 v(xdut.xr0.xb9.q)=1.0 v(xdut.xr0.xb9.qb)=0 v(xdut.xr0.xb10.q)=0 v(xdut.xr0.xb10.qb)=1.0 v(xdut.xr0.xb11.q)=1.0 v(xdut.xr0.xb11.qb)=0
.ic v(xdut.xr0.xp0.q)=0 v(xdut.xr0.xp0.qb)=1.0 v(xdut.xr0.xp1.q)=1.0 v(xdut.xr0.xp1.qb)=0 v(xdut.xr0.xp2.q)=1.0 v(xdut.xr0.xp2.qb)=0 v(xdut.xr0.xp3.q)=0 v(xdut.xr0.xp3.qb)=1.0

.control
set num_threads=1
save v(VDD) v(xdut.ready) v(xdut.rstb) v(xdut.xhdr.asleep) v(xdut.slp)
+ v(xdut.xr6.xb0.q) v(xdut.xr6.xb1.q) v(xdut.xr6.xb2.q) v(xdut.xr6.xb3.q) v(xdut.xr6.xb4.q) v(xdut.xr6.xb5.q) v(xdut.xr6.xb6.q) v(xdut.xr6.xb7.q)
+ v(xdut.xr6.xb8.q) v(xdut.xr6.xb9.q) v(xdut.xr6.xb10.q) v(xdut.xr6.xb11.q) v(xdut.xr6.xp0.q) v(xdut.xr6.xp1.q) v(xdut.xr6.xp2.q) v(xdut.xr6.xp3.q)
+ v(xdut.xr0.xb0.q) v(xdut.xr0.xb1.q) v(xdut.xr0.xb2.q) v(xdut.xr0.xb3.q) v(xdut.xr0.xb4.q) v(xdut.xr0.xb5.q) v(xdut.xr0.xb6.q) v(xdut.xr0.xb7.q)
+ v(xdut.xr0.xb8.q) v(xdut.xr0.xb9.q) v(xdut.xr0.xb10.q) v(xdut.xr0.xb11.q) v(xdut.xr0.xp0.q) v(xdut.xr0.xp1.q) v(xdut.xr0.xp2.q) v(xdut.xr0.xp3.q)

* old contents, bits 0 to 11 then the code
compose old6 values 1 0 0 1 0 1 1 0 0 1 0 1 1 0 0 1
compose old0 values 0 1 0 1 0 1 1 0 0 1 0 1 0 1 1 0
let supply_set = @vdd[dc]
let half_supply = 0.5*supply_set
let tenth_supply = 0.1*supply_set
set split = 0
set moved = 0
set taken = 0
set voided = 0

* SLEEP's rise from the edge in ns: 50 ps steps over the command register's setup and hold, 0.3 ns beyond
foreach offset -0.30 -0.25 -0.20 -0.15 -0.10 -0.05 0.00 0.05 0.10 0.40 0.70 1.00
  * move SLEEP's rise, 9 ns being tedge
  let rise_start = (9 + $offset - 0.05)*1e-9
  let rise_end = rise_start + 0.1e-9
  alter @vsleep[pwl] = [ 0 $&supply_set 0.45e-9 $&supply_set 0.55e-9 0 $&rise_start 0 $&rise_end $&supply_set ]

  * run until the reset has held for 0.5 ns, with steps of at most 100 ps as in the macro benches
  * A run whose reset never engages ends at 24 ns and is voided below.
  stop when time gt 9n when v(xdut.rstb) lt $&tenth_supply
  tran 0.1n 24n 0 0.1n uic
  let reset_time = time[length(time) - 1]
  let read_time = reset_time + 0.5e-9
  delete all
  if reset_time lt 23.9e-9
    stop when time gt $&read_time
    resume
    delete all
  end

  * check that the write could be taken and that the sleep engaged and held
  let ready_at_edge = -1
  let ready_time = -1
  meas tran ready_at_edge find v(xdut.ready) at=9n
  meas tran ready_time when v(xdut.ready)=$&half_supply rise=1
  let last = length(time) - 1
  let supply = v(VDD)[last]
  let held = (time[last] - reset_time) gt 0.45e-9
  let asleep_level = v(xdut.xhdr.asleep)[last] / supply
  let clamp_level = v(xdut.slp)[last] / supply
  let reset_level = v(xdut.rstb)[last] / supply
  let sequence_ok = (ready_at_edge gt 0.75*supply) * held * (asleep_level gt 0.75) * (clamp_level gt 0.75) * (reset_level lt 0.1)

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

  let split_now = $split + (old6_count lt 16)*(new6_count lt 16)
  let moved_now = $moved + (old0_count lt 16)
  let taken_now = $taken + (new6_count gt 15.5)
  let voided_now = $voided + (sequence_ok lt 0.5)
  set split = "$&split_now"
  set moved = "$&moved_now"
  set taken = "$&taken_now"
  set voided = "$&voided_now"
  let ready_after_wake = (ready_time - 0.5e-9)*1e9
  let reset_after_edge = (reset_time - 9e-9)*1e9
  echo "sleep_edge: SLEEP at edge $offset ns: word 6 $&old6_count old $&new6_count new of 16, word 0 $&old0_count old, READY at wake + $&ready_after_wake ns, reset at edge + $&reset_after_edge ns, sequence ok $&sequence_ok"
  if sequence_ok lt 0.5
    echo "sleep_edge: READY at edge $&ready_at_edge V, latch $&asleep_level, clamps $&clamp_level, reset $&reset_level of the supply, held $&held"
  end
end

* print the figures only if every point ran the whole sequence
if $voided = 0
  let split_words = $split + $moved
  echo "split_words = $&split_words"
  echo "writes_taken = $taken"
  echo "word0_disturbed = $moved"
  echo "supply_v = $&supply"
else
  echo "sleep_edge: $voided points did not run the whole sequence, no figure"
end
.endc
.end

# Sleep and wake race benches

Three sign-off decks test the races of design review D12 and D25 (the wake races of D13 and D23) on a
fixture, benches/kompa_race.sp, and not on the whole macro. You run one corner with
`signoff sim signoff/kompa.toml BENCH --corner C --out build/race_BENCH_C`; the deck and its log are then
under build/race_BENCH_C/spec/BENCH/C/.

| bench | figure | corners | what it sweeps |
|---|---|---|---|
| sleep_edge | split_words | ss_cold, sf_cold, ff_hot | SLEEP's rise across a write's sampling edge |
| wake_edge | errors | ss_cold, ff_hot, sf_cold | a write at the first CLK edge after a wake, across READY's crossing |
| wake_edge_search | errors | ss_cold | a search at that edge |

## Fixture

kompa_race is kompa_top cut down to what takes part in a write, a search, a sleep and a wake. It contains the
real header, the 22 command, address, data and count registers with the READY and SLEEPB gating, the timing
block, the decoder, the write drivers, word rows 0 and 6 with their sense blocks and the replica row, and
the search-line drivers and the encoder when the deck sets `race_search=1`. Each of the 14 absent rows is
represented on every line it shares by its own devices lumped with m (access gates on WL, access drains on
BL, BLP and BLPB, link gates on K, stack gates on PSL and PSLB) and by the core's wire estimates. The
popcount is left out and the bench drives the count inputs, because D settles long before any edge. Row 6
is the word under test. Row 0 is where the reset address points, so a write cut by the reset would land
there, and it is the same-count word that a search must miss.

| bench | race_search | device instances (a lumped m counts once) |
|---|---|---|
| wake_edge, wake_edge_search | 1 | 3,398 |
| sleep_edge | 0 | 2,622, with K, PSL, PSLB and the flag inputs H held at VSS through 1 ohm |

Every run starts asleep after a long sleep, with VDDP and the periphery at 0 V (uic). Because ngspice
cannot carry a simulated state from one run to the next, every point of a sweep repeats the wake (see
Cost).

## wake_edge and wake_edge_search

SLEEP falls at t0 = 2 ns at the bench source, with VDDP held at 0 V by a bench switch until 1 ns before.
The release is RSTB's rise through half the supply, and READY's crossing is READY's rise through half of
VDDP in the same run. Every edge position is the rise of CLK at the macro's pin through half the supply,
given in ps from READY's crossing.

Each deck sets its command and data sources and `.csparam search` (0 or 1), and includes the sweep that both
share (benches/wake_edge_sweep.sp): the bench switch, the clock and SLEEP, the stored words, and the
`.control` block. It runs 17 wakes, one after the other:
1. The first edge at t0 + 10 ns, well after READY. The command must be taken there, so a fixture that
   refuses everything cannot pass. This run gives the release, READY's crossing and the delay of the
   bench's clock buffer, from which the deck places every later edge.
2. Two edges between the release and READY, at a third and two thirds of the way.
3. Seven edges across READY's crossing, from -60 to +60 ps in 20 ps steps.
4. Seven edges at the command register's own decision. While the span from the latest refused to the
   earliest taken edge is wider than 400 ps, the next edge is 200 ps after the latest refused one, and
   then each edge halves the span. The last span is printed as latest_refused_ps and earliest_taken_ps.

The fourth group exists because the registers do not decide at READY's crossing. READY reaches the
registers through two gates (three for a search), so at ss_cold a write is refused up to about 230 ps
after READY's crossing and a search up to about 390 ps after it. Every edge of the third group is then
refused, and only the fourth group shows what an edge inside the register's setup window does.

wake_edge writes word 6 (data 0xA69, code 1001, the complement of the written word in every bit) with
data 0x596 and code 0110. A point is an error if word 6 ends neither wholly old nor wholly new, if word 0
(data 0xA6A, code 1001) changes, if a flag is set, or if the macro does not end awake and idle (RSTB and
READY high, BUSY low). wake_edge_search searches key 0xA69 with code 1001 (the bench drives C with the
stored code in place of the popcount). Its flags must read all 0 (refused) or HIT6 = 1, HIT0 = 0 and
HITANY = 1, and neither word may change. In both decks the first point counts as an error if its
command is not taken.

Cells and flags are read 1 ns after the edge's cycle has ended, that is once CLK has fallen (a write or
search starts only while CLK is high) and BUSY, FEN and SAE are below a tenth of the supply. That is about
11.4 ns after the edge for a refused edge or a write, and 14.7 ns for an answered search at ss_cold. If
a crossing cannot be measured, or the first edge comes less than 1 ns after READY, the deck prints no
figure.

| run | bench | corner | errors | commands taken | release, READY after t0 | last span (refused, taken) | wall time |
|---|---|---|---|---|---|---|---|
| W2 | wake_edge | ss_cold | 0 | 4 of 17 | 4.74, 7.40 ns | +228.8, +231.9 ps | 7 min 14 s |
| W2 | wake_edge | ff_hot | 0 | 6 of 17 | 3.04, 4.42 ns | +91.3, +94.4 ps | 10 min 15 s |
| W2 | wake_edge | sf_cold | 0 | 6 of 17 | 4.03, 6.16 ns | +185.0, +188.1 ps | 7 min 50 s |
| W2 | wake_edge_search | ss_cold | 0 | 5 of 17 | 4.74, 7.40 ns | +385.0, +391.3 ps | 7 min 29 s |

W2 are the commands above, run while other simulations shared the machine's 8 cores (a load average of
about 8). Every edge before the register's decision was refused whole, with no cell of either word moved
and every flag at 0 V, and every later edge was taken whole: the write set all 16 bits of word 6, and the
search answered HIT6 = 1 and HITANY = 1 with word 0 missing. Word 0 never changed.

An edge that comes shortly before READY moves READY's own crossing. At ss_cold an edge placed 60 ps before
the crossing of the first run met READY 38 ps before its crossing in the same run, and one placed 0.89 ns
before met it 0.87 ns before. At ff_hot the edge placed 60 ps before met READY 67 ps before. The progress
line of each point prints both, the place asked and the place measured. Every point of the third group
is refused either way.

## sleep_edge

Word 6 holds data 0xA69 with code 1001 and is written with 0x596 and code 0110, so every one of its 16 bits
changes. The write's edge is at 9 ns and the wake starts at 0.5 ns. SLEEP's rise at the bench source is
placed from 0.3 ns before that edge to 0.1 ns after it in 50 ps steps, which holds the command register's
setup and hold at every corner, and at 0.4, 0.7 and 1 ns after it (12 points, `alter` of the SLEEP source).
Each point runs until RSTB has fallen below a tenth of the supply (a `stop` condition), then 0.5 ns more,
and every cell of words 6 and 0 is read there, in sleep. A point counts only if READY was high at the edge
and, at the read, the sleep latch was set, the clamps (SLP) were on and RSTB was below a tenth of the
supply. Otherwise no figure is printed.

The word is read in sleep, where WL is clamped and the always-on drivers hold WS and WG, so a word found
whole there is the word the wake starts from. What a wake does to retained words is the sleep bench's
read-back (sleep_retention), and it is not repeated here.

| run | corner | split_words | writes taken | word 0 disturbed | wall time |
|---|---|---|---|---|---|
| S2 | ss_cold | 0 | 9 of 12 | 0 | 4 min 26 s |
| S2 | sf_cold | 0 | 7 of 12 | 0 | 4 min 49 s |
| S2 | ff_hot | 0 | 7 of 12 | 0 | 4 min 17 s |

S2 ran under the same load as W2. At ss_cold the write is refused when SLEEP rises 0.2 ns or more before
the edge and taken whole from 0.15 ns before it. At sf_cold and ff_hot the boundary lies between 0.10 and
0.05 ns before the edge. Every taken write ended with all 16 bits new, because the sleep latch waited for
BUSY: RSTB fell below a tenth of the supply 9.4 ns after the edge at ss_cold, 8.0 ns at sf_cold and 5.9 ns
at ff_hot, and 1.8 to 3.3 ns after the edge when the write was refused. The earlier deck, with 27 points
in 50 ps steps out to 1 ns, found the same boundaries in 12 to 14 minutes a corner.

## Cost

Of a sleep_edge point at ss_cold, about 710 Newton iterations are the wake from the long sleep up to the
edge and about 750 the write and the sleep entry. The wake is the same for every point but cannot be
shared in ngspice, for these reasons, each tried here:
- `wrnodev` writes only the nodes without a `#`, so the PSP devices' internal nodes (n.X.nsg13_lv_nmos#GP,
  #SI, #NOI) are missing, and `.ic` does not reach them by name. A restart from the written nodes with uic
  starts every internal gate node at 0 V: in a two-inverter deck the first output jumped 0.88 V at once.
- `snload` refuses to run while a circuit is loaded and parses the deck again, about 9 s a point here.
- An operating point in place of the wake (the periphery held in reset through `.ic` on the reset delay
  node) needs dynamic gmin stepping, 380 to 760 iterations at about 22 ms each (8 s at ss_cold), and the
  precharge and READY still follow. It cost as much as the wake.
- A uic start with VDDP up and the periphery at 0 V overshot VDDP to 1.6 V in the first step, reached
  READY 4.9 ns after the start and saved no iterations against the long-sleep wake.

Options changed little or changed the race: a 200 ps step cap left the wake's 153 time points where they
were; trtol 20 with a 250 ps cap halved the time points but took 1,301 iterations against 1,368 and moved
BUSY's fall by 0.13 ns; trap took 17% fewer iterations and moved the cells' flip by 0.09 ns; reltol 2e-3
took 10% fewer; vntol 1e-5 with abstol 1e-9 and `bypass` changed nothing. None was taken. Placing the
sleep_edge write 1.1 ns after READY's crossing in place of at 9 ns moved the ss_cold boundary (SLEEP
0.15 ns before the edge was then refused), so the edge stays at 9 ns.

A wake_edge point costs 25 to 36 s under load, so the cost of a corner is set by the number of points.
The fourth group adds seven points to the ten around READY: without it a corner took about 4 minutes at
ss_cold (run E1 below). The three race benches take about 104 wakes of the fixture in all, 46 minutes of
one core on this machine under load.

## Observation

In a trial run at ss_cold the WRT register's output rose for 0.4 ns (2.5 to 2.9 ns) and BUSY for 0.6 ns
while VDDP ramped, with RSTB still low. RSTB holds WLEN and PREB, so nothing followed. A BUSY pulse can
only delay the sleep latch, never set it. The cause was not looked into further.

At ss_cold SAE fires 8.8 ns after the edge of the first search after a wake (8.76 ns in a probe of the
first point of wake_edge_search), 1.2 ns before CLK falls. BUSY's search term is SPH and not SAE, and SPH
falls with CLK, so a search whose SAE came after CLK's fall would drop BUSY with its flags still unset. No
run here came that close.

The search register decides about 160 ps later than the write register after READY at ss_cold, so an edge
between the two is taken as a write and refused as a search. Each register decides its own command whole.

## Failures found while writing the benches

1. Comparisons written with `<` and `>` in `.control` were taken as output redirects. Fix: `lt` and `gt`.
2. `$var.q` in a node name reads the variable `var.q`. Fix: the loop runs over `xb0.q` and so on.
3. `if $mode = write` compares vectors, not strings, so neither branch of the mode switch ran. Fix: numeric
   modes, and since then one deck for each mode.
4. `.ic` values given by parameters did not change after `alterparam` and `reset`. Fix: the write and
   search decks keep the same contents and the search presents the stored code on C.
5. A vector named `c` is the speed of light in ngspice's constants. Fix: whole-word names.
6. The first reading point of sleep_edge, 0.5 ns after RSTB crossed half the supply, voided 5 of 27 points
   at ff_hot: RSTB was still above a tenth of the supply there. Fix: the run stops once RSTB is below a
   tenth of the supply and reads 0.5 ns later.
7. Reading wake_edge at a fixed 11 ns after the edge, 1 ns after CLK's fall, found HIT6 at 0.42 of the
   supply in the answered search at ss_cold, still rising. Cause: that search fired SAE 8.8 ns after the
   edge and its flags settled about 11 ns after it. Fix: the read waits until BUSY, FEN and SAE are low.
8. A vector made with `let` during a run belongs to that run's plot and is gone after the next `tran`.
   Fix: every vector that must outlive a run (the crossings, the edge list, the span) is made before the
   first run, and later `let` lines change it in place.
9. `compose offsets values 0 -60 -40` read the minus signs as subtractions and made one value. Fix: the
   negative values are written in parentheses.
10. The first sweep across READY's crossing (-60 to +60 ps, run E1: 10 points, 4 min 2 s at ss_cold) was
    refused at every point, and a trial from +80 to +320 ps in 40 ps steps (run E2: 8 points, 3 min 36 s)
    found the write taken only from +240 ps. Cause: READY reaches the command registers through the CMDOK
    and WEG gates while CLK reaches them through one buffer. Fix: the edges of the fourth group, which close
    in on the register's own decision. A first form with a fixed edge at +300 ps before the halvings closed
    the write to 7.5 ps at ss_cold (run E3), but left the search refused at +300 ps and its span 2.4 ns
    wide, so the fixed edge became the 0.2 ns steps.

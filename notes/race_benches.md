# Sleep and wake race benches

Two sign-off decks test the races of design review D12 and D13 on a fixture, benches/kompa_race.sp, and not
on the whole macro. They are in the sign-off configuration with the project's rows sleep_edge (ss_cold,
sf_cold, ff_hot) and wake_edge (ss_cold, ff_hot), and one corner runs with
`signoff sim signoff/kompa.toml sleep_edge --corner ss_cold` (and wake_edge); the deck and its log are
under build/signoff/kompa.sim.NAME/. signoff starts them after the specification's rows, on the cores that
the access, wake and power runs free while the search and sleep runs go on.

## Fixture

kompa_race is kompa_top cut down to what takes part in a write, a search, a sleep and a wake. It contains the
real header, the 22 command, address, data and count registers with the READY and SLEEPB gating, the timing
block, the decoder, the write drivers, word rows 0 and 6 with their sense blocks and the replica row, and
the search-line drivers and the encoder when the deck sets `race_search=1`. Each of the 14 absent rows is
represented on every line it shares by its own devices lumped with m (access gates on WL, access drains on
BL, BLP and BLPB, link gates on K, stack gates on PSL and PSLB) and by the core's wire estimates. The
popcount is left out and the bench drives the count inputs, because D settles long before any edge. Row 6
is the word under test. Row 0 is where the reset address points, so a write cut by the reset would land
there.

| bench | race_search | device instances (a lumped m counts once) |
|---|---|---|
| wake_edge | 1 | 3,398 |
| sleep_edge | 0 | 2,622, with K, PSL, PSLB and the flag inputs H held at VSS through 1 ohm |

Every run starts asleep after a long sleep, with VDDP and the periphery at 0 V (uic), and SLEEP falls at
0.5 ns (sleep_edge) or t0 = 2 ns (wake_edge). READY rises 6.75 ns after SLEEP's fall at ss_cold and 4.04 ns
at ff_hot without the search side (5.61 ns at sf_cold), 7.4 and 4.4 ns with it, because the search side
loads VDDP.

## sleep_edge

Word 6 holds data 0xA69 with code 1001 and is written with 0x596 and code 0110, so every one of its 16 bits
changes. The write's edge is at 9 ns. SLEEP's rise at the bench source moves from 0.3 ns before that edge
to 1 ns after it in 50 ps steps (27 points, `alter` of the SLEEP source in one deck). Each point runs until
RSTB has fallen below a tenth of the supply (a `stop` condition), then 0.5 ns more, and every cell of words 6
and 0 is read there, in sleep. A point counts only if READY was high at the edge and, at the read, the sleep
latch was set, the clamps (SLP) were on and RSTB was below a tenth of the supply. Otherwise no figure is
printed.

The second wake of the earlier deck is dropped. The issue asks that after wake the word is wholly old or
wholly new; this bench reads it in sleep, where WL is clamped and the always-on drivers hold WS and WG, so
a word found whole there is the word the wake starts from. What a wake does to retained words is the sleep
bench's read-back (sleep_retention), and it is not repeated here.

| run | corner | split_words | writes taken | word 0 disturbed | wall time |
|---|---|---|---|---|---|
| S0, earlier deck (second wake, 24 ns a point) | ss_cold | 0 | 24 of 27 | 0 | 20 min 20 s |
| S0, earlier deck, beside a second deck | ff_hot | 0 | 22 of 27 | 0 | 27 min 21 s |
| S1, this deck | ss_cold | 0 | 24 of 27 | 0 | 12 min 34 s |
| S1, this deck | ff_hot | 0 | 22 of 27 | 0 | 14 min 10 s |
| S1, this deck | sf_cold | 0 | 22 of 27 | 0 | 13 min 11 s |

S1 are `signoff sim signoff/kompa.toml sleep_edge --corner C`, run while other ngspice runs shared the
machine's 8 cores (a load average between 1 and 8). At ss_cold the write is refused when SLEEP rises 0.2 ns or
more before the edge and taken whole from 0.15 ns before it; at ff_hot and sf_cold the boundary lies
between 0.10 and 0.05 ns before the edge. Every taken write ended with all 16 bits new, because the sleep
latch waited for BUSY: RSTB fell below a tenth of the supply 9.4 ns after the edge at ss_cold, 5.9 ns at
ff_hot and 8.0 ns at sf_cold, and 1.8 to 3.3 ns after the edge when the write was refused.

## wake_edge

SLEEP falls at t0 = 2 ns with VDDP at 0 V, held there by a bench switch until 1 ns before. The first CLK
edge comes at t0 - 1, + 0.5, + 1.5, + 3 and + 5 ns, and once at t0 + 10 ns, after READY, where the command
must be taken so that a fixture that refuses everything cannot pass. The first set writes word 6 as in
sleep_edge. The second set searches key 0xA69 with code 1001. Word 6 must answer with HIT6 = 1 and
word 0 (the same code, bits 0 and 1 different) must miss, or all flags must stay 0. The figure errors counts
part-written or disturbed words and wrong flags.

Flags and cells are read 1 ns after the edge's cycle has ended, that is once CLK has fallen (a write or
search starts only while CLK is high) and BUSY, FEN and SAE are all below a tenth of the supply, and a run
must also end with RSTB and READY high and BUSY low. That is 11.5 ns after the edge for a refused edge or a
write, 13.2 ns for the answered searches at ff_hot and 14.9 ns at ss_cold, where SAE fires 8.8 ns after the
edge and HIT6 settles about 11 ns after it, past CLK's fall (the access time of notes/access_time.md).
The earlier deck read at a fixed 18 ns.

| run | corner | errors | commands taken | wall time |
|---|---|---|---|---|
| W0, earlier deck | ss_cold | 0 | 2 of 12 (the two edges at t0 + 10 ns) | 5 min 9 s |
| W0, earlier deck | ff_hot | 0 | 4 of 12 (the edges at t0 + 5 and t0 + 10 ns) | 10 min 23 s |
| W1, this deck | ss_cold | 0 | 2 of 12 | 5 min 10 s |
| W1, this deck | ff_hot | 0 | 4 of 12 | 7 min 57 s |

W1 are `signoff sim signoff/kompa.toml wake_edge --corner C` under the same load as S1. At ss_cold every
edge up to t0 + 5 ns comes before READY (t0 + 7.4 ns) and was refused whole: no cell of either word moved
and every flag stayed at 0 V. At t0 + 10 ns the write set all 16 bits of word 6 and the search answered
HIT6 = 1, HITANY = 1 with word 0 missing. At ff_hot READY rises at t0 + 4.4 ns, so the edge at t0 + 5 ns
was taken as well, whole in both sets, and the earlier ones were refused. The READY time in the progress
lines is taken at a fixed 0.54 V and is for information only.

## Cost

Neither bench meets the issue's budget (sleep_edge about 6 minutes a corner, wake_edge about 4). Wall time
on this machine moves by a factor of two with its load, so the table compares Newton iterations, counted
with `rusage totiter` on copies of the decks under build/race_helper/ (each in its own folder with
`ngspice -b`, its wall time under the same varying load).

| run | deck | iterations | wall time |
|---|---|---|---|
| P1 | sleep_edge, one point (SLEEP at the edge), ss_cold, earlier deck | 2,155 | 51 s |
| P2 | the same, this deck | 1,648 | 36 s |
| P3 | sleep_edge, one point (SLEEP at the edge), ff_hot, earlier deck | 3,248 | 72 s |
| P4 | the same, this deck | 1,947 | 32 s |
| P5 | wake_edge, ss_cold, earlier deck | 16,237 | 5 min 46 s |
| P6 | the same, this deck | 14,432 | 5 min 27 s |

Each iteration of sleep_edge also costs about a quarter less, because the fixture has 2,622 device
instances in place of 3,398. Of a sleep_edge point at ss_cold, about 710 iterations are the wake from the
long sleep up to the edge and about 750 the write and the sleep entry. The wake is the same for every point
but cannot be shared in ngspice, for these reasons, each tried here:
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
took 10% fewer; vntol 1e-5 with abstol 1e-9 and `bypass` changed nothing. None was taken.
Placing the edge 1.1 ns after READY's half-supply crossing in place of at 9 ns saved a few ns of idle time
at ff_hot but moved the ss_cold boundary: SLEEP 0.15 ns before the edge was then refused (23 writes taken),
so the edge stays at 9 ns.

wake_edge keeps the whole fixture and wakes twelve times; reading at the end of each cycle in place of at
18 ns saved 11% of its iterations. The rest of its cost is the wake from 0 V, repeated in each run.

## Observation

In a trial run at ss_cold the WRT register's output rose for 0.4 ns (2.5 to 2.9 ns) and BUSY for 0.6 ns
while VDDP ramped, with RSTB still low. RSTB holds WLEN and PREB, so nothing followed. A BUSY pulse can
only delay the sleep latch, never set it. The cause was not looked into further.

At ss_cold SAE fires 8.8 ns after the edge of the first search after a wake, 1.2 ns before CLK falls.
BUSY's search term is SPH and not SAE, and SPH falls with CLK, so a search whose SAE came after CLK's fall
would drop BUSY with its flags still unset. No run here came that close.

## Failures found while writing the benches

1. Comparisons written with `<` and `>` in `.control` were taken as output redirects. Fix: `lt` and `gt`.
2. `$var.q` in a node name reads the variable `var.q`. Fix: the loop runs over `xb0.q` and so on.
3. `if $mode = write` compares vectors, not strings, so neither branch of the mode switch ran. Fix: numeric
   modes.
4. `.ic` values given by parameters did not change after `alterparam` and `reset`. Fix: both wake_edge sets
   keep the same contents and the search presents the stored code on C.
5. A vector named `c` is the speed of light in ngspice's constants. Fix: whole-word names.
6. The first reading point of the new sleep_edge, 0.5 ns after RSTB crossed half the supply, voided 5 of
   27 points at ff_hot: RSTB was still above a tenth of the supply there. Fix: the run stops once RSTB is
   below a tenth of the supply and reads 0.5 ns later.
7. Reading wake_edge at a fixed 11 ns after the edge, 1 ns after CLK's fall, found HIT6 at 0.42 of the
   supply in the answered search at ss_cold, still rising. Cause: that search fires SAE 8.8 ns after the
   edge and its flags settle about 11 ns after it. Fix: the read waits until BUSY, FEN and SAE are low.

# Sleep and wake race benches

Two sign-off decks test the races of design review D12 and D13 on a fixture, benches/kompa_race.sp, and not
on the whole macro. You run them with `signoff sim signoff/kompa.toml sleep_edge --corner ss_cold` (and
wake_edge); the deck and its log are under build/signoff/kompa.sim.NAME/.

## Fixture

kompa_race is kompa_top cut down to what takes part in a write, a search, a sleep and a wake. It contains the
real header, the 22 command, address, data and count registers with the READY and SLEEPB gating, the timing
block, the decoder, the write and search-line drivers, the encoder, word rows 0 and 6 with their sense
blocks and the replica row, 2,844 devices against 4,900. Each of the 14 absent rows is represented on every
line it shares by its own devices lumped with m (access gates on WL, access drains on BL, BLP and BLPB, link
gates on K, stack gates on PSL and PSLB) and by the core's wire estimates. The popcount is left out and the
bench drives the count inputs, because D settles long before any edge. Row 6 is the word under test. Row 0
is where the reset address points, so a write cut by the reset would land there.

Every run starts asleep after a long sleep, with VDDP and the periphery at 0 V (uic), and SLEEP falls at
the start. READY rises 7.4 ns after SLEEP's fall at ss_cold.

## sleep_edge

Word 6 holds data 0xA69 with code 1001 and is written with 0x596 and code 0110, so every one of its 16 bits
changes. The write's edge is at 9 ns. SLEEP's rise at the bench source moves from 0.3 ns before that edge
to 1 ns after it in 50 ps steps (27 points, `alter` of the SLEEP source in one deck). SLEEP falls again at
19.5 ns and the run ends awake at 24 ns, where every cell of words 6 and 0 is read. A point counts only if
READY was high at the edge, the latch was set and RSTB low at 19.3 ns, and RSTB was high at the end.
Otherwise no figure is printed.

| corner | split_words | writes taken | word 0 disturbed | wall time |
|---|---|---|---|---|
| ss_cold | 0 | 24 of 27 | 0 | 20 min 20 s |
| ff_hot | 0 | 22 of 27 | 0 | 27 min 21 s |
| sf_cold | not run | | | |

At ss_cold the write is refused when SLEEP rises 0.2 ns or more before the edge and taken whole from
0.15 ns before it. At ff_hot the boundary lies between 0.10 and 0.05 ns before the edge. Every taken write ended with all 16 bits new, because the sleep latch waited for BUSY
(BUSY fell 7.7 ns after the edge and RSTB fell 1.2 ns later).

## wake_edge

SLEEP falls at t0 = 2 ns with VDDP at 0 V, held there by a bench switch until 1 ns before. The first CLK
edge comes at t0 - 1, + 0.5, + 1.5, + 3 and + 5 ns, and once at t0 + 10 ns, after READY, where the command
must be taken so that a fixture that refuses everything cannot pass. The first set writes word 6 as in
sleep_edge. The second set searches key 0xA69 with code 1001. Word 6 must answer with HIT6 = 1 and
word 0 (the same code, bits 0 and 1 different) must miss, or all flags must stay 0. Flags and cells are
read 18 ns after the edge. The figure errors counts part-written or disturbed words and wrong flags.

| corner | errors | commands taken | wall time |
|---|---|---|---|
| ss_cold | 0 | 2 of 12 (the two edges at t0 + 10 ns) | 5 min 9 s |
| ff_hot | 0 | 4 of 12 (the edges at t0 + 5 and t0 + 10 ns) | 10 min 23 s |

At ss_cold every edge up to t0 + 5 ns comes before READY (t0 + 7.4 ns) and was refused whole: no cell of
either word moved and every flag stayed at 0 V. At t0 + 10 ns the write set all 16 bits of word 6 and the
search answered HIT6 = 1, HITANY = 1 with word 0 missing. At ff_hot READY rises at t0 + 4.4 ns, so the
edge at t0 + 5 ns was taken as well, whole in both sets, and the earlier ones were refused. The READY time in the progress lines is taken at a
fixed 0.54 V and is for information only.

## Cost

One point costs about 45 s of one core at ss_cold (449 time points, 2,231 iterations, nine tenths in the
device evaluation), so sleep_edge takes 20 to 27 minutes a corner (ff_hot ran beside a second deck), not the few minutes the plan asked for.
`alterparam` with `reset` added 12 s of parsing a point and was replaced by `alter`. The first wake (about
8 ns of each 24 ns run) is the same for every point and is the largest lever left, for example by starting
each point from the node voltages saved at the edge minus 1 ns.

## Observation

In a trial run at ss_cold the WRT register's output rose for 0.4 ns (2.5 to 2.9 ns) and BUSY for 0.6 ns
while VDDP ramped, with RSTB still low. RSTB holds WLEN and PREB, so nothing followed. A BUSY pulse can
only delay the sleep latch, never set it. The cause was not looked into further.

## Failures found while writing the benches

1. Comparisons written with `<` and `>` in `.control` were taken as output redirects. Fix: `lt` and `gt`.
2. `$var.q` in a node name reads the variable `var.q`. Fix: the loop runs over `xb0.q` and so on.
3. `if $mode = write` compares vectors, not strings, so neither branch of the mode switch ran. Fix: numeric
   modes.
4. `.ic` values given by parameters did not change after `alterparam` and `reset`. Fix: both wake_edge sets
   keep the same contents and the search presents the stored code on C.
5. A vector named `c` is the speed of light in ngspice's constants. Fix: whole-word names.

# Margin bench on a fixture

The margin bench benches/margin_fix.sp measures the sense margin on kompa_marginfix
(benches/kompa_marginfix.sp), a fixture of the blocks that take part in one search. It simulates 79 ns
and takes about a minute and a half a sample with eight other runs on the machine, where the
whole-macro bench it replaced (benches/margin.sp, removed after commit 07a4a7e) simulated 118.7 ns and took
five to eight minutes. It is the bench
margin of the sign-off configuration, and `make margin` runs its 30 samples at ff_hot and ss_cold
(`signoff sim signoff/kompa.toml margin --corner C --samples 30`).

## Fixture

kompa_marginfix keeps these blocks whole: kompa_timing with its REF capacitors, kompa_sldrv, word rows 0
to 2 of kompa_core (kompa_core_row with its wire estimates), the replica row, all 16 sense blocks and
kompa_encoder. Mismatch applies to every device in it, and the copies of a lumped m share one draw. The rest is
cut down as follows.

| part of the macro | in the fixture |
|---|---|
| rows 3 to 15 | a kompa_sense each, with one conducting parameter stack (a count one bit off the key's) and the junctions of the other stacks and of the end links lumped by m |
| their gates on K, PSL and PSLB | lumped by m on each line, with the header's clamp and the 11 fF wire |
| key bits 0 and 1, SRCH | real registers |
| the other 19 registers | the inverter pair on the clock pin, lumped by m (their outputs do not move here) |
| header | its PMOS, gate low; RSTB high, SLP low |
| output gates on H0 to H2 | their input stage |
| popcount, decoder, write drivers, clamps | left out (idle in a search) |

That is 2,074 device instances against 5,260 for the macro bench, a lumped m counting once.

Rows 0 to 2 hold 0x002, 0x001 and 0x800 (count 1). The other rows hold counts 0000, 0011, 0101 and 1001,
so every PML but those of rows 0 to 2 falls.

## Searches

The run starts awake and precharged from .ic (contents, VDDP, K lines, match lines, REF, sense outputs
and flags), with no wake. CLK rises at 2.5 ns, falls at 12.5 ns and rises again at 22.5 ns, where it
stays.

| edge | key | role |
|---|---|---|
| 2.5 ns | 0x001 | row 1 hits, rows 0 and 2 miss |
| 22.5 ns | 0x002 | measured: row 0 matches after a miss, row 1 breaks next to the foot (D6) after a hit, row 2 breaks next to DML (D22) after a miss |

Each latch is read at its decision, when HITN and MISSN are half a rail apart, with DML floating. The
flags of both searches are checked, and no flag of rows 3 to 15 may rise.

## Offset

From 35.5 ns the bench drives SAE's buffer input and ties the DML of rows 0 to 2 to REF plus TRIP, as
benches/margin.sp does, with seven trials of a successive approximation (40 mV first step, halved each
trial, 80 mV reach). Each trial has two SAE pulses of 2.2 ns. The first conditions the flag latch to the
state it held before the measured decision, by a decision 300 mV beyond TRIP: a hit for row 1, a miss for
rows 0 and 2. The second is the trial, read 0.3 ns before SAE falls. The figures are those of margin.sp
(match_mv, foot_mv, top_mv, offsets, flags_ok) and margin_mv, printed only when no TRIP reached the end of
the search. decision0_ns to decision2_ns give each decision's time after the measured edge.

## Results

Run F2 is `signoff sim signoff/kompa.toml margin --corner C --samples 30` at ff_hot and ss_cold with the
deck as committed, eight samples side by side and nothing else on the machine: 87 to 96 s a sample at
ff_hot and 81 to 99 s at ss_cold, 6.1 minutes of wall time a corner. The flags were right in every sample
(no flag of rows 3 to 15 rose either), and no trial reached the end of its search.

| corner | margin_mv | match_mv | foot_mv (after a hit) | top_mv | offsets after a miss | offsets after a hit |
|---|---|---|---|---|---|---|
| ff_hot | 428.3 to 484.8 | 488.3 to 534.1 | 428.3 to 484.8 | 535.7 to 571.5 | -51.8 to -4.3 mV | -25.7 to 29.4 mV |
| ss_cold | 400.9 to 447.4 | 491.0 to 527.9 | 400.9 to 447.4 | 429.8 to 458.2 | -21.9 to 14.3 mV | -23.2 to 24.4 mV |

The break next to the foot, read after a hit, gives the smallest figure in every sample. At the decision
its DML stands 452 to 464 mV above REF at ff_hot and 419 to 426 mV at ss_cold, and the break next to DML
526 to 533 mV and 439 to 445 mV. The first trial runs of the deck (run F1, seeds 1 to 26 one or two at a
time, before the fix of item 5) gave ranges within 0.3 mV of these where they finished.

In run F1 a sample took 75 to 101 s of wall time and 7,200 to 8,450 Newton iterations (ff_hot about 8,100, ss_cold
about 7,300). The nominal runs through `signoff sim` took 96 s at ff_hot and 86 s at ss_cold.

DML minus REF at the decision agrees with the whole macro within a few mV. Over eighteen samples of the
whole-macro bench (seeds 13 to 30) the matching row reads -530 to -546 mV at ff_hot and -510 to -516 mV at ss_cold, and row 2 reads 528 to
534 mV and 442 to 447 mV. The nominal fixture reads -543 and 531 mV at ff_hot, -515 and 443 mV at ss_cold.
After a hit, row 1 stands 457 mV above REF at ff_hot, about 13 mV less than the macro's 466 to 474 mV after
a miss, and 422 mV at ss_cold against 424 to 429 mV. At ff_hot its latch also favours a hit by about
27 mV more than the latches after a miss (mean offsets -2 and -28 mV), so foot_mv is the smallest figure
in every sample. At ss_cold the means differ by about 3 mV (-1 and -4 mV).

Lengthening the SAE pulses from 2.2 to 3.2 ns (read 3.0 ns after SAE) moved every offset of ss_cold seed 1
by less than 0.07 mV.

## Failures met while writing it

1. signoff did not find kompa_header_og. Cause: signoff supplies a listed block's file only when the deck
   instantiates that block, and kompa_header is not instantiated here. Fix: the fixture draws the output
   gate's input stage itself.
2. REF read 0.06 V one picosecond after the start and was still 23 mV short of VDDP at the first edge,
   although .ic set it to VDDP. Cause: cap_cmim holds its charge on an inner node behind a 55 mOhm series
   resistor, which started at 0 V. Fix: .ic on xdut.xtim.xca.1 and xdut.xtim.xcb.1 as well.
3. At ss_cold the conditioning hit of row 1 never set its flag, and the trials read both outputs still
   near 0.75 V. Cause: with REF at the input pair's threshold (0.52 V) a hit decision takes about 1.1 ns
   after SAE and its flag 1.7 ns, longer than the 1.3 ns SAE pulses and the read at 1.0 ns that
   margin.sp uses. Fix: SAE pulses of 2.2 ns, the read 0.3 ns before SAE falls, and a conditioning
   decision 300 mV beyond TRIP (100 mV before).
4. ss_cold seed 21 stopped at 0.49 ns with 'timestep too small' on xbclk.net1. Cause: under uic the inner
   node of the bench's clock buffer started at 0 V with its input low, so the buffer fought its own start.
   Fix: .ic on xbclk.net1, as the stimuli of the whole-macro benches set it.
5. ff_hot seed 26 stopped with 'timestep too small' at 42.9 ns, during a conditioning SAE pulse of the
   offset phase, with the fix of item 4. ss_cold seed 20 had stopped the same way at 36.6 ns without that
   fix and finished with it. ngspice names xbclk.net1 both times. Cause: the 300 mV conditioning step,
   with 0.1 ns edges, driven onto the match lines through 1 ohm switches. Each of these alone let seed 26
   finish: 10 ohm switches (margin_mv 473.5), 0.3 ns edges on the step (473.5), a 0.05 ns largest step
   (473.8, 7% more iterations) and reltol 1e-4 (474.1, twice the iterations). Fix: 10 ohm switches and
   0.3 ns edges.

## Not covered

- The start. With uic the PSP devices' inner nodes start at 0 V, so the first 1.2 ns bring spurious SAE
  and KEN pulses at ss_cold. The first search decides every flag again, so nothing of it reaches the
  measured search.
- A trial near its trip point at ss_cold is still regenerating when it is read (both outputs near 0.5 V
  after 1.8 ns). The sign of the split is taken as the decision.

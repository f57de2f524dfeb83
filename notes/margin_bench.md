# Whole-macro margin bench

The whole-macro margin bench (benches/margin.sp) measures the sense margin of kompa_top with mismatch over
all of it, SAE and REF from the real timing block. It is the cross-check of the signed-off margin bench on
its fixture (notes/margin_fixture.md). You run it with `make margin-macro`, which calls
`signoff sim signoff/kompa_margin.toml margin_macro --samples 30` at ff_hot and ss_cold. It was named
margin in signoff/kompa_margin.toml for runs M3 to M5.

## Searches

Rows 0 to 3 hold 0x002, 0x001, 0x800 and 0x400, all with count 1. The other rows hold other counts, and
rows 7 and 12 are empty. CLK rises at 12, 32, 52 and 72 ns.

| edge | key | role |
|---|---|---|
| 12 ns | 0x010 | clears the wake transient, hits no word |
| 32 ns | 0x002 | measured (A): row 0 matches, row 1 breaks next to the foot (D6), rows 2 and 3 mismatch |
| 52 ns | 0x010 | hits no word, so every flag is clear again |
| 72 ns | 0x400 | measured (B): row 3 matches, row 2 breaks next to DML (D22), rows 0 and 1 mismatch |

Each latch is read at its decision, when HITN and MISSN are half a rail apart, with DML floating on its
own capacitance, so the kickback up to that instant is inside the figure (D22). Every count-passed row
of both measured searches enters the minimum, eight cases in all.

## Offset

The specification takes the offset of each sample's own latch off the margin. After the second measured
search CLK stays high, so REF floats at its search level and the enables hold. From 85 ns the bench
drives SAE's buffer input (XDUT.XTIM.SAE1) through a switch and ties the DML of rows 0 to 3 to REF plus
a trial value TRIP through 1 ohm. A successive approximation of seven trials (40 mV first step, halved
each trial) moves TRIP towards the point where each latch changes its decision. The figures are

- a matching row: TRIP - (DML - REF) at its decision,
- a mismatching row: (DML - REF) - TRIP at its decision,

and margin_mv is the smallest of the eight. A TRIP at the end of its 80 mV reach voids the figure.

Before each trial a decision with DML 100 mV above REF clears the flags. The trial therefore starts in the
state that every measured decision starts in, because each measured search follows one that hit nothing.

## Results

Run M4 gave samples 1 to 12 (`--samples 12`, commit 7b70279). Run M5 gave samples 13 to 30 from copies of
the decks that `signoff sim signoff/kompa_margin.toml margin --corner C --samples 2` wrote at commit
2c97b06 (the bench and netlist equal to 7b70279's), with the `.option seed=` line set to the sample's
number. signoff's decks for samples 1 and 2 differ in that line alone. Each copy ran with `ngspice -b` in
its own folder, eight side by side with one other run on the machine, in 356 to 388 s at ff_hot and 304
to 352 s at ss_cold. The flags were right in every sample.

| corner | run | margin_mv | foot row (D6) | top row (D22) | offsets after a miss |
|---|---|---|---|---|---|
| ff_hot | M4 | 470.4 to 498.4 mV | at least 476.2 mV | at least 533.4 mV | -54.3 to -1.8 mV |
| ff_hot | M5 | 467.0 to 502.6 mV | at least 475.2 mV | at least 534.9 mV | -54.3 to -3.0 mV |
| ss_cold | M4 | 409.4 to 434.8 mV | at least 410.2 mV | at least 422.8 mV | -23.1 to 22.1 mV |
| ss_cold | M5 | 402.1 to 431.2 mV | at least 403.2 mV | at least 430.2 mV | -30.7 to 24.9 mV |

Over the specification's 30 samples a corner the worst margin is 467.0 mV at ff_hot and 402.1 mV at
ss_cold, both in sample 24 and both on row 1 (0x001, a break next to the foot) in the second measured search
(other_b1_mv).

The offsets at ff_hot all favour a miss, where the latch alone spreads about zero, which is the flag
latch's load (item 1 below).

## Failures met while writing it

1. The offsets landed within 0.6 mV of a value the approximation had already tried (0, -40, -20, -10,
   -5 mV), never anywhere else. Cause: the flag latch in kompa_encoder loads HITN and MISSN by its state.
   The output whose fall flips the flag sees its gate's Miller capacitance and is slower, so the latch
   favours the decision it took last. On eight latches at ff_hot (block deck with the flag latch, seed 3,
   bisection) the trip point was -18.3 to 19.8 mV after a miss and 11.7 to 53.9 mV after a hit, about
   35 mV apart, against -9.1 to 25.1 mV with no flag latch. Fix in the bench: a clearing decision before
   each trial, and measured searches that follow a search with no hit. The conditioned approximation
   agreed with the bisection after a miss within 0.6 mV on those eight latches. The design point is open
   (signoff/pending, latch_flag_hysteresis).
2. `meas tran x0` overwrote the waveform of a node named X0, so every later read of v(X0) gave the
   measured value. Fix: the nodes are TRIP0 to TRIP3.
3. ngspice's control language has no min() or max() of several arguments. Fix: vecmin and vecmax of a
   vector.
4. `{tofs+0.8}n` expands to a number followed by a separate `n`. Fix: times in seconds, `{tofs+0.8e-9}`.

## Not covered

- A mismatching row that hit in the previous search. Its DML droops more (notes/kompa_sense_dml_droop.md)
  and its latch favours a hit by about 35 mV more than after a miss. The bench measures only decisions
  after a search with no hit; the bench on the fixture measures it (notes/margin_fixture.md).
- The run cost. One sample simulates 118.7 ns and takes 5 to 8 minutes of one core with seven other
  runs beside it, so the 60 runs of the specification need 6 to 7 core-hours. They do not fit beside the
  other runs within the CI's 90 minutes, so the bench is kept out of signoff/kompa.toml and the CI's run.

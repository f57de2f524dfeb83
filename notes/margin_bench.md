# Margin bench: the fixture against the whole macro

The sense margin is signed off on a fixture of the blocks that set it (benches/margin_fix.sp on
benches/kompa_marginfix.sp, notes/margin_fixture.md). Before that, a bench on the whole macro
(benches/margin.sp) measured it, with mismatch over all of kompa_top. That bench cost 5 to 8 minutes a
sample against the fixture's 1.5, and it left the sign-off configuration when the fixture took its place.
Its last version is in the history at commit 07a4a7e, with its own configuration
(signoff/kompa_margin.toml) and its runs M4 and M5 (30 samples a corner). That bench read each offset
trial 1.0 ns into a 1.3 ns SAE pulse, and at ss_cold a decision near its trip point was still
regenerating then, so its ss_cold offsets carry a few mV of that timing. The fixture reads 0.3 ns before
the end of 2.2 ns pulses.

## Where the figure is read

Both benches read each latch at its decision, the instant its outputs HITN and MISSN are half a rail
apart, with the match line still floating on its own capacitance. They do not read at SAE's rising edge.
The input pair kicks charge back into DML and REF while the latch regenerates, and that kick moves a
small DML (D22) by tens of millivolts. Only the difference left when the latch has decided is the one it
decided on. The latch's own offset, found afterwards by a successive approximation of the trip point, is
then taken off that difference.

## Same seeds, both benches

Seeds 13, 14 and 15 at ss_cold and ff_hot. The whole-macro figures are those of run M5 (decks of commit
2c97b06, whose blocks equal today's). The fixture figures are run F3, copies of the decks that
`signoff sim signoff/kompa.toml margin --corner C --samples 2` wrote from the fixture and deck of commit
07a4a7e, with the `.option seed=` line set to 13, 14 and 15, each run with `ngspice -b` in its own folder,
two at a time with six to eight other runs on the machine (108 to 128 s a sample).

A seed number does not draw the same devices in both netlists, since the fixture holds fewer devices in
another order. The rows therefore compare the two benches' spread, not one set of devices.

| corner | seed | match, macro | match, fixture | foot row, macro (after a miss) | foot row, fixture (after a hit) | top row, macro | top row, fixture | margin_mv, macro | margin_mv, fixture |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 13 | 511.1 | 516.5 | 490.3 | 459.4 | 566.2 | 571.5 | 482.6 | 459.4 |
| ff_hot | 14 | 502.6 | 503.2 | 510.7 | 466.4 | 546.1 | 537.1 | 502.6 | 466.4 |
| ff_hot | 15 | 500.8 | 498.7 | 491.7 | 442.3 | 559.9 | 554.1 | 485.3 | 442.3 |
| ss_cold | 13 | 514.5 | 522.6 | 421.1 | 426.6 | 444.6 | 457.4 | 420.1 | 426.6 |
| ss_cold | 14 | 503.9 | 503.0 | 430.3 | 431.1 | 430.5 | 436.6 | 429.3 | 431.1 |
| ss_cold | 15 | 510.4 | 499.9 | 422.0 | 407.0 | 448.9 | 441.2 | 421.4 | 407.0 |

All figures are in mV, each less its latch's offset. The flags were right in every run.

The matching row and the row that breaks next to DML agree within the spread of the samples. The row that
breaks next to the foot reads lower on the fixture at ff_hot, by 24 to 49 mV, because the fixture reads it
after a hit. After a hit its DML stands about 13 mV closer to REF, and its latch, whose flag latch loads
HITN and MISSN by the flag's state, favours a hit by about 27 mV more (notes/margin_fixture.md,
signoff/pending latch_flag_hysteresis). At ss_cold the two states differ by a few mV. The fixture's
figure is the lower one in five of the six pairs, and it is the one signed off.

# Access time at ss_cold

The access bench (benches/access.sp) reads 11.63 ns at ss_cold on the schematic against the 8 ns limit
(run A1, errors 0). HITADDR and HITANY are valid at 11.94 ns.

## Where the time goes

Run T1 is a copy of A1's deck with the timing nodes saved, stopped after the second search. Times are from
CLK's 50% point at the pin, first search (a hit on word 0), ss_cold.

| event | ns | step |
|---|---|---|
| CLKB rises | 0.28 | clock buffer |
| CLKD rises | 0.83 | delay gate past the registers' clock-to-Q (KD0 at 0.62) |
| SPH, KEN rise | 1.06, 1.37 | |
| K lines and replica K fall | 1.76, 1.81 | |
| KSET, PREB rise | 2.06, 2.46 | precharge ends |
| PSEN rises | 2.76 | count lines driven |
| replica PML at 0.55 VDDP | 3.44 | |
| FEN rises | 4.66 | margin delay element, 1.07 ns |
| replica DML at 0.55 VDDP | 7.76 | 12-link chain, 2.5 ns after FEN |
| SAE rises | 9.17 | margin delay element, 1.1 ns |
| HITN0 falls | 10.34 | hit decision of the latch, 1.18 ns |
| H0 rises | 11.07 | flag latch |
| HIT0 rises | 11.47 | output buffer into 10 fF |

A miss decides in 0.23 ns (MISSN0 at 9.39 ns, HIT0 low at 9.97 ns in the second search).

## Why the hit decision is slow

On a hit DML is near 0 V at SAE, so the latch resolves on the REF-side input alone, with REF at half of
VDDP (0.54 V) and little overdrive at -40 C. On a miss DML is near VDDP and the DML side resolves fast.
A scratch run of kompa_sense alone with an ideal SAE edge gave 0.66 ns for a hit and 0.14 ns for a miss
at ss_cold, and 0.37 ns for a hit with the input pair and tail twice as wide. The wider pair doubles the
kick that 17 latches give REF, so it waits for the margin bench.

## Attempts

Each attempt is the access deck of run A1 at ss_cold on a copy of its netlist, read with
`benches/post.py access`; errors were 0 in each.

| attempt | change | t_access_ns | t_hitaddr_ns |
|---|---|---|---|
| 1 (A1) | the macro as committed | 11.63 | 11.94 |
| 2 (T2 v2) | SAE's delay element one delay gate instead of two; latch input pair and tail 2 um instead of 1 um | 10.57 | 10.88 |
| 3 (T2 v3) | attempt 2, and FEN's delay element one delay gate instead of two | 10.11 | 10.42 |

Attempts 2 and 3 are not taken into the design: each shortens a delay that buys match-line margin, and the
margin bench has not judged them yet (on its fixture it now takes about 1.5 minutes a sample,
notes/margin_fixture.md). Even attempt 3 misses 8 ns by 2.1 ns, so the row stays unmet with 11.63 ns as
the design's figure.

## What would reach 8 ns

The delay elements and the latch give at most about 1.5 ns. The rest must come from the chain and the
front end:
- The 12-link chain takes 2.5 ns. Two 6-link halves, each with its own foot and sensed together, would
  take roughly a quarter of that, at the cost of a second match line a row.
- The front end takes 2.8 ns from CLK to PSEN, most of it the K lines falling and being detected before
  precharge ends (design review D6). Driving the K lines from the key register's own clock phase would
  take off part of it.
- The hit decision of the latch (1.2 ns in the macro) falls with more overdrive on the REF side.

## What is left to try

- The two delay elements (2.2 ns) buy margin: they can shrink only against the margin bench's figures at
  ss_cold and ff_hot, which is not built yet.
- A faster hit decision (a wider input pair, or REF's level against the hit side's overdrive).
- The flag latch and output buffer (1.1 ns after HITN) see HITN's slow edge more than their own delay.

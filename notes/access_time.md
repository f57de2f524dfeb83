# Access time at ss_cold

The access bench (benches/access.sp) reads 11.63 ns at ss_cold on the schematic against the 8 ns limit
(run A1, errors 0). HITADDR and HITANY are valid at 11.94 ns. This is the first recorded attempt.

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

## What is left to try

- The two delay elements (2.2 ns) buy margin: they can shrink only against the margin bench's figures at
  ss_cold and ff_hot, which is not built yet.
- A faster hit decision (a wider input pair, or REF's level against the hit side's overdrive).
- The flag latch and output buffer (1.1 ns after HITN) see HITN's slow edge more than their own delay.

# Write select across high-address changes

Design review D26 asks whether a write can pulse the write supplies of a row it does not address. WSEN
rises straight from WPH in the timing block, while the new A3:A2 pass the address registers, an inverter
and the high predecode (PHB) before they reach the word gates. If the new low predecode PLSB fell while
the old row's PHB was still low, WSD would pulse on the row (old A3:A2, new A1:A0), and its WS would dip
and its WG rise. Either one alone can set that row's zeros to ones.

No such pulse shows at any corner. The old PHB crosses half of VDDP 303 to 495 ps before the new PLSB
falls, and no WS or WG of a row that is not addressed moves by more than 0.36 mV. No circuit was changed.

## Bench

You run the bench at one corner with `scripts/runblock benches/blocks/kompa_wsel_tb.sp CORNER`. It prints
BLOCK PASS or BLOCK FAIL like every other block bench, so its tt run (about 450 s) is part of the block
tests.

| part | in the bench |
|---|---|
| header, timing block, decoder | the real blocks, whole, with VDDP, RSTB, SLEEPB, BUSY and READY made by them |
| clock buffer, WE and SE gating, command and address registers | the kit cells of the macro, wired as in the macro |
| key and count registers | their clock inputs on CLKB, the kit flop's two clock inverters with m=16 |
| replica PML and DML, REF | the stand-ins and the 45 fF load of the timing block bench |
| K, PSL, PSLB, BL, BLP, BLPB and the flag inputs | held at VSS |
| each of the 16 rows | 40 fF on WL, 13 fF of wire each on WS and WG, 11 cells holding 1 as m=11 devices and one real data cell holding 0 |

Every input reaches the registers through a kit buffer. CLK runs at 50 MHz with its first edge at 20 ns,
and the command and address change 5 ns before each edge. Rows of cells holding 1 load WS and WG least
and swing furthest, while the one cell holding 0 is the one that a pulse would set.

## Sequences

| edges | commands | addresses | what changes |
|---|---|---|---|
| 0 to 12 | write after write | 1 13 1 5 9 13 5 1 9 5 13 9 1 | A3:A2 through all twelve changes, A1:A0 = 01 |
| 13 to 36 | search, then write | 2 14, 14 2, 2 6, 6 10, 10 14, 14 6, 6 2, 2 10, 10 6, 6 14, 14 10, 10 2 | the same twelve changes from a search's address, A1:A0 = 10 |
| 37 to 41 | search, then four writes | 0, 12, 1, 14, 1 | A3:A2 with A1:A0 changing too (12 to 1, 1 to 14, 14 to 1) |

Each A3:A2 bit thus changes in both directions, alone and with the other bit, after a write and after a
search. A1:A0 is held in the first two parts because that is the hard case: the new PLSB then falls as
soon as WSEN rises. The registers load the address at every edge, so the old A3:A2 of a write after a
search are the search's.

## Figures

| figure | meaning | pass |
|---|---|---|
| wsel.ws_dip_mv, wsel.ws_dip_pct | largest VDD - WS on a row that is not addressed, over every cycle, searches included | under 10% of VDD |
| wsel.wg_rise_mv, wsel.wg_rise_pct | largest WG on such a row | under 10% of VDD |
| wsel.ws_dip_row, wsel.ws_dip_cycle, wsel.wg_rise_row, wsel.wg_rise_cycle | where the largest one was | |
| wsel.predecode_lead_after_write_ps, wsel.predecode_lead_after_search_ps | least time from the old PHB's rise to the new PLSB's fall, both at half of VDD, over writes that change A3:A2 | |
| wsel.writes_missed | addressed rows whose WS did not fall below 10% or whose WG did not rise above 90% of VDD | 0 |
| wsel.cells_set | zero cells of rows that are not addressed that rose above VDD/2 | 0 |
| wsel.measures_failed | failed measures, and zero cells not at 0 before the first edge | 0 |

Each cycle is read from one input change to the next. A failed measure counts in wsel.measures_failed and
fails the bench.

## Results

Run X1: this bench at each corner, 860 ns simulated, two runs at a time on the shared machine.

| corner | VDD | worst WS dip (mV) | worst WG rise (mV) | lead after a write (ps) | lead after a search (ps) | wall time (s) |
|---|---|---|---|---|---|---|
| tt | 1.20 | 0.29 | 0.054 | 348 | 360 | 449 |
| ss_cold | 1.08 | 0.22 | 0.045 | 472 | 495 | 486 |
| ff_hot | 1.32 | 0.34 | 0.083 | 303 | 307 | 403 |
| sf_cold | 1.08 | 0.23 | 0.050 | 419 | 415 | 443 |
| fs_hot | 1.32 | 0.36 | 0.066 | 324 | 322 | 478 |

Every run printed BLOCK PASS with no missed write, no cell set and no failed measure. The excursions are
capacitive coupling, more than 300 times under the limit. The lead shrinks with every gate delay, so it is
smallest at the fast corners.

The margin comes from the delay gate that makes CLKD in the timing block, with the AND and NOR gates
after it. A change that brings WSEN earlier against CLKB, such as a write phase held by a latch rather
than gated by CLKD, must be rerun on this bench.

## Bench checked on a planted race

To show that the bench sees the pulse, the first 13 edges were run at tt on copies kept outside the
project: the timing block with its CLKD delay gate replaced by a kit buffer, and a kit delay gate after
the A2 and A3 registers.

| change | lead (ps) | worst WS dip (mV) | worst WG rise (mV) | verdict |
|---|---|---|---|---|
| CLKD delay gate replaced | 45 | 0.35 | 0.05 | PASS |
| A2 and A3 delayed | 6 | 0.30 | 0.05 | PASS |
| both | -312 | 1202 | 1246 | FAIL |

With both, every write that changed A3:A2 pulsed the old row's WS and WG to nearly full swing. The zero
cell's Q rose to 0.41 to 0.47 V and fell back, so wsel.cells_set stayed 0. That margin is thin, which
is why the 10% limit on WS and WG decides and the cell check only backs it up.

## Failures met on the way

1. The operating point at full supply did not converge: gmin and source stepping failed, and the
   transient operating point stopped on 'timestep too small'. Fix: VDD ramps from 0 V in 0.5 ns, as in
   the timing block bench.
2. The ramp left every data cell at 1, so every row's zero cell read 1 before the first edge, and the
   seven rows that are never written still read 1 at the end. Fix: a bench switch holds each zero
   cell's Q at VSS until 10 ns, and the bench checks every zero cell at 15 ns.
3. With the 16 key and count registers as whole kit flops and the sparse solver, tt took 724 s. Fix:
   their clock inputs alone (two inverters with m=16) and KLU, 470 s, with the same figures within
   4 uV and 2 ps.
4. The first cell check read each zero cell at the end of the run only, and the rows that a pulse would
   hit in the first part are written again later. Fix: every zero cell is read in every cycle in
   which its row is not addressed.

# kompa_header: design failures, causes and fixes

1. Bench powered nothing. A `.param vdd` and the node VDD on the long instance line of the bench
   meet the ngspice bracing of notes/ngspice_long_instance_braces.md, so the block had no supply.
   Fix: the parameter stays vdd (design review D18, so scripts/runblock sets it), and the bench calls
   its supply node VDDA.

2. Measures failed when the floating level of the VDDP inputs sat at exactly VDD/2, the measure
   threshold. Fix: the float level is 0.45 VDD, and it follows SLP, so it only floats while clamped.

3. RSTB left reset only 0.29 ns after SLP fell. Fix: the r2 pull-down is L=3u, about 1.1 ns now.

4. The header dropped 30 mV at 3 mA at W=400u. Fix: W=480u (48 x 10u), 25 mV at tt.

5. ngspice control language: one `let` a line. Vectors made by `let` belong to the plot of their
   run, so a figure carried past a later `tran` is kept in a `set` variable.

6. WG rose 0.34 ns after WS fell at ss_cold with a 1.5u PMOS into 13 fF and 12 cell NMOS. Fix: 2.2u
   (L=0.15u against leakage), 0.28 ns.

7. Sleep current read in the main run was 63 nA at tt against 7.6 nA settled. The inputs left at
   0.45 VDD charge the stacked inner nodes of the WS drivers and output gates through subthreshold
   current that falls as 1/t, still tens of nA 30 ns after entry, and each stimulus edge adds a
   displacement current. Fix: the sleep current is taken from the operating point with SLEEP, VDDP
   and BUSY held, over 0.5 to 2.5 ns of a short run.

8. A latch that also held until RSTB was down (so that a SLEEP pulse ending just after the delayed
   SLEEP gives one whole reset) forms a loop with the reset chain that has a half-set operating
   point with SLEEP low: the tt run started with RSTB low, and a .nodeset did not move it. Fix: back
   to the plain latch, cleared at once by SLEEP. A pulse whose width lands within about 50 ps of the
   entry delay can leave a runt on RSTB (ff_hot: 1.30 ns dips RSTB by 38 mV, 1.35 ns sleeps whole),
   so SLEEP needs a minimum high time in the datasheet (below 1.0 ns it is ignored at every corner,
   from 3 ns it always sleeps whole). Still open.

## Figures

Each at its own corner supply, from `scripts/runblock benches/blocks/kompa_header_tb.sp CORNER`
(about 25 s a run). Wake is from VDDP emptied to 0 V by the bench switch, 5 pF and 3 mA on VDDP.
The sleep current is the whole block from VDD, settled, with VDDP held.

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| vdd (V) | 1.08 | 1.20 | 1.32 |
| entry, SLEEP rise to RSTB fall (ns) | 2.74 | 2.06 | 1.71 |
| BUSY fall to RSTB fall, SLEEP already high (ns) | 1.08 | 0.71 | 0.53 |
| SLEEP rise to SLEEPB fall (ns) | 0.063 | 0.046 | 0.036 |
| SLEEP fall to VDDP at 95% (ns) | 4.77 | 2.89 | 2.05 |
| SLEEP fall to RSTB rise (ns) | 5.45 | 3.83 | 3.15 |
| RSTB after SLP (ns) | 1.18 | 1.10 | 1.05 |
| WS 50% fall to WG at 90% (ns) | 0.28 | 0.21 | 0.15 |
| header drop at 3 mA (mV) | 27 | 25 | 23 |
| sleep current, VDDP 0 V (nA) | 0.23 | 7.6 | 436 |
| detector current, VDDP 0.2 / 0.3 / 0.4 / 0.6 V (nA) | < 0.01 | < 0.01 | 0.10 / 0.14 / 0.18 / 0.26 |
| current into BUSY, at VDD/2 and VDD (nA) | 0.00 | 0.01 | 0.69 / 0.48 |

The detector current is the always-on current with VDDP held, less that at VDDP = 0 V (the old
detector drew 327 nA at 0.2 V and 1.9 uA at 0.4 V, ff_hot). The current into BUSY at ff_hot is gate
leakage: the always-on current falls by 0.8 and 1.6 nA at the same time, so no crowbar path is open.

## VDDP in a long sleep

With the macro asleep, VDDP settles where the header's off current meets the periphery's leakage. A 200 us
transient of the whole macro asleep at ff_hot (`scripts/runblock benches/blocks/kompa_vddp_sleep.sp
ff_hot`, and a copy of it that starts VDDP at VDD instead of 0 V) ends at 29.6 mV from both starts, with
0.93 uA drawn from VDD. The sleep bench's current window is to start VDDP there (design review D19).

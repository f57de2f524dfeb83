# REF capacitors and the timing block's corners

CA and CB are the kit's MIM capacitor (cap_cmim). One cap_cmim of 18 x 18 um reads 489 fF at tt in a
current-step run (1.51 fF/um2), as the kit states. An earlier version of this note said the model gave a
tenth of that density, and CA and CB were made MOS gate capacitors instead. That was wrong, and the MOS
capacitors tracked the skewed corners apart: REF at SAE was 0.594 VDDP at ss_cold and 0.457 VDDP at
ff_hot (design review D21).

CA (18 x 18 um, 489 fF) sits on REF. CB (18 x 19.66 um, 534 fF) is CA plus the REF wire and the 17 latch
inputs (45 fF). While KEN is low, REF and both plates of CB are at VDDP. Once KEN is high, CB's lower plate
is driven to VSS and REF falls to half of VDDP.

A first try shared the charge of CA and an empty CB through a transmission gate. At ss_cold the gate
passes a mid-rail level with barely 0.54 V of overdrive on either device, so the sharing was not done by
SAE and REF read 0.552 VDDP. Driving CB's lower plate rail to rail removes the mid-rail switch.

## Results

kompa_timing_tb, times in ns after the CLK edge (search at 10 ns), READY after RSTB rising, KEN off after
CLK falling. Each run took 31 to 36 s.

| corner | REF/VDDP at SAE | READY | K replica down | PRE off | PSEN | FEN | SAE | KEN off | WLEN off after RSTB |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.504 | 1.61 | 0.94 | 1.27 | 1.42 | 2.72 | 4.87 | 2.52 | 0.07 |
| ss_cold | 0.501 | 2.31 | 1.36 | 1.92 | 2.15 | 3.92 | 6.69 | 3.46 | 0.10 |
| ff_hot | 0.507 | 1.26 | 0.74 | 0.97 | 1.07 | 2.14 | 3.96 | 2.04 | 0.05 |
| sf_cold | 0.504 | 1.83 | 1.14 | 1.55 | 1.73 | 3.22 | 5.52 | 2.83 | 0.08 |
| fs_hot | 0.504 | 1.49 | 0.85 | 1.14 | 1.26 | 2.49 | 4.59 | 2.37 | 0.07 |

The bench's replica match lines are stand-ins (a PMOS precharge and a weak NMOS discharge into 30 fF),
so FEN and SAE here are not the macro's. The write phases (WSEN, WLEN, BLDEN) keep their order at every
corner, and BUSY falls 0.1 to 0.2 ns after SAE and 0.02 to 0.04 ns after WLEN, with CLK held high.

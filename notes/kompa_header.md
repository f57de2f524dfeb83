# kompa_header: design failures, causes and fixes (first cut, helper h3)

1. Bench powered nothing. The deck's `.param vdd=1.2` has the same name as the supply node VDD.
   ngspice's parameter substitution then turned node VDD on the subcircuit call line into `{vdd}`,
   which left the block with no supply: every node sat near 0 V and measures failed or read nonsense.
   Fix: the parameter is named `vsup`. Rule: never give a .param the name of a node.

2. Measures failed at ff_hot and ss_cold. The floating level of the VDDP-domain inputs in sleep was
   exactly VDD/2, the same as the 50 % measure threshold, so whether the step at wake counted as a
   crossing depended on rounding, and the WS and output-gate `trig ... rise=1` picked the wrong edge
   ("out of interval"). The sentinels did their job: the deck printed 1E+09 and BLOCK FAIL.
   Fix: the float level is 0.45 VDD, and those measures start at td=90n.

3. RSTB came out of reset only 0.29 ns after SLP fell (tt): the weak pull-down of r2 (0.15u/1u) was
   too strong for the small load of the RSTB driver. Fix: L=3u, now 1.05 to 1.13 ns at ff_hot, tt
   and ss_cold.

4. The header dropped 30.1 mV at 3 mA (tt) at W=400u, L=0.25u: the on resistance of the 48-finger
   device is about 10 % above the single-finger figure used for sizing. Fix: W=480u (48 x 10u),
   25 mV at tt, 27 mV at ss_cold, 0.24 uA off at ff_hot.

5. ngspice control language: `let a=1 let b=2` on one line is not parsed; one `let` a line.

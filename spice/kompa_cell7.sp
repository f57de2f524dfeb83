* kompa_cell7 -- 7T one-polarity NAND-type data cell of KOMPA-MATCH
* Ports: BL WL WS K NT NB VDD VSS
*   BL  bit line (single-ended write, passes zeros only)
*   WL  word line (access gate)
*   WS  row write supply of the QB-side pull-up (VDD, dropped to 0 V to set the row to 1)
*   K   key line of this column (search)
*   NT  chain node toward DML, NB chain node toward the foot
* Storage nodes Q (1 = stored 1) and QB. The link NT-NB is open only for a stored 1 under K=0.
* Write: WL up with BL high, WS pulsed to 0 V: QB falls through the WS-side PMOS, the cell sets to 1;
* WS back to VDD; BL low writes a 0 through the access NMOS against the weak Q-side PMOS; WL down.
.subckt kompa_cell7 BL WL WS K NT NB VDD VSS
* access NMOS: 0.5u, 3x the Q-side pull-down, so BL=1 lifts Q in the set phase and BL=0 beats the weak
* Q-side PMOS at sf_cold; Lmin leaks least on this kit (halo implants: Ioff rises with L)
XMA Q WL BL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* Q-side pull-up: weak (minimum W, long L) so the access wins a 0 write; long L also cuts its leakage
XMPQ Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* Q-side pull-down: minimum; Lmin is the low-leakage choice for NMOS here
XMNQ Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* QB-side pull-up from WS: pulls QB down into WS=0 in the set phase (QB can fall only to about
* Q+|Vtp|) and raises QB after a 0 write; Lmin for the fastest set (its leakage, 0.7 nA at ff_hot,
* fits the 4.7 nA cell budget)
XMPB QB Q WS VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* QB-side pull-down: minimum
XMNB QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* chain links in parallel: on for stored 0 (QB) or key 1 (K); 0.4u sets the 12-link chain speed vs node load
XMLQ NT QB NB VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMLK NT K NB VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
.ends kompa_cell7

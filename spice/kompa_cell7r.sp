* kompa_cell7r -- replica data cell of KOMPA-MATCH (replica row, row 17)
* Ports: BL WL WS K NT NB VDD VSS
*   BL  bit line (single-ended write, passes zeros only)
*   WL  word line (access gate)
*   WS  row write supply of the QB-side pull-up (VDD, dropped to 0 V to set the row to 1)
*   K   key line of this column (search)
*   NT  chain node toward DML, NB chain node toward the foot
* Same devices as kompa_cell7; its WL is tied to VSS and WS to VDD in the core (never written);
* Q and QB are load only. The K port is kept for the abutted row (the K line runs over the cell);
* the replica's K link gate is at VSS, so K carries no gate load here.
.subckt kompa_cell7r BL WL WS K NT NB VDD VSS
* access NMOS: 0.5u, 3x the Q-side pull-down, so BL=1 lifts Q in the set phase and BL=0 beats the weak
* Q-side PMOS at sf_cold; Lmin leaks least on this kit (halo implants: Ioff rises with L)
XMA Q WL BL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* Q-side pull-up: weak (minimum W, long L) so the access wins a 0 write; long L also cuts its leakage
XMPQ Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* Q-side pull-down: gate tied to VDD in the replica, so its never-written latch sits at Q=0, QB=1
* (a floating latch would start metastable in simulation and draw crowbar current)
XMNQ Q VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* QB-side pull-up from WS: pulls QB down into WS=0 in the set phase (QB can fall only to about
* Q+|Vtp|) and raises QB after a 0 write; Lmin for the fastest set (its leakage, 0.7 nA at ff_hot,
* fits the 4.7 nA cell budget)
XMPB QB Q WS VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* QB-side pull-down: minimum
XMNB QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* links as in kompa_cell7 (same load): QB link gate tied to VDD (always on), K link gate to VSS
* (always off), so the replica chain has one conducting device a link, the slowest matching chain
XMLQ NT VDD NB VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMLK NT VSS NB VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
.ends kompa_cell7r

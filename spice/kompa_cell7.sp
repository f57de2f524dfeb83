* kompa_cell7 data cell
.subckt kompa_cell7 BL WL WS WG K NT NB VDD VSS

* write access
XMA Q WL BL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u   $ 3x the pull-down, beats XMPQ on a 0

* latch, Q side
XMPQ Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ weak, loses to XMA
XMNQ Q QB WG VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* latch, QB side
XMPB QB Q WS VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMNB QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* chain links
XMLQ NT QB NB VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u   $ sets the 12-link discharge time
XMLK NT K NB VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
.ends kompa_cell7

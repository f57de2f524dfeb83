* kompa_sldrv search-line drivers

* key line, K = KD while KENB is low, else high
.subckt kompa_sldrv_key KD KENB K VDDP VSS
* KENB arrives last, so it sits next to the output in the PMOS stack
XNA kn KD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u   $ 3.5 fF of driver gate
XNB kn KENB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XPA kp KD VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XPB kn KENB kp VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XN K kn VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u   $ 25 fF in about 100 ps at tt
XP K kn VDDP VDDP sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u   $ refills the chain
.ends kompa_sldrv_key

* parameter line pair, PSL = CR and PSLB = not CR while PSEN is high, else both low
* Both lines are two gates from PSEN, so they leave and return to low together.
.subckt kompa_sldrv_param CR PSEN PSENB PSL PSLB VDDP VSS
* drive PSL through a NAND
XNA sn PSEN sm VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XNB sm CR VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XPA sn PSEN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XPB sn CR VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XN PSL sn VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u   $ 25 fF, as a key line
XP PSL sn VDDP VDDP sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* drive PSLB from the NOR itself
XNC PSLB CR VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XND PSLB PSENB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XPC bp CR VDDP VDDP sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u   $ series pair, a 1.5u pull-up
XPD PSLB PSENB bp VDDP sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
.ends kompa_sldrv_param

.subckt kompa_sldrv KD0 KD1 KD2 KD3 KD4 KD5 KD6 KD7 KD8 KD9 KD10 KD11 CR0 CR1 CR2 CR3 KEN PSEN RSTB
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 VDDP VSS

* invert reset
XNRN rstn RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XPRN rstn RSTB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* enable keys, kenb = NOR(KEN, rstn)
* K follows KD in reset, where the key registers hold KD low. No K driver then fights its clamp while
* VDDP ramps (design review D14), and K rises only in the first precharge after the release.
XNKE kenb KEN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u   $ 12 NOR inputs, 19 um of gate
XNKR kenb rstn VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XPKR kes rstn VDDP VDDP sg13_lv_pmos w=3.2u l=0.13u ad=0.928p as=0.928p pd=6.98u ps=6.98u   $ series pair, a 1.6u pull-up
XPKE kenb KEN kes VDDP sg13_lv_pmos w=3.2u l=0.13u ad=0.928p as=0.928p pd=6.98u ps=6.98u

* invert parameter enable
XNPE psenb PSEN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u   $ 4 NOR drivers, 32 um of gate
XPPE psenb PSEN VDDP VDDP sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* drive key lines
XK0 KD0 kenb K0 VDDP VSS kompa_sldrv_key
XK1 KD1 kenb K1 VDDP VSS kompa_sldrv_key
XK2 KD2 kenb K2 VDDP VSS kompa_sldrv_key
XK3 KD3 kenb K3 VDDP VSS kompa_sldrv_key
XK4 KD4 kenb K4 VDDP VSS kompa_sldrv_key
XK5 KD5 kenb K5 VDDP VSS kompa_sldrv_key
XK6 KD6 kenb K6 VDDP VSS kompa_sldrv_key
XK7 KD7 kenb K7 VDDP VSS kompa_sldrv_key
XK8 KD8 kenb K8 VDDP VSS kompa_sldrv_key
XK9 KD9 kenb K9 VDDP VSS kompa_sldrv_key
XK10 KD10 kenb K10 VDDP VSS kompa_sldrv_key
XK11 KD11 kenb K11 VDDP VSS kompa_sldrv_key

* drive parameter lines
XP0 CR0 PSEN psenb PSL0 PSLB0 VDDP VSS kompa_sldrv_param
XP1 CR1 PSEN psenb PSL1 PSLB1 VDDP VSS kompa_sldrv_param
XP2 CR2 PSEN psenb PSL2 PSLB2 VDDP VSS kompa_sldrv_param
XP3 CR3 PSEN psenb PSL3 PSLB3 VDDP VSS kompa_sldrv_param
.ends kompa_sldrv

* kompa_timing search and write timing

* delay element
.subckt kompa_timing_dly Y A VDDP VSS
XD1 M A VDDP VSS sg13g2_dlygate4sd3_1
XD2 Y M VDDP VSS sg13g2_dlygate4sd3_1
.ends kompa_timing_dly

* K-line detector
* Y rises once A is below about 0.39 VDDP (0.46 V at tt), where the link gates are nearly off.
.subckt kompa_timing_lodet Y A VDDP VSS
XP Y A VDDP VDDP sg13_lv_pmos w=0.22u l=0.13u ad=0.0638p as=0.0638p pd=1.02u ps=1.02u  $ weak pull-up: low trip
XN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
.ends kompa_timing_lodet

* match-line detector
* Y rises once A is below about 0.55 VDDP (0.66 V at tt) and falls once A is back above it.
.subckt kompa_timing_det Y A VDDP VSS
XP Y A VDDP VDDP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  $ weak pull-down: trip above mid-rail
.ends kompa_timing_det

.subckt kompa_timing CLK SRCH WRT RSTB RPML RDML PREB KEN PSEN FEN SAE WLEN WSEN BLEN BLDEN REF BUSY READY VDDP VSS

* phases of the cycle
XCD CLKD CLK VDDP VSS sg13g2_dlygate4sd3_1     $ 0.37 ns tt, 0.45 ns ss_cold: past the registers' clock-to-q
XSPH SPH SRCH CLKD RSTB VDDP VSS sg13g2_and3_1
XWPH WPH WRT CLKD RSTB VDDP VSS sg13g2_and3_1
XRSN RSTN RSTB VDDP VSS sg13g2_inv_1

* key enable
* Hold KEN until SAE falls, so that the K lines return high only after FEN is off.
XKE0 KEN0 SPH SAE VDDP VSS sg13g2_or2_1
XKEB KEN KEN0 VDDP VSS sg13g2_buf_2            $ 12 K drivers and the replica

* replica K line, key bit 0
XNKE KENBR KEN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XNKR KENBR RSTN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XPKR kenbp RSTN VDDP VDDP sg13_lv_pmos w=3.2u l=0.13u ad=0.928p as=0.928p pd=6.98u ps=6.98u
XPKE KENBR KEN kenbp VDDP sg13_lv_pmos w=3.2u l=0.13u ad=0.928p as=0.928p pd=6.98u ps=6.98u
XLKN VSS KENBR VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=11          $ the other 11 Kn NOR inputs on KENB
XLKP VDDP KENBR VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u m=11
XNKa kn VSS VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XNKb kn KENBR VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XPKa kp VSS VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XPKb kn KENBR kp VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XNK KREP kn VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XPK KREP kn VDDP VDDP sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XLK VSS KREP VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=16             $ 16 link gates, as XMLK
CKW KREP VSS 11f                                                 $ K wire
XKS KSET KREP VDDP VSS kompa_timing_lodet

* precharge
* RSTB holds PREB high, so that no precharge device drives a clamped line.
XPR0 PRE SPH KSET SAE VDDP VSS sg13g2_a21oi_1
XPRB PREB PRE RSTB VDDP VSS sg13g2_nand2_2     $ 34 precharge gates and 11 fF

* count, feet and sense enables
XPS0 PSEN0 PREB SPH VDDP VSS sg13g2_and2_1
XPSB PSEN PSEN0 VDDP VSS sg13g2_buf_2          $ 8 PSL and PSLB drivers
XRPD RPMLD RPML VDDP VSS kompa_timing_det
XFE0 FEN0 PSEN RPMLD VDDP VSS sg13g2_and2_1
XFED FEN1 FEN0 VDDP VSS kompa_timing_dly       $ margin: the real one-bit mismatches fall further
XFEB FEN FEN1 VDDP VSS sg13g2_buf_2            $ 17 EN gates
XRDD RDMLD RDML VDDP VSS kompa_timing_det
XSA0 SAE0 FEN RDMLD VDDP VSS sg13g2_and2_1
XSAD SAE1 SAE0 VDDP VSS kompa_timing_dly       $ margin: the matching DMLs are well below REF
XSAB SAE SAE1 VDDP VSS sg13g2_buf_4            $ 17 latch tails

* reference
* CA, CB and the latch inputs charge to VDDP while KEN is low, then CB's lower plate falls to VSS and takes
* REF to half of VDDP. No switch passes a mid-rail level, which at ss_cold left REF at 0.55 VDDP.
XKED KEND KEN0 VDDP VSS sg13g2_dlygate4sd1_1   $ REF released before RB falls
XSOR SOR KEN0 KEND VDDP VSS sg13g2_or2_1
XSAN SAN KEN0 KEND VDDP VSS sg13g2_and2_1
XRP REF SOR VDDP VDDP sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u   $ 1 pF full within 1 ns at ss_cold
XRN RB SAN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XRB RB SAN VDDP VDDP sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XCA REF VSS cap_cmim w=18u l=18u                 $ 489 fF: the 17 latches kick about 28 fC out of REF
XCB REF RB cap_cmim w=18u l=19.66u               $ CA plus the REF wire and latch inputs (45 fF)

* write phases
XWD1 WS1 WPH VDDP VSS kompa_timing_dly
XWD2 WS2 WS1 VDDP VSS kompa_timing_dly
XWD3 WS3 WS2 VDDP VSS kompa_timing_dly
XWSE WSEN WS3 WPH VDDP VSS sg13g2_nor2b_1      $ WS down for three elements
XWD4 WS4 WS3 VDDP VSS kompa_timing_dly
XBLD BLDEN WPH WS4 VDDP VSS sg13g2_and2_1      $ zeros one element after WS is back
XWD5 WS5 WS4 VDDP VSS kompa_timing_dly
XWD6 WS6 WS5 VDDP VSS kompa_timing_dly
XWD7 WEND WS6 VDDP VSS kompa_timing_dly
XWL0 WLEN0 WEND WS1 VDDP VSS sg13g2_nor2b_1
XWLE WLEN WLEN0 RSTB VDDP VSS sg13g2_and2_1
XBLE BLEN WPH VDDP VSS sg13g2_buf_1

* busy
* A search is done once SAE has risen and a write once WEND has, whatever CLK does afterwards.
XBS BUSYS SAE SPH VDDP VSS sg13g2_nor2b_1
XBW BUSYW WEND WPH VDDP VSS sg13g2_nor2b_1
XBSY BUSY BUSYS BUSYW VDDP VSS sg13g2_or2_1

* ready after the first precharge
XUP UP PREB RPMLD RDMLD KSET VDDP VSS sg13g2_nor4_1
XUPD UPD UP VDDP VSS kompa_timing_dly           $ margin: the lines settle further
XTIE ONE VDDP VSS sg13g2_tiehi
XRDY READY ONE UPD RSTB VDDP VSS sg13g2_dlhrq_1
.ends kompa_timing

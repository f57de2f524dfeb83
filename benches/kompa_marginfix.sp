* kompa_marginfix margin fixture: timing, search-line drivers, replica row, word rows 0 to 2, 16 sense blocks, encoder

* rows 3 to 15: one parameter stack conducts, links and stacks that are off load their lines
.subckt kompa_marginfix_rowfail PSLX PREB FEN SAE REF SLP HITN MISSN VDDP VSS
XSQ PML VDDP M VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u   $ storage gate of the differing bit
XSL M PSLX VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XPO PML VSS VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=7 ad=0.116p as=0.116p pd=1.38u ps=1.38u    $ the other 7 stacks' tops
XDO DML VSS VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=2 ad=0.116p as=0.116p pd=1.38u ps=1.38u    $ bit 11 links
XFO FOOT VSS VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=2 ad=0.116p as=0.116p pd=1.38u ps=1.38u   $ bit 0 links
XS DML FOOT PML PREB FEN SAE REF SLP HITN MISSN VDDP VSS kompa_sense
CDML DML VSS 12f
CFOOT FOOT VSS 3f
CPML PML VSS 3f
CHITN HITN VSS 2f
CMISSN MISSN VSS 2f
.ends kompa_marginfix_rowfail

* one key line: link gates of rows 3 to 15, the header's clamp and the wire
.subckt kompa_marginfix_keyload K VSS
XL VSS K VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=13 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XC K VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
CW K VSS 11f
.ends kompa_marginfix_keyload

* one parameter line pair: the stack gates of rows 3 to 15 that kompa_marginfix_rowfail leaves out
.subckt kompa_marginfix_parload PSL PSLB VSS nsl=13 nslb=13
XL VSS PSL VSS VSS sg13_lv_nmos w=0.4u l=0.13u m={nsl} ad=0.116p as=0.116p pd=1.38u ps=1.38u
XLB VSS PSLB VSS VSS sg13_lv_nmos w=0.4u l=0.13u m={nslb} ad=0.116p as=0.116p pd=1.38u ps=1.38u
XC PSL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCB PSLB VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
CW PSL VSS 11f
CWB PSLB VSS 11f
.ends kompa_marginfix_parload

.subckt kompa_marginfix CLK SE D0 D1 VDDA VSS

* supply and reset
XHDR VDDP VSS VDDA VDDA sg13_lv_pmos w=480u l=0.25u ng=48 ad=91.2p as=94.2p pd=498.24u ps=518.84u
RRST RSTB VDDA 1
RSLP SLP VSS 1

* clock and the registers that change
XCKB CLKB CLK VDDP VSS sg13g2_buf_4
XFK0 KD0 CLKB D0 RSTB VDDP VSS sg13g2_dfrbpq_1
XFK1 KD1 CLKB D1 RSTB VDDP VSS sg13g2_dfrbpq_1
XFS SRCH CLKB SE RSTB VDDP VSS sg13g2_dfrbpq_1

* clock pins of the 19 registers that hold
XCN clkneg CLKB VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=19 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XCP clkneg CLKB VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u m=19 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XCN2 clkpos clkneg VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=19 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XCP2 clkpos clkneg VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u m=19 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* phases and search lines
* Key bits 2 to 11 are 0 and the count is 0001 in every search here.
XTIM CLKB SRCH VSS RSTB RPML RDML PREB KEN PSEN FEN SAE WLEN WSEN BLEN BLDEN REF BUSY READY VDDP VSS kompa_timing
XSLD KD0 KD1 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDDP VSS VSS VSS KEN PSEN RSTB K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11
+ PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 VDDP VSS kompa_sldrv

* word rows 0 to 2
* Idle write lines: BL high, BLP and BLPB low, WL and WG low, WS high.
XR0 VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VSS VSS VSS VSS VSS VSS VSS VSS
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3
+ VSS VDDA VSS PREB FEN SAE REF SLP HITN0 MISSN0 VDDA VDDP VSS kompa_core_row
XR1 VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VSS VSS VSS VSS VSS VSS VSS VSS
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3
+ VSS VDDA VSS PREB FEN SAE REF SLP HITN1 MISSN1 VDDA VDDP VSS kompa_core_row
XR2 VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VSS VSS VSS VSS VSS VSS VSS VSS
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3
+ VSS VDDA VSS PREB FEN SAE REF SLP HITN2 MISSN2 VDDA VDDP VSS kompa_core_row

* rows 3 to 15, counts 0000, 0011, 0101 and 1001 against the key's 0001
XF3 PSL0 PREB FEN SAE REF SLP HITN3 MISSN3 VDDP VSS kompa_marginfix_rowfail
XF4 PSLB1 PREB FEN SAE REF SLP HITN4 MISSN4 VDDP VSS kompa_marginfix_rowfail
XF5 PSLB2 PREB FEN SAE REF SLP HITN5 MISSN5 VDDP VSS kompa_marginfix_rowfail
XF6 PSLB3 PREB FEN SAE REF SLP HITN6 MISSN6 VDDP VSS kompa_marginfix_rowfail
XF7 PSL0 PREB FEN SAE REF SLP HITN7 MISSN7 VDDP VSS kompa_marginfix_rowfail
XF8 PSLB1 PREB FEN SAE REF SLP HITN8 MISSN8 VDDP VSS kompa_marginfix_rowfail
XF9 PSLB2 PREB FEN SAE REF SLP HITN9 MISSN9 VDDP VSS kompa_marginfix_rowfail
XF10 PSLB3 PREB FEN SAE REF SLP HITN10 MISSN10 VDDP VSS kompa_marginfix_rowfail
XF11 PSL0 PREB FEN SAE REF SLP HITN11 MISSN11 VDDP VSS kompa_marginfix_rowfail
XF12 PSLB1 PREB FEN SAE REF SLP HITN12 MISSN12 VDDP VSS kompa_marginfix_rowfail
XF13 PSLB2 PREB FEN SAE REF SLP HITN13 MISSN13 VDDP VSS kompa_marginfix_rowfail
XF14 PSLB3 PREB FEN SAE REF SLP HITN14 MISSN14 VDDP VSS kompa_marginfix_rowfail
XF15 PSL0 PREB FEN SAE REF SLP HITN15 MISSN15 VDDP VSS kompa_marginfix_rowfail

* replica row, as in kompa_core
XQB11 VDDP VSS VDDA VSS K11 RDML Q11 VDDA VSS kompa_cell7r
XQB10 VDDP VSS VDDA VSS K10 Q11 Q10 VDDA VSS kompa_cell7r
XQB9 VDDP VSS VDDA VSS K9 Q10 Q9 VDDA VSS kompa_cell7r
XQB8 VDDP VSS VDDA VSS K8 Q9 Q8 VDDA VSS kompa_cell7r
XQB7 VDDP VSS VDDA VSS K7 Q8 Q7 VDDA VSS kompa_cell7r
XQB6 VDDP VSS VDDA VSS K6 Q7 Q6 VDDA VSS kompa_cell7r
XQB5 VDDP VSS VDDA VSS K5 Q6 Q5 VDDA VSS kompa_cell7r
XQB4 VDDP VSS VDDA VSS K4 Q5 Q4 VDDA VSS kompa_cell7r
XQB3 VDDP VSS VDDA VSS K3 Q4 Q3 VDDA VSS kompa_cell7r
XQB2 VDDP VSS VDDA VSS K2 Q3 Q2 VDDA VSS kompa_cell7r
XQB1 VDDP VSS VDDA VSS K1 Q2 Q1 VDDA VSS kompa_cell7r
XQB0 VDDP VSS VDDA VSS K0 Q1 RFOOT VDDA VSS kompa_cell7r
XQP0 VSS VSS VSS PSL0 PSLB0 RPML VSS VDDA VSS kompa_cell10r
XQP1 VSS VSS VSS PSL1 PSLB1 RPML VSS VDDA VSS kompa_cell10r
XQP2 VSS VSS VSS PSL2 PSLB2 RPML VSS VDDA VSS kompa_cell10r
XQP3 VSS VSS VSS PSL3 PSLB3 RPML VDDA VDDA VSS kompa_cell10r
XQS RDML RFOOT RPML PREB FEN SAE REF SLP RHITN RMISSN VDDP VSS kompa_sense_r
CRDML RDML VSS 12f
CRFOOT RFOOT VSS 3f
CRPML RPML VSS 3f
CRHITN RHITN VSS 2f
CRMISSN RMISSN VSS 2f

* line loads of rows 3 to 15
XLK0 K0 VSS kompa_marginfix_keyload
XLK1 K1 VSS kompa_marginfix_keyload
XLK2 K2 VSS kompa_marginfix_keyload
XLK3 K3 VSS kompa_marginfix_keyload
XLK4 K4 VSS kompa_marginfix_keyload
XLK5 K5 VSS kompa_marginfix_keyload
XLK6 K6 VSS kompa_marginfix_keyload
XLK7 K7 VSS kompa_marginfix_keyload
XLK8 K8 VSS kompa_marginfix_keyload
XLK9 K9 VSS kompa_marginfix_keyload
XLK10 K10 VSS kompa_marginfix_keyload
XLK11 K11 VSS kompa_marginfix_keyload
XLP0 PSL0 PSLB0 VSS kompa_marginfix_parload nsl=9
XLP1 PSL1 PSLB1 VSS kompa_marginfix_parload nslb=10
XLP2 PSL2 PSLB2 VSS kompa_marginfix_parload nslb=10
XLP3 PSL3 PSLB3 VSS kompa_marginfix_parload nslb=10

* sense-column wires
CPREB PREB VSS 11f
CFEN FEN VSS 11f
CSAE SAE VSS 11f
CREF REF VSS 11f
CSLP SLP VSS 11f

* flags and encoder
XENC HITN0 HITN1 HITN2 HITN3 HITN4 HITN5 HITN6 HITN7 HITN8 HITN9 HITN10 HITN11 HITN12 HITN13 HITN14 HITN15
+ MISSN0 MISSN1 MISSN2 MISSN3 MISSN4 MISSN5 MISSN6 MISSN7 MISSN8 MISSN9 MISSN10 MISSN11 MISSN12 MISSN13 MISSN14 MISSN15
+ RSTB H0 H1 H2 H3 H4 H5 H6 H7 H8 H9 H10 H11 H12 H13 H14 H15 HANY HA0 HA1 HA2 HA3 VDDP VSS kompa_encoder

* input stage of the header's output gates on the flags read here, its reset input on
XOGN0 ogb0 H0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XOGP0 ogb0 H0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XOGN1 ogb1 H1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XOGP1 ogb1 H1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XOGN2 ogb2 H2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XOGP2 ogb2 H2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
.ends kompa_marginfix

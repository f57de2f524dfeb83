* kompa_race race fixture: header, registers, timing, decoder, write drivers, rows 0 and 6, replica row, search side if race_search=1

* one word row with its sense block and wire loads
.subckt kompa_race_row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3
+ BLPB0 BLPB1 BLPB2 BLPB3 K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3
+ WL WS WG PREB FEN SAE REF SLP HITN MISSN VDDA VDDP VSS
XB11 BL11 WL WS WG K11 DML C11 VDDA VSS kompa_cell7
XB10 BL10 WL WS WG K10 C11 C10 VDDA VSS kompa_cell7
XB9 BL9 WL WS WG K9 C10 C9 VDDA VSS kompa_cell7
XB8 BL8 WL WS WG K8 C9 C8 VDDA VSS kompa_cell7
XB7 BL7 WL WS WG K7 C8 C7 VDDA VSS kompa_cell7
XB6 BL6 WL WS WG K6 C7 C6 VDDA VSS kompa_cell7
XB5 BL5 WL WS WG K5 C6 C5 VDDA VSS kompa_cell7
XB4 BL4 WL WS WG K4 C5 C4 VDDA VSS kompa_cell7
XB3 BL3 WL WS WG K3 C4 C3 VDDA VSS kompa_cell7
XB2 BL2 WL WS WG K2 C3 C2 VDDA VSS kompa_cell7
XB1 BL1 WL WS WG K1 C2 C1 VDDA VSS kompa_cell7
XB0 BL0 WL WS WG K0 C1 FOOT VDDA VSS kompa_cell7
XP0 BLP0 BLPB0 WL PSL0 PSLB0 PML VDDA VSS kompa_cell10
XP1 BLP1 BLPB1 WL PSL1 PSLB1 PML VDDA VSS kompa_cell10
XP2 BLP2 BLPB2 WL PSL2 PSLB2 PML VDDA VSS kompa_cell10
XP3 BLP3 BLPB3 WL PSL3 PSLB3 PML VDDA VSS kompa_cell10
XS DML FOOT PML PREB FEN SAE REF SLP HITN MISSN VDDP VSS kompa_sense
CWDML DML VSS 12f
CWFOOT FOOT VSS 3f
CWPML PML VSS 3f
CWHITN HITN VSS 2f
CWMISSN MISSN VSS 2f
CWWL WL VSS 13f
CWWS WS VSS 13f
CWWG WG VSS 13f
.ends kompa_race_row

* an absent row on its own row lines: 12 data and 8 parameter access gates on WL, wire on WS and WG
.subckt kompa_race_rowload WL WS WG VSS
XAD VSS WL VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=12 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XAP VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=8 ad=0.087p as=0.087p pd=1.18u ps=1.18u
CWWL WL VSS 13f
CWWS WS VSS 13f
CWWG WG VSS 13f
.ends kompa_race_rowload

* the 14 absent rows on one data column: access drains on BL, link gates on K
.subckt kompa_race_colload BL K VSS
XA VSS VSS BL VSS sg13_lv_nmos w=0.5u l=0.13u m=14 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XK VSS K VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=14 ad=0.116p as=0.116p pd=1.38u ps=1.38u
CWBL BL VSS 11f
CWK K VSS 11f
.ends kompa_race_colload

* the 14 absent rows on one parameter column
.subckt kompa_race_parload BLP BLPB PSL PSLB VSS
XA1 VSS VSS BLP VSS sg13_lv_nmos w=0.3u l=0.13u m=14 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XA2 VSS VSS BLPB VSS sg13_lv_nmos w=0.3u l=0.13u m=14 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XS2 VSS PSLB VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=14 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XS4 VSS PSL VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=14 ad=0.116p as=0.116p pd=1.38u ps=1.38u
CWBLP BLP VSS 11f
CWBLPB BLPB VSS 11f
CWPSL PSL VSS 11f
CWPSLB PSLB VSS 11f
.ends kompa_race_parload

.subckt kompa_race CLK WE SE VALID SLEEP ADDR0 ADDR1 ADDR2 ADDR3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11
+ C0 C1 C2 C3 HIT0 HIT6 HITANY VDDA VSS

* always-on domain, as in kompa_top
XHDR SLEEP BUSY VDDP SLP RSTB SLEEPB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ WSD0 WSD1 WSD2 WSD3 WSD4 WSD5 WSD6 WSD7 WSD8 WSD9 WSD10 WSD11 WSD12 WSD13 WSD14 WSD15 WS0 WS1 WS2 WS3 WS4 WS5 WS6 WS7 WS8 WS9 WS10 WS11 WS12 WS13 WS14 WS15
+ WG0 WG1 WG2 WG3 WG4 WG5 WG6 WG7 WG8 WG9 WG10 WG11 WG12 WG13 WG14 WG15 H0 H1 H2 H3 H4 H5 H6 H7 H8 H9 H10 H11 H12 H13 H14 H15 HANY HA0 HA1 HA2 HA3 HIT0 HIT1 HIT2 HIT3 HIT4 HIT5 HIT6 HIT7 HIT8 HIT9 HIT10 HIT11 HIT12 HIT13 HIT14 HIT15 HITANY HITADDR0 HITADDR1 HITADDR2 HITADDR3 VDDA VSS kompa_header

* input side, as in kompa_top
XCKB CLKB CLK VDDP VSS sg13g2_buf_4
XOK CMDOK READY SLEEPB VDDP VSS sg13g2_and2_1
XWEG WEG WE CMDOK VDDP VSS sg13g2_and2_1
XSEG SEG SE CMDOK VDDP VSS sg13g2_and2_1
XSRD SRCHD WE SEG VDDP VSS sg13g2_nor2b_1
XFK0 KD0 CLKB D0 RSTB VDDP VSS sg13g2_dfrbpq_1
XFK1 KD1 CLKB D1 RSTB VDDP VSS sg13g2_dfrbpq_1
XFK2 KD2 CLKB D2 RSTB VDDP VSS sg13g2_dfrbpq_1
XFK3 KD3 CLKB D3 RSTB VDDP VSS sg13g2_dfrbpq_1
XFK4 KD4 CLKB D4 RSTB VDDP VSS sg13g2_dfrbpq_1
XFK5 KD5 CLKB D5 RSTB VDDP VSS sg13g2_dfrbpq_1
XFK6 KD6 CLKB D6 RSTB VDDP VSS sg13g2_dfrbpq_1
XFK7 KD7 CLKB D7 RSTB VDDP VSS sg13g2_dfrbpq_1
XFK8 KD8 CLKB D8 RSTB VDDP VSS sg13g2_dfrbpq_1
XFK9 KD9 CLKB D9 RSTB VDDP VSS sg13g2_dfrbpq_1
XFK10 KD10 CLKB D10 RSTB VDDP VSS sg13g2_dfrbpq_1
XFK11 KD11 CLKB D11 RSTB VDDP VSS sg13g2_dfrbpq_1
XFC0 CR0 CLKB C0 RSTB VDDP VSS sg13g2_dfrbpq_1
XFC1 CR1 CLKB C1 RSTB VDDP VSS sg13g2_dfrbpq_1
XFC2 CR2 CLKB C2 RSTB VDDP VSS sg13g2_dfrbpq_1
XFC3 CR3 CLKB C3 RSTB VDDP VSS sg13g2_dfrbpq_1
XFA0 A0 CLKB ADDR0 RSTB VDDP VSS sg13g2_dfrbpq_1
XFA1 A1 CLKB ADDR1 RSTB VDDP VSS sg13g2_dfrbpq_1
XFA2 A2 CLKB ADDR2 RSTB VDDP VSS sg13g2_dfrbpq_1
XFA3 A3 CLKB ADDR3 RSTB VDDP VSS sg13g2_dfrbpq_1
XFS SRCH CLKB SRCHD RSTB VDDP VSS sg13g2_dfrbpq_1
XFW WRT CLKB WEG RSTB VDDP VSS sg13g2_dfrbpq_1
* the popcount's gate load on D, estimated
CPC0 D0 VSS 3f
CPC1 D1 VSS 3f
CPC2 D2 VSS 3f
CPC3 D3 VSS 3f
CPC4 D4 VSS 3f
CPC5 D5 VSS 3f
CPC6 D6 VSS 3f
CPC7 D7 VSS 3f
CPC8 D8 VSS 3f
CPC9 D9 VSS 3f
CPC10 D10 VSS 3f
CPC11 D11 VSS 3f

* phases, write drivers, decoder
XTIM CLKB SRCH WRT RSTB RPML RDML PREB KEN PSEN FEN SAE WLEN WSEN BLEN BLDEN REF BUSY READY VDDP VSS kompa_timing
XWRD KD0 KD1 KD2 KD3 KD4 KD5 KD6 KD7 KD8 KD9 KD10 KD11 CR0 CR1 CR2 CR3 BLEN BLDEN RSTB BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3 VDDP VSS kompa_wrdrv
XDEC A0 A1 A2 A3 WLEN WSEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WSD0 WSD1 WSD2 WSD3 WSD4 WSD5 WSD6 WSD7 WSD8 WSD9 WSD10 WSD11 WSD12 WSD13 WSD14 WSD15 VDDP VSS kompa_decoder

* search-line drivers and flags
.if (race_search == 1)
XSLD KD0 KD1 KD2 KD3 KD4 KD5 KD6 KD7 KD8 KD9 KD10 KD11 CR0 CR1 CR2 CR3 KEN PSEN RSTB K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 VDDP VSS kompa_sldrv
* Hold the flags of the absent rows with both sense outputs high, their reset state.
XENC HITN0 VDDP VDDP VDDP VDDP VDDP HITN6 VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP MISSN0 VDDP VDDP VDDP VDDP VDDP MISSN6 VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP RSTB H0 H1 H2 H3 H4 H5 H6 H7 H8 H9 H10 H11 H12 H13 H14 H15 HANY HA0 HA1 HA2 HA3 VDDP VSS kompa_encoder
.else
* search lines and flag inputs held low
RTK0 K0 VSS 1
RTK1 K1 VSS 1
RTK2 K2 VSS 1
RTK3 K3 VSS 1
RTK4 K4 VSS 1
RTK5 K5 VSS 1
RTK6 K6 VSS 1
RTK7 K7 VSS 1
RTK8 K8 VSS 1
RTK9 K9 VSS 1
RTK10 K10 VSS 1
RTK11 K11 VSS 1
RTPSL0 PSL0 VSS 1
RTPSL1 PSL1 VSS 1
RTPSL2 PSL2 VSS 1
RTPSL3 PSL3 VSS 1
RTPSLB0 PSLB0 VSS 1
RTPSLB1 PSLB1 VSS 1
RTPSLB2 PSLB2 VSS 1
RTPSLB3 PSLB3 VSS 1
RTH0 H0 VSS 1
RTH1 H1 VSS 1
RTH2 H2 VSS 1
RTH3 H3 VSS 1
RTH4 H4 VSS 1
RTH5 H5 VSS 1
RTH6 H6 VSS 1
RTH7 H7 VSS 1
RTH8 H8 VSS 1
RTH9 H9 VSS 1
RTH10 H10 VSS 1
RTH11 H11 VSS 1
RTH12 H12 VSS 1
RTH13 H13 VSS 1
RTH14 H14 VSS 1
RTH15 H15 VSS 1
RTHANY HANY VSS 1
RTHA0 HA0 VSS 1
RTHA1 HA1 VSS 1
RTHA2 HA2 VSS 1
RTHA3 HA3 VSS 1
.endif

* word rows 0 and 6
XR0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3 K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3
+ WL0 WS0 WG0 PREB FEN SAE REF SLP HITN0 MISSN0 VDDA VDDP VSS kompa_race_row
XR6 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3 K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3
+ WL6 WS6 WG6 PREB FEN SAE REF SLP HITN6 MISSN6 VDDA VDDP VSS kompa_race_row

* replica row, as in kompa_core
XRB11 BL11 VSS VDDA VSS K11 RDML RC11 VDDA VSS kompa_cell7r
XRB10 BL10 VSS VDDA VSS K10 RC11 RC10 VDDA VSS kompa_cell7r
XRB9 BL9 VSS VDDA VSS K9 RC10 RC9 VDDA VSS kompa_cell7r
XRB8 BL8 VSS VDDA VSS K8 RC9 RC8 VDDA VSS kompa_cell7r
XRB7 BL7 VSS VDDA VSS K7 RC8 RC7 VDDA VSS kompa_cell7r
XRB6 BL6 VSS VDDA VSS K6 RC7 RC6 VDDA VSS kompa_cell7r
XRB5 BL5 VSS VDDA VSS K5 RC6 RC5 VDDA VSS kompa_cell7r
XRB4 BL4 VSS VDDA VSS K4 RC5 RC4 VDDA VSS kompa_cell7r
XRB3 BL3 VSS VDDA VSS K3 RC4 RC3 VDDA VSS kompa_cell7r
XRB2 BL2 VSS VDDA VSS K2 RC3 RC2 VDDA VSS kompa_cell7r
XRB1 BL1 VSS VDDA VSS K1 RC2 RC1 VDDA VSS kompa_cell7r
XRB0 BL0 VSS VDDA VSS K0 RC1 RFOOT VDDA VSS kompa_cell7r
XRP0 BLP0 BLPB0 VSS PSL0 PSLB0 RPML VSS VDDA VSS kompa_cell10r
XRP1 BLP1 BLPB1 VSS PSL1 PSLB1 RPML VSS VDDA VSS kompa_cell10r
XRP2 BLP2 BLPB2 VSS PSL2 PSLB2 RPML VSS VDDA VSS kompa_cell10r
XRP3 BLP3 BLPB3 VSS PSL3 PSLB3 RPML VDDA VDDA VSS kompa_cell10r
XRS RDML RFOOT RPML PREB FEN SAE REF SLP RHITN RMISSN VDDP VSS kompa_sense_r
CWRDML RDML VSS 12f
CWRFOOT RFOOT VSS 3f
CWRPML RPML VSS 3f
CWRHITN RHITN VSS 2f
CWRMISSN RMISSN VSS 2f

* absent rows
XL1 WL1 WS1 WG1 VSS kompa_race_rowload
XL2 WL2 WS2 WG2 VSS kompa_race_rowload
XL3 WL3 WS3 WG3 VSS kompa_race_rowload
XL4 WL4 WS4 WG4 VSS kompa_race_rowload
XL5 WL5 WS5 WG5 VSS kompa_race_rowload
XL7 WL7 WS7 WG7 VSS kompa_race_rowload
XL8 WL8 WS8 WG8 VSS kompa_race_rowload
XL9 WL9 WS9 WG9 VSS kompa_race_rowload
XL10 WL10 WS10 WG10 VSS kompa_race_rowload
XL11 WL11 WS11 WG11 VSS kompa_race_rowload
XL12 WL12 WS12 WG12 VSS kompa_race_rowload
XL13 WL13 WS13 WG13 VSS kompa_race_rowload
XL14 WL14 WS14 WG14 VSS kompa_race_rowload
XL15 WL15 WS15 WG15 VSS kompa_race_rowload
XC0 BL0 K0 VSS kompa_race_colload
XC1 BL1 K1 VSS kompa_race_colload
XC2 BL2 K2 VSS kompa_race_colload
XC3 BL3 K3 VSS kompa_race_colload
XC4 BL4 K4 VSS kompa_race_colload
XC5 BL5 K5 VSS kompa_race_colload
XC6 BL6 K6 VSS kompa_race_colload
XC7 BL7 K7 VSS kompa_race_colload
XC8 BL8 K8 VSS kompa_race_colload
XC9 BL9 K9 VSS kompa_race_colload
XC10 BL10 K10 VSS kompa_race_colload
XC11 BL11 K11 VSS kompa_race_colload
XCP0 BLP0 BLPB0 PSL0 PSLB0 VSS kompa_race_parload
XCP1 BLP1 BLPB1 PSL1 PSLB1 VSS kompa_race_parload
XCP2 BLP2 BLPB2 PSL2 PSLB2 VSS kompa_race_parload
XCP3 BLP3 BLPB3 PSL3 PSLB3 VSS kompa_race_parload

* sense-column wires
CWPREB PREB VSS 11f
CWFEN FEN VSS 11f
CWSAE SAE VSS 11f
CWREF REF VSS 11f
CWSLP SLP VSS 11f
.ends kompa_race

* supplies and the bench's input buffers, as in the macro benches
VDD VDD 0 {vdd}
VBUF VBUF 0 {vdd}
XBCLK CLK_PIN CLK VBUF 0 sg13g2_buf_2
XBWE WE_PIN WE VBUF 0 sg13g2_buf_1
XBSE SE_PIN SE VBUF 0 sg13g2_buf_1
XBVALID VALID_PIN VALID VBUF 0 sg13g2_buf_1
XBSLEEP SLEEP_PIN SLEEP VBUF 0 sg13g2_buf_1
XBADDR0 ADDR0_PIN ADDR0 VBUF 0 sg13g2_buf_1
XBADDR1 ADDR1_PIN ADDR1 VBUF 0 sg13g2_buf_1
XBADDR2 ADDR2_PIN ADDR2 VBUF 0 sg13g2_buf_1
XBADDR3 ADDR3_PIN ADDR3 VBUF 0 sg13g2_buf_1
XBD0 D0_PIN D0 VBUF 0 sg13g2_buf_1
XBD1 D1_PIN D1 VBUF 0 sg13g2_buf_1
XBD2 D2_PIN D2 VBUF 0 sg13g2_buf_1
XBD3 D3_PIN D3 VBUF 0 sg13g2_buf_1
XBD4 D4_PIN D4 VBUF 0 sg13g2_buf_1
XBD5 D5_PIN D5 VBUF 0 sg13g2_buf_1
XBD6 D6_PIN D6 VBUF 0 sg13g2_buf_1
XBD7 D7_PIN D7 VBUF 0 sg13g2_buf_1
XBD8 D8_PIN D8 VBUF 0 sg13g2_buf_1
XBD9 D9_PIN D9 VBUF 0 sg13g2_buf_1
XBD10 D10_PIN D10 VBUF 0 sg13g2_buf_1
XBD11 D11_PIN D11 VBUF 0 sg13g2_buf_1
XBC0 C0_PIN C0 VBUF 0 sg13g2_buf_1
XBC1 C1_PIN C1 VBUF 0 sg13g2_buf_1
XBC2 C2_PIN C2 VBUF 0 sg13g2_buf_1
XBC3 C3_PIN C3 VBUF 0 sg13g2_buf_1
XDUT CLK_PIN WE_PIN SE_PIN VALID_PIN SLEEP_PIN ADDR0_PIN ADDR1_PIN ADDR2_PIN ADDR3_PIN D0_PIN D1_PIN D2_PIN D3_PIN D4_PIN D5_PIN D6_PIN D7_PIN D8_PIN D9_PIN D10_PIN D11_PIN
+ C0_PIN C1_PIN C2_PIN C3_PIN HIT0 HIT6 HITANY VDD 0 kompa_race
CLHIT0 HIT0 0 10f
CLHIT6 HIT6 0 10f
CLHITANY HITANY 0 10f

* start asleep after a long sleep: latch set, VDDP and the periphery at 0 V, write supplies up
.ic v(xdut.xhdr.asleep)={vdd} v(xdut.xhdr.asleepb)=0 v(xdut.xhdr.hg)={vdd} v(xdut.sleepb)=0 v(xdut.xhdr.sd1)={vdd} v(xdut.xhdr.sd2)={vdd} v(xdut.xhdr.sd3)={vdd} v(xdut.xhdr.sd)={vdd} v(xdut.xhdr.nb)=0
.ic v(xdut.ws0)={vdd} v(xdut.ws1)={vdd} v(xdut.ws2)={vdd} v(xdut.ws3)={vdd} v(xdut.ws4)={vdd} v(xdut.ws5)={vdd} v(xdut.ws6)={vdd} v(xdut.ws7)={vdd}
.ic v(xdut.ws8)={vdd} v(xdut.ws9)={vdd} v(xdut.ws10)={vdd} v(xdut.ws11)={vdd} v(xdut.ws12)={vdd} v(xdut.ws13)={vdd} v(xdut.ws14)={vdd} v(xdut.ws15)={vdd}
.ic v(SLEEP_PIN)={vdd} v(xbsleep.net1)=0 v(xbclk.net1)={vdd} v(xbwe.net1)={vdd} v(xbse.net1)={vdd} v(xbvalid.net1)={vdd}
.ic v(xbaddr0.net1)={vdd} v(xbaddr1.net1)={vdd} v(xbaddr2.net1)={vdd} v(xbaddr3.net1)={vdd}
.ic v(xbd0.net1)={vdd} v(xbd1.net1)={vdd} v(xbd2.net1)={vdd} v(xbd3.net1)={vdd} v(xbd4.net1)={vdd} v(xbd5.net1)={vdd}
.ic v(xbd6.net1)={vdd} v(xbd7.net1)={vdd} v(xbd8.net1)={vdd} v(xbd9.net1)={vdd} v(xbd10.net1)={vdd} v(xbd11.net1)={vdd}
.ic v(xbc0.net1)={vdd} v(xbc1.net1)={vdd} v(xbc2.net1)={vdd} v(xbc3.net1)={vdd}

.options method=gear reltol=1e-3 trtol=7 abstol=1e-10 klu rshunt=1e10

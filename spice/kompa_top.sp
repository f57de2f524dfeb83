* kompa_top: the KOMPA-MATCH macro, 16 words x 12 bits, ones-count pre-computation CAM.
*
* Ports: CLK WE SE VALID SLEEP TEST ADDR0..3 D0..11 HIT0..15 HITANY HITADDR0..3 TDONE TPASS TFAIL0..3 VDD VSS
* One supply, the port VDD, written VDDA inside this subcircuit: ngspice braces a node that is named like
* a .param (the decks' corner parameter vdd) on an instance line of about 100 nodes or more, and the
* header's and the core's instance lines are that long (notes/ngspice_long_instance_braces.md).
* The array, the row write lines WS and WG and the always-on cells (kompa_header) sit on it; the periphery,
* sense blocks included, on VDDP behind the header's PMOS.
*
* Inputs are sampled at CLK rising. D is counted (kompa_popcount) before the input register, so the count is
* registered with the key and the parameter lines switch once (design review D2). The registers are the
* kit's resettable flip-flops on VDDP, held in reset by RSTB while the clamps hold (design review D7).
* WE and SE pass an AND with READY (kompa_timing) and SLEEPB (kompa_header) ahead of the command registers,
* so an edge before READY or while SLEEP is high takes no command (design review D17, D23); BUSY tells the
* header's sleep latch that a command taken earlier has not ended.
* The test-mode sequencer is not built yet (third milestone): TEST is not read, and TDONE, TPASS and TFAIL
* are tied low by always-on tie cells.

.subckt kompa_top CLK WE SE VALID SLEEP TEST ADDR0 ADDR1 ADDR2 ADDR3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 HIT0 HIT1 HIT2 HIT3 HIT4 HIT5 HIT6 HIT7 HIT8 HIT9 HIT10 HIT11 HIT12 HIT13 HIT14 HIT15 HITANY HITADDR0 HITADDR1 HITADDR2 HITADDR3 TDONE TPASS TFAIL0 TFAIL1 TFAIL2 TFAIL3 VDDA VSS
* always-on domain: sleep latch, header, clamps, reset, WS and WG drivers, output gating
XHDR SLEEP BUSY VDDP SLP RSTB SLEEPB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ WSD0 WSD1 WSD2 WSD3 WSD4 WSD5 WSD6 WSD7 WSD8 WSD9 WSD10 WSD11 WSD12 WSD13 WSD14 WSD15 WS0 WS1 WS2 WS3 WS4 WS5 WS6 WS7 WS8 WS9 WS10 WS11 WS12 WS13 WS14 WS15
+ WG0 WG1 WG2 WG3 WG4 WG5 WG6 WG7 WG8 WG9 WG10 WG11 WG12 WG13 WG14 WG15 H0 H1 H2 H3 H4 H5 H6 H7 H8 H9 H10 H11 H12 H13 H14 H15 HANY HA0 HA1 HA2 HA3 HIT0 HIT1 HIT2 HIT3 HIT4 HIT5 HIT6 HIT7 HIT8 HIT9 HIT10 HIT11 HIT12 HIT13 HIT14 HIT15 HITANY HITADDR0 HITADDR1 HITADDR2 HITADDR3 VDDA VSS kompa_header
* input side: clock buffer, ones count of D, cycle type, registers
XCKB CLKB CLK VDDP VSS sg13g2_buf_4                 $ 22 register clocks and the timing block
XPC D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 VALID WE C0 C1 C2 C3 VDDP VSS kompa_popcount
XOK CMDOK READY SLEEPB VDDP VSS sg13g2_and2_1         $ no command before READY or while SLEEP is high
XWEG WEG WE CMDOK VDDP VSS sg13g2_and2_1
XSEG SEG SE CMDOK VDDP VSS sg13g2_and2_1
XSRD SRCHD WE SEG VDDP VSS sg13g2_nor2b_1            $ a search is SE without WE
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
* phases, drivers, decoder
XTIM CLKB SRCH WRT RSTB RPML RDML PREB KEN PSEN FEN SAE WLEN WSEN BLEN BLDEN REF BUSY READY VDDP VSS kompa_timing
XSLD KD0 KD1 KD2 KD3 KD4 KD5 KD6 KD7 KD8 KD9 KD10 KD11 CR0 CR1 CR2 CR3 KEN PSEN RSTB K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 VDDP VSS kompa_sldrv
XWRD KD0 KD1 KD2 KD3 KD4 KD5 KD6 KD7 KD8 KD9 KD10 KD11 CR0 CR1 CR2 CR3 BLEN BLDEN RSTB BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3 VDDP VSS kompa_wrdrv
XDEC A0 A1 A2 A3 WLEN WSEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WSD0 WSD1 WSD2 WSD3 WSD4 WSD5 WSD6 WSD7 WSD8 WSD9 WSD10 WSD11 WSD12 WSD13 WSD14 WSD15 VDDP VSS kompa_decoder
* the core: 16 word rows and the replica row
XCORE BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3 K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WS0 WS1 WS2 WS3 WS4 WS5 WS6 WS7 WS8 WS9 WS10 WS11 WS12 WS13 WS14 WS15 WG0 WG1 WG2 WG3 WG4 WG5 WG6 WG7 WG8 WG9 WG10 WG11 WG12 WG13 WG14 WG15 PREB FEN SAE REF SLP HITN0 HITN1 HITN2 HITN3 HITN4 HITN5 HITN6 HITN7 HITN8 HITN9 HITN10 HITN11 HITN12 HITN13 HITN14 HITN15 MISSN0 MISSN1 MISSN2 MISSN3 MISSN4 MISSN5 MISSN6 MISSN7 MISSN8 MISSN9 MISSN10 MISSN11 MISSN12 MISSN13 MISSN14 MISSN15 RPML RDML VDDA VDDP VSS kompa_core
* flags and priority encoder
XENC HITN0 HITN1 HITN2 HITN3 HITN4 HITN5 HITN6 HITN7 HITN8 HITN9 HITN10 HITN11 HITN12 HITN13 HITN14 HITN15 MISSN0 MISSN1 MISSN2 MISSN3 MISSN4 MISSN5 MISSN6 MISSN7 MISSN8 MISSN9 MISSN10 MISSN11 MISSN12 MISSN13 MISSN14 MISSN15 RSTB H0 H1 H2 H3 H4 H5 H6 H7 H8 H9 H10 H11 H12 H13 H14 H15 HANY HA0 HA1 HA2 HA3 VDDP VSS kompa_encoder
* test mode: not built yet (third milestone); its outputs are held low
XT0 TDONE VDDA VSS sg13g2_tielo
XT1 TPASS VDDA VSS sg13g2_tielo
XT20 TFAIL0 VDDA VSS sg13g2_tielo
XT21 TFAIL1 VDDA VSS sg13g2_tielo
XT22 TFAIL2 VDDA VSS sg13g2_tielo
XT23 TFAIL3 VDDA VSS sg13g2_tielo
.ends kompa_top

* kompa_dut macro with its input buffers and output loads
.include ../spice/kompa_top.sp
.include ../spice/kompa_core.sp
.include ../spice/kompa_popcount.sp
VDD VDD 0 {vdd}
VBUF VBUF 0 {vdd}
* inputs through kit buffers: a real source impedance and real edges at the pins
XBCLK CLK_PIN CLK VBUF 0 sg13g2_buf_2
XBWE WE_PIN WE VBUF 0 sg13g2_buf_1
XBSE SE_PIN SE VBUF 0 sg13g2_buf_1
XBVALID VALID_PIN VALID VBUF 0 sg13g2_buf_1
XBSLEEP SLEEP_PIN SLEEP VBUF 0 sg13g2_buf_1
XBTEST TEST_PIN TEST VBUF 0 sg13g2_buf_1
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
XDUT CLK_PIN WE_PIN SE_PIN VALID_PIN SLEEP_PIN TEST_PIN ADDR0_PIN ADDR1_PIN ADDR2_PIN ADDR3_PIN D0_PIN D1_PIN D2_PIN D3_PIN D4_PIN D5_PIN D6_PIN D7_PIN D8_PIN D9_PIN D10_PIN D11_PIN HIT0 HIT1 HIT2 HIT3 HIT4 HIT5 HIT6 HIT7 HIT8 HIT9 HIT10 HIT11 HIT12 HIT13 HIT14 HIT15 HITANY HITADDR0 HITADDR1 HITADDR2 HITADDR3
+ TDONE TPASS TFAIL0 TFAIL1 TFAIL2 TFAIL3 VDD 0 kompa_top
CLHIT0 HIT0 0 10f
CLHIT1 HIT1 0 10f
CLHIT2 HIT2 0 10f
CLHIT3 HIT3 0 10f
CLHIT4 HIT4 0 10f
CLHIT5 HIT5 0 10f
CLHIT6 HIT6 0 10f
CLHIT7 HIT7 0 10f
CLHIT8 HIT8 0 10f
CLHIT9 HIT9 0 10f
CLHIT10 HIT10 0 10f
CLHIT11 HIT11 0 10f
CLHIT12 HIT12 0 10f
CLHIT13 HIT13 0 10f
CLHIT14 HIT14 0 10f
CLHIT15 HIT15 0 10f
CLHITANY HITANY 0 10f
CLHITADDR0 HITADDR0 0 10f
CLHITADDR1 HITADDR1 0 10f
CLHITADDR2 HITADDR2 0 10f
CLHITADDR3 HITADDR3 0 10f
CLTDONE TDONE 0 10f
CLTPASS TPASS 0 10f
CLTFAIL0 TFAIL0 0 10f
CLTFAIL1 TFAIL1 0 10f
CLTFAIL2 TFAIL2 0 10f
CLTFAIL3 TFAIL3 0 10f
* Simulator accuracy (notes/timestep_too_small.md, notes/sim_speed.md): Gear integration, reltol 1e-3,
* ngspice's own trtol (7) and chgtol (1e-14), abstol 100 pA, 100 pS from every node to ground (rshunt: at
* most 2.2 uA over the macro's nodes at 1.32 V, against about 150 uA of mean active current), KLU. Each
* bench's tran line names its largest step. trtol 20 and 12 save about 30% and 26% of the iterations, but
* they stopped the search deck with 'timestep too small' at tt, ff_hot and fs_hot (item 15 of the note).
.options method=gear reltol=1e-3 trtol=7 abstol=1e-10 klu rshunt=1e10

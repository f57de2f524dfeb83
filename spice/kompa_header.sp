* kompa_header always-on header, sleep latch and clamps

* row write-supply and write-ground drivers
.subckt kompa_header_ws WSD RSTB WS WG VDD VSS
XN1 WS WSD n1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u   $ 25 fF of cell sources below 0.1 V in 0.5 ns at ss_cold
XN2 n1 RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XP1 WS WSD VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XP2 WS RSTB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ holds WS in reset only
XP3 WG WS VDD VDD sg13_lv_pmos w=2.2u l=0.15u ad=0.638p as=0.638p pd=4.98u ps=4.98u   $ off in sleep, L=0.15 halves the leakage
XN3 WG WS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends kompa_header_ws

* gated output, Y = H and RSTB
* Every input H floats once VDDP collapses, so RSTB alone must fix Y and cut every path from VDD.
.subckt kompa_header_og A RSTB Y VDD VSS
XN1 yb A n1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XN2 n1 RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XP1 yb A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XP2 yb RSTB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XP3 Y yb VDD VDD sg13_lv_pmos w=0.45u l=0.15u ad=0.1305p as=0.1305p pd=1.48u ps=1.48u   $ 10 fF, off in sleep
XN3 Y yb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
.ends kompa_header_og

.subckt kompa_header SLEEP BUSY VDDP SLP RSTB SLEEPB
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11
+ PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11
+ BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ WSD0 WSD1 WSD2 WSD3 WSD4 WSD5 WSD6 WSD7 WSD8 WSD9 WSD10 WSD11 WSD12 WSD13 WSD14 WSD15
+ WS0 WS1 WS2 WS3 WS4 WS5 WS6 WS7 WS8 WS9 WS10 WS11 WS12 WS13 WS14 WS15
+ WG0 WG1 WG2 WG3 WG4 WG5 WG6 WG7 WG8 WG9 WG10 WG11 WG12 WG13 WG14 WG15
+ H0 H1 H2 H3 H4 H5 H6 H7 H8 H9 H10 H11 H12 H13 H14 H15 HANY HA0 HA1 HA2 HA3
+ HIT0 HIT1 HIT2 HIT3 HIT4 HIT5 HIT6 HIT7 HIT8 HIT9 HIT10 HIT11 HIT12 HIT13 HIT14 HIT15
+ HITANY HITADDR0 HITADDR1 HITADDR2 HITADDR3 VDD VSS

* command gate for the periphery
XSBN SLEEPB SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u   $ 5 fF of WE and SE gates
XSBP SLEEPB SLEEP VDD VDD sg13_lv_pmos w=0.5u l=0.18u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* delay the rise of SLEEP
* Four kit delay gates give 1.2 ns at ff_hot and 1.7 ns at ss_cold, more than CLK to BUSY plus a
* register's setup. Only the rise matters, because SLEEP itself clears the latch.
XD1 sd1 SLEEP VDD VSS sg13g2_dlygate4sd3_1
XD2 sd2 sd1 VDD VSS sg13g2_dlygate4sd3_1
XD3 sd3 sd2 VDD VSS sg13g2_dlygate4sd3_1
XD4 sd sd3 VDD VSS sg13g2_dlygate4sd3_1

* take BUSY until asleep
* BUSY floats or falls with VDDP once asleep. ASLEEP then cuts the PMOS stack, so no level of BUSY
* draws current here.
XNBP1 nb1 ASLEEP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XNBP2 nb BUSY nb1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XNBN1 nb BUSY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XNBN2 nb ASLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* sleep latch, asleepb = not (SLEEP and (sd and nb or ASLEEP))
XLN1 asleepb SLEEP l1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XLN2 l1 sd l2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XLN3 l2 nb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XLN4 l1 ASLEEP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XLP1 asleepb SLEEP VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u   $ wake path
XLP2 l3 sd VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XLP3 l3 nb VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XLP4 asleepb ASLEEP l3 VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XAN ASLEEP asleepb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XAP ASLEEP asleepb VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* header gate, high turns the header off
XMGP hg asleepb VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMGN hg asleepb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u   $ sets VDDP slew and in-rush on wake

* header VDD to VDDP
* L=0.25 leaks a sixth of L=0.13 for 1.6 times the on resistance. 48 fingers of 10 um drop 25 mV at
* 3 mA (tt) and leak 0.24 uA at ff_hot with VDDP at 0.
XHDR VDDP hg VDD VDD sg13_lv_pmos w=480u l=0.25u ng=48 ad=91.2p as=94.2p pd=498.24u ps=518.84u

* detect VDDP up
* The pull-down is cut while asleep, because VDDP can rest anywhere between 0 V and VDD in a long
* sleep and would otherwise hold this inverter half on.
XMDETP det VDDP VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u   $ trip point near VDD - |Vtp|
XMDETN det VDDP dn VSS sg13_lv_nmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMDETS dn asleepb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMH1 det VDDP dh VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u   $ hysteresis once awake
XMH2 dh slpb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* clamp from sleep until VDDP is up, slpb = not (ASLEEP or det)
XMOP1 op1 ASLEEP VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMOP2 slpb det op1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMON1 slpb ASLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMON2 slpb det VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMSP SLP slpb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u   $ weaker than the RSTB fall, so reset comes first
XMSN SLP slpb VSS VSS sg13_lv_nmos w=1u l=0.18u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* reset, released about 1 ns after the clamps
XMRP r2 slpb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMRN r2 slpb VSS VSS sg13_lv_nmos w=0.15u l=3u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ the 1 ns release delay
XMBP RSTB r2 VDD VDD sg13_lv_pmos w=2.5u l=0.18u ad=0.725p as=0.725p pd=5.58u ps=5.58u   $ 60 fF outside and 37 gates here
XMBN RSTB r2 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* line clamps
* A 0.3 um clamp sinks tens of uA, decades above the array's leakage into a line.
XCWL0 WL0 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL1 WL1 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL2 WL2 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL3 WL3 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL4 WL4 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL5 WL5 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL6 WL6 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL7 WL7 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL8 WL8 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL9 WL9 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL10 WL10 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL11 WL11 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL12 WL12 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL13 WL13 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL14 WL14 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCWL15 WL15 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCK0 K0 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCK1 K1 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCK2 K2 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCK3 K3 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCK4 K4 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCK5 K5 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCK6 K6 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCK7 K7 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCK8 K8 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCK9 K9 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCK10 K10 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCK11 K11 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCPSL0 PSL0 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCPSL1 PSL1 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCPSL2 PSL2 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCPSL3 PSL3 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCPSLB0 PSLB0 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCPSLB1 PSLB1 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCPSLB2 PSLB2 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCPSLB3 PSLB3 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBL0 BL0 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBL1 BL1 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBL2 BL2 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBL3 BL3 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBL4 BL4 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBL5 BL5 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBL6 BL6 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBL7 BL7 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBL8 BL8 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBL9 BL9 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBL10 BL10 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBL11 BL11 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBLP0 BLP0 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBLP1 BLP1 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBLP2 BLP2 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBLP3 BLP3 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBLPB0 BLPB0 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBLPB1 BLPB1 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBLPB2 BLPB2 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCBLPB3 BLPB3 SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* row write supplies
XWS0 WSD0 RSTB WS0 WG0 VDD VSS kompa_header_ws
XWS1 WSD1 RSTB WS1 WG1 VDD VSS kompa_header_ws
XWS2 WSD2 RSTB WS2 WG2 VDD VSS kompa_header_ws
XWS3 WSD3 RSTB WS3 WG3 VDD VSS kompa_header_ws
XWS4 WSD4 RSTB WS4 WG4 VDD VSS kompa_header_ws
XWS5 WSD5 RSTB WS5 WG5 VDD VSS kompa_header_ws
XWS6 WSD6 RSTB WS6 WG6 VDD VSS kompa_header_ws
XWS7 WSD7 RSTB WS7 WG7 VDD VSS kompa_header_ws
XWS8 WSD8 RSTB WS8 WG8 VDD VSS kompa_header_ws
XWS9 WSD9 RSTB WS9 WG9 VDD VSS kompa_header_ws
XWS10 WSD10 RSTB WS10 WG10 VDD VSS kompa_header_ws
XWS11 WSD11 RSTB WS11 WG11 VDD VSS kompa_header_ws
XWS12 WSD12 RSTB WS12 WG12 VDD VSS kompa_header_ws
XWS13 WSD13 RSTB WS13 WG13 VDD VSS kompa_header_ws
XWS14 WSD14 RSTB WS14 WG14 VDD VSS kompa_header_ws
XWS15 WSD15 RSTB WS15 WG15 VDD VSS kompa_header_ws

* gated outputs
XOH0 H0 RSTB HIT0 VDD VSS kompa_header_og
XOH1 H1 RSTB HIT1 VDD VSS kompa_header_og
XOH2 H2 RSTB HIT2 VDD VSS kompa_header_og
XOH3 H3 RSTB HIT3 VDD VSS kompa_header_og
XOH4 H4 RSTB HIT4 VDD VSS kompa_header_og
XOH5 H5 RSTB HIT5 VDD VSS kompa_header_og
XOH6 H6 RSTB HIT6 VDD VSS kompa_header_og
XOH7 H7 RSTB HIT7 VDD VSS kompa_header_og
XOH8 H8 RSTB HIT8 VDD VSS kompa_header_og
XOH9 H9 RSTB HIT9 VDD VSS kompa_header_og
XOH10 H10 RSTB HIT10 VDD VSS kompa_header_og
XOH11 H11 RSTB HIT11 VDD VSS kompa_header_og
XOH12 H12 RSTB HIT12 VDD VSS kompa_header_og
XOH13 H13 RSTB HIT13 VDD VSS kompa_header_og
XOH14 H14 RSTB HIT14 VDD VSS kompa_header_og
XOH15 H15 RSTB HIT15 VDD VSS kompa_header_og
XOANY HANY RSTB HITANY VDD VSS kompa_header_og
XOA0 HA0 RSTB HITADDR0 VDD VSS kompa_header_og
XOA1 HA1 RSTB HITADDR1 VDD VSS kompa_header_og
XOA2 HA2 RSTB HITADDR2 VDD VSS kompa_header_og
XOA3 HA3 RSTB HITADDR3 VDD VSS kompa_header_og
.ends kompa_header

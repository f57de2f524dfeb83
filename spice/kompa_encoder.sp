* kompa_encoder match flags and priority encoder

* flag latch, set while HITN is low, reset while MISSN is low, held while both are high
* RSTBB high clears the flag and wins over a set. X is the flag's complement in every state, so the
* encoder takes it as an input at no cost.
.subckt kompa_encoder_flag HITN MISSN RSTBB H X VDDP VSS
XL H HITN X RSTBB VDDP VSS sg13g2_a21oi_1   $ one gate from HITN to H, 10 fF and three encoder inputs
XX X H MISSN VDDP VSS sg13g2_nand2_1
.ends kompa_encoder_flag

* word pair, N2 when neither is flagged, E when only the upper one is
.subckt kompa_encoder_pair H0 H1 X1 N2 E VDDP VSS
XN N2 H0 H1 VDDP VSS sg13g2_nor2_1
XE E H0 X1 VDDP VSS sg13g2_nor2_1
.ends kompa_encoder_pair

* quad from pairs A (lower) and B, A4 when any is flagged, Q0B and Q1B the index inverted
.subckt kompa_encoder_quad N2A EA N2B EB A4 Q0B Q1B VDDP VSS
XA A4 N2A N2B VDDP VSS sg13g2_nand2_1
XQ0 Q0B N2A EB EA VDDP VSS sg13g2_a21oi_1
XQ1 Q1B N2B N2A VDDP VSS sg13g2_nand2b_1
.ends kompa_encoder_quad

* octet from quads C (lower) and D, N8 when none is flagged, O0 to O2 the index
.subckt kompa_encoder_oct A4C Q0BC Q1BC A4D Q0BD Q1BD N8 O0 O1 O2 VDDP VSS
XN N8 A4C A4D VDDP VSS sg13g2_nor2_1
XO0 O0 A4C Q0BD Q0BC VDDP VSS sg13g2_o21ai_1
XO1 O1 A4C Q1BD Q1BC VDDP VSS sg13g2_o21ai_1
XO2 O2 A4C A4D VDDP VSS sg13g2_nor2b_1
.ends kompa_encoder_oct

* any hit and all missed in a group of four words, both active low
.subckt kompa_encoder_group HITN0 HITN1 HITN2 HITN3 MISSN0 MISSN1 MISSN2 MISSN3 HG MG VDDP VSS
XH HG HITN0 HITN1 HITN2 HITN3 VDDP VSS sg13g2_nand4_1
XM MG MISSN0 MISSN1 MISSN2 MISSN3 VDDP VSS sg13g2_nor4_1
.ends kompa_encoder_group

.subckt kompa_encoder HITN0 HITN1 HITN2 HITN3 HITN4 HITN5 HITN6 HITN7 HITN8 HITN9 HITN10 HITN11 HITN12
+ HITN13 HITN14 HITN15 MISSN0 MISSN1 MISSN2 MISSN3 MISSN4 MISSN5 MISSN6 MISSN7 MISSN8 MISSN9 MISSN10
+ MISSN11 MISSN12 MISSN13 MISSN14 MISSN15 RSTB H0 H1 H2 H3 H4 H5 H6 H7 H8 H9 H10 H11 H12 H13 H14 H15
+ HANY HA0 HA1 HA2 HA3 VDDP VSS

* invert reset
XRB rstbb RSTB VDDP VSS sg13g2_inv_2   $ 17 latch inputs, about 30 um of gate

* latch flags
XF0 HITN0 MISSN0 rstbb H0 x0 VDDP VSS kompa_encoder_flag
XF1 HITN1 MISSN1 rstbb H1 x1 VDDP VSS kompa_encoder_flag
XF2 HITN2 MISSN2 rstbb H2 x2 VDDP VSS kompa_encoder_flag
XF3 HITN3 MISSN3 rstbb H3 x3 VDDP VSS kompa_encoder_flag
XF4 HITN4 MISSN4 rstbb H4 x4 VDDP VSS kompa_encoder_flag
XF5 HITN5 MISSN5 rstbb H5 x5 VDDP VSS kompa_encoder_flag
XF6 HITN6 MISSN6 rstbb H6 x6 VDDP VSS kompa_encoder_flag
XF7 HITN7 MISSN7 rstbb H7 x7 VDDP VSS kompa_encoder_flag
XF8 HITN8 MISSN8 rstbb H8 x8 VDDP VSS kompa_encoder_flag
XF9 HITN9 MISSN9 rstbb H9 x9 VDDP VSS kompa_encoder_flag
XF10 HITN10 MISSN10 rstbb H10 x10 VDDP VSS kompa_encoder_flag
XF11 HITN11 MISSN11 rstbb H11 x11 VDDP VSS kompa_encoder_flag
XF12 HITN12 MISSN12 rstbb H12 x12 VDDP VSS kompa_encoder_flag
XF13 HITN13 MISSN13 rstbb H13 x13 VDDP VSS kompa_encoder_flag
XF14 HITN14 MISSN14 rstbb H14 x14 VDDP VSS kompa_encoder_flag
XF15 HITN15 MISSN15 rstbb H15 x15 VDDP VSS kompa_encoder_flag

* encode the lowest flagged word
* The tree alternates between none and any signals, so every stage is one inverting kit gate.
XP0 H0 H1 x1 n2_0 e0 VDDP VSS kompa_encoder_pair
XP1 H2 H3 x3 n2_1 e1 VDDP VSS kompa_encoder_pair
XP2 H4 H5 x5 n2_2 e2 VDDP VSS kompa_encoder_pair
XP3 H6 H7 x7 n2_3 e3 VDDP VSS kompa_encoder_pair
XP4 H8 H9 x9 n2_4 e4 VDDP VSS kompa_encoder_pair
XP5 H10 H11 x11 n2_5 e5 VDDP VSS kompa_encoder_pair
XP6 H12 H13 x13 n2_6 e6 VDDP VSS kompa_encoder_pair
XP7 H14 H15 x15 n2_7 e7 VDDP VSS kompa_encoder_pair
XQ0 n2_0 e0 n2_1 e1 a4_0 q0b_0 q1b_0 VDDP VSS kompa_encoder_quad
XQ1 n2_2 e2 n2_3 e3 a4_1 q0b_1 q1b_1 VDDP VSS kompa_encoder_quad
XQ2 n2_4 e4 n2_5 e5 a4_2 q0b_2 q1b_2 VDDP VSS kompa_encoder_quad
XQ3 n2_6 e6 n2_7 e7 a4_3 q0b_3 q1b_3 VDDP VSS kompa_encoder_quad
XO0 a4_0 q0b_0 q1b_0 a4_1 q0b_1 q1b_1 n8_0 o0_0 o1_0 o2_0 VDDP VSS kompa_encoder_oct
XO1 a4_2 q0b_2 q1b_2 a4_3 q0b_3 q1b_3 n8_1 o0_1 o1_1 o2_1 VDDP VSS kompa_encoder_oct

* select the octet, 10 fF an output
XHA0 HA0 n8_0 o0_1 o0_0 VDDP VSS sg13g2_a21o_1
XHA1 HA1 n8_0 o1_1 o1_0 VDDP VSS sg13g2_a21o_1
XHA2 HA2 n8_0 o2_1 o2_0 VDDP VSS sg13g2_a21o_1
XHA3 HA3 n8_1 n8_0 VDDP VSS sg13g2_nor2b_1

* latch any hit
* HANY is a latch of its own, set while any HITN is low and reset only while every MISSN is low. Between
* two searches that hit different words it stays high with no dip, so a wake-up interrupt sees no false edge.
XG0 HITN0 HITN1 HITN2 HITN3 MISSN0 MISSN1 MISSN2 MISSN3 hg0 mg0 VDDP VSS kompa_encoder_group
XG1 HITN4 HITN5 HITN6 HITN7 MISSN4 MISSN5 MISSN6 MISSN7 hg1 mg1 VDDP VSS kompa_encoder_group
XG2 HITN8 HITN9 HITN10 HITN11 MISSN8 MISSN9 MISSN10 MISSN11 hg2 mg2 VDDP VSS kompa_encoder_group
XG3 HITN12 HITN13 HITN14 HITN15 MISSN12 MISSN13 MISSN14 MISSN15 hg3 mg3 VDDP VSS kompa_encoder_group
XHAN hitanyn hg0 hg1 hg2 hg3 VDDP VSS sg13g2_nor4_1
XMAN missalln mg0 mg1 mg2 mg3 VDDP VSS sg13g2_nand4_1
XFANY hitanyn missalln rstbb HANY xany VDDP VSS kompa_encoder_flag
.ends kompa_encoder

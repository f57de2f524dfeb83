* kompa_popcount ones count of D

.subckt kompa_popcount D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 VALID WE C0 C1 C2 C3 VDDP VSS

* level 1
* Name no net in here c1 to c3 (SPICE is case-blind, so it would join the count output of that name).
XFA1 D0 D1 D2 one1 two1 VDDP VSS kompa_fa
XFA2 D3 D4 D5 one2 two2 VDDP VSS kompa_fa
XFA3 D6 D7 D8 one3 two3 VDDP VSS kompa_fa
XFA4 D9 D10 D11 one4 two4 VDDP VSS kompa_fa

* level 2
XFA5 one1 one2 one3 one5 two5 VDDP VSS kompa_fa
XFA6 two1 two2 two3 two6 four1 VDDP VSS kompa_fa

* level 3
* The latest input of each adder goes on CI, here the level-2 sum two6.
XHA1S q0 one5 one4 VDDP VSS sg13g2_xor2_1
XHA1C two7 one5 one4 VDDP VSS sg13g2_and2_1
XFA7 two4 two5 two6 two8 four2 VDDP VSS kompa_fa

* level 4
XHA2S q1 two8 two7 VDDP VSS sg13g2_xor2_1
XHA2C four3 two8 two7 VDDP VSS sg13g2_and2_1

* level 5
XFA8 four1 four2 four3 q2 q3 VDDP VSS kompa_fa

* force 1111 while WE is high and VALID low
XF empty VALID WE VDDP VSS sg13g2_nor2b_1
XO0 C0 q0 empty VDDP VSS sg13g2_or2_1
XO1 C1 q1 empty VDDP VSS sg13g2_or2_1
XO2 C2 q2 empty VDDP VSS sg13g2_or2_1
XO3 C3 q3 empty VDDP VSS sg13g2_or2_1
.ends kompa_popcount

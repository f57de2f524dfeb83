import os as _os
ROOT = _os.environ.get("KOMPA_ROOT") or _os.path.abspath(_os.path.join(_os.path.dirname(__file__), "..", "..", ".."))
from dev import dev
L = []
a = L.append
a("""* kompa_popcount: 12-input ones counter (parameter extractor), on the gated periphery supply VDDP.
* Ports: D0..D11 VALID WE C0..C3 VDDP VSS.
* C = number of ones in D (0..12) unless WE=1 and VALID=0, when C = 1111 (an empty word).
* It counts D before the input register, in the setup time; C goes to the count register's D inputs.
* Tree: 8 kompa_fa and 2 half adders (kit xor2_1 + and2_1), 5 adder levels:
*   L1  FA1(D0,D1,D2) FA2(D3,D4,D5) FA3(D6,D7,D8) FA4(D9,D10,D11)   -> sums w1: s1..s4, carries w2: y1..y4 (not c1..: SPICE is case-blind and C1..C3 are ports)
*   L2  FA5(s1,s2,s3) -> sa (w1), ca (w2);  FA6(y1,y2,y3) -> sb (w2), cb (w4)
*   L3  HA1(sa,s4)    -> q0 (w1), cc (w2);  FA7(y4,ca,sb) -> sd (w2), cd (w4)
*   L4  HA2(sd,cc)    -> q1 (w2), ce (w4)
*   L5  FA8(cb,cd,ce) -> q2 (w4), q3 (w8)
* 12 bits need 10 adders at two per full adder and zero per half adder (12 -> 4 bits), so the two
* half adders cannot be avoided; kit half adders cost 16T instead of a 28T adder with a tied input.
* The latest signal of each adder goes to its CI (next to the output in the mirror gates).
* Forcing: F = WE and not VALID (kit nor2b_1: Y = not A and B_N), C_i = q_i or F (kit or2_1, whose
* output inverter also buffers the count into the register D input).
* Requires kompa_fa and the kit's sg13g2_stdcell.spice (included by the deck).
.subckt kompa_popcount D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 VALID WE C0 C1 C2 C3 VDDP VSS
* level 1: four adders on the raw data bits
XFA1 D0 D1 D2 s1 y1 VDDP VSS kompa_fa
XFA2 D3 D4 D5 s2 y2 VDDP VSS kompa_fa
XFA3 D6 D7 D8 s3 y3 VDDP VSS kompa_fa
XFA4 D9 D10 D11 s4 y4 VDDP VSS kompa_fa
* level 2: weight-1 sums and weight-2 carries
XFA5 s1 s2 s3 sa ca VDDP VSS kompa_fa
XFA6 y1 y2 y3 sb cb VDDP VSS kompa_fa
* level 3: q0 settles here; sb (a level-2 sum, the latest) on CI
XHA1S q0 sa s4 VDDP VSS sg13g2_xor2_1
XHA1C cc sa s4 VDDP VSS sg13g2_and2_1
XFA7 y4 ca sb sd cd VDDP VSS kompa_fa
* level 4: q1
XHA2S q1 sd cc VDDP VSS sg13g2_xor2_1
XHA2C ce sd cc VDDP VSS sg13g2_and2_1
* level 5: q2, q3; ce (level 4) on CI
XFA8 cb cd ce q2 q3 VDDP VSS kompa_fa
* empty-word forcing
XF F VALID WE VDDP VSS sg13g2_nor2b_1
XO0 C0 q0 F VDDP VSS sg13g2_or2_1
XO1 C1 q1 F VDDP VSS sg13g2_or2_1
XO2 C2 q2 F VDDP VSS sg13g2_or2_1
XO3 C3 q3 F VDDP VSS sg13g2_or2_1
.ends kompa_popcount""")
open(ROOT + '/spice/kompa_popcount.sp', 'w').write('\n'.join(L) + '\n')

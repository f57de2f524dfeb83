* kompa_core array of 16 word rows and the replica row

* word row
* Bit 0 sits next to the foot and bit 11 next to DML. Wire loads are estimates at 0.2 fF/um until the
* array is drawn and extracted.
.subckt kompa_core_row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3
+ BLPB0 BLPB1 BLPB2 BLPB3 K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3
+ WL WS WG PREB FEN SAE REF SLP HITN MISSN VDD VDDP VSS

* data chain from DML down to the foot
XB11 BL11 WL WS WG K11 DML C11 VDD VSS kompa_cell7
XB10 BL10 WL WS WG K10 C11 C10 VDD VSS kompa_cell7
XB9 BL9 WL WS WG K9 C10 C9 VDD VSS kompa_cell7
XB8 BL8 WL WS WG K8 C9 C8 VDD VSS kompa_cell7
XB7 BL7 WL WS WG K7 C8 C7 VDD VSS kompa_cell7
XB6 BL6 WL WS WG K6 C7 C6 VDD VSS kompa_cell7
XB5 BL5 WL WS WG K5 C6 C5 VDD VSS kompa_cell7
XB4 BL4 WL WS WG K4 C5 C4 VDD VSS kompa_cell7
XB3 BL3 WL WS WG K3 C4 C3 VDD VSS kompa_cell7
XB2 BL2 WL WS WG K2 C3 C2 VDD VSS kompa_cell7
XB1 BL1 WL WS WG K1 C2 C1 VDD VSS kompa_cell7
XB0 BL0 WL WS WG K0 C1 FOOT VDD VSS kompa_cell7

* parameter cells on PML
XP0 BLP0 BLPB0 WL PSL0 PSLB0 PML VDD VSS kompa_cell10
XP1 BLP1 BLPB1 WL PSL1 PSLB1 PML VDD VSS kompa_cell10
XP2 BLP2 BLPB2 WL PSL2 PSLB2 PML VDD VSS kompa_cell10
XP3 BLP3 BLPB3 WL PSL3 PSLB3 PML VDD VSS kompa_cell10

* precharge, foot and latch
XS DML FOOT PML PREB FEN SAE REF SLP HITN MISSN VDDP VSS kompa_sense

* row wires
CDML DML VSS 12f                     $ bit 11 back to the sense, 60 um
CFOOT FOOT VSS 3f
CPML PML VSS 3f
CHITN HITN VSS 2f
CMISSN MISSN VSS 2f
CWL WL VSS 13f                       $ 65 um across the row
CWS WS VSS 13f
CWG WG VSS 13f
.ends kompa_core_row

.subckt kompa_core BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3 K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WS0 WS1 WS2 WS3 WS4 WS5 WS6 WS7 WS8 WS9 WS10
+ WS11 WS12 WS13 WS14 WS15 WG0 WG1 WG2 WG3 WG4 WG5 WG6 WG7 WG8 WG9 WG10 WG11 WG12 WG13 WG14 WG15
+ PREB FEN SAE REF SLP HITN0 HITN1 HITN2 HITN3 HITN4 HITN5 HITN6 HITN7 HITN8 HITN9 HITN10 HITN11
+ HITN12 HITN13 HITN14 HITN15 MISSN0 MISSN1 MISSN2 MISSN3 MISSN4 MISSN5 MISSN6 MISSN7 MISSN8 MISSN9
+ MISSN10 MISSN11 MISSN12 MISSN13 MISSN14 MISSN15 RPML RDML VDD VDDP VSS

* word rows
XR0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL0 WS0 WG0 PREB FEN SAE REF SLP HITN0 MISSN0 VDD VDDP VSS kompa_core_row
XR1 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL1 WS1 WG1 PREB FEN SAE REF SLP HITN1 MISSN1 VDD VDDP VSS kompa_core_row
XR2 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL2 WS2 WG2 PREB FEN SAE REF SLP HITN2 MISSN2 VDD VDDP VSS kompa_core_row
XR3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL3 WS3 WG3 PREB FEN SAE REF SLP HITN3 MISSN3 VDD VDDP VSS kompa_core_row
XR4 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL4 WS4 WG4 PREB FEN SAE REF SLP HITN4 MISSN4 VDD VDDP VSS kompa_core_row
XR5 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL5 WS5 WG5 PREB FEN SAE REF SLP HITN5 MISSN5 VDD VDDP VSS kompa_core_row
XR6 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL6 WS6 WG6 PREB FEN SAE REF SLP HITN6 MISSN6 VDD VDDP VSS kompa_core_row
XR7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL7 WS7 WG7 PREB FEN SAE REF SLP HITN7 MISSN7 VDD VDDP VSS kompa_core_row
XR8 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL8 WS8 WG8 PREB FEN SAE REF SLP HITN8 MISSN8 VDD VDDP VSS kompa_core_row
XR9 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL9 WS9 WG9 PREB FEN SAE REF SLP HITN9 MISSN9 VDD VDDP VSS kompa_core_row
XR10 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL10 WS10 WG10 PREB FEN SAE REF SLP HITN10 MISSN10 VDD VDDP VSS kompa_core_row
XR11 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL11 WS11 WG11 PREB FEN SAE REF SLP HITN11 MISSN11 VDD VDDP VSS kompa_core_row
XR12 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL12 WS12 WG12 PREB FEN SAE REF SLP HITN12 MISSN12 VDD VDDP VSS kompa_core_row
XR13 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL13 WS13 WG13 PREB FEN SAE REF SLP HITN13 MISSN13 VDD VDDP VSS kompa_core_row
XR14 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL14 WS14 WG14 PREB FEN SAE REF SLP HITN14 MISSN14 VDD VDDP VSS kompa_core_row
XR15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3 WL15 WS15 WG15 PREB FEN SAE REF SLP HITN15 MISSN15 VDD VDDP VSS kompa_core_row

* replica row
* Never written: WL and WG at VSS, WS at VDD. One parameter stack conducts for any count, through the cell
* farthest from the sense (G = VDD in P3). Its latch outputs are unused.
XQB11 BL11 VSS VDD VSS K11 RDML Q11 VDD VSS kompa_cell7r
XQB10 BL10 VSS VDD VSS K10 Q11 Q10 VDD VSS kompa_cell7r
XQB9 BL9 VSS VDD VSS K9 Q10 Q9 VDD VSS kompa_cell7r
XQB8 BL8 VSS VDD VSS K8 Q9 Q8 VDD VSS kompa_cell7r
XQB7 BL7 VSS VDD VSS K7 Q8 Q7 VDD VSS kompa_cell7r
XQB6 BL6 VSS VDD VSS K6 Q7 Q6 VDD VSS kompa_cell7r
XQB5 BL5 VSS VDD VSS K5 Q6 Q5 VDD VSS kompa_cell7r
XQB4 BL4 VSS VDD VSS K4 Q5 Q4 VDD VSS kompa_cell7r
XQB3 BL3 VSS VDD VSS K3 Q4 Q3 VDD VSS kompa_cell7r
XQB2 BL2 VSS VDD VSS K2 Q3 Q2 VDD VSS kompa_cell7r
XQB1 BL1 VSS VDD VSS K1 Q2 Q1 VDD VSS kompa_cell7r
XQB0 BL0 VSS VDD VSS K0 Q1 RFOOT VDD VSS kompa_cell7r
XQP0 BLP0 BLPB0 VSS PSL0 PSLB0 RPML VSS VDD VSS kompa_cell10r
XQP1 BLP1 BLPB1 VSS PSL1 PSLB1 RPML VSS VDD VSS kompa_cell10r
XQP2 BLP2 BLPB2 VSS PSL2 PSLB2 RPML VSS VDD VSS kompa_cell10r
XQP3 BLP3 BLPB3 VSS PSL3 PSLB3 RPML VDD VDD VSS kompa_cell10r
XQS RDML RFOOT RPML PREB FEN SAE REF SLP RHITN RMISSN VDDP VSS kompa_sense_r
CRDML RDML VSS 12f
CRFOOT RFOOT VSS 3f
CRPML RPML VSS 3f
CRHITN RHITN VSS 2f
CRMISSN RMISSN VSS 2f

* column wires, 55 um over 17 rows
CBL0 BL0 VSS 11f
CBL1 BL1 VSS 11f
CBL2 BL2 VSS 11f
CBL3 BL3 VSS 11f
CBL4 BL4 VSS 11f
CBL5 BL5 VSS 11f
CBL6 BL6 VSS 11f
CBL7 BL7 VSS 11f
CBL8 BL8 VSS 11f
CBL9 BL9 VSS 11f
CBL10 BL10 VSS 11f
CBL11 BL11 VSS 11f
CBLP0 BLP0 VSS 11f
CBLP1 BLP1 VSS 11f
CBLP2 BLP2 VSS 11f
CBLP3 BLP3 VSS 11f
CBLPB0 BLPB0 VSS 11f
CBLPB1 BLPB1 VSS 11f
CBLPB2 BLPB2 VSS 11f
CBLPB3 BLPB3 VSS 11f
CK0 K0 VSS 11f
CK1 K1 VSS 11f
CK2 K2 VSS 11f
CK3 K3 VSS 11f
CK4 K4 VSS 11f
CK5 K5 VSS 11f
CK6 K6 VSS 11f
CK7 K7 VSS 11f
CK8 K8 VSS 11f
CK9 K9 VSS 11f
CK10 K10 VSS 11f
CK11 K11 VSS 11f
CPSL0 PSL0 VSS 11f
CPSL1 PSL1 VSS 11f
CPSL2 PSL2 VSS 11f
CPSL3 PSL3 VSS 11f
CPSLB0 PSLB0 VSS 11f
CPSLB1 PSLB1 VSS 11f
CPSLB2 PSLB2 VSS 11f
CPSLB3 PSLB3 VSS 11f
CPREB PREB VSS 11f
CFEN FEN VSS 11f
CSAE SAE VSS 11f
CREF REF VSS 11f
CSLP SLP VSS 11f
.ends kompa_core

* kompa_wrdrv write drivers

* bit line, BL low only while BLDENB is low and D is 0
* Every pull-down that writes a 0 is 1.2u or more, because it must hold the bit line near 0 against the
* cell's pull-up seen through its 0.5u access NMOS.
.subckt kompa_wrdrv_bit D BLDENB BL VDDP VSS
XNA bn D VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u   $ 3 fF of driver gate
XNB bn BLDENB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XPA bp D VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XPB bn BLDENB bp VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XN BL bn VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XP BL bn VDDP VDDP sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u   $ restores 20 fF
.ends kompa_wrdrv_bit

* parameter bit-line pair, BLP = CR and BLPB = not CR while BLEN is high, else both low
.subckt kompa_wrdrv_param CR BLEN BLENB BLP BLPB VDDP VSS
* drive BLP through a NAND
XNA pn BLEN pm VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XNB pm CR VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XPA pn BLEN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XPB pn CR VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XN BLP pn VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XP BLP pn VDDP VDDP sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u

* drive BLPB from the NOR itself
XNC BLPB CR VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XND BLPB BLENB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XPC qp CR VDDP VDDP sg13_lv_pmos w=2.4u l=0.13u ad=0.696p as=0.696p pd=5.38u ps=5.38u
XPD BLPB BLENB qp VDDP sg13_lv_pmos w=2.4u l=0.13u ad=0.696p as=0.696p pd=5.38u ps=5.38u
.ends kompa_wrdrv_param

.subckt kompa_wrdrv D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 CR0 CR1 CR2 CR3 BLEN BLDEN RSTB
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3 VDDP VSS

* invert reset
XNRN rstn RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XPRN rstn RSTB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* enable bit-line writes, bldenb = NOR(BLDEN, rstn)
* BL follows D in reset, where the key registers hold D low, so no BL driver fights its clamp while
* VDDP ramps (design review D14).
XNDE bldenb BLDEN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u   $ 12 NOR inputs, 19 um of gate
XNDR bldenb rstn VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XPDR des rstn VDDP VDDP sg13_lv_pmos w=3.2u l=0.13u ad=0.928p as=0.928p pd=6.98u ps=6.98u   $ series pair, a 1.6u pull-up
XPDE bldenb BLDEN des VDDP sg13_lv_pmos w=3.2u l=0.13u ad=0.928p as=0.928p pd=6.98u ps=6.98u

* invert parameter write enable
XNEE blenb BLEN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u   $ 4 NOR drivers, 24 um of gate
XPEE blenb BLEN VDDP VDDP sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u

* drive bit lines
XB0 D0 bldenb BL0 VDDP VSS kompa_wrdrv_bit
XB1 D1 bldenb BL1 VDDP VSS kompa_wrdrv_bit
XB2 D2 bldenb BL2 VDDP VSS kompa_wrdrv_bit
XB3 D3 bldenb BL3 VDDP VSS kompa_wrdrv_bit
XB4 D4 bldenb BL4 VDDP VSS kompa_wrdrv_bit
XB5 D5 bldenb BL5 VDDP VSS kompa_wrdrv_bit
XB6 D6 bldenb BL6 VDDP VSS kompa_wrdrv_bit
XB7 D7 bldenb BL7 VDDP VSS kompa_wrdrv_bit
XB8 D8 bldenb BL8 VDDP VSS kompa_wrdrv_bit
XB9 D9 bldenb BL9 VDDP VSS kompa_wrdrv_bit
XB10 D10 bldenb BL10 VDDP VSS kompa_wrdrv_bit
XB11 D11 bldenb BL11 VDDP VSS kompa_wrdrv_bit

* drive parameter bit lines
XP0 CR0 BLEN blenb BLP0 BLPB0 VDDP VSS kompa_wrdrv_param
XP1 CR1 BLEN blenb BLP1 BLPB1 VDDP VSS kompa_wrdrv_param
XP2 CR2 BLEN blenb BLP2 BLPB2 VDDP VSS kompa_wrdrv_param
XP3 CR3 BLEN blenb BLP3 BLPB3 VDDP VSS kompa_wrdrv_param
.ends kompa_wrdrv

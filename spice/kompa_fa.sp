* kompa_fa mirror full adder

.subckt kompa_fa A B CI S CO VDDP VSS

* form the inverted carry
* CI sits next to the output, because the carries reach each adder of the popcount tree last.
XN1 cob A n1 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XN2 n1 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XN3 cob CI n2 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XN4 n2 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XN5 n2 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XP1 cob A p1 VDDP sg13_lv_pmos w=0.84u l=0.13u ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
XP2 p1 B VDDP VDDP sg13_lv_pmos w=0.84u l=0.13u ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
XP3 cob CI p2 VDDP sg13_lv_pmos w=0.84u l=0.13u ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
XP4 p2 A VDDP VDDP sg13_lv_pmos w=0.84u l=0.13u ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
XP5 p2 B VDDP VDDP sg13_lv_pmos w=0.84u l=0.13u ad=0.2436p as=0.2436p pd=2.26u ps=2.26u

* form the inverted sum from it
XN6 sb A n3 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ three in series
XN7 n3 B n4 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XN8 n4 CI VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XN9 sb cob n5 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XN10 n5 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XN11 n5 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XN12 n5 CI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XP6 sb CI p3 VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u  $ three in series
XP7 p3 B p4 VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XP8 p4 A VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XP9 sb cob p5 VDDP sg13_lv_pmos w=0.84u l=0.13u ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
XP10 p5 A VDDP VDDP sg13_lv_pmos w=0.84u l=0.13u ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
XP11 p5 B VDDP VDDP sg13_lv_pmos w=0.84u l=0.13u ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
XP12 p5 CI VDDP VDDP sg13_lv_pmos w=0.84u l=0.13u ad=0.2436p as=0.2436p pd=2.26u ps=2.26u

* drive S and CO
XN13 S sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ two adder inputs, 4 fF
XP13 S sb VDDP VDDP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XN14 CO cob VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XP14 CO cob VDDP VDDP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends kompa_fa

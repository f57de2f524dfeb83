* kompa_decoder row decoder

* predecode of A1:A0 for the word line and the write-supply select, active low
.subckt kompa_decoder_low WLEN WSEN S1 S0 PLWB PLSB VDDP VSS
* WLEN at the top of the stack: it arrives last
XNW1 PLWB WLEN nw1 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u  $ 4 WL drivers, 15 fF
XNW2 nw1 S1 nw2 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XNW3 nw2 S0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XPW1 PLWB WLEN VDDP VDDP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XPW2 PLWB S1 VDDP VDDP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XPW3 PLWB S0 VDDP VDDP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XNS1 PLSB WSEN ns1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XNS2 ns1 S1 ns2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XNS3 ns2 S0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XPS1 PLSB WSEN VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XPS2 PLSB S1 VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XPS3 PLSB S0 VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends kompa_decoder_low

* predecode of A3:A2, active low
.subckt kompa_decoder_high S3 S2 PHB VDDP VSS
XN1 PHB S3 n1 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u  $ 4 WL and 4 WSD gates
XN2 n1 S2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XP1 PHB S3 VDDP VDDP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XP2 PHB S2 VDDP VDDP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends kompa_decoder_high

* one word: WL and WSD as NOR of the two predecodes
.subckt kompa_decoder_word PLWB PLSB PHB WL WSD VDDP VSS
* PHB settles before WLEN, so it sits next to VDDP
XNL1 WL PLWB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XNL2 WL PHB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XPL1 wp PHB VDDP VDDP sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ 40 fF of WL
XPL2 WL PLWB wp VDDP sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
XNS1 WSD PLSB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ one header gate
XNS2 WSD PHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XPS1 sp PHB VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XPS2 WSD PLSB sp VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
.ends kompa_decoder_word

.subckt kompa_decoder A0 A1 A2 A3 WLEN WSEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 WSD0 WSD1 WSD2 WSD3 WSD4 WSD5 WSD6 WSD7 WSD8 WSD9 WSD10 WSD11 WSD12 WSD13 WSD14 WSD15 VDDP VSS

* address complements
XNA0 ab0 A0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XPA0 ab0 A0 VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XNA1 ab1 A1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XPA1 ab1 A1 VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XNA2 ab2 A2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XPA2 ab2 A2 VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XNA3 ab3 A3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XPA3 ab3 A3 VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u

* predecode
XL0 WLEN WSEN ab1 ab0 plwb0 plsb0 VDDP VSS kompa_decoder_low
XL1 WLEN WSEN ab1 A0 plwb1 plsb1 VDDP VSS kompa_decoder_low
XL2 WLEN WSEN A1 ab0 plwb2 plsb2 VDDP VSS kompa_decoder_low
XL3 WLEN WSEN A1 A0 plwb3 plsb3 VDDP VSS kompa_decoder_low
XH0 ab3 ab2 phb0 VDDP VSS kompa_decoder_high
XH1 ab3 A2 phb1 VDDP VSS kompa_decoder_high
XH2 A3 ab2 phb2 VDDP VSS kompa_decoder_high
XH3 A3 A2 phb3 VDDP VSS kompa_decoder_high

* word gates
XW0 plwb0 plsb0 phb0 WL0 WSD0 VDDP VSS kompa_decoder_word
XW1 plwb1 plsb1 phb0 WL1 WSD1 VDDP VSS kompa_decoder_word
XW2 plwb2 plsb2 phb0 WL2 WSD2 VDDP VSS kompa_decoder_word
XW3 plwb3 plsb3 phb0 WL3 WSD3 VDDP VSS kompa_decoder_word
XW4 plwb0 plsb0 phb1 WL4 WSD4 VDDP VSS kompa_decoder_word
XW5 plwb1 plsb1 phb1 WL5 WSD5 VDDP VSS kompa_decoder_word
XW6 plwb2 plsb2 phb1 WL6 WSD6 VDDP VSS kompa_decoder_word
XW7 plwb3 plsb3 phb1 WL7 WSD7 VDDP VSS kompa_decoder_word
XW8 plwb0 plsb0 phb2 WL8 WSD8 VDDP VSS kompa_decoder_word
XW9 plwb1 plsb1 phb2 WL9 WSD9 VDDP VSS kompa_decoder_word
XW10 plwb2 plsb2 phb2 WL10 WSD10 VDDP VSS kompa_decoder_word
XW11 plwb3 plsb3 phb2 WL11 WSD11 VDDP VSS kompa_decoder_word
XW12 plwb0 plsb0 phb3 WL12 WSD12 VDDP VSS kompa_decoder_word
XW13 plwb1 plsb1 phb3 WL13 WSD13 VDDP VSS kompa_decoder_word
XW14 plwb2 plsb2 phb3 WL14 WSD14 VDDP VSS kompa_decoder_word
XW15 plwb3 plsb3 phb3 WL15 WSD15 VDDP VSS kompa_decoder_word
.ends kompa_decoder

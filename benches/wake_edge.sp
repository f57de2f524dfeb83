KOMPA-MATCH wake edge bench
.param race_search=1
.csparam search=0
.include kompa_race.sp

* command at the first edge
VWE WE 0 {vdd}
VSE SE 0 0

* data 0x596 to write, count 6
VD0 D0 0 0
VD1 D1 0 {vdd}
VD2 D2 0 {vdd}
VD3 D3 0 0
VD4 D4 0 {vdd}
VD5 D5 0 0
VD6 D6 0 0
VD7 D7 0 {vdd}
VD8 D8 0 {vdd}
VD9 D9 0 0
VD10 D10 0 {vdd}
VD11 D11 0 0
VC0 C0 0 0
VC1 C1 0 {vdd}
VC2 C2 0 {vdd}
VC3 C3 0 0

.include wake_edge_sweep.sp
.end

KOMPA-MATCH wake edge search bench
.param race_search=1
.csparam search=1
.include kompa_race.sp

* command at the first edge
VWE WE 0 0
VSE SE 0 {vdd}

* key 0xA69, code 1001, as word 6 holds
* C is driven with the stored code, in place of the popcount of the key.
VD0 D0 0 {vdd}
VD1 D1 0 0
VD2 D2 0 0
VD3 D3 0 {vdd}
VD4 D4 0 0
VD5 D5 0 {vdd}
VD6 D6 0 {vdd}
VD7 D7 0 0
VD8 D8 0 0
VD9 D9 0 {vdd}
VD10 D10 0 0
VD11 D11 0 {vdd}
VC0 C0 0 {vdd}
VC1 C1 0 0
VC2 C2 0 0
VC3 C3 0 {vdd}

.include wake_edge_sweep.sp
.end

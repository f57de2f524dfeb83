* kompa_core block bench: the array with ideal drivers, one write and four searches, then sleep
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 27
.include ../../spice/kompa_cell7.sp
.include ../../spice/kompa_cell7r.sp
.include ../../spice/kompa_cell10.sp
.include ../../spice/kompa_cell10r.sp
.include ../../spice/kompa_sense.sp
.include ../../spice/kompa_sense_r.sp
.include ../../spice/kompa_core.sp
.include ../../tests/cases/core_contents.sp

.func bit(word, index) = floor((word + 0.5)/pow(2, index)) - 2*floor((word + 0.5)/pow(2, index + 1))

* column drivers, ideal, following the frame's words
.subckt column BL K DATA KEY BLDEN KEN AWAKE params: index=0
BBL BL 0 V = vdd*v(AWAKE)*(1 - v(BLDEN)*(1 - bit(v(DATA), index)))
BK K 0 V = vdd*v(AWAKE)*(1 - v(KEN)*(1 - bit(v(KEY), index)))
.ends column

.subckt parameter BLP BLPB PSL PSLB CODE COUNT BLEN PSEN AWAKE params: index=0
BBLP BLP 0 V = vdd*v(AWAKE)*v(BLEN)*bit(v(CODE), index)
BBLPB BLPB 0 V = vdd*v(AWAKE)*v(BLEN)*(1 - bit(v(CODE), index))
BPSL PSL 0 V = vdd*v(AWAKE)*v(PSEN)*bit(v(COUNT), index)
BPSLB PSLB 0 V = vdd*v(AWAKE)*v(PSEN)*(1 - bit(v(COUNT), index))
.ends parameter

* the array supply node is VDDA: a node token named like the .param vdd is cut off in long instance lines
XC BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BLP0 BLP1 BLP2 BLP3 BLPB0 BLPB1 BLPB2 BLPB3
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 PSL0 PSL1 PSL2 PSL3 PSLB0 PSLB1 PSLB2 PSLB3
+ WLI WLI WLI WLI WLI WL5 WLI WLI WLI WLI WLI WLI WLI WLI WLI WLI
+ WSI WSI WSI WSI WSI WS5 WSI WSI WSI WSI WSI WSI WSI WSI WSI WSI
+ WGI WGI WGI WGI WGI WG5 WGI WGI WGI WGI WGI WGI WGI WGI WGI WGI
+ PREB FEN SAE REF SLP HITN0 HITN1 HITN2 HITN3 HITN4 HITN5 HITN6 HITN7 HITN8 HITN9 HITN10 HITN11
+ HITN12 HITN13 HITN14 HITN15 MISSN0 MISSN1 MISSN2 MISSN3 MISSN4 MISSN5 MISSN6 MISSN7 MISSN8 MISSN9
+ MISSN10 MISSN11 MISSN12 MISSN13 MISSN14 MISSN15 RPML RDML VDDA VDDP 0 kompa_core

X0 BL0 K0 DATA KEY BLDEN KEN AWAKE column index=0
X1 BL1 K1 DATA KEY BLDEN KEN AWAKE column index=1
X2 BL2 K2 DATA KEY BLDEN KEN AWAKE column index=2
X3 BL3 K3 DATA KEY BLDEN KEN AWAKE column index=3
X4 BL4 K4 DATA KEY BLDEN KEN AWAKE column index=4
X5 BL5 K5 DATA KEY BLDEN KEN AWAKE column index=5
X6 BL6 K6 DATA KEY BLDEN KEN AWAKE column index=6
X7 BL7 K7 DATA KEY BLDEN KEN AWAKE column index=7
X8 BL8 K8 DATA KEY BLDEN KEN AWAKE column index=8
X9 BL9 K9 DATA KEY BLDEN KEN AWAKE column index=9
X10 BL10 K10 DATA KEY BLDEN KEN AWAKE column index=10
X11 BL11 K11 DATA KEY BLDEN KEN AWAKE column index=11
XP0 BLP0 BLPB0 PSL0 PSLB0 CODE COUNT BLEN PSEN AWAKE parameter index=0
XP1 BLP1 BLPB1 PSL1 PSLB1 CODE COUNT BLEN PSEN AWAKE parameter index=1
XP2 BLP2 BLPB2 PSL2 PSLB2 CODE COUNT BLEN PSEN AWAKE parameter index=2
XP3 BLP3 BLPB3 PSL3 PSLB3 CODE COUNT BLEN PSEN AWAKE parameter index=3

* supplies, asleep from 95 ns
VVDD VDDA 0 {vdd}
VVDDP VDDP 0 PWL(0 {vdd} 95.2n {vdd} 95.3n 0)
VREF REF 0 PWL(0 {vdd/2} 95.2n {vdd/2} 95.3n 0)
VSLP SLP 0 PWL(0 0 95n 0 95.1n {vdd})
VAWAKE AWAKE 0 PWL(0 1 95n 1 95.1n 0)

* write 0x3C0 (code 0100) into row 5: WS down and WG up, WL 0.5 ns later, zeros from 6 ns
VWLI WLI 0 0
VWSI WSI 0 {vdd}
VWGI WGI 0 0
VWL5 WL5 0 PWL(0 0 2.6n 0 2.7n {vdd} 8n {vdd} 8.1n 0)
VWS5 WS5 0 PWL(0 {vdd} 2.1n {vdd} 2.2n 0 5.6n 0 5.7n {vdd})
VWG5 WG5 0 PWL(0 0 2.1n 0 2.2n {vdd} 5.6n {vdd} 5.7n 0)
VBLEN BLEN 0 PWL(0 0 2n 0 2.1n 1 8.5n 1 8.6n 0)
VBLDEN BLDEN 0 PWL(0 0 6n 0 6.1n 1 8.5n 1 8.6n 0)
VDATA DATA 0 960
VCODE CODE 0 4

* searches at 12, 32, 52 and 72 ns: keys 0x00F, 0x3C0, 0x002, 0x000, each set while KEN is low
VKEY KEY 0 PWL(0 15 27n 15 27.1n 960 47n 960 47.1n 2 67n 2 67.1n 0)
VCOUNT COUNT 0 PWL(0 4 47n 4 47.1n 1 67n 1 67.1n 0)
VKEN KEN 0 PULSE(0 1 12n 0.1n 0.1n 9.9n 20n 4)
VPREB PREB 0 PULSE(0 {vdd} 12.5n 0.1n 0.1n 9.4n 20n 4)
VPSEN PSEN 0 PULSE(0 1 12.7n 0.1n 0.1n 9.2n 20n 4)
VSRCH SRCH 0 PULSE(0 1 12.6n 0.1n 0.1n 9.3n 20n 4)

* ideal FEN and SAE: about 60 ps after RPML < 0.3 vdd and RDML < REF - 0.25 V
BFENR FENR 0 V = v(SRCH) / (1 + exp((v(RPML) - 0.3*vdd) / 0.01))
RFEN FENR FENC 1k
CFEN FENC 0 50f
BFEN FEN 0 V = vdd / (1 + exp((0.5 - v(FENC)) / 0.02))
BSAER SAER 0 V = v(SRCH) / (1 + exp((v(RDML) - v(REF) + 0.25) / 0.01))
RSAE SAER SAEC 1k
CSAE SAEC 0 50f
BSAE SAE 0 V = vdd / (1 + exp((0.5 - v(SAEC)) / 0.02))

.options method=gear reltol=1e-3
.control
set num_threads=1
save v(VDDA) v(SAE) i(VVDD) i(VWSI) i(VWS5)
foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(HITN$w) v(MISSN$w)
end
* Keep the node tails in variables, because ngspice reads a dot after $i as part of the name.
set q = .q
foreach i 0 1 2 3 4 5 6 7 8 9 10 11
  save v(xc.xr5.xb$i$q)
end
foreach j 0 1 2 3
  save v(xc.xr5.xp$j$q)
end
tran 50p 101n
meas tran vdd find v(VDDA) at=1n
echo vdd = $&vdd
let half = vdd/2
let bad = 0

* check row 5 after the write
let write_errors = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11
  let stored = -10
  meas tran stored find v(xc.xr5.xb$i$q) at=11n
  if stored lt -1 or (stored gt half) ne bit(960, $i)
    let write_errors = write_errors + 1
    echo write error: data bit $i, q = $&stored
  end
end
foreach j 0 1 2 3
  let stored = -10
  meas tran stored find v(xc.xr5.xp$j$q) at=11n
  if stored lt -1 or (stored gt half) ne bit(4, $j)
    let write_errors = write_errors + 1
    echo write error: code bit $j, q = $&stored
  end
end
echo write_errors = $&write_errors

* check every flag of every search at 9.5 ns into it; hits are 3 and 11, 5, 7, 0
compose hits values 2056 32 128 1
let flag_errors = 0
let fired = 0
let n = 0
while n lt 4
  let ts = 12n + n*20n
  let tout = ts + 9.5n
  let tsae = -1
  meas tran tsae when v(SAE)=$&half rise=1 td=$&ts
  if tsae gt ts and tsae lt tout
    let fired = fired + 1
  end
  let mask = hits[n]
  foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let hitn = -10
    let missn = -10
    meas tran hitn find v(HITN$w) at=$&tout
    meas tran missn find v(MISSN$w) at=$&tout
    let hit = bit(mask, $w)
    if hitn lt -1 or missn lt -1 or (hitn lt half) ne hit or (missn lt half) ne (1 - hit)
      let flag_errors = flag_errors + 1
      echo flag error: search $&n, word $w
    end
  end
  let n = n + 1
end
echo search_flag_errors = $&flag_errors
echo sae_fired = $&fired

* report the array's sleep leakage from VDD and the WS drivers, last 2 ns
meas tran ivdd avg i(VVDD) from=99n to=101n
meas tran iwsi avg i(VWSI) from=99n to=101n
meas tran iws5 avg i(VWS5) from=99n to=101n
let leak_ua = -(ivdd + iwsi + iws5)*1e6
echo array_leak_ua = $&leak_ua

if write_errors gt 0 or flag_errors gt 0 or fired lt 4
  echo BLOCK FAIL
else
  echo BLOCK PASS
end
.endc
.end

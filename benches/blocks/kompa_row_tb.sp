* kompa_row block bench: one word row and the replica row, written and searched
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 27
.include ../../spice/kompa_cell7.sp
.include ../../spice/kompa_cell7r.sp
.include ../../spice/kompa_cell10.sp
.include ../../spice/kompa_cell10r.sp
.include ../../spice/kompa_sense.sp
.include ../../spice/kompa_sense_r.sp

.func bit(word, index) = floor((word + 0.5)/pow(2, index)) - 2*floor((word + 0.5)/pow(2, index + 1))

* data column: word cell, replica cell, ideal BL and K drivers
.subckt column NT NB RNT RNB WL WS WG DATA KEY BLDEN KEN AWAKE VDD params: index=0
XB BL WL WS WG K NT NB VDD 0 kompa_cell7
XR BL 0 VDD 0 K RNT RNB VDD 0 kompa_cell7r
BBL BL 0 V = vdd*v(AWAKE)*(1 - v(BLDEN)*(1 - bit(v(DATA), index)))
BK K 0 V = vdd*v(AWAKE)*(1 - v(KEN)*(1 - bit(v(KEY), index)))
.ends column

* parameter column: word cell, replica cell, ideal BLP/BLPB and PSL/PSLB drivers
.subckt parameter PML RPML WL G CODE COUNT BLEN PSEN AWAKE VDD params: index=0
XP BLP BLPB WL PSL PSLB PML VDD 0 kompa_cell10
XR BLP BLPB 0 PSL PSLB RPML G VDD 0 kompa_cell10r
BBLP BLP 0 V = vdd*v(AWAKE)*v(BLEN)*bit(v(CODE), index)
BBLPB BLPB 0 V = vdd*v(AWAKE)*v(BLEN)*(1 - bit(v(CODE), index))
BPSL PSL 0 V = vdd*v(AWAKE)*v(PSEN)*bit(v(COUNT), index)
BPSLB PSLB 0 V = vdd*v(AWAKE)*v(PSEN)*(1 - bit(v(COUNT), index))
.ends parameter

* word row and replica row, chain from DML down to FOOT
X0 N1 FOOT RN1 RFOOT WL WS WG DATA KEY BLDEN KEN AWAKE VDD column index=0
X1 N2 N1 RN2 RN1 WL WS WG DATA KEY BLDEN KEN AWAKE VDD column index=1
X2 N3 N2 RN3 RN2 WL WS WG DATA KEY BLDEN KEN AWAKE VDD column index=2
X3 N4 N3 RN4 RN3 WL WS WG DATA KEY BLDEN KEN AWAKE VDD column index=3
X4 N5 N4 RN5 RN4 WL WS WG DATA KEY BLDEN KEN AWAKE VDD column index=4
X5 N6 N5 RN6 RN5 WL WS WG DATA KEY BLDEN KEN AWAKE VDD column index=5
X6 N7 N6 RN7 RN6 WL WS WG DATA KEY BLDEN KEN AWAKE VDD column index=6
X7 N8 N7 RN8 RN7 WL WS WG DATA KEY BLDEN KEN AWAKE VDD column index=7
X8 N9 N8 RN9 RN8 WL WS WG DATA KEY BLDEN KEN AWAKE VDD column index=8
X9 N10 N9 RN10 RN9 WL WS WG DATA KEY BLDEN KEN AWAKE VDD column index=9
X10 N11 N10 RN11 RN10 WL WS WG DATA KEY BLDEN KEN AWAKE VDD column index=10
X11 DML N11 RDML RN11 WL WS WG DATA KEY BLDEN KEN AWAKE VDD column index=11
XP0 PML RPML WL 0 CODE COUNT BLEN PSEN AWAKE VDD parameter index=0
XP1 PML RPML WL 0 CODE COUNT BLEN PSEN AWAKE VDD parameter index=1
XP2 PML RPML WL 0 CODE COUNT BLEN PSEN AWAKE VDD parameter index=2
XP3 PML RPML WL VDD CODE COUNT BLEN PSEN AWAKE VDD parameter index=3
XS DML FOOT PML PREB FEN SAE REF SLP HITN MISSN VDDP 0 kompa_sense
XRS RDML RFOOT RPML PREB FEN SAE REF SLP RHITN RMISSN VDDP 0 kompa_sense_r

* wire loads
CDML DML 0 12f
CFOOT FOOT 0 3f
CPML PML 0 3f
CRDML RDML 0 12f
CRFOOT RFOOT 0 3f
CRPML RPML 0 3f
CWL WL 0 13f
CWS WS 0 13f
CWG WG 0 13f

* supplies, sleep from 162 ns
VVDD VDD 0 {vdd}
VVDDP VDDP 0 PWL(0 {vdd} 162.2n {vdd} 162.3n 0)
VREF REF 0 {vdd/2}
VSLP SLP 0 PWL(0 0 162n 0 162.1n {vdd})
VAWAKE AWAKE 0 PWL(0 1 162n 1 162.1n 0)

* one 18 ns frame a word: write from 0.5 ns with D = 0.7 ns, then search from 8 ns
VWG WG 0 PULSE(0 {vdd} 0.5n 0.1n 0.1n 2.0n 18n 9)
VWS WS 0 PULSE({vdd} 0 0.5n 0.1n 0.1n 2.0n 18n 9)
VWL WL 0 PULSE(0 {vdd} 1.2n 0.1n 0.1n 4.1n 18n 9)
VBLDEN BLDEN 0 PULSE(0 1 3.3n 0.1n 0.1n 2.6n 18n 9)
VBLEN BLEN 0 PULSE(0 1 0.5n 0.1n 0.1n 5.4n 18n 9)
VKEN KEN 0 PULSE(0 1 8n 0.1n 0.1n 9.7n 18n 9)
VPREB PREB 0 PULSE(0 {vdd} 8.5n 0.1n 0.1n 9.2n 18n 9)
VPSEN PSEN 0 PULSE(0 1 8.7n 0.1n 0.1n 9.0n 18n 9)
VSRCH SRCH 0 PULSE(0 1 8.6n 0.1n 0.1n 8.8n 18n 9)

* words of the frames, as listed in .control
* Searches: match, match, count mismatch, match, two same-count mismatches, empty word, the break next to
* the foot (0x001 under 0x002), match.
VDATA DATA 0 PWL(0 0 18n 0 18.1n 4095 36n 4095 36.1n 0 54n 0 54.1n 1365 72n 1365 72.1n 2730 90n 2730 90.1n 1365 108n 1365 108.1n 0 126n 0 126.1n 1 144n 1 144.1n 4095)
VCODE CODE 0 PWL(0 0 18n 0 18.1n 12 36n 12 36.1n 0 54n 0 54.1n 6 108n 6 108.1n 15 126n 15 126.1n 1 144n 1 144.1n 12)
VKEY KEY 0 PWL(0 0 18n 0 18.1n 4095 36n 4095 36.1n 1 54n 1 54.1n 1365 90n 1365 90.1n 2730 108n 2730 108.1n 0 126n 0 126.1n 2 144n 2 144.1n 4095)
VCOUNT COUNT 0 PWL(0 0 18n 0 18.1n 12 36n 12 36.1n 1 54n 1 54.1n 6 108n 6 108.1n 0 126n 0 126.1n 1 144n 1 144.1n 12)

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
compose data values 0 4095 0 1365 2730 1365 0 1 4095
compose code values 0 12 0 6 6 6 15 1 12
compose hit values 1 1 0 1 0 0 0 0 1
save WS WL BLDEN SAE DML HITN MISSN i(VVDD) i(VWS) v(VDD)

* Keep the node tails in variables, because ngspice reads a dot after $i as part of the name.
set q = .xb.q
set qb = .xb.qb
set pq = .xp.q
foreach i 0 1 2 3 4 5 6 7 8 9 10 11
  save x$i$q x$i$qb
end
foreach j 0 1 2 3
  save xp$j$pq
end
tran 50p 172n

meas tran vdd find v(VDD) at=1n
echo vdd = $&vdd
let bad = 0
let half = vdd/2

* check stored bits after each write
let write_errors = 0
let frame = 0
while frame lt 9
  let tq = frame*18n + 7.5n
  let word = data[frame]
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11
    let stored = -10
    meas tran stored find v(x$i$q) at=$&tq
    let expect = floor(word/2^$i) - 2*floor(word/2^($i + 1))
    if stored lt -1 or (stored gt half) ne expect
      let write_errors = write_errors + 1
      echo write error: word $&frame, data bit $i, q = $&stored
    end
  end
  let word = code[frame]
  foreach j 0 1 2 3
    let stored = -10
    meas tran stored find v(xp$j$pq) at=$&tq
    let expect = floor(word/2^$j) - 2*floor(word/2^($j + 1))
    if stored lt -1 or (stored gt half) ne expect
      let write_errors = write_errors + 1
      echo write error: word $&frame, code bit $j, q = $&stored
    end
  end
  let frame = frame + 1
end
echo write_errors = $&write_errors

* measure set and zero times, worst bit
let set_time = 0
let zero_time = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11
  let t = -1
  meas tran t trig v(WS) val=$&half fall=1 td=18n targ v(x$i$qb) val=$&half fall=1 td=18n
  if t lt 0
    let bad = bad + 1
  end
  let set_time = max(set_time, t)
  let t = -1
  meas tran t trig v(BLDEN) val=0.5 rise=1 td=36n targ v(x$i$q) val=$&half fall=1 td=36n
  if t lt 0
    let bad = bad + 1
  end
  let zero_time = max(zero_time, t)
end
let set_time_ps = set_time*1e12
let zero_time_ps = zero_time*1e12
echo set_time_ps = $&set_time_ps
echo zero_time_ps = $&zero_time_ps

* check each search at 17.3 ns, and DML when SAE fires
let search_errors = 0
let frame = 0
while frame lt 9
  let ts = frame*18n + 8n
  let tout = frame*18n + 17.3n
  let hitn_out = -10
  let missn_out = -10
  let tsae = -1
  let dml_sae = -10
  meas tran hitn_out find v(HITN) at=$&tout
  meas tran missn_out find v(MISSN) at=$&tout
  meas tran tsae when v(SAE)=$&half rise=1 td=$&ts
  if tsae gt ts and tsae lt tout
    meas tran dml_sae find v(DML) at=$&tsae
  end
  let found = (hitn_out gt -1) and (missn_out gt -1) and (dml_sae gt -1)
  let flag = (hitn_out lt half) and (missn_out gt half)
  let expected = hit[frame]
  if expected
    let ok = found and flag and (dml_sae lt half - 0.2)
  else
    let ok = found and (hitn_out gt half) and (missn_out lt half) and (dml_sae gt vdd - 0.15)
  end
  if not ok
    let search_errors = search_errors + 1
  end
  echo search $&frame hit = $&flag expected = $&expected dml_at_sae = $&dml_sae
  let frame = frame + 1
end
echo search_errors = $&search_errors

* measure cell leakage in sleep, 32 cells from VDD and WS
let supply = i(VVDD) + i(VWS)
let leak = 1
meas tran leak avg supply from=170n to=172n
let cell_leak_na = -leak/32*1e9
echo cell_leak_na = $&cell_leak_na

if bad gt 0 or write_errors gt 0 or search_errors gt 0 or leak gt 0
  echo BLOCK FAIL
else
  echo BLOCK PASS
end
.endc
.end

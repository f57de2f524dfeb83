* kompa_encoder_tb match flags and priority encoder, 24 slots of 5 ns

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/kompa_encoder.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-3

VDDP vddp 0 {vdd}

* sense outputs of word w, a low pulse on HITN or on MISSN as bit w of the slot's pattern says
.subckt word PAT ACT HWIN MWIN RHIT HITN MISSN w=0
* Give each power of two its own parameter. ngspice pastes a braced expression into a B source as
* text, so v(PAT) / {2**w} would take the power of the quotient.
.param place={2**w} above={2**(w+1)}
BB bit 0 V = floor(v(PAT) / {place}) - 2 * floor(v(PAT) / {above})
BH HITN 0 V = {vdd} * (1 - v(RHIT) - v(ACT) * v(HWIN) * v(bit))
BM MISSN 0 V = {vdd} * (1 - v(ACT) * v(MWIN) * (1 - v(bit)))
.ends word

* search windows, misses from 0.5 ns and hits from 0.9 ns into every slot up to 1.5 ns
* Hits come 0.4 ns after misses, as in the macro, where a hit's DML is still falling when SAE fires.
VMW mwin 0 PULSE(0 1 0.5n 50p 50p 0.95n 5n)
VHW hwin 0 PULSE(0 1 0.9n 50p 50p 0.55n 5n)

* search in every slot but 0 (reset), 9 (hold) and 10 (reset while every HITN pulses)
VACT act 0 PWL(0 0 4.9n 0 5n 1 44.9n 1 45n 0 54.9n 0 55n 1)
VRHIT rhit 0 PULSE(0 1 50.5n 50p 50p 0.95n 1u)
VRSTB rstb 0 PWL(0 0 1.5n 0 1.55n {vdd} 50.3n {vdd} 50.35n 0 51.8n 0 51.85n {vdd})

* hit pattern of each search slot, from slot 1:
* 0001 8000 0000 0100 0110 FFFF 8001 4000, then from slot 11: 0080 0006 0C00 9B9B D1A6 C55A 566B 4243
* CF0C 0010 0800 0800 0000 (slots 14 to 22 were drawn at random with seed 20240611)
VPAT pat 0 PWL(0 0 4.9n 0 5n 1 9.9n 1 10n 32768 14.9n 32768 15n 0 19.9n 0 20n 256 24.9n 256 25n 272
+ 29.9n 272 30n 65535 34.9n 65535 35n 32769 39.9n 32769 40n 16384 44.9n 16384 45n 0 54.9n 0 55n 128
+ 59.9n 128 60n 6 64.9n 6 65n 3072 69.9n 3072 70n 39835 74.9n 39835 75n 53670 79.9n 53670 80n 50522
+ 84.9n 50522 85n 22123 89.9n 22123 90n 16963 94.9n 16963 95n 53004 99.9n 53004 100n 16 104.9n 16
+ 105n 2048 114.9n 2048 115n 0)

XW0 pat act hwin mwin rhit hitn0 missn0 word w=0
XW1 pat act hwin mwin rhit hitn1 missn1 word w=1
XW2 pat act hwin mwin rhit hitn2 missn2 word w=2
XW3 pat act hwin mwin rhit hitn3 missn3 word w=3
XW4 pat act hwin mwin rhit hitn4 missn4 word w=4
XW5 pat act hwin mwin rhit hitn5 missn5 word w=5
XW6 pat act hwin mwin rhit hitn6 missn6 word w=6
XW7 pat act hwin mwin rhit hitn7 missn7 word w=7
XW8 pat act hwin mwin rhit hitn8 missn8 word w=8
XW9 pat act hwin mwin rhit hitn9 missn9 word w=9
XW10 pat act hwin mwin rhit hitn10 missn10 word w=10
XW11 pat act hwin mwin rhit hitn11 missn11 word w=11
XW12 pat act hwin mwin rhit hitn12 missn12 word w=12
XW13 pat act hwin mwin rhit hitn13 missn13 word w=13
XW14 pat act hwin mwin rhit hitn14 missn14 word w=14
XW15 pat act hwin mwin rhit hitn15 missn15 word w=15

XDUT hitn0 hitn1 hitn2 hitn3 hitn4 hitn5 hitn6 hitn7 hitn8 hitn9 hitn10 hitn11 hitn12 hitn13 hitn14 hitn15
+ missn0 missn1 missn2 missn3 missn4 missn5 missn6 missn7 missn8 missn9 missn10 missn11 missn12 missn13
+ missn14 missn15 rstb h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 hany ha0 ha1 ha2 ha3 vddp 0
+ kompa_encoder

* output gating in the header and wire
CH0 h0 0 10f
CH1 h1 0 10f
CH2 h2 0 10f
CH3 h3 0 10f
CH4 h4 0 10f
CH5 h5 0 10f
CH6 h6 0 10f
CH7 h7 0 10f
CH8 h8 0 10f
CH9 h9 0 10f
CH10 h10 0 10f
CH11 h11 0 10f
CH12 h12 0 10f
CH13 h13 0 10f
CH14 h14 0 10f
CH15 h15 0 10f
CA0 ha0 0 10f
CA1 ha1 0 10f
CA2 ha2 0 10f
CA3 ha3 0 10f
CANY hany 0 10f

.control
set num_threads=1
set outs = ( h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 ha0 ha1 ha2 ha3 hany )
save vddp pat act rstb $outs
tran 10p 120n 0 40p
let vh = v(vddp)[0]
echo vdd = $&vh
let vlo = 0.1 * vh
let vhi = 0.9 * vh
let errors = 0
let missing = 0
let levels = 0
let edges = 0
let spans = 0
let worst = vector(4) * 0

let state = 0
let want = vector(21) * 0
let prev = vector(21) * 0
let c = 0
while c < 24
  let t0 = c * 5n
  let te = t0 + 0.5n
  let th = t0 + 0.9n
  let tc = t0 + 4.9n

  * read the slot's inputs and update the flags
  let tin = t0 + 1n
  let pv = -1
  let av = -1
  let rv = -1
  meas tran pv find v(pat) at=$&tin
  meas tran av find v(act) at=$&tin
  meas tran rv find v(rstb) at=$&tin
  if (pv < -0.5) | (av < -0.5) | (rv < -0.5)
    let errors = errors + 1
    echo input not read in slot $&c
  end
  let search = 0
  let before = state
  if rv < 0.5 * vh
    let state = 0
  else
    if av > 0.5
      let search = 1
      let state = floor(pv + 0.5)
    end
  end

  * expect H = flags, HA = lowest flagged word (0 for none), HANY = any flag
  let rest = state
  let low = -1
  let n = 0
  while n < 16
    let b = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let want[n] = b
    if (b = 1) & (low < 0)
      let low = n
    end
    let n = n + 1
  end
  let rest = low + (low lt 0)
  let n = 16
  while n < 20
    let want[n] = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let n = n + 1
  end
  let want[20] = state ne 0

  * read every output at the slot's end, and time every output that switched
  * Groups: 0 HITN to H, 1 MISSN to H, 2 to HA, 3 to HANY. HA and a falling HANY count from the misses.
  let n = 0
  foreach out $outs
    let lvl = -1
    meas tran lvl find v($out) at=$&tc
    let levels = levels + 1
    if (lvl < -0.5) | ((want[n] = 1) & (lvl < vhi)) | ((want[n] = 0) & (lvl > vlo))
      let errors = errors + 1
      echo level error: $out at $&tc reads $&lvl
    end
    if (search = 1) & (want[n] ne prev[n])
      let g = 3
      let ts = te
      if n < 20
        let g = 2
      end
      if n < 16
        let g = 1 - want[n]
      end
      if ((g = 0) | (g = 3)) & (want[n] = 1)
        let ts = th
      end
      let tw = ts + 4n
      let thr = vlo + want[n] * (vhi - vlo)
      let tx = -1
      meas tran tx when v($out)=$&thr cross=LAST from=$&ts to=$&tw
      let edges = edges + 1
      if tx < 0
        let missing = missing + 1
        echo no settle: $out after $&ts
      else
        let d = tx - ts - 25p
        if d > worst[g]
          let worst[g] = d
        end
      end
    end
    let n = n + 1
  end

  * hold every flag low while RSTB is low, even against hits
  if rv < 0.5 * vh
    let tr = t0 + 1.45n
    let n = 0
    while n < 16
      let lvl = -1
      meas tran lvl find v(h$&n) at=$&tr
      let levels = levels + 1
      if (lvl < -0.5) | (lvl > vlo)
        let errors = errors + 1
        echo level error: h$&n at $&tr reads $&lvl in reset
      end
      let n = n + 1
    end
  end

  * keep HANY above 90% between two searches that both hit
  if (search = 1) & (state ne 0) & (before ne 0)
    let t1 = t0 + 0.3n
    let lvl = -1
    meas tran lvl min v(hany) from=$&t1 to=$&tc
    let spans = spans + 1
    if lvl < vhi
      let errors = errors + 1
      echo dip: hany falls to $&lvl in slot $&c
    end
  end

  let prev = want
  let c = c + 1
end

* report against the limits, 1 ns to H and 1.5 ns to HA and HANY
let t_set_ps = worst[0] * 1e12
let t_clear_ps = worst[1] * 1e12
let t_ha_ps = worst[2] * 1e12
let t_any_ps = worst[3] * 1e12
echo encoder.t_hitn_h_ps = $&t_set_ps
echo encoder.t_missn_h_ps = $&t_clear_ps
echo encoder.t_hitn_ha_ps = $&t_ha_ps
echo encoder.t_hitn_hany_ps = $&t_any_ps
echo encoder.level_checks = $&levels
echo encoder.level_errors = $&errors
echo encoder.timed_edges = $&edges
echo encoder.missing_edges = $&missing
echo encoder.hany_spans = $&spans
let ok = (errors = 0) & (missing = 0) & (levels = 536) & (edges = 145) & (spans = 16)
let ok = ok & (worst[0] lt 1n) & (worst[1] lt 1n) & (worst[2] lt 1.5n) & (worst[3] lt 1.5n)
if ok
  echo BLOCK PASS
else
  echo BLOCK FAIL
end
.endc
.end

* kompa_decoder_tb row decoder, every address

.lib cornerMOSlv.lib mos_tt
.include ../../spice/kompa_decoder.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-3

VDDP VDDP 0 {vdd}

* address counts up, one word every 4 ns, and changes while WLEN and WSEN are low
VA0 A0 0 pulse(0 {vdd} 3.95n 50p 50p 3.95n 8n)
VA1 A1 0 pulse(0 {vdd} 7.95n 50p 50p 7.95n 16n)
VA2 A2 0 pulse(0 {vdd} 15.95n 50p 50p 15.95n 32n)
VA3 A3 0 pulse(0 {vdd} 31.95n 50p 50p 31.95n 64n)
VWLEN WLEN 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 4n)
VWSEN WSEN 0 pulse(0 {vdd} 1.5n 50p 50p 0.95n 4n)

XDUT A0 A1 A2 A3 WLEN WSEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WSD0 WSD1 WSD2 WSD3 WSD4 WSD5 WSD6 WSD7 WSD8 WSD9 WSD10 WSD11 WSD12 WSD13 WSD14 WSD15 VDDP 0 kompa_decoder

* 16 access gates and wire on each WL, one header gate on each WSD
CWL0 WL0 0 40f
CWL1 WL1 0 40f
CWL2 WL2 0 40f
CWL3 WL3 0 40f
CWL4 WL4 0 40f
CWL5 WL5 0 40f
CWL6 WL6 0 40f
CWL7 WL7 0 40f
CWL8 WL8 0 40f
CWL9 WL9 0 40f
CWL10 WL10 0 40f
CWL11 WL11 0 40f
CWL12 WL12 0 40f
CWL13 WL13 0 40f
CWL14 WL14 0 40f
CWL15 WL15 0 40f
CWSD0 WSD0 0 5f
CWSD1 WSD1 0 5f
CWSD2 WSD2 0 5f
CWSD3 WSD3 0 5f
CWSD4 WSD4 0 5f
CWSD5 WSD5 0 5f
CWSD6 WSD6 0 5f
CWSD7 WSD7 0 5f
CWSD8 WSD8 0 5f
CWSD9 WSD9 0 5f
CWSD10 WSD10 0 5f
CWSD11 WSD11 0 5f
CWSD12 WSD12 0 5f
CWSD13 WSD13 0 5f
CWSD14 WSD14 0 5f
CWSD15 WSD15 0 5f

.control
set num_threads=1
tran 10p 64n 0 40p
let vh = v(VDDP)[0]
echo vdd = $&vh
let errors = 0
let missing = 0
let t_wl_worst = 0
let t_wsd_worst = 0

* read every line at four points of every slot: only the addressed line may be high
let slot = 0
while slot < 16
  let t0 = slot * 4n
  let tq = vector(4)
  let tq[0] = t0 + 0.45n
  let tq[1] = t0 + 1.4n
  let tq[2] = t0 + 2.4n
  let tq[3] = t0 + 3.9n
  let k = 0
  while k < 4
    let tk = tq[k]
    let w = 0
    while w < 16
      let wl_on = (w = slot) & (k > 0) & (k < 3)
      let wsd_on = (w = slot) & (k = 2)
      let lvl = -10
      meas tran lvl find v(WL$&w) at=$&tk
      if (lvl < -1) | (wl_on & (lvl < 0.9 * vh)) | (not wl_on & (lvl > 0.1 * vh))
        let errors = errors + 1
        echo level error: WL$&w at $&tk reads $&lvl
      end
      let lvl = -10
      meas tran lvl find v(WSD$&w) at=$&tk
      if (lvl < -1) | (wsd_on & (lvl < 0.9 * vh)) | (not wsd_on & (lvl > 0.1 * vh))
        let errors = errors + 1
        echo level error: WSD$&w at $&tk reads $&lvl
      end
      let w = w + 1
    end
    let k = k + 1
  end

  * enable to line, rising edges
  let n = slot + 1
  let t_wl = -1
  let t_wsd = -1
  meas tran t_wl trig v(WLEN) val=$&vh/2 rise=$&n targ v(WL$&slot) val=0.9*$&vh rise=1
  meas tran t_wsd trig v(WSEN) val=$&vh/2 rise=$&n targ v(WSD$&slot) val=0.9*$&vh rise=1
  if (t_wl < 0) | (t_wsd < 0)
    let missing = missing + 1
  end
  if t_wl > t_wl_worst
    let t_wl_worst = t_wl
  end
  if t_wsd > t_wsd_worst
    let t_wsd_worst = t_wsd
  end
  let slot = slot + 1
end

let t_wl_ps = t_wl_worst * 1e12
let t_wsd_ps = t_wsd_worst * 1e12
echo decoder.level_errors = $&errors
echo decoder.missing_edges = $&missing
echo decoder.t_wlen_wl_up_ps = $&t_wl_ps
echo decoder.t_wsen_wsd_up_ps = $&t_wsd_ps
if (errors = 0) & (missing = 0) & (t_wl_worst < 1n) & (t_wsd_worst < 1n)
  echo BLOCK PASS
else
  echo BLOCK FAIL
end
.endc
.end

* kompa_header block bench
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/kompa_header.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-3 noinit

* supply (VDDA, because a node named like the parameter vdd is lost on this long instance line)
VVDD VDDA 0 {vdd}
VLK vlk 0 {vdd}

* SLEEP, or held high when sel is set
VSP sp 0 pwl(0 0 10n 0 10.1n {vdd} 58n {vdd} 58.1n 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0
+ 140n 0 140.1n {vdd} 140.6n {vdd} 140.7n 0 155n 0 155.1n {vdd} 156n {vdd} 156.1n 0
+ 170n 0 170.1n {vdd} 171.4n {vdd} 171.5n 0 185n 0 185.1n {vdd} 186.8n {vdd} 186.9n 0)
VSEL sel 0 dc 0
BSLEEP SLEEP 0 V = v(sel) > 0.5 ? v(VDDA) : v(sp)

* BUSY: a command in flight at SLEEP's rise, then mid-rail and high while asleep, or held
VBP bp 0 pwl(0 0 9n 0 9.1n {vdd} 15n {vdd} 15.1n 0 32n 0 32.1n {vdd/2} 40n {vdd/2} 40.1n {vdd} 48n {vdd} 48.1n 0)
VBH bh 0 dc 0
BBUSY BUSY 0 V = v(sel) > 0.5 ? v(bh) : v(bp)

* inputs from VDDP, left near mid-rail while the clamps hold
Bfloat fl 0 V = 0.45*v(SLP)
VWSD WSD0 0 pwl(0 0 3n 0 3.1n {vdd} 7n {vdd} 7.1n 0 24n 0 24.1n {vdd} 30n {vdd} 30.1n 0)
VH H0 0 pwl(0 0 3n 0 3.1n {vdd} 7n {vdd} 7.1n 0 90n 0 90.1n {vdd/2} 120n {vdd/2} 120.1n 0)

* periphery on VDDP: 5 pF and 3 mA, a switch that empties it, a source that can hold it
VAM vddpin VDDP 0
CP VDDP 0 5p
RP VDDP 0 {vdd/3m}
VCTL ctl 0 pwl(0 0 20n 0 20.1n 1 55n 1 55.1n 0)
SEMPTY VDDP 0 ctl 0 empty
.model empty sw vt=0.5 vh=0.1 ron=10 roff=1e12
VHOLD hold 0 dc 0
RHOLD hold VDDP 1e12

* lines, 20 fF each and an idle driver of 100 kohm to VDDP; BL also leaks from VDD
CWL wl 0 320f
RWL wl VDDP 6.25k
CK k 0 240f
RK k VDDP 8.33k
CPS ps 0 160f
RPS ps VDDP 12.5k
CBL bl 0 240f
RBL bl VDDP 8.33k
RBLLK bl vlk 100k
CBP bp 0 160f
RBP bp VDDP 12.5k

* row 0 write lines: 25 fF of cell PMOS, 13 fF of wire and 12 cell NMOS on WG; rows 1 to 15 together
CWS0 WS0 0 25f
CWG0 WG0 0 13f
XQ q VDDA WG0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u m=12
CQ q 0 18f
CWS ws 0 375f
CWG wg 0 465f
CSLP SLP 0 150f
CRSTB RSTB 0 60f
CSB SLEEPB 0 5f
CHIT0 HIT0 0 10f
CHIT hit 0 200f

XDUT SLEEP BUSY vddpin SLP RSTB SLEEPB wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ k k k k k k k k k k k k ps ps ps ps ps ps ps ps bl bl bl bl bl bl bl bl bl bl bl bl bp bp bp bp bp bp bp bp
+ WSD0 fl fl fl fl fl fl fl fl fl fl fl fl fl fl fl WS0 ws ws ws ws ws ws ws ws ws ws ws ws ws ws ws
+ WG0 wg wg wg wg wg wg wg wg wg wg wg wg wg wg wg H0 fl fl fl fl fl fl fl fl fl fl fl fl fl fl fl fl fl fl fl fl
+ HIT0 hit hit hit hit hit hit hit hit hit hit hit hit hit hit hit hit hit hit hit hit VDDA 0 kompa_header

.control
set num_threads=1
let nbad = 0

save SLEEP BUSY VDDP SLP RSTB SLEEPB WSD0 WS0 WG0 H0 HIT0 hit wl k ps bl bp xdut.hg vddpin VDDA i(VVDD) i(VAM) bbusy#branch
tran 50p 200n
let vdd = v(VDDA)[0]
echo "vdd = $&vdd"
let half = vdd/2
let hi = 0.9*vdd
let lo = 0.1*vdd
let top = 0.95*vdd

* sentinels, so that a failed measure cannot pass
foreach m t_ws_fall t_wg_rise t_ws_rise t_wg_fall t_hit_rise t_hit_fall v_awake rstb_hold t_busy_entry rstb_max_asleep slp_min_asleep ws_min_asleep wg_max_asleep i_busy_mid i_busy_high t_vddp95 t_slp_wake t_rstb_wake vddp_at_slp t_sleepb t_entry t_slp_entry hg_min lines_max hit_max
  let $m = -1e30
end

* (e) write supply awake, 3 ns
meas tran t_ws_fall trig v(WSD0) val=$&half rise=1 targ v(WS0) val=0.1 fall=1
meas tran t_wg_rise trig v(WS0) val=$&half fall=1 targ v(WG0) val=$&hi rise=1
meas tran t_ws_rise trig v(WSD0) val=$&half fall=1 targ v(WS0) val=$&hi rise=1
meas tran t_wg_fall trig v(WS0) val=$&half rise=1 targ v(WG0) val=$&lo fall=1
meas tran t_hit_rise trig v(H0) val=$&half rise=1 targ v(HIT0) val=$&half rise=1
meas tran t_hit_fall trig v(H0) val=$&half fall=1 targ v(HIT0) val=$&half fall=1
meas tran v_awake avg v(VDDP) from=4n to=9n

* (b) SLEEP at 10 ns with BUSY high until 15 ns
meas tran rstb_hold min v(RSTB) from=10n to=15n
meas tran t_busy_entry trig v(BUSY) val=$&half fall=1 targ v(RSTB) val=$&half fall=1

* (c, e) asleep with BUSY at VDD/2 and VDD and WSD0 high
meas tran rstb_max_asleep max v(RSTB) from=20n to=58n
meas tran slp_min_asleep min v(SLP) from=20n to=58n
meas tran ws_min_asleep min v(WS0) from=20n to=58n
meas tran wg_max_asleep max v(WG0) from=20n to=58n
meas tran i_busy_mid avg bbusy#branch from=34n to=40n
meas tran i_busy_high avg bbusy#branch from=42n to=48n

* (d) wake at 58 ns from VDDP emptied
meas tran t_vddp95 trig v(SLEEP) val=$&half fall=1 targ v(VDDP) val=$&top rise=1
meas tran t_slp_wake trig v(SLEEP) val=$&half fall=1 targ v(SLP) val=$&half fall=1
meas tran t_rstb_wake trig v(SLEEP) val=$&half fall=1 targ v(RSTB) val=$&half rise=1
meas tran vddp_at_slp find v(VDDP) when v(SLP)=$&half fall=1

* (a) SLEEP at 75 ns with BUSY low
meas tran t_sleepb trig v(SLEEP) val=$&half rise=2 targ v(SLEEPB) val=$&half fall=2
meas tran t_entry trig v(SLEEP) val=$&half rise=2 targ v(RSTB) val=$&half fall=2
meas tran t_slp_entry trig v(SLEEP) val=$&half rise=2 targ v(SLP) val=$&half rise=2
meas tran hg_min min v(xdut.hg) from=95n to=125n
meas tran lines_max max v(bl) from=95n to=125n
meas tran hit_max max v(HIT0) from=95n to=125n

foreach m t_ws_fall t_wg_rise t_ws_rise t_wg_fall t_hit_rise t_hit_fall v_awake rstb_hold t_busy_entry rstb_max_asleep slp_min_asleep ws_min_asleep wg_max_asleep i_busy_mid i_busy_high t_vddp95 t_slp_wake t_rstb_wake vddp_at_slp t_sleepb t_entry t_slp_entry hg_min lines_max hit_max
  let value = $m
  if value = -1e30
    echo "$m failed"
    let nbad = nbad + 1
  end
end

* report
print t_ws_fall t_wg_rise t_ws_rise t_wg_fall t_hit_rise t_hit_fall rstb_hold t_busy_entry rstb_max_asleep
print ws_min_asleep wg_max_asleep i_busy_mid i_busy_high t_vddp95 t_slp_wake t_rstb_wake vddp_at_slp
print t_sleepb t_entry t_slp_entry hg_min lines_max hit_max
let drop_3ma = vdd - v_awake
let t_rstb_after_slp = t_rstb_wake - t_slp_wake
print drop_3ma t_rstb_after_slp

* limits
let f_ws_fall = t_ws_fall gt 0.5e-9
let f_wg_rise = t_wg_rise gt 0.3e-9
let f_ws_rise = t_ws_rise gt 1e-9
let f_hit = (t_hit_rise gt 0.4e-9) or (t_hit_fall gt 0.4e-9)
let f_drop = drop_3ma gt 0.03
let f_busy_hold = rstb_hold lt hi
let f_busy_entry = t_busy_entry gt 2e-9
let f_asleep = (rstb_max_asleep gt 0.05) or (slp_min_asleep lt hi)
let f_ws_asleep = (ws_min_asleep lt top) or (wg_max_asleep gt 0.05)
let f_busy_current = (abs(i_busy_mid) gt 2e-9) or (abs(i_busy_high) gt 2e-9)
let f_vddp95 = t_vddp95 gt 8e-9
let f_vddp_at_slp = vddp_at_slp lt 0.85*vdd
let f_release = (t_rstb_after_slp lt 0.5e-9) or (t_rstb_after_slp gt 3e-9)
let f_sleepb = t_sleepb gt 0.2e-9
let f_entry = (t_entry lt 1e-9) or (t_entry gt 3e-9) or (t_slp_entry lt t_entry)
let f_sleep_state = (hg_min lt top) or (lines_max gt 0.05) or (hit_max gt 0.05)
foreach f f_ws_fall f_wg_rise f_ws_rise f_hit f_drop f_busy_hold f_busy_entry f_asleep f_ws_asleep f_busy_current f_vddp95 f_vddp_at_slp f_release f_sleepb f_entry f_sleep_state
  let value = $f
  if value
    echo "$f: FAIL"
    let nbad = nbad + 1
  end
end

* (g) SLEEP pulses of 0.5, 0.9, 1.3 and 1.7 ns: RSTB stays high or sleeps and wakes whole
foreach start 140 155 170 185
  let t0 = $start*1e-9
  let t1 = t0 + 13e-9
  let t2 = t0 + 14.9e-9
  let rstb_min = -1e30
  let rstb_end = -1e30
  let vddp_end = -1e30
  meas tran rstb_min min v(RSTB) from=$&t0 to=$&t1
  meas tran rstb_end find v(RSTB) at=$&t2
  meas tran vddp_end find v(VDDP) at=$&t2
  echo "pulse_$start rstb_min = $&rstb_min"
  let whole = (rstb_min gt hi) or ((rstb_min lt lo) and (rstb_end gt hi) and (vddp_end gt top))
  if (rstb_end eq -1e30) or (vddp_end eq -1e30) or not whole
    echo "pulse_$start: FAIL"
    let nbad = nbad + 1
  end
end
set fails = "$&nbad"

* (f) settled sleep current from the operating point, VDDP and BUSY held
* Take it in the first ns, clear of the stimulus edges and of the 1/t charging of stacked nodes that
* the run above still shows many ns after sleep entry.
set supply = "$&vdd"
alter vsel dc = 1
alter rhold = 1
foreach busy 0 50 100
  foreach level 0 200 300 400 600
    if ($busy = 0) or ($level = 0)
      let volts = $level/1000
      let busy_volts = $busy*$supply/100
      alter vhold dc = $&volts
      alter vbh dc = $&busy_volts
      tran 20p 2.5n
      let i_vdd = -1e30
      let i_vddp = -1e30
      meas tran i_vdd avg i(VVDD) from=0.5n to=2.5n
      meas tran i_vddp avg i(VAM) from=0.5n to=2.5n
      let i_on = -i_vdd - i_vddp
      if ($busy = 0) and ($level = 0)
        set i_on_zero = "$&i_on"
      end
      let i_extra = i_on - $i_on_zero
      let i_total = -i_vdd
      echo "vddp_$level busy_$busy i_sleep = $&i_total i_extra = $&i_extra"
      if (i_vdd eq -1e30) or (i_vddp eq -1e30) or (i_extra gt 5e-9) or (i_total gt 0.55e-6)
        echo "vddp_$level busy_$busy: FAIL"
        let failed = $fails + 1
        set fails = "$&failed"
      end
    end
  end
end

echo "checks_failed = $fails"
if $fails = 0
  echo "BLOCK PASS"
else
  echo "BLOCK FAIL"
end
.endc
.end

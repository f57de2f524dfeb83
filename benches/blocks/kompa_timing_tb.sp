* kompa_timing block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../spice/kompa_timing.sp
.param vdd=1.2
.temp 27

* supply and reset
* Ramp the supply from 0 V, because at ss_cold the operating point at full supply did not converge.
VDD VDDP 0 pwl(0 0 0.5n {vdd})
VR RSTB 0 pwl(0 0 4n 0 4.1n {vdd} 92.5n {vdd} 92.6n 0)
VSLP SLP 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 92.5n 0 92.6n {vdd})

* clock: a search at 10 ns, a search held high from 30 ns, a write held high from 60 ns, a write cut by reset at 90 ns
VCLK CLK 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0
+ 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd})
VS SRCH 0 pwl(0 0 10.15n 0 10.25n {vdd} 60.15n {vdd} 60.25n 0)
VW WRT 0 pwl(0 0 60.15n 0 60.25n {vdd} 92.5n {vdd} 92.6n 0)

XDUT CLK SRCH WRT RSTB RPML RDML PREB KEN PSEN FEN SAE WLEN WSEN BLEN BLDEN REF BUSY READY VDDP 0 kompa_timing

* stand-in replica lines, clamped in reset
XPP RPML PREB VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNP RPML PSEN 0 0 sg13_lv_nmos w=0.3u l=0.5u
XCP RPML SLP 0 0 sg13_lv_nmos w=0.3u l=0.13u
CP RPML 0 30f
XPD RDML PREB VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XND RDML FEN 0 0 sg13_lv_nmos w=0.3u l=2u
XCD RDML SLP 0 0 sg13_lv_nmos w=0.3u l=0.13u
CD RDML 0 30f

* REF wire and the 17 latch inputs
CREF REF 0 45f

* Use Gear at reltol 1e-4 because at reltol 1e-3 the run stopped with 'timestep too small' at CLK's fall at 80 ns.
.options method=gear reltol=1e-4
.control
set num_threads=1
save CLK RSTB VDDP PREB KEN PSEN FEN SAE WLEN WSEN BLDEN REF BUSY READY xdut.krep
tran 20p 98n

* take the supply this run used
meas tran vdd avg v(VDDP) from=1n to=3.9n
let half = vdd/2
let lo = 0.1*vdd
let hi = 0.9*vdd
set half = "$&half"

* preset every figure, so that a failed measure is seen
set figures = ( preb_reset ready_reset t_ready ready_low t_krep t_pre t_psen t_fen t_sae t_fen_off t_sae_off t_ken_off t_pre_on ref_at_sae ref_at_sae2 t_busy_fall busy_cycle1 t_busy_fall2 busy_hold_search t_wsen t_wlen t_wsen_off t_blden t_wlen_off t_busy_fall3 busy_hold_write ken_write wlen_at_reset t_wlen_reset )
foreach name $figures
  let $name = -1e9
end

* count edges from 3 ns, after the supply ramp has settled
* reset and READY
meas tran preb_reset min v(PREB) from=1n to=3.9n
meas tran ready_reset max v(READY) from=1n to=3.9n
meas tran t_ready trig v(RSTB) val=$half rise=1 td=3n targ v(READY) val=$half rise=1 td=3n
meas tran ready_low min v(READY) from=8n to=92.4n

* search order after CLK rising at 10 ns
meas tran t_krep trig v(CLK) val=$half rise=1 td=3n targ v(xdut.krep) val=$half fall=1 td=3n
meas tran t_pre trig v(CLK) val=$half rise=1 td=3n targ v(PREB) val=$half rise=1 td=3n
meas tran t_psen trig v(CLK) val=$half rise=1 td=3n targ v(PSEN) val=$half rise=1 td=3n
meas tran t_fen trig v(CLK) val=$half rise=1 td=3n targ v(FEN) val=$half rise=1 td=3n
meas tran t_sae trig v(CLK) val=$half rise=1 td=3n targ v(SAE) val=$half rise=1 td=3n
meas tran t_fen_off trig v(CLK) val=$half fall=1 td=3n targ v(FEN) val=$half fall=1 td=3n
meas tran t_sae_off trig v(CLK) val=$half fall=1 td=3n targ v(SAE) val=$half fall=1 td=3n
meas tran t_ken_off trig v(CLK) val=$half fall=1 td=3n targ v(KEN) val=$half fall=1 td=3n
meas tran t_pre_on trig v(CLK) val=$half fall=1 td=3n targ v(PREB) val=$half fall=2 td=3n
meas tran ref_at_sae find v(REF) when v(SAE)=half rise=1 td=3n
meas tran ref_at_sae2 find v(REF) when v(SAE)=half rise=2 td=3n

* BUSY after a search, with CLK low at 20 ns and held high from 30 ns
meas tran t_busy_fall trig v(SAE) val=$half rise=1 td=3n targ v(BUSY) val=$half fall=1 td=3n
meas tran busy_cycle1 max v(BUSY) from=19n to=29n
meas tran t_busy_fall2 trig v(SAE) val=$half rise=2 td=3n targ v(BUSY) val=$half fall=2 td=3n
meas tran busy_hold_search max v(BUSY) from=37n to=59n

* write held high from 60 ns
meas tran t_wsen trig v(CLK) val=$half rise=3 td=3n targ v(WSEN) val=$half rise=1 td=3n
meas tran t_wlen trig v(CLK) val=$half rise=3 td=3n targ v(WLEN) val=$half rise=1 td=3n
meas tran t_wsen_off trig v(CLK) val=$half rise=3 td=3n targ v(WSEN) val=$half fall=1 td=3n
meas tran t_blden trig v(CLK) val=$half rise=3 td=3n targ v(BLDEN) val=$half rise=1 td=3n
meas tran t_wlen_off trig v(CLK) val=$half rise=3 td=3n targ v(WLEN) val=$half fall=1 td=3n
meas tran t_busy_fall3 trig v(WLEN) val=$half fall=1 td=3n targ v(BUSY) val=$half fall=3 td=3n
meas tran busy_hold_write max v(BUSY) from=70n to=89n
meas tran ken_write max v(KEN) from=59n to=92n

* reset inside a write
meas tran wlen_at_reset find v(WLEN) at=92.4n
meas tran t_wlen_reset trig v(RSTB) val=$half fall=1 td=3n targ v(WLEN) val=$half fall=2 td=3n

let failed = 0
foreach name $figures
  if $name = -1e9
    echo "measure failed: $name"
    let failed = failed + 1
  end
end
let ref_ratio = ref_at_sae/vdd
let ref_ratio2 = ref_at_sae2/vdd
print vdd $figures ref_ratio ref_ratio2

let ok = (failed = 0) and (preb_reset gt hi) and (ready_reset lt lo) and (t_ready lt 4n) and (ready_low gt hi)
let ok = ok and (t_krep lt t_pre) and (t_pre lt t_psen) and (t_psen lt t_fen) and (t_fen lt t_sae)
let ok = ok and (t_fen_off lt t_sae_off) and (t_sae_off lt t_ken_off) and (t_pre_on lt t_ken_off + 0.3n)
let ok = ok and (abs(ref_ratio - 0.5) lt 0.02) and (abs(ref_ratio2 - 0.5) lt 0.02)
let ok = ok and (t_busy_fall gt 0) and (busy_cycle1 lt lo) and (t_busy_fall2 gt 0) and (busy_hold_search lt lo)
let ok = ok and (t_wsen lt t_wlen) and (t_wlen lt t_wsen_off) and (t_wsen_off lt t_blden) and (t_blden lt t_wlen_off)
let ok = ok and (t_busy_fall3 gt 0) and (busy_hold_write lt lo) and (ken_write lt lo)
let ok = ok and (wlen_at_reset gt hi) and (t_wlen_reset lt 0.3n)
if ok
  echo "BLOCK PASS"
else
  echo "BLOCK FAIL"
end
.endc
.end

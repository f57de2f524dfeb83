* kompa_timing block bench: two searches and a write at 50 MHz, with stand-in replica match lines
* (a PMOS precharge from PREB and a weak NMOS discharge from PSEN or FEN, each into 30 fF).
* Prints the phase times after CLK rising and checks their order.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../spice/kompa_timing.sp
.param vdd=1.2
.temp 27
VDD VDDP 0 {vdd}
VCLK CLK 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
* cycle 1 (edge 10 ns): search; cycle 2 (30 ns): write; cycle 3 (50 ns): search
VS SRCH 0 pwl(0 0 10.15n 0 10.25n {vdd} 30.15n {vdd} 30.25n 0 50.15n 0 50.25n {vdd})
VW WRT 0 pwl(0 0 30.15n 0 30.25n {vdd} 50.15n {vdd} 50.25n 0)
VR RSTB 0 pwl(0 0 2n 0 2.1n {vdd})
XDUT CLK SRCH WRT RSTB RPML RDML PREB KEN PSEN FEN SAE WLEN WSEN BLEN BLDEN REF VDDP 0 kompa_timing
* stand-in replica parameter line: one stack of two minimum NMOS
XPP RPML PREB VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNP RPML PSEN 0 0 sg13_lv_nmos w=0.3u l=0.5u
CP RPML 0 30f
* stand-in replica chain: a long NMOS stands for 12 links and the foot
XPD RDML PREB VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XND RDML FEN 0 0 sg13_lv_nmos w=0.3u l=2u
CD RDML 0 30f
* the sense latches' REF inputs
CREF REF 0 45f
.options method=gear reltol=1e-3
.control
set num_threads=1
save CLK PREB KEN PSEN FEN SAE WLEN WSEN BLEN BLDEN REF RPML RDML
tran 20p 70n
meas tran t_pre   trig v(CLK) val=0.6 rise=1 targ v(PREB) val=0.6 rise=1
meas tran t_psen  trig v(CLK) val=0.6 rise=1 targ v(PSEN) val=0.6 rise=1
meas tran t_fen   trig v(CLK) val=0.6 rise=1 targ v(FEN) val=0.6 rise=1
meas tran t_sae   trig v(CLK) val=0.6 rise=1 targ v(SAE) val=0.6 rise=1
meas tran t_saeoff trig v(CLK) val=0.6 fall=1 targ v(SAE) val=0.6 fall=1
meas tran t_preon trig v(CLK) val=0.6 fall=1 targ v(PREB) val=0.6 fall=1
meas tran ref_at_sae find v(REF) when v(SAE)=0.6 rise=1
meas tran t_wl    trig v(CLK) val=0.6 rise=2 targ v(WLEN) val=0.6 rise=1
meas tran t_wlend trig v(CLK) val=0.6 rise=2 targ v(WLEN) val=0.6 fall=1
meas tran t_ws    trig v(CLK) val=0.6 rise=2 targ v(WSEN) val=0.6 rise=1
meas tran t_wsend trig v(CLK) val=0.6 rise=2 targ v(WSEN) val=0.6 fall=1
meas tran t_blden trig v(CLK) val=0.6 rise=2 targ v(BLDEN) val=0.6 rise=1
meas tran t_sae2  trig v(CLK) val=0.6 rise=3 targ v(SAE) val=0.6 rise=2
meas tran kenmax2 max v(KEN) from=30n to=50n
let ok = (t_pre lt t_psen) and (t_psen lt t_fen) and (t_fen lt t_sae) and (t_saeoff lt t_preon) and (t_ws lt t_wsend) and (t_wsend lt t_blden) and (t_blden lt t_wlend) and (kenmax2 lt 0.1) and (abs(ref_at_sae - 0.6) lt 0.06)
if ok
  echo "BLOCK PASS"
else
  echo "BLOCK FAIL"
end
.endc
.end

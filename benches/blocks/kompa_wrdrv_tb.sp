* kompa_wrdrv_tb: block bench of the write drivers
* Two write cycles (D = A5C then 5A3, CR = 0101 then 1010: every line switches both ways), with D and
* CR changing while BLEN=BLDEN=0. BLEN rises at 2/14 ns, BLDEN at 5/17 ns, both fall at 10/22 ns.
* Loads 20 fF on every BL, BLP, BLPB. Bit line 0 also carries a stand-in of one data cell's write
* path (not the cell file itself, which another helper owns): a 0.5u/0.13u access NMOS with its gate at
* VDDP into a node Q held up by a 0.15u/0.5u PMOS fully on (the cell's weak pull-up at the moment
* of the write, sizes as kompa_cell7 had them when this bench was written), and 1 fF. The bench prints
* Q's level while BL0 writes its 0 (write_q_mv: must be far below the cell's trip point, about VDD/2).
* Checks every line's level in each phase and prints the worst settle times (90% of the swing) of
* both edges. Bench limit at this corner: 1 ns each; write_q_mv below 200 mV. RSTB is tied to VDDP here
* (awake); the drivers' reset level (every BL low while RSTB is low) is not exercised by this bench.
* Corner: edit the .lib line, vdd and .temp (tt 1.2 V 27 C as written; ss_cold: mos_ss 1.08 V -40 C).
.lib cornerMOSlv.lib mos_tt
.include ../../spice/kompa_wrdrv.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-3

VDDP vddp 0 {vdd}
VSS vss 0 0
VD0 d0 0 PWL(0 {vdd*0} 12n {vdd*0} 12.05n {vdd*1})
VD1 d1 0 PWL(0 {vdd*0} 12n {vdd*0} 12.05n {vdd*1})
VD2 d2 0 PWL(0 {vdd*1} 12n {vdd*1} 12.05n {vdd*0})
VD3 d3 0 PWL(0 {vdd*1} 12n {vdd*1} 12.05n {vdd*0})
VD4 d4 0 PWL(0 {vdd*1} 12n {vdd*1} 12.05n {vdd*0})
VD5 d5 0 PWL(0 {vdd*0} 12n {vdd*0} 12.05n {vdd*1})
VD6 d6 0 PWL(0 {vdd*1} 12n {vdd*1} 12.05n {vdd*0})
VD7 d7 0 PWL(0 {vdd*0} 12n {vdd*0} 12.05n {vdd*1})
VD8 d8 0 PWL(0 {vdd*0} 12n {vdd*0} 12.05n {vdd*1})
VD9 d9 0 PWL(0 {vdd*1} 12n {vdd*1} 12.05n {vdd*0})
VD10 d10 0 PWL(0 {vdd*0} 12n {vdd*0} 12.05n {vdd*1})
VD11 d11 0 PWL(0 {vdd*1} 12n {vdd*1} 12.05n {vdd*0})
VCR0 cr0 0 PWL(0 {vdd*1} 12n {vdd*1} 12.05n {vdd*0})
VCR1 cr1 0 PWL(0 {vdd*0} 12n {vdd*0} 12.05n {vdd*1})
VCR2 cr2 0 PWL(0 {vdd*1} 12n {vdd*1} 12.05n {vdd*0})
VCR3 cr3 0 PWL(0 {vdd*0} 12n {vdd*0} 12.05n {vdd*1})
VBLEN blen 0 PWL(0 {vdd*0} 2n {vdd*0} 2.05n {vdd*1} 10n {vdd*1} 10.05n {vdd*0} 14n {vdd*0} 14.05n {vdd*1} 22n {vdd*1} 22.05n {vdd*0})
VBLDEN blden 0 PWL(0 {vdd*0} 5n {vdd*0} 5.05n {vdd*1} 10n {vdd*1} 10.05n {vdd*0} 17n {vdd*0} 17.05n {vdd*1} 22n {vdd*1} 22.05n {vdd*0})
XDUT d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 cr0 cr1 cr2 cr3 blen blden vddp bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 blp0 blp1 blp2 blp3 blpb0 blpb1 blpb2 blpb3 vddp vss kompa_wrdrv
CL_bl0 bl0 0 20f
CL_bl1 bl1 0 20f
CL_bl2 bl2 0 20f
CL_bl3 bl3 0 20f
CL_bl4 bl4 0 20f
CL_bl5 bl5 0 20f
CL_bl6 bl6 0 20f
CL_bl7 bl7 0 20f
CL_bl8 bl8 0 20f
CL_bl9 bl9 0 20f
CL_bl10 bl10 0 20f
CL_bl11 bl11 0 20f
CL_blp0 blp0 0 20f
CL_blp1 blp1 0 20f
CL_blp2 blp2 0 20f
CL_blp3 blp3 0 20f
CL_blpb0 blpb0 0 20f
CL_blpb1 blpb1 0 20f
CL_blpb2 blpb2 0 20f
CL_blpb3 blpb3 0 20f

* stand-in of one data cell's write path on BL0
XMA q vddp bl0 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMP q vss vddp vddp sg13_lv_pmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
CQ q 0 1f

.control
set num_threads=1
save vddp bl0 bl1 bl10 bl11 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 blp0 blp1 blp2 blp3 blpb0 blpb1 blpb2 blpb3 q
tran 10p 26n 0 40p
let vh = v(vddp)[0]
echo "vdd = $&vh"
let vlo = 0.1*vh
let vhi = 0.9*vh
let errors = 0
let missing = 0
let v = -1
meas tran v find v(bl0) at=1.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl0 at 1.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl1) at=1.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl1 at 1.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl2) at=1.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl2 at 1.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl3) at=1.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl3 at 1.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl4) at=1.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl4 at 1.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl5) at=1.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl5 at 1.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl6) at=1.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl6 at 1.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl7) at=1.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl7 at 1.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl8) at=1.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl8 at 1.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl9) at=1.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl9 at 1.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl10) at=1.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl10 at 1.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl11) at=1.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl11 at 1.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blp0) at=1.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp0 at 1.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb0) at=1.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb0 at 1.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp1) at=1.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp1 at 1.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb1) at=1.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb1 at 1.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp2) at=1.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp2 at 1.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb2) at=1.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb2 at 1.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp3) at=1.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp3 at 1.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb3) at=1.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb3 at 1.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl0) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl0 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl1) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl1 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl2) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl2 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl3) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl3 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl4) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl4 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl5) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl5 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl6) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl6 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl7) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl7 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl8) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl8 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl9) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl9 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl10) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl10 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl11) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl11 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blp0) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blp0 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blpb0) at=4.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb0 at 4.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp1) at=4.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp1 at 4.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb1) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blpb1 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blp2) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blp2 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blpb2) at=4.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb2 at 4.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp3) at=4.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp3 at 4.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb3) at=4.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blpb3 at 4.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl0) at=9.9n
if v > vlo
  let errors = errors + 1
  echo "level error: bl0 at 9.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl1) at=9.9n
if v > vlo
  let errors = errors + 1
  echo "level error: bl1 at 9.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl2) at=9.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl2 at 9.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl3) at=9.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl3 at 9.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl4) at=9.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl4 at 9.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl5) at=9.9n
if v > vlo
  let errors = errors + 1
  echo "level error: bl5 at 9.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl6) at=9.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl6 at 9.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl7) at=9.9n
if v > vlo
  let errors = errors + 1
  echo "level error: bl7 at 9.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl8) at=9.9n
if v > vlo
  let errors = errors + 1
  echo "level error: bl8 at 9.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl9) at=9.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl9 at 9.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl10) at=9.9n
if v > vlo
  let errors = errors + 1
  echo "level error: bl10 at 9.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl11) at=9.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl11 at 9.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blp0) at=9.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blp0 at 9.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blpb0) at=9.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb0 at 9.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp1) at=9.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp1 at 9.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb1) at=9.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blpb1 at 9.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blp2) at=9.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blp2 at 9.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blpb2) at=9.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb2 at 9.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp3) at=9.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp3 at 9.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb3) at=9.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blpb3 at 9.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl0) at=11.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl0 at 11.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl1) at=11.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl1 at 11.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl2) at=11.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl2 at 11.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl3) at=11.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl3 at 11.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl4) at=11.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl4 at 11.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl5) at=11.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl5 at 11.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl6) at=11.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl6 at 11.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl7) at=11.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl7 at 11.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl8) at=11.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl8 at 11.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl9) at=11.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl9 at 11.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl10) at=11.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl10 at 11.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl11) at=11.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl11 at 11.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blp0) at=11.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp0 at 11.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb0) at=11.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb0 at 11.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp1) at=11.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp1 at 11.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb1) at=11.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb1 at 11.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp2) at=11.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp2 at 11.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb2) at=11.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb2 at 11.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp3) at=11.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp3 at 11.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb3) at=11.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb3 at 11.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl0) at=13.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl0 at 13.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl1) at=13.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl1 at 13.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl2) at=13.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl2 at 13.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl3) at=13.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl3 at 13.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl4) at=13.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl4 at 13.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl5) at=13.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl5 at 13.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl6) at=13.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl6 at 13.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl7) at=13.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl7 at 13.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl8) at=13.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl8 at 13.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl9) at=13.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl9 at 13.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl10) at=13.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl10 at 13.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl11) at=13.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl11 at 13.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blp0) at=13.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp0 at 13.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb0) at=13.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb0 at 13.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp1) at=13.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp1 at 13.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb1) at=13.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb1 at 13.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp2) at=13.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp2 at 13.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb2) at=13.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb2 at 13.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp3) at=13.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp3 at 13.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb3) at=13.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb3 at 13.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl0) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl0 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl1) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl1 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl2) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl2 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl3) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl3 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl4) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl4 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl5) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl5 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl6) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl6 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl7) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl7 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl8) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl8 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl9) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl9 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl10) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl10 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl11) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl11 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blp0) at=16.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp0 at 16.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb0) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blpb0 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blp1) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blp1 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blpb1) at=16.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb1 at 16.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp2) at=16.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp2 at 16.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb2) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blpb2 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blp3) at=16.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blp3 at 16.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blpb3) at=16.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb3 at 16.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl0) at=21.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl0 at 21.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl1) at=21.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl1 at 21.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl2) at=21.9n
if v > vlo
  let errors = errors + 1
  echo "level error: bl2 at 21.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl3) at=21.9n
if v > vlo
  let errors = errors + 1
  echo "level error: bl3 at 21.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl4) at=21.9n
if v > vlo
  let errors = errors + 1
  echo "level error: bl4 at 21.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl5) at=21.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl5 at 21.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl6) at=21.9n
if v > vlo
  let errors = errors + 1
  echo "level error: bl6 at 21.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl7) at=21.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl7 at 21.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl8) at=21.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl8 at 21.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl9) at=21.9n
if v > vlo
  let errors = errors + 1
  echo "level error: bl9 at 21.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl10) at=21.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl10 at 21.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl11) at=21.9n
if v > vlo
  let errors = errors + 1
  echo "level error: bl11 at 21.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp0) at=21.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp0 at 21.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb0) at=21.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blpb0 at 21.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blp1) at=21.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blp1 at 21.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blpb1) at=21.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb1 at 21.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp2) at=21.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp2 at 21.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb2) at=21.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blpb2 at 21.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blp3) at=21.9n
if v < vhi
  let errors = errors + 1
  echo "level error: blp3 at 21.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blpb3) at=21.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb3 at 21.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(bl0) at=25.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl0 at 25.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl1) at=25.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl1 at 25.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl2) at=25.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl2 at 25.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl3) at=25.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl3 at 25.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl4) at=25.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl4 at 25.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl5) at=25.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl5 at 25.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl6) at=25.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl6 at 25.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl7) at=25.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl7 at 25.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl8) at=25.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl8 at 25.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl9) at=25.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl9 at 25.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl10) at=25.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl10 at 25.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(bl11) at=25.9n
if v < vhi
  let errors = errors + 1
  echo "level error: bl11 at 25.9n reads $&v, expected 1"
end
let v = -1
meas tran v find v(blp0) at=25.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp0 at 25.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb0) at=25.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb0 at 25.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp1) at=25.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp1 at 25.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb1) at=25.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb1 at 25.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp2) at=25.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp2 at 25.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb2) at=25.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb2 at 25.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blp3) at=25.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blp3 at 25.9n reads $&v, expected 0"
end
let v = -1
meas tran v find v(blpb3) at=25.9n
if v > vlo
  let errors = errors + 1
  echo "level error: blpb3 at 25.9n reads $&v, expected 0"
end
let v = -1
let ok = 1
* t_blden_bl_low: from the 50% point of the edge to each switching line at 90% of its swing; worst
let t_blden_bl_low = 0
let tc = -1
meas tran tc when v(bl0)=$&vlo cross=LAST from=5n to=9n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl0 after 5n"
else
  if tc - 5.025e-9 > t_blden_bl_low
    let t_blden_bl_low = tc - 5.025e-9
  end
end
let tc = -1
meas tran tc when v(bl1)=$&vlo cross=LAST from=5n to=9n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl1 after 5n"
else
  if tc - 5.025e-9 > t_blden_bl_low
    let t_blden_bl_low = tc - 5.025e-9
  end
end
let tc = -1
meas tran tc when v(bl5)=$&vlo cross=LAST from=5n to=9n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl5 after 5n"
else
  if tc - 5.025e-9 > t_blden_bl_low
    let t_blden_bl_low = tc - 5.025e-9
  end
end
let tc = -1
meas tran tc when v(bl7)=$&vlo cross=LAST from=5n to=9n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl7 after 5n"
else
  if tc - 5.025e-9 > t_blden_bl_low
    let t_blden_bl_low = tc - 5.025e-9
  end
end
let tc = -1
meas tran tc when v(bl8)=$&vlo cross=LAST from=5n to=9n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl8 after 5n"
else
  if tc - 5.025e-9 > t_blden_bl_low
    let t_blden_bl_low = tc - 5.025e-9
  end
end
let tc = -1
meas tran tc when v(bl10)=$&vlo cross=LAST from=5n to=9n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl10 after 5n"
else
  if tc - 5.025e-9 > t_blden_bl_low
    let t_blden_bl_low = tc - 5.025e-9
  end
end
let tc = -1
meas tran tc when v(bl2)=$&vlo cross=LAST from=17n to=21n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl2 after 17n"
else
  if tc - 17.025e-9 > t_blden_bl_low
    let t_blden_bl_low = tc - 17.025e-9
  end
end
let tc = -1
meas tran tc when v(bl3)=$&vlo cross=LAST from=17n to=21n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl3 after 17n"
else
  if tc - 17.025e-9 > t_blden_bl_low
    let t_blden_bl_low = tc - 17.025e-9
  end
end
let tc = -1
meas tran tc when v(bl4)=$&vlo cross=LAST from=17n to=21n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl4 after 17n"
else
  if tc - 17.025e-9 > t_blden_bl_low
    let t_blden_bl_low = tc - 17.025e-9
  end
end
let tc = -1
meas tran tc when v(bl6)=$&vlo cross=LAST from=17n to=21n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl6 after 17n"
else
  if tc - 17.025e-9 > t_blden_bl_low
    let t_blden_bl_low = tc - 17.025e-9
  end
end
let tc = -1
meas tran tc when v(bl9)=$&vlo cross=LAST from=17n to=21n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl9 after 17n"
else
  if tc - 17.025e-9 > t_blden_bl_low
    let t_blden_bl_low = tc - 17.025e-9
  end
end
let tc = -1
meas tran tc when v(bl11)=$&vlo cross=LAST from=17n to=21n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl11 after 17n"
else
  if tc - 17.025e-9 > t_blden_bl_low
    let t_blden_bl_low = tc - 17.025e-9
  end
end
let t_blden_bl_low_ps = t_blden_bl_low*1e12
echo "wrdrv.t_blden_bl_low_ps = $&t_blden_bl_low_ps"
if t_blden_bl_low > 1.0e-9
  let ok = 0
  echo "t_blden_bl_low over its bench limit of 1.0 ns"
end
* t_blden_bl_high: from the 50% point of the edge to each switching line at 90% of its swing; worst
let t_blden_bl_high = 0
let tc = -1
meas tran tc when v(bl0)=$&vhi cross=LAST from=10n to=14n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl0 after 10n"
else
  if tc - 10.025e-9 > t_blden_bl_high
    let t_blden_bl_high = tc - 10.025e-9
  end
end
let tc = -1
meas tran tc when v(bl1)=$&vhi cross=LAST from=10n to=14n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl1 after 10n"
else
  if tc - 10.025e-9 > t_blden_bl_high
    let t_blden_bl_high = tc - 10.025e-9
  end
end
let tc = -1
meas tran tc when v(bl5)=$&vhi cross=LAST from=10n to=14n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl5 after 10n"
else
  if tc - 10.025e-9 > t_blden_bl_high
    let t_blden_bl_high = tc - 10.025e-9
  end
end
let tc = -1
meas tran tc when v(bl7)=$&vhi cross=LAST from=10n to=14n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl7 after 10n"
else
  if tc - 10.025e-9 > t_blden_bl_high
    let t_blden_bl_high = tc - 10.025e-9
  end
end
let tc = -1
meas tran tc when v(bl8)=$&vhi cross=LAST from=10n to=14n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl8 after 10n"
else
  if tc - 10.025e-9 > t_blden_bl_high
    let t_blden_bl_high = tc - 10.025e-9
  end
end
let tc = -1
meas tran tc when v(bl10)=$&vhi cross=LAST from=10n to=14n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl10 after 10n"
else
  if tc - 10.025e-9 > t_blden_bl_high
    let t_blden_bl_high = tc - 10.025e-9
  end
end
let tc = -1
meas tran tc when v(bl2)=$&vhi cross=LAST from=22n to=26n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl2 after 22n"
else
  if tc - 22.025e-9 > t_blden_bl_high
    let t_blden_bl_high = tc - 22.025e-9
  end
end
let tc = -1
meas tran tc when v(bl3)=$&vhi cross=LAST from=22n to=26n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl3 after 22n"
else
  if tc - 22.025e-9 > t_blden_bl_high
    let t_blden_bl_high = tc - 22.025e-9
  end
end
let tc = -1
meas tran tc when v(bl4)=$&vhi cross=LAST from=22n to=26n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl4 after 22n"
else
  if tc - 22.025e-9 > t_blden_bl_high
    let t_blden_bl_high = tc - 22.025e-9
  end
end
let tc = -1
meas tran tc when v(bl6)=$&vhi cross=LAST from=22n to=26n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl6 after 22n"
else
  if tc - 22.025e-9 > t_blden_bl_high
    let t_blden_bl_high = tc - 22.025e-9
  end
end
let tc = -1
meas tran tc when v(bl9)=$&vhi cross=LAST from=22n to=26n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl9 after 22n"
else
  if tc - 22.025e-9 > t_blden_bl_high
    let t_blden_bl_high = tc - 22.025e-9
  end
end
let tc = -1
meas tran tc when v(bl11)=$&vhi cross=LAST from=22n to=26n
if tc < 0
  let missing = missing + 1
  echo "no settle: bl11 after 22n"
else
  if tc - 22.025e-9 > t_blden_bl_high
    let t_blden_bl_high = tc - 22.025e-9
  end
end
let t_blden_bl_high_ps = t_blden_bl_high*1e12
echo "wrdrv.t_blden_bl_high_ps = $&t_blden_bl_high_ps"
if t_blden_bl_high > 1.0e-9
  let ok = 0
  echo "t_blden_bl_high over its bench limit of 1.0 ns"
end
* t_blen_blp_on: from the 50% point of the edge to each switching line at 90% of its swing; worst
let t_blen_blp_on = 0
let tc = -1
meas tran tc when v(blp0)=$&vhi cross=LAST from=2n to=6n
if tc < 0
  let missing = missing + 1
  echo "no settle: blp0 after 2n"
else
  if tc - 2.025e-9 > t_blen_blp_on
    let t_blen_blp_on = tc - 2.025e-9
  end
end
let tc = -1
meas tran tc when v(blpb1)=$&vhi cross=LAST from=2n to=6n
if tc < 0
  let missing = missing + 1
  echo "no settle: blpb1 after 2n"
else
  if tc - 2.025e-9 > t_blen_blp_on
    let t_blen_blp_on = tc - 2.025e-9
  end
end
let tc = -1
meas tran tc when v(blp2)=$&vhi cross=LAST from=2n to=6n
if tc < 0
  let missing = missing + 1
  echo "no settle: blp2 after 2n"
else
  if tc - 2.025e-9 > t_blen_blp_on
    let t_blen_blp_on = tc - 2.025e-9
  end
end
let tc = -1
meas tran tc when v(blpb3)=$&vhi cross=LAST from=2n to=6n
if tc < 0
  let missing = missing + 1
  echo "no settle: blpb3 after 2n"
else
  if tc - 2.025e-9 > t_blen_blp_on
    let t_blen_blp_on = tc - 2.025e-9
  end
end
let tc = -1
meas tran tc when v(blpb0)=$&vhi cross=LAST from=14n to=18n
if tc < 0
  let missing = missing + 1
  echo "no settle: blpb0 after 14n"
else
  if tc - 14.025e-9 > t_blen_blp_on
    let t_blen_blp_on = tc - 14.025e-9
  end
end
let tc = -1
meas tran tc when v(blp1)=$&vhi cross=LAST from=14n to=18n
if tc < 0
  let missing = missing + 1
  echo "no settle: blp1 after 14n"
else
  if tc - 14.025e-9 > t_blen_blp_on
    let t_blen_blp_on = tc - 14.025e-9
  end
end
let tc = -1
meas tran tc when v(blpb2)=$&vhi cross=LAST from=14n to=18n
if tc < 0
  let missing = missing + 1
  echo "no settle: blpb2 after 14n"
else
  if tc - 14.025e-9 > t_blen_blp_on
    let t_blen_blp_on = tc - 14.025e-9
  end
end
let tc = -1
meas tran tc when v(blp3)=$&vhi cross=LAST from=14n to=18n
if tc < 0
  let missing = missing + 1
  echo "no settle: blp3 after 14n"
else
  if tc - 14.025e-9 > t_blen_blp_on
    let t_blen_blp_on = tc - 14.025e-9
  end
end
let t_blen_blp_on_ps = t_blen_blp_on*1e12
echo "wrdrv.t_blen_blp_on_ps = $&t_blen_blp_on_ps"
if t_blen_blp_on > 1.0e-9
  let ok = 0
  echo "t_blen_blp_on over its bench limit of 1.0 ns"
end
* t_blen_blp_off: from the 50% point of the edge to each switching line at 90% of its swing; worst
let t_blen_blp_off = 0
let tc = -1
meas tran tc when v(blp0)=$&vlo cross=LAST from=10n to=14n
if tc < 0
  let missing = missing + 1
  echo "no settle: blp0 after 10n"
else
  if tc - 10.025e-9 > t_blen_blp_off
    let t_blen_blp_off = tc - 10.025e-9
  end
end
let tc = -1
meas tran tc when v(blpb1)=$&vlo cross=LAST from=10n to=14n
if tc < 0
  let missing = missing + 1
  echo "no settle: blpb1 after 10n"
else
  if tc - 10.025e-9 > t_blen_blp_off
    let t_blen_blp_off = tc - 10.025e-9
  end
end
let tc = -1
meas tran tc when v(blp2)=$&vlo cross=LAST from=10n to=14n
if tc < 0
  let missing = missing + 1
  echo "no settle: blp2 after 10n"
else
  if tc - 10.025e-9 > t_blen_blp_off
    let t_blen_blp_off = tc - 10.025e-9
  end
end
let tc = -1
meas tran tc when v(blpb3)=$&vlo cross=LAST from=10n to=14n
if tc < 0
  let missing = missing + 1
  echo "no settle: blpb3 after 10n"
else
  if tc - 10.025e-9 > t_blen_blp_off
    let t_blen_blp_off = tc - 10.025e-9
  end
end
let tc = -1
meas tran tc when v(blpb0)=$&vlo cross=LAST from=22n to=26n
if tc < 0
  let missing = missing + 1
  echo "no settle: blpb0 after 22n"
else
  if tc - 22.025e-9 > t_blen_blp_off
    let t_blen_blp_off = tc - 22.025e-9
  end
end
let tc = -1
meas tran tc when v(blp1)=$&vlo cross=LAST from=22n to=26n
if tc < 0
  let missing = missing + 1
  echo "no settle: blp1 after 22n"
else
  if tc - 22.025e-9 > t_blen_blp_off
    let t_blen_blp_off = tc - 22.025e-9
  end
end
let tc = -1
meas tran tc when v(blpb2)=$&vlo cross=LAST from=22n to=26n
if tc < 0
  let missing = missing + 1
  echo "no settle: blpb2 after 22n"
else
  if tc - 22.025e-9 > t_blen_blp_off
    let t_blen_blp_off = tc - 22.025e-9
  end
end
let tc = -1
meas tran tc when v(blp3)=$&vlo cross=LAST from=22n to=26n
if tc < 0
  let missing = missing + 1
  echo "no settle: blp3 after 22n"
else
  if tc - 22.025e-9 > t_blen_blp_off
    let t_blen_blp_off = tc - 22.025e-9
  end
end
let t_blen_blp_off_ps = t_blen_blp_off*1e12
echo "wrdrv.t_blen_blp_off_ps = $&t_blen_blp_off_ps"
if t_blen_blp_off > 1.0e-9
  let ok = 0
  echo "t_blen_blp_off over its bench limit of 1.0 ns"
end
echo "wrdrv.level_errors = $&errors"
echo "wrdrv.missing_edges = $&missing"
let vq = -1
meas tran vq find v(q) at=9.9n
let vq_mv = vq*1000
echo "wrdrv.write_q_mv = $&vq_mv"
if vq < 0 | vq > 0.2
  let ok = 0
end
if errors > 0 | missing > 0
  let ok = 0
end
if ok = 1
  echo "BLOCK PASS"
else
  echo "BLOCK FAIL"
end
.endc
.end

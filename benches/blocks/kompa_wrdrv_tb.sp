* kompa_wrdrv_tb write drivers, two writes, then the reset

.lib cornerMOSlv.lib mos_tt
.include ../../spice/kompa_wrdrv.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-3

VDDP vddp 0 {vdd}

* D A5C with CR 0101, then D 5A3 with CR 1010 from 12 ns
* Node da drives the bits set in A5C and 0101, node db those set in 5A3 and 1010.
VDA da 0 PWL(0 {vdd} 12n {vdd} 12.05n 0)
VDB db 0 PWL(0 0 12n 0 12.05n {vdd} 29.5n {vdd} 29.55n 0)
VBLEN blen 0 PWL(0 0 2n 0 2.05n {vdd} 10n {vdd} 10.05n 0 14n 0 14.05n {vdd} 22n {vdd} 22.05n 0)
VBLDEN blden 0 PWL(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 17n 0 17.05n {vdd} 22n {vdd} 22.05n 0)

* RSTB falls at 26.5 ns with BLDEN and BLEN low: BL then follows D, and with D low (as the key
* registers hold it in reset) every line is low (design review D14)
VRSTB rstb 0 PWL(0 {vdd} 26.5n {vdd} 26.55n 0)
XDUT db db da da da db da db db da db da da db da db blen blden rstb
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 blp0 blp1 blp2 blp3 blpb0 blpb1 blpb2 blpb3 vddp 0 kompa_wrdrv

* 16 access drains, the replica and wire on every line
CL0 bl0 0 20f
CL1 bl1 0 20f
CL2 bl2 0 20f
CL3 bl3 0 20f
CL4 bl4 0 20f
CL5 bl5 0 20f
CL6 bl6 0 20f
CL7 bl7 0 20f
CL8 bl8 0 20f
CL9 bl9 0 20f
CL10 bl10 0 20f
CL11 bl11 0 20f
CP0 blp0 0 20f
CP1 blp1 0 20f
CP2 blp2 0 20f
CP3 blp3 0 20f
CB0 blpb0 0 20f
CB1 blpb1 0 20f
CB2 blpb2 0 20f
CB3 blpb3 0 20f

* model one data cell's write path on BL0
* The access NMOS and the weak pull-up, fully on, have the sizes of kompa_cell7, so Q shows how low
* the driver pulls a cell that fights back.
XMA q vddp bl0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMP q 0 vddp vddp sg13_lv_pmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
CQ q 0 1f

.control
set num_threads=1
set lines = ( bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 blp0 blp1 blp2 blp3 blpb0 blpb1 blpb2 blpb3 )
save vddp q $lines
tran 10p 32n 0 40p
let vh = v(vddp)[0]
echo vdd = $&vh
let vlo = 0.1 * vh
let vhi = 0.9 * vh
let errors = 0
let missing = 0
let levels = 0
let edges = 0
let worst = vector(4) * 0

* phases: check time, the input edge before it (0 for none), inputs
* The two reset phases are read, not timed; reset enables the BL drivers as BLDEN does.
compose tcheck values 1.9e-9 4.9e-9 9.9e-9 11.9e-9 13.9e-9 16.9e-9 21.9e-9 25.9e-9 28.9e-9 31.9e-9
compose tedge values 0 2e-9 5e-9 10e-9 0 14e-9 17e-9 22e-9 0 0
compose data values 2652 2652 2652 2652 1443 1443 1443 1443 1443 0
compose cr values 5 5 5 5 10 10 10 10 10 10
compose blenon values 0 1 1 0 0 1 1 0 0 0
compose bldenon values 0 0 1 0 0 0 1 0 1 1

let want = vector(20) * 0
let prev = vector(20) * 0
let c = 0
while c < 10
  * expect BL = D while BLDEN is high or RSTB low, else 1
  let rest = data[c]
  let n = 0
  while n < 12
    let b = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let want[n] = 1 - bldenon[c] * (1 - b)
    let n = n + 1
  end

  * expect BLP = CR and BLPB = not CR while BLEN is high, else both low
  let rest = cr[c]
  let j = 0
  while j < 4
    let b = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let n = 12 + j
    let want[n] = blenon[c] * b
    let n = 16 + j
    let want[n] = blenon[c] * (1 - b)
    let j = j + 1
  end

  * read every line, and time every line that switched at the edge
  * Groups: 0 BL falls, 1 BL rises, 2 BLP or BLPB falls, 3 rises.
  let tc = tcheck[c]
  let te = tedge[c]
  let tw = te + 4n
  let n = 0
  foreach line $lines
    let lvl = -1
    meas tran lvl find v($line) at=$&tc
    let levels = levels + 1
    if (lvl < -0.5) | ((want[n] = 1) & (lvl < vhi)) | ((want[n] = 0) & (lvl > vlo))
      let errors = errors + 1
      echo level error: $line at $&tc reads $&lvl
    end
    if (te > 0) & (want[n] ne prev[n])
      let g = 2 * (n gt 11) + want[n]
      let thr = vlo + want[n] * (vhi - vlo)
      let tx = -1
      meas tran tx when v($line)=$&thr cross=LAST from=$&te to=$&tw
      let edges = edges + 1
      if tx < 0
        let missing = missing + 1
        echo no settle: $line after $&te
      else
        let d = tx - te - 25p
        if d > worst[g]
          let worst[g] = d
        end
      end
    end
    let n = n + 1
  end
  let prev = want
  let c = c + 1
end

* read the cell node while BL0 writes its 0
let vq = -1
meas tran vq find v(q) at=9.9n
let vq_mv = vq * 1000

* report against the 1 ns and 200 mV limits
let t_low_ps = worst[0] * 1e12
let t_high_ps = worst[1] * 1e12
let t_on_ps = worst[3] * 1e12
let t_off_ps = worst[2] * 1e12
echo wrdrv.t_blden_bl_low_ps = $&t_low_ps
echo wrdrv.t_blden_bl_high_ps = $&t_high_ps
echo wrdrv.t_blen_blp_on_ps = $&t_on_ps
echo wrdrv.t_blen_blp_off_ps = $&t_off_ps
echo wrdrv.level_checks = $&levels
echo wrdrv.level_errors = $&errors
echo wrdrv.timed_edges = $&edges
echo wrdrv.missing_edges = $&missing
echo wrdrv.write_q_mv = $&vq_mv
if (errors = 0) & (missing = 0) & (levels = 200) & (edges = 40) & (vecmax(worst) < 1n) & (vq >= 0) & (vq <= 0.2)
  echo BLOCK PASS
else
  echo BLOCK FAIL
end
.endc
.end

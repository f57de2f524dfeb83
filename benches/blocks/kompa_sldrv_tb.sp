* kompa_sldrv_tb search-line drivers, reset and two searches

.lib cornerMOSlv.lib mos_tt
.include ../../spice/kompa_sldrv.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-3

VDDP vddp 0 {vdd}

* reset until 2 ns, key A5C with CR 0101 from 3 ns, key 5A3 with CR 1010 from 16 ns
* Node ka drives the bits set in A5C and 0101, node kb those set in 5A3 and 1010.
VRSTB rstb 0 PWL(0 0 2n 0 2.05n {vdd})
VKA ka 0 PWL(0 0 3n 0 3.05n {vdd} 16n {vdd} 16.05n 0)
VKB kb 0 PWL(0 0 16n 0 16.05n {vdd})
VKEN ken 0 PWL(0 0 6n 0 6.05n {vdd} 14n {vdd} 14.05n 0 18n 0 18.05n {vdd} 26n {vdd} 26.05n 0)
VPSEN psen 0 PWL(0 0 8n 0 8.05n {vdd} 14n {vdd} 14.05n 0 20n 0 20.05n {vdd} 26n {vdd} 26.05n 0)

XDUT kb kb ka ka ka kb ka kb kb ka kb ka ka kb ka kb ken psen rstb
+ k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 psl0 psl1 psl2 psl3 pslb0 pslb1 pslb2 pslb3 vddp 0 kompa_sldrv

* 16 word rows, the replica and wire on every line
CK0 k0 0 25f
CK1 k1 0 25f
CK2 k2 0 25f
CK3 k3 0 25f
CK4 k4 0 25f
CK5 k5 0 25f
CK6 k6 0 25f
CK7 k7 0 25f
CK8 k8 0 25f
CK9 k9 0 25f
CK10 k10 0 25f
CK11 k11 0 25f
CP0 psl0 0 25f
CP1 psl1 0 25f
CP2 psl2 0 25f
CP3 psl3 0 25f
CB0 pslb0 0 25f
CB1 pslb1 0 25f
CB2 pslb2 0 25f
CB3 pslb3 0 25f

.control
set num_threads=1
set lines = ( k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 psl0 psl1 psl2 psl3 pslb0 pslb1 pslb2 pslb3 )
save vddp $lines
tran 10p 30n 0 40p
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
compose tcheck values 1.5e-9 5.9e-9 7.9e-9 13.9e-9 15.9e-9 17.9e-9 19.9e-9 25.9e-9 29.9e-9
compose tedge values 0 0 6e-9 8e-9 14e-9 0 18e-9 20e-9 26e-9
compose key values 0 2652 2652 2652 2652 1443 1443 1443 1443
compose cr values 0 5 5 5 5 10 10 10 10
compose rst values 1 0 0 0 0 0 0 0 0
compose kenon values 0 0 1 1 0 0 1 1 0
compose psenon values 0 0 0 1 0 0 0 1 0

let want = vector(20) * 0
let prev = vector(20) * 0
let c = 0
while c < 9
  * expect K = KD while KEN is high or in reset, else 1
  let rest = key[c]
  let n = 0
  while n < 12
    let b = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let want[n] = b
    if (kenon[c] = 0) & (rst[c] = 0)
      let want[n] = 1
    end
    let n = n + 1
  end

  * expect PSL = CR and PSLB = not CR while PSEN is high, else both low
  let rest = cr[c]
  let j = 0
  while j < 4
    let b = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let n = 12 + j
    let want[n] = psenon[c] * b
    let n = 16 + j
    let want[n] = psenon[c] * (1 - b)
    let j = j + 1
  end

  * read every line, and time every line that switched at the edge
  * Groups: 0 K falls after KEN (evaluate), 1 K rises (restore), 2 PSL or PSLB falls, 3 rises.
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

* report against the 1 ns limit
let t_eval_ps = worst[0] * 1e12
let t_restore_ps = worst[1] * 1e12
let t_on_ps = worst[3] * 1e12
let t_off_ps = worst[2] * 1e12
echo sldrv.t_ken_k_eval_ps = $&t_eval_ps
echo sldrv.t_ken_k_restore_ps = $&t_restore_ps
echo sldrv.t_psen_psl_on_ps = $&t_on_ps
echo sldrv.t_psen_psl_off_ps = $&t_off_ps
echo sldrv.level_checks = $&levels
echo sldrv.level_errors = $&errors
echo sldrv.timed_edges = $&edges
echo sldrv.missing_edges = $&missing
if (errors = 0) & (missing = 0) & (levels = 180) & (edges = 40) & (vecmax(worst) < 1n)
  echo BLOCK PASS
else
  echo BLOCK FAIL
end
.endc
.end

# writes benches/blocks/kompa_popcount_tb.sp: fixed-seed vectors, 3 per count plus edge cases and forcing
import os as _os
ROOT = _os.environ.get("KOMPA_ROOT") or _os.path.abspath(_os.path.join(_os.path.dirname(__file__), "..", "..", ".."))
import random
rng = random.Random(20240611)
vec = []  # (D, VALID, WE)
# edge transitions first: 0 -> 12 -> 0, 7 <-> 8 (long carries)
vec += [(0x000,1,0),(0xFFF,1,0),(0x000,1,0),(0x07F,1,0),(0xF80,1,0),(0x0FF,1,0),(0x555,1,0),(0xAAA,1,0)]
for rep in range(3):
    counts = list(range(13)); rng.shuffle(counts)
    for c in counts:
        bits = rng.sample(range(12), c)
        d = sum(1 << b for b in bits)
        vec.append((d,1,rng.choice([0,1])))
# forcing: WE=1 VALID=0 -> 1111 (from several counts), WE=0 VALID=0 -> count, back to WE=1 VALID=1
vec += [(0x000,0,1),(0x123,0,0),(0xFFF,0,1),(0x00F,0,0),(0x00F,0,1),(0x00F,1,1),(0x800,0,1),(0x800,1,1),(0xFFE,1,0)]
T = 3.0  # ns per vector at tt (about 4x the tt delay)
tr = 0.05
def pwl(bitf):
    pts = []
    prev = None
    for k, v in enumerate(vec):
        b = bitf(v)
        t0 = k * T
        if prev is None:
            pts.append(f"0 {{vdd*{b}}}")
        elif b != prev:
            pts.append(f"{t0:.3f}n {{vdd*{prev}}} {t0+tr:.3f}n {{vdd*{b}}}")
        prev = b
    return "PWL(" + " ".join(pts) + ")"
exp = []
for d, valid, we in vec:
    exp.append(15 if (we and not valid) else bin(d).count('1'))
N = len(vec)
out = []
o = out.append
o(f"""* kompa_popcount_tb: block bench of the 12-input ones counter
* {N} vectors, {T} ns each, fixed seed 20240611: 0->12->0, 7<->8 and alternating patterns, every count
* 0..12 three times with random bit positions and random WE (VALID=1), then the empty-word forcing
* (WE=1 VALID=0 -> 1111; WE=0 VALID=0 -> the count). Outputs loaded by 3 fF each (a kit register's
* D input). Checks every vector at the end of its window; prints the worst D->C delay: from the 50%
* point of the D/WE/VALID edge to the last 50% crossing of any C bit in that window.
* Corner: edit the .lib line, vdd and .temp (tt 1.2 V 27 C as written; ss_cold: mos_ss 1.08 V -40 C).
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/kompa_fa.sp
.include ../../spice/kompa_popcount.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-3

VDDP vddp 0 {{vdd}}
VSS vss 0 0
* vectors (k: D VALID WE -> expected C)""")
for k,(v,e) in enumerate(zip(vec,exp)):
    o(f"*  {k:2d}: {v[0]:03X} {v[1]} {v[2]} -> {e}")
for i in range(12):
    o(f"VD{i} d{i} 0 " + pwl(lambda v, i=i: (v[0] >> i) & 1))
o("VVALID valid 0 " + pwl(lambda v: v[1]))
o("VWE we 0 " + pwl(lambda v: v[2]))
o("XDUT " + " ".join(f"d{i}" for i in range(12)) + " valid we c0 c1 c2 c3 vddp vss kompa_popcount")
for i in range(4):
    o(f"CL{i} c{i} 0 3f")
o(f"""
.control
set num_threads=1
save c0 c1 c2 c3 vddp
tran 10p {N*T:.1f}n 0 40p
let vh = v(vddp)[0]
echo "vdd = $&vh"
let vm = vh/2
compose expv values {' '.join(str(e) for e in exp)}
let errors = 0
let worst = 0
let lastwin = 0
let k = 0
while k < {N}
  let tk = {T}e-9*(k+1) - 0.1e-9
  let t0 = {T}e-9*k
  let tl = t0 + 0.025e-9
  let tend = t0 + {T}e-9 - 0.02e-9
  let code = 0
  let bit = 0
  let w = 1
  while bit < 4
    let vb = -1
    meas tran vb find v(c$&bit) at=$&tk
    if vb > 0.8*vh
      let code = code + w
    else
      if vb > 0.2*vh
        let code = 99
      end
    end
    if k > 0
      let tc = -1
      meas tran tc when v(c$&bit)=$&vm cross=LAST from=$&t0 to=$&tend
      if tc > 0
        let dly = tc - tl
        if dly > worst
          let worst = dly
          let lastwin = k
        end
      end
    end
    let w = w*2
    let bit = bit + 1
  end
  if code <> expv[k]
    let errors = errors + 1
    echo "mismatch at vector $&k: got $&code"
  end
  let k = k + 1
end
let worst_ps = worst*1e12
echo "popcount.vectors = {N}"
echo "popcount.errors = $&errors"
echo "popcount.t_d_to_c_worst_ps = $&worst_ps"
echo "popcount.worst_vector = $&lastwin"
if errors = 0 & worst > 0 & worst < {T}e-9
  echo "BLOCK PASS"
else
  echo "BLOCK FAIL"
end
.endc
.end""")
open(ROOT + '/benches/blocks/kompa_popcount_tb.sp','w').write('\n'.join(out)+'\n')

import os as _os
ROOT = _os.environ.get("KOMPA_ROOT") or _os.path.abspath(_os.path.join(_os.path.dirname(__file__), "..", "..", ".."))
from bench import write
KDa, KDb = 0xA5C, 0x5A3
CRa, CRb = 0b0101, 0b1010
bit = lambda v, i: (v >> i) & 1
inputs = {}
T0 = 4   # reset phase first: RSTB low and the key registers in reset (KD=0) until T0 - 1 ns
for i in range(12):
    inputs[f"kd{i}"] = [(0, 0), (T0 - 1, bit(KDa, i)), (T0 + 12, bit(KDb, i))]
for j in range(4):
    inputs[f"cr{j}"] = [(0, 0), (T0 - 1, bit(CRa, j)), (T0 + 12, bit(CRb, j))]
inputs["rstb"] = [(0, 0), (T0 - 2, 1)]
inputs["ken"] = [(0, 0), (T0 + 2, 1), (T0 + 10, 0), (T0 + 14, 1), (T0 + 22, 0)]
inputs["psen"] = [(0, 0), (T0 + 4, 1), (T0 + 10, 0), (T0 + 16, 1), (T0 + 22, 0)]
K = [f"k{i}" for i in range(12)]; PSL = [f"psl{j}" for j in range(4)]; PSLB = [f"pslb{j}" for j in range(4)]
dut = ("XDUT " + " ".join([f"kd{i}" for i in range(12)] + [f"cr{j}" for j in range(4)] + ["ken", "psen", "rstb"] + K + PSL + PSLB)
       + " vddp vss kompa_sldrv")
loads = [(n, "25f") for n in K + PSL + PSLB]
checks = []
# design review D14: in reset every K line is driven low (as its clamp holds it), and so are PSL and PSLB
for i in range(12):
    checks.append((1.5, K[i], 0))
for j in range(4):
    checks.append((1.5, PSL[j], 0))
    checks.append((1.5, PSLB[j], 0))
for t, kd, cr, ken, psen in [(T0 + x, kd, cr, ken, psen) for x, kd, cr, ken, psen in
                             [(1.9, KDa, CRa, 0, 0), (3.9, KDa, CRa, 1, 0), (9.9, KDa, CRa, 1, 1), (11.9, KDa, CRa, 0, 0),
                              (13.9, KDb, CRb, 0, 0), (15.9, KDb, CRb, 1, 0), (21.9, KDb, CRb, 1, 1), (25.9, KDb, CRb, 0, 0)]]:
    for i in range(12):
        checks.append((t, K[i], bit(kd, i) if ken else 1))
    for j in range(4):
        checks.append((t, PSL[j], bit(cr, j) if psen else 0))
        checks.append((t, PSLB[j], (1 - bit(cr, j)) if psen else 0))
groups = [
    ("t_ken_k_eval", [(T0 + 2, [(K[i], 0) for i in range(12) if not bit(KDa, i)]), (T0 + 14, [(K[i], 0) for i in range(12) if not bit(KDb, i)])], 1.0),
    ("t_ken_k_restore", [(T0 + 10, [(K[i], 1) for i in range(12) if not bit(KDa, i)]), (T0 + 22, [(K[i], 1) for i in range(12) if not bit(KDb, i)])], 1.0),
    ("t_psen_psl_on", [(4, [(n, 1) for n in PSL + PSLB if True]), (16, [(n, 1) for n in PSL + PSLB])], 1.0),
    ("t_psen_psl_off", [(10, [(n, 0) for n in PSL + PSLB]), (22, [(n, 0) for n in PSL + PSLB])], 1.0),
]
# only the lines that switch: PSL_j rises when CR_j=1, PSLB_j when CR_j=0
def sw(cr):
    return [PSL[j] if bit(cr, j) else PSLB[j] for j in range(4)]
groups[2] = ("t_psen_psl_on", [(T0 + 4, [(n, 1) for n in sw(CRa)]), (T0 + 16, [(n, 1) for n in sw(CRb)])], 1.0)
groups[3] = ("t_psen_psl_off", [(T0 + 10, [(n, 0) for n in sw(CRa)]), (T0 + 22, [(n, 0) for n in sw(CRb)])], 1.0)
write(ROOT + '/benches/blocks/kompa_sldrv_tb.sp', 'kompa_sldrv_tb: block bench of the search-line drivers',
'''A reset phase (RSTB low, key registers in reset: every K, PSL and PSLB must be low, design review
D14), then two search cycles (KD = A5C then 5A3, CR = 0101 then 1010: every line switches both ways), with KD
and CR changing while KEN=PSEN=0 (the K lines must stay high). KEN rises at 2/14 ns, PSEN at 4/16 ns,
both fall at 10/22 ns (times after the 4 ns reset phase). Loads 25 fF on every K, PSL and PSLB. Checks every line's level in each phase
and prints the worst settle times (90% of the swing) of both edges: KEN->K (evaluate and restore) and
PSEN->PSL/PSLB (on and off). Bench limit at this corner: 1 ns each.''',
['../../spice/kompa_sldrv.sp'], inputs, dut, loads, checks, groups, 30, 'sldrv')

import os as _os
ROOT = _os.environ.get("KOMPA_ROOT") or _os.path.abspath(_os.path.join(_os.path.dirname(__file__), "..", "..", ".."))
import random
from bench import write
rng = random.Random(20240611)
T = 5.0
pats = [0x0001, 0x8000, 0x0000, 0x0100, 0x0110, 0xFFFF, 0x8001, 0x4000, 0x0080, 0x0006, 0x0C00]
pats += [rng.getrandbits(16) for _ in range(6)] + [1 << rng.randrange(16) for _ in range(3)] + [0x0000]
# slot list: (kind, pattern): 'rst' = RSTB low for the whole slot; 'rsthit' = RSTB low while HITN of all words pulses
slots = [('rst', 0)] + [('s', p) for p in pats[:8]] + [('hold', None), ('rsthit', 0xFFFF)] + [('s', p) for p in pats[8:]]
bit = lambda v, i: (v >> i) & 1
inputs = {f"hitn{w}": [(0, 1)] for w in range(16)}
inputs.update({f"missn{w}": [(0, 1)] for w in range(16)})
inputs["rstb"] = [(0, 0)]
state = 0
H = [f"h{w}" for w in range(16)]; HA = [f"ha{i}" for i in range(4)]
bh = []; bo = []
checks = []; g_set = []; g_clr = []; g_ha = []; g_any = []; spans = []
def enc(s):
    if s == 0: return 0
    return (s & -s).bit_length() - 1
for c, (kind, p) in enumerate(slots):
    t0 = c*T
    new = state
    if kind == 'rst':
        inputs["rstb"] += [(t0+0.5, 0), (t0+1.5, 1)] if c > 0 else [(t0+1.5, 1)]
        new = 0
    elif kind == 'rsthit':
        inputs["rstb"] += [(t0+0.3, 0), (t0+1.8, 1)]
        for w in range(16):
            inputs[f"hitn{w}"] += [(t0+0.5, 0), (t0+1.5, 1)]
        new = 0
    elif kind == 's':
        # a hit decides 0.4 ns after the misses: its DML is still falling when SAE fires
        for w in range(16):
            if bit(p, w):
                inputs[f"hitn{w}"] += [(t0+0.9, 0), (t0+1.5, 1)]
            else:
                inputs[f"missn{w}"] += [(t0+0.5, 0), (t0+1.5, 1)]
        new = p
    te, th = t0 + 0.5, t0 + 0.9
    if kind == 's':
        g_set.append((th, [(H[w], 1) for w in range(16) if bit(new, w) and not bit(state, w)]))
        g_clr.append((te, [(H[w], 0) for w in range(16) if bit(state, w) and not bit(new, w)]))
        g_ha.append((te, [(HA[i], bit(enc(new), i)) for i in range(4) if bit(enc(new), i) != bit(enc(state), i)]))
        if (new != 0) != (state != 0):
            g_any.append((th if new else te, [("hany", int(new != 0))]))
        if new != 0 and state != 0:
            spans.append((round(t0+0.3, 3), round(t0+4.9, 3), "hany"))
    state = new
    if kind == 'rsthit':
        bh.append((round(t0+1.45, 3), 0))
    bh.append((round(t0+4.9, 3), state))
    bo.append((round(t0+4.9, 3), enc(state)))
    checks.append((round(t0+4.9, 3), "hany", int(state != 0)))
N = len(slots)
dut = ("XDUT " + " ".join([f"hitn{w}" for w in range(16)] + [f"missn{w}" for w in range(16)] + ["rstb"] + H + ["hany"] + HA)
       + " vddp vss kompa_encoder")
loads = [(n, "10f") for n in H + ["hany"] + HA]
groups = [("t_hitn_h", [g for g in g_set if g[1]], 1.0), ("t_missn_h", [g for g in g_clr if g[1]], 1.0),
          ("t_hitn_ha", [g for g in g_ha if g[1]], 1.5), ("t_hitn_hany", g_any, 1.5)]
desc = "\n".join(f"  slot {c:2d}: {k:6s} {'' if p is None else '%04X' % p}" for c, (k, p) in enumerate(slots))
write(ROOT + '/benches/blocks/kompa_encoder_tb.sp', 'kompa_encoder_tb: block bench of the flags and priority encoder',
f'''{N} slots of {T} ns. In a search slot every word gets one low pulse up to 1.5 ns: MISSN from 0.5 ns for a miss,
HITN from 0.9 ns for a hit (a hit's latch decides later, as in the macro), then both stay high (hold). Hit vectors: fixed list
and fixed seed 20240611. Other slots: 'rst' (RSTB low: all flags clear), 'hold' (no pulse: flags keep),
'rsthit' (RSTB low while every HITN pulses low: reset wins, flags stay 0). Loads 10 fF on every H, HANY
and HA. Checks all outputs at the end of each slot (and the flags inside the rsthit pulse); prints the worst
HITN->H (set), MISSN->H (clear), HITN->HA and HITN->HANY settle times (90% of the swing). HANY must
not dip below 90% of the supply between two searches that both hit.
Bench limits at this corner: 1 ns (H), 1.5 ns (HA, HANY).
{desc}''',
['sg13g2_stdcell.spice', '../../spice/kompa_encoder.sp'], inputs, dut, loads, checks, groups, N*T, 'encoder', window=4.0, buschecks=[('h', 16, bh), ('ha', 4, bo)], highspans=spans)

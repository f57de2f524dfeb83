import os as _os
ROOT = _os.environ.get("KOMPA_ROOT") or _os.path.abspath(_os.path.join(_os.path.dirname(__file__), "..", "..", ".."))
from bench import write
bit = lambda v, i: (v >> i) & 1
T = 4.0
order = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]  # every address bit toggles often
inputs = {f"a{i}": [(c*T, bit(w, i)) for c, w in enumerate(order)] for i in range(4)}
inputs["wlen"] = [(0, 0)]; inputs["wsen"] = [(0, 0)]
for c in range(16):
    t0 = c*T
    inputs["wlen"] += [(t0+0.5, 1), (t0+3.0, 0)]
    inputs["wsen"] += [(t0+1.5, 1), (t0+2.5, 0)]
WL = [f"wl{w}" for w in range(16)]; WSD = [f"wsd{w}" for w in range(16)]
dut = "XDUT a0 a1 a2 a3 wlen wsen " + " ".join(WL + WSD) + " vddp vss kompa_decoder"
loads = [(n, "40f") for n in WL] + [(n, "5f") for n in WSD]
checks = []
tw = []; ts = []
for c, w in enumerate(order):
    t0 = c*T
    for (dt, wl_on, ws_on) in [(0.45, 0, 0), (1.45, 1, 0), (2.45, 1, 1), (3.95, 0, 0)]:
        tw.append((round(t0+dt, 3), (1 << w) if wl_on else 0))
        ts.append((round(t0+dt, 3), (1 << w) if ws_on else 0))
groups = [
    ("t_wlen_wl_up", [(c*T+0.5, [(WL[w], 1)]) for c, w in enumerate(order)], 1.0),
    ("t_wlen_wl_down", [(c*T+3.0, [(WL[w], 0)]) for c, w in enumerate(order)], 1.0),
    ("t_wsen_wsd_up", [(c*T+1.5, [(WSD[w], 1)]) for c, w in enumerate(order)], 1.0),
    ("t_wsen_wsd_down", [(c*T+2.5, [(WSD[w], 0)]) for c, w in enumerate(order)], 1.0),
]
write(ROOT + '/benches/blocks/kompa_decoder_tb.sp', 'kompa_decoder_tb: block bench of the 4-to-16 row decoder',
'''All 16 addresses, 4 ns each, in the order 0 15 1 14 ... 7 8 (every address bit toggles). A changes
while WLEN=WSEN=0; WLEN is high from 0.5 to 3.0 ns and WSEN from 1.5 to 2.5 ns of each slot. Loads:
40 fF on every WL, 5 fF on every WSD (one header gate). Checks all 32 outputs at four points of each
slot (only the addressed line may be high) and prints the worst WLEN->WL and WSEN->WSD settle
times (90% of the swing), both edges. Bench limit at this corner: 1 ns each.''',
['../../spice/kompa_decoder.sp'], inputs, dut, loads, checks, groups, 64, 'decoder', window=0.95, buschecks=[('wl', 16, tw), ('wsd', 16, ts)])

import os as _os
ROOT = _os.environ.get("KOMPA_ROOT") or _os.path.abspath(_os.path.join(_os.path.dirname(__file__), "..", "..", ".."))
from dev import dev
L = []; a = L.append
ports = " ".join([f"A{i}" for i in range(4)] + ["WLEN", "WSEN"] + [f"WL{w}" for w in range(16)] + [f"WSD{w}" for w in range(16)] + ["VDDP", "VSS"])
a("""* kompa_decoder: 4-to-16 row decoder, on the gated periphery supply VDDP.
* Ports: A0..A3 WLEN WSEN WL0..WL15 WSD0..WSD15 VDDP VSS.
* WL_w = WLEN and (A == w);  WSD_w = WSEN and (A == w)  (WSD asks the header to drop row w's WS).
* Predecode, active low:  PLWB_k = NAND3(A1:A0 == k, WLEN), PLSB_k = NAND3(A1:A0 == k, WSEN),
*                         PHB_m  = NAND2(A3:A2 == m);  k = w mod 4, m = w div 4.
* Row gates:              WL_w = NOR2(PLWB_k, PHB_m) (the driver itself), WSD_w = NOR2(PLSB_k, PHB_m).
* WLEN -> WL is two stages. The address settles before WLEN, so PHB's PMOS sits at VDDP and the late
* PLWB's next to the output. Loads: WL about 40 fF (16 access gates + wire); WSD one header gate.""")
a(f".subckt kompa_decoder {ports}")
a("* address complements: each drives 2 PLW, 2 PLS (or 2 PH) inputs")
for i in range(4):
    a(dev(f"NA{i}", f"ab{i}", f"A{i}", "VSS", "VSS", "n", 0.4, comment="small: about 5 fF of predecode inputs" if i == 0 else None))
    a(dev(f"PA{i}", f"ab{i}", f"A{i}", "VDDP", "VDDP", "p", 0.8))
lit = lambda i, b: f"A{i}" if b else f"ab{i}"
for k in range(4):
    b0, b1 = k & 1, (k >> 1) & 1
    a(f"* PLWB{k}, PLSB{k}: A1:A0 = {b1}{b0}")
    c1 = "PLWB NAND3: drives 4 WL NOR drivers (about 15 fF); 3-stack NMOS 1.2u for the WL-up edge" if k == 0 else None
    a(dev(f"NW{k}a", f"plwb{k}", "WLEN", f"nw{k}a", "VSS", "n", 1.2, comment=c1))
    a(dev(f"NW{k}b", f"nw{k}a", lit(1, b1), f"nw{k}b", "VSS", "n", 1.2))
    a(dev(f"NW{k}c", f"nw{k}b", lit(0, b0), "VSS", "VSS", "n", 1.2))
    a(dev(f"PW{k}a", f"plwb{k}", "WLEN", "VDDP", "VDDP", "p", 1.0))
    a(dev(f"PW{k}b", f"plwb{k}", lit(1, b1), "VDDP", "VDDP", "p", 1.0))
    a(dev(f"PW{k}c", f"plwb{k}", lit(0, b0), "VDDP", "VDDP", "p", 1.0))
    c2 = "PLSB NAND3: drives 4 small WSD NOR gates" if k == 0 else None
    a(dev(f"NS{k}a", f"plsb{k}", "WSEN", f"ns{k}a", "VSS", "n", 0.6, comment=c2))
    a(dev(f"NS{k}b", f"ns{k}a", lit(1, b1), f"ns{k}b", "VSS", "n", 0.6))
    a(dev(f"NS{k}c", f"ns{k}b", lit(0, b0), "VSS", "VSS", "n", 0.6))
    a(dev(f"PS{k}a", f"plsb{k}", "WSEN", "VDDP", "VDDP", "p", 0.5))
    a(dev(f"PS{k}b", f"plsb{k}", lit(1, b1), "VDDP", "VDDP", "p", 0.5))
    a(dev(f"PS{k}c", f"plsb{k}", lit(0, b0), "VDDP", "VDDP", "p", 0.5))
for m in range(4):
    b2, b3 = m & 1, (m >> 1) & 1
    a(f"* PHB{m}: A3:A2 = {b3}{b2}")
    c = "PHB NAND2: drives 4 WL and 4 WSD NOR gates; settles before WLEN" if m == 0 else None
    a(dev(f"NH{m}a", f"phb{m}", lit(3, b3), f"nh{m}", "VSS", "n", 0.8, comment=c))
    a(dev(f"NH{m}b", f"nh{m}", lit(2, b2), "VSS", "VSS", "n", 0.8))
    a(dev(f"PH{m}a", f"phb{m}", lit(3, b3), "VDDP", "VDDP", "p", 1.0))
    a(dev(f"PH{m}b", f"phb{m}", lit(2, b2), "VDDP", "VDDP", "p", 1.0))
for w in range(16):
    k, m = w & 3, w >> 2
    a(f"* word {w}")
    c1 = "WL NOR driver: 40 fF; series PMOS 3u each (about a 1.5u device), NMOS 0.6u each" if w == 0 else None
    c2 = "WSD NOR: one header gate, near minimum" if w == 0 else None
    a(dev(f"NWL{w}a", f"WL{w}", f"plwb{k}", "VSS", "VSS", "n", 0.6, comment=c1))
    a(dev(f"NWL{w}b", f"WL{w}", f"phb{m}", "VSS", "VSS", "n", 0.6))
    a(dev(f"PWL{w}a", f"wp{w}", f"phb{m}", "VDDP", "VDDP", "p", 3.0))
    a(dev(f"PWL{w}b", f"WL{w}", f"plwb{k}", f"wp{w}", "VDDP", "p", 3.0))
    a(dev(f"NWS{w}a", f"WSD{w}", f"plsb{k}", "VSS", "VSS", "n", 0.3, comment=c2))
    a(dev(f"NWS{w}b", f"WSD{w}", f"phb{m}", "VSS", "VSS", "n", 0.3))
    a(dev(f"PWS{w}a", f"sp{w}", f"phb{m}", "VDDP", "VDDP", "p", 0.8))
    a(dev(f"PWS{w}b", f"WSD{w}", f"plsb{k}", f"sp{w}", "VDDP", "p", 0.8))
a(".ends kompa_decoder")
open(ROOT + '/spice/kompa_decoder.sp', 'w').write('\n'.join(L) + '\n')
print(sum(1 for l in L if l.startswith('X')))

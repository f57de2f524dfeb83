import os as _os
ROOT = _os.environ.get("KOMPA_ROOT") or _os.path.abspath(_os.path.join(_os.path.dirname(__file__), "..", "..", ".."))
from dev import dev
L = []; a = L.append
ports = " ".join([f"KD{i}" for i in range(12)] + [f"CR{j}" for j in range(4)] + ["KEN", "PSEN", "RSTB"] +
                 [f"K{i}" for i in range(12)] + [f"PSL{j}" for j in range(4)] + [f"PSLB{j}" for j in range(4)] + ["VDDP", "VSS"])
a("""* kompa_sldrv: search-line drivers, on the gated periphery supply VDDP.
* Ports: KD0..KD11 CR0..CR3 KEN PSEN RSTB K0..K11 PSL0..PSL3 PSLB0..PSLB3 VDDP VSS.
* K_i = KD_i while KEN=1, else 1 (idle and precharge hold every K high: the chain's inner nodes refill).
* In reset (RSTB=0) K_i = KD_i too, and the key registers are reset to 0: every K is driven low while the
* clamps hold it low, so no K driver fights its clamp during the wake ramp (design review D14); K rises to
* its idle level only once RSTB has risen, in the first precharge after the release.
* PSL_j = CR_j and PSLB_j = not CR_j while PSEN=1, else both 0 (no parameter stack conducts).
* Loads: each K line about 25 fF (16 word rows + replica + wire), each PSL/PSLB about 25 fF (17 stacks + wire).
* K_i:    KENB = NOR(KEN, RSTN), RSTN = not RSTB (shared);  Kn_i = NOR(KD_i, KENB);  K_i = INV(Kn_i)   6T a line
* PSL_j:  NAND(CR_j, PSEN) -> INV driver                                             6T a line
* PSLB_j: NOR(CR_j, PSENB) as the driver itself, PSENB = not PSEN (shared)            4T a line
* PSL and PSLB both take two stages from PSEN, so they leave and return to 0 together.
* The late input (KENB, PSENB) sits next to the output in every series PMOS stack.""")
a(f".subckt kompa_sldrv {ports}")
a("* shared enables: KENB drives 12 NOR gates (about 19 um of gate), PSENB 4 NOR drivers (about 32 um)")
a(dev("NRN", "RSTN", "RSTB", "VSS", "VSS", "n", 0.3, comment="RSTN = not RSTB: one NOR input, not on any timed path"))
a(dev("PRN", "RSTN", "RSTB", "VDDP", "VDDP", "p", 0.6))
a(dev("NKE", "KENB", "KEN", "VSS", "VSS", "n", 0.8, comment="KENB = NOR(KEN, RSTN), sized as the former inverter for 12 NOR inputs"))
a(dev("NKR", "KENB", "RSTN", "VSS", "VSS", "n", 0.8))
a(dev("PKR", "ke", "RSTN", "VDDP", "VDDP", "p", 3.2, comment="2-stack PMOS at twice the inverter's 1.6u; RSTN is static, KEN next to the output"))
a(dev("PKE", "KENB", "KEN", "ke", "VDDP", "p", 3.2))
a(dev("NPE", "PSENB", "PSEN", "VSS", "VSS", "n", 1.0, comment="PSENB inverter, sized for 4 NOR drivers"))
a(dev("PPE", "PSENB", "PSEN", "VDDP", "VDDP", "p", 2.0))
for i in range(12):
    c1 = "NOR Kn: drives the K inverter (about 3.5 fF); PMOS 2-stack at 1.2u" if i == 0 else None
    c2 = "K driver: 25 fF in about 100 ps at tt; N 1u for the evaluate edge, P 2u for the refill edge" if i == 0 else None
    a(f"* K{i}")
    a(dev(f"NK{i}a", f"kn{i}", f"KD{i}", "VSS", "VSS", "n", 0.4, comment=c1))
    a(dev(f"NK{i}b", f"kn{i}", "KENB", "VSS", "VSS", "n", 0.4))
    a(dev(f"PK{i}a", f"kp{i}", f"KD{i}", "VDDP", "VDDP", "p", 1.2))
    a(dev(f"PK{i}b", f"kn{i}", "KENB", f"kp{i}", "VDDP", "p", 1.2))
    a(dev(f"NK{i}", f"K{i}", f"kn{i}", "VSS", "VSS", "n", 1.0, comment=c2))
    a(dev(f"PK{i}", f"K{i}", f"kn{i}", "VDDP", "VDDP", "p", 2.0))
for j in range(4):
    a(f"* PSL{j}, PSLB{j}")
    c1 = "NAND: drives the PSL inverter; 2-stack NMOS at 0.6u" if j == 0 else None
    c2 = "PSL driver: 25 fF, as the K driver" if j == 0 else None
    c3 = "PSLB NOR driver: NMOS 1u each (fall), series PMOS 3u each (rise, about a 1.5u device)" if j == 0 else None
    a(dev(f"NS{j}a", f"sn{j}", "PSEN", f"sm{j}", "VSS", "n", 0.6, comment=c1))
    a(dev(f"NS{j}b", f"sm{j}", f"CR{j}", "VSS", "VSS", "n", 0.6))
    a(dev(f"PS{j}a", f"sn{j}", "PSEN", "VDDP", "VDDP", "p", 0.6))
    a(dev(f"PS{j}b", f"sn{j}", f"CR{j}", "VDDP", "VDDP", "p", 0.6))
    a(dev(f"NPSL{j}", f"PSL{j}", f"sn{j}", "VSS", "VSS", "n", 1.0, comment=c2))
    a(dev(f"PPSL{j}", f"PSL{j}", f"sn{j}", "VDDP", "VDDP", "p", 2.0))
    a(dev(f"NPB{j}a", f"PSLB{j}", f"CR{j}", "VSS", "VSS", "n", 1.0, comment=c3))
    a(dev(f"NPB{j}b", f"PSLB{j}", "PSENB", "VSS", "VSS", "n", 1.0))
    a(dev(f"PPB{j}a", f"bp{j}", f"CR{j}", "VDDP", "VDDP", "p", 3.0))
    a(dev(f"PPB{j}b", f"PSLB{j}", "PSENB", f"bp{j}", "VDDP", "p", 3.0))
a(".ends kompa_sldrv")
open(ROOT + '/spice/kompa_sldrv.sp', 'w').write('\n'.join(L) + '\n')
print(sum(1 for l in L if l.startswith('X')))

import os as _os
ROOT = _os.environ.get("KOMPA_ROOT") or _os.path.abspath(_os.path.join(_os.path.dirname(__file__), "..", "..", ".."))
from dev import dev
L = []; a = L.append
ports = " ".join([f"D{i}" for i in range(12)] + [f"CR{j}" for j in range(4)] + ["BLEN", "BLDEN", "RSTB"] +
                 [f"BL{i}" for i in range(12)] + [f"BLP{j}" for j in range(4)] + [f"BLPB{j}" for j in range(4)] + ["VDDP", "VSS"])
a("""* kompa_wrdrv: write drivers, on the gated periphery supply VDDP.
* Ports: D0..D11 CR0..CR3 BLEN BLDEN RSTB BL0..BL11 BLP0..BLP3 BLPB0..BLPB3 VDDP VSS.
* BL_i low only while BLDEN=1 and D_i=0, else high (the row first sets to all ones with every BL high,
* then BLDEN writes the zeros through the cell's access NMOS). In reset (RSTB=0) BL_i follows D_i, which
* the reset key registers hold at 0: no BL driver fights its clamp during the wake ramp (the rule of design
* review D14 for every clamped line).
* BLP_j = CR_j and BLPB_j = not CR_j while BLEN=1, else both 0 (6T parameter cells, written from the low side).
* Loads: BL about 20 fF, BLP/BLPB about 20 fF (16 access drains + replica + wire).
* BL_i:   BLDENB = NOR(BLDEN, RSTN), RSTN = not RSTB (shared); bn_i = NOR(D_i, BLDENB); BL_i = INV(bn_i)  6T a line
* BLP_j:  NAND(CR_j, BLEN) -> INV driver                                              6T a line
* BLPB_j: NOR(CR_j, BLENB) as the driver itself, BLENB = not BLEN (shared)             4T a line
* Every pull-down that writes a 0 is at least 1.2 um (brief: at least 1 um): it must hold the bit line
* near 0 against the cell's weak pull-up seen through the 0.5 um access NMOS.""")
a(f".subckt kompa_wrdrv {ports}")
a("* shared enables: BLDENB drives 12 NOR gates (about 19 um of gate), BLENB 4 NOR drivers (about 24 um)")
a(dev("NRN", "RSTN", "RSTB", "VSS", "VSS", "n", 0.3, comment="RSTN = not RSTB: one NOR input, not on any timed path"))
a(dev("PRN", "RSTN", "RSTB", "VDDP", "VDDP", "p", 0.6))
a(dev("NDE", "BLDENB", "BLDEN", "VSS", "VSS", "n", 0.8, comment="BLDENB = NOR(BLDEN, RSTN), sized as the former inverter for 12 NOR inputs"))
a(dev("NDR", "BLDENB", "RSTN", "VSS", "VSS", "n", 0.8))
a(dev("PDR", "de", "RSTN", "VDDP", "VDDP", "p", 3.2, comment="2-stack PMOS at twice the inverter's 1.6u; RSTN is static, BLDEN next to the output"))
a(dev("PDE", "BLDENB", "BLDEN", "de", "VDDP", "p", 3.2))
a(dev("NEE", "BLENB", "BLEN", "VSS", "VSS", "n", 0.8, comment="BLENB inverter, sized for 4 NOR drivers"))
a(dev("PEE", "BLENB", "BLEN", "VDDP", "VDDP", "p", 1.6))
for i in range(12):
    c1 = "NOR bn: drives the BL inverter (about 3 fF); PMOS 2-stack at 1.2u" if i == 0 else None
    c2 = "BL driver: NMOS 1.2u writes the 0 (brief: >= 1u); PMOS 1.6u restores 20 fF high" if i == 0 else None
    a(f"* BL{i}")
    a(dev(f"NB{i}a", f"bn{i}", f"D{i}", "VSS", "VSS", "n", 0.4, comment=c1))
    a(dev(f"NB{i}b", f"bn{i}", "BLDENB", "VSS", "VSS", "n", 0.4))
    a(dev(f"PB{i}a", f"bp{i}", f"D{i}", "VDDP", "VDDP", "p", 1.2))
    a(dev(f"PB{i}b", f"bn{i}", "BLDENB", f"bp{i}", "VDDP", "p", 1.2))
    a(dev(f"NBL{i}", f"BL{i}", f"bn{i}", "VSS", "VSS", "n", 1.2, comment=c2))
    a(dev(f"PBL{i}", f"BL{i}", f"bn{i}", "VDDP", "VDDP", "p", 1.6))
for j in range(4):
    a(f"* BLP{j}, BLPB{j}")
    c1 = "NAND: drives the BLP inverter; 2-stack NMOS at 0.6u" if j == 0 else None
    c2 = "BLP driver: NMOS 1.2u writes the 0, PMOS 1.6u" if j == 0 else None
    c3 = "BLPB NOR driver: NMOS 1.2u each writes the 0; series PMOS 2.4u each" if j == 0 else None
    a(dev(f"NP{j}a", f"pn{j}", "BLEN", f"pm{j}", "VSS", "n", 0.6, comment=c1))
    a(dev(f"NP{j}b", f"pm{j}", f"CR{j}", "VSS", "VSS", "n", 0.6))
    a(dev(f"PP{j}a", f"pn{j}", "BLEN", "VDDP", "VDDP", "p", 0.6))
    a(dev(f"PP{j}b", f"pn{j}", f"CR{j}", "VDDP", "VDDP", "p", 0.6))
    a(dev(f"NBLP{j}", f"BLP{j}", f"pn{j}", "VSS", "VSS", "n", 1.2, comment=c2))
    a(dev(f"PBLP{j}", f"BLP{j}", f"pn{j}", "VDDP", "VDDP", "p", 1.6))
    a(dev(f"NPB{j}a", f"BLPB{j}", f"CR{j}", "VSS", "VSS", "n", 1.2, comment=c3))
    a(dev(f"NPB{j}b", f"BLPB{j}", "BLENB", "VSS", "VSS", "n", 1.2))
    a(dev(f"PPB{j}a", f"qp{j}", f"CR{j}", "VDDP", "VDDP", "p", 2.4))
    a(dev(f"PPB{j}b", f"BLPB{j}", "BLENB", f"qp{j}", "VDDP", "p", 2.4))
a(".ends kompa_wrdrv")
open(ROOT + '/spice/kompa_wrdrv.sp', 'w').write('\n'.join(L) + '\n')
print(sum(1 for l in L if l.startswith('X')))

import os as _os
ROOT = _os.environ.get("KOMPA_ROOT") or _os.path.abspath(_os.path.join(_os.path.dirname(__file__), "..", "..", ".."))
L = []; a = L.append
ports = " ".join([f"HITN{w}" for w in range(16)] + [f"MISSN{w}" for w in range(16)] + ["RSTB"] +
                 [f"H{w}" for w in range(16)] + ["HANY"] + [f"HA{i}" for i in range(4)] + ["VDDP", "VSS"])
a("""* kompa_encoder: match flags and priority encoder, on the gated periphery supply VDDP.
* Ports: HITN0..HITN15 MISSN0..MISSN15 RSTB H0..H15 HANY HA0..HA3 VDDP VSS.
* Flag w: an SR latch, set while HITN_w is low, reset while MISSN_w is low, held while both are high
* (the sense latch's reset state), forced to 0 while RSTB is low (reset wins over set).
*   H_w = not((HITN_w and X_w) or RSTBB)   kit a21oi_1     X_w = not(H_w and MISSN_w)   kit nand2_1
*   X_w = not H_w in every state; it serves the encoder as the flag's complement for free.
*   H_w is the flag itself: one gate from HITN to H (the access path); a21oi_1 drives 10 fF plus
*   three encoder inputs.
* HANY = any flag; HA = index of the lowest flagged word, 0 when none. Binary tree on "none" and
* "any" signals of alternating polarity, so every stage is one inverting kit gate:
*   pairs  p: N2_p = NOR(H2p, H2p+1) (none in pair);  e_p = NOR(H2p, X2p+1) = bit 0 of the pair
*   quads  q (pairs a<b): A4 = NAND(N2a, N2b);  b0B = a21oi(N2a, e_b, e_a);  b1B = nand2b(A_N=N2b, B=N2a)
*   octs   o (quads c<d): N8 = NOR(A4c, A4d);  b0 = o21ai(A4c, b0B_d, b0B_c);  b1 likewise;
*                         b2 = nor2b(A=A4c, B_N=A4d)
*   top    (octs 0<1):    HA0..2 = a21o(N8_0, b_o1, b_o0);  HA3 = nor2b(A=N8_1, B_N=N8_0);
* HANY is an SR latch of its own, like a flag: set while any HITN is low, reset only while every MISSN is
* low, so between two searches that hit different words it stays high with no dip (a wake-up interrupt
* must not see a false edge); the old flag clearing and the new one setting never pass through "none".
*   HITANYN = AND(HITN0..15) (nand4 x4, nor4)   MISSALLN = OR(MISSN0..15) (nor4 x4, nand4)
*   HANY = not((HITANYN and XANY) or RSTBB)  a21oi_1     XANY = not(HANY and MISSALLN)  nand2_1
* Outputs HA (a21o_1 and nor2b_1 output stages) and HANY (a21oi_1) drive 10 fF; no further buffering.
* Requires the kit's sg13g2_stdcell.spice (included by the deck).""")
a(f".subckt kompa_encoder {ports}")
a("* RSTBB: drives 16 a21oi B1 inputs (about 30 um of gate): kit inv_2")
a("XRB rstbb RSTB VDDP VSS sg13g2_inv_2")
a("* flags")
for w in range(16):
    a(f"XL{w} H{w} HITN{w} x{w} rstbb VDDP VSS sg13g2_a21oi_1")
    a(f"XX{w} x{w} H{w} MISSN{w} VDDP VSS sg13g2_nand2_1")
a("* pairs")
for p in range(8):
    a(f"XN2_{p} n2_{p} H{2*p} H{2*p+1} VDDP VSS sg13g2_nor2_1")
    a(f"XE{p} e{p} H{2*p} x{2*p+1} VDDP VSS sg13g2_nor2_1")
a("* quads")
for q in range(4):
    pa, pb = 2*q, 2*q+1
    a(f"XA4_{q} a4_{q} n2_{pa} n2_{pb} VDDP VSS sg13g2_nand2_1")
    a(f"XQ0_{q} q0b_{q} n2_{pa} e{pb} e{pa} VDDP VSS sg13g2_a21oi_1")
    a(f"XQ1_{q} q1b_{q} n2_{pb} n2_{pa} VDDP VSS sg13g2_nand2b_1")
a("* octs")
for o in range(2):
    c, d = 2*o, 2*o+1
    a(f"XN8_{o} n8_{o} a4_{c} a4_{d} VDDP VSS sg13g2_nor2_1")
    a(f"XO0_{o} o0_{o} a4_{c} q0b_{d} q0b_{c} VDDP VSS sg13g2_o21ai_1")
    a(f"XO1_{o} o1_{o} a4_{c} q1b_{d} q1b_{c} VDDP VSS sg13g2_o21ai_1")
    a(f"XO2_{o} o2_{o} a4_{c} a4_{d} VDDP VSS sg13g2_nor2b_1")
a("* top: outputs")
for k in range(3):
    a(f"XHA{k} HA{k} n8_0 o{k}_1 o{k}_0 VDDP VSS sg13g2_a21o_1")
a("XHA3 HA3 n8_1 n8_0 VDDP VSS sg13g2_nor2b_1")
a("* any-hit latch")
for g in range(4):
    hitn = " ".join(f"HITN{4*g+i}" for i in range(4))
    missn = " ".join(f"MISSN{4*g+i}" for i in range(4))
    a(f"XHG{g} hg{g} {hitn} VDDP VSS sg13g2_nand4_1")
    a(f"XMG{g} mg{g} {missn} VDDP VSS sg13g2_nor4_1")
a("XHAN hitanyn hg0 hg1 hg2 hg3 VDDP VSS sg13g2_nor4_1")
a("XMAN missalln mg0 mg1 mg2 mg3 VDDP VSS sg13g2_nand4_1")
a("XHANY HANY hitanyn xany rstbb VDDP VSS sg13g2_a21oi_1")
a("XXANY xany HANY missalln VDDP VSS sg13g2_nand2_1")
a(".ends kompa_encoder")
open(ROOT + '/spice/kompa_encoder.sp', 'w').write('\n'.join(L) + '\n')

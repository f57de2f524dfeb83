* kompa_sense -- per-row precharge, chain foot and StrongARM sense latch of KOMPA-MATCH (on VDDP)
* Ports: DML FOOT PML PREB FEN SAE REF SLP HITN MISSN VDDP VSS
*   DML    data match line, top of the 12-link NAND chain (precharged high, falls on a hit)
*   FOOT   bottom node of the chain; the foot NMOS ties it to VSS while EN = PML and FEN
*   PML    parameter match line (precharged high; stays high only for an equal ones count)
*   PREB   precharge, active low: DML and PML to VDDP
*   FEN    foot enable (after the replica PML fell)
*   SAE    sense enable: the latch compares DML with REF while SAE is high, outputs high while low
*   REF    reference, about VDDP/2
*   SLP    sleep (always-on): clamps DML and PML to VSS
*   HITN   falls when DML < REF;  MISSN falls when DML > REF
.subckt kompa_sense DML FOOT PML PREB FEN SAE REF SLP HITN MISSN VDDP VSS
* --- precharge: DML (about 30 fF with the chain) and PML (about 10 fF) restore in well under 1 ns
XPD DML PREB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XPP PML PREB VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
* --- EN = PML and FEN: static NAND2 + inverter (switches at about VDDP/2, so a PML that fell to
* 0.3*VDDP leaves the foot off); FEN, the late input, sits next to the output; small, one load each
XNA1 ENB FEN NA VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XNA2 NA PML VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XPA1 ENB FEN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XPA2 ENB PML VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
* inverter drives the 1u foot gate
XIP EN ENB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XIN EN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
* foot: 13th device of the chain, wide so that the 12 links set the discharge time
XFT FOOT EN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* --- DML keeper: holds a mismatching DML against charge sharing into the chain's inner nodes (they
* precharge through NMOS links only to about VDD-Vt and creep up after PRE ends) and leakage through
* the break; the inverter is skewed high (strong PMOS) so the keeper lets go early in a match discharge
XKI KB DML VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XKN KB DML VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* keeper: very weak (W 0.15u, L 2u), about 1 uA against the chain's tens of uA
XKP DML KB VDDP VDDP sg13_lv_pmos w=0.15u l=2u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* --- sleep clamps (gate on always-on SLP): minimum, Lmin (lowest off-state leakage while active)
XCD DML SLP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XCP PML SLP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* --- StrongARM latch. Tail on SAE.
XMT S SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* input pair: W*L = 0.3 um2 each, sigma(dVt) about 7 mV a device (Avt 3.9 mV*um), for an offset
* under 40 mV over 30 samples, with a gate small enough to keep the kickback into the floating DML
* low; DML side drives node P (and MISSN), REF side node R (and HITN)
XMI1 P DML S VSS sg13_lv_nmos w=1u l=0.3u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMI2 R REF S VSS sg13_lv_nmos w=1u l=0.3u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* cross-coupled NMOS and PMOS: 0.5u / 0.3u, L=0.2u for less latch offset than Lmin
XMN1 MISSN HITN P VSS sg13_lv_nmos w=0.5u l=0.2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMN2 HITN MISSN R VSS sg13_lv_nmos w=0.5u l=0.2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMP1 MISSN HITN VDDP VDDP sg13_lv_pmos w=0.3u l=0.2u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMP2 HITN MISSN VDDP VDDP sg13_lv_pmos w=0.3u l=0.2u ad=0.087p as=0.087p pd=1.18u ps=1.18u
* reset to VDDP while SAE is low: outputs and both inner nodes (no memory from the last decision)
XR1 MISSN SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XR2 HITN SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XR3 P SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XR4 R SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
.ends kompa_sense

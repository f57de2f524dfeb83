* kompa_cell10r -- replica parameter cell of KOMPA-MATCH (replica row, row 17)
* Ports: BLP BLPB WL PSL PSLB PML G VDD VSS
*   as kompa_cell10; G drives the storage gates of both compare stacks: G = VDD in one cell of the
*   replica row (one stack conducts for any searched bit, PSL or PSLB is high) and VSS in the other
*   three, so the replica PML always falls as a one-bit mismatch. The 6T latch is kept as load on
*   BLP/BLPB/WL (WL tied to VSS in the core); Q and QB are not used.
.subckt kompa_cell10r BLP BLPB WL PSL PSLB PML G VDD VSS
* 6T as in kompa_cell10 (same line loads)
XMA1 Q WL BLP VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMA2 QB WL BLPB VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMP1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMP2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* XMN1's gate is tied to VDD: the never-written latch sits at Q=0, QB=1 (no metastable start)
XMN1 Q VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* compare stacks as in kompa_cell10, storage gates on G
XMS1 PML G M1 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMS2 M1 PSLB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMS3 PML G M2 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMS4 M2 PSL VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
.ends kompa_cell10r

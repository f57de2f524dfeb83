* kompa_cell10 -- 10T NOR-type parameter cell of KOMPA-MATCH (one bit of the stored ones count)
* Ports: BLP BLPB WL PSL PSLB PML VDD VSS
*   BLP, BLPB  differential write lines (BLP = stored bit), driven in the write cycle of the row
*   WL         word line, the same WL as the row's data cells
*   PSL, PSLB  search lines of this count bit (both 0 in precharge; PSL = key count bit at PSEN)
*   PML        the row's parameter match line (precharged high, pulled down on a differing bit)
* Storage nodes Q (1 = stored 1) and QB. Stacks PML-(Q)-(PSLB)-VSS and PML-(QB)-(PSL)-VSS.
.subckt kompa_cell10 BLP BLPB WL PSL PSLB PML VDD VSS
* access NMOS pair: 0.3u to beat the weak pull-ups at sf_cold; Lmin (lowest Ioff on this kit)
XMA1 Q WL BLP VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMA2 QB WL BLPB VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
* pull-ups: weak (minimum W, L=0.5u) so the access pulls the 0 side down; long L cuts leakage
XMP1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMP2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* pull-downs: minimum
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
* compare stacks: storage gate at PML, search gate at VSS; 0.4u for a one-bit-mismatch PML fall
* well inside the 1 ns FEN budget at ss_cold
XMS1 PML Q M1 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMS2 M1 PSLB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMS3 PML QB M2 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMS4 M2 PSL VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
.ends kompa_cell10

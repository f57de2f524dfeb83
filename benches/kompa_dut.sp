* kompa_dut: the macro as every KOMPA-MATCH bench instantiates it: kompa_top and the levels above the leaf
* blocks, fed from {vdd}, each output loaded by 10 fF. Included by the bench decks. The always-on domain
* starts from the .ic lines that scripts/kompa_cases.py writes with the array's contents. The benches'
* sources drive the pins directly: with every input through a kit buffer the search deck stopped with
* 'timestep too small' at ff_hot and fs_hot (notes/timestep_too_small.md, item 15; signoff/pending,
* input_buffers).
.include ../spice/kompa_top.sp
.include ../spice/kompa_core.sp
.include ../spice/kompa_popcount.sp
VDD VDD 0 {vdd}
XDUT CLK WE SE VALID SLEEP TEST ADDR0 ADDR1 ADDR2 ADDR3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 HIT0 HIT1 HIT2 HIT3 HIT4 HIT5 HIT6 HIT7 HIT8 HIT9 HIT10 HIT11 HIT12 HIT13 HIT14 HIT15 HITANY HITADDR0 HITADDR1 HITADDR2 HITADDR3
+ TDONE TPASS TFAIL0 TFAIL1 TFAIL2 TFAIL3 VDD 0 kompa_top
CLHIT0 HIT0 0 10f
CLHIT1 HIT1 0 10f
CLHIT2 HIT2 0 10f
CLHIT3 HIT3 0 10f
CLHIT4 HIT4 0 10f
CLHIT5 HIT5 0 10f
CLHIT6 HIT6 0 10f
CLHIT7 HIT7 0 10f
CLHIT8 HIT8 0 10f
CLHIT9 HIT9 0 10f
CLHIT10 HIT10 0 10f
CLHIT11 HIT11 0 10f
CLHIT12 HIT12 0 10f
CLHIT13 HIT13 0 10f
CLHIT14 HIT14 0 10f
CLHIT15 HIT15 0 10f
CLHITANY HITANY 0 10f
CLHITADDR0 HITADDR0 0 10f
CLHITADDR1 HITADDR1 0 10f
CLHITADDR2 HITADDR2 0 10f
CLHITADDR3 HITADDR3 0 10f
CLTDONE TDONE 0 10f
CLTPASS TPASS 0 10f
CLTFAIL0 TFAIL0 0 10f
CLTFAIL1 TFAIL1 0 10f
CLTFAIL2 TFAIL2 0 10f
CLTFAIL3 TFAIL3 0 10f
* Simulator accuracy (notes/timestep_too_small.md, notes/sim_speed.md): Gear integration, reltol 1e-3,
* trtol 20 with ngspice's own chgtol 1e-14, abstol 100 pA, 100 pS from every node to ground (rshunt: at most
* 2.2 uA over the macro's nodes at 1.32 V, against about 150 uA of mean active current), KLU. Each bench's
* tran line names its largest step. trtol 20 takes about 30% fewer Newton iterations than ngspice's own 7;
* the whole search pattern read the same flags with it at all five corners (README, run S3).
.options method=gear reltol=1e-3 trtol=20 abstol=1e-10 klu rshunt=1e10

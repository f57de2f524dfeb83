# KOMPA-MATCH blocks and their ports

One hand-written block a file under spice/. Buses are spelled out bit by bit with
the bit number appended (D0 is the least significant bit). Supplies come last in every port list.

Supplies: VDD is the always-on supply (array, row write supplies WS, always-on gates); VDDP is the
periphery supply behind the PMOS header; VSS is ground. A block on VDDP names its supply port VDDP.
Nothing on VDD is driven from VDDP except through a gate that one always-on input (RSTB, or the sleep
latch's own state for BUSY) holds in a state with no current path when its other inputs float.

Signal conventions: active-high unless the name ends in N or B. Bit 0 of a data word sits next to the
chain's foot, so a break at bit 0 is the worst case for match-line droop (design review, D6).

| block | ports | function |
|---|---|---|
| kompa_cell7 | BL WL WS WG K NT NB VDD VSS | 7T data cell. Q=1 stores a 1. Access NMOS BL-Q (gate WL). Q-side PMOS from VDD, Q-side NMOS into WG, QB-side PMOS from WS. A write raises WG and drops WS first, so the row sets to all ones with no ratioed fight (design review D16). Links NT-NB: one NMOS gated by QB, one by K; the link is open only for a stored 1 under K=0. |
| kompa_cell7r | BL WL WS WG K NT NB VDD VSS | replica data cell: the same devices; QB link gate to VDD, K link gate to VSS (one conducting device a link). |
| kompa_cell10 | BLP BLPB WL PSL PSLB PML VDD VSS | 10T parameter cell: 6T with access from BLP to Q and BLPB to QB; stacks PML-(Q)-(PSLB)-VSS and PML-(QB)-(PSL)-VSS: PML is pulled down when the stored bit differs from the searched bit. |
| kompa_cell10r | BLP BLPB WL PSL PSLB PML G VDD VSS | replica parameter cell: the storage gates of both stacks are G (VDD in one cell of the replica row, VSS in the other three), so exactly one stack conducts for any count. |
| kompa_sense | DML FOOT PML PREB FEN SAE REF SLP HITN MISSN VDDP VSS | per row: PMOS precharge of DML and PML while PREB is low; chain foot FOOT-VSS enabled by EN = PML and FEN; StrongARM latch comparing DML with REF while SAE is high, both outputs high while SAE is low; HITN falls when DML < REF, MISSN when DML > REF. Clamps DML and PML to VSS while SLP is high. |
| kompa_sense_r | DML FOOT PML PREB FEN SAE REF SLP HITN MISSN VDDP VSS | replica sense: the same, with the EN gate's PML input tied to VDDP (the foot follows FEN alone, through the same gate). |
| kompa_core | BL0..11 BLP0..3 BLPB0..3 K0..11 PSL0..3 PSLB0..3 WL0..15 WS0..15 WG0..15 PREB FEN SAE REF SLP HITN0..15 MISSN0..15 RPML RDML VDD VDDP VSS | 16 instances of the word row kompa_core_row (12 kompa_cell7, 4 kompa_cell10, kompa_sense; cells XB0..11, XP0..3 in instances XR0..15) and the replica row (12 kompa_cell7r, 4 kompa_cell10r, kompa_sense_r; its WL and WG at VSS, WS at VDD). Chain: DML - bit 11 - ... - bit 0 - FOOT. RPML and RDML are the replica row's PML and DML. Holds the estimated wire loads. |
| kompa_fa | A B CI S CO VDDP VSS | static mirror full adder (28T). |
| kompa_popcount | D0..11 VALID WE C0..3 VDDP VSS | ones count of D from kompa_fa; C = 1111 when WE=1 and VALID=0. |
| kompa_sldrv | KD0..11 CR0..3 KEN PSEN RSTB K0..11 PSL0..3 PSLB0..3 VDDP VSS | K = KD while KEN=1 or RSTB=0 (the key registers are then reset, so every K is low in reset: design review D14), else all ones; PSL = CR and PSLB = not CR while PSEN=1, else all zeros. |
| kompa_wrdrv | D0..11 CR0..3 BLEN BLDEN RSTB BL0..11 BLP0..3 BLPB0..3 VDDP VSS | BL low only while BLDEN=1 and D=0, else high, and BL = D (low, registers reset) while RSTB=0; BLP = CR and BLPB = not CR while BLEN=1, else both low. |
| kompa_decoder | A0..3 WLEN WSEN WL0..15 WSD0..15 VDDP VSS | WL of word A while WLEN=1; WSD of word A while WSEN=1 (WSD asks the header to drop that row's WS). |
| kompa_timing | CLK SRCH WRT RSTB RPML RDML PREB KEN PSEN FEN SAE WLEN WSEN BLEN BLDEN REF BUSY READY VDDP VSS | search and write phases from CLK and the registered cycle type, FEN and SAE from the replica row, REF by charge sharing of two MIM capacitors; PREB held high and WLEN low while RSTB is low; BUSY from a command's start to its own end (SAE up, or WEND); READY once the first precharge after the release is done. |
| kompa_encoder | HITN0..15 MISSN0..15 RSTB H0..15 HANY HA0..3 VDDP VSS | flag of each word: an SR latch set by HITN low, reset by MISSN low, holding while both are high, cleared while RSTB is low; HANY; HA = lowest flagged word. |
| kompa_header | SLEEP BUSY VDDP SLP RSTB SLEEPB WL0..15 K0..11 PSL0..3 PSLB0..3 BL0..11 BLP0..3 BLPB0..3 WSD0..15 WS0..15 WG0..15 H0..15 HANY HA0..3 HIT0..15 HITANY HITADDR0..3 VDD VSS | always-on: SLEEPB (SLEEP inverted, undelayed, gates WE and SE), a sleep latch that takes SLEEP's rise about 1.5 ns late and only while BUSY is low, PMOS header VDD to VDDP, line clamps, SLP and RSTB, WS and WG drivers, output gating. |
| kompa_top | CLK WE SE VALID SLEEP TEST ADDR0..3 D0..11 HIT0..15 HITANY HITADDR0..3 TDONE TPASS TFAIL0..3 VDD VSS | the macro. WE and SE are gated by READY and SLEEPB ahead of the command registers, so an edge before READY or while SLEEP is high takes no command. |

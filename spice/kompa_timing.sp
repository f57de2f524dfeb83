* kompa_timing: search and write phases of KOMPA-MATCH, on the gated periphery supply VDDP.
*
* Ports: CLK SRCH WRT RSTB RPML RDML PREB KEN PSEN FEN SAE WLEN WSEN BLEN BLDEN REF VDDP VSS
*   CLK        the macro's clock (a search evaluates in its high half, precharges in its low half)
*   SRCH, WRT  registered cycle type (SE and not WE, WE), valid a clock-to-q after CLK rises
*   RSTB       periphery reset from the always-on domain (low while the clamps hold)
*   RPML, RDML the replica row's parameter and data match lines
*   PREB       low = precharge DML and PML      KEN   1 = K lines carry the key, 0 = all K high
*   PSEN       1 = PSL/PSLB carry the count     FEN   1 = chain feet enabled where PML stayed high
*   SAE        1 = sense latches evaluate       WLEN, WSEN, BLEN, BLDEN: write phases
*   REF        about VDDP/2 by charge sharing of two equal capacitors each cycle, no static current
*
* One search (CLK rises at 0): CLKD = CLK delayed past the registers' clock-to-q, so SPH = SRCH and CLKD
* never glitches on the previous cycle's type. K lines take the key at once while PRE still holds the match
* lines; a replica K line (the K driver's load) tells when the keys have settled, and only then PRE ends
* (design review D6). PSEN follows PRE's end, so the count reaches PSL/PSLB on lines that are no longer
* precharged (design review D2: the count was registered with the key a full cycle of setup earlier).
* FEN waits for the replica PML, wired as a one-bit mismatch, to fall below a low trip point, plus a margin;
* SAE waits for the replica chain (every link on) to pull RDML below the same low trip point, plus a margin.
* At CLK falling: SPH falls, PSEN, FEN and SAE fall in that order, and PRE returns only after SAE has fallen
* (the OR with SAE), so the sense latches reset into their hold state before the lines move (design review D4).
*
* One write: WPH = WRT and CLKD. BLP/BLPB carry the code for the whole phase (BLEN); WSEN drops the row's WS
* for t_ws, and WL rises one delay after WS fell, with every BL high (with WL first, QB could only fall to
* about Q + |Vtp| and the set stalled: notes/kompa_cell7_set.md); the row sets to all ones through its PMOS;
* BLDEN puts the zeros on BL t_gap after WS is back; WL falls t_wl after the phase began, whatever CLK does,
* so a write has ended well before an entry into sleep acts (second review, case 1).
*
* Every path starts from CLK and the registered type, which RSTB holds at 0: nothing moves while the
* clamps hold, and no write or search starts before the first CLK edge after the release.

* Delay element: two of the kit's delay gates (sg13g2_dlygate4sd3_1: an inverter, two L=0.5u inverters, an
* output inverter; one gate is the 0.37 ns tt / 0.45 ns ss_cold of CLKD below); it tracks the process like the
* cells it times. With it FEN and SAE come within 2% of the element it replaced (kompa_timing_tb at tt, ss_cold
* and ff_hot): a long-channel inverter (L=2.5u) driven straight by a gate output into a node of about 2 fF,
* which its input edge coupled hard (1.85 V on a 1.32 V supply in one saved run), and at which whole-macro
* runs stopped with 'timestep too small' (notes/timestep_too_small.md, items 8 and 12).
.subckt kompa_timing_dly Y A VDDP VSS
XD1 M A VDDP VSS sg13g2_dlygate4sd3_1
XD2 Y M VDDP VSS sg13g2_dlygate4sd3_1
.ends kompa_timing_dly

* Low-trip detector: an inverter whose NMOS is weak, so its output rises only when the input line is well down
* (about 0.35 VDDP): a match line that crosses it is far below any EN gate's or latch's decision level.
.subckt kompa_timing_lodet Y A VDDP VSS
XP1 Y A VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ strong pull-up: trip point low
XN1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  $ weak pull-down
.ends kompa_timing_lodet

.subckt kompa_timing CLK SRCH WRT RSTB RPML RDML PREB KEN PSEN FEN SAE WLEN WSEN BLEN BLDEN REF VDDP VSS
* --- phases of the cycle ---
XCD CLKD CLK VDDP VSS sg13g2_dlygate4sd3_1          $ 0.37 ns tt / 0.45 ns ss_cold, more than the flops' tcq (0.16 / 0.25)
XSPH SPH SRCH CLKD RSTB VDDP VSS sg13g2_and3_1       $ search phase (RSTB: nothing while the clamps hold)
XWPH WPH WRT CLKD RSTB VDDP VSS sg13g2_and3_1        $ write phase

* --- search ---
XKEN KEN SPH VDDP VSS sg13g2_buf_2                    $ drives the 12 K drivers' enables and the replica K driver
* replica K line: the K driver's own gate into the K line's load (about 25 fF: 16 link gates and the wire)
XKR KREP KEN VDDP VSS sg13g2_inv_2
XKRC VSS KREP VSS VSS sg13_lv_nmos w=2.0u l=1.0u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ ~25 fF gate load, as a K line
XKS KSET KREP VDDP VSS sg13g2_inv_1                   $ KSET = the replica K line has fallen
XPRE PREB SPH KSET SAE VDDP VSS sg13g2_a21o_1        $ precharge off once keys settled; back on only after SAE falls
XPSD PSEN0 PREB SPH VDDP VSS sg13g2_and2_1           $ PSEN after PRE's end, within the search phase
XPSB PSEN PSEN0 VDDP VSS sg13g2_buf_2                 $ drives the 8 PSL/PSLB drivers' enables
XRPD RPMLD RPML VDDP VSS kompa_timing_lodet           $ the replica (slowest) mismatch has fallen
XFE0 FEN0 PSEN RPMLD VDDP VSS sg13g2_and2_1
XFED FEN1 FEN0 VDDP VSS kompa_timing_dly              $ margin: the real one-bit mismatches fall a little further
XFEB FEN FEN1 VDDP VSS sg13g2_buf_2                   $ 17 EN gates
XRDD RDMLD RDML VDDP VSS kompa_timing_lodet           $ the replica chain (all links on) has pulled RDML down
XSA0 SAE0 FEN RDMLD VDDP VSS sg13g2_and2_1
XSAD SAE1 SAE0 VDDP VSS kompa_timing_dly              $ margin: the matching DMLs are below REF - 200 mV
XSAB SAE SAE1 VDDP VSS sg13g2_buf_4                   $ 17 latch tails

* --- reference by charge sharing: CA (on REF, with the 17 latch inputs) to VDDP and CB to 0 while the
* search phase is off, shorted together while it is on (non-overlapping: SPHD lags SPH) ---
XSPD SPHD SPH VDDP VSS sg13g2_dlygate4sd1_1
XSOR SOR SPH SPHD VDDP VSS sg13g2_or2_1               $ charging off while either phase signal is high
XSAN SAN SPH SPHD VDDP VSS sg13g2_and2_1              $ sharing on only while both are high
XSANB SANB SAN VDDP VSS sg13g2_inv_1
XSORB SORB SOR VDDP VSS sg13g2_inv_1
XRP REF SOR VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ charges CA to VDDP
XRN RB SORB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u   $ empties CB
XTN REF SAN RB VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u    $ share: passes mid-rail
XTP REF SANB RB VDDP sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ both ways
* CA and CB are MOS gate capacitors, each kept in inversion over its swing: CA an NMOS on VSS (REF swings
* 1.2 to 0.6 V), CB a PMOS on VDDP (RB swings 0 to 0.6 V), so both stay near Cox*W*L (the kit's MIM model
* gives a tenth of the MIM's book density in ngspice here: notes/ref_caps.md).
XCA VSS REF VSS VSS sg13_lv_nmos w=8u l=4u ad=2.32p as=2.32p pd=16.6u ps=16.6u     $ ~490 fF: the 17 latches kick ~28 fC out of REF (~55 mV)
XCB VDDP RB VDDP VDDP sg13_lv_pmos w=12.5u l=4u ad=3.63p as=3.63p pd=25.6u ps=25.6u   $ matched to CA plus the REF wire and latch inputs (~45 fF), by simulation

* --- write ---
XWD1 WS1 WPH VDDP VSS kompa_timing_dly                $ WS falls first; WL follows one delay later
XWD2 WS2 WS1 VDDP VSS kompa_timing_dly
XWD3 WS3 WS2 VDDP VSS kompa_timing_dly                $ t_ws = 3 delays: WL is up for two with WS down (sf_cold needs 1.04 ns)
XWSE WSEN WS3 WPH VDDP VSS sg13g2_nor2b_1             $ WSEN = WPH and not WS3
XWD4 WS4 WS3 VDDP VSS kompa_timing_dly                $ t_gap: WS is back at VDD before BL moves
XBLD BLDEN WPH WS4 VDDP VSS sg13g2_and2_1
XWD5 WS5 WS4 VDDP VSS kompa_timing_dly
XWD6 WS6 WS5 VDDP VSS kompa_timing_dly
XWD7 WEND WS6 VDDP VSS kompa_timing_dly               $ t_wl: the zeros have passed through the access NMOS
XWLE WLEN WEND WS1 VDDP VSS sg13g2_nor2b_1            $ WLEN = WS1 and not WEND: WL rises once WS is down
XBLE BLEN WPH VDDP VSS sg13g2_buf_1
.ends kompa_timing

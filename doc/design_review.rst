KOMPA-MATCH design review table
===============================

The findings D1 to D31 of the design review (the plan's three rounds, the review of the first macro
that landed, the reviews of the changed plan and the review of the first benches), each with what answers it in the project, the run that shows it and that run's result. A run is
named by its command and corner; every figure is from the schematic netlist (no block is drawn yet).
Findings whose bench is not built yet (the margin bench and the race sweeps) say so and stay on
signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 14 40 24 22

   * - finding
     - what answers it
     - run
     - result
   * - D1 the replica row could never fire SAE
     - kompa_cell7r (QB link gate at VDD, K link gate at VSS), kompa_cell10r (one cell with both storage
       gates at VDD, three at VSS: one stack conducts for any count), kompa_sense_r with its foot on FEN
       alone; RPML and RDML reach only kompa_timing
     - the search bench at tt: every search must complete and set its flags
     - see the README's results table (row search_typical)
   * - D2 parameter lines driven from an unsettled count
     - kompa_popcount counts D before the input register; the count is registered with the key; PSL and
       PSLB leave 0 only at PSEN, after PRE has ended (kompa_timing, kompa_sldrv)
     - the search pattern: back-to-back keys of different counts (0x007 then 0x00F), a search right after
       a VALID=0 write (cycles 51 and 52), keys that cover a stored word with more ones (a count bit
       stuck shows as a false hit); the planted fault tests/faults/popcount_stuck.patch
     - see the README (search_typical and the fault); the first search after the wake is right at every
       corner (wake bench, run A1)
   * - D3 writing a 1 through the single NMOS access fails cold
     - kompa_cell7's write: WS drops and WG rises, then WL comes up with every BL high (the row sets to
       all ones through its PMOS and the access, with no pull-down left on Q), WS and WG return, BL
       writes the zeros through the NMOS (D16); notes/kompa_cell7_set.md
     - the search pattern writes 0xFFF over 0x000 and back at word 7 (cycles 0, 8, 44, 48) and every
       word over its complement (D15); at tt in search_typical
     - see the README: the search bench at every corner (search_corners)
   * - D4 sense latch and flag latch changing hands on one edge
     - a StrongARM latch that resets (both outputs high) while SAE is low; flags are SR latches set by HITN
       and reset by MISSN that hold while both are high (kompa_encoder); PRE returns only after SAE has
       fallen (kompa_timing)
     - the search pattern: a hit followed by a write and an idle cycle (cycles 43 to 45: flags hold), a
       hit followed by a search that hits nothing (cycles 46 and 47: flags clear)
     - see the README (search_typical)
   * - D5 precharge devices on VDD driven from VDDP
     - the sense blocks sit on VDDP; the timing block is held by RSTB; the always-on gates that take VDDP
       inputs (WS drivers, output gates) have an RSTB-gated stack that fixes their output in reset
     - the sleep bench at ff_hot (benches/sleep.sp) and the wake bench's supply current at every corner
       (benches/wake.sp), run A1
     - sleep current 0.80 uA over the last microsecond; during the wake ramp the macro's current peaks at
       3.9 (ss_cold) to 9.2 mA (ff_hot) and VDDP is full 10 ns after SLEEP falls at every corner
   * - D6 match-line droop when precharge ends before the keys settle
     - PRE ends only after a replica K line has fallen, driven by the K driver's own gates and loaded by
       16 link gates and the wire like a real K line (kompa_timing); a weak DML keeper in kompa_sense
       (notes/kompa_sense_dml_droop.md)
     - the margin bench on its fixture (row 1 stores 0x001 under key 0x002, the break next to the foot,
       read after a search that hit it), run F2 and the CI; the whole-macro bench (read after a miss),
       runs M4 and M5
     - row 1's DML stands 452 to 464 mV above REF at its latch's decision at ff_hot and 419 to 426 mV at
       ss_cold on the fixture (run F2), and 465 to 474 and 423 to 429 mV on the whole macro, 30 mismatch
       samples a corner each
   * - D7 periphery, flags and sequencer waking in a random state
     - every register is a resettable flip-flop held by RSTB; RSTB clears the flags and gates the search
       and write phases; the search bench starts asleep and wakes at 2 ns, so every run starts from the
       reset
     - the sleep bench at ff_hot, runs A1 and L1: flags, HITANY and HITADDR read just before the first
       search after the wake, and at eight instants of the sleep; the sequencer is the third milestone
     - flags_after_wake_errors 0, outputs_in_sleep_errors 0; the sequencer's part is pending (sequencer)
   * - D8 sense margin measured on the core alone
     - the margin bench runs on a fixture of the blocks that set the margin: the timing block with its
       REF capacitors, the search-line drivers, the replica row, three whole word rows, all 16 sense
       blocks and the encoder, with mismatch over all of it, and takes each latch's offset in the same run
       (notes/margin_fixture.md); the whole-macro bench, since removed, is its cross-check
       (notes/margin_bench.md)
     - benches/margin_fix.sp at ff_hot and ss_cold, 30 samples each, in the sign-off configuration (run
       F2); the whole-macro bench of commit 07a4a7e, 30 samples each (runs M4 and M5)
     - margin_mv 428.3 mV (ff_hot) and 400.9 mV (ss_cold) at worst on the fixture, against 120, and 467.0
       and 402.1 mV on the whole macro, whose decisions all follow a miss; the latch favours its last
       decision through the flag latch's load (pending latch_flag_hysteresis)
   * - D9 the 0.161 fraction needs contents redrawn
     - the model_fraction bench of the third milestone
     - none
     - not built yet (pending)
   * - D10 SLEEP raised in the cycle after the last write (second review, case 1)
     - kompa_header's sleep latch takes SLEEP's rise about 1.5 ns late and only while kompa_timing's BUSY
       is low, and BUSY holds from a write's start until its WL has fallen (WEND); SLEEPB refuses
       commands at later edges (D17)
     - `scripts/runblock benches/blocks/kompa_header_tb.sp C` for ss_cold, tt and ff_hot: SLEEP rising
       while BUSY is high is held until BUSY falls; kompa_timing_tb: BUSY falls after WEND with CLK held
     - BLOCK PASS at each (notes/kompa_header.md, notes/ref_caps.md); the sleep bench at ff_hot (run A1),
       SLEEP 0.2 ns after the edge that samples the last write: that word read back whole
       (last_write_errors 0, preloaded 0x277, written 0xD88) and every word intact (readback_errors 0)
   * - D11 the wake bench could start from a VDDP still charged (second review, case 2)
     - rule in the wake and sleep benches' descriptions: a bench switch empties VDDP and the periphery to
       0 V, opened before SLEEP falls; the header is sized for VDDP from 0 V
     - the wake bench at every corner (VDDP and the periphery at 0 V, the switch opened 1 ns before SLEEP
       falls), run A1; the sleep bench reaches VDDP's long-sleep level by itself before its window (D27)
     - vddp_start_mv 0.15 to 1.15; t_wake_ns 24.99 (ff_hot) to 31.89 (ss_cold), met at every corner
   * - D12 SLEEP rising at the sampling edge still split a write
     - SLEEP's rise delayed by four always-on delay gates (1.7 ns at ss_cold, 1.2 ns at ff_hot) into the
       BUSY-gated latch; the command register refuses a command on the undelayed SLEEPB
     - header block bench (delay and BUSY hold); the sweep bench benches/sleep_edge.sp (SLEEP's rise from
       0.3 ns before to 0.1 ns after a write's edge in 50 ps steps, then 0.4, 0.7 and 1 ns after it, 12
       points; 27 points in runs S1 and C5) at ss_cold, sf_cold and ff_hot, the project's row sleep_edge
       in the sign-off configuration
     - BLOCK PASS at ss_cold, tt and ff_hot; the sleep bench's case (SLEEP 0.2 ns after the edge) kept
       the write whole at ff_hot (run A1); split_words 0 at ss_cold, ff_hot and sf_cold (run S1,
       notes/race_benches.md, the words read in sleep once the reset has engaged), and again in the
       clean-clone CI run C5 (11.5 to 15.9 minutes a corner); with 12 points (run S2, notes/race_benches.md)
       split_words 0 at all three, 9, 7 and 7 writes taken, 4.3 to 4.8 minutes a corner
   * - D13 the first edge after the release could take a command too early
     - READY (kompa_timing) rises once the first precharge after the release has brought the replica
       lines up; READY and SLEEPB gate WE and SE ahead of the command registers (kompa_top), so an
       earlier edge is refused whole
     - kompa_timing_tb at five corners (READY 1.3 to 2.3 ns after RSTB with stand-in replica lines); the
       search bench's wake at ss_cold (READY 7.5 ns after SLEEP falls, the first edge 20 ns after);
       the sweep benches benches/wake_edge.sp (writes) and benches/wake_edge_search.sp (searches), whose
       first edge crosses READY's crossing found in the same run (D25), the project's rows wake_edge
       and wake_edge_search in the sign-off configuration
     - BLOCK PASS at five corners; the wake bench (run A1): READY 4.5 (ff_hot) to 7.6 ns (ss_cold) after
       SLEEP falls, the first search at t0 + 20 ns right at every corner; the sweep (run W1): errors 0 at
       ss_cold and ff_hot, the edges before READY refused whole; errors 0 again in the clean-clone CI run
       C5 (5.9 and 7.5 minutes); for the sweeps of D25 see there
   * - D14 the K drivers idled high against the K clamps
     - kompa_sldrv drives every K line low while RSTB is low (KENB = NOR(KEN, not RSTB), the key registers
       reset to 0); kompa_wrdrv does the same for every BL
     - `scripts/runblock benches/blocks/kompa_sldrv_tb.sp C` and `... kompa_wrdrv_tb.sp C` for tt, ss_cold
       and ff_hot: a reset phase in which every K, PSL and PSLB must read low; in kompa_wrdrv_tb RSTB falls
       with BLDEN low, every BL must follow D (0x5A3), then read low once D is low
     - BLOCK PASS at tt, ss_cold and ff_hot for both (level_errors 0; kompa_wrdrv_tb with RSTB held high
       instead gave 18 level errors at tt); the wake bench (run A1): VDDP full 10 ns after SLEEP falls at
       every corner (1079.9 mV at ss_cold)
   * - D15 a .ic preload could make a lost write look like a good one
     - the search bench's .ic preload sets each word to the complement of its first write (data XOR FFF,
       code XOR 1111); across the pattern each parameter bit is written both ways
     - tests/test_cases.py::test_search_preload_is_the_complement_of_each_first_write; the sleep bench's
       word 6, the race benches' word 6 and the core block bench's row 5 start at the complement of what
       they write
     - passes; the transistor results are search_typical's, sleep_last_write's (run A1: preloaded 0x277,
       read back 0xD88) and the race benches' (every taken write read back whole)
   * - D16 the 7T set phase stalls statically at ss_cold
     - kompa_cell7 and kompa_cell7r take the Q-side pull-down's source from the row line WG; the header's
       WG drivers (WG = not WS, on VDD) raise it while WS is low and hold it at VSS in reset and sleep
     - `scripts/runblock benches/blocks/kompa_row_tb.sp C` for tt, ss_cold, ff_hot, sf_cold, fs_hot and
       ss_hot (slow, 1.08 V, 85 C); the search bench at ss_cold (README, run S7)
     - write_errors = 0 and search_errors = 0 at all six (the set 1.04 ns after WS falls at ss_cold,
       notes/kompa_cell7_set.md); the search at ss_cold: see the README
   * - D17 commands taken while SLEEP is high, and a fixed entry delay of about one clock period
     - the sleep latch of D10 and D12 in place of the fixed delay (SLEEP's rise to RSTB's fall 2.7 ns at
       ss_cold, 1.7 ns at ff_hot); WE and SE gated by SLEEPB and READY ahead of the registers; WLEN
       gated by RSTB in kompa_timing
     - header and timing block benches; the sleep bench at ff_hot: a write of other data or a search at
       each of 102 edges while SLEEP is high, the clock running (run A1), and at each of 11 edges after
       100 us with the clock stopped (run L1)
     - BLOCK PASS (header at ss_cold, tt, ff_hot; timing at five corners, WLEN falls 0.05 to 0.10 ns after
       RSTB); every command refused (readback_errors 0, outputs_in_sleep_errors 0)
   * - D18 the header bench ran at 1.2 V at every corner
     - every block bench names its supply parameter vdd, which scripts/runblock sets for the corner, and
       prints it; the header's figures are rerun at each corner's own supply
     - `scripts/runblock benches/blocks/kompa_header_tb.sp C` for ss_cold, tt, ff_hot
     - vdd = 1.08, 1.20, 1.32 printed; figures in notes/kompa_header.md (VDDP at 95% 4.77 ns after SLEEP
       falls at ss_cold, RSTB rises 5.45 ns after)
   * - D19 the VDDP-up detector draws crowbar current once VDDP floats up in a long sleep
     - a series NMOS, off while the latch is asleep, cuts the detector; VDDP's long-sleep level from a
       200 us transient of the whole macro asleep (benches/blocks/kompa_vddp_sleep.sp)
     - header block bench, detector current with VDDP held at 0.2 to 0.6 V; kompa_vddp_sleep at ff_hot
       from VDDP at 0 V and, in a copy, from VDDP at VDD
     - 0.10 to 0.26 nA at ff_hot (the old detector drew 327 nA to 1.9 uA); both starts end at 29.6 mV,
       where the macro draws 0.93 uA from VDD; the sleep bench reaches 29.61 mV by itself after 100 us
       asleep (run L1, D27)
   * - D20 precharge on during reset, fighting the DML and PML clamps
     - RSTB holds PREB high in kompa_timing (PREB = NAND(RSTB, PRE))
     - kompa_timing_tb at five corners: PREB high while RSTB is low; the wake bench at every corner (run A1)
     - BLOCK PASS at five corners; the macro's current during the ramp peaks at 3.9 to 9.2 mA and its
       charge over the first 10 ns is 5.7 to 9.7 pC; VDDP full 10 ns after SLEEP falls at every corner
   * - D21 REF moves with the corner
     - CA and CB are cap_cmim (489 and 534 fF); both charge to VDDP while KEN is low, and CB's lower plate
       is driven to VSS once KEN rises, so no switch passes a mid-rail level (notes/ref_caps.md)
     - kompa_timing_tb at tt, ss_cold, ff_hot, sf_cold, fs_hot, printing ref_ratio at SAE
     - 0.504, 0.501, 0.507, 0.504, 0.504
   * - D22 the margin measurement cannot see kickback, and its worst case is not in it
     - the margin bench reads each latch when HITN and MISSN are half a rail apart, DML floating, with a
       row that breaks next to DML (0x800, under key 0x002 on the fixture and 0x400 on the whole macro)
       beside the one next to the foot
     - benches/margin_fix.sp at ff_hot and ss_cold, 30 samples each, in the sign-off configuration (run
       F2); benches/margin.sp likewise (runs M4 and M5, outside the CI)
     - row 2's DML stands 526 to 533 mV above REF at ff_hot and 439 to 445 mV at ss_cold at its
       decision on the fixture, and 528 to 534 and 442 to 447 mV on the whole macro; top_mv at least
       535.7 and 429.8 mV with the offset (run F2). Its lesser points are answered: the K lines return high only when SAE falls, after
       FEN (kompa_timing_tb); the replica K line is driven and loaded like a real one (D6); HITANY is a
       latch of its own with no dip between two hits (kompa_encoder_tb, where hits decide 0.4 ns after
       misses: the former OR of the flags fell to 0 V there, the latch stays above 90% of the supply);
       every input reaches the macro through a kit buffer (benches/kompa_dut.sp; on the margin fixture
       the clock alone, as the key and command settle 8 ns before their edge), and the search
       pattern's inputs change 3.2 ns (the 2.2 ns D setup plus 1 ns) before each edge (run S7)
   * - D23 a flop that samples READY costs the first edge
     - no flop samples READY: READY and SLEEPB gate WE and SE ahead of the command registers (kompa_top),
       so the first edge after READY takes its command
     - the search bench: SLEEP falls at 2 ns and the first edge, at 22 ns, writes (README, run S7); the
       wake bench at every corner (run A1)
     - the first search at t0 + 20 ns right at every corner; wake met (24.99 to 31.89 ns)
   * - D24 the search path is serial where it need not be, and misses the 8 ns row
     - the self-timed search of the next issue (parameter path apart from the key path, one delay cell a
       margin, FEN and SAE buffered, DONE); here the access bench takes CLK at the macro's pin, after the
       bench's buffer, not at the bench's source
     - the access bench at ss_cold, run A2 (`signoff sim signoff/kompa.toml access --corner ss_cold`)
     - 11.53 ns (HITANY and HITADDR 11.84 ns), errors 0; 0.10 ns less than run A1 read from the source; not
       met (pending access_slow and D24)
   * - D25 the wake-edge sweep missed the window of D13 and D23
     - wake_edge and wake_edge_search find the release and READY's crossing (at half of that run's VDDP)
       in their first wake, then place the first edge twice between the release and READY, seven times
       from -60 to +60 ps of READY's crossing in 20 ps steps, and seven times closing in on the command
       register's own decision (notes/race_benches.md)
     - wake_edge at ss_cold, ff_hot and sf_cold and wake_edge_search at ss_cold, 17 wakes each (run W2)
     - errors 0 at each; every edge refused whole up to the register's decision and taken whole after
       it, which falls 91 to 232 ps after READY's crossing for a write and 385 to 391 ps for a search
       at ss_cold, so the -60 to +60 ps points are all refused and the closing points test the race
   * - D26 a write's row select may pulse on the row of the old high address bits
     - a block bench of the header, the timing block and the decoder with the macro's registers and
       gating (benches/blocks/kompa_wsel_tb.sp, notes/write_select.md): 42 edges of writes whose A3:A2
       change after a write and after a search, each A3:A2 bit both ways, alone and with the other; no
       circuit change, as no pulse showed
     - `scripts/runblock benches/blocks/kompa_wsel_tb.sp C` at tt, ss_cold, ff_hot, sf_cold and fs_hot
       (run X1); copies with CLKD's delay gate bypassed and the address registers delayed (outside the
       project) to show that the bench sees a pulse
     - BLOCK PASS at each: no WS or WG of a row that is not addressed moves by more than 0.36 mV (the
       limit is 10% of VDD); the old PHB rises 303 (ff_hot) to 495 ps (ss_cold) before the new PLSB
       falls; with both planted slips the lead was -312 ps and the bench failed (WS dipped 1202 mV)
   * - D27 the sleep current was read before the sleeping periphery had settled
     - the sleep bench sleeps 100 us with the clock stopped, its steps growing to 2 us and nothing on
       VDDP, then runs the clock with a command at each of 11 edges (220 ns) and reads the current over
       the last 100 ns; then the wake and the 32 read-back searches
     - the sleep bench at ff_hot, run L1 (`signoff sim signoff/kompa.toml sleep --corner ff_hot`), and
       the long-sleep deck kompa_vddp_sleep at ff_hot (run L2)
     - i_sleep_ua 0.890; the stopped clock's current 0.805 uA, flat from 20 to 100 us (0.8044 to 0.8048),
       with VDDP at 29.61 mV, the long-sleep deck's level (29.58 mV in run L2); that deck draws 0.931 uA,
       0.13 uA more, while every node of the periphery agrees within a few mV, so the gap is not VDDP
       settling and its cause is open (pending sleep_level_gap); readback_errors 0, last_write_errors 0
   * - D28 the sign-off did not fit CI's two hours once the test run is in
     - the locked rows longest run first; the margin bench on its fixture; the sleep bench of D27 (42
       minutes in place of 51); the race sweeps with 12 and 17 points; every bench prints its CPU time
       and iterations (`rusage`), and the README gives each bench's cost a simulated ns
     - the clean-clone CI run C7 of commit 07a4a7e; the runs of this change (README, Run cost)
     - C7: 70.7 minutes; the test run of the third milestone is not built yet
   * - D29 the replica's decision ended the search too early and held nothing
     - the replica flag cell and the DONE state of the next issue
     - none yet
     - not built yet (pending D29); the search bench at every corner reads every flag right with the
       present timing
   * - D30 sixteen own-key searches cannot show a lost stored 1
     - the sleep bench keeps a same-count neighbour key for every word (32 searches) and sleep_retention
       counts own-key misses and neighbour-key hits
     - the sleep bench at ff_hot (runs A1 and L1)
     - readback_errors 0 in both; word 6, written at the edge before SLEEP, reads back whole
   * - D31 the margin bench's offset trials assumed a search state that the self-timed macro leaves
     - the fixture keeps every flag cell and lumps the absent rows' link gates on each K line; the
       search before the measured one hits the foot-side row; the DONE switch comes with D29
     - the fixture and the whole-macro bench on seeds 13, 14 and 15 at ss_cold and ff_hot (runs F3 and
       M5, notes/margin_bench.md)
     - the matching row and the break next to DML agree within the samples' spread; the break next to
       the foot reads 24 to 49 mV lower on the fixture at ff_hot, because it is read after a hit there;
       the fixture's figure is the lower one in five of six pairs

The second review of the plan (its cases 1 and 2) is D10 and D11 above. Both cases held for the plan:
the plan had no rule for SLEEP against a write in progress, and no rule for the state of VDDP when the
wake bench starts.

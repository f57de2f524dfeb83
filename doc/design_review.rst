KOMPA-MATCH design review table
===============================

The findings D1 to D15 of the plan's design review (the shared design review of the plan, all three
rounds), each with what answers it in the project, the run that shows it and that run's result. A run is
named by its command and corner; every figure is from the schematic netlist (no block is drawn yet).
Findings whose bench comes with the first milestone's second part (the issue "A bench for every
transistor row, and the sleep and wake races") say so; they stay on signoff/pending until then.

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
     - see the README (search_typical and the fault); the first search after wake comes with the wake
       bench (next part)
   * - D3 writing a 1 through the single NMOS access fails cold
     - kompa_cell7's write: WS drops with WL up and every BL high (the row sets to all ones through its
       PMOS), WS returns, BL writes the zeros through the NMOS; notes/kompa_cell7_set.md
     - the search pattern writes 0xFFF over 0x000 and back at word 7 (cycles 0, 8, 44, 48) and every
       word over its complement (D15); at tt in search_typical
     - see the README at tt; the write at sf_cold and fs_hot is the search bench at those corners
       (search_corners, pending)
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
     - sleep bench at ff_hot and wake bench supply current: next part
     - not run in this part
   * - D6 match-line droop when precharge ends before the keys settle
     - PRE ends only after a replica K line has fallen (kompa_timing); a weak DML keeper in kompa_sense
       (notes/kompa_sense_dml_droop.md)
     - margin bench (row 1 stores 0x001 under key 0x002, the break next to the foot): next part
     - not run in this part
   * - D7 periphery, flags and sequencer waking in a random state
     - every register is a resettable flip-flop held by RSTB; RSTB clears the flags and gates the search
       and write phases; the search bench starts asleep and wakes at 2 ns, so every run starts from the
       reset
     - sleep bench (flags read 0 after wake, read-back): next part; the sequencer is the third milestone
     - not run in this part
   * - D8 sense margin measured on the core alone
     - the margin bench runs kompa_top with mismatch over all of it, SAE and REF from the real blocks
     - next part
     - not run in this part
   * - D9 the 0.161 fraction needs contents redrawn
     - the model_fraction bench of the third milestone
     - none
     - not built yet (pending)
   * - D10 SLEEP raised in the cycle after the last write (second review, case 1)
     - rule in kompa_header's and kompa_timing's descriptions: a write in progress finishes before the
       header, clamps and reset act on SLEEP. As built now the header delays the entry into sleep by a
       fixed time (about 20 ns) and the write is self-timed; the plan's BUSY-gated sleep latch is not
       built yet (pending key header_busy_ready)
     - sleep bench with SLEEP raised just after the edge that samples the last write (own row
       sleep_last_write): next part
     - not run in this part
   * - D11 the wake bench could start from a VDDP still charged (second review, case 2)
     - rule in the wake and sleep benches' descriptions: a bench switch empties VDDP and the periphery to
       0 V, opened before SLEEP falls; the header is sized for VDDP from 0 V
     - wake bench at every corner, printing vddp_start_mv (own row wake_start): next part
     - not run in this part
   * - D12 SLEEP rising at the sampling edge still split a write
     - the plan's delayed SLEEP into a BUSY-gated latch: not built yet (header_busy_ready)
     - block bench sleep_edge: next part
     - not run in this part
   * - D13 the first edge after the release could take a command too early
     - READY and its flop: not built yet (header_busy_ready)
     - block bench wake_edge: next part
     - not run in this part
   * - D14 the K drivers idled high against the K clamps
     - kompa_sldrv drives every K line low while RSTB is low (KENB = NOR(KEN, not RSTB), the key registers
       reset to 0); kompa_wrdrv does the same for every BL
     - `scripts/runblock benches/blocks/kompa_sldrv_tb.sp C` for tt, ss_cold and ff_hot: a reset phase in
       which every K, PSL and PSLB must read low
     - BLOCK PASS at tt, ss_cold and ff_hot (level_errors 0); the wake ramp's clamp current comes with the
       wake bench (next part); kompa_wrdrv's block bench runs with RSTB high only
   * - D15 a .ic preload could make a lost write look like a good one
     - the search bench's .ic preload sets each word to the complement of its first write (data XOR FFF,
       code XOR 1111); across the pattern each parameter bit is written both ways
     - tests/test_cases.py::test_search_preload_is_the_complement_of_each_first_write
     - passes; the transistor result is search_typical's

The second review of the plan (its cases 1 and 2) is D10 and D11 above. Both cases held for the plan:
the plan had no rule for SLEEP against a write in progress, and no rule for the state of VDDP when the
wake bench starts.

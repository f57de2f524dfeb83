# KOMPA-MATCH

KOMPA-MATCH is a 16-word x 12-bit content-addressable memory hard macro on IHP SG13G2 (sg13_lv devices,
one 1.2 V supply, 1.08 to 1.32 V, -40 to 85 C, 50 MHz) that filters wake-up IDs and addresses in a
duty-cycled sub-GHz radio. It is a ones-count pre-computation CAM: a static full-adder tree counts the
ones in the key (and, on writes, in the data); only words whose stored 4-bit count equals the key's
evaluate their NAND-type data match line, so a data mismatch can only be a stored 1 under a key 0 and the
data cells need one polarity only (7T). Between frames the periphery is power-gated behind a PMOS header
while the array keeps its contents; it searches correctly within tens of nanoseconds of wake.

Status: the first milestone is closed on the schematic, and every transistor row of the first two
milestones runs in the sign-off. The whole macro in transistors writes and searches its fixed-seed
pattern at all five corners, wakes within 32 ns at every corner, sleeps at 0.89 uA at ff_hot after
100 us asleep with its contents intact, powers up asleep, searches at 0.20 mW at tt, and keeps a sense
margin above 400 mV over 30 mismatch samples at each of ff_hot and ss_cold. Access at ss_cold is 11.5 ns
against 8 ns and is not met. Nothing is drawn yet.

## Block diagram

```
 D[11:0] VALID WE SE ADDR[3:0] CLK                      SLEEP
    |                                                     |
 kompa_popcount (ones count of D, 1111 for VALID=0)   kompa_header (always on, VDD):
    |                                                   SLEEPB, sleep latch (SLEEP's rise 1.2 to 1.7 ns
 WE, SE gated by READY and SLEEPB                       late, taken only while BUSY is low), PMOS header
    |                                                   VDD -> VDDP, line clamps, SLP and RSTB,
 kit flip-flops: key, count, address, cycle type        WS and WG drivers, output gating
    |                                                        |
 kompa_timing: PRE, KEN, PSEN, FEN, SAE (from the            | WS[15:0], WG[15:0]
 replica row), write phases, BUSY, READY, REF from           |
 two MIM capacitors                                          |
    |              |                 |                       |
 kompa_sldrv    kompa_wrdrv      kompa_decoder               |
 K, PSL, PSLB   BL, BLP, BLPB    WL, WSD ------------------->|
    |              |                 |                       |
 kompa_core: 16 rows of 12 kompa_cell7 (NAND chain, DML) + 4 kompa_cell10 (NOR, PML) + kompa_sense
             (precharge, foot on PML and FEN, StrongARM latch against REF), and the replica row
             (kompa_cell7r, kompa_cell10r, kompa_sense_r) that times FEN and SAE
    | HITN, MISSN
 kompa_encoder: SR flags, HITANY latch, priority encoder -> kompa_header output gating
    -> HIT[15:0] HITANY HITADDR[3:0]
```

A write first raises the row's WG and drops its WS, so every data cell of the row sets to 1 with no
ratioed fight (design review D16), then BL writes the zeros. The blocks and their ports are listed in
doc/blocks.md.

## Results

Every figure is from a transistor-level ngspice run on the schematic netlist, of the whole macro
(kompa_top, about 4,900 PSP devices) or, for the margin and race rows, of a fixture of its real blocks;
nothing is extracted yet. The run that made each figure is named below the table.

| row | limit | figure | corner | run | status |
|---|---|---|---|---|---|
| search_typical: wrong flags and addresses over the pattern | 0 | 0 errors over 54 cycles (17 writes, 33 searches, an idle cycle) | tt | S7 | met |
| search_count (project): searches the pattern made | at least 32 | 33 | tt | S7 | met |
| search_corners: the same pattern at every corner, extracted array | 0 | 0 errors at tt, ss_cold, ff_hot, sf_cold and fs_hot, each over the whole pattern | every | S7 | met on the schematic; the extracted array waits for the layout (pending key layout) |
| access_slow: CLK at the macro's pin to the last hit flag settled, ss_cold, extracted | at most 8 ns | 11.53 ns (HITANY and HITADDR 11.84 ns), errors 0 | ss_cold | A2, C8 | not met after three recorded attempts (notes/access_time.md) |
| sense_margin: match line against REF at each latch's decision, less its offset, worst of the samples | at least 120 mV | 428.3 mV (ff_hot), 400.9 mV (ss_cold) on the fixture, 30 mismatch samples a corner, the break next to the foot read after a hit, flags right in each; on the whole macro, after a miss only, 467.0 and 402.1 mV | ff_hot, ss_cold | F2, C8; M4, M5 | met |
| wake: SLEEP falling to the first correct flags | at most 40 ns | 26.78, 31.89, 24.99, 29.47, 25.83 ns | tt, ss_cold, ff_hot, sf_cold, fs_hot | A1 | met |
| wake_start (project): VDDP when SLEEP falls | at most 50 mV | 0.31, 0.74, 1.15, 0.15, 0.39 mV | tt, ss_cold, ff_hot, sf_cold, fs_hot | A1 | met |
| sleep_current: mean supply current over the last 100 ns of 220 ns of clocked sleep, after 100 us asleep with the clock stopped | at most 2 uA (stretch 1 uA) | 0.890 uA (0.805 uA with the clock stopped, VDDP 29.61 mV); the long-sleep deck draws 0.931 uA at the same VDDP, a gap not yet explained (pending sleep_level_gap) | ff_hot | L1, C8 | met, stretch met |
| sleep_retention: own-key misses and same-count neighbour-key hits after the wake | 0 | 0 over 16 words and 16 neighbour keys | ff_hot | L1, C8 | met |
| sleep_last_write (project): the word written at the edge before SLEEP rose | 0 | 0 (preloaded 0x277, written and read back 0xD88) | ff_hot | L1, C8 | met |
| sleep_edge (project): words neither wholly old nor wholly new when SLEEP rises across a write's edge, 12 points | 0 | 0 at each (9, 7 and 7 of 12 writes taken whole, the rest refused whole) | ss_cold, sf_cold, ff_hot | S2, C8 | met |
| wake_edge (project): writes at a first edge across READY's crossing and between the release and READY, neither refused whole nor whole | 0 | 0 at each (4, 6 and 6 of 17 taken) | ss_cold, ff_hot, sf_cold | W2, C8 | met |
| wake_edge_search (project): searches at such an edge whose flags are neither all 0 nor right | 0 | 0 (5 of 17 taken) | ss_cold | W2, C8 | met |
| power_up (project): a 1 us supply ramp with SLEEP high comes up asleep with the header off and no crowbar, then wakes, writes and searches right | 0 | 0 at each (0.017 and 0.954 uA after the ramp) | ss_cold, ff_hot | P1, C8 | met |
| active_power: 32 random searches at 50 MHz into 10 fF | at most 0.3 mW | 0.202 mW (4.04 pJ a search), errors 0 | tt | A1 | met |
| planted fault tests/faults/popcount_stuck.patch (count bit 1 stuck at 0) | must fail wake | the first search (0x6B1, count 6) misses word 5, t_wake_ns 46.80 at tt (A1F); caught at the wake row's corners in C3 | tt, every | A1F, C3 | caught |
| model_energy, model_fraction, test_bench, test_transistor, flow_setup, flow_hold, flow_drc | | | | | not built yet (third milestone) |

Runs of this change, each `signoff sim signoff/kompa.toml BENCH --corner C` on the working tree of this
commit, with three to eight other ngspice runs on the machine:
- A2, access at ss_cold: 4.4 minutes. CLK is now taken at the macro's pin, after the bench's kit buffer.
- L1, sleep at ff_hot: 42.2 minutes (100,941 simulated ns, of which about 800 busy). L2 is the long-sleep
  deck (`scripts/runblock benches/blocks/kompa_vddp_sleep.sp ff_hot`) run again beside it: 29.58 mV and
  0.931 uA, as when it was written.
- S8, `make search` at tt on this commit's tree: errors 0, 33 searches, 50.5 minutes (3,023 CPU seconds,
  98,402 Newton iterations; 1.2% more iterations than before, for the stops that print the progress).
- S2 and W2, the race benches at their corners (notes/race_benches.md): sleep_edge 4.3 to 4.8 minutes a
  corner, wake_edge 7.2 to 10.3 and wake_edge_search 7.5.
- P1, power_up at ss_cold and ff_hot (notes/power_up.md): 10.1 minutes each.
- F3, the margin fixture on seeds 13 to 15 beside the whole-macro run M5 (notes/margin_bench.md).

S7, copies of the decks that `signoff sim signoff/kompa.toml search --corner C` writes, with the
netlist and stimulus of commit aa0bc4c (the decks were written from a copy of the tree whose spice/,
stimulus and bench devices compare equal to that commit's), each run with `ngspice -b` in its own folder
and read with `python3 benches/post.py search FOLDER`, the five corners side by side with four to nine
other ngspice runs on this machine's 8 cores. Wall times: tt 67.9 minutes, ss_cold 59.9, ff_hot 69.2, sf_cold
65.8, fs_hot 68.7.

A1, copies of the decks that `signoff sim signoff/kompa.toml BENCH --corner C` writes for the wake,
access, power and sleep benches of commit 9bf18d7, each run with `ngspice -b` in its own folder and read
with `python3 benches/post.py BENCH FOLDER`, with two to eight ngspice runs on the machine. Analysis times:
wake 155 to 185 s a corner (63 simulated ns), access at ss_cold 305 s (121 ns), power at tt 2,121 s
(663 ns), sleep at ff_hot 3,882 s (2,761 ns, 2.06 us of it asleep with the clock running). The blocks
kompa_fa, kompa_popcount, kompa_sldrv, kompa_wrdrv, kompa_encoder and kompa_core were rewritten by hand
after A1; netgen (and, for kompa_core, a flattened comparison of its 467 cells and capacitors) finds each
equal to the file A1 ran. A1F, the wake deck at tt on a copy of commit 0dab4c5 with
the planted fault applied (3 minutes). The wake figure's t0 is SLEEP's 50% at the pin; the bench starts
asleep with VDDP held at 0 V by a bench switch until 1 ns before.

M4, `signoff sim signoff/kompa_margin.toml margin --corner C --samples 12` at ff_hot and ss_cold with
the margin bench of commit 7b70279, eight runs side by side with two other ngspice runs on the machine:
about 8 minutes a sample at ff_hot and 7 at ss_cold (118.7 simulated ns). Its samples 1 to 6 gave the
same margin_mv to the last digit as run M3, the same command with --samples 6. M5, samples 13 to 30 at
both corners: copies of the decks that `signoff sim signoff/kompa_margin.toml margin --corner C --samples 2`
wrote at commit 2c97b06 (bench and netlist equal to 7b70279's) with the `.option seed=` line set to the
sample's number, as signoff's own decks for samples 1 and 2 differ, each run with `ngspice -b` in its own
folder, eight side by side: 5.9 to 6.5 minutes a sample at ff_hot and 5.1 to 5.9 at ss_cold. The bench
and its offset measurement are described in notes/margin_bench.md.

F2, `signoff sim signoff/kompa.toml margin --corner C --samples 30` at ff_hot and ss_cold with the
margin bench on its fixture (benches/margin_fix.sp, commit 3992be3), eight samples side by side, with one
other run on the machine for the first minute: 87 to 99 s a sample (79 simulated ns), 6.1 minutes a corner. The fixture is
described in notes/margin_fixture.md. M4 and M5 ran the whole-macro bench, then named margin in
signoff/kompa_margin.toml; that bench and its configuration were removed after commit 07a4a7e, once
run F3 had set the fixture beside it on the same seeds (notes/margin_bench.md).

S1 and W1, `signoff sim signoff/kompa.toml sleep_edge --corner C` (and wake_edge) with the race benches
of commit 52444c6 standing in a working copy of the configuration, with other ngspice runs on the machine:
sleep_edge 12.6 (ss_cold), 14.2 (ff_hot) and 13.2 minutes (sf_cold), wake_edge 5.2 (ss_cold) and 8.0
minutes (ff_hot). The benches and their fixture are described in notes/race_benches.md.

C8, the clean-clone CI run of commit 44bc338 (`bash .ci/run` with CI=true, an empty HOME and no standard
input, shared/ beside it, nothing else on the machine): 19 tests passed, and `signoff run` ended SIGNOFF
OPEN with 14 of its 22 rows met, every row of this change among them (sleep_current 0.8902 uA,
sleep_retention and sleep_last_write 0, access 11.5277 ns, sense_margin 400.857 mV at worst, wake_edge,
wake_edge_search, sleep_edge and power_up 0 at their corners), and the fault caught, in 77.4 minutes.
C9, the same run of commit 08a2a72 (wake_edge and wake_edge_search on one shared sweep), ended the same way, with the same figures, in 78.7 minutes (pytest 10.3, the spec's runs 3,949 s, the fault's reruns 150 s). The commit after it changes only the README.

C7, the clean-clone CI run of commit 07a4a7e (`bash .ci/run` with CI=true, an empty HOME and no standard
input, shared/ beside it, nothing else on the machine): 18 tests passed, and `signoff run` ended SIGNOFF
OPEN with the rows of C6 met and the fault caught, in 70.7 minutes (pytest 2.0, the spec's runs side by
side 3,957 s, the fault's reruns 158 s). Wall times a run: search 44.8 (ss_cold) to 52.4 minutes
(ff_hot), sleep 51.0, power 29.7, access 4.4, wake 2.3 to 3.0 a corner, margin 77 to 110 s a sample,
sleep_edge 10.5 to 11.4, wake_edge 4.5 (ss_cold) and 6.4 (ff_hot).

C6, the clean-clone CI run of commit 3992be3 (`bash .ci/run` with CI=true, an empty HOME and no standard
input, shared/ beside it, nothing else on the machine): 18 tests passed, and `signoff run` ended SIGNOFF
OPEN with the rows of C5 met, sense_margin met by the margin bench on its fixture (60 values from 400.86
to 484.82 mV, the same as run F2) and the fault caught, in 68.1 minutes (pytest 2.1, the spec's runs side
by side 3,802 s, the fault's reruns 156 s). Wall times a run: search 41.6 (ss_cold) to 49.4 minutes
(ff_hot), sleep 48.5, power 28.1, access 4.4, wake 2.2 to 2.9 a corner, margin 76 to 109 s a sample (the
60 from 18 to 55 minutes into the run), sleep_edge 10.5 to 11.3, wake_edge 4.5 (ss_cold) and 6.6
(ff_hot). The commits after it change only the README, notes, the review table, the Makefile's margin
target (its sample count written out) and signoff/pending's own rows.

C5, the clean-clone CI run of commit 2b92a12 (`bash .ci/run` with CI=true, an empty HOME and no standard
input, shared/ beside it, one to three other ngspice runs on the machine): 18 tests passed, and
`signoff run` ended SIGNOFF OPEN with the rows of C4 met, sleep_edge and wake_edge met at their corners
(split_words 0, errors 0) and the fault caught, in 60.1 minutes (pytest 2.1, the spec's runs side by side
3,320 s, the fault's reruns 158 s). Wall times a run: search 47.6 (ss_cold) to 55.3 minutes (ff_hot),
sleep 54.5, power 29.6, access 4.4, wake 2.2 to 2.7 a corner, sleep_edge 11.5 (ss_cold) to 15.9
(ff_hot), wake_edge 5.9 (ss_cold) and 7.5 (ff_hot). Its limits file was the new lock's copy, which lists
the rows longest run first, so the sleep and power runs started beside the search runs.

C4, the clean-clone CI run of commit e94faff (`bash .ci/run` with CI=true, an empty HOME and no standard
input, shared/ beside it, two other ngspice runs on the machine for its first half): 18 tests passed, and
`signoff run` ended SIGNOFF OPEN with the same rows met as in C3 and the fault caught, in 76.8 minutes
(the spec's runs side by side 4,238 s, the fault's reruns 214 s). The commit after it changed only the
race benches and their fixture (not in the sign-off configuration), signoff/kompa_margin.toml, notes, the
README and signoff/pending.

C3, the clean-clone CI run of commit 490be45 (`bash .ci/run` with CI=true, an empty HOME and no standard
input, shared/ beside it): 18 tests passed, and `signoff run` ended SIGNOFF OPEN with search_typical,
search_corners, search_count, wake, wake_start, sleep_current (and its stretch row), sleep_retention,
sleep_last_write and active_power met and the fault caught on the wake row, in 78.8 minutes (the spec's
runs side by side 4,317 s, the fault's reruns 207 s). C2, the same run of commit 7ce06d5, ended SIGNOFF
FAIL on wake_start alone (signoff took its 1.15 mV for a figure not printed in mV; the wake bench now says
it is).

C1, the clean-clone CI run of commit 0f25cd3 (`bash .ci/run` with CI=true, an empty HOME and no standard
input, in a fresh clone with shared/ beside it): 19 tests passed, `signoff run` ended SIGNOFF OPEN with
search_typical, search_corners and search_count met and the fault caught, in 89.1 minutes (pytest 3, the
five search runs side by side 65, the fault's rerun 21).

Block benches (`scripts/runblock benches/blocks/NAME_tb.sp CORNER`, each a few tens of seconds):

| bench | what it shows | corners | result |
|---|---|---|---|
| kompa_row_tb | every data and parameter bit written both ways with the WG write, searches | tt, ss_cold, ff_hot, sf_cold, fs_hot, ss_hot (slow, 1.08 V, 85 C) | write_errors 0, search_errors 0 at each; the set 1.04 ns after WS falls at ss_cold |
| kompa_header_tb | sleep entry held by BUSY, wake from VDDP at 0 V, WS and WG, detector current | ss_cold, tt, ff_hot | pass; entry 2.74, 2.06, 1.71 ns; RSTB 5.45, 3.83, 3.15 ns after SLEEP falls |
| kompa_timing_tb | phase order, BUSY, READY, REF at SAE | tt, ss_cold, ff_hot, sf_cold, fs_hot | pass; REF/VDDP 0.504, 0.501, 0.507, 0.504, 0.504 |
| kompa_encoder_tb | flags, HITANY held high between two hits | tt, ss_cold, ff_hot | pass |
| kompa_vddp_sleep | VDDP's long-sleep level, whole macro asleep for 200 us | ff_hot | 29.6 mV from 0 V and from VDD; 0.93 uA from VDD |
| kompa_wsel_tb | header, timing block and decoder: writes whose A3:A2 change after a write and after a search (design review D26) | tt, ss_cold, ff_hot, sf_cold, fs_hot | pass; WS and WG of rows not addressed move at most 0.36 mV; the old high predecode leads the new low one by 303 to 495 ps (run X1, 7 to 8 minutes a corner) |

Their figures are in notes/kompa_cell7_set.md, notes/kompa_header.md and notes/ref_caps.md.

## Benches

Every macro bench instantiates kompa_top through benches/kompa_dut.sp, which feeds every input through a
kit buffer and loads every output with 10 fF. Stimuli, start states and expected results are generated
into tests/cases/ by scripts/gen_cases.py, and benches/post.py prints the figures from the waveforms.

| bench | deck | what it runs |
|---|---|---|
| search | search.sp | the fixed-seed pattern of tests/cases/search_pattern.txt: 17 writes and 33 searches, flags, HITANY and HITADDR read 18 ns after each edge; a checker stops the run at the first wrong cycle |
| access | access.sp | five searches that hit one word, three words and none, contents preloaded; CLK's 50% at the macro's pin to the last flag within 10% of its rail |
| wake | wake.sp | VDDP and the periphery held at 0 V by a bench switch until 1 ns before SLEEP falls at 4 ns; searches from 24 ns; SLEEP's 50% at the pin to the first right flags |
| sleep | sleep.sp | a search and a write, SLEEP 0.2 ns after the write's edge; 100 us asleep with the clock stopped and nothing on VDDP; 220 ns of clocked sleep with a command at every edge (all refused), the current over its last 100 ns; wake; flags read 0; every word searched alone and against a same-count neighbour key |
| power | power.sp | 32 back-to-back random searches at 50 MHz, mean power of the macro's supply from the first search's edge to the edge after the last |
| power_up | power_up.sp | VDD ramped from 0 V in 1 us with SLEEP high and no .ic; state and current after the ramp, then a wake, a write and two searches (notes/power_up.md) |
| margin | margin_fix.sp | on its fixture, a search that hits the foot-side row, then the measured search; each count-passed latch read at its decision, then its offset found (notes/margin_fixture.md) |
| sleep_edge, wake_edge, wake_edge_search | sleep_edge.sp, wake_edge.sp, wake_edge_search.sp (both with the sweep wake_edge_sweep.sp) | on the race fixture, SLEEP's rise across a write's edge, and the first edge after a wake across READY's crossing (notes/race_benches.md) |

## Run cost

Each bench's cost in the clean-clone CI run C8 (commit 44bc338), measured on this machine (ngspice-45,
one thread a run, 8 cores, seven other runs beside each for most of the run, where a Newton iteration
costs about twice what it costs alone). CPU seconds are ngspice's own (`rusage`) where the deck prints
them, wall seconds otherwise. The budget is the line of the plan's simulation budget, in core-minutes at
3.5 s a simulated ns.

| bench | simulated ns a run | runs | wall a run | CPU s a simulated ns | core-minutes | budget |
|---|---|---|---|---|---|---|
| search | 1,102 | 5 corners | 44.7 to 53.6 min | 2.42 to 2.91 | 252 | 320 |
| sleep | 100,941 (about 800 busy) | ff_hot | 42.5 min | 3.2 a busy ns | 42 | 50 |
| power | 663 | tt | 30.1 min | 2.71 | 30 | 38 |
| access | 121 | ss_cold | 4.5 min | 2.18 | 4.5 | 7 |
| wake | 63 | 5 corners | 2.3 to 3.0 min | 2.2 to 2.9 (wall) | 13 | 20 |
| margin, on its fixture | 79 | 60 samples | 84 to 110 s | 1.1 to 1.4 (wall) | 98 | 90 |
| sleep_edge | 12 wakes of about 20 ns | 3 corners | 4.9 to 5.0 min | | 15 | 40 for the race sweeps |
| wake_edge, wake_edge_search | 17 wakes of about 25 ns | 4 runs | 7.9 to 10.5 min | | 35 | |
| power_up | 1,280 (about 80 busy) | ss_cold, ff_hot | 11.3 to 11.4 min | | 23 | none |

`make search` alone at tt (run S8) took 50.5 minutes, 3,023 CPU seconds (2.74 a simulated ns). The whole
sign-off took 77.4 minutes in C8: pytest 8.1 (the write-select block bench, 860 simulated ns, sets it),
the spec's runs side by side 3,993 s, the fault's reruns 161 s. CI's aim of 30 minutes is out of reach at
this simulator's cost (the five search runs alone need about 45 minutes of eight cores).
notes/sim_speed.md compares each bench with its budget. trtol 20 or 12 would cut the iterations by a
quarter, but they stopped the search deck (signoff/pending, trtol).

![The search pattern at tt](doc/fig/search_tt.png)

The figure above is run S7's tt run, drawn by `python3 scripts/plot_search.py FOLDER tt`.

The full list of what is not met or not built yet, with reasons, is signoff/pending; `make pending`
prints it and CI prints it at the end of every run. The design review table is doc/design_review.rst.

## Set-up and use

The machine needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, and `signoff`, the project's sign-off
tool (it judges every row of the specification; the project never edits or wraps it). On a fresh machine
of this project's kind these two commands do all the set-up themselves (Python packages from
requirements.txt):

    make search     # the main job: writes and searches the fixed-seed pattern at tt, one line a cycle
                    # (key, flags, address) against the expected; about 50 minutes, with the
                    # simulated time shown every 10 ns as it runs
    make test       # the tests (cases, every block bench at tt) with pytest, then
                    # the whole sign-off as its own step (`signoff run signoff/kompa.toml`), whose exit
                    # code is the target's; .ci/run calls it

Other targets: `make bench BENCH=access CORNER=ss_cold` (one bench at one corner), `make margin` (the
margin bench's 30 samples a corner, on its fixture), `make blocks` (block
benches), `make signoff` (the sign-off run alone), `make cases` (regenerates tests/cases/ from
scripts/gen_cases.py), `make pending`.

Only a sign-off run whose last line is SIGNOFF PASS is signed off. This milestone's runs end SIGNOFF
OPEN: what failed is on the pending list.

## Using the macro

- Hold SLEEP high from the start of the supply ramp (the header's reset is the only reset). The macro
  then comes up asleep with its header off and no crowbar current (power_up bench, run P1). The array's
  contents are undefined after power-up (in run P1 every cell came up at 1, the empty code), so write
  every word (VALID=0 clears one) before the first search.
- Inputs are sampled at CLK rising. D, VALID and WE pass the ones count before their register, so they
  need its setup (2.2 ns at ss_cold); the search bench changes every input 3.2 ns before its edge.
- A write occupies its cycle; flags hold through writes and idle cycles and read 0 after wake until the
  first search.
- SLEEP may rise at any time. A command at an edge where SLEEP is already high is refused. A write or
  search taken at an earlier edge completes first: the sleep latch sees SLEEP's rise 1.2 to 1.7 ns late
  and only once that command's BUSY has ended, so SLEEP's rise to the reset is 1.7 to 2.7 ns when the
  macro is idle. A SLEEP pulse shorter than 1.0 ns is ignored and one of 3 ns or more always sleeps whole;
  keep SLEEP pulses out of the range between (signoff/pending, sleep_pulse_window).
- After SLEEP falls the macro raises READY internally once its first precharge is done (about 7.5 ns at
  ss_cold from VDDP at 0 V in the search bench). An edge before READY takes no command; the first edge
  after it does. Give the first command 20 ns or more after SLEEP falls.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one hand-written block a file, and kompa_top |
| benches/ | search.sp, access.sp, wake.sp, sleep.sp, power.sp and power_up.sp on the macro; margin_fix.sp on the fixture kompa_marginfix.sp; sleep_edge.sp, wake_edge.sp and wake_edge_search.sp (their shared sweep wake_edge_sweep.sp) on the fixture kompa_race.sp; kompa_dut.sp (the macro as every macro bench instantiates it), post.py (figures from waveforms); write.sp is a draft of the first attempt, not in the sign-off configuration |
| benches/blocks/ | a block bench for each block, each deciding BLOCK PASS or BLOCK FAIL, and kompa_vddp_sleep.sp (the long-sleep level of VDDP) |
| signoff/ | kompa.toml (the configuration), kompa.limits.toml (the locked specification), pending |
| scripts/ | kompa_cases.py (the macro's function and stimulus), gen_cases.py (the benches' stimuli, expected results and the core bench's contents), runblock |
| tests/ | pytest tests; cases/ (generated bench inputs), faults/ (planted faults) |
| doc/ | blocks.md (ports), design_review.rst (the review table: findings D1 to D23 and what answers them) |
| notes/ | one short note for each design failure met, with its cause and fix |

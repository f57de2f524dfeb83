# KOMPA-MATCH

KOMPA-MATCH is a 16-word x 12-bit content-addressable memory hard macro on IHP SG13G2 (sg13_lv devices,
one 1.2 V supply, 1.08 to 1.32 V, -40 to 85 C, 50 MHz) that filters wake-up IDs and addresses in a
duty-cycled sub-GHz radio. It is a ones-count pre-computation CAM: a static full-adder tree counts the
ones in the key (and, on writes, in the data); only words whose stored 4-bit count equals the key's
evaluate their NAND-type data match line, so a data mismatch can only be a stored 1 under a key 0 and the
data cells need one polarity only (7T). Between frames the periphery is power-gated behind a PMOS header
while the array keeps its contents; it searches correctly within tens of nanoseconds of wake.

Status: first milestone, part 1: the whole macro in transistors (schematic) writes and searches its
fixed-seed pattern; the benches of the other transistor rows come with part 2. Nothing is drawn yet.

## Block diagram

```
 D[11:0] VALID WE SE ADDR[3:0] CLK                      SLEEP
    |                                                     |
 kompa_popcount (ones count of D, 1111 for VALID=0)   kompa_header (always on, VDD):
    |                                                   sleep buffer with delayed entry,
 kit flip-flops: key, count, address, cycle type        PMOS header VDD -> VDDP, line clamps,
    |                                                   SLP and RSTB, WS drivers, output gating
 kompa_timing: PRE, KEN, PSEN, FEN, SAE (from the            |
 replica row), write phases, REF by charge sharing           | WS[15:0]
    |              |                 |                       |
 kompa_sldrv    kompa_wrdrv      kompa_decoder               |
 K, PSL, PSLB   BL, BLP, BLPB    WL, WSD ------------------->|
    |              |                 |                       |
 kompa_core: 16 rows of 12 kompa_cell7 (NAND chain, DML) + 4 kompa_cell10 (NOR, PML) + kompa_sense
             (precharge, foot on PML and FEN, StrongARM latch against REF), and the replica row
             (kompa_cell7r, kompa_cell10r, kompa_sense_r) that times FEN and SAE
    | HITN, MISSN
 kompa_encoder: SR flags, HITANY, priority encoder -> kompa_header output gating
    -> HIT[15:0] HITANY HITADDR[3:0]
```

The blocks and their ports are listed in doc/blocks.md; each is one file under spice/, a hand-written
subcircuit with the reason for each size beside its devices; kompa_top joins them.

## Results

Every figure is from a transistor-level ngspice run of the whole macro (kompa_top, 4,800 PSP devices) on
the schematic netlist; nothing is extracted yet. The run that made each figure is named below the table.

| row | limit | figure | corner | run | status |
|---|---|---|---|---|---|
| search_typical: wrong flags and addresses over the pattern | 0 | 0 errors over 54 cycles (17 writes, 33 searches, an idle cycle) | tt | S1, S2 | met |
| search_count (project): searches the pattern made | at least 32 | 33 | tt | S1, S2 | met |
| search_corners: the same pattern at every corner, extracted array | 0 | sf_cold 0, fs_hot 0, ff_hot 0 (S2); ss_cold 1 (the checker stopped the run at cycle 19: word 2's ones were never set, notes/kompa_cell7_set.md) | every | S1, S2 | open (pending): ss_cold fails, and no array is drawn |
| planted fault tests/faults/popcount_stuck.patch (count bit 1 stuck at 0) | must fail search_typical | errors = 1: the checker stopped the run at cycle 18 (417.1 ns), a false hit of 0x003 on the stored 0x000 | tt | S1, S2 | caught |
| access_slow, sense_margin, wake, sleep_current, sleep_retention, active_power | | | | | bench not built yet (the first milestone's second part) |
| model_energy, model_fraction, test_bench, test_transistor, flow_setup, flow_hold, flow_drc | | | | | not built yet (third milestone) |

Runs: S1, copies of the decks that `signoff sim signoff/kompa.toml search --corner C` writes, at commit
916fa00 (its netlist; kompa_header's description changed after the runs, not its devices), each run with
`ngspice -b` and read with `python3 benches/post.py search FOLDER`, eight runs at once on this machine's
8 cores: tt 48.6 minutes, sf_cold 46.6, fs_hot 49.7, ss_cold 16.7 (stopped by the checker), the fault
18.7 (stopped by the checker); the ff_hot run was ended unfinished to free the machine for the clean-clone
CI run. S2, the clean-clone CI run of commit 916fa00 (`bash .ci/run` with CI=true, an empty HOME and
no standard input, in a fresh clone with shared/ beside it): 20 tests passed, `signoff run` ended SIGNOFF OPEN
(search_typical met, the fault caught, search_corners open at ss_cold), .ci/run took 66.2 minutes (3,973 s):
the five search runs side by side 48 minutes (the spec check, 2,873 s), then the fault's rerun at tt 18
minutes (1,096 s). That is over the 60 minutes the first milestone's issue asks for (pending key ci_time).

![The search pattern at tt](doc/fig/search_tt.png)

The figure above is run S1's tt run, drawn by `python3 scripts/plot_search.py FOLDER tt`.

The full list of what is not met or not built yet, with reasons, is signoff/pending; `make pending`
prints it and CI prints it at the end of every run. The design review table is doc/design_review.rst.

## Set-up and use

The machine needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, and `signoff`, the project's sign-off
tool (it judges every row of the specification; the project never edits or wraps it). On a fresh machine
of this project's kind these two commands do all the set-up themselves (Python packages from
requirements.txt):

    make search     # the main job: writes and searches the fixed-seed pattern at tt, one line a cycle
                    # (key, flags, address) against the expected; about 30 to 50 minutes
    make test       # the tests: cases, generated files, every block bench at tt, and the whole
                    # sign-off run (`signoff run signoff/kompa.toml`); .ci/run calls it

Other targets: `make bench BENCH=access CORNER=ss_cold` (one bench at one corner), `make blocks` (block
benches), `make signoff` (the sign-off run alone), `make cases` (regenerates tests/cases/ from
scripts/gen_cases.py), `make pending`.

Only a sign-off run whose last line is SIGNOFF PASS is signed off. This milestone's runs end SIGNOFF
OPEN: what failed is on the pending list.

## Using the macro

- After power-up the parameter cells hold random codes and the periphery's registers are undefined: hold
  SLEEP high at power-up (the header's reset is the only reset), then write every word (VALID=0 clears
  one) before the first search.
- Inputs are sampled at CLK rising; D has the setup of the ones count (1.57 ns at ss_cold,
  `scripts/runblock benches/blocks/kompa_popcount_tb.sp ss_cold`, plus the register's setup).
- A write occupies its cycle; flags hold through writes and idle cycles and read 0 after wake until the
  first search.
- SLEEP acts after a fixed entry delay (21.2 ns at ff_hot, 18.9 ns at ss_cold:
  `scripts/runblock benches/blocks/kompa_header_tb.sp C`), so a write sampled at the edge before SLEEP rose completes; a SLEEP pulse shorter than that delay
  may not sleep at all. Keep SLEEP high for at least 30 ns or not at all, and give no command while SLEEP
  is high: the plan's refusal of such commands (the BUSY-gated sleep latch and READY) is not built yet.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file, and kompa_top |
| benches/ | search.sp, the bench signed off in this part; kompa_dut.sp (the macro as every bench instantiates it), post.py (figures from waveforms); access, margin, wake, sleep, power and write are drafts of the first attempt, not in the sign-off configuration until the second part |
| benches/blocks/ | a block bench for each block, each deciding BLOCK PASS or BLOCK FAIL |
| signoff/ | kompa.toml (the configuration), kompa.limits.toml (the locked specification), pending |
| scripts/ | kompa_cases.py (the macro's function and stimulus), gen_cases.py, runblock |
| tests/ | pytest tests; cases/ (generated bench inputs), faults/ (planted faults) |
| doc/ | blocks.md (ports), design_review.rst (the review table: findings D1 to D15 and what answers them) |
| notes/ | one short note for each design failure met, with its cause and fix |

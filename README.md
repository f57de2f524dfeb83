# KOMPA-MATCH

KOMPA-MATCH is a 16-word x 12-bit content-addressable memory hard macro on IHP SG13G2 (sg13_lv devices,
one 1.2 V supply, 1.08 to 1.32 V, -40 to 85 C, 50 MHz) that filters wake-up IDs and addresses in a
duty-cycled sub-GHz radio. It is a ones-count pre-computation CAM: a static full-adder tree counts the
ones in the key (and, on writes, in the data); only words whose stored 4-bit count equals the key's
evaluate their NAND-type data match line, so a data mismatch can only be a stored 1 under a key 0 and the
data cells need one polarity only (7T). Between frames the periphery is power-gated behind a PMOS header
while the array keeps its contents; it searches correctly within tens of nanoseconds of wake.

Status: first milestone, the whole macro in transistors (schematic). Nothing is drawn yet.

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

The blocks and their ports are listed in docs/blocks.md; each is one file under spice/, a hand-written
subcircuit with the reason for each size beside its devices; kompa_top joins them.

## Results

Every figure is from a transistor-level ngspice run of the whole macro (kompa_top) at the corner named,
on the schematic netlist; none is extracted yet. "Run" is the command that made it.

| row | limit | figure | corner | run | status |
|---|---|---|---|---|---|
| search_typical: wrong flags and addresses over the pattern | 0 | not seen to the end yet: R8 stopped at 545.0 ns (ngspice's 'timestep too small') after its first 25 cycles, all right; a copy of that run with the shunt of commit ca65cd8 ran to 600 ns, but that shunt only moves the stops: R9 stopped at fs_hot at 424.4 ns (notes/timestep_too_small.md, items 9 and 10) | tt | R8, R9 | open: not seen to the end (pending); R9's tt run was still going after 71 minutes |
| search_corners: the same at every corner (extracted array) | 0 | R8: ff_hot stopped at 463.8 ns after 21 cycles, all right; fs_hot at 484.4 ns after 22, all right; ss_cold and sf_cold unfinished when R8 was stopped | every | R8, R9 | open: no extracted array |
| access_slow: CLK to valid flags, extracted | 8 ns | 9.73 ns (schematic; all its searches right) (R8); 9.74 ns (R2) | ss_cold | R2, R8 | open: over the limit, not extracted |
| sense_margin: worst of 30 samples, less latch offset | 120 mV | not printed yet; before offsets, worst of 30 samples: match 440.4 mV and mismatch 578.6 mV at ff_hot, match 559.8 mV and mismatch 336.0 mV at ss_cold (R8); flags right in all 60 samples (row margin_flags) | ff_hot, ss_cold | R8 | open: per-sample offset runs not in CI |
| wake: SLEEP falling to the first correct flags | 40 ns | 26.4 ns (tt, R8); 30.1 (ss_cold), 27.9 (sf_cold), 24.8 (ff_hot) ns (R7); tt and fs_hot before the header's capacitor changed: 26.4, 25.5 ns (R3) | every | R3, R7, R8, R9 | met on the schematic where its runs ended; R9's run at fs_hot stopped at 124.4 ns (pending) |
| sleep_current | 2 uA | 0.697 uA (R7); 0.712 uA (R4) | ff_hot | R4, R7 | met on the schematic (stretch 1 uA met too) |
| sleep_retention: words not found after sleep and wake | 0 | 0 (R7, R4) | ff_hot | R4, R7 | met on the schematic |
| active_power: random searches at 50 MHz | 0.3 mW | 0.176 mW: the run's mean supply current, -146.5 uA from 60 to 700 ns, times 1.2 V (R7); the deck's own p_active_mw failed there, as v(VDD) was not saved (fixed since, not rerun) | tt | R7 | met on the schematic by that reading; CI's run prints the figure |
| model_energy, model_fraction, test_bench, test_transistor, flow_setup, flow_hold, flow_drc | | | | | not built yet (third milestone) |
| write_corners (project): wrong stored bits | 0 | 0 (sf_cold), 0 (fs_hot) (R7); 30 at sf_cold with the shorter WS pulse (R3) | sf_cold, fs_hot | R7 | met on the schematic |
| wake_from_empty (project): VDDP when SLEEP falls | 50 mV | 0.32 mV (tt, R8); 0.04 mV (ss_cold, R7); 2.9 to 4.8 mV (R3) | every | R3, R7, R8 | met |
| sleep_after_write, flags_after_wake, outputs_in_sleep (project) | 0 | 0, 0, 0 (R7, R4) | ff_hot | R4, R7 | met |

Runs (all `signoff sim signoff/kompa.toml BENCH --corner C` on the schematic, or the CI clean-clone run):
R1 `signoff sim signoff/kompa.toml search --corner tt` at commit 4e2d5ba (not finished in the session) and the CI run; R2 the CI clean-clone run of commit 84c6a27 (access at ss_cold; margin with its edge at
20 ns, 30 samples at ff_hot and 26 at ss_cold, before it was stopped); R3 runs of commit 4e2d5ba; R4 `signoff sim signoff/kompa.toml sleep --corner ff_hot` at commit 4e2d5ba; R5 `signoff sim signoff/kompa.toml power --corner tt` at commit 4e2d5ba (stopped at its time limit) and the CI run. The stretch rows (access 5 ns, sleep
current 1 uA) are printed by signoff and gate nothing. R6: this session's runs of the final schematic, `signoff sim
signoff/kompa.toml wake --corner ss_cold` and `write --corner fs_hot` (with the benches' earlier options), and the
sf_cold write as a copy of `write --corner sf_cold` with the benches' final options. R7: `signoff sim signoff/kompa.toml wake --corner C` (ss_cold, sf_cold, ff_hot) and
`write --corner C` (sf_cold, fs_hot), `sleep --corner ff_hot` and `power --corner tt` at commit 6d8f233 (the benches' final options). R3, R4 and R5 came before this
session's changes to the header's entry delay and the write's WS pulse.

R8: the CI clean-clone run of commit f2cadf4 (`.ci/run`, which runs `signoff run signoff/kompa.toml` through
`make test`), stopped by hand after 52 minutes; figures read from its run folders (`python3 benches/post.py
BENCH FOLDER` for search and access). R9: the CI clean-clone run of commit ca65cd8 (`.ci/run`), still going at the end of the session that wrote this; its figures are read from its run folders as for R8.

CI's whole sign-off run does not fit the 60 minutes the first milestone's issue asks for, and may not fit CI's
two hours: in R8 the search runs reached 464 to 545 ns of their 1130 ns in 30 to 36 minutes with eight runs
at once, and the planted fault adds one more search run at tt (notes/sim_speed.md).

The full list of what is not met or not built yet, with reasons, is signoff/pending; `make pending`
prints it and CI prints it at the end of every run.

## Set-up and use

The machine needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, and `signoff`, the project's sign-off
tool (it judges every row of the specification; the project never edits or wraps it). On a fresh machine
of this project's kind these two commands do all the set-up themselves (Python packages from
requirements.txt):

    make search     # the main job: writes and searches the fixed-seed pattern at tt, one line a cycle
                    # (key, flags, address) against the expected
    make test       # the tests: cases, every block bench, and the whole sign-off run

Other targets: `make bench BENCH=access CORNER=ss_cold` (one bench at one corner), `make blocks` (block
benches), `make signoff` (the sign-off run alone), `make cases` (regenerates tests/cases/ from
scripts/gen_cases.py), `make pending`.

Only a sign-off run whose last line is SIGNOFF PASS is signed off. This milestone's runs end SIGNOFF
OPEN: what failed is on the pending list.

## Using the macro

- After power-up the parameter cells hold random codes and the periphery's registers are undefined: hold
  SLEEP high at power-up (the header's reset is the only reset), then write every word (VALID=0 clears
  one) before the first search.
- Inputs are sampled at CLK rising; D has the setup of the ones count (about 1.6 ns at ss_cold in the
  popcount's block bench, plus the register's setup).
- A write occupies its cycle; flags hold through writes and idle cycles and read 0 after wake until the
  first search.
- SLEEP acts after a fixed entry delay (about 21 ns at ff_hot, 19 ns at ss_cold), so a write sampled at the edge before
  SLEEP rose completes; a SLEEP pulse shorter than that delay may not sleep at all. Keep SLEEP high for at
  least 30 ns or not at all.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file, and kompa_top |
| benches/ | the sign-off benches (plain ngspice decks), kompa_dut.sp, post.py (figures from waveforms) |
| benches/blocks/ | a block bench for each block, each deciding BLOCK PASS or BLOCK FAIL |
| signoff/ | kompa.toml (the configuration), kompa.limits.toml (the locked specification), pending |
| scripts/ | kompa_cases.py (the macro's function and stimulus), gen_cases.py, runblock |
| tests/ | pytest tests; cases/ (generated bench inputs), faults/ (planted faults) |
| docs/ | blocks.md (ports), review.md (design-review findings and what answers them) |
| notes/ | one short note for each design failure met, with its cause and fix |

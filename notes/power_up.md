# Power-up bench

Every other bench starts the always-on domain from .ic lines, so the macro's own power-up is never
simulated there. The power-up bench (benches/power_up.sp) starts the macro through benches/kompa_dut.sp
from every node at 0 V, with no .ic at all: the sleep latch, the header's gate, the reset and the array
come up by themselves.

## What the bench runs

| time (ns) | step |
|---|---|
| 0 to 1000 | VDD and the input buffers' supply VBUF ramp linearly from 0 V to the corner's supply, SLEEP high |
| 1100 to 1195 | mean supply current of the macro (i_after_ramp_ua) |
| 1199 | state read: sleep latch, header gate, VDDP, RSTB, SLP, flags and every cell's Q |
| 1200 | SLEEP falls at its source |
| 1220 | write of word 10 (data 0x2D6, count 6) |
| 1240 | search with key 0x2D6 |
| 1260 | search with key 0x2D5, the same count with bits 0 and 1 swapped |
| 1280 | end |

SLEEP's source follows the ramp and its kit buffer sits on the ramping VBUF, because in a system the
controller that drives SLEEP is on the same supply and holds SLEEP high from its own power-on reset.
The two supplies are ramped by `alter` on the sources of kompa_dut.sp, so the ramp always ends at the
supply that signoff hands the deck (printed as supply_v).

The array's contents are undefined at power-up. The bench reads every word as it came up and takes
as expected, for each search, the flags that those contents and the written word give (a word hits
when its code equals the key's count and no stored 1 sits under a key 0). key_matches counts the
unwritten words that would hit either key. It was 0 at every corner run, because every cell came up
holding 1 (data 0xFFF and the empty code 1111), so the expected flags were exactly "word 10 alone"
and then "none".

The errors figure (row power_up, at most 0) counts each of these:
- ASLEEP or the header gate under 90% of the supply after the ramp, VDDP over 40% of it, RSTB over
  10% or SLP under 90%
- i_after_ramp_ua over 2 uA, the specification's sleep current
- a cell left between 25% and 75% of the supply
- READY not risen 0.2 ns before the first edge
- a flag, HITANY or (after the first search) HITADDR bit on the wrong side of 25% or 75% of the
  supply, in sleep, after the write or after either search

An open header lifts VDDP to within 25 mV of the supply in nanoseconds, so 40% separates an open
header from a floating VDDP with room. The current window starts 100 ns after the ramp, once the
ramp's displacement current has gone. At ff_hot it reads 0.95 uA against 0.93 uA in the sleep bench's
long sleep, so power-up leaves no extra path. Note that the 2 uA bound catches a crowbar of tens of
uA, not a path the size of design review D19's detector (0.92 uA at ff_hot with its gate at 0.3 V),
which would show only as a gap to the sleep bench's figure.

## Results

Run P1 is `signoff sim signoff/kompa.toml power_up --corner CORNER --out build/pu_...`, ngspice-45, one thread,
1280 ns simulated, with five to seven other ngspice runs on the machine's 8 cores. The row's corners
are ss_cold and ff_hot. sf_cold (slow NMOS, fast PMOS) was run once more because the latch's set path
is an NMOS stack against a PMOS pull-up. That run used the deck before its progress messages were added,
which left every figure of the other two corners unchanged.

| figure | ss_cold | ff_hot | sf_cold |
|---|---|---|---|
| supply_v (V) | 1.08 | 1.32 | 1.08 |
| latch_set_v, supply where ASLEEP last rose through its complement (V) | 0.729 | 0.338 | 0.624 |
| asleep_v (V) | 1.08 | 1.32 | 1.08 |
| header_gate_v (V) | 1.08 | 1.32 | 1.08 |
| vddp_mv (mV) | 329 | 40 | 281 |
| rstb_mv (mV) | 0.0 | 0.0 | 0.0 |
| clamp_v (V) | 1.08 | 1.32 | 1.08 |
| i_after_ramp_ua (uA) | 0.017 | 0.954 | 0.026 |
| cells_at_one (of 256) | 256 | 256 | 256 |
| undecided_cells | 0 | 0 | 0 |
| key_matches | 0 | 0 | 0 |
| ready_ns, SLEEP's fall to READY at 50% | 7.38 | 4.52 | 6.17 |
| state, flag and search errors | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| errors | 0 | 0 | 0 |
| wall time (min:s), CPU (s) | 10:06, 606 | 10:08, 608 | 9:57, 596 |

## Power-up rule

SLEEP must be high from the start of the supply ramp until the supply has settled. The macro then
comes up asleep, with the header off, the clamps on, the periphery in reset and the flags at 0, and
draws its sleep current. The wake that follows is an ordinary wake: the first command is taken at
the first edge after READY. The datasheet's rule that every word be written before it is searched
still holds, because the cells come up in the state that their own asymmetry gives in a simulation
without mismatch (every cell at 1 here), which silicon will not repeat. A power-up with SLEEP low is
not simulated.

## Margins seen

The sleep latch decides late at ss_cold. Until the supply reaches 0.729 V its ASLEEP output sinks
toward the awake state, to 17% of the supply at 0.727 V, and only then does the set path (SLEEP, the
delayed SLEEP and nb) win. nb follows BUSY, an output of the timing block on VDDP, which floats at
0.16 to 0.2 V during the decision. At sf_cold the latch decided sooner (0.624 V), so ss_cold is the
late case of the three corners run. The same decision with 100 ps steps came at 0.7286 V against
0.7288 V with 200 ps, so the figure does not depend on the step.

VDDP is left at 329 mV at ss_cold. It rises to about 0.19 V while the latch is undecided and the
header's gate sits mid-rail, and then keeps rising with the supply (about 0.29 V a volt) after the
header is off, most likely coupled through the header's gate and its drain-to-well junction. Nothing
discharges it for milliseconds at -40 C. At ff_hot it peaks near 110 mV during the ramp and leaks to
40 mV.

## Failures met

1. The runs stopped with 'timestep too small' during the ramp at ss_cold (at 638.5 ns with 2 ns steps,
   655.5 ns with 500 ps steps), while the 192 data cells, which come up together, resolved near
   0.69 V. ngspice named the CLK buffer's nodes, the first in its order. Runs of a copy of the deck to
   1100 ns with reltol 1e-4, trap, itl4 100 with gmin 1e-10, 100 pS of rshunt, or VBUF held at the
   supply stopped too (571 to 639 ns). Fix: the largest step is 200 ps through the whole run (372 s
   to 1100 ns, against 718 s with 100 ps).
2. The first ff_hot run printed "256 measures failed, no figure": in `xr$word.$cell.q` ngspice reads
   `word.` as the variable's name. Fix: `xr{$word}.{$cell}.q`. The deck printed no figure, as it should.

# kompa_cell7: the set phase stalls when WL rises before WS drops (cold corners)

Seen: kompa_row_tb, write 0x000 -> 0xFFF. With the architecture's order (WL up with BL high, then WS
low) the set took 0.8-1.7 ns at tt (first sizes) and never completed within a 3 ns WS pulse at
sf_cold and ss_cold (write_errors = 55).

Cause: with WS at 0 V the QB-side PMOS can pull QB down only to about Q + |Vtp| (body at VDD). With
WL and BL high first, the access lifts Q to about 0.3 V against the Q-side pull-down, so QB stalls
near 0.85 V, the Q-side pull-down stays on, and Q stays below the QB-side NMOS threshold: the loop
regenerates slowly at tt and not at all when Vt is high (cold).

Fix (attempt 1): access widened to 0.5u, QB-side PMOS to Lmin (tt: 1.3 -> 0.8 ns). Attempt 2: drop WS
first, raise WL 0.5 ns later (BL high): QB falls to |Vtp| while Q is held at 0 with nothing fighting,
then the access lifts Q against a pull-down that is almost off. tt 0.20 ns after WL, sf_cold 1.04 ns,
passes at tt, sf_cold (and fs_hot, ff_hot with the old order). The decoder/timing order must become
"WS low, then WL up with BL high"; both benches use it.

Still open: ss_cold (mos_ss, 1.08 V, -40 C) fails the set phase even with WS first (write_errors = 55
at a 3 ns pulse). Two attempts recorded; next: a stronger QB-side PMOS (W 0.3u) and a longer WS pulse,
then check the QB floor against the Q-side NMOS threshold at ss_cold.

In the macro (kompa_timing's write phases: WS low for two delay elements, WL up after the first):
`signoff sim signoff/kompa.toml write --corner sf_cold` (commit 4e2d5ba) stored 0x008 for 0xFFF and
0xBD6 for 0xFFF in another row: 30 wrong bits, every one a 1 that the set phase did not make, while
every 0 and every parameter code was right; fs_hot: 0 wrong bits. Cause: WL is high for only about one
delay element (about 1.1 ns at sf_cold) while WS is low, and the block bench needs 1.04 ns from WL rising
at sf_cold.

Attempt 3 (fix): WS is held low for three delay elements with WL up after the first, so WL is up for two
(about 2.2 ns at sf_cold) with WS down; BLDEN and the end of WL come one element later (kompa_timing; its
block bench passes at tt). The write bench at sf_cold (a copy of its `signoff sim` run with the benches'
final options) and at fs_hot: 0 wrong bits each. ss_cold has not been run in the write bench; the search
bench at ss_cold writes every word and is in CI's sign-off run.

This session (first milestone, part 1): the search bench at ss_cold (`signoff sim signoff/kompa.toml search
--corner ss_cold`, run as a copy of its deck) gave a false hit at cycle 19 of the pattern: word 2, written
0xF47 over its complement 0x0B8 (design review D15), hit the key 0x0FF of the same count, which it can only
do if its ones were never set. A one-cell deck at ss_cold (mos_ss, 1.08 V, -40 C; kompa_cell7 with ideal
sources: WS to 0 V, WL up 0.5 ns later with BL high, held for 29 ns) shows a static stall, not a slow set:
QB stops at 0.605 V and Q at 0.42 V, and the cell never flips (at tt it sets in 1.6 ns, at sf_cold in
2.4 ns, at ss and 85 C in 2.1 ns). The QB-side PMOS can take QB only to about |Vtp|, which at ss and -40 C
leaves the Q-side pull-down on, and the access can lift Q only to below the QB-side NMOS threshold. No
longer WS pulse cures that. Still open (search_corners at ss_cold, signoff/pending): the set needs a lever
that moves one of those two floors at ss_cold (a QB pull-down that does not pass through a PMOS, or a
cell whose 1 is written from the QB side), a change to the cell that its row bench must show at every
corner first.

## Fix: the Q-side pull-down takes its source from WG (design review D16)

Cause: with WS alone the set phase relies on a ratio. The QB-side PMOS takes QB only to about |Vtp| above
its gate, which at ss_cold leaves the Q-side pull-down on, and the access lifts Q only to about 0.42 V
against it, so the cell stalls statically.

Fix: XMNQ's source is a row line WG, at VSS except in the set phase, when it is raised to VDD while WS is
dropped to 0 V. Q then has pull-ups only (XMA from BL, XMPQ, and XMNQ itself, now conducting from WG) and
QB has pull-downs only (XMNB, XMPB into WS), so the cell sets however slowly the devices conduct. The port
list of kompa_cell7 and kompa_cell7r is now `BL WL WS WG K NT NB VDD VSS`. In kompa_cell7r WG is at VSS
in the core and XMNQ's gate stays tied to VDD, so its latch still sits at Q=0. No size changed.

The sizes stay as before. The access (0.5 um) is three times the Q-side pull-down and beats the weak
Q-side PMOS (0.15/0.5 um) when BL writes a 0 after WS and WG are back. Minimum-length NMOS is the
low-leakage choice in this kit. The QB-side PMOS is at minimum length for a fast set, and the 0.4 um links
set the 12-link chain's discharge time.

The write order you must keep (one delay element D, 0.7 ns the shortest): WG up and WS down at t0, WL up
at t0 + D with every BL high, WS and WG back at t0 + 3D, BL to the data at t0 + 4D, WL down at t0 + 7D. At
tt and at the slow and cold corners the cell does not finish the set through WG and WS alone (at tt a
one-cell deck sits at Q 0.45 V, QB 0.73 V just before WL rises), and the access completes it within
0.34 ns of WL rising. At ff_hot and fs_hot it sets before WL rises.

The run that shows it: `scripts/runblock benches/blocks/kompa_row_tb.sp CORNER`, the row bench rewritten
for these times (one word row and the replica row with ideal drivers, nine writes with every data and
code bit written both ways, nine searches, sleep). Set time is WS falling to QB below VDD/2 in the write
of 0xFFF over 0x000, zero time BL going low to Q below VDD/2 in the write of 0x000 over 0xFFF, worst
bit each. Run seconds are wall time with two or three runs at once on the shared machine.

| corner | vdd (V) | write_errors | search_errors | set time (ps) | zero time (ps) | cell leakage in sleep (nA) | run (s) |
|---|---|---|---|---|---|---|---|
| tt | 1.20 | 0 | 0 | 715 | 25.3 | 0.019 | 18.8 |
| ss_cold | 1.08 | 0 | 0 | 1041 | 36.1 | 0.0017 | 21.0 |
| ff_hot | 1.32 | 0 | 0 | 113 | 18.0 | 1.40 | 25.0 |
| sf_cold | 1.08 | 0 | 0 | 1018 | 35.2 | 0.0040 | 19.7 |
| fs_hot | 1.32 | 0 | 0 | 159 | 18.3 | 0.42 | 24.3 |
| ss_hot (slow, 1.08 V, 85 C) | 1.08 | 0 | 0 | 796 | 33.3 | 0.014 | 23.2 |

Cell leakage is the current from VDD and WS over the 32 cells of both rows, so it includes the WS path
that the earlier bench left out. Still to show: the macro at ss_cold (search_corners), once the core
wires WG and the drivers raise it beside WS.

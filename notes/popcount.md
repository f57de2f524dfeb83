# popcount: internal carries shorted to the count outputs

Failure: the first kompa_popcount run gave wrong counts and C1 glitched between rails for about 3 ns
after each D change (0xFFF read as 0, worst "delay" 2.9 ns at tt).

Cause: the level-1 carries were named c1..c4 inside the subcircuit, and C1..C3 are ports. SPICE node
names are case-blind, so each carry was wired to a count output: carry and final count fought on one node.

Fix: the level-1 carries are named y1..y4 (comment in kompa_popcount.sp). After the fix: 0 errors over
56 vectors; worst D->C 986 ps at tt, 1572 ps at ss_cold (1.08 V, -40 C).

Rule kept: inside a subcircuit no internal node shares a name, in any case, with a port.

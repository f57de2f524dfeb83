# Whole-macro benches: the operating point took longer than the run

Seen: the first whole-macro benches (write, margin, search) had not finished after 30 minutes, though a
100 ns wake run had taken 5. A run cut down to its first 0.2 ns never got past the initial operating
point within 10 minutes: ngspice went into gmin stepping on about 4,700 PSP devices, with every array
latch held by .ic and the periphery's latches free.

Cause: the DC solution of a circuit with hundreds of bistable nodes, found by gmin stepping, one full
Newton solve per step, at about 50 ms a Newton iteration for this netlist.

Fix: the benches start with `tran ... uic`: no operating point; every node starts at 0 V except the array's
storage nodes, which the .ic lines set to the bench's contents (a stored 1 at 1.0 V, which the cell's
latch takes to the rail at every corner). The supply comes up at t = 0 with SLEEP high, so the always-on
reset (RSTB) holds every register and flag until VDDP is up; the first clock edge is at 40 ns. The margin
bench's 32 ns run went from over 10 minutes to 75 seconds at tt.

A second trap on the way: with uic, setting only the low node of each cell (the other left to the
operating point) left both nodes at 0 V, and the latches resolved at random; both nodes are now set.

# REF capacitors: the kit's MIM model is a tenth of its density here

Seen: REF, made by charge sharing between two cap_cmim capacitors, came out far from VDDP/2 whenever the
latches' load changed, as if the MIM capacitors were small. A current-step run on one cap_cmim gave
48.9 fF for 18 x 18 um (and 5.5 fF for 6 x 6 um, 195 fF for 36 x 36 um): about 0.15 fF/um2 in this
ngspice, where the kit's parameter cap_carea reads 1.5e-15 (1.5 fF/um2, as the kit's documents give it).

Cause: not found; the model's card multiplies CJ by W and L given in micrometres through its own scale
factor, and the result is ten times below the documented density. Sizing to the simulated value would
draw a capacitor ten times too large in silicon, or one ten times too small if the simulation is wrong.

Fix: CA and CB are MOS gate capacitors kept in inversion over their swing (an NMOS on VSS for REF, which
swings 1.2 to 0.6 V; a PMOS on VDDP for RB, which swings 0 to 0.6 V). CB's width was set by simulation
of the timing block's bench (REF 0.61 V at tt with 45 fF of latch and wire load).

# kompa_sense_r: the replica PML fell before the slowest real one-bit mismatch

Seen: kompa_row_tb at tt: PSEN -> replica PML at 20% 126 ps, a real one-bit count mismatch 177-180 ps.
With FEN at replica PML < 0.3*VDD the real PML was still about 0.37 V.

Cause: in a word row the conducting stack's storage gate is the cell's Q, held by a weak long-L PMOS,
and dips when PML falls (gate-drain coupling); the replica's G is hard-tied to VDD. The word row also
has three more storage-on middle nodes on PML.

Fix: a PMOS gate capacitor (1.5u x 0.4u, on below about VDDP - |Vtp|) on RPML in kompa_sense_r:
replica 20% now 206 ps at tt, 307 ps at ss_cold (real 177 ps, 260 ps).

# kompa_cell7r / kompa_cell10r: never-written latches started metastable

Seen: kompa_row_tb sleep current 3.4 nA a cell at tt: the replica row's latches sat at about 0.53 V
(the operating point of a symmetric latch) for the whole run, drawing crowbar current.

Cause: the replica cells are never written (WL at VSS), so nothing resolves their latch in simulation.

Fix: in both replica cells the Q-side pull-down's gate is tied to VDD: the latch sits at Q=0, QB=1.
The devices and the loads on BL, BLP, BLPB and WS are unchanged. Cell leakage at tt: 0.012 nA.

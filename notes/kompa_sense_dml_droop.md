# kompa_sense: a mismatching DML drooped by charge sharing into the chain

Seen: kompa_row_tb at tt, no keeper: the same-count mismatch right after a hit (stored 0x001, key
0x002 after key 0x001) fell from 1.2 V to about 1.07 V before SAE, and the one-bit count mismatch
stored 0x001 / key 0x000 to 1.01 V at SAE (with kickback).

Cause: the inner chain nodes precharge through NMOS links only, so after a discharge they reach just
0.65-0.8 V in 10 ns and keep creeping up (subthreshold) after PRE ends, taking charge from the floating
DML. The StrongARM input gate adds kickback when SAE rises.

Fix: a keeper on DML (inverter skewed high + PMOS 0.15u/2u): worst droop at SAE now about 110 mV at tt
(0.5u-long keeper cost 1.2 ns of access, 2u costs about 0.25 ns); input pair cut from 2u to 1u wide
(0.3u long) for less kickback.

# HITANY and HITADDR pulse between two searches that hit different words

Seen: in the search run at tt (README, run S1; doc/fig/search_tt.png), when one search hits a word and the
next hits another, HITANY dips and HITADDR's bits pulse for a fraction of a nanosecond a few ns after the
edge; every reading 18 ns after the edge was right, so search.errors does not see it.

Cause: the old word's flag clears as soon as its sense latch decides a miss, while the new word's flag sets
only once its DML has fallen below REF, later in the same evaluation. HITANY was the OR of the flags, so it
passed the gap through. kompa_encoder_tb showed it once its hits decide 0.4 ns after its misses, as in the
macro: the old HITANY fell to 0 V between two hits.

Fix: HITANY is an SR latch of its own in kompa_encoder, set while any HITN is low and reset only while every
MISSN is low, so it never passes through "none" between two hits. kompa_encoder_tb checks that it stays
above 90% of the supply through every such change (tt, ss_cold, ff_hot pass). HITADDR is still decoded from
the flags and can pulse the same way (signoff/pending, hitaddr_glitch).

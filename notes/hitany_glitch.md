# HITANY and HITADDR pulse between two searches that hit different words

Seen: in the search run at tt (README, run S1; doc/fig/search_tt.png), when one search hits a word and the
next hits another, HITANY dips and HITADDR's bits pulse for a fraction of a nanosecond a few ns after the
edge; every reading 18 ns after the edge was right, so search.errors does not see it.

Cause: not traced yet. The flags are SR latches that the sense latches set and reset in the same evaluation,
so the old word's flag can clear before the new one sets, and the encoder passes the gap through.

Fix: none yet (signoff/pending, hitany_glitch). The access bench of the next part measures the outputs'
last settling, and the datasheet is to state when they are valid.

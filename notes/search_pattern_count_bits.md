# The first search pattern could not see a stuck count bit

Seen: the planted fault (bit 1 of the popcount's output stuck at 0), run through the golden model of the
macro on the first fixed-seed search pattern, changed no expected flag: the fault would have passed.

Cause: a stuck count bit changes the written code and the key's count alike, so equal words still match;
it shows only when two different counts alias and the stored word is covered by the key (no stored 1
under a key 0), so that the count filter alone keeps the word from hitting. The first pattern had no such
key.

Fix: the pattern searches keys that cover a stored word with 1, 2, 4 and 8 more ones (0x001, 0x003, 0x0FF
over the stored 0x000, and two stored words with two more ones). In the golden model every count bit
stuck at either level now gives 1 to 9 wrong flags (bit 1 stuck at 0: 7).

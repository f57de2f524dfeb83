# popcount

kompa_popcount counts the ones in D before the input register, within the register's setup time, and
its count C goes to the count register's D inputs. A write of an empty word (WE high, VALID low) forces
C to 1111. The block is 286 transistors on VDDP.

## Adder tree

Eight kompa_fa and two half adders reduce the 12 bits in five levels. The internal nets are named by
their weight (one, two, four), and q0 to q3 are the count bits before the forcing.

| level | adders | outputs |
|---|---|---|
| 1 | XFA1 to XFA4, on D0 to D11 in threes | one1 to one4, two1 to two4 |
| 2 | XFA5 (one1, one2, one3), XFA6 (two1, two2, two3) | one5, two5, two6, four1 |
| 3 | half adder (one5, one4), XFA7 (two4, two5, two6) | q0, two7, two8, four2 |
| 4 | half adder (two8, two7) | q1, four3 |
| 5 | XFA8 (four1, four2, four3) | q2, q3 |

A full adder takes three bits to two, so the eight of them take the 12 bits to four. Where only two
bits of one weight are left (levels 3 and 4) a half adder is used, built from the kit's xor2_1 and
and2_1, because the pair costs 16 transistors against 28 for a kompa_fa with a tied input. The latest
input of each adder goes on CI, which sits next to the output in kompa_fa's carry gate.

The forcing takes the kit's nor2b_1 (WE and not VALID) into one or2_1 on each count bit. The output
inverter of the or2_1 also buffers the count into the register's D input.

kompa_fa is a static mirror adder (28T): a carry gate gives the inverted carry, a sum gate built on it
gives the inverted sum, and two inverters drive S and CO. The tree drives only other adders and a
register, so the devices stay near minimum for input capacitance and simulation cost, and series
stacks are wider than single devices.

## Bench

benches/blocks/kompa_popcount_tb.sp steps the inputs from one word to the next in a separate run per
word (56 words: 0 to 12 and back, 7 and 8, alternating bits, every count three times with random bit
positions and random WE, then the forcing). Each run starts from the operating point of the previous
word. C is read 2.9 ns after the step, and the delay runs from the middle of the input edge to the
last mid-supply crossing of any C bit. Each count line is loaded by 3 fF.

| corner | worst D to C | word |
|---|---|---|
| tt | 993 ps | 11 |
| ss_cold | 1588 ps | 11 |
| ff_hot | 706 ps | 11 |

## Internal carries shorted to the count outputs

Failure: the first kompa_popcount run gave wrong counts and C1 glitched between rails for about 3 ns
after each D change (0xFFF read as 0, worst "delay" 2.9 ns at tt).

Cause: the level-1 carries were named c1..c4 inside the subcircuit, and C1..C3 are ports. SPICE node
names are case-blind, so each carry was wired to a count output: carry and final count fought on one node.

Fix: the level-1 carries were renamed y1..y4, and are now two1..two4 (comment in kompa_popcount.sp).
After the fix, the generated bench (one continuous run over the same 56 words) gave 0 errors and a
worst D->C delay of 986 ps at tt and 1572 ps at ss_cold (1.08 V, -40 C).

Rule kept: inside a subcircuit no internal node shares a name, in any case, with a port.

"""KOMPA-MATCH bench cases: the golden function of the macro, cycle patterns, and their ngspice stimulus.

A pattern is a list of cycles. Each cycle is one rising CLK edge at which the macro samples its inputs:
    ("W", addr, data, valid)   write (VALID=0 stores the word as empty, parameter code 1111)
    ("S", key)                 search
    ("I",)                     idle (WE=SE=0)
The golden model gives, after each cycle, the flags HIT[15:0], HITANY and HITADDR the macro must show:
flags change only on a search and hold through writes and idle cycles; they are 0 after wake until the
first search.

Stimulus: inputs change the datasheet's D setup time plus 1 ns (INPUT_LEAD) before the edge that samples
them, so the ones count's setup is exercised at every corner, and hold until then in the next cycle; edges
of 100 ps at the bench's sources, which reach the pins through kit buffers (benches/kompa_dut.sp). The macro
starts asleep and wakes at T_WAKE; the first edge is at T_FIRST, 20 ns after the wake, as in the
specification's wake figure.
"""

import random

PERIOD = 20e-9
T_WAKE = 2e-9
T_FIRST = 22e-9
SETUP = 2.2e-9                  # D setup time at ss_cold (datasheet): ones count of 5 adder levels and the register
INPUT_LEAD = SETUP + 1e-9
EDGE = 0.1e-9
WORDS, BITS, PBITS = 16, 12, 4
EMPTY = 0xF


def popcount(x):
    return bin(x).count("1")


class Macro:
    """The function of the macro, as the specification states it."""

    def __init__(self, words=None, codes=None):
        self.data = list(words or [0] * WORDS)
        self.code = list(codes or [EMPTY] * WORDS)
        self.flags = 0

    def write(self, addr, data, valid=True):
        self.data[addr] = data
        self.code[addr] = popcount(data) if valid else EMPTY

    def search(self, key):
        c = popcount(key)
        self.flags = sum(1 << w for w in range(WORDS) if self.code[w] == c and self.data[w] == key)
        return self.flags

    def outputs(self):
        f = self.flags
        addr = (f & -f).bit_length() - 1 if f else 0
        return f, int(f != 0), addr

    def step(self, cycle):
        if cycle[0] == "W":
            self.write(cycle[1], cycle[2], cycle[3])
        elif cycle[0] == "S":
            self.search(cycle[1])
        return self.outputs()


def expected(cycles, macro=None):
    m = macro or Macro()
    return [m.step(c) for c in cycles]


def edge_time(k, t_first=T_FIRST):
    return t_first + k * PERIOD


def pwl(points):
    """A PWL source body from (time, level) steps; a level is 0 or 1 of {vdd}, and each change takes EDGE."""
    points = sorted(points)
    level = points[0][1] if points and points[0][0] <= 0 else 0
    out = [(0.0, level)]
    for t, lv in points:
        if lv != level and t > 0:
            out += [(t, level), (t + EDGE, lv)]
            level = lv
    return " ".join(f"{t * 1e9:.4f}n {'{vdd}' if lv else '0'}" for t, lv in out)


def stimulus(cycles, sleep=None, t_first=None, t_wake=None, clock_off=None, guard=None, hold_high=False,
             title="stimulus"):
    """ngspice source lines driving kompa_top's inputs for the cycles.

    sleep: more (t, level) steps of SLEEP after the power-on wake at t_wake; t_first: the first CLK edge;
    clock_off: (from, to), a span in which the bench holds CLK low (a stopped clock in sleep); guard: spans
    (from, to) in which a source of breakpoints holds ngspice's step short (step_guard), for a deck whose own
    maximum step is long; hold_high: CLK stays high after the last cycle's edge.
    """
    t_first = T_FIRST if t_first is None else t_first
    t_wake = T_WAKE if t_wake is None else t_wake
    lines = [f"* {title}: written by scripts/gen_cases.py (generated; do not edit, run make cases)"]
    if hold_high:
        steps = [(edge_time(k, t_first) - EDGE / 2, 1) for k in range(len(cycles))]
        steps += [(t + PERIOD / 2, 0) for t, _ in steps[:-1]]
        lines.append(f"VCLK CLK 0 pwl({pwl(steps)})")
    elif clock_off is None:
        lines.append(f"VCLK CLK 0 pulse(0 {{vdd}} {t_first * 1e9 - 0.05:.3f}n 0.1n 0.1n 9.9n 20n)")
    else:
        steps = []
        for k in range(len(cycles) + 1):
            t = edge_time(k, t_first) - EDGE / 2
            if not clock_off[0] < t < clock_off[1]:
                steps += [(t, 1), (t + PERIOD / 2, 0)]
        lines.append(f"VCLK CLK 0 pwl({pwl(steps)})")
    sig = {name: [] for name in ["WE", "SE", "VALID"] + [f"ADDR{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)]}
    for k, c in enumerate(cycles):
        t = edge_time(k, t_first) - INPUT_LEAD
        we = c[0] == "W"
        se = c[0] == "S"
        addr = c[1] if we else 0
        data = c[2] if we else (c[1] if se else 0)
        valid = (c[3] if we else 1)
        levels = {"WE": we, "SE": se, "VALID": valid}
        levels.update({f"ADDR{i}": (addr >> i) & 1 for i in range(4)})
        levels.update({f"D{i}": (data >> i) & 1 for i in range(BITS)})
        for name, lv in levels.items():
            sig[name].append((t, int(lv)))
    for name, pts in sig.items():
        lines.append(f"V{name} {name} 0 pwl({pwl(pts)})")
    sl = [(0.0, 1), (t_wake, 0)] + list(sleep or [])
    lines.append(f"VSLEEP SLEEP 0 pwl({pwl(sl)})")
    if guard:
        lines.append(step_guard(guard))
    lines.append("VTEST TEST 0 0")
    return "\n".join(lines) + "\n"


def step_guard(spans, spacing=0.25e-9):
    """A source whose only task is its breakpoints, one every 250 ps through each span: after a breakpoint
    ngspice takes a step of a tenth of the gap and may double it twice, so no step there exceeds 100 ps.
    Longer steps let the macro's self-timed events (the sense latches firing, the periphery powering up) fall
    inside one step, and runs stopped with 'timestep too small' (notes/timestep_too_small.md). The decks that
    are busy all through hold their step with the maximum step of their tran line instead; the sleep bench,
    with two microseconds of quiet sleep, uses this in its busy spans. It drives a resistor on its own node."""
    pts = [(0.0, 0.0)]
    for t0, t1 in spans:
        pts += [(t0 + k * spacing, 0.0) for k in range(int(round((t1 - t0) / spacing)) + 1)]
    words = [f"{t * 1e9:.3f}n 0" for t, _ in sorted(set(pts))]
    rows = [" ".join(words[i:i + 10]) for i in range(0, len(words), 10)]
    return "VGUARD guard 0 pwl(" + "\n+ ".join(rows) + ")\nRGUARD guard 0 1k"


def checker(cycles, t_first=T_FIRST, macro=None, read_after=18e-9):
    """Source lines of the search bench's checker: the expected outputs as PWL sources that change at the
    falling CLK edge of each cycle (the same instants as CLK's own corners, so they add no breakpoints), and
    a behavioural node chk that is near 0 while every output agrees with its expected level and near 1 or
    more when one does not, weighted by a smooth strobe about each reading instant (cos^200 of the cycle's
    phase: above 1% only within about 1 ns of edge + 18 ns). The deck stops the run when chk passes 0.25:
    a wrong cycle ends the run there (its errors are counted up to that cycle), so a run with a fault costs
    only the cycles up to its first wrong one. It reads the outputs and drives only its own node."""
    exp = expected(cycles, macro)
    outs = {f"HIT{w}": [(e[0] >> w) & 1 for e in exp] for w in range(WORDS)}
    outs["HITANY"] = [e[1] for e in exp]
    outs.update({f"HITADDR{i}": [(e[2] >> i) & 1 for e in exp] for i in range(4)})
    lines = ["* checker: expected outputs, changing at each cycle's falling CLK edge; chk flags a wrong output"]
    for name, levels in outs.items():
        pts = [(edge_time(k, t_first) + PERIOD / 2 - EDGE / 2, lv) for k, lv in enumerate(levels)]
        lines.append(f"VX{name} x_{name.lower()} 0 pwl({pwl(pts)})")
    t_read = t_first + read_after
    terms = [f"(v({n})-v(x_{n.lower()}))*(v({n})-v(x_{n.lower()}))" for n in [f"HIT{w}" for w in range(WORDS)] + ["HITANY"]]
    terms += [f"v(x_hitany)/vdd*(v(HITADDR{i})-v(x_hitaddr{i}))*(v(HITADDR{i})-v(x_hitaddr{i}))" for i in range(4)]
    body = "\n+ + ".join(" + ".join(terms[i:i + 4]) for i in range(0, len(terms), 4))
    lines.append(f"BCHK chk 0 V = pow(abs(cos(3.14159265*(time-{t_read * 1e9:.4f}n)/{PERIOD * 1e9:.1f}n)),200) * (\n+ {body}) / (vdd*vdd)")
    lines.append("RCHK chk 0 1meg")
    return "\n".join(lines) + "\n"


def cell_contents(words, codes, core):
    """.ic terms for both storage nodes of every cell of the core instance named core (a stored 1 at 1.0 V)."""
    ic = []
    for w in range(WORDS):
        cells = [(f"b{b}", (words[w] >> b) & 1) for b in range(BITS)] + [(f"p{j}", (codes[w] >> j) & 1) for j in range(PBITS)]
        for name, q in cells:
            ic.append(f"v({core}.xr{w}.x{name}.q)={1.0 if q else 0} v({core}.xr{w}.x{name}.qb)={0 if q else 1.0}")
    return ic


def initial_contents(words, codes, dut="xdut"):
    """.ic lines that set both storage nodes of every array cell (power-up state or a preloaded pattern).
    The benches start with `uic` (no operating point: on the whole macro it took longer than the run), so
    every other node starts at 0 V. A stored 1 starts at 1.0 V, above every corner's trip point and below
    every corner's supply; the cell's own latch takes it to the rail."""
    ic = cell_contents(words, codes, f"{dut}.xcore")
    # The always-on domain as after a long sleep (every bench starts asleep): latch set, header gate high,
    # SLEEP's delay chain high, WS at VDD and WG at VSS in every row, the input buffers (benches/kompa_dut.sp)
    # at their inputs' levels. From 0 V these nodes started the runs through a regenerative event that
    # stopped ff_hot and fs_hot at 0.2 ns and, with WG up and WS down in every row, could set cells to 1
    # (notes/timestep_too_small.md, item 14).
    ic += [f"v({dut}.xhdr.asleep)={{vdd}} v({dut}.xhdr.asleepb)=0 v({dut}.xhdr.hg)={{vdd}} v({dut}.sleepb)=0"]
    ic += [f"v({dut}.xhdr.sd1)={{vdd}} v({dut}.xhdr.sd2)={{vdd}} v({dut}.xhdr.sd3)={{vdd}} v({dut}.xhdr.sd)={{vdd}}"]
    ic += [f"v({dut}.xhdr.nb)=0"]
    ic += [f"v({dut}.ws{w})={{vdd}} v({dut}.wg{w})=0" for w in range(WORDS)]
    ic += ["v(SLEEP_PIN)={vdd} v(xbsleep.net1)=0"]
    ic += [f"v(xb{n}.net1)={{vdd}}" for n in ["clk", "we", "se", "valid", "test"] + [f"addr{i}" for i in range(4)]
           + [f"d{i}" for i in range(BITS)]]
    return "".join(f".ic {' '.join(ic[i:i + 4])}\n" for i in range(0, len(ic), 4))


def outputs_probe():
    return " ".join(["v(CLK)"] + [f"v(HIT{w})" for w in range(WORDS)] + ["v(HITANY)"] + [f"v(HITADDR{i})" for i in range(4)])


def search_pattern(seed=20261222):
    """The search bench's fixed-seed pattern: fills all 16 words, at least two empty, then 32+ searches with
    every stored word, same-count keys that differ in data, all-zero and all-one keys, keys whose count
    matches no word; then the held/cleared-flag, VALID=0 and all-ones-over-all-zeros cases."""
    rng = random.Random(seed)
    # Stored words: design review D2's pair (0x00F at 3, 0x007 at 5), a duplicate (several hits), two empty
    # words (VALID=0) at 9 and 14, 0x000 at 7 (rewritten to 0xFFF and back later); the rest random with counts
    # 1..11 drawn so that some counts are shared and some (listed in `unused`) are left free.
    words = [None] * WORDS
    words[3], words[5], words[7] = 0x00F, 0x007, 0x000
    empty = {9, 14}
    pool = [w for w in range(WORDS) if words[w] is None and w not in empty]
    dup_a, dup_b = pool[0], pool[1]
    counts_free = [6, 10]  # no valid word has these counts
    for w in pool:
        while True:
            v = rng.randrange(1 << BITS)
            if popcount(v) not in counts_free and popcount(v) not in (0, 12) and v not in words:
                break
        words[w] = v
    words[dup_b] = words[dup_a]
    for w in empty:
        words[w] = rng.randrange(1 << BITS)  # data of an empty word: must never hit
    cycles = []
    # the write of 0x000 over 0xFFF and back happens in the fill: 7 first gets 0xFFF, then 0x000
    cycles.append(("W", 7, 0xFFF, 1))
    for w in range(WORDS):
        cycles.append(("W", w, words[w], int(w not in empty)))
    valid_words = [words[w] for w in range(WORDS) if w not in empty]
    keys = []
    # keys that cover the stored 0x000 (word 7) with 1, 2 and 8 ones come first: only the count filter keeps
    # them from a hit, so a count bit stuck at either level shows as a false hit within the first searches
    # (two more keys below cover stored words with 2 more ones each)
    keys += [0x001, 0x003, 0x0FF]
    keys += [0x007, 0x00F]                      # D2: back-to-back keys of different counts
    keys += sorted(set(valid_words) - {0x007, 0x00F}, key=lambda v: rng.random())
    # same count as a stored word, different data: the worst is one bit moved
    for v in valid_words[:3]:
        ones = [b for b in range(BITS) if (v >> b) & 1]
        zeros = [b for b in range(BITS) if not (v >> b) & 1]
        if ones and zeros:
            k = v ^ (1 << rng.choice(ones)) ^ (1 << rng.choice(zeros))
            if k not in valid_words:
                keys.append(k)
    for v in valid_words[:2]:
        zeros = [b for b in range(BITS) if not (v >> b) & 1]
        if len(zeros) >= 2:
            k = v | (1 << zeros[0]) | (1 << zeros[1])
            if k not in valid_words:
                keys.append(k)
    keys += [0x000, 0xFFF]                       # all-zero (hits word 7 = 0x000) and all-one keys
    for c in counts_free:                        # counts that match no word
        keys.append(int("".join(rng.sample("1" * c + "0" * (BITS - c), BITS)), 2))
    keys.append(words[9])                        # the data of an empty word
    cycles += [("S", k) for k in keys]
    # a hit followed by a write and an idle cycle: the flags hold
    cycles += [("S", words[dup_a]), ("W", 7, 0xFFF, 1), ("I",)]
    # a hit followed by a search that hits nothing: the flags clear; then the rewritten word
    cycles += [("S", 0xFFF), ("S", 0x555 if 0x555 not in valid_words else 0xAAA)]
    # all ones back to all zeros
    cycles += [("W", 7, 0x000, 1), ("S", 0x000)]
    # a search right after a VALID=0 write: the word is gone, its count's other words still hit
    cycles += [("S", 0x00F), ("W", 3, 0x00F, 0), ("S", 0x00F), ("S", 0x007)]
    preload_words, preload_codes = complement_preload(cycles)
    return cycles, preload_words, preload_codes, seed


def complement_preload(cycles):
    """Design review D15: every word a bench writes starts, by .ic, at the value that differs in all 16 bits
    from its first write (data complemented, parameter code XOR 1111), so a write that never happened cannot
    read back right. Words the cycles never write start at 0 with the empty code."""
    words, codes = [0] * WORDS, [EMPTY] * WORDS
    seen = set()
    for c in cycles:
        if c[0] == "W" and c[1] not in seen:
            seen.add(c[1])
            code = popcount(c[2]) if c[3] else EMPTY
            words[c[1]], codes[c[1]] = c[2] ^ ((1 << BITS) - 1), code ^ EMPTY
    return words, codes


def random_contents(rng, all_valid=True):
    words = [rng.randrange(1 << BITS) for _ in range(WORDS)]
    codes = [popcount(v) for v in words]
    return words, codes

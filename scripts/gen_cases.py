#!/usr/bin/env python3
"""Writes the benches' cases into tests/cases/: for each bench a stimulus include (BENCH_stim.sp) and the
expected results with the times to read them (BENCH.json). Every random choice comes from a fixed seed,
written into the files. Run: python3 scripts/gen_cases.py (make cases)."""

import json
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kompa_cases as kc  # noqa: E402

OUT = Path(__file__).resolve().parent.parent / "tests" / "cases"


def write(name, stim, info):
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{name}_stim.sp").write_text(stim)
    (OUT / f"{name}.json").write_text(json.dumps(info, indent=1) + "\n")


def cycle_info(cycles, t_first, macro):
    exp = kc.expected(cycles, macro)
    return [{"op": c[0], "args": list(c[1:]), "edge_ns": kc.edge_time(k, t_first) * 1e9,
             "flags": e[0], "any": e[1], "addr": e[2]} for k, (c, e) in enumerate(zip(cycles, exp))]


def search():
    cycles, pw, pc, seed = kc.search_pattern()
    stim = kc.stimulus(cycles, title=f"search pattern, seed {seed}")
    stim += "* starting contents (design review D15): each word the complement of its first write, code XOR 1111\n"
    stim += kc.initial_contents(pw, pc)
    stim += kc.checker(cycles, kc.T_FIRST, kc.Macro(pw, pc))
    info = {"bench": "search", "seed": seed, "t_first_ns": kc.T_FIRST * 1e9,
            "cycles": cycle_info(cycles, kc.T_FIRST, kc.Macro(pw, pc))}
    write("search", stim, info)
    # a readable copy of the pattern, one cycle a line
    lines = [f"# KOMPA-MATCH search pattern, seed {seed}; written by scripts/gen_cases.py (generated)",
             "# cycle  op  addr  data   valid | expected HIT[15:0] HITANY HITADDR"]
    for k, c in enumerate(info["cycles"]):
        a = c["args"]
        if c["op"] == "W":
            body = f"W  {a[0]:4d}  0x{a[1]:03X}  {a[2]}"
        elif c["op"] == "S":
            body = f"S     -  0x{a[0]:03X}  -"
        else:
            body = "I     -  -      -"
        lines.append(f"{k:5d}  {body:22s} | 0x{c['flags']:04X} {c['any']} {c['addr']}")
    (OUT / "search_pattern.txt").write_text("\n".join(lines) + "\n")


def preloaded(words, valid=None):
    valid = valid if valid is not None else [True] * kc.WORDS
    codes = [kc.popcount(w) if v else kc.EMPTY for w, v in zip(words, valid)]
    return kc.Macro(words, codes), codes


def access():
    # One hit (a at word 0), several hits (b at words 1, 2 and 15, the farthest), none (a key of a's count
    # with other data), then one and several again: every flag rises and falls at least once. Contents are
    # preloaded; words 6 and 11 are empty. The first search is at the first edge after the wake.
    rng = random.Random(7001)
    a, b, c = 0x3A5, 0x5C3, 0x0F0
    words = [a, b, b] + [rng.randrange(1 << 12) for _ in range(12)] + [c]
    words[15] = b
    valid = [True] * 16
    valid[6] = valid[11] = False
    for w in range(3, 15):
        while words[w] in (a, b, c):
            words[w] = rng.randrange(1 << 12)
    m, codes = preloaded(words, valid)
    none_key = 0x3A6
    cycles = [("S", a), ("S", b), ("S", none_key), ("S", a), ("S", b)]
    stim = kc.stimulus(cycles, title="access: one hit, several hits, none; contents preloaded, seed 7001")
    stim += kc.initial_contents(words, codes)
    write("access", stim, {"bench": "access", "seed": 7001, "t_first_ns": kc.T_FIRST * 1e9,
                           "cycles": cycle_info(cycles, kc.T_FIRST, m)})


def power():
    # 32 back-to-back searches at 50 MHz from the first edge after the wake: keys half stored words, half
    # random; random contents, all valid. The window runs from the first search's edge to the edge after the
    # last (32 periods).
    seed = 7002
    rng = random.Random(seed)
    words = [rng.randrange(1 << 12) for _ in range(16)]
    m, codes = preloaded(words)
    keys = [rng.choice(words) if rng.random() < 0.5 else rng.randrange(1 << 12) for _ in range(32)]
    cycles = [("S", k) for k in keys]
    stim = kc.stimulus(cycles, title=f"power: 32 back-to-back random searches, seed {seed}")
    stim += kc.initial_contents(words, codes)
    info = {"bench": "power", "seed": seed, "t_first_ns": kc.T_FIRST * 1e9,
            "window_ns": [kc.edge_time(0) * 1e9, kc.edge_time(32) * 1e9],
            "cycles": cycle_info(cycles, kc.T_FIRST, m)}
    write("power", stim, info)


WAKE_T0 = 4e-9   # SLEEP falls; the bench's switch holds VDDP at 0 V until 1 ns before


def wake():
    # The run starts asleep with every node of the periphery at 0 V (uic) and VDDP held at 0 V by the bench's
    # switch until t0 - 1 ns, as after a long sleep (design review D11). SLEEP falls at t0 = 4 ns; the 50 MHz
    # clock's first edge is at t0 + 20 ns and both edges search: the first hits word 5 alone (word 10 has the
    # same count), the second word 12 alone. A first search that is wrong makes the figure the second's,
    # past 40 ns.
    seed = 7003
    rng = random.Random(seed)
    words = [rng.randrange(1 << 12) for _ in range(16)]
    words[5], words[10], words[12] = 0x6B1, 0x6B2, 0x0C3
    for w in range(16):
        while w not in (5, 10, 12) and words[w] in (0x6B1, 0x0C3):
            words[w] = rng.randrange(1 << 12)
    m, codes = preloaded(words)
    t_first = WAKE_T0 + 20e-9
    cycles = [("S", 0x6B1), ("S", 0x0C3)]
    stim = kc.stimulus(cycles, t_first=t_first, t_wake=WAKE_T0,
                       title="wake: SLEEP falls at 4 ns with VDDP and the periphery at 0 V; searches from 24 ns")
    stim += kc.initial_contents(words, codes)
    write("wake", stim, {"bench": "wake", "seed": seed, "t0_ns": WAKE_T0 * 1e9, "t_first_ns": t_first * 1e9,
                         "cycles": cycle_info(cycles, t_first, m)})


SLEEP_STOPPED = 5000   # idle cycles with the clock stopped: 100 us asleep (design review D27)
SLEEP_CLOCKED = 11     # refused commands at the edges that follow: 220 ns with the clock running


def sleep():
    # Design review D10, D17, D19, D27, D30, D7. A search sets a flag; edge 1 samples the last write (word 6
    # to the complement of its preload, design review D15) and SLEEP rises 0.2 ns after it. The clock then
    # stops for 100 us, long enough for VDDP and the sleeping periphery to reach their long-sleep levels with
    # nothing holding them; then it runs for 220 ns with a command at every edge (writes of other values and
    # searches, all to be refused). The sleep current is the mean over the last 100 ns of that. SLEEP falls at
    # the next edge, which is idle (that race is the wake_edge bench's); the flags must read 0 just before the
    # first search 20 ns later; then every word is searched alone and against a same-count neighbour key (one
    # 1 moved to a 0), which must hit nothing: a lost stored 1 still hits its own key (design review D30).
    seed = 7004
    rng = random.Random(seed)
    words = []
    while len(words) < 16:
        v = rng.randrange(1 << 12)
        if v not in words:
            words.append(v)
    new6 = words[6] ^ 0xFFF
    while new6 in words:
        new6 = rng.randrange(1 << 12)
    pre6 = new6 ^ 0xFFF
    words[6] = pre6
    m, codes = preloaded(words)
    codes[6] = kc.popcount(new6) ^ kc.EMPTY           # D15: the preload differs from the write in all 16 bits
    final = list(words)
    final[6] = new6
    k_clock = 2 + SLEEP_STOPPED                        # first edge of the running clock in sleep
    k_wake = k_clock + SLEEP_CLOCKED + 1               # first edge after the wake
    t_sleep_on = kc.edge_time(1) + 0.2e-9
    t_sleep_off = kc.edge_time(k_wake) - kc.PERIOD
    neighbours = []
    for v in final:
        while True:
            ones = [b for b in range(12) if v >> b & 1]
            zeros = [b for b in range(12) if not v >> b & 1]
            k = v ^ (1 << rng.choice(ones)) ^ (1 << rng.choice(zeros))
            if k not in final:
                break
        neighbours.append(k)
    refused = []
    for i in range(SLEEP_CLOCKED):
        if i % 2 == 0:
            a = (i // 2) % 16
            refused.append(("W", a, final[a] ^ 0xFFF, 1))
        else:
            refused.append(("S", final[(i // 2) % 16]))
    refused.append(("I",))                             # the edge at which SLEEP falls
    after = []
    for v, k in zip(final, neighbours):
        after += [("S", v), ("S", k)]
    cycles = [("S", words[2]), ("W", 6, new6, 1)] + [("I",)] * SLEEP_STOPPED + refused + after
    t_clock = kc.edge_time(k_clock)
    window = [t_sleep_off - 100.5e-9, t_sleep_off - 0.5e-9]
    stopped_window = [t_clock - kc.INPUT_LEAD - 1000.5e-9, t_clock - kc.INPUT_LEAD - 0.5e-9]
    stim = kc.stimulus(cycles, sleep=[(t_sleep_on, 1), (t_sleep_off, 0)],
                       clock_off=(kc.edge_time(2) - 1e-9, t_clock - 1e-9),
                       guard=[(0.0, kc.edge_time(2) + 20e-9), (t_sleep_off - 1e-9, kc.edge_time(len(cycles)))],
                       title=f"sleep: the last write at the edge before SLEEP, 100 us asleep with the clock stopped, 220 ns with it running, read-back, seed {seed}")
    stim += kc.initial_contents(words, codes)
    # expected: the model runs the search and the write, skips the refused commands (the flags are 0 in
    # sleep and after the wake until the first search), then the read-back
    info_cycles = cycle_info(cycles[:2], kc.T_FIRST, m)
    for k, c in enumerate(refused):
        info_cycles.append({"op": c[0], "args": list(c[1:]), "edge_ns": kc.edge_time(k_clock + k) * 1e9,
                            "flags": 0, "any": 0, "addr": 0, "refused": True})
    m.flags = 0
    for k, (c, e) in enumerate(zip(after, kc.expected(after, m))):
        info_cycles.append({"op": c[0], "args": list(c[1:]), "edge_ns": kc.edge_time(k_wake + k) * 1e9,
                            "flags": e[0], "any": e[1], "addr": e[2]})
    ns = lambda x: round(x * 1e9, 3)
    info = {"bench": "sleep", "seed": seed, "t_first_ns": ns(kc.T_FIRST),
            "sleep_on_ns": ns(t_sleep_on), "sleep_off_ns": ns(t_sleep_off),
            "clock_start_ns": ns(t_clock), "end_ns": ns(kc.edge_time(len(cycles))),
            "window_ns": [ns(window[0]), ns(window[1])],
            "stopped_window_ns": [ns(stopped_window[0]), ns(stopped_window[1])],
            "k_wake": 2 + len(refused),
            "last_write": {"addr": 6, "preloaded": pre6, "preloaded_code": codes[6], "written": new6},
            "cycles": info_cycles}
    write("sleep", stim, info)


def core():
    # kompa_core_tb's contents: two empty words, a duplicate (words 3 and 11), the D6 neighbours 0x001 and
    # 0x002, and row 5 at the complement of the 0x3C0 that the bench writes (design review D15)
    words = [0x000, 0xFFF, 0x5A5, 0x00F, 0x007, 0x3C0 ^ 0xFFF, 0x001, 0x002, 0xAAA, 0x555, 0x000, 0x00F,
             0x1E3, 0x749, 0x6B9, 0x79C]
    valid = [w not in (2, 10) for w in range(16)]
    codes = [kc.popcount(v) if ok else kc.EMPTY for v, ok in zip(words, valid)]
    codes[5] = kc.popcount(0x3C0) ^ kc.EMPTY
    ic = kc.cell_contents(words, codes, "xc")
    text = "* kompa_core_tb contents: written by scripts/gen_cases.py (generated; do not edit, run make cases)\n"
    text += "".join(f".ic {' '.join(ic[i:i + 4])}\n" for i in range(0, len(ic), 4))
    (OUT / "core_contents.sp").write_text(text)


MARGIN_FIRST = 12e-9  # the margin bench runs 60 times a row: its first edge comes as soon as the macro is awake (RSTB by 7 ns at ss_cold)


def margin():
    # Design review D6, D8 and D22: rows 0 to 3 hold 0x002, 0x001, 0x800 and 0x400 (all count 1). The
    # measured searches are 0x002 (row 0 matches, row 1 breaks next to the foot) and 0x400 (row 3 matches,
    # row 2 breaks next to DML). Each follows a search of 0x010, which hits no word, so every latch decides
    # with its flag cleared, the state in which the bench takes its offset (notes/margin_bench.md). The
    # first 0x010 also clears the wake transient. The other rows hold other counts or are empty. CLK stays
    # high after the last edge, so that REF and the enables hold while the bench takes the offsets.
    seed = 7005
    rng = random.Random(seed)
    words = [0x002, 0x001, 0x800, 0x400]
    while len(words) < 16:
        v = rng.randrange(1 << 12)
        if kc.popcount(v) != 1:
            words.append(v)
    valid = [True] * 16
    valid[7] = valid[12] = False
    m, codes = preloaded(words, valid)
    cycles = [("S", 0x010), ("S", 0x002), ("S", 0x010), ("S", 0x400)]
    stim = kc.stimulus(cycles, t_first=MARGIN_FIRST, hold_high=True,
                       title="margin: searches of 0x010, 0x002, 0x010 and 0x400 over rows 0 to 3 = 0x002, 0x001, 0x800, 0x400")
    stim += kc.initial_contents(words, codes)
    write("margin", stim, {"bench": "margin", "seed": seed, "t_first_ns": MARGIN_FIRST * 1e9,
                           "cycles": cycle_info(cycles, MARGIN_FIRST, m)})


def write_run():
    # Design review D3: all zeros, all ones and alternating patterns written over each other, in two rows.
    seed = 7006
    rng = random.Random(seed)
    words = [rng.randrange(1 << 12) for _ in range(16)]
    m, codes = preloaded(words)
    cycles = [("W", 0, v, 1) for v in (0x000, 0xFFF, 0xAAA, 0x555, 0x000)]
    cycles += [("W", 9, 0xFFF, 1), ("W", 9, 0x000, 1), ("W", 9, 0x0F0, 0)]
    stim = kc.stimulus(cycles, title="write: patterns over each other in rows 0 and 9")
    stim += kc.initial_contents(words, codes)
    write("write", stim, {"bench": "write", "seed": seed, "t_first_ns": kc.T_FIRST * 1e9,
                          "cycles": cycle_info(cycles, kc.T_FIRST, m)})


if __name__ == "__main__":
    for make in (search, access, power, wake, sleep, margin, write_run, core):
        make()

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
    rng = random.Random(7001)
    a, b, c = 0x3A5, 0x5C3, 0x0F0
    words = [a, b, b] + [rng.randrange(1 << 12) for _ in range(12)] + [c]
    words[15] = b  # several hits: words 1, 2 and 15 (the farthest)
    valid = [True] * 16
    valid[6] = valid[11] = False
    for w in range(3, 15):
        while words[w] in (a, b, c):
            words[w] = rng.randrange(1 << 12)
    m, codes = preloaded(words, valid)
    none_key = 0x3A6  # the count of a, other data: no hit
    cycles = [("I",), ("S", a), ("S", b), ("S", none_key), ("S", a), ("S", b)]
    stim = kc.stimulus(cycles, title="access: one hit, several hits, none; contents preloaded, seed 7001")
    stim += kc.initial_contents(words, codes)
    write("access", stim, {"bench": "access", "seed": 7001, "t_first_ns": kc.T_FIRST * 1e9,
                           "cycles": cycle_info(cycles, kc.T_FIRST, m)})


def power():
    seed = 7002
    rng = random.Random(seed)
    words = [rng.randrange(1 << 12) for _ in range(16)]
    m, codes = preloaded(words)
    keys = [rng.choice(words) if rng.random() < 0.5 else rng.randrange(1 << 12) for _ in range(32)]
    cycles = [("I",)] + [("S", k) for k in keys] + [("I",)]
    stim = kc.stimulus(cycles, title=f"power: 32 back-to-back random searches, seed {seed}")
    stim += kc.initial_contents(words, codes)
    info = {"bench": "power", "seed": seed, "t_first_ns": kc.T_FIRST * 1e9,
            "window_ns": [kc.edge_time(1) * 1e9, kc.edge_time(33) * 1e9],
            "cycles": cycle_info(cycles, kc.T_FIRST, m)}
    write("power", stim, info)


def wake():
    # The run starts from the stored contents and the asleep always-on domain, every other node at 0 V; SLEEP is high from the start,
    # and the macro is asleep once the sleep latch has taken SLEEP (about 2.7 ns at ss_cold). The bench's
    # switch holds VDDP at 0 V from 40 ns until 1 ns before SLEEP falls at t0 = 60 ns (a long sleep); the
    # first edge is at t0 + 20 ns and every edge searches a stored word.
    seed = 7003
    rng = random.Random(seed)
    words = [rng.randrange(1 << 12) for _ in range(16)]
    words[5] = 0x6B1
    m, codes = preloaded(words)
    t0, t_first = 60e-9, 80e-9
    cycles = [("S", 0x6B1)] * 3
    stim = kc.stimulus(cycles, t_first=t_first, t_wake=t0, title="wake: SLEEP falls at 60 ns, edges from 80 ns")
    stim += kc.initial_contents(words, codes)
    write("wake", stim, {"bench": "wake", "seed": seed, "t0_ns": t0 * 1e9, "t_first_ns": t_first * 1e9,
                         "vddp_release_ns": t0 * 1e9 - 1, "cycles": cycle_info(cycles, t_first, m)})


def sleep():
    # A search (flags set), then the last write, with SLEEP rising 0.2 ns after the edge that samples it
    # (second review, case 1). Sleep of 2.06 us; the bench's switch empties VDDP from 100 to 300 ns (a long
    # sleep); current over the last microsecond. After wake: an idle cycle (the flags must read 0), then
    # every word is searched, and same-count neighbours of some, which must not hit.
    seed = 7004
    rng = random.Random(seed)
    words = []
    while len(words) < 16:
        v = rng.randrange(1 << 12)
        if v not in words:
            words.append(v)
    old6 = words[6]
    new6 = old6 ^ 0xFFF
    while new6 in words:
        new6 = rng.randrange(1 << 12)
    m, codes = preloaded(words)
    k_wake = 105                                       # first edge after wake
    t_sleep_on = kc.edge_time(1) + 0.2e-9
    t_sleep_off = kc.edge_time(k_wake) - kc.PERIOD     # 20 ns before that edge
    final = list(words)
    final[6] = new6
    neighbours = []
    for v in final[:4]:
        ones = [b for b in range(12) if v >> b & 1]
        zeros = [b for b in range(12) if not v >> b & 1]
        k = v ^ (1 << rng.choice(ones)) ^ (1 << rng.choice(zeros))
        if k not in final:
            neighbours.append(k)
    cycles = [("S", words[2]), ("W", 6, new6, 1)] + [("I",)] * (k_wake - 2) + [("I",)]
    cycles += [("S", v) for v in final] + [("S", k) for k in neighbours]
    stim = kc.stimulus(cycles, sleep=[(t_sleep_on, 1), (t_sleep_off, 0)],
                       clock_off=(kc.edge_time(2) - 1e-9, t_sleep_off),
                       guard=[(0.0, 130e-9), (t_sleep_off - 1e-9, 2620e-9)],  # to the end of the deck's run
                       title=f"sleep: last write at the edge before SLEEP, 2.06 us asleep with the clock stopped, readback, seed {seed}")
    stim += kc.initial_contents(words, codes)
    info = {"bench": "sleep", "seed": seed, "t_first_ns": kc.T_FIRST * 1e9,
            "sleep_on_ns": t_sleep_on * 1e9, "sleep_off_ns": t_sleep_off * 1e9,
            "vddp_switch_ns": [100.0, 300.0], "window_ns": [t_sleep_off * 1e9 - 1000, t_sleep_off * 1e9],
            "k_wake": k_wake, "late_write_addr": 6, "neighbours": len(neighbours),
            "cycles": cycle_info(cycles, kc.T_FIRST, m)}
    # in sleep the flags go to 0; the model's flags hold from before: the post-wake idle must read 0
    for c in info["cycles"][2:k_wake + 1]:
        c["flags"], c["any"], c["addr"] = 0, 0, 0
    write("sleep", stim, info)


MARGIN_FIRST = 12e-9  # the margin bench runs 60 times a row: its one edge comes as soon as the macro is awake (RSTB by 7 ns at ss_cold)


def margin():
    # Design review D6 and D8: match row 0 stores 0x002, row 1 stores 0x001 (count 1, the break at bit 0 next
    # to the foot); the key 0x002 drops eleven K lines. The other rows hold other counts or are empty.
    seed = 7005
    rng = random.Random(seed)
    words = [0x002, 0x001]
    while len(words) < 16:
        v = rng.randrange(1 << 12)
        if kc.popcount(v) != 1:
            words.append(v)
    valid = [True] * 16
    valid[7] = valid[12] = False
    m, codes = preloaded(words, valid)
    cycles = [("S", 0x002)]
    stim = kc.stimulus(cycles, t_first=MARGIN_FIRST,
                       title="margin: one search of 0x002 against 0x002 (row 0) and 0x001 (row 1)")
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
    for make in (search, access, power, wake, sleep, margin, write_run):
        make()

#!/usr/bin/env python3
"""Reads what a KOMPA-MATCH bench deck wrote (out.txt, from ngspice's wrdata, in $SIGNOFF_DIR or the folder
given) and the bench's expected results (tests/cases/BENCH.json), and prints the bench's figures as
`name = value`. Every figure comes from the simulated waveforms; a missing file, column or sample stops
the script with a non-zero exit (a check that can't run fails).

Usage: python3 benches/post.py BENCH [RUN_FOLDER]
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_NS = 18.0          # outputs are read 18 ns after the sampling edge, before the next edge
SETTLE = 0.1              # "settled": within 10% of the final rail


def fail(msg):
    print(f"post: {msg}", file=sys.stderr)
    sys.exit(2)


def load(run):
    path = Path(run) / "out.txt"
    if not path.is_file():
        fail(f"{path} is missing: the deck wrote no waveforms")
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(head) or data.shape[0] < 10:
        fail(f"{path} has {data.shape} values for {len(head)} names")
    cols = {name.lower(): data[:, i] for i, name in enumerate(head)}
    t = cols.pop("time", None)
    if t is None:
        fail("out.txt has no time column (set wr_singlescale and wr_vecnames)")
    return t, cols


def col(cols, name):
    key = f"v({name})".lower()
    if key not in cols:
        fail(f"out.txt has no column {key}")
    return cols[key]


def at(t, y, when_ns):
    when = when_ns * 1e-9
    if when > t[-1] or when < t[0]:
        fail(f"no sample at {when_ns} ns (the run ends at {t[-1] * 1e9:.1f} ns)")
    return float(np.interp(when, t, y))


def vdd_of(cols):
    return float(np.max(col(cols, "clk")))


def read_outputs(t, cols, when_ns, vdd):
    bits = [at(t, col(cols, f"hit{w}"), when_ns) > vdd / 2 for w in range(16)]
    flags = sum(1 << w for w, b in enumerate(bits) if b)
    anyhit = int(at(t, col(cols, "hitany"), when_ns) > vdd / 2)
    addr = sum(1 << i for i in range(4) if at(t, col(cols, f"hitaddr{i}"), when_ns) > vdd / 2)
    return flags, anyhit, addr


def settle_time(t, y, t_from, t_to, vdd):
    """Last time in (t_from, t_to) at which y enters the 10% band of the rail it ends at; t_from if it never
    left it."""
    m = (t >= t_from) & (t <= t_to)
    tt, yy = t[m], y[m]
    final_high = yy[-1] > vdd / 2
    inside = yy >= (1 - SETTLE) * vdd if final_high else yy <= SETTLE * vdd
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return t_from
    i = outside[-1]
    lvl = (1 - SETTLE) * vdd if final_high else SETTLE * vdd
    return float(tt[i] + (lvl - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))


def cross(t, y, level, t_from, falling):
    """First time after t_from at which y crosses level (falling or rising), or None."""
    m = t >= t_from
    tt, yy = t[m], y[m]
    side = yy > level if falling else yy < level
    idx = np.nonzero(side[:-1] & ~side[1:])[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    return float(tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))


def clk_edge(t, clk, near_ns, vdd):
    """The 50% crossing of CLK rising within 2 ns of near_ns."""
    edge = cross(t, clk, vdd / 2, (near_ns - 2) * 1e-9, falling=False)
    if edge is None or edge > (near_ns + 2) * 1e-9:
        fail(f"no rising CLK edge near {near_ns} ns")
    return edge


def compare(cycles, t, cols, vdd, verbose, skip=(), first=0):
    """Wrong hit flags plus cycles whose HITADDR or HITANY is wrong, over every cycle not in skip."""
    errors = 0
    for k, c in enumerate(cycles):
        if k in skip:
            continue
        flags, anyhit, addr = read_outputs(t, cols, c["edge_ns"] + SAMPLE_NS, vdd)
        wrong = bin(flags ^ c["flags"]).count("1")
        bad_addr = int(anyhit != c["any"] or (c["any"] and addr != c["addr"]))
        errors += wrong + bad_addr
        if verbose:
            a = c["args"]
            what = {"W": lambda: f"write {a[0]:2d} 0x{a[1]:03X} valid {a[2]}", "S": lambda: f"search 0x{a[0]:03X}       ",
                    "I": lambda: "idle                 "}[c["op"]]()
            print(f"cycle {k + first:3d} {what}: HIT 0x{flags:04X} any {anyhit} addr {addr:2d} | expected 0x{c['flags']:04X}"
                  f" any {c['any']} addr {c['addr']:2d} {'ok' if wrong + bad_addr == 0 else 'WRONG'}")
    return errors


def bench_search(info, t, cols, vdd):
    """The deck's checker stops the run at the first cycle whose outputs disagree with the expected ones near
    their reading instant. A run that ended before the pattern's last reading is therefore one the checker
    stopped (any other early end is an ngspice error, which voids the run): its errors are counted over the
    cycles it reached, the stopping cycle counted wrong even if its outputs had settled by the reading
    instant, and searches counts only the searches it reached."""
    end_ns = t[-1] * 1e9
    reached = [c for c in info["cycles"] if c["edge_ns"] + SAMPLE_NS <= end_ns]
    errors = compare(reached, t, cols, vdd, verbose=True)
    searches = sum(1 for c in reached if c["op"] == "S")
    if len(reached) < len(info["cycles"]):
        k = min(range(len(info["cycles"])), key=lambda i: abs(info["cycles"][i]["edge_ns"] + SAMPLE_NS - end_ns))
        near = abs(info["cycles"][k]["edge_ns"] + SAMPLE_NS - end_ns) < 2.0
        if not near or col(cols, "chk")[-1] < 0.25:
            fail(f"the run ended at {end_ns:.1f} ns, not at a reading instant with the checker set: not a checker stop")
        if k >= len(reached) or compare([info["cycles"][k]], t, cols, vdd, verbose=False) == 0:
            errors += 1
        print(f"stopped by the checker at {end_ns:.1f} ns, at the reading of cycle {k}, which counts as wrong;"
              f" the {len(info['cycles']) - k - 1} cycles after it were not run")
    print(f"errors = {errors}")
    print(f"searches = {searches}")


def bench_access(info, t, cols, vdd):
    """Worst time from CLK's 50% at the macro's pin to the last hit flag settled within 10% of its rail, over the searches; a
    search whose flags are wrong at the reading instant never had valid flags and counts as the whole
    period. t_hitaddr_ns is the same for HITANY and HITADDR."""
    clk = col(cols, "clk_pin")
    errors = compare(info["cycles"], t, cols, vdd, verbose=True)
    worst, worst_addr = 0.0, 0.0
    for c in info["cycles"]:
        if c["op"] != "S":
            continue
        t0 = clk_edge(t, clk, c["edge_ns"], vdd)
        t_read = (c["edge_ns"] + SAMPLE_NS) * 1e-9
        if compare([c], t, cols, vdd, verbose=False):
            worst = max(worst, 20e-9)
            continue
        for w in range(16):
            s = settle_time(t, col(cols, f"hit{w}"), t0, t_read, vdd)
            if s is None:
                fail(f"HIT{w} has not settled by the reading of the cycle at {c['edge_ns']} ns")
            worst = max(worst, s - t0)
        for n in ["hitany"] + [f"hitaddr{i}" for i in range(4)]:
            s = settle_time(t, col(cols, n), t0, t_read, vdd)
            if s is None:
                fail(f"{n} has not settled by the reading of the cycle at {c['edge_ns']} ns")
            worst_addr = max(worst_addr, s - t0)
    print(f"errors = {errors}")
    print(f"t_access_ns = {worst * 1e9:.4f}")
    print(f"t_hitaddr_ns = {worst_addr * 1e9:.4f}")


def bench_wake(info, t, cols, vdd):
    """t0 is SLEEP's 50% falling crossing at the pin; the figure runs to the last output settled within 10%
    of its rail in the first search whose flags, HITANY and HITADDR are all right at the reading instant.
    With no such search the figure is the end of the run (past the limit)."""
    t0 = cross(t, col(cols, "sleep_pin"), vdd / 2, 0.0, falling=True)
    if t0 is None:
        fail("SLEEP never falls")
    names = [f"hit{w}" for w in range(16)] + ["hitany"] + [f"hitaddr{i}" for i in range(4)]
    t_wake = None
    for k, c in enumerate(info["cycles"]):
        if compare([c], t, cols, vdd, verbose=True, first=k) == 0:
            ends = [settle_time(t, col(cols, n), c["edge_ns"] * 1e-9, (c["edge_ns"] + SAMPLE_NS) * 1e-9, vdd)
                    for n in names]
            if any(e is None for e in ends):
                fail("an output had not settled by the reading of its cycle")
            t_wake = max(ends) - t0
            break
    if t_wake is None:
        t_wake = t[-1] - t0
    vddp = col(cols, "xdut.vddp")
    i_vdd = supply_current(cols)
    m = (t >= t0) & (t <= t0 + 10e-9)
    t_ready = cross(t, col(cols, "xdut.ready"), vdd / 2, t0, falling=False)
    t_rstb = cross(t, col(cols, "xdut.rstb"), vdd / 2, t0, falling=False)
    print(f"t_wake_ns = {t_wake * 1e9:.4f}")
    print(f"vddp_start_mv = {float(np.interp(t0, t, vddp)) * 1e3:.2f}")
    print(f"vddp_10ns_mv = {float(np.interp(t0 + 10e-9, t, vddp)) * 1e3:.2f}")
    print(f"i_ramp_peak_ma = {float(np.max(i_vdd[m])) * 1e3:.4f}")
    ti, ii = t[m], i_vdd[m]
    print(f"q_ramp_pc = {float(np.sum((ii[1:] + ii[:-1]) * np.diff(ti)) / 2) * 1e12:.3f}")
    print(f"t_rstb_ns = {(t_rstb - t0) * 1e9 if t_rstb else -1:.4f}")
    print(f"t_ready_ns = {(t_ready - t0) * 1e9 if t_ready else -1:.4f}")


def supply_current(cols):
    key = next((k for k in ("i(vdd)", "vdd#branch") if k in cols), None)
    if key is None:
        fail("out.txt has no column i(vdd)")
    return -cols[key]


def mean_over(t, y, span_ns):
    """Time average of y over span_ns (trapezoids on the simulator's own points)."""
    t0, t1 = span_ns[0] * 1e-9, span_ns[1] * 1e-9
    if t0 < t[0] or t1 > t[-1]:
        fail(f"the run does not cover {span_ns} ns")
    m = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[m], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2 / (t1 - t0))


def bench_sleep(info, t, cols, vdd):
    """i_sleep_ua: the supply's mean current over the last 100 ns of the clocked sleep; i_stopped_ua: the
    same over the last microsecond of the stopped clock, before the inputs move; readback_errors: after the
    wake, words not found alone at their own address, plus hits of the same-count neighbour keys
    (specification); last_write_errors: the same for word 6, written at the edge before SLEEP;
    flags_after_wake_errors: flags, HITANY and HITADDR bits high just before the first search after the wake;
    outputs_in_sleep_errors: the same, read at eight instants of the sleep."""
    i_vdd = supply_current(cols)
    vddp = col(cols, "xdut.vddp")
    w, ws = info["window_ns"], info["stopped_window_ns"]
    print(f"i_sleep_ua = {mean_over(t, i_vdd, w) * 1e6:.4f}")
    print(f"i_stopped_ua = {mean_over(t, i_vdd, ws) * 1e6:.4f}")
    print(f"vddp_stopped_mv = {at(t, vddp, ws[1]) * 1e3:.2f}")
    print(f"vddp_window_start_mv = {at(t, vddp, w[0]) * 1e3:.2f}")
    print(f"vddp_window_end_mv = {at(t, vddp, w[1]) * 1e3:.2f}")

    cycles, kw = info["cycles"], info["k_wake"]
    after = cycles[kw:]
    readback, last = 0, 0
    lw = info["last_write"]
    for k, c in enumerate(after):
        flags, anyhit, addr = read_outputs(t, cols, c["edge_ns"] + SAMPLE_NS, vdd)
        word = k % 2 == 0                      # the cycles after the wake are pairs: word w, then its neighbour
        wrong = int(flags != c["flags"] or anyhit != c["any"] or addr != c["addr"]) if word else bin(flags).count("1")
        readback += wrong
        if k // 2 == lw["addr"]:
            last += wrong
        print(f"{'word' if word else 'neighbour'} {k // 2:2d} key 0x{c['args'][0]:03X}: HIT 0x{flags:04X} any {anyhit}"
              f" addr {addr:2d} | expected 0x{c['flags']:04X} {'ok' if not wrong else 'WRONG'}")
    end = t[-1] * 1e9 - 0.5
    q = sum(1 << b for b in range(12) if at(t, col(cols, f"xdut.xcore.xr6.xb{b}.q"), end) > vdd / 2)
    p = sum(1 << j for j in range(4) if at(t, col(cols, f"xdut.xcore.xr6.xp{j}.q"), end) > vdd / 2)
    print(f"word 6: preloaded 0x{lw['preloaded']:03X} code {lw['preloaded_code']}, written 0x{lw['written']:03X}"
          f" code {bin(lw['written']).count('1')}, stored at the end 0x{q:03X} code {p}")
    f, a, ad = read_outputs(t, cols, after[0]["edge_ns"] - 0.5, vdd)
    after_wake = bin(f).count("1") + a + bin(ad).count("1")
    on, off = info["sleep_on_ns"], info["sleep_off_ns"]
    in_sleep = 0
    for when in np.linspace(on + 40, off - 5, 8):
        f, a, ad = read_outputs(t, cols, when, vdd)
        in_sleep += bin(f).count("1") + a + bin(ad).count("1")
    print(f"readback_errors = {readback}")
    print(f"last_write_errors = {last}")
    print(f"flags_after_wake_errors = {after_wake}")
    print(f"outputs_in_sleep_errors = {in_sleep}")


def bench_power(info, t, cols, vdd):
    print(f"errors = {compare(info['cycles'], t, cols, vdd, verbose=False)}")


def bench_write(info, t, cols, vdd):
    errors = 0
    for k, c in enumerate(info["cycles"]):
        addr, data, valid = c["args"]
        code = bin(data).count("1") if valid else 0xF
        when = c["edge_ns"] + SAMPLE_NS
        q = sum(1 << b for b in range(12) if at(t, col(cols, f"xdut.xcore.xr{addr}.xb{b}.q"), when) > vdd / 2)
        p = sum(1 << j for j in range(4) if at(t, col(cols, f"xdut.xcore.xr{addr}.xp{j}.q"), when) > vdd / 2)
        wrong = bin(q ^ data).count("1") + bin(p ^ code).count("1")
        errors += wrong
        print(f"cycle {k:2d} write {addr:2d} 0x{data:03X} code {code:2d}: stored 0x{q:03X} code {p:2d} "
              f"{'ok' if not wrong else 'WRONG'}")
    print(f"errors = {errors}")


def main():
    if len(sys.argv) < 2:
        fail("usage: post.py BENCH [RUN_FOLDER]")
    bench = sys.argv[1]
    run = sys.argv[2] if len(sys.argv) > 2 else os.environ.get("SIGNOFF_DIR")
    if not run:
        fail("no run folder: give one or set SIGNOFF_DIR")
    info = json.loads((ROOT / "tests" / "cases" / f"{bench}.json").read_text())
    t, cols = load(run)
    vdd = vdd_of(cols)
    {"search": bench_search, "access": bench_access, "wake": bench_wake, "sleep": bench_sleep,
     "power": bench_power, "write": bench_write}[bench](info, t, cols, vdd)


if __name__ == "__main__":
    main()

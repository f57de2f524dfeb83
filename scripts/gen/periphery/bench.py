# generic digital block bench writer: stepped PWL inputs, level checks, worst settle delays
def fmtn(t): return ('%.4f' % t).rstrip('0').rstrip('.') + 'n'
def pwl(steps, tr=0.05):
    # steps: list of (t_ns, bit), first at t=0
    pts = [f"0 {{vdd*{steps[0][1]}}}"]
    prev = steps[0][1]
    for t, b in steps[1:]:
        if b != prev:
            pts.append(f"{fmtn(t)} {{vdd*{prev}}} {fmtn(t+tr)} {{vdd*{b}}}")
        prev = b
    return "PWL(" + " ".join(pts) + ")"

def write(path, title, header_comment, includes, inputs, dut, loads, checks, groups, tstop, prefix,
          tstep='10p', tmax='40p', window=4.0, extra_save=(), buschecks=(), highspans=()):
    """inputs: {node: steps}; loads: [(node, cap)]; checks: [(t_ns, node, bit)];
    groups: [(name, t_edge_ns, [(node, final_bit)], limit_ns_at_this_corner)];
    highspans: [(t_from_ns, t_to_ns, node)] through which node must stay above 90% of the supply (no dip)"""
    o = []
    a = o.append
    a(f"* {title}")
    for l in header_comment.strip('\n').split('\n'):
        a("* " + l if l else "*")
    a("* Corner: edit the .lib line, vdd and .temp (tt 1.2 V 27 C as written; ss_cold: mos_ss 1.08 V -40 C).")
    a(".lib cornerMOSlv.lib mos_tt")
    for inc in includes:
        a(f".include {inc}")
    a(".param vdd=1.2")
    a(".temp 27")
    a(".options method=gear reltol=1e-3")
    a("")
    a("VDDP vddp 0 {vdd}")
    a("VSS vss 0 0")
    for n, st in inputs.items():
        a(f"V{n.upper()} {n} 0 {pwl(st)}")
    a(dut)
    for i, (n, c) in enumerate(loads):
        a(f"CL_{n} {n} 0 {c}")
    busnodes = [f"{pre}{b}" for (pre, wd, _) in buschecks for b in range(wd)]
    nodes = sorted(set(busnodes) | set([c[1] for c in checks] + [x[0] for g in groups for e in g[1] for x in e[1]] + [h[2] for h in highspans]) | set(extra_save))
    a("")
    a(".control")
    a("set num_threads=1")
    a("save vddp " + " ".join(nodes))
    a(f"tran {tstep} {fmtn(tstop)} 0 {tmax}")
    a("let vh = v(vddp)[0]")
    a("echo \"vdd = $&vh\"")
    a("let vlo = 0.1*vh")
    a("let vhi = 0.9*vh")
    a("let errors = 0")
    a("let missing = 0")
    a("let v = -1")
    for (t, n, b) in checks:
        a(f"meas tran v find v({n}) at={fmtn(t)}")
        if b:
            a(f"if v < vhi\n  let errors = errors + 1\n  echo \"level error: {n} at {fmtn(t)} reads $&v, expected 1\"\nend")
        else:
            a(f"if v > vlo\n  let errors = errors + 1\n  echo \"level error: {n} at {fmtn(t)} reads $&v, expected 0\"\nend")
        a("let v = -1")
    for bi, (pre, wd, tc) in enumerate(buschecks):
        a(f"* bus {pre}0..{pre}{wd-1}: expected code (bit b = line {pre}b) at each check time")
        a(f"compose bt{bi} values " + " ".join(f"{t}e-9" for t, c in tc))
        a(f"compose bc{bi} values " + " ".join(str(c) for t, c in tc))
        a(f"let j = 0\nwhile j < {len(tc)}\n  let tj = bt{bi}[j]\n  let rest = bc{bi}[j]\n  let b = 0\n  while b < {wd}\n"
          f"    let e = rest - 2*floor(rest/2)\n    let rest = floor(rest/2)\n    let v = -1\n"
          f"    meas tran v find v({pre}$&b) at=$&tj\n"
          f"    if (e = 1 & v < vhi) | (e = 0 & v > vlo)\n      let errors = errors + 1\n"
          f"      echo \"level error: {pre}$&b at $&tj reads $&v, expected $&e\"\n    end\n"
          f"    let b = b + 1\n  end\n  let j = j + 1\nend")
    for (t0, t1, n) in highspans:
        a(f"meas tran v min v({n}) from={fmtn(t0)} to={fmtn(t1)}")
        a(f"if v < vhi\n  let errors = errors + 1\n  echo \"dip: {n} falls to $&v between {fmtn(t0)} and {fmtn(t1)}\"\nend")
        a("let v = -1")
    a("let ok = 1")
    for (name, edges, lim) in groups:
        a(f"* {name}: from the 50% point of the edge to each switching line at 90% of its swing; worst")
        a(f"let {name} = 0")
        for (te, lines) in edges:
          for (n, fb) in lines:
            thr = 'vhi' if fb else 'vlo'
            a("let tc = -1")
            a(f"meas tran tc when v({n})=$&{thr} cross=LAST from={fmtn(te)} to={fmtn(te+window)}")
            a(f"if tc < 0\n  let missing = missing + 1\n  echo \"no settle: {n} after {fmtn(te)}\"\nelse\n  if tc - {te+0.025}e-9 > {name}\n    let {name} = tc - {te+0.025}e-9\n  end\nend")
        a(f"let {name}_ps = {name}*1e12")
        a(f"echo \"{prefix}.{name}_ps = $&{name}_ps\"")
        a(f"if {name} > {lim}e-9\n  let ok = 0\n  echo \"{name} over its bench limit of {lim} ns\"\nend")
    a(f"echo \"{prefix}.level_errors = $&errors\"")
    a(f"echo \"{prefix}.missing_edges = $&missing\"")
    a("if errors > 0 | missing > 0\n  let ok = 0\nend")
    a("if ok = 1\n  echo \"BLOCK PASS\"\nelse\n  echo \"BLOCK FAIL\"\nend")
    a(".endc")
    a(".end")
    open(path, 'w').write('\n'.join(o) + '\n')

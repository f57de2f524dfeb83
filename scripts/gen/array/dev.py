# helper: device line with junction geometry from W (single finger, 0.29 um extension)
def dev(name, d, g, s, b, typ, w, l, comment=""):
    ad = w * 0.29
    pd = 2 * (w + 0.29)
    m = "sg13_lv_nmos" if typ == "n" else "sg13_lv_pmos"
    line = f"{name} {d} {g} {s} {b} {m} w={w:g}u l={l:g}u ad={ad:.4g}p as={ad:.4g}p pd={pd:.4g}u ps={pd:.4g}u"
    if comment:
        line = line.ljust(100) + " ; " + comment
    return line

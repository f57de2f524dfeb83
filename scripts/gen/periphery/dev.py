# helper: one PSP device line with single-finger junction geometry (0.29 um diffusion extension)
def fmt(x):
    s = ('%.4f' % x).rstrip('0').rstrip('.')
    return s
def dev(name, d, g, s, b, typ, w, l=0.13, comment=None):
    ad = w * 0.29
    pd = 2 * (w + 0.29)
    m = 'sg13_lv_nmos' if typ == 'n' else 'sg13_lv_pmos'
    line = f"X{name} {d} {g} {s} {b} {m} w={fmt(w)}u l={fmt(l)}u ad={fmt(ad)}p as={fmt(ad)}p pd={fmt(pd)}u ps={fmt(pd)}u"
    if comment:
        line += f"  $ {comment}"
    return line

def fmt(x):
    s = f"{x:.4f}".rstrip("0").rstrip(".")
    return s

def mos(name, d, g, s, b, kind, w, l, why=None):
    a = fmt(w * 0.34)
    p = fmt(2 * (w + 0.34))
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    line = f"{name} {d} {g} {s} {b} {model} w={fmt(w)}u l={fmt(l)}u ng=1 ad={a}p as={a}p pd={p}u ps={p}u"
    if why:
        line += f" $ {why}"
    return line

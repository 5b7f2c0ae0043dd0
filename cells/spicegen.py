# =============================================================================
# spicegen.py   Netlist writer shared by the DAC generators
# =============================================================================

Z1, Z2 = 0.34, 0.38


def junctions(w, ng):
    """Kit junction formulas in um, returned as SPICE strings."""
    wf = w / ng
    if ng % 2:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    as_ = wf * (2 * Z1 + (ng - 2) / 2 * Z2)
    ad = wf * Z2 / 2 * ng
    ps = 2 * (wf * (2 + (ng - 2) / 2) + 2 * Z1 + (ng - 2) / 2 * Z2)
    pd = (wf + Z2) * ng
    return as_, ad, ps, pd


def fmt(x):
    return f"{x:.4g}"


class Netlist:
    def __init__(self):
        self.lines = []

    def raw(self, text=""):
        self.lines.append(text)

    def mos(self, name, d, g, s, b, kind, w, l, ng, note=""):
        as_, ad, ps, pd = junctions(w, ng)
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        text = (f"XM{name:<8} {d:<6} {g:<6} {s:<6} {b:<4} {model} "
                f"w={fmt(w)}u l={fmt(l)}u ng={ng} "
                f"as={fmt(as_)}p ad={fmt(ad)}p ps={fmt(ps)}u pd={fmt(pd)}u")
        if note:
            text += f"  $ {note}"
        self.lines.append(text)

    def stack(self, name, d, g, s, b, kind, w, l, ng, note=""):
        """Two parallel branches of two devices in series: the unit's W/L
        at four times its area."""
        for branch in "ab":
            mid = f"{name.lower()}{branch}"
            self.mos(f"{name}{branch.upper()}1", d, g, mid, b, kind, w, l, ng,
                     note if branch == "a" else "")
            self.mos(f"{name}{branch.upper()}2", mid, g, s, b, kind, w, l, ng)

    def rule(self, title):
        self.raw()
        self.raw("* " + "-" * 77)
        self.raw(f"* {title}")
        self.raw("* " + "-" * 77)

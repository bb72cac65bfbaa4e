from schematic import Sch
def build(path):
    s = Sch([("vdd", "iopin"), ("vss", "iopin"), ("trim0", "ipin"), ("trim1", "ipin"), ("trim2", "ipin"),
             ("trim3", "ipin"), ("test_en", "ipin"), ("iref", "ipin"), ("t_ota", "opin"), ("t_in", "opin"),
             ("t_tia", "opin")])

    s.group("reference", 0, 0)
    s.n("MN1", "iref", "iref", "vss", "vss", 4, 4, nf=2, note="I_ref diode, two 2 um fingers")
    s.n("MN2", "vp", "iref", "vss", "vss", 4, 4, nf=2, note="copy of MN1, I_ref")
    s.p("MPD", "vp", "vp", "vdd", "vdd", 34, 2, nf=17, note="17 fingers at I_ref, so a two-finger Iu is 2 I_ref/17")
    s.wire("CW1", "vp", "10f")

    s.group("test_en inverter", 0, 900)
    s.p("MPT", "tnb", "test_en", "vdd", "vdd", 1, 0.15, note="logic inverter")
    s.n("MNT", "tnb", "test_en", "vss", "vss", 0.5, 0.15, note="logic inverter")

    s.group("t_ota gate lines", 900, 0)
    for k in range(4):
        s.n(f"MSO{k}", f"go{k}", f"trim{k}", "vp", "vss", 1, 0.5,
            note="passes vp while the bit is set" if k == 0 else f"bit {k}, same as MSO0")
        s.p(f"MUO{k}", f"go{k}", f"trim{k}", "vdd", "vdd", 1, 0.5,
            note="else holds the line at vdd" if k == 0 else f"bit {k}, same as MUO0")

    s.group("t_in and t_tia gate lines", 1800, 0)
    s.n("MSI", "gi", "tnb", "vp", "vss", 1, 0.5, note="fixed part, off in test mode")
    s.p("MUI", "gi", "tnb", "vdd", "vdd", 1, 0.5, note="holds the fixed part off")
    for k in range(4):
        s.n(f"MSI{k}a", f"gi{k}", f"trim{k}", f"si{k}", "vss", 1, 0.5,
            note="series pair passes vp for the bit and not test_en" if k == 0 else f"bit {k}, same as MSI0a")
        s.n(f"MSI{k}b", f"si{k}", "tnb", "vp", "vss", 1, 0.5, note="same as MSI0a")
        s.p(f"MUI{k}a", f"gi{k}", f"trim{k}", "vdd", "vdd", 1, 0.5,
            note="parallel pull-ups, NAND to vp" if k == 0 else f"bit {k}, same as MUI0a")
        s.p(f"MUI{k}b", f"gi{k}", "tnb", "vdd", "vdd", 1, 0.5, note="same as MUI0a")

    for col, (out, fixed, bits) in enumerate([("t_ota", "vp", "go"), ("t_in", "gi", "gi"), ("t_tia", "gi", "gi")]):
        s.group(f"{out} mirror", 2700 + 900 * col, 0)
        s.p(f"MF{col}", out, fixed, "vdd", "vdd", 10, 2, nf=5, note="fixed part, 2.5 Iu in W=2 L=2 fingers, sized from f ~ tail^0.4")
        for k in range(4):
            s.p(f"MB{col}{k}", out, f"{bits}{k}", "vdd", "vdd", 4 << k, 2, nf=2 << k, note=f"bit {k}, {1 << k} Iu")
        s.wire(f"CW{2 + col}", out, "5f")
    s.write(path)
if __name__ == "__main__":
    build(__file__)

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

    s.group("t_in and t_tia gate line", 1800, 0)
    s.n("MSI", "gi", "tnb", "vp", "vss", 1, 0.5, note="passes vp, off in test mode")
    s.p("MUI", "gi", "tnb", "vdd", "vdd", 1, 0.5, note="holds the line at vdd in test mode")

    s.group("t_ota mirror", 2700, 0)
    s.p("MF0", "t_ota", "vp", "vdd", "vdd", 10, 2, nf=5, note="fixed part, 2.5 Iu in W=2 L=2 fingers, sized from f ~ tail^0.4")
    for k in range(4):
        s.p(f"MB0{k}", "t_ota", f"go{k}", "vdd", "vdd", 4 << k, 2, nf=2 << k, note=f"bit {k}, {1 << k} Iu")
    s.wire("CW2", "t_ota", "5f")

    # The input stage and the TIA keep I_ref whatever the code, because at
    # code 0 the trimmed 2.5 Iu leaves the TIA with 26 degrees of margin.
    for col, out in enumerate(("t_in", "t_tia"), start=1):
        s.group(f"{out} mirror", 2700 + 900 * col, 0)
        s.p(f"MF{col}", out, "gi", "vdd", "vdd", 34, 2, nf=17, note="I_ref, 17 W=2 L=2 fingers as MPD")
        s.wire(f"CW{2 + col}", out, "5f")
    s.write(path)
if __name__ == "__main__":
    build(__file__)

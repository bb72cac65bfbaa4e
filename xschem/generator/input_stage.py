from schematic import Sch
def rl(R):
    return round((R - 960.0) / 995.0, 1)
RD1 = 25e3
RDP = 50e3
def build(path):
    s = Sch([("vdd", "iopin"), ("vss", "iopin"), ("in", "iopin"), ("oa", "opin"), ("ob", "opin"), ("bias", "ipin")])
    iu = 2.625e-6
    rp = rl(0.2 / iu)
    rn = rl(0.15 / iu)

    s.group("t_in and PMOS chain", 0, 0)
    s.n("MB1", "bias", "bias", "vss", "vss", 16, 4, nf=8, note="eight 2 um fingers take t_in, L=4 for flicker")
    s.n("MBP", "vpb", "bias", "vss", "vss", 2, 4, note="one finger of MB1, I/8, only sets the scale")
    s.p("MPB", "vpb", "vpb", "spb", "vdd", 4, 2, note="half of a W=8 L=2 unit, low Vsg at ss_cold")
    s.r("RPB", "vdd", "spb", "vss", 0.35, rl(0.2 / (iu / 2)), note="0.2 V degeneration in every PMOS unit")
    s.chain("RFP", "vpb", "vpbf", 4, 0.35, 501.5, note="2 MOhm with CFP, 20 kHz, keeps bias noise off the signal")
    s.c("CFP", "vpbf", "vdd", 44.7, 44.7, note="4 pF to vdd")
    s.p("MPN", "vnb", "vpbf", "spn", "vdd", 8, 2, note="one unit, same chain as MPF so the fold current tracks MS")
    s.r("RPN", "vdd", "spn", "vss", 0.35, rp, note="same as RPB")
    s.p("MPC", "vbc", "vpbf", "spc", "vdd", 4, 2, note="half unit for the cascode bias")
    s.r("RPC", "vdd", "spc", "vss", 0.35, rl(0.2 / (iu / 2)), note="0.2 V at half the unit current")

    s.group("NMOS bias", 900, 0)
    s.r("RDD", "vnb", "nd", "vss", 0.35, rl(0.35 / iu), note="drops the MND drain to the level of in")
    s.n("MND", "nd", "vnb", "snd", "vss", 4, 4, note="NMOS unit, 2.6 uA, L=4 for flicker")
    s.r("RND", "snd", "vss", "vss", 0.35, rn, note="0.15 V degeneration in every NMOS unit")
    s.chain("RFN", "vnb", "nbf", 4, 0.35, 501.5, note="2 MOhm with CFN, 20 kHz")
    s.c("CFN", "nbf", "vss", 44.7, 44.7, note="4 pF")
    s.n("MNC", "vbc", "vbc", "vss", "vss", 0.5, 8, note="long diode, about 1 V for the cascode gates")

    s.group("regulated common gate", 1800, 0)
    s.n("MS", "in", "nbf", "ss", "vss", 52, 4, nf=13, note="13 units, 34 uA set the CG gm")
    s.r("RSS", "ss", "vss", "vss", 4.55, rn, note="RND in 13 widths")
    s.n("MCG", "x", "g", "in", "vss", 40, 0.5, nf=4, note="wide and short, weak inversion for gm")
    s.r("RAG", "in", "ag", "vss", 0.35, rl(3.5e3), note="3.5 kOhm, the stability bench injects across it")
    s.n("MA", "g", "ag", "sa", "vss", 20, 1, note="regulation amplifier, weak inversion")
    s.r("RA", "sa", "vss", "vss", 0.35, rl(3e3), note="trims the amplifier gain to about 5")
    s.r("RL", "vdd", "g", "vss", 0.35, rl(80e3), note="80 kOhm load puts the amplifier pole near 15 MHz")
    s.p("MPF", "x", "vpbf", "spf", "vdd", 128, 2, nf=16, note="16 units, fold current for MCG and MN1")
    s.r("RPF", "vdd", "spf", "vss", 5.6, rp, note="RPN in 16 widths")
    s.wire("CW1", "in", "10f")
    s.wire("CW2", "g", "5f")

    s.group("signal mirrors", 2700, 0)
    s.r("RX", "x", "x1", "vss", 0.35, rl(12e3), note="level shift keeps MCG saturated at ff_hot")
    s.r("RD1", "x1", "dn1", "vss", 0.35, rl(RD1), note="brings the MN1 drain down towards that of MN2")
    s.n("MN1", "dn1", "x1", "sn1", "vss", 8, 2, note="8 uA diode, area against flicker, pole above 40 MHz")
    s.r("RN1", "sn1", "vss", "vss", 0.35, rl(13e3), note="0.1 V, all that y leaves at ss_cold")
    s.n("MN2", "y", "x1", "sn2", "vss", 8, 2, note="same as MN1")
    s.r("RN2", "sn2", "vss", "vss", 0.35, rl(13e3), note="same as RN1")
    s.p("MP1", "dp1", "y", "sp1", "vdd", 16, 1, note="wide for Vsg, short for the y pole")
    s.r("RDP", "dp1", "y", "vss", 0.35, rl(RDP), note="lowers the MP1 Vsd to that of the outputs")
    s.r("RP1", "vdd", "sp1", "vss", 0.35, rl(6e3), note="small degeneration, headroom of MN2")
    s.wire("CW3", "x", "10f")
    s.wire("CW4", "y", "10f")

    s.group("outputs", 3600, 0)
    for o in ("a", "b"):
        O = o.upper()
        s.p(f"MPO{O}", f"o{o}", "y", f"spo{o}", "vdd", 16, 1, note="copy of MP1" if o == "a" else "same as MPOA")
        s.r(f"RPO{O}", "vdd", f"spo{o}", "vss", 0.35, rl(6e3), note="same as RP1")
        s.n(f"MC{O}", f"o{o}", "vbc", f"on{o}", "vss", 16, 0.5, note="cascode for several MOhm" if o == "a" else "same as MCA")
        s.n(f"MO{O}", f"on{o}", "nbf", f"so{o}", "vss", 12, 4, nf=3, note="three units remove the 8 uA bias" if o == "a" else "same as MOA")
        s.r(f"RO{O}", f"so{o}", "vss", "vss", 1.05, rn, note="RND in 3 widths")
        s.wire(f"CW{5 if o == 'a' else 6}", f"o{o}", "10f")
    s.write(path)
if __name__ == "__main__":
    build(__file__)

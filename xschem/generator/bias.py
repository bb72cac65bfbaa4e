from schematic import Sch
def build(path):
    s = Sch([("vdd", "iopin"), ("vss", "iopin"), ("vcm", "opin"), ("itrim", "opin"), ("isq", "opin"), ("iptat", "opin")])

    s.group("beta multiplier", 0, 0)
    s.n("M1", "vn", "vn", "vss", "vss", 4, 4, note="replica of the OTA pair device, W=4 L=4")
    s.n("M2", "vp", "vn", "ns", "vss", 16, 4, nf=4, note="four unit fingers, K=4")
    s.chain("RB", "ns", "vss", 4, 1, 8, note="11.7 kOhm sets I_ref near 10 uA, W=1 units")
    s.p("MP1", "vn", "vp", "vdd", "vdd", 40, 2, nf=4, note="W/L 20 keeps Vsg near 1.25 V at ss_cold")
    s.p("MP2", "vp", "vp", "vdd", "vdd", 40, 2, nf=4, note="same as MP1")
    s.wire("CW1", "vn", "5f")
    s.wire("CW2", "vp", "5f")

    s.group("vcm replica and filter", 900, 0)
    s.p("MP5", "vcmr", "vp", "vdd", "vdd", 20, 2, nf=2, note="half of MP2, I_ref/2")
    s.n("MV", "vcmr", "vcmr", "vss", "vss", 0.6, 4, note="a seventh of the pair W/L at half its current: Vgs of the pair plus about its overdrive")
    s.chain("RF", "vcmr", "vcm", 10, 0.35, 400, note="4 MOhm with CF1, pole near 4 kHz")
    s.c("CF1", "vcm", "vss", 70, 70, note="10 pF")

    s.group("outputs", 1800, 0)
    s.p("MP3", "itrim", "vp", "vdd", "vdd", 40, 2, nf=4, note="I_ref to the trim mirror, same as MP2")
    s.p("MP4", "isq", "vp", "vdd", "vdd", 40, 2, nf=4, note="I_ref to the squarer, same as MP2")

    s.group("PTAT reference", 2700, 0)
    s.n("MQ1", "vq", "vq", "vss", "vss", 8, 1, note="W/L 8 at 1 uA, near weak inversion")
    s.n("MQ2", "vqp", "vq", "nq", "vss", 64, 1, nf=8, note="K=8 unit fingers")
    s.r("RQ1", "nq", "vss", "vss", 0.35, 70, note="70 kOhm, n UT ln(8)/R is about 1 uA")
    s.p("MQ3", "vq", "vqp", "vdd", "vdd", 4, 4, note="W/L 1 is enough at 1 uA")
    s.p("MQ4", "vqp", "vqp", "vdd", "vdd", 4, 4, note="same as MQ3")
    s.p("MQ5", "iptat", "vqp", "vdd", "vdd", 4, 4, note="PTAT copy out, same as MQ3")

    s.group("start-up", 3600, 0)
    s.p("MS1", "sp", "vss", "vdd", "vdd", 0.42, 20, note="two L=20 devices in series, under 0.5 uA")
    s.p("MS6", "su", "vss", "sp", "vdd", 0.42, 20, note="L=20 is the longest pfet the models take")
    s.n("MS2", "su", "vn", "sm", "vss", 4, 0.5, note="strong pull-down once vn is up")
    s.n("MS3", "sm", "vq", "vss", "vss", 4, 0.5, note="and once vq is up")
    s.n("MS4", "vp", "su", "vss", "vss", 0.42, 1, note="narrow, only kicks the main mirror")
    s.n("MS5", "vqp", "su", "vss", "vss", 0.42, 1, note="narrow, only kicks the PTAT mirror")
    s.write(path)
if __name__ == "__main__":
    build(__file__)

"""Constants and decks of the trimmed benches."""

from dataclasses import dataclass
from pathlib import Path

from .. import MeasurementError
from ..trim import FIRST_TRIM, OSCILLATOR_OFFSET_PCT, TRIM_EXPONENT, TRIM_TEMP, TRIM_VDD  # noqa: F401

ROOT = Path(__file__).resolve().parents[2]

# channel netlists, included after the cells in this order
CHANNEL_NETLISTS = (
    "netlist/section.spice",
    "netlist/resonator.spice",
    "netlist/notch.spice",
    "netlist/channel.spice",
    "netlist/test_core.spice",
)
CHANNEL_PINS = (
    "vdd", "vss", "iin", "out", "hold", "clk32", "test_en",
    "trim0", "trim1", "trim2", "trim3", "clk_osc", "c2probe",
)
CORE_PINS = ("vdd", "vss", "test_en", "trim0", "trim1", "trim2", "trim3", "clk_osc", "c2probe")

# clocks and test mode
CLK_PERIOD = 31.25e-9
EDGE = 1e-9
CLK_PHASE = EDGE / 2
SETTLE_CYCLES = 640
TIMEOUT_CYCLES = 1023
TEST_DELAY = 1.01e-6
TEST_RISE = TEST_DELAY + EDGE / 2
F_CLK = 1.0 / CLK_PERIOD

# The first read is sized for a part 27 % slow and later reads follow the last
# code. A read that ends too early is repeated over the counter's whole window.
FIRST_READ_FREQUENCY = 1.45e6
READ_MARGIN = 1.05

# mixer: Norton source, AC-coupled with its corner near 0.8 kHz
MIXER_RESISTANCE = 20e3
MIXER_CAPACITANCE = 2e-12
COUPLING = 10e-9
MIXER_AC = 1.0

# measurements
MAX_STEP = 10e-9
THD_MAX_STEP = 5e-9
TONE = 0.7e6
TONE_PEAK = 3e-6
THD_SETTLE = 10e-6
THD_WINDOW = 10e-6
SUPPLY_RUN = 5e-6
SUPPLY_WINDOW = 2e-6
TESTMODE_RUN = 60e-6
RESONATOR_RUN = 40e-6
AMPLITUDE_AT = 20e-6
FREQUENCY_WINDOW = 20e-6
FINAL_PERIODS = 10

# DIF2's fold-diode sources, whose voltage over each 5 kOhm degeneration is its
# fold-side current: the schematic core's names, then the extracted core's
FOLD_SOURCES = (
    ("xchannel.xnotch.xresonator.xcore.xdif2.e1", "xchannel.xnotch.xresonator.xcore.xdif2.e2"),
    ("xchannel.xnotch.xresonator.xcore.xdif2_e1", "xchannel.xnotch.xresonator.xcore.xdif2_e2"),
)
STARTUP_POINTS = 4000
NOISE_START = 100e3
NOISE_STOP = 40e6
NOISE_POINTS_PER_DECADE = 50
NOTCH_LOW = 1e6
NOTCH_HIGH = 4e6
NOTCH_POINTS = 3001
GRID_STEP = 0.1e6
REFERENCE = 0.1e6
PASSBAND_LOW = 0.5e6
SPUR = 2.0e6
PASSBAND_HIGH = 8e6
TEMPCO_TEMPS = (-40.0, 27.0, 85.0)

# ladder stability: a step straight into iin with the sampler held
LADDER_STEP = 1e-6
LADDER_STEP_AT = 0.5e-6
LADDER_MAX_STEP = 0.2e-9
LADDER_WINDOWS = {"ladder": (20.5e-6, 25.5e-6), "ladder_short": (4.5e-6, 6.5e-6)}

# channel bench
COUNTER_IMAGE = ROOT / "build" / "rtl" / "counter.vvp"
COUNTER_BITS = 10
RESET_RELEASE = 0.2e-6
DONE_LEVEL = 0.95
COUNTER_DELAY = 20e-9
READ_SPAN = TEST_DELAY + (SETTLE_CYCLES + TIMEOUT_CYCLES + 32) * CLK_PERIOD
CODE_AGREEMENT = 2
TWO_TONE_PEAK = 1.5e-6
REJECTION_SETTLE = 15e-6
REJECTION_WINDOW = 10e-6
REJECTION_MAX_STEP = 5e-9
REJECTION_RELTOL = 1e-4
SAMPLE_MATCH = 1e-6

BENCHES = ("notch", "thd", "noise", "testmode", "supply", "tempco", "channel", "ladder", "ladder_short", "resonator")


class BenchError(MeasurementError):
    """A bench can't be set up or its result can't be trusted."""


@dataclass(frozen=True)
class Conditions:
    temp: float
    vdd: float
    trim: int = FIRST_TRIM
    test: bool = False
    clock: bool = False
    tone: float = 0.0
    spur: float = 0.0
    step: float = 0.0


@dataclass(frozen=True)
class Deck:
    """What a deck holds, so that apply() only touches sources it has.

    core is the test-mode core alone (no mixer, clk32 or sampler), spur adds
    the 2.0 MHz source, step the ladder's step into iin and counter the
    compiled counter image for d_cosim.
    """

    title: str
    includes: tuple
    core: bool = False
    spur: bool = False
    step: bool = False
    sparse: bool = False
    counter: Path = None

    def lines(self):
        lines = [self.title]
        lines += [f".include {path}" for path in self.includes]
        if self.sparse:
            lines += ["", "* KLU can't run .noise", ".options sparse"]
        else:
            lines += ["", "* KLU runs the trim reads about a third faster", ".options klu"]
        lines += ["", "* supply", "vsupply vdd 0 dc {vdd}"]
        if not self.core:
            lines += self._mixer_lines()
        lines += [
            "",
            "* test_en and trim",
            f"vtest test_source 0 pulse({test_pulse(0.0)})",
            "rtest test_source test_en 50",
        ]
        lines += [f"vtrim{bit} trim{bit} 0 dc 0" for bit in range(4)]
        lines += [
            "",
            "* temperature check, carries no current",
            "vtemperature temperature 0 dc 0",
            "rtemperature temperature 0 1k",
            "",
        ]
        if self.core:
            lines.append("xcore " + " ".join("0" if pin == "vss" else pin for pin in CORE_PINS) + " test_core")
        else:
            lines.append("xchannel " + " ".join("0" if pin == "vss" else pin for pin in CHANNEL_PINS) + " channel")
        if self.counter is not None:
            lines += counter_lines(self.counter)
        lines.append(".end")
        return lines

    def _mixer_lines(self):
        lines = [
            "",
            "* mixer, Norton source with AC coupling, and a 0 V ammeter into iin",
            f"rmixer mixer 0 {MIXER_RESISTANCE:g}",
            f"cmixer mixer 0 {MIXER_CAPACITANCE:g}",
            f"iac 0 mixer dc 0 ac {MIXER_AC:g}",
            f"isignal 0 mixer dc 0 sin(0 0 {TONE:g} 0 0 0)",
        ]
        if self.spur:
            lines.append(f"ispur 0 mixer dc 0 sin(0 0 {SPUR:g} 0 0 0)")
        if self.step:
            lines += [
                "",
                "* The step goes straight into iin, so it does not decay through the coupling.",
                f"istep 0 iin dc 0 pwl({step_pwl(0.0)})",
            ]
        lines += [
            f"ccouple mixer couple {COUPLING:g}",
            "vin couple iin dc 0",
            "",
            "* clk32 into the sampler",
            f"vclk32 clk32_source 0 pulse({clock_pulse(0.0)})",
            "rclk32 clk32_source clk32 50",
        ]
        return lines


def counter_lines(image):
    bits = range(COUNTER_BITS - 1, -1, -1)
    digital = " ".join(f"dcode{bit}" for bit in bits) + " ddone"
    analog = " ".join(f"code{bit}" for bit in bits) + " done"
    threshold = TRIM_VDD / 2
    # a sine through the bridge, rising through mid-supply at CLK_PHASE
    phase = -360.0 * CLK_PHASE / CLK_PERIOD
    return [
        "",
        "* Counter in Icarus, out of reset before the read. Its outputs come out 20 ns late,",
        "* longer than any step, so d_cosim never cuts back a step that Icarus has already",
        "* run past (a time reversal, which voids the run). Only the bench reads them.",
        f'.model counter_rtl d_cosim simulation="ivlng" delay={COUNTER_DELAY:g} sim_args=["{image}"]',
        f"vreset reset_source 0 pulse(0 {TRIM_VDD:g} {RESET_RELEASE:g} {EDGE:g} {EDGE:g} 1 2)",
        "rreset reset_source rst_n 50",
        "",
        "* The counter's clk32 is a sine, whose mid-supply crossings fall on the clock's edges.",
        "* A pulse's corners are breakpoints that cost six times the time points of a read.",
        "* The sampler takes no part in a read, so the channel's own clk32 stays still.",
        f"vclk32_counter clk32_counter 0 sin({threshold:g} {threshold:g} {F_CLK:.10g} 0 0 {phase:.10g})",
        "",
        "* Equal thresholds keep every input out of X, because Icarus takes",
        "* 0 to X and X to 1 as two rising edges.",
        "acounter_in [clk32_counter rst_n test_en clk_osc] [dclk32 drst_n dtest_en dclk_osc] counter_in",
        f".model counter_in adc_bridge in_low={threshold:g} in_high={threshold:g}",
        f"acounter [dclk32 drst_n dtest_en dclk_osc] [{digital}] counter_rtl",
        f"acounter_out [{digital}] [{analog}] counter_out",
        ".model counter_out dac_bridge out_low=0 out_high=1 out_undef=0.5",
    ]


# sources
def clock_pulse(high):
    # A still clock gets one long period, because every pulse corner is a
    # breakpoint that cuts the time step even at zero amplitude.
    if high == 0:
        return f"0 0 0 {EDGE:g} {EDGE:g} 1 2"
    width = CLK_PERIOD / 2 - EDGE
    return f"0 {high:g} 0 {EDGE:g} {EDGE:g} {width:g} {CLK_PERIOD:g}"


def test_pulse(high, delay=TEST_DELAY, start=0.0):
    return f"{start:g} {high:g} {delay:.12g} {EDGE:g} {EDGE:g} 1 2"


def step_pwl(step):
    return f"0 0 {LADDER_STEP_AT:g} 0 {LADDER_STEP_AT + EDGE:g} {step:g}"


def trim_commands(trim, vdd):
    return [f"alter vtrim{bit} dc={vdd if trim >> bit & 1 else 0.0:g}" for bit in range(4)]


def counter_image(path=None):
    """Absolute path of the compiled counter, checked before ngspice sees it.

    A missing image can leave ngspice hanging instead of failing, and ngspice
    lowers the case of sim_args, so both are caught here.
    """
    image = Path(COUNTER_IMAGE if path is None else path).resolve()
    if not image.is_file():
        raise BenchError(f"counter image {image} is missing, run `make rtl` first")
    if str(image) != str(image).lower():
        raise BenchError(f"counter image path {image} has capitals, and ngspice lowers sim_args")
    return image

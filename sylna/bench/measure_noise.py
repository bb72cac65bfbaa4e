"""Noise bench: input-referred noise from the mixer current, and its spectrum."""

from .. import finite_array
from ..noise import folded_noise_estimate, input_noise_pa_rthz
from .deck import F_CLK, NOISE_POINTS_PER_DECADE, NOISE_START, NOISE_STOP, TONE, BenchError


def measure(channel):
    channel.apply(channel.at_corner())
    gain, _ = channel.source_gain(TONE)

    channel._prepare([])
    channel._analyse(f"noise v(out) iac dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}")
    totals = channel.session.command("echo $curplot")[-1].strip()
    kind = totals.rstrip("0123456789")
    number = totals[len(kind):]
    if kind != "noise" or not number:
        raise BenchError(f"noise analysis left plot '{totals}'")
    channel.session.command(f"setplot {kind}{int(number) - 1}")
    freq = channel.session.vector("frequency").real
    inoise = channel.session.vector("inoise_spectrum")
    onoise = channel.session.vector("onoise_spectrum")
    write_spectrum(channel.folder / "noise.csv", freq, inoise)

    # The folded figure is an estimate from .noise, since ngspice has no
    # periodic noise analysis.
    return {
        "in_pa_rthz": input_noise_pa_rthz(freq, inoise, TONE),
        "folded_estimate_pa_rthz": folded_noise_estimate(
            freq, onoise, fs=F_CLK, f_signal=TONE, gain_at_signal=abs(gain)
        ),
    }


def write_spectrum(path, freq, inoise):
    """Input noise density in pA/rtHz against frequency, for the datasheet's plot."""
    freq = finite_array("frequency", freq, min_size=2, increasing=True)
    density = finite_array("input noise", abs(inoise), min_size=2)
    if freq.size != density.size:
        raise BenchError(f"noise spectrum has {freq.size} frequencies but {density.size} values")
    with open(path, "w") as file:
        file.write("frequency_hz,in_pa_rthz\n")
        for frequency, value in zip(freq, density):
            file.write(f"{frequency:.6g},{value * 1e12:.6g}\n")

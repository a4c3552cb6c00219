import argparse
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from meas.sndr import read_stream, sndr_db, window  # noqa: E402
from meas.table import MeasureError  # noqa: E402

RATE = 1e6
BAND = 2e3


def spectrum(bits):
    """Windowed power spectrum of a bitstream mapped to +1/-1, in dB against a full-scale sine."""
    samples = numpy.array([2.0 * bit - 1.0 for bit in bits])
    weights = window(len(samples))
    power = numpy.abs(numpy.fft.rfft(samples * weights)) ** 2
    full_scale = (numpy.sum(weights) / 2) ** 2
    frequency = numpy.arange(len(power)) * RATE / len(samples)
    return frequency, 10 * numpy.log10(power / full_scale + 1e-30)


def plot(bits, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, level = spectrum(bits)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.6)
    axes.axvline(BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(RATE / len(bits), RATE / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="output spectrum of a model bitstream")
    parser.add_argument("stream", help="model.bits of a model bench run")
    parser.add_argument("--skip", type=int, default=1024)
    parser.add_argument("--points", type=int, default=65536)
    parser.add_argument("--label", required=True, help="the run and corner, for the title")
    parser.add_argument("--output", default="doc/spectrum.png")
    options = parser.parse_args(argv)
    try:
        bits = read_stream(options.stream)[options.skip:]
        if len(bits) < options.points:
            raise MeasureError(f"{len(bits)} bits after the skipped ones, {options.points} needed")
        bits = bits[:options.points]
        value = sndr_db([2 * bit - 1 for bit in bits], RATE, BAND)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    plot(bits, options.output, f"{options.label}, SNDR {value:.1f} dB in 2 kHz")
    print(f"sndr_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

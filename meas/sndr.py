import argparse
import math
import sys

import numpy

from meas.table import MeasureError

# 4-term Blackman-Harris
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
SIDE_BINS = 5
FIRST_NOISE_BIN = 6


def read_stream(path):
    """A bitstream file of one 0 or 1 a line."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not words:
        raise MeasureError(f"{path}: empty")
    if any(word not in ("0", "1") for word in words):
        raise MeasureError(f"{path}: every line must be a 0 or a 1")
    return [int(word) for word in words]


def window(count):
    phase = 2 * math.pi * numpy.arange(count) / count
    return sum((-1) ** order * term * numpy.cos(order * phase) for order, term in enumerate(WINDOW_TERMS))


def sndr_db(samples, rate, band, signal_bin=None):
    """SNDR of a record: signal in the tone's bins +-5, noise and distortion from bin 6 to the band edge.

    A bitstream must come mapped to +1/-1. The tone is the largest bin in the band unless it is given.
    """
    samples = numpy.asarray(samples, dtype=float)
    count = len(samples)
    if count < 1024 or count & (count - 1):
        raise MeasureError(f"{count} samples; the record must be a power of two of at least 1024")
    if not numpy.all(numpy.isfinite(samples)):
        raise MeasureError("the record is not finite")
    if numpy.all((samples == 0) | (samples == 1)):
        raise MeasureError("the record is 0/1 bits; map them to -1/+1 first")
    edge = int(band / rate * count)
    if edge <= FIRST_NOISE_BIN + 2 * SIDE_BINS:
        raise MeasureError(f"the band ends at bin {edge}, too close to the first noise bin")
    power = numpy.abs(numpy.fft.rfft(samples * window(count))) ** 2
    if signal_bin is None:
        signal_bin = FIRST_NOISE_BIN + int(numpy.argmax(power[FIRST_NOISE_BIN:edge + 1]))
    if not FIRST_NOISE_BIN + SIDE_BINS <= signal_bin <= edge - SIDE_BINS:
        raise MeasureError(f"the tone at bin {signal_bin} is not inside the band")
    tone = range(signal_bin - SIDE_BINS, signal_bin + SIDE_BINS + 1)
    signal = sum(power[index] for index in tone)
    noise = sum(power[index] for index in range(FIRST_NOISE_BIN, edge + 1) if index not in tone)
    if signal <= 0 or noise <= 0:
        raise MeasureError("no signal or no noise in the band")
    return 10 * math.log10(signal / noise)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a modulator bitstream")
    parser.add_argument("stream", help="one bit a line, 0 or 1")
    parser.add_argument("--rate", type=float, default=1e6)
    parser.add_argument("--band", type=float, default=2e3)
    parser.add_argument("--bin", type=int, help="the tone's bin, if known")
    parser.add_argument("--skip", type=int, default=0, help="bits left out at the start")
    parser.add_argument("--points", type=int, help="bits measured after the skipped ones")
    options = parser.parse_args(argv)
    try:
        bits = read_stream(options.stream)[options.skip:]
        if options.points is not None:
            if len(bits) < options.points:
                raise MeasureError(f"{len(bits)} bits after the skipped ones, {options.points} needed")
            bits = bits[:options.points]
        value = sndr_db([2 * bit - 1 for bit in bits], options.rate, options.band, options.bin)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

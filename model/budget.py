import argparse
import math
import sys

import numpy

from meas import sndr
from meas.table import MeasureError

BOLTZMANN = 1.380649e-23
RATE = 1e6
BAND = 2e3
FULL_SCALE = 1.0
LEVEL_DBFS = -3.0


def oversampling(rate=RATE, band=BAND):
    return rate / (2 * band)


def signal_rms(full_scale=FULL_SCALE, level_dbfs=LEVEL_DBFS):
    """A sine at level_dbfs of a full-scale span, rms."""
    return full_scale / 2 * 10 ** (level_dbfs / 20) / math.sqrt(2)


def ktc_sample(capacitance, temp_c):
    """Input-referred kT/C of one clock period, rms: one sample in p1 and one in p2."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance)


def in_band(sample_rms, rate=RATE, band=BAND):
    """In-band share of a white sequence of one sample a period."""
    return sample_rms / math.sqrt(oversampling(rate, band))


def per_sample(band_rms, rate=RATE, band=BAND):
    """A white sequence, one sample a period, with the given in-band rms."""
    return band_rms * math.sqrt(oversampling(rate, band))


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def sndr_db(error_rms, signal=None):
    return 20 * math.log10((signal_rms() if signal is None else signal) / error_rms)


def error_allowed(sndr, signal=None):
    return (signal_rms() if signal is None else signal) / 10 ** (sndr / 20)


def budget(cs1, temp_c, opamp_band, fold_sample, quantisation_sndr):
    """In-band errors, volts rms, and the model's noise sequences, volts rms a sample."""
    rows = {
        "ktc": in_band(ktc_sample(cs1, temp_c)),
        "opamp_band": opamp_band,
        "opamp_fold": in_band(fold_sample),
        "quantisation": error_allowed(quantisation_sndr),
    }
    rows["total"] = root_sum_square(rows.values())
    rows["noise"] = root_sum_square([rows["ktc"], rows["opamp_band"], rows["opamp_fold"]])
    sequences = {
        "sigma_ktc": ktc_sample(cs1, temp_c),
        "sigma_band": per_sample(opamp_band),
        "sigma_fold": fold_sample,
    }
    return rows, sequences


def counted_bins(points, tone_bin, rate=RATE, band=BAND):
    """The bins of a record that the SNDR measurement counts as noise: from bin 6 to the band
    edge, less the tone's bins +-5."""
    edge = int(band / rate * points)
    tone = range(tone_bin - sndr.SIDE_BINS, tone_bin + sndr.SIDE_BINS + 1)
    return [index for index in range(sndr.FIRST_NOISE_BIN, edge + 1) if index not in tone]


def counted_share(points, tone_bin, rate=RATE, band=BAND):
    """The share of a white noise's in-band power that the SNDR measurement counts."""
    return len(counted_bins(points, tone_bin, rate, band)) / (band / rate * points)


def realised_in_band(samples, tone_bin, rate=RATE, band=BAND):
    """In-band rms, volts, of a noise record as the SNDR measurement sees it: its power in the
    counted bins under the same window, scaled to the whole band from 0 to band, so that it
    compares with in_band() of the nominal sequence."""
    samples = numpy.asarray(samples, dtype=float)
    count = len(samples)
    if count < 1024 or count & (count - 1):
        raise MeasureError(f"{count} noise samples; the record must be a power of two of at least 1024")
    if not numpy.all(numpy.isfinite(samples)):
        raise MeasureError("the noise record is not finite")
    weights = sndr.window(count)
    power = numpy.abs(numpy.fft.rfft(samples * weights)) ** 2
    bins = counted_bins(count, tone_bin, rate, band)
    counted = 2 * sum(power[index] for index in bins) / (count * numpy.sum(weights ** 2))
    return math.sqrt(counted / counted_share(count, tone_bin, rate, band))


def main(argv=None):
    parser = argparse.ArgumentParser(description="in-band error budget of the modulator at one corner")
    parser.add_argument("--cs1-ff", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True, help="degrees C")
    parser.add_argument("--opamp-band-uv", type=float, required=True, help="op-amp 1 input noise in the band")
    parser.add_argument("--fold-uv", type=float, required=True, help="op-amp 1 folded white noise, rms a sample")
    parser.add_argument("--quantisation-db", type=float, required=True, help="SNDR of the ideal loop")
    options = parser.parse_args(argv)
    if min(options.cs1_ff, options.opamp_band_uv + 1, options.fold_uv + 1) <= 0 or options.temp < -273.15:
        print("error: capacitance, noise and temperature must be physical", file=sys.stderr)
        return 1
    rows, sequences = budget(options.cs1_ff * 1e-15, options.temp, options.opamp_band_uv * 1e-6,
                             options.fold_uv * 1e-6, options.quantisation_db)
    for name, value in rows.items():
        print(f"budget_{name}_uv = {value * 1e6:.3f}")
    print(f"budget_sndr_db = {sndr_db(rows['total']):.2f}")
    print(f"budget_allowed_uv = {error_allowed(84) * 1e6:.2f}")
    for name, value in sequences.items():
        print(f"{name}_uv = {value * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

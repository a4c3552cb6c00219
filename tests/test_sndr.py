import math
import os
import unittest

from meas import sndr
from meas.table import MeasureError
from tests.waveforms import ScratchFile

COUNT = 65536
RATE = 1e6
BAND = 2e3
TONE = 33
LEVEL = 0.5 * 10 ** (-3 / 20)


def two_tones(ratio, second=101):
    return [math.sin(2 * math.pi * TONE * n / COUNT) + ratio * math.sin(2 * math.pi * second * n / COUNT + 1.0)
            for n in range(COUNT)]


def ideal_loop(offset, settle=1024):
    """The ideal second-order loop of the plan, input and levels about vcm, bits 0 and 1."""
    y1 = y2 = 0.0
    bit, bits = 0, []
    for n in range(settle + COUNT):
        bits.append(bit)
        vin = LEVEL * math.sin(2 * math.pi * TONE * n / COUNT) + offset
        vdac = 0.5 if bit else -0.5
        y1, y2 = y1 + (vin - vdac) / 4, y2 + y1 / 4 - vdac / 8
        bit = int(y2 > 0)
    return bits[settle:]


class KnownAnswer(unittest.TestCase):
    def test_second_tone_at_minus_60_db(self):
        self.assertAlmostEqual(sndr.sndr_db(two_tones(1e-3), RATE, BAND, TONE), 60.0, delta=0.05)

    def test_twice_the_error_is_6_db_less(self):
        self.assertAlmostEqual(sndr.sndr_db(two_tones(2e-3), RATE, BAND, TONE), 53.98, delta=0.05)

    def test_tone_is_found_when_not_given(self):
        self.assertAlmostEqual(sndr.sndr_db(two_tones(1e-3), RATE, BAND), 60.0, delta=0.05)

    def test_error_out_of_band_is_not_counted(self):
        self.assertGreater(sndr.sndr_db(two_tones(1e-1, second=300), RATE, BAND, TONE), 120)


class OffsetAndMapping(unittest.TestCase):
    """The ideal loop near 500 Hz at -3 dBFS: an input offset puts a tone at dc, which must stay
    out of the noise, and a stream left as 0/1 must not be measured."""

    def test_offsets_of_0_1_and_2_mv(self):
        values = [sndr.sndr_db([2 * bit - 1 for bit in ideal_loop(offset)], RATE, BAND, TONE)
                  for offset in (0.0, 1e-3, 2e-3)]
        for value in values:
            self.assertGreater(value, 92)
        self.assertLess(max(values) - min(values), 3)

    def test_bits_not_mapped_fail(self):
        with self.assertRaises(MeasureError):
            sndr.sndr_db(ideal_loop(0.0), RATE, BAND, TONE)


class BadInput(ScratchFile):
    name = "stream.txt"

    def test_missing_file_fails(self):
        self.assertEqual(sndr.main([self.path + ".missing"]), 1)

    def test_garbled_line_fails(self):
        with open(self.path, "w") as handle:
            handle.write("1\n0\n2\n1\n")
        self.assertEqual(sndr.main([self.path]), 1)

    def test_short_record_fails(self):
        with open(self.path, "w") as handle:
            handle.write("1\n0\n" * 300)
        self.assertEqual(sndr.main([self.path]), 1)

    def test_too_few_bits_after_the_skip_fail(self):
        with open(self.path, "w") as handle:
            handle.write("1\n0\n" * 1024)
        self.assertEqual(sndr.main([self.path, "--skip", "100", "--points", "2048"]), 1)

    def test_tone_outside_the_band_fails(self):
        with self.assertRaises(MeasureError):
            sndr.sndr_db(two_tones(1e-3), RATE, BAND, 200)


if __name__ == "__main__":
    unittest.main()

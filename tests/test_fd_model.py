import math
import os
import tempfile
import unittest

import numpy

from meas import bitstream, sndr
from meas.table import MeasureError
from model import blocks, fd_agree, fd_bench, fd_blocks, fd_stream, stream

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(os.path.dirname(__file__), "cases", "fd_cells.spice")


class SideCapacitors(unittest.TestCase):
    def test_side_and_wire_estimates(self):
        side, units, sizes, parasitic = fd_blocks.side_capacitors(CELLS, "integfd")
        self.assertEqual(side, "side")
        self.assertEqual(units[("out", "sum")], 2)
        self.assertEqual(units[("drive", "plate")], 1)
        self.assertEqual(blocks.charge_unit(sizes, side), 10.0)
        self.assertAlmostEqual(parasitic[("sum", "vssa")], 5e-15)
        self.assertAlmostEqual(parasitic[("out", "vssa")], 9e-15)
        self.assertAlmostEqual(parasitic[("plate", "vssa")], 7e-15)

    def test_ratios_per_side(self):
        _, units, _, parasitic = fd_blocks.side_capacitors(CELLS, "integfd")
        sampling, integrating, sum_load, plate_load = blocks.charge_capacitances(units, parasitic, 100e-15, ("drive",))
        self.assertAlmostEqual(sampling["drive"] / integrating, 0.5)
        self.assertAlmostEqual(sum_load, 5e-15)
        self.assertAlmostEqual(plate_load, 7e-15)

    def test_one_side_stray_unit_or_missing_cell_fails(self):
        for cell in ("oneside", "stray", "nocell"):
            with self.assertRaises(MeasureError):
                fd_blocks.side_capacitors(CELLS, cell)
        with self.assertRaises(MeasureError):
            fd_blocks.side_capacitors(CELLS + ".missing", "integfd")


class Noise(unittest.TestCase):
    def test_ktc_of_both_sides(self):
        # 0.89 pF at 85 C: 9.4 uV in a 2 kHz band at 1 MHz
        sample = fd_blocks.ktc_sample(0.89e-12, 85.0)
        self.assertAlmostEqual(sample / math.sqrt(250) * 1e6, 9.43, delta=0.02)

    def test_excess_over_the_floor(self):
        floor = 3e-6 / math.sqrt(fd_blocks.budget.BAND - fd_blocks.BAND_LOW)
        self.assertAlmostEqual(fd_blocks.noise_split(5e-6, floor), 4e-6)
        self.assertEqual(fd_blocks.noise_split(2e-6, floor), 0.0)
        with self.assertRaises(MeasureError):
            fd_blocks.noise_split(0.0, floor)
        with self.assertRaises(MeasureError):
            fd_blocks.noise_split(5e-6, 0.0)

    def test_flicker_sequence_holds_its_band(self):
        pole, drive = fd_blocks.flicker_drive(4e-6)
        generator = numpy.random.default_rng(5)
        count = 1 << 18
        white = generator.standard_normal(count) * drive
        sequence = numpy.zeros(count)
        for index in range(1, count):
            sequence[index] = pole * sequence[index - 1] + white[index]
        spectrum = numpy.abs(numpy.fft.rfft(sequence)) ** 2 * 2 / count ** 2
        frequency = numpy.fft.rfftfreq(count, 1e-6)
        band = (frequency >= fd_blocks.BAND_LOW) & (frequency <= fd_blocks.budget.BAND)
        self.assertAlmostEqual(math.sqrt(spectrum[band].sum()) / 4e-6, 1.0, delta=0.1)
        with self.assertRaises(MeasureError):
            fd_blocks.flicker_drive(-1e-6)

    def test_offset_split_from_the_curve(self):
        low, step = -1.0, 0.5
        values = [1e-3 + (low + index * step) / 1000 for index in range(5)]
        offset, rest = fd_blocks.split_offset(low, step, values)
        self.assertAlmostEqual(offset, 1e-3)
        self.assertAlmostEqual(rest[2], 0.0)
        self.assertAlmostEqual(rest[4], 1e-3)


class Printing(unittest.TestCase):
    def test_curve_points_are_not_printed(self):
        shown = fd_bench.printed({"a1": 0.25, "curve1_low": -1.7, "curve1_3": 1e-4, "curve2_10": 2e-4})
        self.assertEqual(sorted(shown), ["a1", "curve1_low"])

    def test_top_cell_follows_the_netlist(self):
        text = ".include header.spice\n.include cells.spice\nx1 a b abbdsm_fd\n"
        placed = fd_agree.with_top(text, "cells.spice", "/root")
        self.assertEqual(placed.splitlines()[2], ".include /root/cells/abbdsm_fd.spice")
        with self.assertRaises(MeasureError):
            fd_agree.with_top(text, "other.spice", "/root")

    def test_density(self):
        self.assertAlmostEqual(fd_agree.density(0.3), 0.65)
        self.assertAlmostEqual(fd_agree.density(-0.8), 0.1)


class Model(unittest.TestCase):
    """The fully differential model in Icarus."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.image = fd_stream.compiled(ROOT, self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def mean(self, name, count, params=None, **stimulus):
        bits = stream.bits(self.image, self.folder.name, name, count, params, **stimulus)
        return sum(bits[64:]) / (count - 64)

    def test_density_follows_vid(self):
        for vid in (-0.8, 0.3, 0.6):
            self.assertAlmostEqual(self.mean("dc", 4096, vid_dc=vid), (1 + vid) / 2, delta=0.002)

    def test_first_bits_after_the_wake(self):
        bits = stream.bits(self.image, self.folder.name, "wake", 80, None, vid_dc=0.3)
        self.assertEqual(bits[0], 0)
        self.assertAlmostEqual(bitstream.weighted_mean(bits, 17, 64), 0.65, delta=0.01)

    def chopped_errors(self, name, chop):
        stream.bits(self.image, self.folder.name, name, 16, {"offset1": 1e-3}, noise=True, vid_dc=0.0, chop=chop)
        with open(os.path.join(self.folder.name, f"{name}.noise")) as handle:
            return [float(line.split()[1]) for line in handle if line.strip()]

    def test_chopper_sign_sequence(self):
        chopped = self.chopped_errors("sequence", 1)
        self.assertGreaterEqual(len(chopped), 15)
        for first, second in zip(chopped, chopped[1:]):
            self.assertAlmostEqual(first, -second)
            self.assertAlmostEqual(abs(first), 1e-3)
        self.assertEqual(set(self.chopped_errors("straight", 0)), {1e-3})

    def test_chopper_removes_an_offset(self):
        count = 1 << 15
        clean = self.mean("clean", count, {"offset1": 0.0}, vid_dc=0.1, chop=0)
        unchopped = self.mean("unchopped", count, {"offset1": 1e-3}, vid_dc=0.1, chop=0)
        chopped = self.mean("chopped", count, {"offset1": 1e-3}, vid_dc=0.1, chop=1)
        self.assertAlmostEqual(unchopped - clean, -0.5e-3, delta=0.1e-3)
        self.assertAlmostEqual(chopped - clean, 0.0, delta=0.05e-3)

    def test_chopper_moves_low_frequency_noise_out_of_the_band(self):
        # 100 uV from 92 Hz to 2 kHz against a 0.35 V rms tone; the measurement counts from 366 Hz
        # at this length, so the unchopped record reads about 79 dB
        pole, drive = fd_blocks.flicker_drive(100e-6)
        params = {"sigma_flicker": drive, "flicker_pole": pole, "seed": 1}
        sine = {"amplitude": 0.5, "bin": 17, "points": 1 << 14}
        results = {}
        for chop in (0, 1):
            bits = stream.bits(self.image, self.folder.name, f"flicker{chop}", 1024 + (1 << 14), params,
                               chop=chop, **sine)
            results[chop] = sndr.sndr_db([2 * bit - 1 for bit in bits[1024:]], 1e6, 2e3, 17)
        self.assertLess(results[0], 82.0)
        self.assertGreater(results[1], results[0] + 10.0)

    def test_bad_parameters_fail(self):
        for params in ({"offset1": "one"}, {"gain": 1.0}, {"flicker_pole": 1.5}, {"curve1_0": 1e-3}):
            with self.assertRaises(MeasureError):
                stream.bits(self.image, self.folder.name, "bad", 16, params)
        with self.assertRaises(MeasureError):
            stream.bits(self.image, self.folder.name, "chop", 16, None, chop=2)


if __name__ == "__main__":
    unittest.main()

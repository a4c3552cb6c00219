import contextlib
import io
import os
import unittest

from meas import noise
from meas.table import MeasureError
from tests.waveforms import ScratchFile

CASE = os.path.join(os.path.dirname(__file__), "cases", "noise_summary.txt")


class Contributors(unittest.TestCase):
    def test_known_answer(self):
        found = noise.contributors(noise.read_summary(CASE))
        self.assertEqual(found[0], ("xdut.xota.xm1a", "pfet_01v8_lvt", 4e-6))
        self.assertEqual(found[1], ("xdut.xota.xm4a", "nfet_01v8_lvt", 3e-6))
        self.assertAlmostEqual(noise.check_sum(5e-6, found), 5e-6, delta=1e-9)

    def test_parts_are_not_devices(self):
        names = [device for device, _, _ in noise.contributors(noise.read_summary(CASE))]
        self.assertEqual(len(names), 4)
        self.assertNotIn("xdut.xota.xm4a.msky130_fd_pr__nfet_01v8_lvt.1overf", names)

    def test_largest_first_in_both_orders(self):
        for values in ({"inoise_total": 5e-6, "inoise_total_ra": 3e-6, "inoise_total_rb": 4e-6},
                       {"inoise_total": 5e-6, "inoise_total_rb": 4e-6, "inoise_total_ra": 3e-6}):
            self.assertEqual([device for device, _, _ in noise.contributors(values)], ["rb", "ra"])

    def test_total_off_by_two_fails(self):
        found = noise.contributors(noise.read_summary(CASE))
        with self.assertRaises(MeasureError):
            noise.check_sum(10e-6, found)
        with self.assertRaises(MeasureError):
            noise.check_sum(2.5e-6, found)

    def test_main_prints_three_figures(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(noise.main([CASE]), 0)
        self.assertIn("noise_top1_uv = 4.0000", output.getvalue())
        self.assertIn("noise_top2_uv = 3.0000", output.getvalue())


class BadInput(ScratchFile):
    name = "summary.txt"

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            noise.read_summary(self.path)

    def test_garbled_line_fails(self):
        self.write("inoise_total = 5e-6\ninoise_total_ra 3e-6\n")
        with self.assertRaises(MeasureError):
            noise.read_summary(self.path)

    def test_not_a_number_fails(self):
        self.write("inoise_total = 5e-6\ninoise_total_ra = nan\n")
        with self.assertRaises(MeasureError):
            noise.read_summary(self.path)

    def test_no_total_fails(self):
        self.write("inoise_total_ra = 3e-6\n")
        with self.assertRaises(MeasureError):
            noise.read_summary(self.path)

    def test_no_devices_fails(self):
        self.write("inoise_total = 5e-6\nonoise_total = 1e-3\n")
        with self.assertRaises(MeasureError):
            noise.contributors(noise.read_summary(self.path))

    def test_main_returns_failure(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(noise.main([self.path]), 1)


if __name__ == "__main__":
    unittest.main()

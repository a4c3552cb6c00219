import unittest

import numpy

from meas.table import MeasureError
from model import budget


class Arithmetic(unittest.TestCase):
    def test_oversampling_ratio(self):
        self.assertEqual(budget.oversampling(), 250)

    def test_signal_is_a_quarter_volt_rms(self):
        self.assertAlmostEqual(budget.signal_rms(), 0.2503, places=4)

    def test_84_db_allows_15_8_uv(self):
        self.assertAlmostEqual(budget.error_allowed(84) * 1e6, 15.79, places=2)
        self.assertAlmostEqual(budget.sndr_db(15.79e-6), 84.0, places=2)

    def test_ktc_of_two_samples_on_1_pf(self):
        self.assertAlmostEqual(budget.ktc_sample(1e-12, 26.85) * 1e6, 91.02, places=1)
        self.assertAlmostEqual(budget.in_band(budget.ktc_sample(1e-12, 26.85)) * 1e6, 5.757, places=2)

    def test_in_band_and_per_sample_are_inverse(self):
        self.assertAlmostEqual(budget.per_sample(3e-6) * 1e6, 47.43, places=2)
        self.assertAlmostEqual(budget.in_band(budget.per_sample(3e-6)), 3e-6, places=12)

    def test_root_sum_square(self):
        self.assertAlmostEqual(budget.root_sum_square([3.0, 4.0]), 5.0)

    def test_budget_rows_and_sequences(self):
        rows, sequences = budget.budget(1e-12, 26.85, 3e-6, 50e-6, 94.5)
        self.assertAlmostEqual(rows["ktc"] * 1e6, 5.757, places=2)
        self.assertAlmostEqual(rows["opamp_fold"] * 1e6, 3.162, places=2)
        self.assertAlmostEqual(rows["quantisation"] * 1e6, budget.error_allowed(94.5) * 1e6, places=6)
        expected = (rows["ktc"] ** 2 + 9e-12 + rows["opamp_fold"] ** 2 + rows["quantisation"] ** 2) ** 0.5
        self.assertAlmostEqual(rows["total"], expected, places=12)
        self.assertAlmostEqual(sequences["sigma_band"] * 1e6, 47.43, places=2)
        self.assertEqual(sequences["sigma_fold"], 50e-6)

    def test_noise_row_leaves_out_quantisation(self):
        rows, _ = budget.budget(1e-12, 26.85, 3e-6, 50e-6, 94.5)
        self.assertAlmostEqual(rows["noise"], (rows["ktc"] ** 2 + 9e-12 + rows["opamp_fold"] ** 2) ** 0.5, places=12)
        self.assertAlmostEqual(rows["total"], (rows["noise"] ** 2 + rows["quantisation"] ** 2) ** 0.5, places=12)

    def test_bad_input_fails(self):
        self.assertEqual(budget.main(["--cs1-ff", "0", "--temp", "27", "--opamp-band-uv", "3", "--fold-uv", "50",
                                      "--quantisation-db", "94"]), 1)
        with self.assertRaises(SystemExit):
            budget.main(["--cs1-ff", "one", "--temp", "27"])


class Realised(unittest.TestCase):
    """The in-band noise of a record as the SNDR measurement sees it, 65,536 points, tone at bin 33."""

    def test_counted_bins(self):
        bins = budget.counted_bins(65536, 33)
        self.assertEqual((bins[0], bins[-1], len(bins)), (6, 131, 115))
        self.assertNotIn(28, bins)
        self.assertNotIn(38, bins)
        self.assertAlmostEqual(budget.counted_share(65536, 33), 115 / 131.072, places=12)

    def test_white_noise_reads_its_nominal_in_band_power(self):
        generator = numpy.random.default_rng(7)
        values = [budget.realised_in_band(generator.normal(0, 100e-6, 65536), 33) / budget.in_band(100e-6)
                  for _ in range(20)]
        self.assertAlmostEqual(float(numpy.mean(numpy.square(values))), 1.0, delta=0.05)

    def test_a_tone_in_a_counted_bin(self):
        # 10 uV rms at bin 60 alone: its power spread over the counted bins, scaled to the band
        points = numpy.arange(65536)
        tone = 10e-6 * 2 ** 0.5 * numpy.sin(2 * numpy.pi * 60 * points / 65536)
        self.assertAlmostEqual(budget.realised_in_band(tone, 33) * 1e6, 10 / budget.counted_share(65536, 33) ** 0.5,
                               places=3)

    def test_the_tone_dc_and_out_of_band_are_not_counted(self):
        points = numpy.arange(65536)
        left_out = (1e-3 + numpy.sin(2 * numpy.pi * 33 * points / 65536)
                    + numpy.sin(2 * numpy.pi * 400 * points / 65536))
        self.assertLess(budget.realised_in_band(left_out, 33), 1e-9)

    def test_a_record_that_is_not_a_power_of_two_fails(self):
        with self.assertRaises(MeasureError):
            budget.realised_in_band([0.0] * 60000, 33)


if __name__ == "__main__":
    unittest.main()

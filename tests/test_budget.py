import unittest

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

    def test_bad_input_fails(self):
        self.assertEqual(budget.main(["--cs1-ff", "0", "--temp", "27", "--opamp-band-uv", "3", "--fold-uv", "50",
                                      "--quantisation-db", "94"]), 1)
        with self.assertRaises(SystemExit):
            budget.main(["--cs1-ff", "one", "--temp", "27"])


if __name__ == "__main__":
    unittest.main()

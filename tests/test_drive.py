import unittest

from meas import drive
from meas.table import MeasureError
from tests.waveforms import ScratchFile


class Ratios(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(drive.drive_ratios(50.0, 1000.0, -250.0), (20.0, 5.0))

    def test_unequal_ways_keep_their_order(self):
        self.assertEqual(drive.drive_ratios(10.0, 30.0, -80.0), (3.0, 8.0))
        self.assertEqual(drive.drive_ratios(10.0, 80.0, -30.0), (8.0, 3.0))

    def test_upward_overdrive_that_sinks_fails(self):
        with self.assertRaises(MeasureError):
            drive.drive_ratios(50.0, -1000.0, -250.0)

    def test_downward_overdrive_that_sources_fails(self):
        with self.assertRaises(MeasureError):
            drive.drive_ratios(50.0, 1000.0, 250.0)

    def test_zero_quiescent_fails(self):
        with self.assertRaises(MeasureError):
            drive.drive_ratios(0.0, 1000.0, -250.0)


class Log(ScratchFile):
    name = "run.log"

    def test_values_read_from_log(self):
        self.write("out_rest_v = 0.9\niq_ua = 50\niout_up_ua = 1000\niout_down_ua = -500\n")
        self.assertEqual(drive.main([self.path]), 0)

    def test_missing_value_fails(self):
        self.write("iq_ua = 50\niout_up_ua = 1000\n")
        self.assertEqual(drive.main([self.path]), 1)

    def test_garbled_value_fails(self):
        self.write("iq_ua = 50\niout_up_ua = 1e3x\niout_down_ua = -500\n")
        self.assertEqual(drive.main([self.path]), 1)

    def test_missing_log_fails(self):
        self.assertEqual(drive.main([self.path]), 1)


if __name__ == "__main__":
    unittest.main()

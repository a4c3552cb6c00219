import contextlib
import io
import os
import unittest
from unittest import mock

from meas import ratios
from meas.table import MeasureError

CELLS = os.path.join(os.path.dirname(__file__), "cases", "ratios.spice")
UNITS = {"integ1": 100e-15, "integ2": 50e-15}


class Ratios(unittest.TestCase):
    def test_known_answer(self):
        found = ratios.capacitances(CELLS, UNITS)
        self.assertAlmostEqual(found["cs1"], 102e-15)
        self.assertAlmostEqual(found["ci1"], 404e-15)
        self.assertAlmostEqual(found["cs2"], 100e-15)
        self.assertAlmostEqual(found["cd2"], 50e-15)
        self.assertAlmostEqual(found["ci2"], 400e-15)
        values = ratios.ratios(found)
        self.assertAlmostEqual(values["a1"], 102 / 404)
        self.assertAlmostEqual(values["a2"], 0.25)
        self.assertAlmostEqual(values["b2"], 0.125)

    def test_wiring_weighs_against_the_unit(self):
        # the same wiring on smaller units moves a1 further from 1/4
        values = ratios.ratios(ratios.capacitances(CELLS, {"integ1": 50e-15, "integ2": 50e-15}))
        self.assertAlmostEqual(values["a1"], 52 / 204)

    def test_missing_cell_fails(self):
        with self.assertRaises(MeasureError):
            ratios.capacitances(CELLS, {"integ4": 50e-15})

    def test_missing_sampling_capacitor_fails(self):
        with mock.patch.dict(ratios.SAMPLING, {"integ3": {"dac": "cd3"}}):
            with self.assertRaises(MeasureError):
                ratios.capacitances(CELLS, {"integ3": 50e-15})

    def test_missing_netlist_fails(self):
        with self.assertRaises(MeasureError):
            ratios.capacitances(CELLS + ".missing", UNITS)

    def test_without_signoff_settings_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(ratios.main(), 1)


if __name__ == "__main__":
    unittest.main()

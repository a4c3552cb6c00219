import importlib.util
import pathlib
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area" / "blocks.spice"

spec = importlib.util.spec_from_file_location("area_estimate", ROOT / "scripts" / "area_estimate.py")
area_estimate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area_estimate)


class DeviceArea(unittest.TestCase):
    def test_transistors_and_mim(self):
        total, count, resistors = area_estimate.device_area(CASES, "pair")
        self.assertAlmostEqual(total, 2 * 1.58 + 4 * 1.08 + 10 * 5, places=6)
        self.assertEqual(count, 3)
        self.assertEqual(resistors, 0.0)

    def test_resistor_by_its_length(self):
        total, count, resistors = area_estimate.device_area(CASES, "load")
        self.assertAlmostEqual(total, 2 * 1.58, places=6)
        self.assertAlmostEqual(resistors, 270 * 6.16 * 50.82 / 270, places=6)
        self.assertEqual(count, 2)

    def test_parameters_through_the_hierarchy(self):
        total, count, _ = area_estimate.device_area(CASES, "units")
        self.assertAlmostEqual(total, 2 * 2 * 0.73, places=6)
        self.assertEqual(count, 2)

    def test_device_without_a_rule(self):
        with self.assertRaisesRegex(area_estimate.AreaError, "diode"):
            area_estimate.device_area(CASES, "clamp")

    def test_missing_cell(self):
        with self.assertRaises(area_estimate.AreaError):
            area_estimate.device_area(CASES, "nothing")

    def test_missing_file(self):
        with self.assertRaises(area_estimate.AreaError):
            area_estimate.device_area(CASES.parent / "no_such.spice", "pair")

    def test_analog_factor_of_the_drawn_op_amp(self):
        self.assertGreater(area_estimate.analog_factor(ROOT / "cells"), 1.0)


if __name__ == "__main__":
    unittest.main()

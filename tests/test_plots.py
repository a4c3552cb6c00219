import cmath
import importlib.util
import math
import pathlib
import unittest

from meas.table import MeasureError
from tests.waveforms import ScratchFile, exponential, write_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mean_plot"
VDD = 1.8
P2 = 1.52e-6


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / "plots" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


weighted_mean = load("weighted_mean")
int1_loop = load("int1_loop")
int1_settle = load("int1_settle")


class WeightedMean(unittest.TestCase):
    def test_means_from_values_and_logs(self):
        points = weighted_mean.read_means(CASES / "good" / "spec")
        self.assertEqual([vin for vin, _ in points], [0.45, 0.9, 1.15, 1.35])
        self.assertEqual([round(mean, 6) for _, mean in points], [0.0512, 0.4983, 0.7478, 0.9495])

    def test_log_that_disagrees_with_values(self):
        with self.assertRaisesRegex(weighted_mean.PlotError, "0.0034"):
            weighted_mean.read_means(CASES / "disagree" / "spec")

    def test_missing_log(self):
        with self.assertRaises(weighted_mean.PlotError):
            weighted_mean.read_means(CASES / "missing_log" / "spec")

    def test_garbled_log(self):
        with self.assertRaisesRegex(weighted_mean.PlotError, "missing"):
            weighted_mean.read_means(CASES / "garbled_log" / "spec")

    def test_one_input_is_not_a_curve(self):
        with self.assertRaisesRegex(weighted_mean.PlotError, "fewer than two"):
            weighted_mean.read_means(CASES / "one_input" / "spec")

    def test_missing_values(self):
        with self.assertRaises(weighted_mean.PlotError):
            weighted_mean.read_means(CASES / "no_such" / "spec")


class Loop(ScratchFile):
    name = "loop.txt"

    def write_loop(self, gain, pole):
        rows = []
        for index in range(161):
            frequency = 1e4 * 10 ** (index / 40)
            loop = gain / (1 + 1j * frequency / pole)
            rows.append((frequency, 20 * math.log10(abs(loop)), math.degrees(cmath.phase(loop))))
        write_table(self.path, ["loop_db", "loop_deg"], rows)

    def test_unity_gain_of_a_known_loop(self):
        self.write_loop(1000, 5e3)
        _, _, _, unity = int1_loop.read_loop(self.path)
        self.assertAlmostEqual(unity / (5e3 * math.sqrt(1000 ** 2 - 1)), 1.0, delta=0.02)

    def test_loop_that_never_falls_through_unity(self):
        write_table(self.path, ["loop_db", "loop_deg"], [(1e4, 40.0, -90.0), (1e5, 20.0, -90.0)])
        with self.assertRaises(MeasureError):
            int1_loop.read_loop(self.path)


class Settle(ScratchFile):
    name = "settle.txt"

    def test_both_steps_from_their_p2(self):
        phase = [VDD if index * 1e-9 >= P2 else 0.0 for index in range(6600)]
        rows = [(index * 1e-9, phase[index], exponential(index * 1e-9, P2, 0.9, 1.15, 40e-9), phase[index],
                 exponential(index * 1e-9, P2, 0.9, 0.65, 20e-9)) for index in range(6600)]
        write_table(self.path, ["v(p2_rise)", "v(out_rise)", "v(p2_fall)", "v(out_fall)"], rows)
        rising, falling = int1_settle.read_steps(self.path, VDD)
        self.assertAlmostEqual(rising["settled"], 40e-9 * math.log(1000), delta=2e-9)
        self.assertAlmostEqual(falling["settled"], 20e-9 * math.log(1000), delta=2e-9)
        self.assertLess(falling["step"], 0)
        self.assertAlmostEqual(rising["time"][0], -50e-9, delta=1e-9)


if __name__ == "__main__":
    unittest.main()

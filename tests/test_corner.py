import math
import os
import tempfile
import unittest
from unittest import mock

from meas.table import MeasureError
from model import blocks
from tests.waveforms import exponential, write_table

CELLS = os.path.join(os.path.dirname(__file__), "cases", "model_cells.spice")
ENVIRONMENT = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": CELLS, "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
               "SIGNOFF_V_REFP": "1.4", "SIGNOFF_V_REFN": "0.4", "SIGNOFF_V_CM": "0.9", "SIGNOFF_V_GND": "0.5"}
NOISY = ["model_blocks", "model_phases", "int1_settle", "cmp_decide", "ota1_noise", "int1_loop"]


class FakeDecks:
    """Stands in for ngspice: each deck writes the files and prints the figures that the model reads."""

    def __init__(self, decision=2.5):
        self.decision = decision
        self.params = {}

    def prepared(self, path, header, netlist, root, params=None):
        return dict(params or {})

    def run(self, params, folder, name, needed=(), timeout=3600, may_fail=()):
        os.makedirs(folder, exist_ok=True)
        self.params[name] = params
        if name == "model_blocks":
            for number in ("1", "2"):
                outputs = [0.1 + 0.01 * index for index in range(150)]
                write_table(os.path.join(folder, f"model_curve{number}.txt"),
                            [f"v(out{number})", f"v(inn{number})", f"v(vgnd{number})"],
                            [(out - 0.5, out, 0.5 - 1e-3 - (out - 0.9) / 1000, 0.5) for out in outputs])
            if params["noise1"]:
                frequency = [1e3 * 10 ** (index / 20) for index in range(101)]
                write_table(os.path.join(folder, "model_noise1.txt"), ["inoise_spectrum"],
                            [(f, 20e-9) for f in frequency])
            return {"unit1_ff": 250.0, "unit2_ff": 125.0}
        if name == "model_phases":
            return {"p1_ns": 495.0, "p2_ns": 480.0, "p1_lag_ns": 13.5}
        if name == "int1_settle":
            rows = []
            for index in range(6000):
                t = index * 1e-9
                phase = 0.0 if index < 100 else 0.9 if index == 100 else 1.8
                rows.append((t, phase, exponential(t, 100e-9, 0.9, 1.15, 40e-9), exponential(t, 100e-9, 0.9, 0.9625, 30e-9),
                             phase, exponential(t, 100e-9, 0.9, 0.65, 40e-9), exponential(t, 100e-9, 0.9, 0.8375, 30e-9)))
            write_table(os.path.join(folder, "int1_settle.txt"),
                        ["v(p2_rise)", "v(out_rise)", "v(out2_rise)", "v(p2_fall)", "v(out_fall)", "v(out2_fall)"], rows)
            return {}
        if name == "cmp_decide":
            figures = {"trip_mv": 0.4, "hyst_mv": -1.0}
            if self.decision is not None:
                figures["t_decide_ns"] = self.decision
            return figures
        if name == "ota1_noise":
            return {"vn_uv": 3.3}
        if name == "int1_loop":
            frequency = [1e4 * 10 ** (index / 40) for index in range(201)]
            write_table(os.path.join(folder, "int1_loop_p2_900mv.txt"), ["loop_db", "loop_deg"],
                        [(f, 20 * math.log10(5e6 / f), -90.0) for f in frequency])
            return {"ugf_p2_900mv": 5e6}
        raise AssertionError(f"no deck {name}")


class Decks(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def corner(self, fake):
        corner = blocks.Corner(self.folder.name, os.path.join(self.folder.name, "blocks"), ENVIRONMENT)
        patches = [mock.patch.object(blocks.decks, "prepared", fake.prepared), mock.patch.object(blocks.decks, "run", fake.run)]
        for patch in patches:
            patch.start()
            self.addCleanup(patch.stop)
        return corner

    def test_noiseless_model_runs_three_decks_once_without_the_noise_sweep(self):
        fake = FakeDecks()
        corner = self.corner(fake)
        params, figures = corner.parameters(noise=False)
        self.assertEqual(corner.ran, ["model_blocks", "model_phases", "int1_settle", "cmp_decide"])
        self.assertEqual(fake.params["model_blocks"]["noise1"], 0)
        self.assertNotIn("fold_uv", figures)
        self.assertAlmostEqual(params["settle1"] / math.exp(-480 / 40), 1.0, places=2)
        self.assertAlmostEqual(params["settle2"] / math.exp(-480 / 30), 1.0, places=1)
        self.assertAlmostEqual(params["t_decide_ns"], 16.0)
        self.assertEqual(corner.notes, [])

    def test_model_with_noise_runs_five_decks_once(self):
        fake = FakeDecks()
        corner = self.corner(fake)
        _, figures = corner.parameters()
        self.assertEqual(corner.ran, NOISY)
        self.assertEqual(fake.params["model_blocks"]["noise1"], 1)
        expected = 20e-9 * math.sqrt(5e6 * (math.atan(1e8 / 5e6) - math.atan(5e5 / 5e6)))
        self.assertAlmostEqual(figures["fold_uv"] / (expected * 1e6), 1.0, places=3)
        self.assertAlmostEqual(figures["fold_one_pole_uv"], 20e-9 * math.sqrt(math.pi / 2 * 5e6) * 1e6, places=6)
        self.assertEqual(figures["vn_band_uv"], 3.3)

    def test_a_deck_run_twice_fails(self):
        corner = self.corner(FakeDecks())
        corner.parameters(noise=False)
        with self.assertRaises(MeasureError):
            corner.parameters(noise=False)

    def test_no_decision_time_keeps_the_default(self):
        corner = self.corner(FakeDecks(decision=None))
        params, _ = corner.parameters(noise=False)
        self.assertEqual(params["t_decide_ns"], blocks.DEFAULT_DECIDE_NS)
        self.assertEqual(len(corner.notes), 1)


if __name__ == "__main__":
    unittest.main()

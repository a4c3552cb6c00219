import os
import unittest

from meas.table import MeasureError
from model import blocks
from tests.waveforms import ScratchFile, exponential, write_table

CELLS = os.path.join(os.path.dirname(__file__), "cases", "model_cells.spice")


class Capacitors(unittest.TestCase):
    def test_units_and_parasitics_of_one_cell(self):
        units, sizes, parasitic = blocks.read_cell_capacitors(CELLS, "integ1")
        self.assertEqual(units[("out", "sum")], 2)
        self.assertEqual(units[("drive", "plate")], 1)
        self.assertEqual(blocks.charge_unit(sizes, "integ1"), 10.0)
        self.assertAlmostEqual(parasitic[("inn", "out")], 10e-15)

    def test_spice_suffixes(self):
        self.assertAlmostEqual(blocks.spice_number("10f"), 1e-14)
        self.assertAlmostEqual(blocks.spice_number("1.5p"), 1.5e-12)
        self.assertAlmostEqual(blocks.spice_number("2e-15"), 2e-15)
        with self.assertRaises(ValueError):
            blocks.spice_number("ten")

    def test_other_mim_sizes_are_left_out_but_two_charge_sizes_fail(self):
        _, sizes, _ = blocks.read_cell_capacitors(CELLS, "integ1")
        self.assertEqual(blocks.charge_unit(sizes, "integ1"), 10.0)
        _, sizes, _ = blocks.read_cell_capacitors(CELLS, "integ3")
        with self.assertRaises(MeasureError):
            blocks.charge_unit(sizes, "integ3")

    def test_missing_cell_fails(self):
        with self.assertRaises(MeasureError):
            blocks.read_cell_capacitors(CELLS, "integ4")

    def test_charge_capacitances(self):
        units, _, parasitic = blocks.read_cell_capacitors(CELLS, "integ1")
        sampling, integrating, sum_load, plate_load = blocks.charge_capacitances(units, parasitic, 100e-15, ("drive",))
        self.assertAlmostEqual(integrating, 215e-15)
        self.assertAlmostEqual(sampling["drive"], 122e-15)
        self.assertAlmostEqual(sum_load, 30e-15)
        self.assertAlmostEqual(plate_load, 7e-15)

    def test_two_inputs_of_integrator_2(self):
        units, _, parasitic = blocks.read_cell_capacitors(CELLS, "integ2")
        sampling, integrating, _, _ = blocks.charge_capacitances(units, parasitic, 100e-15, ("sample", "dac"))
        self.assertAlmostEqual(sampling["sample"] / integrating, 0.5)
        self.assertAlmostEqual(sampling["dac"] / integrating, 0.5)

    def test_no_sampling_capacitor_fails(self):
        units, _, parasitic = blocks.read_cell_capacitors(CELLS, "integ1")
        with self.assertRaises(MeasureError):
            blocks.charge_capacitances(units, parasitic, 100e-15, ("sample",))


class TransferCurve(ScratchFile):
    def write_curve(self, gain, rail=1.5, offset=1e-3):
        """Output and virtual-ground error of an op-amp of constant gain, then stuck at its rail."""
        rows = []
        for index in range(200):
            out = 0.05 + 0.01 * index
            error = offset + (out - 0.9) / gain
            if out > rail:
                out, error = rail, offset + (rail - 0.9) / gain + 0.01 * (out - rail)
            rows.append((out - 0.5 + error, out, 0.5 - error, 0.5))
        write_table(self.path, ["v(out)", "v(inn)", "v(vgnd)"], rows)

    def test_gain_offset_and_swing(self):
        self.write_curve(gain=1000.0)
        low, step, values = blocks.transfer_curve(self.path, "v(out)", "v(inn)", "v(vgnd)", points=64)
        self.assertAlmostEqual(low + step * 63, 1.5, delta=0.011)
        self.assertAlmostEqual(blocks.gain_at(low, step, values, 0.9), 1000.0, delta=1.0)
        self.assertAlmostEqual(blocks.interpolate([low + i * step for i in range(64)], values, 0.9), 1e-3, places=6)

    def test_low_gain_is_no_swing(self):
        self.write_curve(gain=5.0)
        with self.assertRaises(MeasureError):
            blocks.transfer_curve(self.path, "v(out)", "v(inn)", "v(vgnd)")


class Settling(unittest.TestCase):
    def waveform(self, initial, final, tau):
        time = [index * 1e-9 for index in range(6000)]  # p2 crosses half supply at 100 ns
        phase = [0.0 if index < 100 else 0.9 if index == 100 else 1.8 for index in range(len(time))]
        output = [exponential(t, 100e-9, initial, final, tau) for t in time]
        return time, phase, output

    def test_error_after_five_time_constants(self):
        time, phase, output = self.waveform(0.9, 1.15, 40e-9)
        self.assertAlmostEqual(blocks.settling_error(time, phase, output, 1.8, 200e-9), 0.006738, places=5)

    def test_falling_step_gives_the_same_share(self):
        time, phase, output = self.waveform(0.9, 0.65, 40e-9)
        self.assertAlmostEqual(blocks.settling_error(time, phase, output, 1.8, 200e-9), 0.006738, places=5)

    def test_no_step_fails(self):
        time, phase, output = self.waveform(0.9, 0.9, 40e-9)
        with self.assertRaises(MeasureError):
            blocks.settling_error(time, phase, output, 1.8, 200e-9)

    def test_worse_in_both_orders(self):
        self.assertEqual(blocks.worse(1e-4, -3e-4), -3e-4)
        self.assertEqual(blocks.worse(-3e-4, 1e-4), -3e-4)


class Folding(unittest.TestCase):
    def test_white_floor_through_one_pole(self):
        self.assertAlmostEqual(blocks.folded_sample(20e-9, 4e6) * 1e6, 50.13, places=2)

    def test_no_floor_fails(self):
        with self.assertRaises(MeasureError):
            blocks.folded_sample(0.0, 4e6)


if __name__ == "__main__":
    unittest.main()

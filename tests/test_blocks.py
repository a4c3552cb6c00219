import math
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

    def test_integrator_2_dac_step(self):
        # b2 times 0.5 V, integrator 2's step in the settling bench
        time, phase, output = self.waveform(0.9, 0.9625, 40e-9)
        self.assertAlmostEqual(blocks.settling_error(time, phase, output, 1.8, 200e-9), 0.006738, places=5)

    def test_worse_in_both_orders(self):
        self.assertEqual(blocks.worse(1e-4, -3e-4), -3e-4)
        self.assertEqual(blocks.worse(-3e-4, 1e-4), -3e-4)


class Folding(unittest.TestCase):
    def one_pole_sweeps(self, unity, floor=20e-9, per_decade=20):
        """A white density from 1 kHz to 1 GHz and a one-pole loop gain T = unity/(j f) on the same grid."""
        frequency = [1e3 * 10 ** (index / per_decade) for index in range(6 * per_decade + 1)]
        density = [floor] * len(frequency)
        loop_db = [20 * math.log10(unity / f) for f in frequency]
        loop_deg = [-90.0] * len(frequency)
        return frequency, density, frequency, loop_db, loop_deg

    def test_white_floor_through_one_pole(self):
        self.assertAlmostEqual(blocks.one_pole_sample(20e-9, 4e6) * 1e6, 50.13, places=2)

    def test_no_floor_fails(self):
        with self.assertRaises(MeasureError):
            blocks.one_pole_sample(0.0, 4e6)

    def test_closed_loop_share(self):
        self.assertAlmostEqual(blocks.closed_loop_share(60.0, -90.0), 1.0, places=5)
        self.assertAlmostEqual(blocks.closed_loop_share(0.0, -90.0), 0.5, places=12)
        self.assertAlmostEqual(blocks.closed_loop_share(-40.0, -90.0), 1e-4, places=7)
        # at 0 dB and 60 degrees of margin, |T/(1+T)| is 1
        self.assertAlmostEqual(blocks.closed_loop_share(0.0, -120.0), 1.0, places=12)

    def test_log_frequency_interpolation(self):
        self.assertAlmostEqual(blocks.log_frequency_value([1e3, 1e5], [0.0, 2.0], 1e4), 1.0)
        with self.assertRaises(MeasureError):
            blocks.log_frequency_value([1e3, 1e5], [0.0, 2.0], 2e5)

    def test_white_density_through_one_pole_from_half_the_rate(self):
        unity = 5e6
        folded = blocks.folded_sample(*self.one_pole_sweeps(unity))
        expected = 20e-9 * math.sqrt(unity * (math.atan(1e9 / unity) - math.atan(5e5 / unity)))
        self.assertAlmostEqual(folded / expected, 1.0, places=3)

    def test_no_lower_band_is_counted(self):
        frequency, density, loop_frequency, loop_db, loop_deg = self.one_pole_sweeps(5e6)
        raised = [d * 100 if f < 4e5 else d for f, d in zip(frequency, density)]
        self.assertAlmostEqual(blocks.folded_sample(frequency, raised, loop_frequency, loop_db, loop_deg),
                               blocks.folded_sample(frequency, density, loop_frequency, loop_db, loop_deg), places=12)

    def test_density_that_rises_with_frequency_counts_more_than_its_floor(self):
        frequency, density, loop_frequency, loop_db, loop_deg = self.one_pole_sweeps(5e6)
        rising = [d * math.sqrt(1 + (f / 5e6) ** 2) for f, d in zip(frequency, density)]
        flat = blocks.folded_sample(frequency, density, loop_frequency, loop_db, loop_deg)
        # the rise cancels the closed loop's fall, so the power is the floor's from 0.5 MHz to 1 GHz
        self.assertAlmostEqual(blocks.folded_sample(frequency, rising, loop_frequency, loop_db, loop_deg),
                               20e-9 * math.sqrt(1e9 - 5e5), delta=20e-9 * math.sqrt(1e9) * 1e-3)
        self.assertGreater(blocks.folded_sample(frequency, rising, loop_frequency, loop_db, loop_deg), 5 * flat)

    def test_loop_sweep_on_another_grid(self):
        frequency, density, _, _, _ = self.one_pole_sweeps(5e6)
        _, _, loop_frequency, loop_db, loop_deg = self.one_pole_sweeps(5e6, per_decade=40)
        self.assertAlmostEqual(blocks.folded_sample(frequency, density, loop_frequency[20:], loop_db[20:],
                                                    loop_deg[20:]) / blocks.folded_sample(*self.one_pole_sweeps(5e6)),
                               1.0, places=4)

    def test_sweeps_that_miss_the_folding_band_fail(self):
        frequency, density, loop_frequency, loop_db, loop_deg = self.one_pole_sweeps(5e6)
        with self.assertRaises(MeasureError):
            blocks.folded_sample(frequency[80:], density[80:], loop_frequency, loop_db, loop_deg)
        with self.assertRaises(MeasureError):
            blocks.folded_sample(frequency[:40], density[:40], loop_frequency, loop_db, loop_deg)

    def test_a_density_that_is_not_positive_fails(self):
        frequency, density, loop_frequency, loop_db, loop_deg = self.one_pole_sweeps(5e6)
        density[70] = 0.0
        with self.assertRaises(MeasureError):
            blocks.folded_sample(frequency, density, loop_frequency, loop_db, loop_deg)


class DecisionDelay(unittest.TestCase):
    def test_lag_and_decision_add(self):
        self.assertEqual(blocks.decision_delay(13.5, 2.5), (16.0, None))

    def test_no_decision_time_keeps_the_default_with_a_note(self):
        for missing in (None, math.nan, -1.0):
            delay, note = blocks.decision_delay(13.5, missing)
            self.assertEqual(delay, blocks.DEFAULT_DECIDE_NS)
            self.assertIn("default", note)

    def test_a_lag_outside_the_period_fails(self):
        for lag in (None, -1.0, 150.0):
            with self.assertRaises(MeasureError):
                blocks.decision_delay(lag, 2.5)


if __name__ == "__main__":
    unittest.main()

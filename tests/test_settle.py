import math
import unittest
import unittest.mock

from meas import settle
from meas.table import MeasureError
from tests.waveforms import ScratchFile, exponential, write_table

VDD = 1.8
P2 = 1.52e-6


def phase(time):
    return VDD if time >= P2 else 0.0


def times():
    return [index * 1e-9 for index in range(6600)]


class SettlingTime(unittest.TestCase):
    def test_exponential_known_answer(self):
        tau = 40e-9
        time = times()
        out = [exponential(t, P2, 0.9, 1.15, tau) for t in time]
        found, step = settle.settling_time(time, [phase(t) for t in time], out, VDD, rising=True)
        self.assertAlmostEqual(found, tau * math.log(1000), delta=2e-9)
        self.assertAlmostEqual(step, 0.25, places=6)

    def test_falling_step(self):
        tau = 25e-9
        time = times()
        out = [exponential(t, P2, 0.9, 0.65, tau) for t in time]
        found, step = settle.settling_time(time, [phase(t) for t in time], out, VDD, rising=False)
        self.assertAlmostEqual(found, tau * math.log(1000), delta=2e-9)
        self.assertLess(step, 0)

    def test_ringing_counts_its_last_excursion(self):
        time = times()
        out = [exponential(t, P2, 0.9, 1.15, 20e-9) for t in time]
        for index, t in enumerate(time):
            if P2 + 300e-9 <= t < P2 + 310e-9:
                out[index] += 1e-3
        found, _ = settle.settling_time(time, [phase(t) for t in time], out, VDD, rising=True)
        self.assertAlmostEqual(found, 310e-9, delta=2e-9)

    def test_step_in_the_wrong_direction_fails(self):
        time = times()
        out = [exponential(t, P2, 0.9, 0.65, 20e-9) for t in time]
        with self.assertRaises(MeasureError):
            settle.settling_time(time, [phase(t) for t in time], out, VDD, rising=True)

    def test_no_p2_fails(self):
        time = times()
        with self.assertRaises(MeasureError):
            settle.settling_time(time, [0.0] * len(time), [0.9] * len(time), VDD, rising=True)


class Worst(ScratchFile):
    name = "settle.txt"

    def run_with(self, tau_rise, tau_fall):
        rows = [(t, phase(t), exponential(t, P2, 0.9, 1.15, tau_rise), phase(t), exponential(t, P2, 0.9, 0.65, tau_fall))
                for t in times()]
        write_table(self.path, ["v(p2_rise)", "v(out_rise)", "v(p2_fall)", "v(out_fall)"], rows)
        with unittest.mock.patch("sys.stdout") as output:
            code = settle.main([self.path, "--vdd", str(VDD)])
        self.assertEqual(code, 0)
        printed = "".join(call.args[0] for call in output.write.call_args_list)
        return float(printed.split("t_settle_ns = ")[1].split()[0])

    def test_worse_step_is_taken_in_both_orders(self):
        self.assertAlmostEqual(self.run_with(40e-9, 20e-9), 40 * math.log(1000), delta=2)
        self.assertAlmostEqual(self.run_with(20e-9, 40e-9), 40 * math.log(1000), delta=2)

    def test_garbled_table_fails(self):
        with open(self.path, "w") as handle:
            handle.write("time v(p2_rise) v(out_rise)\n0 0 0.9\n")
        self.assertEqual(settle.main([self.path, "--vdd", str(VDD)]), 1)


if __name__ == "__main__":
    unittest.main()

import os
import unittest
import unittest.mock

from meas import bitstream
from meas.table import MeasureError
from tests.waveforms import ScratchFile, bit_times, clock, write_table

VDD = 1.8
RELEASE = 1.0e-6
COLUMNS = ["v(clk)", "v(bs)", "v(vin_s)", "v(xdut.rstb)"]


def stream_table(path, bits, high_window=(0.3, 0.9), vin=0.9, release=RELEASE, relapse=None):
    """bs high over a window of each period when that cycle's bit is 1; the reset is released at 1 us,
    so bit n is read at the falling edge n + 0.5 us, and bs is high before the release to show that
    those edges are not counted."""
    rows = []
    for time in bit_times(len(bits) + 2):
        cycle = int(time // 1e-6)
        share = time % 1e-6 / 1e-6
        bit = bits[cycle - 1] if 1 <= cycle <= len(bits) else 1
        level = VDD if bit and high_window[0] <= share < high_window[1] else 0.0
        held = time < release or (relapse is not None and relapse <= time < relapse + 1e-6)
        rows.append((time, clock(time), level, vin, 0.0 if held else VDD))
    write_table(path, COLUMNS, rows)


class WeightedMean(unittest.TestCase):
    def test_all_ones(self):
        self.assertEqual(bitstream.weighted_mean([1] * 160), 1.0)

    def test_first_half_is_one_half(self):
        bits = [0] * 32 + [1] * 64 + [0] * 64
        self.assertAlmostEqual(bitstream.weighted_mean(bits), 0.5, places=12)

    def test_single_first_bit_has_the_smallest_weight(self):
        bits = [0] * 160
        bits[32] = 1
        self.assertAlmostEqual(bitstream.weighted_mean(bits), 1 / 4160, places=15)

    def test_bits_before_33_are_not_counted(self):
        self.assertEqual(bitstream.weighted_mean([1] * 32 + [0] * 128), 0.0)

    def test_too_few_bits_fail(self):
        with self.assertRaises(MeasureError):
            bitstream.weighted_mean([1] * 159)

    def test_weights_are_triangular(self):
        weights = bitstream.triangular_weights(128)
        self.assertEqual((weights[0], weights[63], weights[64], weights[127]), (1, 64, 64, 1))
        self.assertEqual(sum(weights), 4160)


class ReadBits(ScratchFile):
    name = "bits.txt"

    def test_quarter_density_at_falling_edges(self):
        bits = [int(index % 4 == 0) for index in range(160)]
        stream_table(self.path, bits)
        read, vin = bitstream.read_bits(self.path, VDD)
        self.assertEqual(read[:160], bits)
        self.assertAlmostEqual(vin, 0.9)

    def test_read_at_falling_edges(self):
        # bs is high only around the falling edge, so a reader on the rising edge sees zeros
        bits = [1] * 160
        stream_table(self.path, bits, high_window=(0.3, 0.7))
        read, _ = bitstream.read_bits(self.path, VDD)
        self.assertEqual(sum(read[:160]), 160)

    def test_mean_and_error_printed(self):
        bits = [0] * 32 + [1] * 64 + [0] * 64
        stream_table(self.path, bits, vin=1.15)
        with unittest.mock.patch("sys.stdout") as output:
            code = bitstream.main([self.path, "--vdd", str(VDD)])
        printed = "".join(call.args[0] for call in output.write.call_args_list)
        self.assertEqual(code, 0)
        self.assertIn("mean = 0.500000", printed)
        self.assertIn("err = 0.250000", printed)

    def test_missing_file_fails(self):
        self.assertEqual(bitstream.main([self.path + ".absent", "--vdd", "1.8"]), 1)

    def test_garbled_file_fails(self):
        case = os.path.join(os.path.dirname(__file__), "cases", "garbled_bits.txt")
        self.assertEqual(bitstream.main([case, "--vdd", "1.8"]), 1)

    def test_missing_column_fails(self):
        case = os.path.join(os.path.dirname(__file__), "cases", "bits_without_clock.txt")
        self.assertEqual(bitstream.main([case, "--vdd", "1.8"]), 1)

    def test_level_between_rails_fails(self):
        write_table(self.path, COLUMNS, [(time, clock(time), 0.9, 0.9, VDD * (time > 0)) for time in bit_times(3)])
        with self.assertRaises(MeasureError):
            bitstream.read_bits(self.path, VDD)

    def test_reset_never_released_fails(self):
        stream_table(self.path, [1] * 160, release=1.0)
        with self.assertRaises(MeasureError):
            bitstream.read_bits(self.path, VDD)

    def test_reset_returning_after_the_release_fails(self):
        stream_table(self.path, [1] * 160, relapse=80.2e-6)
        with self.assertRaises(MeasureError):
            bitstream.read_bits(self.path, VDD)

    def test_decision_lost_as_p1_falls_fails(self):
        # bs high from 0.3 to 0.52 of each period: the bit at the clk fall is gone 20 ns later
        stream_table(self.path, [1] * 160, high_window=(0.3, 0.52))
        with self.assertRaisesRegex(MeasureError, "hold its decision"):
            bitstream.read_bits(self.path, VDD)

    def test_edges_before_the_release_are_not_bits(self):
        stream_table(self.path, [0] * 160, release=RELEASE)
        read, _ = bitstream.read_bits(self.path, VDD)
        self.assertEqual(sum(read[:160]), 0)


if __name__ == "__main__":
    unittest.main()

import importlib.util
import pathlib
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dc_transfer", ROOT / "scripts" / "dc_transfer.py")
dc_transfer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc_transfer)


def codes(bow_lsb=0.0, gain=1.0, offset_lsb=0.0):
    inputs = [0.4 + 0.05 * index for index in range(21)]
    return [(vin, gain * 65536 * (vin - 0.4) + offset_lsb + bow_lsb * (1 - ((vin - 0.9) / 0.45) ** 2))
            for vin in inputs]


class AnalyseTest(unittest.TestCase):
    def test_straight_line_has_no_inl(self):
        rows, inl, gain = dc_transfer.analyse(codes(gain=0.98, offset_lsb=12.0), 0.45, 1.35)
        self.assertLess(inl, 1e-6)
        self.assertAlmostEqual(gain, 0.98, places=6)
        self.assertAlmostEqual(rows[0][2], 12.0, places=6)

    def test_bow_is_found(self):
        # a parabola of height h over the fitted range lies about 2h/3 from its best line at
        # the ends of the range, and the fit takes the points of 0.45 to 1.35 V only
        _, inl, _ = dc_transfer.analyse(codes(bow_lsb=30.0), 0.45, 1.35)
        self.assertGreater(inl, 15.0)
        self.assertLess(inl, 21.0)

    def test_too_few_points_fail(self):
        with self.assertRaises(dc_transfer.TransferError):
            dc_transfer.analyse(codes(), 0.46, 0.49)


class ParseTest(unittest.TestCase):
    def test_code_is_read(self):
        self.assertEqual(dc_transfer.parse_code("vin = 0.900000\ncode = 32768.2500\n"), 32768.25)

    def test_missing_code_fails(self):
        with self.assertRaises(dc_transfer.TransferError):
            dc_transfer.parse_code("vin = 0.900000\n")

    def test_fatal_fails(self):
        with self.assertRaises(dc_transfer.TransferError):
            dc_transfer.parse_code("code = 1.0\nFATAL: dc_transfer: dout is x\n")


if __name__ == "__main__":
    unittest.main()

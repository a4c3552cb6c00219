import contextlib
import io
import unittest

from meas import fd_offset
from tests.waveforms import ScratchFile, write_table

VDD = 1.8
CHOP_FALL = 18.25e-6


def p1(time):
    """p1 high from 2 us for the first half of each period."""
    return VDD if time >= 2e-6 and (time % 1e-6) < 0.5e-6 else 0.0


def y1d(time, residual, flicker, unchopped):
    """Per period, y1d falls by a1 times the offset that the integrator sees: while chopped, the
    residual plus the op-amp offset with the chopper's sign; later, the whole offset."""
    level, period = 0.0, 1
    while 2.5e-6 + (period - 1) * 1e-6 <= time:
        start = 2.5e-6 + (period - 1) * 1e-6
        if start < CHOP_FALL:
            seen = residual + (flicker if period % 2 else -flicker)
        else:
            seen = unchopped
        level -= 0.25 * seen
        period += 1
    return level


def rows(residual=20e-6, flicker=1e-3, unchopped=1e-3):
    for index in range(int(26.6e-6 / 10e-9)):
        time = index * 10e-9
        yield [time, p1(time), VDD if time < CHOP_FALL else 0.0, y1d(time + 0.4e-6, residual, flicker, unchopped)]


class Offsets(ScratchFile):
    name = "fd_offset.txt"

    def run_main(self, table):
        write_table(self.path, fd_offset.COLUMNS, table)
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
            status = fd_offset.main([self.path, "--vdd", str(VDD)])
        return status, dict((name, float(value)) for name, value in
                            (line.split(" = ") for line in printed.getvalue().splitlines()))

    def test_known_answers_and_signs(self):
        status, figures = self.run_main(rows(20e-6, 1e-3, 1.2e-3))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["offset_uv"], 20.0, delta=0.5)
        self.assertAlmostEqual(figures["offset_unchopped_uv"], 1200.0, delta=1)
        _, negative = self.run_main(rows(-50e-6, 2e-3, -300e-6))
        self.assertAlmostEqual(negative["offset_uv"], -50.0, delta=0.5)
        self.assertAlmostEqual(negative["offset_unchopped_uv"], -300.0, delta=1)

    def test_slope_of_known_points(self):
        self.assertAlmostEqual(fd_offset.slope([(1, 0.0), (3, 2.0), (5, 4.0)]), 1.0)
        with self.assertRaises(fd_offset.MeasureError):
            fd_offset.slope([(2, 0.0), (2, 1.0)])

    def test_too_few_unchopped_periods_fail(self):
        short = [row for row in rows() if row[0] < 21e-6]
        status, _ = self.run_main(short)
        self.assertEqual(status, 1)

    def test_missing_column_fails(self):
        write_table(self.path, fd_offset.COLUMNS[:2], ([row[0], row[1], row[2]] for row in rows()))
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(fd_offset.main([self.path, "--vdd", str(VDD)]), 1)


if __name__ == "__main__":
    unittest.main()

import contextlib
import io
import unittest

from meas import fd_wake
from tests.test_wake import VDD, Sequence
from tests.waveforms import ScratchFile, write_table


class Sides(Sequence):
    """The single-ended wake sequence with side p at vcm plus the offsets and side n at vcm less
    the offsets plus a common-mode shift, so each view has its own known answer."""

    def __init__(self, common=(0.0, 0.0), **settings):
        super().__init__(**settings)
        self.common = common

    def rows(self):
        for row in super().rows():
            time, clock, enable, stream, common, phase, reset, y1, y2, pin, supply = row
            shift = self.common[0] if time < 4.1e-6 else self.common[1]
            yield [time, clock, enable, stream, common, phase, reset, y1 + shift, 2 * common - y1 + shift,
                   y2 + shift, 2 * common - y2 + shift, pin, supply]


class Figures(ScratchFile):
    name = "fd_en_off_on.txt"

    def run_main(self, sequence):
        write_table(self.path, fd_wake.COLUMNS, sequence.rows())
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
            status = fd_wake.main([self.path, "--vdd", str(VDD)])
        figures = {}
        for line in printed.getvalue().splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return status, figures

    def test_each_side_and_the_common_mode(self):
        status, figures = self.run_main(Sides(common=(2e-3, -0.5e-3)))
        self.assertEqual(status, 0)
        # first wake: side p 1.5 mV plus the 2 mV shift, side n -1.5 plus 2
        self.assertAlmostEqual(figures["y1_start_p_mv"], 3.5, places=2)
        self.assertAlmostEqual(figures["y1_start_n_mv"], 0.5, places=2)
        self.assertAlmostEqual(figures["y1_start_cm_mv"], 2.0, places=2)
        self.assertAlmostEqual(figures["y2_start_cm_mv"], 2.0, places=2)
        self.assertAlmostEqual(figures["wake1_p1_periods"], 1.105, places=3)
        self.assertAlmostEqual(figures["standby_ua"], 0.25, places=3)

    def test_worst_wake_in_both_orders(self):
        _, first = self.run_main(Sides(common=(3e-3, 0.0)))
        _, second = self.run_main(Sides(common=(0.0, 3e-3)))
        self.assertAlmostEqual(first["y1_start_cm_mv"], 3.0, places=2)
        self.assertAlmostEqual(second["y1_start_cm_mv"], 3.0, places=2)

    def test_missing_column_fails(self):
        write_table(self.path, fd_wake.COLUMNS[:-1], ([row[0]] + row[1:-1] for row in Sides().rows()))
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(fd_wake.main([self.path, "--vdd", str(VDD)]), 1)


if __name__ == "__main__":
    unittest.main()

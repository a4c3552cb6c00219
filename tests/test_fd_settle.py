import contextlib
import io
import math
import unittest

from meas import fd_settle
from tests.waveforms import ScratchFile, exponential, write_table

VDD = 1.8
P2_EDGES = (2.5e-6, 3.5e-6, 4.5e-6)


def phase(time):
    return VDD if any(edge <= time < edge + 0.5e-6 for edge in P2_EDGES[:-1]) or time >= P2_EDGES[-1] else 0.0


def chopper(time, swap=True):
    """ch toggles 10 ns after each p1 fall, 10 ns before p2; without swap it stops before the step."""
    toggles = [edge - 10e-9 for edge in P2_EDGES] if swap else [edge - 10e-9 for edge in P2_EDGES[:-1]]
    return VDD if sum(time >= when for when in toggles) % 2 == 0 else 0.0


def differential(time, start, step, tau):
    """y1d stepping by 0.4 V in each of the first two p2 and by step in the last one."""
    level = 0.0
    for edge in P2_EDGES[:-1]:
        level = exponential(time, edge, level, level + math.copysign(0.4, -step), 10e-9) if time >= edge else level
    if time < P2_EDGES[-1]:
        return level
    return exponential(time, P2_EDGES[-1], level, level + step, tau)


def rows(tau=60e-9, swap=True, step=-0.5):
    for index in range(int(9.6e-6 / 2e-9)):
        time = index * 2e-9
        yield [time, phase(time), differential(time, 0, step, tau), 0.9, 0.0, chopper(time, swap)]


class Settling(ScratchFile):
    name = "fd_settle_int1.txt"

    def run_main(self, table):
        write_table(self.path, fd_settle.COLUMNS, table)
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
            status = fd_settle.main([self.path, "--vdd", str(VDD)])
        return status, dict((name, float(value)) for name, value in
                            (line.split(" = ") for line in printed.getvalue().splitlines()))

    def test_known_answer(self):
        status, figures = self.run_main(rows())
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["y1d_start_v"], 0.8, places=3)
        self.assertAlmostEqual(figures["step_v"], -0.5, places=3)
        self.assertAlmostEqual(figures["t_settle_ns"], 60 * math.log(1000), delta=2.5)
        _, faster = self.run_main(rows(tau=30e-9))
        self.assertAlmostEqual(faster["t_settle_ns"], 30 * math.log(1000), delta=2.5)

    def test_no_chopper_swap_fails(self):
        status, _ = self.run_main(rows(swap=False))
        self.assertEqual(status, 1)

    def test_step_from_the_wrong_level_fails(self):
        status, _ = self.run_main(rows(step=0.5))
        self.assertEqual(status, 1)

    def test_missing_column_fails(self):
        write_table(self.path, fd_settle.COLUMNS[:-1], (row[:-1] for row in rows()))
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(fd_settle.main([self.path, "--vdd", str(VDD)]), 1)


if __name__ == "__main__":
    unittest.main()

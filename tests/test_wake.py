import contextlib
import io
import math
import unittest

from meas import wake
from meas.table import MeasureError, read_columns
from tests.waveforms import ScratchFile, clock, write_table

VDD = 1.8
VCM = 0.9
STEP = 2e-9
EDGE = 2e-9


def level(time, highs):
    """A logic signal, high inside each (start, end) pair, with 2 ns edges."""
    for start, end in highs:
        if start <= time < end:
            return VDD * min(1.0, (time - start) / EDGE)
        if end <= time < end + EDGE:
            return VDD * (1 - (time - end) / EDGE)
    return 0.0


def output(time, releases, offsets, kick=0.6, tau=40e-9):
    """An op-amp output at vcm, kicked up at each release and settling to vcm plus an offset."""
    value = VCM
    for release, offset in zip(releases, offsets):
        if time >= release:
            value = VCM + offset + kick * math.exp(-(time - release) / tau) * min(1.0, (time - release) / 5e-9)
    return value


def supply(time, en_highs, leakage=50e-9, peak=50e-6):
    """vdda current as ngspice gives it, negative when drawn: a start-up pulse, leakage while en is
    low, 60 uA while it is high, and a 4 ns triangle of 100 fC at every clk fall."""
    if time < 20e-9:
        drawn = 10e-6
    elif any(start <= time < end for start, end in en_highs):
        drawn = 60e-6
    else:
        drawn = leakage
    offset = (time % 1e-6) - 0.5e-6
    if abs(offset) < 2e-9:
        drawn += peak * (1 - abs(offset) / 2e-9)
    return -drawn


def pin(time, en_highs, bump=0.0):
    """The ibias pin: 4 mV while en is low, with a bump at 0.6 us and a larger one at 0.1 us."""
    if any(start <= time < end for start, end in en_highs):
        return 0.58
    level = 4e-3 + (20e-3 if abs(time - 0.1e-6) < 3e-9 else 0.0)
    return level + (bump if abs(time - 0.6e-6) < 3e-9 else 0.0)


class Sequence:
    def __init__(self, y1_offsets=(1.5e-3, -0.8e-3), y2_offsets=(-3e-3, 1e-3), stream_stuck=False,
                 en_highs=((0.9e-6, 4.1e-6), (4.3e-6, 7e-6)), releases=(2.003e-6, 6.003e-6), leakage=50e-9,
                 bump=0.0):
        self.y1_offsets = y1_offsets
        self.y2_offsets = y2_offsets
        self.stream_stuck = stream_stuck
        self.en_highs = en_highs
        self.releases = releases
        self.leakage = leakage
        self.bump = bump

    def rows(self):
        p1_highs = [(2.005e-6, 2.5e-6), (3.005e-6, 3.5e-6), (4.005e-6, 4.11e-6), (6.005e-6, 6.5e-6)]
        rst_highs = [(0.0, self.releases[0])] + ([(4.103e-6, self.releases[1])] if len(self.releases) > 1 else [])
        bs_highs = [(3.03e-6, 4.102e-6)]
        if self.stream_stuck:
            bs_highs.append((4.15e-6, 4.2e-6))
        for index in range(int(6.7e-6 / STEP) + 1):
            time = index * STEP
            yield [time, clock(time, vdd=VDD), level(time, self.en_highs), level(time, bs_highs), VCM,
                   level(time, p1_highs), VDD if time < EDGE else level(time, rst_highs),
                   output(time, self.releases, self.y1_offsets),
                   output(time, self.releases, self.y2_offsets, kick=0.5),
                   pin(time, self.en_highs, self.bump), supply(time, self.en_highs, self.leakage)]


class Figures(ScratchFile):
    name = "en_off_on.txt"

    def run_main(self, sequence):
        write_table(self.path, wake.COLUMNS, sequence.rows())
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
            status = wake.main([self.path, "--vdd", str(VDD)])
        figures = {}
        for line in printed.getvalue().splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return status, figures

    def test_known_answer(self):
        status, figures = self.run_main(Sequence())
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["wake1_p1_periods"], 1.105, places=3)
        self.assertAlmostEqual(figures["wake2_p1_periods"], 1.705, places=3)
        self.assertAlmostEqual(figures["wake1_y1_mv"], 1.5, places=2)
        self.assertAlmostEqual(figures["wake2_y1_mv"], 0.8, places=2)
        self.assertAlmostEqual(figures["wake1_y2_mv"], 3.0, places=2)
        self.assertAlmostEqual(figures["wake2_y2_mv"], 1.0, places=2)
        self.assertGreater(figures["y1_kick_mv"], 450)
        self.assertLess(figures["y1_kick_mv"], 600)
        self.assertLess(figures["bs_en_low_v"], 0.01)

    def test_worst_in_both_orders(self):
        _, first = self.run_main(Sequence(y1_offsets=(2e-3, 0.5e-3), y2_offsets=(0.4e-3, -4e-3)))
        _, second = self.run_main(Sequence(y1_offsets=(0.5e-3, 2e-3), y2_offsets=(-4e-3, 0.4e-3)))
        for figures in (first, second):
            self.assertAlmostEqual(figures["y1_start_mv"], 2.0, places=2)
            self.assertAlmostEqual(figures["y2_start_mv"], 4.0, places=2)

    def test_stream_high_while_en_low_is_seen(self):
        _, figures = self.run_main(Sequence(stream_stuck=True))
        self.assertAlmostEqual(figures["bs_en_low_v"], VDD, places=3)

    def test_standby_current(self):
        # 50 nA of leakage and 100 fC of clk edge in half a period
        _, figures = self.run_main(Sequence())
        self.assertAlmostEqual(figures["standby_ua"], 0.25, places=3)
        _, figures = self.run_main(Sequence(leakage=400e-9))
        self.assertAlmostEqual(figures["standby_ua"], 0.6, places=3)

    def test_ibias_pin_inside_the_window(self):
        _, figures = self.run_main(Sequence())
        self.assertAlmostEqual(figures["ibias_en_low_mv"], 4.0, places=2)
        _, figures = self.run_main(Sequence(bump=6e-3))
        self.assertAlmostEqual(figures["ibias_en_low_mv"], 10.0, places=2)

    def test_en_rising_before_a_clean_window_fails(self):
        write_table(self.path, wake.COLUMNS, Sequence(en_highs=((0.6e-6, 4.1e-6), (4.3e-6, 7e-6))).rows())
        time, columns = read_columns(self.path, wake.COLUMNS)
        with self.assertRaisesRegex(MeasureError, "half a period"):
            wake.standby(time, columns, VDD)

    def test_single_wake_fails(self):
        status, figures = self.run_main(Sequence(en_highs=((0.9e-6, 7e-6),)))
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_reset_never_released_again_fails(self):
        status, _ = self.run_main(Sequence(releases=(2.003e-6,)))
        self.assertEqual(status, 1)

    def test_missing_column_fails(self):
        write_table(self.path, wake.COLUMNS[:-1], [row[:-1] for row in Sequence().rows()])
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(wake.main([self.path, "--vdd", str(VDD)]), 1)

    def test_garbled_line_fails(self):
        write_table(self.path, wake.COLUMNS, Sequence().rows())
        with open(self.path, "a") as handle:
            handle.write("7.0e-06 1.8 1.8 0 0.9 0 0 0.9 0.9 0.58 -6e-05x\n")
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(wake.main([self.path, "--vdd", str(VDD)]), 1)

    def test_missing_file_fails(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(wake.main([self.path, "--vdd", str(VDD)]), 1)

    def test_too_few_clock_edges_fail(self):
        with self.assertRaises(MeasureError):
            wake.clock_period([0.0, 1e-6], [0.0, 1.8], VDD)


if __name__ == "__main__":
    unittest.main()

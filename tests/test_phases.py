import contextlib
import io
import unittest

from meas import phases
from meas.table import MeasureError
from tests.waveforms import ScratchFile, write_table

VDD = 1.8
NS = 1e-9
STEP = 0.5e-9
END = 7600

# en rises at 900 ns while clk is low and at 4300 ns while it is high, with en low from 4100 ns
EN = [(900, 4100), (4300, END + 10)]


def level(time, highs):
    """High inside each (start, end) pair in ns, with 1 ns edges, so every crossing is 0.5 ns late."""
    for start, end in highs:
        if start <= time < end:
            return VDD * min(1.0, time - start)
        if end <= time < end + 1:
            return VDD * (1 - (time - end))
    return 0.0


def periods(first, last, start, end):
    return [(1000 * period + start, 1000 * period + end) for period in range(first, last + 1)]


class Sequence:
    """Wake sequence with chosen edges, in ns from each clk rise.

    phase1 runs 10 to 500 and late1 20 to 508 while en is high, phase2 516 to 1000, so the
    internal gaps are 8 ns and 10 ns. p1 runs 12 to 508 from the first p1 on, p1e 12 to 502, and
    p2 520 to 998, so the output gaps are 12 ns and 14 ns and the p1e lead 6 ns.
    """

    def __init__(self, run_delay=11.0, second_cmp=2517.5):
        self.run_delay = run_delay
        self.second_cmp = second_cmp

    def signals(self):
        phase1 = periods(1, 4, 10, 500)[:3] + [(4010, 4100), (4300, 4500)] + periods(5, 7, 10, 500)
        late1 = periods(1, 4, 20, 508)[:3] + [(4020, 4108), (4310, 4508)] + periods(5, 7, 20, 508)
        phase2 = [(903, 1000)] + periods(1, 3, 516, 1000) + periods(4, 6, 516, 1000) + [(7516, END + 10)]
        ext = [(start, late[1]) for (start, _), late in zip(phase1, late1)]
        p1 = periods(2, 3, 12, 508) + [(4012, 4100)] + periods(6, 7, 12, 508)
        p1e = [(0, 2502)] + [(3012, 3502), (4012, 6502)] + [(7012, 7502)]
        p2 = periods(2, 3, 520, 998) + periods(6, 7, 520, 998)
        run = [(2000 + self.run_delay, 4100), (6000 + self.run_delay, END + 10)]
        cmp_run = [(2517, 4100), (4000 + self.second_cmp, END + 10)]
        return {
            "clk": periods(0, 7, 0, 500), "en": EN, "p1": p1, "p1e": p1e, "p2": p2,
            "p2p": p2[1::2], "p2n": p2[0::2], "rst": [(0, 2001), (4100, 6001)],
            "release": [(2001, 4100), (6001, END + 10)],
            "cmp_rstb": [(start + 0.5, end) for start, end in cmp_run],
            "phase1": phase1, "phase2": phase2, "late1": late1, "ext": ext,
            "wake1": [(903, 4100), (4517, END + 10)], "wake2": [(1011, 4100), (5011, END + 10)],
            "wake3": [(1517, 4100), (5517, END + 10)], "run": run, "cmp_run": cmp_run,
        }

    def rows(self):
        signals = self.signals()
        for index in range(int(END / 0.5) + 1):
            time = index * 0.5
            row = [time * NS]
            for name in phases.COLUMNS:
                key = name[2:-1].replace(phases.PHASE, "")
                if key in ("extb", "clkb"):
                    row.append(VDD - level(time, signals[key[:-1]]))
                else:
                    row.append(level(time, signals[key]))
            yield row


class Timing(ScratchFile):
    name = "phases_timing.txt"

    def measure(self, sequence):
        write_table(self.path, phases.COLUMNS, sequence.rows())
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = phases.main([self.path, "--vdd", str(VDD)])
        figures = {}
        for line in output.getvalue().splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return status, figures

    def test_known_sequence(self):
        status, figures = self.measure(Sequence())
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["gap12_min_ns"], 12.0, delta=0.3)
        self.assertAlmostEqual(figures["gap21_min_ns"], 14.0, delta=0.3)
        self.assertAlmostEqual(figures["p1e_lead_ns"], 6.0, delta=0.3)
        self.assertAlmostEqual(figures["p2_width_ns"], 478.0, delta=0.3)
        self.assertAlmostEqual(figures["race_clock12_ns"], 8.0, delta=0.3)
        self.assertAlmostEqual(figures["race_clock21_ns"], 10.0, delta=0.3)
        # wake1 rises 17 ns after phase1 falls in the second wake
        self.assertAlmostEqual(figures["race_wake2_ns"], 17.0, delta=0.3)
        # release 17 ns after clk falls, rst 11 ns ahead of the first p1, run 19 ns ahead of late1
        self.assertAlmostEqual(figures["race_release_ns"], 17.0, delta=0.3)
        self.assertAlmostEqual(figures["race_rst_ns"], 11.0, delta=0.3)
        self.assertAlmostEqual(figures["race_run_ns"], 19.0, delta=0.3)
        # run rises 1 ns after phase1 in the first p1, inside it as it must be
        self.assertAlmostEqual(figures["race_p1e_ns"], 1.0, delta=0.3)
        self.assertAlmostEqual(figures["race_ns"], 1.0, delta=0.3)

    def test_longer_delay_reads_longer(self):
        _, short = self.measure(Sequence(run_delay=11.0))
        _, long = self.measure(Sequence(run_delay=15.0))
        self.assertAlmostEqual(long["race_p1e_ns"] - short["race_p1e_ns"], 4.0, delta=0.3)

    def test_move_at_the_wrong_clock_level_fails_the_row(self):
        # run rising before phase1 does: it moves while its clock is low, where p1e needs it high
        _, figures = self.measure(Sequence(run_delay=5.0))
        self.assertLess(figures["race_p1e_ns"], 0)
        self.assertLess(figures["race_ns"], 0)

    def test_worst_wake_either_order(self):
        # cmp_rstb rises 9.5 ns after p1 falls in the first wake; the second wake's is moved both ways
        _, early = self.measure(Sequence(second_cmp=2512.5))
        _, late = self.measure(Sequence(second_cmp=2530.5))
        self.assertAlmostEqual(early["race_cmp_ns"], 5.0, delta=0.3)
        self.assertAlmostEqual(late["race_cmp_ns"], 9.5, delta=0.3)

    def test_missing_column_fails(self):
        names = [name for name in phases.COLUMNS if name != "v(xph.run)"]
        rows = ([row[0]] + [value for name, value in zip(phases.COLUMNS, row[1:]) if name != "v(xph.run)"]
                for row in Sequence().rows())
        write_table(self.path, names, rows)
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(phases.main([self.path, "--vdd", str(VDD)]), 1)

    def test_garbled_table_fails(self):
        self.write("time v(clk)\n0 zero\n")
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(phases.main([self.path, "--vdd", str(VDD)]), 1)

    def test_race_without_clock_fails(self):
        with self.assertRaises(MeasureError):
            phases.race_margin([1e-6], [], False, False, 0, 2e-6)


if __name__ == "__main__":
    unittest.main()

import contextlib
import io
import unittest

from meas import fd_phases, phases
from meas.table import MeasureError
from tests.test_phases import END, NS, VDD, Sequence, level
from tests.waveforms import ScratchFile, write_table

# every edge of the single-ended sequence crosses 0.5 ns after its start: p1 falls at 2508.5,
# p2 rises at 2520.5 and falls at 2998.5, p1 and p1e rise at 3012.5, rst falls at 2001.5
CH_EDGES = [2513, 3513, 6513, 6702]


def alternating(edges, high):
    """Highs of a waveform that starts high (or low) and changes at each edge, in ns."""
    highs = []
    start = -1 if high else None
    for when in edges:
        if start is None:
            start = when
        else:
            highs.append((start, when))
            start = None
    if start is not None:
        highs.append((start, END + 10))
    return highs


class FdSequence(Sequence):
    """The single-ended sequence with ch, chb, cmr and cmrb added.

    chop rises in the first reset and falls at 6700 ns, in the p2 after ch fell there, so ch
    rises at 6702 ns. cmr is high from refresh[0] to refresh[1] ns after each p2 falls.
    """

    def __init__(self, ch=CH_EDGES, skew=0.0, chop=((1500, 6700),), refresh=(3.0, 10.0)):
        super().__init__()
        self.ch = ch
        self.skew = skew
        self.chop = list(chop)
        self.refresh = refresh

    def extras(self):
        falls = [end for _, end in self.signals()["p2"]]
        cmr = [(when + self.refresh[0], when + self.refresh[1]) for when in falls]
        return {
            "chop": self.chop,
            "ch": alternating(self.ch, True),
            "chb": alternating([when + self.skew for when in self.ch], False),
            "cmr": cmr,
            "cmrb": alternating([when for pulse in cmr for when in pulse], True),
        }

    def rows(self):
        extras = self.extras()
        for row in super().rows():
            time = row[0] / NS
            yield row + [level(time, extras[name]) for name in ("chop", "ch", "chb", "cmr", "cmrb")]


class Chopper(ScratchFile):
    name = "fd_phases.txt"

    def measure(self, sequence):
        write_table(self.path, fd_phases.COLUMNS, sequence.rows())
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = fd_phases.main([self.path, "--vdd", str(VDD)])
        figures = {}
        for line in output.getvalue().splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return status, figures

    def test_known_sequence(self):
        status, figures = self.measure(FdSequence())
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["gap12_min_ns"], 12.0, delta=0.3)
        self.assertAlmostEqual(figures["race_ns"], 1.0, delta=0.3)
        self.assertAlmostEqual(figures["ch_lead_ns"], 5.0, delta=0.3)
        self.assertAlmostEqual(figures["ch_margin_ns"], 7.0, delta=0.3)
        self.assertEqual(figures["ch_toggles_min"], 1)
        self.assertEqual(figures["ch_toggles_max"], 1)
        self.assertEqual(figures["ch_hold_faults"], 0)
        self.assertAlmostEqual(figures["ch_cross_min_v"], VDD / 2, delta=0.05)
        self.assertAlmostEqual(figures["ch_cross_max_v"], VDD / 2, delta=0.05)
        self.assertAlmostEqual(figures["cmr_gap_ns"], 3.0, delta=0.3)
        self.assertEqual(figures["cmr_pulses_min"], 1)
        self.assertEqual(figures["cmr_pulses_max"], 1)

    def test_edge_inside_p1_reads_negative(self):
        # clocked from clk falling at 500 ns, ch moves 3 ns before p1 does
        _, figures = self.measure(FdSequence(ch=[2505, 3505, 6505, 6702]))
        self.assertAlmostEqual(figures["ch_lead_ns"], -3.0, delta=0.3)

    def test_edge_after_p2_reads_negative(self):
        _, figures = self.measure(FdSequence(ch=[2513, 3523, 6513, 6702]))
        self.assertAlmostEqual(figures["ch_lead_ns"], 5.0, delta=0.3)
        self.assertAlmostEqual(figures["ch_margin_ns"], -3.0, delta=0.3)

    def test_worst_edge_either_order(self):
        for edges in ([2513, 3518, 6513, 6702], [2518, 3513, 6513, 6702]):
            with self.subTest(edges=edges):
                _, figures = self.measure(FdSequence(ch=edges))
                self.assertAlmostEqual(figures["ch_lead_ns"], 5.0, delta=0.3)
                self.assertAlmostEqual(figures["ch_margin_ns"], 2.0, delta=0.3)

    def test_extra_toggles_are_counted(self):
        _, figures = self.measure(FdSequence(ch=[2513, 2700, 2800, 3513, 6513, 6702]))
        self.assertEqual(figures["ch_toggles_min"], 1)
        self.assertEqual(figures["ch_toggles_max"], 3)

    def test_toggle_while_held_is_counted(self):
        # one edge each on ch and chb
        _, figures = self.measure(FdSequence(ch=CH_EDGES + [7513]))
        self.assertEqual(figures["ch_hold_faults"], 2)

    def test_ch_left_low_while_held_is_counted(self):
        _, figures = self.measure(FdSequence(ch=CH_EDGES[:3]))
        self.assertEqual(figures["ch_hold_faults"], 1)

    def test_skew_moves_the_crossing(self):
        # chb 2 ns late: ch and chb meet at 0 V where ch falls and at vdd where it rises
        _, figures = self.measure(FdSequence(skew=2.0))
        self.assertAlmostEqual(figures["ch_cross_min_v"], 0.0, delta=0.05)
        self.assertAlmostEqual(figures["ch_cross_max_v"], VDD, delta=0.05)

    def test_worst_refresh_side(self):
        _, early = self.measure(FdSequence(refresh=(3.0, 10.0)))
        _, late = self.measure(FdSequence(refresh=(5.0, 13.0)))
        self.assertAlmostEqual(early["cmr_gap_ns"], 3.0, delta=0.3)
        self.assertAlmostEqual(early["cmr_before_p1_ns"], 4.0, delta=0.3)
        self.assertAlmostEqual(late["cmr_gap_ns"], 1.0, delta=0.3)
        self.assertAlmostEqual(late["cmr_after_p2_ns"], 5.0, delta=0.3)

    def test_refresh_into_p1_reads_negative(self):
        _, figures = self.measure(FdSequence(refresh=(3.0, 16.0)))
        self.assertAlmostEqual(figures["cmr_gap_ns"], -2.0, delta=0.3)

    def test_chop_never_low_fails(self):
        status, _ = self.measure(FdSequence(chop=((1500, END + 10),)))
        self.assertEqual(status, 1)

    def test_chop_never_high_fails(self):
        status, _ = self.measure(FdSequence(chop=()))
        self.assertEqual(status, 1)

    def test_missing_column_fails(self):
        names = [name for name in fd_phases.COLUMNS if name != "v(cmrb)"]
        rows = ([row[0]] + [value for name, value in zip(fd_phases.COLUMNS, row[1:]) if name != "v(cmrb)"]
                for row in FdSequence().rows())
        write_table(self.path, names, rows)
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(fd_phases.main([self.path, "--vdd", str(VDD)]), 1)

    def test_generator_columns_follow_the_single_ended_ones(self):
        self.assertEqual(len(fd_phases.GENERATOR), len(phases.COLUMNS))
        self.assertIn("v(xfd.xph.phase1)", fd_phases.GENERATOR)

    def test_too_few_periods_fail(self):
        with self.assertRaises(MeasureError):
            fd_phases.per_period([1.5], [1.0, 2.0], [(0.0, 3.0)])


if __name__ == "__main__":
    unittest.main()

import os
import tempfile
import unittest

from meas.table import MeasureError
from model import decks

DECK = """bench title
.include ../cells/abbdsm.spice
.include ../cells/ota.spice
.include ../cells/integ1.spice
.param v_in=0.9 other=2
vin vin 0 {v_in}
.end
"""


class Prepared(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "bench.sp")
        with open(self.path, "w") as handle:
            handle.write(DECK)

    def tearDown(self):
        self.folder.cleanup()

    def test_cells_become_header_and_netlist_and_the_top_level_stays(self):
        lines = decks.prepared(self.path, "/h.spice", "/n.spice", "/root").splitlines()
        self.assertEqual(lines[:4], ["bench title", ".include /h.spice", ".include /n.spice",
                                     ".include /root/cells/abbdsm.spice"])
        self.assertFalse(any("../cells" in line for line in lines))

    def test_parameter_is_set(self):
        text = decks.prepared(self.path, "/h.spice", "/n.spice", "/root", {"v_in": 1.15})
        self.assertIn(".param v_in=1.15 other=2", text)

    def test_unknown_parameter_fails(self):
        with self.assertRaises(MeasureError):
            decks.prepared(self.path, "/h.spice", "/n.spice", "/root", {"v_out": 1.15})

    def test_missing_deck_fails(self):
        with self.assertRaises(MeasureError):
            decks.prepared(self.path + ".missing", "/h.spice", "/n.spice", "/root")


class Failures(unittest.TestCase):
    LOG = """trip_mv = 0.5
Warning: Dynamic gmin stepping failed
Note: True gmin stepping completed
Error: measure  t_d_down  when(WHEN) : out of interval
Error: RHS "1e9 * (t_d_down - t_p1_down)" invalid
"""

    def test_error_and_failed_measure_void_the_run(self):
        self.assertEqual(len(decks.failures(self.LOG)), 2)
        self.assertEqual(decks.failures(" meas tran x when v(d)=0.9 rise=1 failed!\n"),
                         ["meas tran x when v(d)=0.9 rise=1 failed!"])

    def test_recovered_gmin_step_is_no_failure(self):
        self.assertEqual(decks.failures("Warning: Dynamic gmin stepping failed\n"), [])

    def test_figures_that_may_fail(self):
        self.assertEqual(decks.failures(self.LOG, ("t_d_down", "t_p1_down")), [])
        self.assertEqual(len(decks.failures(self.LOG, ("t_d_up",))), 2)


class Kept(unittest.TestCase):
    LOG = """t_p1_up = 9.0e-06
Error: measure  t_d_down  when(WHEN) : out of interval
trip_mv = 0.5
t_decide_ns = 2.5
"""

    def test_a_figure_that_may_fail_stays_unless_a_failure_names_it(self):
        self.assertEqual(decks.kept(self.LOG, ("t_p1_up", "t_d_down", "t_decide_ns")),
                         {"t_p1_up": 9e-6, "trip_mv": 0.5, "t_decide_ns": 2.5})
        self.assertEqual(decks.kept("t_d_down = 3e-06\n" + self.LOG, ("t_d_down",))["trip_mv"], 0.5)
        self.assertNotIn("t_d_down", decks.kept("t_d_down = 3e-06\n" + self.LOG, ("t_d_down",)))

    def test_figures_not_listed_are_kept(self):
        self.assertEqual(decks.kept("vn_uv = 3.1\n"), {"vn_uv": 3.1})


class Figures(unittest.TestCase):
    def test_both_print_styles_and_the_last_value(self):
        log = "vn_uv = 2.9e+00\nugf_p2_900mv        =  6.9e+06\nvn_uv = 3.1\nnot a figure\n"
        self.assertEqual(decks.figures(log), {"vn_uv": 3.1, "ugf_p2_900mv": 6.9e6})


if __name__ == "__main__":
    unittest.main()

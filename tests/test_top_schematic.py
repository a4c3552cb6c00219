import pathlib
import unittest

from tests.netlists import NetlistError, compare

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "top_schematic"
LEAVES = ["integ1", "integ2", "cmp", "phases", "bias"]


def small_case(name):
    return compare((CASES / "reference.spice").read_text(), (CASES / name).read_text(), "top",
                   (CASES / "leaves.spice").read_text())


class Comparison(unittest.TestCase):
    def test_same_circuit_with_other_inner_names(self):
        self.assertEqual(small_case("drawn_same.spice"), [])

    def test_missing_instance(self):
        self.assertEqual(small_case("drawn_missing_instance.spice"), ["xlatch is missing"])

    def test_swapped_pin(self):
        differences = small_case("drawn_swapped_pin.spice")
        self.assertIn("xamp pin inp is on bias, where the reference has in", differences)
        self.assertIn("xamp pin inn is on in, where the reference has bias", differences)

    def test_port_order(self):
        self.assertEqual(small_case("drawn_port_order.spice"),
                         ["ports are clk in q vdd vss, not in clk q vdd vss"])

    def test_merged_nets(self):
        self.assertIn("xamp pin out is on net1, where the reference has mid", small_case("drawn_merged_nets.spice"))

    def test_capacitor_value(self):
        self.assertEqual(small_case("drawn_capacitor_value.spice"), ["cwire1 is 2e-14 F, not 1e-14 F"])

    def test_multiplier_on_own_subcircuit(self):
        with self.assertRaisesRegex(NetlistError, "m=1"):
            small_case("drawn_multiplier.spice")

    def test_missing_symbol(self):
        self.assertEqual(small_case("drawn_missing_symbol.spice"), ["xamp is missing"])

    def test_garbled(self):
        with self.assertRaises(NetlistError):
            small_case("drawn_garbled.spice")

    def test_no_top(self):
        with self.assertRaisesRegex(NetlistError, "no .subckt top"):
            compare((CASES / "reference.spice").read_text(), "", "top", (CASES / "leaves.spice").read_text())


class TopSchematic(unittest.TestCase):
    def test_netlist_matches_the_hand_written_top(self):
        netlist = ROOT / "build" / "xschem" / "abbdsm.spice"
        self.assertTrue(netlist.is_file(), f"{netlist} is missing; make schematic writes it")
        leaves = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in LEAVES)
        differences = compare((ROOT / "cells" / "abbdsm.spice").read_text(), netlist.read_text(), "abbdsm", leaves)
        self.assertEqual(differences, [])


if __name__ == "__main__":
    unittest.main()

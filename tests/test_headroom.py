import contextlib
import io
import os
import unittest
from unittest import mock

from meas import headroom
from meas.table import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases", "headroom")
SOURCES = {"tail": ("xmtail1", "xmtail2"), "top": ("xmtop",), "bottom": ("xmbot",)}


def devices(name, top="integ1"):
    with open(os.path.join(CASES, name)) as handle:
        return headroom.flatten(headroom.read_subcircuits([handle.read()]), top)


def paths(found):
    return sorted(".".join(device.path) for device in found)


class Netlists(unittest.TestCase):
    def test_schematic_flattened_with_extracted_net_names(self):
        found = {".".join(device.path): device for device in devices("schematic.spice")}
        self.assertEqual(len(found), 8)
        top = found["xota.xmtop"]
        self.assertEqual((top.drain, top.gate, top.source, top.bulk), ("xota_gatep", "ib", "vdda", "vdda"))
        self.assertEqual(found["xota.xmtail2"].width, 16.0)
        self.assertEqual(found["xota.xmin"].gate, "vin")

    def test_sources_found_in_the_extraction(self):
        groups = headroom.source_groups(devices("schematic.spice"), devices("extracted.spice"), SOURCES)
        self.assertEqual(paths(groups["tail"]), ["x0", "x2", "x5", "x7"])
        self.assertEqual(paths(groups["top"]), ["x4"])
        self.assertEqual(paths(groups["bottom"]), ["x1"])

    def test_sources_found_in_the_schematic(self):
        groups = headroom.source_groups(devices("schematic.spice"), devices("schematic.spice"), SOURCES)
        self.assertEqual(paths(groups["tail"]), ["xota.xmtail1", "xota.xmtail2"])

    def test_missing_finger_fails(self):
        extracted = [device for device in devices("extracted.spice") if device.path != ["x5"]]
        with self.assertRaisesRegex(MeasureError, "tail"):
            headroom.source_groups(devices("schematic.spice"), extracted, SOURCES)

    def test_source_named_in_part_fails(self):
        with self.assertRaisesRegex(MeasureError, "told apart"):
            headroom.source_groups(devices("schematic.spice"), devices("extracted.spice"), {"tail": ("xmtail1",)})

    def test_unknown_source_fails(self):
        with self.assertRaises(MeasureError):
            headroom.source_groups(devices("schematic.spice"), devices("extracted.spice"), {"cascode": ("xmcas",)})

    def test_missing_top_cell_fails(self):
        with self.assertRaises(MeasureError):
            devices("schematic.spice", top="integ2")

    def test_vector_names(self):
        groups = headroom.source_groups(devices("schematic.spice"), devices("extracted.spice"), SOURCES)
        self.assertEqual(groups["top"][0].vector("vdsat"), "@m.xdut.x4.msky130_fd_pr__pfet_01v8[vdsat]")
        schematic = headroom.source_groups(devices("schematic.spice"), devices("schematic.spice"), SOURCES)
        self.assertEqual(schematic["bottom"][0].vector("vds"), "@m.xdut.xota.xmbot.msky130_fd_pr__nfet_01v8_lvt[vds]")


class Figures(unittest.TestCase):
    def setUp(self):
        self.groups = headroom.source_groups(devices("schematic.spice"), devices("extracted.spice"), SOURCES)
        self.lines, self.devices = headroom.control_lines(self.groups)

    def values(self, tail, top, bottom):
        """vds and vdsat of every device: each group's devices at its (vds, vdsat)."""
        levels = {"tail": tail, "top": top, "bottom": bottom}
        values = {}
        for index, device in enumerate(self.devices):
            group = next(name for name, found in self.groups.items() if device in found)
            values[f"vds_{index}"], values[f"vdsat_{index}"] = levels[group]
        return values

    def test_headroom_of_either_channel_direction(self):
        self.assertAlmostEqual(headroom.headroom(0.6, 0.17), 0.43)
        self.assertAlmostEqual(headroom.headroom(-0.6, 0.17), 0.43)
        with self.assertRaises(MeasureError):
            headroom.headroom(0.6, 0.0)

    def test_known_answer(self):
        figures = headroom.group_figures(self.groups, self.devices, self.values((-0.5, 0.2), (0.3, 0.25), (0.9, 0.1)),
                                         sink="bottom")
        self.assertAlmostEqual(figures["headroom_tail_mv"], 300.0)
        self.assertAlmostEqual(figures["headroom_top_mv"], 50.0)
        self.assertAlmostEqual(figures["headroom_bottom_mv"], 800.0)
        self.assertAlmostEqual(figures["source_headroom_mv"], 50.0)
        self.assertAlmostEqual(figures["sink_vds_mv"], 900.0)

    def test_worst_in_both_orders(self):
        first = headroom.group_figures(self.groups, self.devices, self.values((0.4, 0.2), (0.3, 0.2), (0.5, 0.2)),
                                       sink="bottom")
        second = headroom.group_figures(self.groups, self.devices, self.values((0.3, 0.2), (0.4, 0.2), (0.5, 0.2)),
                                        sink="bottom")
        self.assertAlmostEqual(first["source_headroom_mv"], 100.0)
        self.assertAlmostEqual(second["source_headroom_mv"], 100.0)

    def test_worst_finger_of_a_source(self):
        values = self.values((0.5, 0.2), (0.3, 0.2), (0.5, 0.2))
        last = max(index for index, device in enumerate(self.devices) if device in self.groups["tail"])
        values[f"vds_{last}"] = 0.25
        figures = headroom.group_figures(self.groups, self.devices, values, sink="bottom")
        self.assertAlmostEqual(figures["headroom_tail_mv"], 50.0)
        self.assertAlmostEqual(figures["source_headroom_mv"], 50.0)

    def test_missing_figure_fails(self):
        values = self.values((0.5, 0.2), (0.3, 0.2), (0.5, 0.2))
        del values["vdsat_0"]
        with self.assertRaises(MeasureError):
            headroom.group_figures(self.groups, self.devices, values, sink="bottom")

    def test_lines_placed_in_the_control_block(self):
        deck = headroom.with_control("title\n.control\nop\n.endc\n.end\n", self.lines)
        lines = deck.splitlines()
        self.assertEqual(lines[3], self.lines[0])
        self.assertEqual(lines[-2:], [".endc", ".end"])
        self.assertEqual(len(self.lines), 3 * len(self.devices))
        with self.assertRaises(MeasureError):
            headroom.with_control("title\n.end\n", self.lines)


class Command(unittest.TestCase):
    def test_without_signoff_settings_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(headroom.main(), 1)


if __name__ == "__main__":
    unittest.main()

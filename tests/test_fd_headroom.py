import contextlib
import io
import unittest

from meas import fd_headroom
from tests.waveforms import ScratchFile, write_table

VDD = 1.8


def rows(rooms=(0.30, 0.25), drives=(0.40, 0.35), toggle=True, common=0.6):
    """Two periods of p2 from 1.5 to 2 us and from 2.5 to 3 us, ch high in the first; each
    figure steps to its period's value, and the switch that is off carries a low overdrive."""
    for index in range(3001):
        time = index * 1e-9
        second = time >= 2.2e-6
        phase = VDD if 1.5e-6 <= time < 2e-6 or 2.5e-6 <= time < 3e-6 else 0.0
        straight = not second or not toggle
        room = rooms[1] if second else rooms[0]
        drive = drives[1] if second else drives[0]
        on, off = drive, -0.5
        yield [time, phase, VDD if straight else 0.0, common, room, drive + 0.1, drive + 0.2,
               on if straight else off, on + 0.05 if straight else off,
               off if straight else on, off if straight else on + 0.05]


class Headroom(ScratchFile):
    name = "fd_headroom.txt"

    def run_main(self, table, vin_cm=0.8):
        write_table(self.path, fd_headroom.COLUMNS, table)
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
            status = fd_headroom.main([self.path, "--vdd", str(VDD), "--vin-cm", str(vin_cm), "--vgnd", "0.5"])
        return status, dict((name, float(value)) for name, value in
                            (line.split(" = ") for line in printed.getvalue().splitlines()))

    def test_known_answer_in_both_orders(self):
        status, figures = self.run_main(rows())
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["tail_headroom_mv"], 250.0, places=1)
        self.assertAlmostEqual(figures["switch_overdrive_mv"], 350.0, places=1)
        self.assertAlmostEqual(figures["sum_cm_error_mv"], 0.0, places=1)
        _, swapped = self.run_main(rows(rooms=(0.25, 0.30), drives=(0.35, 0.40)))
        self.assertAlmostEqual(swapped["tail_headroom_mv"], 250.0, places=1)
        self.assertAlmostEqual(swapped["switch_overdrive_mv"], 350.0, places=1)

    def test_off_switches_are_not_counted_but_on_ones_are(self):
        _, figures = self.run_main(rows(drives=(0.40, 0.12)))
        self.assertAlmostEqual(figures["switch_overdrive_mv"], 120.0, places=1)

    def test_common_mode_error(self):
        _, figures = self.run_main(rows(common=0.62), vin_cm=0.8)
        self.assertAlmostEqual(figures["sum_cm_error_mv"], 20.0, places=1)

    def test_one_chopper_state_fails(self):
        status, _ = self.run_main(rows(toggle=False))
        self.assertEqual(status, 1)

    def test_missing_column_fails(self):
        write_table(self.path, fd_headroom.COLUMNS[:-1], ([*row[:-1]] for row in rows()))
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(fd_headroom.main([self.path, "--vdd", str(VDD), "--vin-cm", "0.8", "--vgnd", "0.5"]), 1)


if __name__ == "__main__":
    unittest.main()

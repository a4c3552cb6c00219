import math
import os
import tempfile
import unittest


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def clock(time, period=1e-6, vdd=1.8, edge=5e-9):
    """A clock that rises at each whole period and falls half a period later."""
    phase = time % period
    if phase < edge:
        return vdd * phase / edge
    if phase < period / 2:
        return vdd
    if phase < period / 2 + edge:
        return vdd * (1 - (phase - period / 2) / edge)
    return 0.0


def bit_times(count, period=1e-6, step=10e-9):
    return [index * step for index in range(int(count * period / step) + 1)]


def exponential(time, start, initial, final, tau):
    if time < start:
        return initial
    return final + (initial - final) * math.exp(-(time - start) / tau)


class ScratchFile(unittest.TestCase):
    """A test case with one file path in a folder of its own, removed afterwards."""

    name = "table.txt"

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, self.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

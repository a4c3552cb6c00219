import math
import os
import tempfile
import unittest

from meas.table import MeasureError
from model import stream

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class NoiseFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "run.noise")

    def tearDown(self):
        self.folder.cleanup()

    def test_first_samples(self):
        with open(self.path, "w") as handle:
            handle.write("1.0e-06\n-2.0e-06\n3.0e-06\n")
        self.assertEqual(stream.read_noise(self.path, 2), [1e-6, -2e-6])

    def test_short_or_unreadable_file_fails(self):
        with open(self.path, "w") as handle:
            handle.write("1.0e-06\n")
        with self.assertRaises(MeasureError):
            stream.read_noise(self.path, 2)
        with open(self.path, "w") as handle:
            handle.write("1.0e-06\nnoise\n")
        with self.assertRaises(MeasureError):
            stream.read_noise(self.path, 2)
        with self.assertRaises(MeasureError):
            stream.read_noise(self.path + ".missing", 1)


class ModelNoise(unittest.TestCase):
    """The model in Icarus writes the noise that it adds to each sample after the release."""

    COUNT = 4096

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.image = stream.compiled(ROOT, self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def noise(self, name, seed):
        params = {"sigma_ktc": 30e-6, "sigma_band": 40e-6, "sigma_fold": 0.0, "seed": seed}
        stream.bits(self.image, self.folder.name, name, self.COUNT, params, noise=True, vin_dc=0.9)
        return stream.read_noise(os.path.join(self.folder.name, f"{name}.noise"), self.COUNT - 1)

    def test_one_sample_a_bit_of_the_set_rms(self):
        values = self.noise("one", 1)
        with open(os.path.join(self.folder.name, "one.noise")) as handle:
            self.assertGreaterEqual(len(handle.read().split()), self.COUNT - 1)
        rms = math.sqrt(sum(value * value for value in values) / len(values))
        self.assertAlmostEqual(rms / 50e-6, 1.0, delta=0.05)

    def test_seeds_give_other_sequences_and_a_seed_repeats(self):
        first, again, other = self.noise("first", 1), self.noise("again", 1), self.noise("other", 2)
        self.assertEqual(first, again)
        self.assertNotEqual(first, other)

    def test_no_file_without_the_plusarg(self):
        stream.bits(self.image, self.folder.name, "quiet", 64, {"sigma_ktc": 30e-6}, vin_dc=0.9)
        self.assertFalse(os.path.exists(os.path.join(self.folder.name, "quiet.noise")))


if __name__ == "__main__":
    unittest.main()

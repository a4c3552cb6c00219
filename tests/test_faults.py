import pathlib
import subprocess
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


class PlantedFaults(unittest.TestCase):
    # a patch that only applies with fuzz lands on whatever line happens to match, so each
    # planted fault must apply exactly to the tree that it is run on
    def test_every_patch_applies_exactly(self):
        self.assertTrue(FAULTS, "no planted faults found")
        for patch in FAULTS:
            with self.subTest(patch=patch.name):
                result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                                        capture_output=True, text=True)
                self.assertEqual(result.returncode, 0, result.stderr)

    def test_every_patch_says_it_is_deliberate(self):
        for patch in FAULTS:
            with self.subTest(patch=patch.name):
                self.assertTrue(patch.read_text().startswith("Deliberate test bug"))


if __name__ == "__main__":
    unittest.main()

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dnl.py"
GARBLED = ROOT / "tests" / "cases" / "dnl_garbled.txt"


def ramp(widths, vernier=0.1, lead=20.0, tail=20.0):
    """Samples of a TDC whose inner codes 1 to 31 have the given widths in ps."""
    taps = np.concatenate([[0.0], np.cumsum(widths)])
    delays = np.arange(-lead, taps[-1] + tail, vernier)
    codes = np.searchsorted(taps, delays, side="right")
    return delays, codes


def plain_environment():
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


def write(folder, delays, codes, name="tdc_samples.txt"):
    path = Path(folder) / name
    lines = ["# delay_ps ones"] + [f"{d:.4f} {c}" for d, c in zip(delays, codes)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


class KnownRamp(unittest.TestCase):

    def test_even_step(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures = run(write(folder, *ramp([7.0] * 31)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["step_ps"], 7.0, delta=0.05)
        self.assertLess(figures["dnl_max_lsb"], 0.03)

    def test_coarse_vernier_keeps_the_step(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures = run(write(folder, *ramp([11.0] * 31, vernier=1.0)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["step_ps"], 11.0, delta=0.2)

    def test_signoff_dir_is_the_default(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, *ramp([5.0] * 31))
            result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True,
                                    text=True, env=dict(plain_environment(), SIGNOFF_DIR=folder))
        self.assertEqual(result.returncode, 0)
        self.assertIn("step_ps = 5.0", result.stdout)


class WorstCode(unittest.TestCase):
    # One wide and one narrow code. The mean of the 31 widths stays 7 ps, so the
    # DNL of each is its own width over 7 ps, less one.

    def widths(self, wide, narrow):
        widths = [7.0] * 31
        widths[9] = wide            # code 10
        widths[19] = narrow         # code 20
        rest = (7.0 * 31 - wide - narrow) / 29
        return [w if i in (9, 19) else rest for i, w in enumerate(widths)]

    def check(self, wide, narrow, worst_code, worst):
        with tempfile.TemporaryDirectory() as folder:
            code, figures = run(write(folder, *ramp(self.widths(wide, narrow), vernier=0.05)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["dnl_max_lsb"], worst, delta=0.02)
        self.assertEqual(figures["dnl_worst_code"], worst_code)

    def test_wide_code_is_worst(self):
        self.check(wide=7.0 * 1.6, narrow=7.0 * 0.7, worst_code=10, worst=0.6)

    def test_narrow_code_is_worst(self):
        self.check(wide=7.0 * 1.2, narrow=7.0 * 0.45, worst_code=20, worst=0.55)

    def test_missing_code_counts_as_minus_one(self):
        self.check(wide=7.0 * 1.3, narrow=0.0, worst_code=20, worst=1.0)


class BadInput(unittest.TestCase):

    def assert_fails(self, path):
        result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails(Path(folder) / "tdc_samples.txt")

    def test_garbled_line(self):
        self.assert_fails(GARBLED)

    def test_empty_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tdc_samples.txt"
            path.write_text("# delay_ps ones\n")
            self.assert_fails(path)

    def test_swapped_sign(self):
        delays, codes = ramp([7.0] * 31)
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails(write(folder, delays, 32 - codes))

    def test_sweep_short_of_the_last_tap(self):
        delays, codes = ramp([7.0] * 31)
        keep = delays < 150.0
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails(write(folder, delays[keep], codes[keep]))

    def test_uneven_vernier(self):
        delays, codes = ramp([7.0] * 31)
        delays = delays.copy()
        delays[100:] += 3.0
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails(write(folder, delays, codes))

    def test_code_out_of_range(self):
        delays, codes = ramp([7.0] * 31)
        codes = codes.copy()
        codes[-1] = 33
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails(write(folder, delays, codes))

    def test_no_argument_and_no_signoff_dir(self):
        result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True,
                                text=True, env=plain_environment())
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()

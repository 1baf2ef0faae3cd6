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
MISMATCH_CASES = sorted((ROOT / "tests" / "cases").glob("tdc_mismatch_*.txt"))


def ramp(widths, vernier=0.1, lead=20.0, tail=20.0):
    """Samples of a TDC whose inner codes 1 to 31 have the given widths in ps."""
    taps = np.concatenate([[0.0], np.cumsum(widths)])
    delays = np.arange(-lead, taps[-1] + tail, vernier)
    codes = np.searchsorted(taps, delays, side="right")
    return delays, codes


def edges(widths, first=100.0):
    """Code edges of a TDC whose inner codes 1 to 31 have the given widths in ps."""
    return first + np.concatenate([[0.0], np.cumsum(widths)])


def plain_environment():
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


def write(folder, delays, codes, name="tdc_samples.txt"):
    path = Path(folder) / name
    lines = ["# delay_ps ones"] + [f"{d:.4f} {c}" for d, c in zip(delays, codes)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_taps(folder, code_edges, clock=None, name="tdc_taps.txt"):
    """Data times are the code edges plus each flip-flop's clock time."""
    clock = np.full(len(code_edges), 80.0) if clock is None else np.asarray(clock)
    path = Path(folder) / name
    lines = ["# tap data_ps clock_ps"] + [f"{k} {e + c:.4f} {c:.4f}"
                                          for k, (e, c) in enumerate(zip(code_edges, clock))]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def run_script(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                          text=True, env=plain_environment() if env is None else env)


def run(path):
    """Code density of a sweep, with even taps beside it."""
    taps = write_taps(Path(path).parent, edges([7.0] * 31), name="even_taps.txt")
    result = run_script("--taps", taps, "--samples", path)
    return result.returncode, figures_of(result.stdout)


def run_taps(path):
    result = run_script("--taps", path)
    return result.returncode, figures_of(result.stdout)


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

    def test_sample_reads_the_sweep_in_signoff_dir(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, *ramp([5.0] * 31))
            write_taps(folder, edges([5.5] * 31))
            result = run_script(env=dict(plain_environment(), SIGNOFF_DIR=folder, SIGNOFF_SEED="3"))
        self.assertEqual(result.returncode, 0)
        figures = figures_of(result.stdout)
        self.assertAlmostEqual(figures["step_ps"], 5.0, delta=0.05)
        self.assertAlmostEqual(figures["tap_step_ps"], 5.5, delta=0.001)
        self.assertIn("dnl_max_lsb", figures)

    def test_plain_run_takes_the_step_from_the_taps(self):
        with tempfile.TemporaryDirectory() as folder:
            write_taps(folder, edges([5.5] * 31))
            result = run_script(env=dict(plain_environment(), SIGNOFF_DIR=folder, SIGNOFF_SEED=""))
        self.assertEqual(result.returncode, 0)
        figures = figures_of(result.stdout)
        self.assertAlmostEqual(figures["step_ps"], 5.5, delta=0.001)
        self.assertNotIn("dnl_max_lsb", figures)


class KnownTaps(unittest.TestCase):

    def test_even_taps(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures = run_taps(write_taps(folder, edges([7.0] * 31)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["step_ps"], 7.0, delta=0.001)
        self.assertLess(figures["tap_dnl_lsb"], 0.001)

    def test_twice_the_step(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures = run_taps(write_taps(folder, edges([14.0] * 31)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["step_ps"], 14.0, delta=0.001)

    def test_clock_branch_skew_is_taken_off(self):
        # Branch 3 (taps 24 to 31) clocks 2 ps late and its data is unchanged,
        # so its edges come 2 ps early and code 24 is 5 ps wide.
        data = edges([7.0] * 31) + 80.0
        clock = np.array([80.0] * 24 + [82.0] * 8)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tdc_taps.txt"
            path.write_text("\n".join(f"{k} {d} {c}" for k, (d, c) in enumerate(zip(data, clock))) + "\n")
            code, figures = run_taps(path)
        self.assertEqual(code, 0)
        step = (7.0 * 31 - 2.0) / 31
        self.assertAlmostEqual(figures["step_ps"], step, delta=0.001)
        self.assertAlmostEqual(figures["tap_dnl_lsb"], 1 - 5.0 / step, delta=0.001)
        self.assertEqual(figures["tap_worst_code"], 24)

    def check_worst(self, wide, narrow, worst_code, worst):
        widths = [7.0] * 31
        widths[4], widths[25] = wide, narrow        # codes 5 and 26
        with tempfile.TemporaryDirectory() as folder:
            code, figures = run_taps(write_taps(folder, edges(widths)))
        step = sum(widths) / 31
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["tap_dnl_lsb"], worst(step), delta=0.001)
        self.assertEqual(figures["tap_worst_code"], worst_code)

    def test_wide_tap_is_worst(self):
        self.check_worst(12.0, 4.0, 5, lambda step: 12.0 / step - 1)

    def test_narrow_tap_is_worst(self):
        self.check_worst(9.0, 1.0, 26, lambda step: 1 - 1.0 / step)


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
        with tempfile.TemporaryDirectory() as folder:
            result = run_script("--taps", write_taps(folder, edges([7.0] * 31)), "--samples", path)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertIn("dnl.py: ", result.stderr)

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
        result = run_script()
        self.assertEqual(result.returncode, 2)
        self.assertEqual(result.stdout, "")

    def test_sample_without_a_sweep(self):
        with tempfile.TemporaryDirectory() as folder:
            write_taps(folder, edges([7.0] * 31))
            result = run_script(env=dict(plain_environment(), SIGNOFF_DIR=folder, SIGNOFF_SEED="1"))
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_run_without_taps(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, *ramp([7.0] * 31))
            result = run_script(env=dict(plain_environment(), SIGNOFF_DIR=folder, SIGNOFF_SEED="1"))
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertEqual(result.stdout, "")


class BadTaps(unittest.TestCase):

    def assert_fails(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tdc_taps.txt"
            path.write_text(text)
            result = run_script("--taps", path)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertIn("dnl.py: ", result.stderr)

    def lines(self, code_edges=None):
        code_edges = edges([7.0] * 31) if code_edges is None else code_edges
        return [f"{k} {e + 80.0} 80.0" for k, e in enumerate(code_edges)]

    def test_reversed_taps(self):
        self.assert_fails("\n".join(self.lines(edges([7.0] * 31)[::-1])) + "\n")

    def test_missing_tap(self):
        self.assert_fails("\n".join(self.lines()[:-1]) + "\n")

    def test_taps_out_of_order(self):
        lines = self.lines()
        lines[3], lines[4] = lines[4], lines[3]
        self.assert_fails("\n".join(lines) + "\n")

    def test_garbled_time(self):
        lines = self.lines()
        lines[7] = "7 1.2e-10.3 80.0"
        self.assert_fails("\n".join(lines) + "\n")

    def test_missing_clock(self):
        lines = self.lines()
        lines[12] = lines[12].rsplit(" ", 1)[0]
        self.assert_fails("\n".join(lines) + "\n")

    def test_unmeasured_time(self):
        lines = self.lines()
        lines[20] = "20 nan 80.0"
        self.assert_fails("\n".join(lines) + "\n")


class MismatchCases(unittest.TestCase):
    # Sweeps of the tdc bench's mismatch samples, kept as inputs for other tests.

    def test_eight_samples(self):
        self.assertEqual([path.name for path in MISMATCH_CASES],
                         [f"tdc_mismatch_{sample}.txt" for sample in range(1, 9)])

    def test_each_names_its_run_and_reads(self):
        for path in MISMATCH_CASES:
            with self.subTest(case=path.name):
                title = path.read_text().splitlines()[0]
                sample = path.stem.rsplit("_", 1)[1]
                self.assertRegex(title, rf"^# tdc bench on the schematic, corner tt, mismatch sample {sample}, "
                                        r"commit [0-9a-f]{40},")
                with tempfile.TemporaryDirectory() as folder:
                    result = run_script("--taps", write_taps(folder, edges([7.0] * 31)), "--samples", path)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertGreater(figures_of(result.stdout)["dnl_max_lsb"], 0.5)


if __name__ == "__main__":
    unittest.main()

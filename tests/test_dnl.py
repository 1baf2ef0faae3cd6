import math
import os
import re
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


def search(decide, points, coarse=4):
    """Readings that the tdc deck's search takes of a TDC whose decisions decide(point) gives.

    The coarse pass reads every coarse point until one reads all ones. Each
    later pass halves the spacing and reads the middle of every interval whose
    ends read different words.
    """
    readings = {}
    for point in range(0, points, coarse):
        readings[point] = decide(point)
        if sum(readings[point]) == 32:
            break
    spacing = coarse
    while spacing > 1:
        offset = spacing // 2
        for left in [point for point in sorted(readings) if point % spacing == 0]:
            right = left + spacing
            if right in readings and readings[left] != readings[right]:
                readings[left + offset] = decide(left + offset)
        spacing = offset
    return readings


def threshold_decider(code_edges, vernier, first_delay):
    """Decisions of flip-flops that read one from their code edge on, in tap order."""
    def decide(point):
        delay = first_delay + point * vernier
        return [int(delay >= edge) for edge in code_edges]
    return decide


def write_decisions(folder, readings, vernier, first_delay, name="tdc_decisions.txt"):
    """Writes the readings pass by pass, in the order the deck takes them."""
    path = Path(folder) / name
    lines = ["# point delay_ps ones q0 to q31"]
    lines += [f"{point} {first_delay + point * vernier:.4f} {sum(bits)} " + " ".join(map(str, bits))
              for point, bits in readings.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_of(decide, points, vernier, first_delay):
    """The full sweep of the same decisions, every grid point read."""
    delays, codes = [], []
    for point in range(points):
        bits = decide(point)
        delays.append(first_delay + point * vernier)
        codes.append(sum(bits))
        if codes[-1] == 32:
            break
    return np.array(delays), np.array(codes)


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


def run_search(path):
    taps = write_taps(Path(path).parent, edges([7.0] * 31), name="even_taps.txt")
    result = run_script("--taps", taps, "--decisions", path)
    return result.returncode, figures_of(result.stdout), result.stderr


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

    def test_sample_reads_the_search_in_signoff_dir(self):
        decide = threshold_decider(edges([5.0] * 31), 0.1, 80.0)
        with tempfile.TemporaryDirectory() as folder:
            write_decisions(folder, search(decide, 2000), 0.1, 80.0)
            write_taps(folder, edges([5.5] * 31))
            result = run_script(env=dict(plain_environment(), SIGNOFF_DIR=folder, SIGNOFF_SEED="3"))
        self.assertEqual(result.returncode, 0)
        figures = figures_of(result.stdout)
        self.assertAlmostEqual(figures["step_ps"], 5.0, delta=0.05)
        self.assertAlmostEqual(figures["tap_step_ps"], 5.5, delta=0.001)
        self.assertIn("dnl_max_lsb", figures)
        self.assertEqual(figures["nonmonotonic_flops"], 0)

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


class KnownSearch(unittest.TestCase):
    # Synthetic TDCs read as the deck's search reads them, against the full
    # sweep of the same decisions.

    def check_same_as_sweep(self, decide, vernier=1.25, first_delay=90.0, points=400):
        readings = search(decide, points)
        sweep = sweep_of(decide, points, vernier, first_delay)
        with tempfile.TemporaryDirectory() as folder:
            code, figures, errors = run_search(write_decisions(folder, readings, vernier, first_delay))
            _, swept = run(write(folder, *sweep))
        self.assertEqual(code, 0, errors)
        for name in ("step_ps", "dnl_max_lsb", "dnl_worst_code"):
            self.assertAlmostEqual(figures[name], swept[name], delta=0.001, msg=name)
        self.assertLess(figures["readings"], 0.7 * len(sweep[0]))
        return figures, errors

    def test_even_step(self):
        decide = threshold_decider(edges([7.0] * 31), 0.1, 80.0)
        with tempfile.TemporaryDirectory() as folder:
            code, figures, _ = run_search(write_decisions(folder, search(decide, 3000), 0.1, 80.0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["step_ps"], 7.0, delta=0.05)
        self.assertLess(figures["dnl_max_lsb"], 0.03)

    def test_twice_the_step(self):
        decide = threshold_decider(edges([14.0] * 31), 0.1, 80.0)
        with tempfile.TemporaryDirectory() as folder:
            code, figures, _ = run_search(write_decisions(folder, search(decide, 6000), 0.1, 80.0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["step_ps"], 14.0, delta=0.05)

    def test_uneven_thresholds_as_the_sweep(self):
        widths = np.random.default_rng(7).uniform(2.0, 12.0, 31)
        self.check_same_as_sweep(threshold_decider(edges(widths), 1.25, 90.0))

    def check_worst(self, wide, narrow, worst_code, worst):
        widths = [7.0] * 31
        widths[9], widths[19] = wide, narrow        # codes 10 and 20
        rest = (7.0 * 31 - wide - narrow) / 29
        widths = [w if i in (9, 19) else rest for i, w in enumerate(widths)]
        decide = threshold_decider(edges(widths), 0.05, 80.0)
        with tempfile.TemporaryDirectory() as folder:
            code, figures, _ = run_search(write_decisions(folder, search(decide, 8000), 0.05, 80.0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["dnl_max_lsb"], worst, delta=0.02)
        self.assertEqual(figures["dnl_worst_code"], worst_code)

    def test_wide_code_is_worst(self):
        self.check_worst(wide=7.0 * 1.6, narrow=7.0 * 0.7, worst_code=10, worst=0.6)

    def test_narrow_code_is_worst(self):
        self.check_worst(wide=7.0 * 1.2, narrow=7.0 * 0.45, worst_code=20, worst=0.55)

    def test_flip_flops_out_of_order_count_as_sorted(self):
        widths = np.random.default_rng(11).uniform(4.0, 10.0, 31)
        code_edges = edges(widths)
        swapped = code_edges.copy()
        swapped[[12, 13]] = swapped[[13, 12]]
        in_order, _ = self.check_same_as_sweep(threshold_decider(code_edges, 1.25, 90.0))
        out_of_order, _ = self.check_same_as_sweep(threshold_decider(swapped, 1.25, 90.0))
        self.assertEqual(out_of_order, in_order)

    def test_flip_flop_deciding_early_makes_a_missing_code(self):
        # Flip-flop 20 decides 0.01 ps before flip-flop 19, inside one grid
        # interval, so code 20 gets no sample. The other codes share its width.
        widths = [7.0 * 31 / 30] * 31
        widths[19] = 0.0
        code_edges = edges(widths)
        shared = 80.0 + 0.05 * math.ceil((code_edges[19] - 80.0) / 0.05) - 0.03
        code_edges[19], code_edges[20] = shared + 0.01, shared
        figures, _ = self.check_same_as_sweep(threshold_decider(code_edges, 0.05, 80.0), 0.05, 80.0, 8000)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 1.0, delta=0.001)
        self.assertEqual(figures["dnl_worst_code"], 20)
        self.assertAlmostEqual(figures["step_ps"], 7.0, delta=0.05)

    def test_flip_flop_that_reverses_is_reported_and_counted(self):
        # Flip-flop 9 reads one for two points inside code 6, drops back and
        # reads one again at its own edge.
        even = threshold_decider(edges([7.0] * 31), 1.25, 90.0)

        def decide(point):
            bits = even(point)
            if point in (31, 32):
                bits[9] = 1
            return bits

        readings = search(decide, 400)
        self.assertIn(31, readings)
        figures, errors = self.check_same_as_sweep(decide)
        self.assertEqual(figures["nonmonotonic_flops"], 1)
        self.assertIn("flip-flop 9 is not monotonic", errors)

    def test_mismatch_cases_read_by_search(self):
        # The stored sweeps, with the flip-flops taken in order, give the same
        # figures when only the search's points are read.
        for path in MISMATCH_CASES:
            with self.subTest(case=path.name), tempfile.TemporaryDirectory() as folder:
                lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
                delays = [float(delay) for delay, _ in lines]
                codes = [int(count) for _, count in lines]
                vernier = (delays[-1] - delays[0]) / (len(delays) - 1)

                def decide(point):
                    count = codes[min(point, len(codes) - 1)]
                    return [1] * count + [0] * (32 - count)

                readings = search(decide, len(codes) + 4)
                code, figures, errors = run_search(write_decisions(folder, readings, vernier, delays[0]))
                swept = figures_of(run_script("--taps", Path(folder) / "even_taps.txt", "--samples", path).stdout)
                self.assertEqual(code, 0, errors)
                for name in ("step_ps", "dnl_max_lsb", "dnl_worst_code"):
                    self.assertAlmostEqual(figures[name], swept[name], delta=0.001, msg=name)
                self.assertLess(len(readings), 0.6 * len(codes))


class SearchCases(unittest.TestCase):
    # benches/tdc_cases.py on a run folder that holds a search's readings

    CASES = ROOT / "benches" / "tdc_cases.py"
    COMMIT = "0123456789abcdef0123456789abcdef01234567"

    def run_cases(self, runs, cases):
        return subprocess.run([sys.executable, str(self.CASES), str(runs), "--commit", self.COMMIT,
                               "--cases", str(cases)], capture_output=True, text=True, env=plain_environment())

    def sample_folder(self, runs, sample):
        folder = Path(runs) / "spec" / "tdc" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        return folder

    def test_rebuilt_curve_is_the_full_sweep(self):
        # A change is placed at the first point that reads the new decision. A
        # rebuild that put it one point early or late would shift codes 0 and 32.
        widths = np.random.default_rng(5).uniform(3.0, 11.0, 31)
        decide = threshold_decider(edges(widths), 1.25, 90.0)
        with tempfile.TemporaryDirectory() as runs, tempfile.TemporaryDirectory() as cases:
            write_decisions(self.sample_folder(runs, 3), search(decide, 400), 1.25, 90.0)
            result = self.run_cases(runs, cases)
            text = (Path(cases) / "tdc_mismatch_3.txt").read_text()
        self.assertEqual(result.returncode, 0, result.stderr)
        title, header, *rows = text.splitlines()
        self.assertIn(f"corner tt, mismatch sample 3, commit {self.COMMIT}, rebuilt from", title)
        self.assertEqual(header, "# delay_ps ones")
        # The search ends at the coarse point that first reads all ones, up to
        # three points past the sweep.
        delays, codes = sweep_of(decide, 400, 1.25, 90.0)
        rebuilt = [int(row.split()[1]) for row in rows]
        self.assertEqual(rebuilt[:len(codes)], list(codes))
        self.assertEqual(rebuilt[len(codes) - 1:], [32] * (len(rebuilt) - len(codes) + 1))
        self.assertLess(len(rebuilt) - len(codes), 4)
        np.testing.assert_allclose([float(row.split()[0]) for row in rows[:len(codes)]], delays, atol=1e-3)

    def test_garbled_readings_fail(self):
        decide = threshold_decider(edges([7.0] * 31), 1.25, 90.0)
        with tempfile.TemporaryDirectory() as runs, tempfile.TemporaryDirectory() as cases:
            path = write_decisions(self.sample_folder(runs, 1), search(decide, 400), 1.25, 90.0)
            lines = path.read_text().splitlines()
            lines[30] = lines[30].replace(" 1 ", " l ", 1)
            path.write_text("\n".join(lines) + "\n")
            result = self.run_cases(runs, cases)
            written = list(Path(cases).iterdir())
        self.assertEqual(result.returncode, 1)
        self.assertIn("not a number", result.stderr)
        self.assertEqual(written, [])

    def test_sample_without_readings_fails(self):
        with tempfile.TemporaryDirectory() as runs, tempfile.TemporaryDirectory() as cases:
            self.sample_folder(runs, 2)
            result = self.run_cases(runs, cases)
        self.assertEqual(result.returncode, 1)
        self.assertIn("tdc_decisions.txt", result.stderr)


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

    def test_run_without_taps(self):
        with tempfile.TemporaryDirectory() as folder:
            write_decisions(folder, search(threshold_decider(edges([7.0] * 31), 1.25, 90.0), 400), 1.25, 90.0)
            result = run_script(env=dict(plain_environment(), SIGNOFF_DIR=folder, SIGNOFF_SEED="1"))
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertEqual(result.stdout, "")


class BadSearch(unittest.TestCase):

    def readings(self):
        return search(threshold_decider(edges([7.0] * 31), 1.25, 90.0), 400)

    def assert_fails(self, text, message):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tdc_decisions.txt"
            path.write_text(text)
            code, figures, errors = run_search(path)
        self.assertEqual(code, 1, errors)
        self.assertEqual(figures, {})
        self.assertIn(message, errors)

    def lines(self, readings=None):
        readings = self.readings() if readings is None else readings
        return [f"{point} {90.0 + point * 1.25:.4f} {sum(bits)} " + " ".join(map(str, bits))
                for point, bits in sorted(readings.items())]

    def text(self, lines):
        return "# point delay_ps ones q0 to q31\n" + "\n".join(lines) + "\n"

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, errors = run_search(Path(folder) / "tdc_decisions.txt")
        self.assertEqual(code, 1)
        self.assertIn("cannot read", errors)

    def test_empty_file(self):
        self.assert_fails("# point delay_ps ones q0 to q31\n", "at least 64")

    def test_garbled_decision(self):
        lines = self.lines()
        lines[10] = lines[10][:-1] + "x"
        self.assert_fails(self.text(lines), "not a number")

    def test_missing_decision(self):
        lines = self.lines()
        lines[10] = lines[10].rsplit(" ", 1)[0]
        self.assert_fails(self.text(lines), "expected point")

    def test_decision_that_is_not_a_bit(self):
        lines = self.lines()
        fields = lines[10].split()
        fields[2], fields[-1] = str(int(fields[2]) + 1), "2"
        lines[10] = " ".join(fields)
        self.assert_fails(self.text(lines), "neither 0 nor 1")

    def test_count_that_disagrees(self):
        lines = self.lines()
        fields = lines[10].split()
        fields[2] = str(int(fields[2]) + 1)
        lines[10] = " ".join(fields)
        self.assert_fails(self.text(lines), "where the decisions hold")

    def test_unsettled_count(self):
        lines = self.lines()
        fields = lines[10].split()
        fields[2] += ".5"
        lines[10] = " ".join(fields)
        self.assert_fails(self.text(lines), "where the decisions hold")

    def test_point_read_twice(self):
        lines = self.lines()
        self.assert_fails(self.text(lines + lines[5:6]), "read twice")

    def test_unresolved_change(self):
        readings = self.readings()
        changed = next(point for point in sorted(readings) if point % 4 == 1)
        del readings[changed]
        self.assert_fails(self.text(self.lines(readings)), "not adjacent")

    def test_delay_off_the_grid(self):
        lines = self.lines()
        fields = lines[20].split()
        fields[1] = f"{float(fields[1]) + 0.5:.4f}"
        lines[20] = " ".join(fields)
        self.assert_fails(self.text(lines), "uniform grid")

    def test_swapped_sign(self):
        readings = {point: [1 - bit for bit in bits] for point, bits in self.readings().items()}
        self.assert_fails(self.text(self.lines(readings)), "from code 32 to 0")

    def test_search_short_of_the_last_tap(self):
        readings = {point: bits for point, bits in self.readings().items() if point < 150}
        self.assert_fails(self.text(self.lines(readings)), "not from 0 to 32")

    def test_sample_without_readings(self):
        with tempfile.TemporaryDirectory() as folder:
            write_taps(folder, edges([7.0] * 31))
            write(folder, *ramp([7.0] * 31))
            result = run_script(env=dict(plain_environment(), SIGNOFF_DIR=folder, SIGNOFF_SEED="2"))
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertIn("tdc_decisions.txt", result.stderr)

    def test_sweep_and_search_together(self):
        with tempfile.TemporaryDirectory() as folder:
            taps = write_taps(folder, edges([7.0] * 31))
            samples = write(folder, *ramp([7.0] * 31))
            result = run_script("--taps", taps, "--samples", samples, "--decisions", samples)
        self.assertEqual(result.returncode, 2)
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


def sampler_branches(text):
    """Clock branch of flip-flops 0 to 31 from the numbered XFF lines of tdc_sampler."""
    branches = {}
    for line in text.splitlines():
        if re.match(r"XFF\d", line, re.IGNORECASE):
            match = re.match(r"XFF(\d+) CK(\d+) S(\d+) ", line, re.IGNORECASE)
            if not match or match.group(1) != match.group(3):
                raise ValueError(f"unparsed flip-flop line: {line}")
            branches[int(match.group(1))] = int(match.group(2))
    if sorted(branches) != list(range(32)):
        raise ValueError(f"flip-flops found: {sorted(branches)}")
    return [branches[tap] for tap in range(32)]


def bench_branches(text):
    """The branch vector composed in the tdc bench's control block."""
    found = re.findall(r"^compose branch values((?: +\d+)+) *$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} branch lines")
    branches = [int(value) for value in found[0].split()]
    if len(branches) != 32:
        raise ValueError(f"{len(branches)} branches")
    return branches


class ClockBranches(unittest.TestCase):
    # The bench reads each tap's clock from the branch that drives its flip-flop.

    SAMPLER = ROOT / "circuits" / "tdc_sampler.sp"
    BENCH = ROOT / "benches" / "tdc.sp"

    def test_bench_matches_sampler(self):
        self.assertEqual(bench_branches(self.BENCH.read_text()), sampler_branches(self.SAMPLER.read_text()))

    def test_known_grouping(self):
        self.assertEqual(sampler_branches(self.SAMPLER.read_text()),
                         [0] * 4 + [1] * 8 + [2] * 8 + [3] * 8 + [4] * 4)

    def test_swapped_branch_differs(self):
        text = self.SAMPLER.read_text().replace("XFF12 CK2 ", "XFF12 CK1 ")
        self.assertNotEqual(bench_branches(self.BENCH.read_text()), sampler_branches(text))

    def test_bad_input_fails(self):
        sampler = self.SAMPLER.read_text()
        bench = self.BENCH.read_text()
        for broken in (sampler.replace("XFF7 ", "* XFF7 "), sampler.replace("XFF5 CK1 S5", "XFF5 CK1 S6"),
                       sampler.replace("XFF3 CK0", "XFF3 CLK0")):
            with self.assertRaises(ValueError):
                sampler_branches(broken)
        line = re.search(r"^compose branch values.*$", bench, re.MULTILINE).group(0)
        for broken in (bench.replace(line, ""), bench.replace(line, line + " 4"), bench + line + "\n"):
            with self.assertRaises(ValueError):
                bench_branches(broken)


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

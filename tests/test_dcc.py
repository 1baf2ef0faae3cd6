import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dcc.py"
sys.path.insert(0, str(ROOT / "benches"))

import dcc  # noqa: E402

VDD = 1.8
PERIOD = 250e-12
EDGE = 30e-12


def clock(time, duty, delay=0.0):
    """Trapezoid clock of 250 ps whose crossings of VDD/2 give the duty (a fraction) exactly."""
    phase = np.mod(time - delay, PERIOD)
    high = duty * PERIOD
    rise = np.clip((phase + EDGE / 2) / EDGE, 0, 1)
    fall = np.clip((phase - high + EDGE / 2) / EDGE, 0, 1)
    wrapped = np.clip((phase - PERIOD + EDGE / 2) / EDGE, 0, 1)
    return VDD * (rise - fall + wrapped)


def write_run(path, stretches, input_duty=0.535):
    """A wrdata table of the bench: stretches is [(stop in ns, code, output duty)], from t = 0."""
    time = np.arange(0, stretches[-1][0] * 1e-9, 1e-12)
    code = np.zeros_like(time, dtype=int)
    output = np.zeros_like(time)
    start = 0.0
    for stop, value, duty in stretches:
        inside = (time >= start * 1e-9) & (time < stop * 1e-9)
        code[inside] = value
        output[inside] = clock(time[inside], duty, 40e-12)[:]
        start = stop
    columns = {"clk": output, "bout": clock(time, input_duty), "vdd": np.full_like(time, VDD),
               "outp": np.full_like(time, 0.9), "outn": np.full_like(time, 0.9)}
    for k in range(5):
        columns[f"dcc{k}"] = VDD * ((code >> k) & 1)
    table = np.column_stack([array for name in dcc.COLUMNS for array in (time, columns[name])])
    np.savetxt(path, table, fmt="%.6e")


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        values.setdefault(name, []).append(float(value))
    return done.returncode, values


class DutyMeasure(unittest.TestCase):

    def test_known_duty(self):
        time = np.arange(0, 20e-9, 1e-12)
        for target in (0.47, 0.50, 0.535):
            self.assertAlmostEqual(dcc.duty(time, clock(time, target), VDD / 2, 1e-9, 19e-9), 100 * target, delta=0.02)

    def test_complement(self):
        time = np.arange(0, 20e-9, 1e-12)
        self.assertAlmostEqual(dcc.duty(time, VDD - clock(time, 0.46), VDD / 2, 1e-9, 19e-9), 54.0, delta=0.02)

    def test_wrong_period_fails(self):
        time = np.arange(0, 20e-9, 1e-12)
        with self.assertRaises(dcc.DutyError):
            dcc.duty(time, clock(time, 0.5)[::1][np.arange(len(time)) // 2], VDD / 2, 1e-9, 19e-9)

    def test_too_few_edges_fails(self):
        time = np.arange(0, 20e-9, 1e-12)
        with self.assertRaises(dcc.DutyError):
            dcc.duty(time, clock(time, 0.5), VDD / 2, 1e-9, 4e-9)


class BenchScript(unittest.TestCase):

    def test_trimmed_run(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(Path(folder) / "dcc.txt",
                      [(4, 0, 0.5), (60, 16, 0.538), (100, 8, 0.497), (140, 12, 0.5185), (180, 10, 0.508), (220, 11, 0.4995),
                       (260, 10, 0.5055)])
            code, values = run(folder)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(values["duty_start_pct"][0], 53.8, delta=0.02)
            self.assertAlmostEqual(values["duty_in_pct"][0], 53.5, delta=0.02)
            self.assertAlmostEqual(values["detector_error_pct"][0], 0.0, delta=0.02)
            self.assertEqual(len(values["duty_pct"]), 2)
            self.assertAlmostEqual(values["duty_pct"][0], 49.95, delta=0.02)
            self.assertAlmostEqual(values["duty_pct"][1], 50.55, delta=0.02)
            self.assertEqual(values["code"], [11, 10])

    def test_no_trim_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(Path(folder) / "dcc.txt", [(200, 16, 0.53)])
            code, values = run(folder)
            self.assertNotEqual(code, 0)
            self.assertNotIn("duty_pct", values)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, values = run(folder)
            self.assertNotEqual(code, 0)
            self.assertEqual(values, {})

    def test_garbled_file_fails(self):
        # A whole run with one row cut short and one number spoilt
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "dcc.txt"
            write_run(path, [(4, 0, 0.5), (60, 16, 0.538), (100, 8, 0.497), (140, 12, 0.5185), (180, 10, 0.508)])
            rows = path.read_text().splitlines()
            rows[5000] = " ".join(rows[5000].split()[:9])
            rows[9000] = rows[9000].replace(rows[9000].split()[3], "nan(ind)", 1)
            path.write_text("\n".join(rows) + "\n")
            code, values = run(folder)
            self.assertNotEqual(code, 0)
            self.assertEqual(values, {})


if __name__ == "__main__":
    unittest.main()

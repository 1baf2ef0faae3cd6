import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import hop  # noqa: E402

SCRIPT = ROOT / "benches" / "hop.py"
SUPPLY = 1.8
STEP = 5e-12
PERIOD = 8e-9
F_LOW, F_HIGH = 3.88e9, 3.895e9
HEADER = ("time l.xosc.xl.l1#branch v(div) v(band5) v(clkout) " +
          " ".join(f"v(xosc.xdco.xcoarse.{line})" for line in hop.LINES))
MOVING = ["g0", "g1", "g2", "gs3"]      # the lines that a 31 to 32 hop switches


def ramp(time, moment, rising, width=60e-12):
    share = np.clip((time - moment) / width + 0.5, 0.0, 1.0)
    return SUPPLY * (share if rising else 1.0 - share)


def clock_from(phase, time):
    """DIV rises once every 32 tank periods, 2.1 ns into the first."""
    count = np.floor((phase - phase[np.searchsorted(time, 2.1e-9)]) / 32)
    return time[1:][np.diff(count) > 0]


def waveforms(jumps=(0.0, 0.0), creep=(0.0, 1e-9), delays=None, latency=1, stop=60e-9, missed=0, dropped=(0, 0),
              moving_down=None):
    """A hop bench run whose answers are known. DIV rises every 32 tank periods, BAND5 steps 0.3 ns
    after the DIV edges that follow 10 and 26 ns, and the bank switches at the next edge (latency 1)
    plus the given delays of the moving gate lines. At each switch the tank phase jumps by the given
    cycles and the frequency creeps by creep[0] Hz with time constant creep[1]. The DIV period after
    the hop down may miss tank periods. CLK_OUT follows the tank by 80 ps and loses dropped[k]
    pulses 1 ns after hop k reaches the bank."""
    if delays is None:
        delays = ([0.6e-9] * len(MOVING), [0.6e-9] * len(MOVING))
    moving_down = MOVING if moving_down is None else moving_down
    time = np.arange(0.0, stop, STEP)

    def phase_with(moments):
        frequency = np.full_like(time, F_LOW)
        steps = np.zeros_like(time)
        for k, moment in enumerate(moments):
            after = time >= moment
            settled = F_HIGH if k == 0 else F_LOW
            frequency[after] = settled - creep[0] * np.exp(-(time[after] - moment) / creep[1])
            steps[after] += jumps[k]
        return np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * STEP)]) + steps

    moments, changes = [], []
    for target in (10e-9, 26e-9):
        clock = clock_from(phase_with(moments), time)
        edge = clock[clock > target][0] if latency else clock[clock > target][1]
        changes.append(edge + 0.3e-9)
        moments.append(clock[clock > edge][0] if latency else edge + 0.3e-9)
    phase = phase_with(moments)
    clock = clock_from(phase, time)
    if missed:
        late = clock > moments[1] + 1e-9
        clock = np.concatenate([clock[~late], clock[late] + missed / F_HIGH])
    coil = 1e-3 * np.sin(2 * np.pi * phase + 0.3)
    output_phase = np.interp(time - 80e-12, time, phase) + 0.3 / (2 * np.pi)
    clkout = SUPPLY / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * output_phase)))
    for moment, count in zip(moments, dropped):
        clkout[(time > moment + 1e-9) & (time < moment + 1e-9 + count / F_HIGH)] = 0.0

    div = np.zeros_like(time)
    for edge in clock:
        div = np.maximum(div, ramp(time, edge, True) * (time < edge + 2e-9))
    band5 = ramp(time, changes[0], True) * (time < changes[1] - 0.1e-9) + \
        ramp(time, changes[1], False) * (time >= changes[1] - 0.1e-9)
    gates = []
    for line in hop.LINES:
        opened = line in ("gs0", "gs1", "gs2")   # segments below 3 stay open, their gate lines low
        level = np.full_like(time, 0.0 if opened else SUPPLY)
        if line in MOVING:
            k = MOVING.index(line)
            up = moments[0] + delays[0][k]
            down = moments[1] + delays[1][min(k, len(delays[1]) - 1)]
            opening = line == "gs3"             # BAND5 rises at the hop up, so segment 3's gate line falls
            level = ramp(time, up, not opening) * (time < (up + down) / 2)
            if line in moving_down:
                level = level + ramp(time, down, opening) * (time >= (up + down) / 2)
            else:
                level = level + (0.0 if opening else SUPPLY) * (time >= (up + down) / 2)
        gates.append(level)
    return time, [coil, div, band5, clkout] + gates


def write(folder, time, columns, name="hop.txt", header=HEADER):
    path = Path(folder) / name
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(time, *columns)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


class HopFigures(unittest.TestCase):
    def run_case(self, **settings):
        with tempfile.TemporaryDirectory() as folder:
            return hop.figures(write(folder, *waveforms(**settings)), SUPPLY)

    def test_quiet_hops_have_no_jump(self):
        result = self.run_case()
        self.assertAlmostEqual(result["jump_up_ps"], 0.0, delta=0.05)
        self.assertAlmostEqual(result["jump_down_ps"], 0.0, delta=0.05)
        self.assertEqual(result["latency_edges"], 1)

    def test_known_jumps_with_their_signs(self):
        # Extra cycles make the later edges early, which is a negative lateness.
        result = self.run_case(jumps=(-0.02, 0.01))
        self.assertAlmostEqual(result["jump_up_ps"], 0.02 / F_HIGH * 1e12, delta=0.05)
        self.assertAlmostEqual(result["jump_down_ps"], -0.01 / F_LOW * 1e12, delta=0.05)
        self.assertAlmostEqual(result["jump_ps"], 0.02 / F_HIGH * 1e12, delta=0.05)

    def test_larger_jump_is_kept_in_both_orders(self):
        first = self.run_case(jumps=(0.004, -0.012))
        second = self.run_case(jumps=(0.012, -0.004))
        self.assertAlmostEqual(first["jump_ps"], 0.012 / F_LOW * 1e12, delta=0.05)
        self.assertAlmostEqual(second["jump_ps"], 0.012 / F_HIGH * 1e12, delta=0.05)

    def test_creep_sets_settling(self):
        # A 20 MHz creep falls to one fine step after ln(20e6/150e3) time constants.
        expected = np.log(20e6 / hop.SETTLE_TOLERANCE)
        fast = self.run_case(creep=(20e6, 0.5e-9))
        slow = self.run_case(creep=(20e6, 1.0e-9))
        self.assertAlmostEqual(fast["settle_ns"], expected * 0.5, delta=0.35)
        self.assertAlmostEqual(slow["settle_ns"], expected * 1.0, delta=0.35)
        self.assertAlmostEqual(slow["settle_up_ns"], slow["settle_down_ns"], delta=0.3)

    def test_creep_shifts_the_edges_late(self):
        # A frequency low by A for a time constant tau loses A*tau cycles.
        result = self.run_case(creep=(20e6, 1.0e-9))
        self.assertAlmostEqual(result["jump_up_ps"], 20e6 * 1e-9 / F_HIGH * 1e12, delta=0.2)

    def test_skew_and_worst_hop_in_both_orders(self):
        up = [0.60e-9, 0.62e-9, 0.61e-9, 0.65e-9]
        down = [0.60e-9, 0.60e-9, 0.63e-9, 0.61e-9]
        first = self.run_case(delays=(up, down))
        second = self.run_case(delays=(down, up))
        self.assertAlmostEqual(first["skew_up_ps"], 50.0, delta=1.0)
        self.assertAlmostEqual(first["skew_down_ps"], 30.0, delta=1.0)
        self.assertAlmostEqual(first["skew_ps"], 50.0, delta=1.0)
        self.assertAlmostEqual(second["skew_ps"], 50.0, delta=1.0)
        self.assertAlmostEqual(first["bank_delay_up_ps"], 620.0, delta=1.0)

    def test_bank_without_retiming_shows_no_latency(self):
        result = self.run_case(latency=0)
        self.assertEqual(result["latency_edges"], 0)

    def test_divider_counts(self):
        self.assertEqual(self.run_case()["divide_error"], 0)
        self.assertEqual(self.run_case(missed=2)["divide_error"], 2)
        self.assertEqual(self.run_case(missed=-1)["divide_error"], 1)

    def test_output_pulses_in_both_orders(self):
        quiet = self.run_case()
        self.assertEqual(quiet["output_error"], 0)
        self.assertAlmostEqual(quiet["output_delay_ps"], 80.0, delta=3.0)
        self.assertEqual(self.run_case(dropped=(1, 2))["output_error"], 2)
        self.assertEqual(self.run_case(dropped=(2, 1))["output_error"], 2)
        self.assertEqual(self.run_case(dropped=(0, 1))["output_error"], 1)

    def test_divider_loss_is_not_an_output_loss(self):
        # The tank keeps its periods when only the divider drops pulses.
        result = self.run_case(missed=2)
        self.assertEqual(result["output_error"], 0)


class HopInputs(unittest.TestCase):
    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(hop.HopError):
                hop.figures(Path(folder) / "hop.txt", SUPPLY)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, *waveforms())
            lines = path.read_text().splitlines()
            lines[500] = lines[500].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaises(hop.HopError):
                hop.figures(path, SUPPLY)

    def test_missing_gate_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            time, columns = waveforms()
            header = HEADER.replace(" v(xosc.xdco.xcoarse.gs6)", "")
            with self.assertRaises(hop.HopError):
                hop.figures(write(folder, time, columns[:-1], header=header), SUPPLY)

    def test_missing_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            time, columns = waveforms()
            header = HEADER.replace(" v(clkout)", "")
            with self.assertRaises(hop.HopError):
                hop.figures(write(folder, time, columns[:3] + columns[4:], header=header), SUPPLY)
            columns[3] = np.zeros_like(time)
            with self.assertRaises(hop.HopError):
                hop.figures(write(folder, time, columns), SUPPLY)

    def test_lines_that_move_one_way_only_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(hop.HopError):
                hop.figures(write(folder, *waveforms(moving_down=["g0", "g1", "g2"])), SUPPLY)

    def test_run_without_hops_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            time, columns = waveforms()
            columns[2] = np.full_like(time, SUPPLY)
            with self.assertRaises(hop.HopError):
                hop.figures(write(folder, time, columns), SUPPLY)

    def test_wrong_supply_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(hop.HopError):
                hop.figures(write(folder, *waveforms()), 2.5)

    def test_short_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(hop.HopError):
                hop.figures(write(folder, *waveforms(stop=36e-9)), SUPPLY)

    def test_command_prints_figures_and_fails_on_garbage(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, *waveforms(jumps=(-0.02, 0.0)))
            done = subprocess.run([sys.executable, str(SCRIPT), "--table", str(path), "--supply", str(SUPPLY)],
                                  capture_output=True, text=True, env=environment)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("latency_edges = 1", done.stdout)
            printed = dict(line.split(" = ") for line in done.stdout.splitlines())
            self.assertAlmostEqual(float(printed["jump_up_ps"]), 0.02 / F_HIGH * 1e12, delta=0.05)
            path.write_text("time nothing\n1 2\n")
            done = subprocess.run([sys.executable, str(SCRIPT), "--table", str(path), "--supply", str(SUPPLY)],
                                  capture_output=True, text=True, env=environment)
            self.assertEqual(done.returncode, 1)
            done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
            self.assertEqual(done.returncode, 2)


if __name__ == "__main__":
    unittest.main()

import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_tools as tools  # noqa: E402


def clock(frequency, stop, step=1e-12, phase=0.0):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


class Edges(unittest.TestCase):

    def test_rising_and_falling_edges_of_a_sine(self):
        time, value = clock(1e9, 10.2e-9)
        rising = tools.crossings(time, value, 0.0, rising=True)
        falling = tools.crossings(time, value, 0.0, rising=False)
        np.testing.assert_allclose(rising[:3], [1e-9, 2e-9, 3e-9], atol=1e-15)
        np.testing.assert_allclose(falling[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-15)

    def test_frequency_of_a_4_ghz_clock(self):
        time, value = clock(4.0e9, 5e-9, step=1e-12, phase=0.3)
        edges = tools.crossings(time, value, 0.0)
        self.assertAlmostEqual(tools.mean_frequency(edges) / 4.0e9, 1.0, places=6)

    def test_frequency_needs_edges(self):
        with self.assertRaises(tools.BenchError):
            tools.mean_frequency([1e-9, 2e-9])

    def test_divider_counts(self):
        fast = np.arange(0, 400) * 0.25e-9 + 0.1e-9
        slow = np.array([0.0, 8e-9, 16e-9, 24e-9])
        np.testing.assert_array_equal(tools.edges_between(fast, slow), [32, 32, 32])

    def test_worst_count_in_both_orders(self):
        self.assertEqual(tools.worst_count([32, 31, 34, 32]), 34)
        self.assertEqual(tools.worst_count([32, 34, 31, 32]), 34)
        self.assertEqual(tools.worst_count([33, 32, 30]), 30)
        self.assertEqual(tools.worst_count([30, 32, 33]), 30)
        self.assertEqual(tools.worst_count([32, 32]), 32)

    def test_no_count_without_edges(self):
        with self.assertRaises(tools.BenchError):
            tools.edges_between([1e-9], [0.0])
        with self.assertRaises(tools.BenchError):
            tools.worst_count([])


class LoopFigures(unittest.TestCase):

    def test_half_code_error_is_odd_and_signed(self):
        np.testing.assert_array_equal(tools.half_code_error([16, 17, 0, 32]), [-1, 1, -33, 31])
        with self.assertRaises(tools.BenchError):
            tools.half_code_error([33])

    def test_lock_run(self):
        errors = [15, 9, 5, 3] + [1, -1] * 40
        self.assertEqual(tools.lock_run(errors), (4, True))
        self.assertEqual(tools.lock_run(errors[:60]), (4, False))
        late = [1] * 70 + [-3] + [1] * 10
        self.assertEqual(tools.lock_run(late), (71, False))
        self.assertEqual(tools.lock_run([1, -1] * 40), (0, True))

    def test_correction_sign_against_measured_lateness(self):
        ps = 1e-12
        up = [256, 256, 262, 263, 263, 262]
        down = [256, 256, 250, 249, 249, 250]
        self.assertEqual(tools.correction_sign(28 * ps, 256, up, -7 * ps), 1)
        self.assertEqual(tools.correction_sign(-28 * ps, 256, down, 7 * ps), 1)
        # inverted sampler output: FINE follows its own word down while DIV is late and grows later
        self.assertEqual(tools.correction_sign(28 * ps, 256, down, 7 * ps), -1)
        self.assertEqual(tools.correction_sign(-28 * ps, 256, up, -7 * ps), -1)
        # right first move, but DIV is not pulled, or pulled the wrong way
        self.assertEqual(tools.correction_sign(28 * ps, 256, up, 3 * ps), -1)
        self.assertEqual(tools.correction_sign(28 * ps, 256, up, -0.4 * ps), -1)
        # wrong first move, although DIV ends earlier than in the open loop
        self.assertEqual(tools.correction_sign(28 * ps, 256, [256, 255, 262, 263], -7 * ps), -1)
        self.assertEqual(tools.correction_sign(28 * ps, 256, [256] * 6, -7 * ps), 0)
        self.assertEqual(tools.correction_sign(0.0, 256, up, -7 * ps), 0)

    def test_div_to_ref_takes_the_nearest_reference_edge(self):
        ref = np.array([0.0, 8e-9, 16e-9, 24e-9])
        div = np.array([0.15e-9, 7.9e-9, 16.2e-9])
        np.testing.assert_allclose(tools.div_to_ref(div, ref), [0.15e-9, -0.1e-9, 0.2e-9], atol=1e-18)
        with self.assertRaises(tools.BenchError):
            tools.div_to_ref(div, [])

    def test_lock_code(self):
        codes = [128, 256, 384]
        slope_true = 150e3
        frequencies = [4.0e9 + (c - 270.5) * slope_true for c in codes]
        code, slope = tools.lock_code(codes, frequencies)
        self.assertAlmostEqual(code, 270.5, places=6)
        self.assertAlmostEqual(slope / slope_true, 1.0, places=9)

    def test_lock_code_rejects_a_falling_law(self):
        with self.assertRaises(tools.BenchError):
            tools.lock_code([128, 384], [4.02e9, 3.98e9])
        with self.assertRaises(tools.BenchError):
            tools.lock_code([256, 256], [4.0e9, 4.0e9])

    def test_gain_setting(self):
        self.assertEqual(tools.gain_setting(150e3, 7e-12), 64)
        self.assertEqual(tools.gain_setting(75e3, 7e-12), 128)
        self.assertEqual(tools.gain_setting(150e3, 3.5e-12), 32)
        self.assertEqual(tools.gain_setting(150e3, 11e-12), 101)


class Spur(unittest.TestCase):

    def signal(self, sideband):
        time = np.arange(0.0, 90e-9, 2e-12)
        carrier = 4.0e9
        offset = 125e6
        value = np.cos(2 * np.pi * carrier * time)
        value += sideband * np.cos(2 * np.pi * (carrier + offset) * time)
        return time, value

    def test_known_sideband(self):
        time, value = self.signal(0.01)
        self.assertAlmostEqual(tools.spur_dbc(time, value, 4.0e9, 125e6, 64e-9), -40.0, delta=0.5)
        time, value = self.signal(0.1)
        self.assertAlmostEqual(tools.spur_dbc(time, value, 4.0e9, 125e6, 64e-9), -20.0, delta=0.5)

    def test_clean_carrier(self):
        time, value = self.signal(0.0)
        self.assertLess(tools.spur_dbc(time, value, 4.0e9, 125e6, 64e-9), -80.0)

    def test_window_longer_than_run(self):
        time, value = self.signal(0.01)
        with self.assertRaises(tools.BenchError):
            tools.spur_dbc(time, value, 4.0e9, 125e6, 100e-9)


class Files(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def test_table(self):
        path = self.folder / "a.txt"
        path.write_text(" time v(div) v(ref)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n 2e-12 0.5 0.6\n")
        table = tools.read_table(path, ["div", "ref"])
        np.testing.assert_allclose(table["ref"], [0.2, 0.4, 0.6])
        np.testing.assert_allclose(table["time"], [0, 1e-12, 2e-12])

    def test_missing_and_garbled_tables(self):
        with self.assertRaises(tools.BenchError):
            tools.read_table(self.folder / "none.txt", ["div"])
        path = self.folder / "b.txt"
        path.write_text(" time v(div)\n 0 0.1\n 1e-12 x\n 2e-12 0.3\n")
        with self.assertRaises(tools.BenchError):
            tools.read_table(path, ["div"])
        path.write_text(" time v(div)\n 0 0.1\n 1e-12\n 2e-12 0.3\n")
        with self.assertRaises(tools.BenchError):
            tools.read_table(path, ["div"])
        with self.assertRaises(tools.BenchError):
            tools.read_table(path, ["div", "ref"])

    def test_values(self):
        log = "x\nfine_lock = 271.5\nstep = 7.1e-12\nstep = 7.2e-12\n"
        self.assertEqual(tools.read_values(log, ["fine_lock", "step"]), {"fine_lock": 271.5, "step": 7.2e-12})
        with self.assertRaises(tools.BenchError):
            tools.read_values(log, ["band"])
        with self.assertRaises(tools.BenchError):
            tools.read_values("band = nan1\n", ["band"])
        with self.assertRaises(tools.BenchError):
            tools.read_values("band = nan\n", ["band"])

    def test_deck_fields(self):
        template = self.folder / "t.sp"
        template.write_text("title\n.include $HEADER\nr1 a 0 1k $ comment\n.param x=$CODE\n")
        deck = tools.write_deck(template, self.folder / "d.sp", {"HEADER": "h.spice", "CODE": 7})
        self.assertIn(".param x=7", deck.read_text())
        self.assertIn("$ comment", deck.read_text())
        with self.assertRaises(tools.BenchError):
            tools.write_deck(template, self.folder / "e.sp", {"HEADER": "h.spice"})

    def test_kit_cells(self):
        library = self.folder / "cells.spice"
        library.write_text(".subckt cell_a A Y\nr1 A Y 1\n.ends\n.subckt cell_b A Y\nr1 A Y 2\n.ends\n")
        text = tools.kit_cells(["cell_a", "cell_b"], ".subckt cell_a A Y\n.ends\n", library)
        self.assertIn("cell_b", text)
        self.assertNotIn("cell_a", text)
        with self.assertRaises(tools.BenchError):
            tools.kit_cells(["cell_c"], "", library)

    def test_ngspice_failure_is_caught(self):
        good = self.folder / "good.sp"
        good.write_text("good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"value = 1\"\n.endc\n.end\n")
        log = tools.run_ngspice(good)
        self.assertEqual(tools.read_values(log, ["value"])["value"], 1.0)
        bad = self.folder / "bad.sp"
        bad.write_text("bad\nv1 a 0 1\nr1 a b 1k\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n")
        with self.assertRaises(tools.BenchError):
            tools.run_ngspice(bad)


def square(time, period, first_edge, high=1.8):
    return high * (((time - first_edge) % period) < period / 2) * (time >= first_edge)


def per_cycle(time, edges, values, before):
    """Piecewise constant trace that takes values[k] just after edges[k] and before ahead of them."""
    trace = np.full(len(time), float(before))
    for edge, value in zip(edges, values):
        trace[time >= edge + 50e-12] = value
    return trace


def steps(time, edges, values, before, delay=50e-12):
    """Piecewise constant trace that takes values[k] just after edges[k] and before ahead of them."""
    trace = np.full(len(time), float(before))
    for edge, value in zip(edges, values):
        trace[time >= edge + delay] = value
    return trace


def pulses(time, edges, width=4e-9, high=1.8, ramp=20e-12):
    """Pulses whose edges are straight ramps centred on the given times."""
    trace = np.zeros(len(time))
    for edge in edges:
        trace += np.clip((time - edge) / ramp + 0.5, 0, 1) - np.clip((time - edge - width) / ramp + 0.5, 0, 1)
    return high * trace


class RunFigures(unittest.TestCase):
    """Run figures on made-up tables whose DIV edges come every 8 ns from 1 ns. Words and codes are
    listed from the first tracked sample on."""

    F = tools.FIRST_TRACKED
    SETTLING = [26, 24, 22, 20, 18, 17] + [16, 17] * 45

    def settling_table(self, tracked, lock_at=None, lol_at=None, released=True):
        ones = [0] * self.F + tracked
        cycles = len(ones)
        time = np.arange(0.0, cycles * 8e-9 + 1e-9, 10e-12)
        edges = 1e-9 + 8e-9 * np.arange(cycles)
        fines = [256] * (self.F + 1) + [256 + (v - 16) for v in tracked[:-1]]
        first_update = edges[self.F + 1] if released else 1.0
        return {
            "time": time,
            "div": pulses(time, edges),
            "ref": np.zeros(len(time)),
            "ones": steps(time, edges, ones, 0),
            "fine": steps(time, edges, fines, 256),
            "released": 1.8 * (time >= first_update + 0.1e-9),
            "lock": 1.8 * (time >= edges_at(self.F + lock_at)) if lock_at is not None else np.zeros(len(time)),
            "lol": 1.8 * (time >= edges_at(self.F + lol_at)) if lol_at is not None else np.zeros(len(time)),
            "held": np.zeros(len(time)),
        }, edges

    def test_settling_from_a_known_sequence(self):
        table, edges = self.settling_table(self.SETTLING, lock_at=69)
        figures = tools.settling_figures(table, 1.8, 256, 16)
        self.assertEqual(figures["locked"], 1)
        self.assertEqual(figures["start_error"], 19)
        # the first tracked sample reads 26 ones; 17 ones five cycles later is the first good one
        self.assertAlmostEqual(figures["settling_us"], 5 * 8e-3, places=4)
        self.assertAlmostEqual(figures["lock_us"], 69 * 8e-3, places=4)
        self.assertEqual(figures["held_cycles"], 96 - 69)

    def test_lock_not_held_long_enough(self):
        table, _ = self.settling_table(self.SETTLING, lock_at=87)
        self.assertEqual(tools.settling_figures(table, 1.8, 256, 16)["locked"], 0)
        self.assertEqual(tools.settling_figures(table, 1.8, 256, 8)["locked"], 1)

    def test_no_lock_without_lock(self):
        table, _ = self.settling_table(self.SETTLING)
        figures = tools.settling_figures(table, 1.8, 256, 16)
        self.assertEqual((figures["locked"], figures["held_cycles"]), (0, 0))
        self.assertNotIn("lock_us", figures)

    def test_late_slip_is_not_lock(self):
        tracked = [26, 24, 22, 20, 18, 17] + [16, 17] * 40 + [15] + [16, 17] * 4
        table, _ = self.settling_table(tracked, lock_at=69)
        figures = tools.settling_figures(table, 1.8, 256, 16)
        self.assertEqual(figures["locked"], 0)
        # eight words follow the slip
        self.assertEqual(figures["locked_cycles"], 8)

    def test_loss_of_lock_is_not_lock(self):
        table, _ = self.settling_table(self.SETTLING, lock_at=69, lol_at=77)
        figures = tools.settling_figures(table, 1.8, 256, 16)
        self.assertEqual((figures["locked"], figures["lol"]), (0, 1))

    def test_settling_needs_the_expected_first_update(self):
        table, _ = self.settling_table(self.SETTLING, lock_at=69, released=False)
        with self.assertRaises(tools.BenchError):
            tools.settling_figures(table, 1.8, 256, 16)
        table, _ = self.settling_table(self.SETTLING, lock_at=69)
        with self.assertRaises(tools.BenchError):
            tools.settling_figures(table, 1.8, 250, 16)

    LOCK_INTERVAL = 150e-12
    LATENESS = [27e-12, 24e-12, 20e-12, 16e-12, 12e-12, 9e-12, 7e-12, 5e-12, 4e-12, 3e-12, 2e-12]
    WORDS = [20, 20, 19, 18, 18, 17, 17, 16, 17, 16, 17, 16]
    CODES = [262, 263, 263, 262, 262, 261, 262, 261, 261, 260, 261]

    def inlock_table(self, skip=None, sideband=0.0, lateness=None, ones=None, fines=None):
        lateness = [28e-12] * (self.F + 1) + (self.LATENESS if lateness is None else lateness)
        ones = [0] * self.F + (self.WORDS if ones is None else ones)
        fines = [256] * (self.F + 1) + (self.CODES if fines is None else fines)
        cycles = len(lateness)
        time = np.arange(0.0, cycles * 8e-9 + 1e-9, 2e-12)
        carrier = 4.0e9
        clk = np.sin(2 * np.pi * carrier * time) + sideband * np.sin(2 * np.pi * (carrier + 125e6) * time)
        clk = 0.9 + 0.9 * clk
        if skip is not None:
            clk[(time > skip) & (time < skip + 0.25e-9)] = 0.0
        references = 8e-9 * np.arange(cycles) + 0.1e-9
        edges = references + self.LOCK_INTERVAL + np.asarray(lateness)
        return {
            "time": time,
            "clk_out": clk,
            "div": pulses(time, edges),
            "ref": pulses(time, references),
            "ones": steps(time, edges, ones[:cycles], ones[0]),
            "fine": steps(time, edges, fines[:cycles], 256),
            "released": 1.8 * (time >= edges[self.F + 1] + 0.1e-9),
            "supply": np.full(len(time), -10e-3),
        }, edges

    def test_inlock_figures(self):
        table, edges = self.inlock_table()
        drift = np.array([0.0] * (self.F + 1) + [1, 4, 8, 12, 16, 19, 21, 23, 24, 25, 26]) * 1e-12
        figures = tools.inlock_figures(table, 1.8, 256, self.LOCK_INTERVAL, edges + drift)
        self.assertEqual(figures["divide_ratio"], 32)
        self.assertEqual(figures["correction_sign"], 1)
        self.assertAlmostEqual(figures["power_mw"], 18.0, places=6)
        self.assertEqual(figures["start_error"], 7)
        self.assertAlmostEqual(figures["lateness_ps"], 28.0, delta=0.05)
        self.assertAlmostEqual(figures["pull_ps"], -25.0, delta=0.05)

    def test_inverted_sampler_output_fails_the_sign(self):
        # DIV starts late and grows later while the word and FINE fall, as with an inverted output
        lateness = [30e-12, 34e-12, 39e-12, 45e-12, 51e-12, 58e-12, 65e-12, 72e-12, 80e-12, 88e-12, 96e-12]
        ones = [12, 12, 11, 11, 10, 9, 8, 8, 7, 6, 6, 5]
        fines = [253, 250, 249, 248, 247, 246, 245, 244, 243, 242, 241]
        table, edges = self.inlock_table(lateness=lateness, ones=ones, fines=fines)
        held = edges - np.array([0.0] * (self.F + 1) + [v - 28e-12 for v in lateness])
        figures = tools.inlock_figures(table, 1.8, 256, self.LOCK_INTERVAL, held)
        self.assertEqual(figures["correction_sign"], -1)
        self.assertEqual(figures["start_error"], -9)
        self.assertGreater(figures["pull_ps"], 50.0)

    def test_inlock_needs_ten_cycles_and_the_expected_first_update(self):
        table, edges = self.inlock_table()
        with self.assertRaises(tools.BenchError):
            tools.inlock_figures(table, 1.8, 256, self.LOCK_INTERVAL, edges[:10])
        table["released"] = 1.8 * (table["time"] >= edges[2])
        with self.assertRaises(tools.BenchError):
            tools.inlock_figures(table, 1.8, 256, self.LOCK_INTERVAL, edges)

    def test_missing_output_edge_shows_in_the_count(self):
        table, edges = self.inlock_table(skip=71.9e-9)
        figures = tools.inlock_figures(table, 1.8, 256, self.LOCK_INTERVAL, edges)
        self.assertEqual(figures["divide_ratio"], 31)

    def step_from_lock(self, sideband=0.0):
        """Six cycles in lock with FINE dithering by a code, then DIV 28 ps late at edge F + 6."""
        lateness = [2e-12, -1e-12, 2e-12, -1e-12, 2e-12, 28e-12] + self.LATENESS[:10]
        ones = [17, 16] * 3 + [21, 20, 19, 18, 18, 17, 17, 16, 17, 16, 17]
        fines = [257, 256, 257, 256, 257, 256] + self.CODES[:10]
        table, edges = self.inlock_table(sideband=sideband, lateness=lateness, ones=ones, fines=fines)
        first = self.F + 6
        # the loop had moved DIV 5 ps off the open loop before the step and 25 ps more after it
        offset = np.zeros(len(edges))
        offset[self.F + 1:] = 5e-12
        offset[first + 1:] += np.array([1, 4, 8, 12, 16, 19, 21, 23, 24, 25]) * 1e-12
        return table, edges, edges + offset, first

    def test_figures_after_a_step_from_lock(self):
        table, edges, held, first = self.step_from_lock()
        figures = tools.inlock_figures(table, 1.8, 256, self.LOCK_INTERVAL, held, 10, first)
        self.assertEqual(figures["correction_sign"], 1)
        self.assertEqual(figures["start_error"], 9)
        self.assertAlmostEqual(figures["lateness_ps"], 28.0, delta=0.05)
        self.assertAlmostEqual(figures["pull_ps"], -25.0, delta=0.05)
        self.assertEqual(figures["fine_last"], 260)
        self.assertEqual(figures["divide_ratio"], 32)
        with self.assertRaises(tools.BenchError):
            tools.inlock_figures(table, 1.8, 256, self.LOCK_INTERVAL, held, 11, first)
        with self.assertRaises(tools.BenchError):
            tools.inlock_figures(table, 1.8, 256, self.LOCK_INTERVAL, held, 10, self.F - 1)

    def test_dither_before_the_step_is_no_correction(self):
        # FINE dithers before the step and never moves after it
        table, edges, held, first = self.step_from_lock()
        table["fine"] = steps(table["time"], edges, [256] * (self.F + 1) + [257, 256] * 3 + [256] * 12, 256)
        figures = tools.inlock_figures(table, 1.8, 256, self.LOCK_INTERVAL, held, 10, first)
        self.assertEqual(figures["correction_sign"], 0)

    def test_spur_window_ahead_of_the_step(self):
        table, edges, held, first = self.step_from_lock(sideband=0.02)
        window = tools.table_until(table, edges[first] - 1e-9)
        self.assertLessEqual(window["time"][-1], edges[first] - 1e-9)
        figures = tools.spur_figures(window, 1.8, window["time"][-1] - 40e-9, 40e-9)
        self.assertAlmostEqual(figures["ref_spur_dbc"], -34.0, delta=0.7)
        # the words after the step are out of lock, so a window over them must fail
        with self.assertRaises(tools.BenchError):
            tools.spur_figures(tools.table_until(table, edges[first + 3]), 1.8, edges[first + 3] - 40e-9, 40e-9)
        with self.assertRaises(tools.BenchError):
            tools.table_until(table, -1e-9)

    def test_spur_in_lock(self):
        lateness = [3e-12, -2e-12] * 5 + [3e-12]
        ones = [17, 16] * 6
        table, _ = self.inlock_table(sideband=0.02, lateness=lateness, ones=ones)
        figures = tools.spur_figures(table, 1.8, 40e-9)
        self.assertAlmostEqual(figures["ref_spur_dbc"], -34.0, delta=0.7)
        table, _ = self.inlock_table(sideband=0.002, lateness=lateness, ones=ones)
        self.assertAlmostEqual(tools.spur_figures(table, 1.8, 40e-9)["ref_spur_dbc"], -54.0, delta=0.7)

    def test_spur_needs_lock_and_a_long_enough_run(self):
        lateness = [3e-12, -2e-12] * 5 + [3e-12]
        table, _ = self.inlock_table(sideband=0.02, lateness=lateness, ones=[17, 16] * 4 + [18, 16, 17, 16])
        with self.assertRaises(tools.BenchError):
            tools.spur_figures(table, 1.8, 40e-9)
        table, _ = self.inlock_table(sideband=0.02, lateness=lateness, ones=[17, 16] * 6)
        with self.assertRaises(tools.BenchError):
            tools.spur_figures(table, 1.8, 80e-9)


def edges_at(index):
    return 1e-9 + 8e-9 * index


class Stimulus(unittest.TestCase):

    def test_code_levels_follow_the_segmented_decode(self):
        levels = tools.code_levels(39, 296)
        self.assertEqual([levels[f"band{k}"] for k in range(6)], [1, 1, 1, 0, 0, 1])
        self.assertEqual(sum(levels[f"ft{k}"] for k in range(31)), 18)
        self.assertEqual([levels[f"ft{k}"] for k in (17, 18)], [1, 0])
        self.assertEqual([levels[f"fb{k}"] for k in range(4)], [0, 0, 0, 1])
        top = tools.code_levels(63, 511)
        self.assertEqual(sum(top.values()), 6 + 31 + 4)

    def test_code_sources_step_only_the_bits_that_change(self):
        text = tools.code_sources([(0.0, {"fb0": 0, "fb1": 1}), (15e-9, {"fb0": 1, "fb1": 1})])
        self.assertIn("VFB0 fb0source 0 pwl(0.000000e+00 {0*vdd} 1.500000e-08 {0*vdd} 1.503000e-08 {1*vdd})", text)
        self.assertIn("VFB1 fb1source 0 pwl(0.000000e+00 {1*vdd})", text)
        self.assertIn("RFB0 fb0source fb0 1k", text)

    def test_reference_rises_at_the_source_fall(self):
        text = tools.reference(1.5e-9)
        self.assertIn("pulse({vdd} 0 1.500000e-09 50p 50p", text)
        self.assertIn("8.000000e-09)", text)
        self.assertIn("sky130_fd_sc_hd__inv_2", text)

    def test_reference_edges(self):
        text = tools.reference_edges([1.5e-9, 9.5e-9], [3.95e-9, 3.95e-9])
        self.assertIn("VREFSOURCE refsource 0 pwl(0.000000e+00 {1*vdd} 1.500000e-09 {1*vdd} 1.550000e-09 {0*vdd} "
                      "5.500000e-09 {0*vdd} 5.550000e-09 {1*vdd} 9.500000e-09 {1*vdd}", text)
        self.assertIn("sky130_fd_sc_hd__inv_2", text)
        self.assertIn("pwl(0.000000e+00 {1*vdd})", tools.reference_edges([], []))
        with self.assertRaises(tools.BenchError):
            tools.reference_edges([1e-9, 1.1e-9], [0.2e-9, 0.2e-9])

    def test_start_up(self):
        reset, rises, highs, after = tools.start_up(1.9e-9)
        self.assertAlmostEqual(reset, 2.4e-9, places=15)
        after_reset = [rise for rise in rises if rise > reset]
        self.assertEqual(len(after_reset), tools.RELEASE_EDGES)
        self.assertGreater(len(rises), len(after_reset))
        self.assertAlmostEqual(after, rises[-1] + 1e-9, places=15)

    def test_train(self):
        rises, highs = tools.reference_train(10e-9, 50e-9, shift_from=26e-9, shift=35e-12)
        np.testing.assert_allclose(rises, [10e-9, 18e-9, 26.035e-9, 34.035e-9, 42.035e-9], atol=1e-18)
        self.assertAlmostEqual(highs[0], 3.95e-9, places=15)

    def test_first_train_edge(self):
        # DIV at 27.3 ns with REF 0.5 ns ahead: the source edges fall at 2.8, 10.8, 18.8 and 26.8 ns
        self.assertAlmostEqual(tools.first_train_edge(27.3e-9, 0.5e-9, 9.6e-9), 10.8e-9, places=15)
        self.assertAlmostEqual(tools.first_train_edge(27.3e-9, 0.5e-9, 11e-9), 18.8e-9, places=15)

    def test_logic_parameters(self):
        self.assertEqual(tools.logic_parameters(39, 294, 81, 7), "mode=1 band=39 fine=294 gain=81 rat=7")


class Windows(unittest.TestCase):

    def test_frequency_in_a_window(self):
        time = np.arange(0.0, 20e-9, 1e-12)
        frequency = np.where(time < 12e-9, 3.99e9, 4.02e9)
        phase = 2 * np.pi * np.cumsum(frequency) * 1e-12
        table = {"time": time, "clk_out": 0.9 + 0.9 * np.sin(phase)}
        self.assertAlmostEqual(tools.window_frequency(table, 1.8, 12.1e-9) / 4.02e9, 1.0, delta=2e-5)
        self.assertAlmostEqual(tools.window_frequency(table, 1.8, 1e-9, 11.9e-9) / 3.99e9, 1.0, delta=2e-5)
        with self.assertRaises(tools.BenchError):
            tools.window_frequency(table, 1.8, 19.9e-9)

    def test_open_loop_carries_the_settled_period_on(self):
        time = np.arange(0.0, tools.POINT, 1e-12)
        frequency = 4.0002e9
        table = {"time": time, "clk_out": 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time),
                 "div": 0.9 + 0.9 * np.sin(2 * np.pi * frequency / 32 * time - np.pi / 2)}
        edges = tools.open_loop(table, 1.8, 14)
        expected = (np.arange(14) + 0.25) * 32 / frequency
        np.testing.assert_allclose(edges, expected, atol=0.01e-12)
        with self.assertRaises(tools.BenchError):
            tools.open_loop({key: value[:10000] for key, value in table.items()}, 1.8, 14)

    def test_divider_rise_time(self):
        time = np.arange(0.0, 40e-9, 1e-12)
        ramp = np.clip(((time % 8e-9) - 1e-9) / 100e-12, 0.0, 1.0) * ((time % 8e-9) < 4e-9)
        table = {"time": time, "div": 1.8 * ramp}
        self.assertAlmostEqual(tools.divider_edge(table, 1.8, 5e-9), 60e-12, delta=2e-12)
        with self.assertRaises(tools.BenchError):
            tools.divider_edge(table, 1.8, 50e-9)


# OSCILLATOR RUNS OF A MADE-UP LAW

def law_table(frequency, stop):
    time = np.arange(0.0, stop, 2e-12)
    clk = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)
    div = 0.9 + 0.9 * np.sin(2 * np.pi * frequency / 32 * time - np.pi / 2)
    return {"time": time, "clk_out": clk, "div": div}


def runs_of_law(law, call):
    """call() with every held oscillator run replaced by a table of law; returns its result and the
    (band, fine) of each run."""
    runs = []

    def held_run(env, fields, name, band, fine, stop, rat, iref):
        runs.append((band, fine))
        return law_table(law(band, fine), stop)

    with mock.patch.object(tools, "held_run", held_run):
        return call(), runs


class OscillatorFit(unittest.TestCase):
    """The fit against a made-up oscillator law, with runs replaced by tables of that law."""

    def fit(self, law):
        return runs_of_law(law, lambda: tools.oscillator_fit({"vdd": 1.8}, {}, 8, 0.9))

    def test_linear_law(self):
        fit, runs = self.fit(lambda band, fine: 3.5e9 + 16e6 * band + 120e3 * fine)
        self.assertEqual((fit["band"], fit["fine"]), (29, 300))
        self.assertAlmostEqual(fit["fine_step"] / 120e3, 1.0, places=3)
        self.assertLess(abs(fit["frequency"] - 4e9), 60e3)

    def test_table_is_that_of_the_final_code(self):
        # A bent fine law leaves the second secant step unchecked by the loop itself.
        law = lambda band, fine: 3.5e9 + 16e6 * band + 120e3 * fine + 500 * (fine - 256) ** 2
        fit, runs = self.fit(law)
        self.assertEqual(runs[-3:], [(29, 285), (29, 292), (29, 294)])
        self.assertEqual((fit["band"], fit["fine"]), (29, 294))
        frequency = tools.window_frequency(fit["table"], 1.8, tools.POINT - tools.MEASURE)
        self.assertAlmostEqual(frequency / law(fit["band"], fit["fine"]), 1.0, places=6)

    def test_band_runs_are_short(self):
        stops = []

        def held_run(env, fields, name, band, fine, stop, rat, iref):
            stops.append(stop)
            return law_table(3.5e9 + 16e6 * band + 120e3 * fine, stop)

        with mock.patch.object(tools, "held_run", held_run):
            fit = tools.oscillator_fit({"vdd": 1.8}, {}, 8, 0.9)
        self.assertEqual(stops[:2], [tools.SURVEY_POINT] * 2)
        self.assertEqual(stops[2:4], [tools.LINE_POINT] * 2)
        self.assertEqual(stops[-1], tools.POINT)
        self.assertEqual(len(fit["table"]["time"]), len(law_table(4e9, tools.POINT)["time"]))

    def test_line_alone_without_exact(self):
        law = lambda band, fine: 3.5e9 + 16e6 * band + 120e3 * fine + 500 * (fine - 256) ** 2
        fit, runs = runs_of_law(law, lambda: tools.oscillator_fit({"vdd": 1.8}, {}, 8, 0.9, exact=False))
        self.assertEqual(len(runs), 4)
        self.assertEqual(runs[-2:], [(29, 256), (29, 384)])
        slope = (law(29, 384) - law(29, 256)) / 128
        self.assertEqual(fit["fine"], round(256 + (4e9 - law(29, 256)) / slope))
        self.assertAlmostEqual(fit["frequency"], law(29, 256) + slope * (fit["fine"] - 256), delta=1e3)


class ModelPreset(unittest.TestCase):
    """Preset from a made-up model DCO, then checked on runs of a law that the model misjudges."""

    class Dco:
        def __init__(self, base, band_step=15e6, fine_step=113e3):
            self.base, self.band_step, self.step = base, band_step, fine_step

        def fine_table(self, band, temperature=None):
            return self.base + self.band_step * band + self.step * np.arange(512)

        def fine_step(self, band, fine, temperature=None):
            return self.step

    def test_band_with_the_code_nearest_mid_range(self):
        band, code, slope = tools.model_preset(self.Dco(3.4e9), 27.0)
        self.assertEqual((band, code), (38, 265))
        self.assertEqual(slope, 113e3)
        with self.assertRaises(tools.BenchError):
            tools.model_preset(self.Dco(5.0e9))
        with self.assertRaises(tools.BenchError):
            tools.model_preset(self.Dco(4.0e9 - 200 * 113e3, band_step=0.0, fine_step=-113e3))

    def near(self, law, code, slope):
        return runs_of_law(law, lambda: tools.oscillator_near({"vdd": 1.8}, {}, 8, 0.9, 38, code, slope))

    def test_checked_and_corrected_on_the_deck(self):
        # the model is 12 codes off and its slope 20 % steep
        law = lambda band, fine: 4e9 + 120e3 * (fine - 277)
        fit, runs = self.near(law, 265, 144e3)
        self.assertEqual(fit["fine"], 277)
        self.assertEqual(runs[0], (38, 265))
        self.assertLessEqual(len(runs), 3)
        frequency = tools.window_frequency(fit["table"], 1.8, tools.POINT - tools.MEASURE)
        self.assertAlmostEqual(frequency / law(38, 277), 1.0, places=6)
        # the first run is a short one, so a model code that is right already is run again in full
        fit, runs = self.near(law, 277, 113e3)
        self.assertEqual((fit["fine"], runs), (277, [(38, 277), (38, 277)]))


class TdcTaps(unittest.TestCase):
    """Tap delays from a made-up tap table in place of the pufloc_tdc run."""

    def taps(self, order=1):
        scratch = tempfile.TemporaryDirectory()
        folder = Path(scratch.name)
        first_edge, pin_delay, step = 1e-9, 40e-12, 7e-12
        delays = 100e-12 + step * np.arange(32)[::order]

        def run_ngspice(deck):
            time = np.arange(0.0, 3e-9, 1e-12)
            columns = [time, 1.8 * np.clip((time - first_edge - pin_delay) / 20e-12 + 0.5, 0, 1)]
            columns += [np.zeros(len(time))] * 3
            columns += [1.8 * np.clip((time - first_edge - d) / 20e-12 + 0.5, 0, 1) for d in delays]
            names = "time v(ref) v(div) v(ones) v(q16) " + " ".join(f"v(xtdc.p{k})" for k in range(32))
            np.savetxt(folder / "tdc.txt", np.array(columns).T, header=names, comments="")
            return ""

        fields = {"HEADER": "h", "NETLIST": "n", "KITCELLS": "k", "ROOT": "r"}
        saved = tools.run_ngspice
        tools.run_ngspice = run_ngspice
        try:
            return tools.tdc_taps({"folder": folder, "vdd": 1.8}, fields, rat_code=8, first_edge=first_edge)
        finally:
            tools.run_ngspice = saved
            scratch.cleanup()

    def test_step_and_lock_point(self):
        taps = self.taps()
        self.assertAlmostEqual(taps["step"] * 1e12, 7.0, places=6)
        self.assertAlmostEqual(taps["lock_delay"] * 1e12, 212.0, places=3)
        self.assertAlmostEqual(taps["lock_interval"] * 1e12, 172.0, places=3)
        self.assertAlmostEqual(taps["pin_delay"] * 1e12, 40.0, places=3)

    def test_taps_out_of_order_fail(self):
        with self.assertRaises(tools.BenchError):
            self.taps(order=-1)


class SamplerThreshold(unittest.TestCase):
    """The lock point found from words and from sampler 16 against a made-up threshold law."""

    STEP = 7e-12
    LOCK = 303.3e-12

    def ones(self, interval):
        return int(np.clip(17 + np.floor((interval - self.LOCK) / self.STEP), 0, 32))

    def test_word_threshold(self):
        intervals = [self.LOCK + (4 * k + 0.3) * self.STEP for k in range(-3, 4)]
        estimate = tools.word_threshold(intervals, [self.ones(x) for x in intervals], self.STEP)
        self.assertLess(abs(estimate - self.LOCK), 0.5 * self.STEP)
        with self.assertRaises(tools.BenchError):
            tools.word_threshold([0.0, 1e-9], [0, 32], self.STEP)

    def test_bit_threshold_in_both_orders(self):
        intervals = np.array([300.0, 301.0, 302.0, 303.0, 304.0, 305.0]) * 1e-12
        bits = intervals > self.LOCK
        self.assertAlmostEqual(tools.bit_threshold(intervals, bits), 303.5e-12, places=16)
        self.assertAlmostEqual(tools.bit_threshold(intervals[::-1], bits[::-1]), 303.5e-12, places=16)
        with self.assertRaises(tools.BenchError):
            tools.bit_threshold(intervals, np.zeros(6, dtype=bool))
        with self.assertRaises(tools.BenchError):
            tools.bit_threshold(intervals, [0, 0, 1, 0, 1, 1])

    def test_divider_shape(self):
        time = np.arange(0.0, 20e-9, 2e-12)
        ramp = np.clip(((time % 8e-9) - 2e-9) / 100e-12, 0.0, 1.0) * ((time % 8e-9) < 6e-9)
        times, levels = tools.divider_shape({"time": time, "div": 1.8 * ramp}, 1.8, 5e-9)
        self.assertAlmostEqual(times[np.argmin(np.abs(levels - 0.9))], 0.0, delta=2e-12)
        self.assertLess(levels[0], 0.1 * 1.8)
        self.assertGreater(levels[-1], 0.9 * 1.8)
        self.assertAlmostEqual(times[-1] - times[0], 100e-12, delta=6e-12)
        with self.assertRaises(tools.BenchError):
            tools.divider_shape({"time": time, "div": 1.8 * ramp}, 1.8, 19e-9)

    def fake_tdc_run(self, pin_delay, q16_shift=0.0):
        def tdc_run(env, fields, name, rises, highs, rat_code, divider, stop, taps=False):
            points = np.array([float(x) for x in divider.split("pwl(")[1].split(")")[0].split()]).reshape(-1, 2)
            time = np.arange(0.0, stop, 1e-12)
            div = np.interp(time, points[:, 0], points[:, 1])
            ref = pulses(time, np.asarray(rises) + pin_delay, width=1e-9)
            divs = tools.crossings(time, div, 0.9)
            refs = np.asarray(rises) + pin_delay
            words = [self.ones(d - r) for d, r in zip(divs, refs)]
            bits = [1.8 * (d - r >= self.LOCK + q16_shift) for d, r in zip(divs, refs)]
            return {"time": time, "ref": ref, "div": div, "ones": steps(time, divs, words, 0, 200e-12),
                    "q16": steps(time, divs, bits, 0, 200e-12)}
        return tdc_run

    def test_sampler_threshold_from_a_made_up_tdc(self):
        shape = (np.array([-30e-12, 0.0, 30e-12]), np.array([0.0, 0.9, 1.8]))
        # the interpolator's P16 lies five steps after the samplers' own threshold
        taps = {"step": self.STEP, "lock_interval": self.LOCK + 5 * self.STEP, "pin_delay": 90e-12}
        saved = tools.tdc_run
        tools.tdc_run = self.fake_tdc_run(taps["pin_delay"])
        try:
            found = tools.sampler_threshold({"vdd": 1.8}, {}, 8, taps, shape)
        finally:
            tools.tdc_run = saved
        self.assertLess(abs(found["threshold"] - self.LOCK), found["resolution"])
        self.assertLess(abs(found["estimate"] - self.LOCK), 0.5 * self.STEP)

    def divider_and_taps(self):
        shape = (np.array([-30e-12, 0.0, 30e-12]), np.array([0.0, 0.9, 1.8]))
        return shape, {"step": self.STEP, "lock_interval": self.LOCK + 5 * self.STEP, "pin_delay": 90e-12}

    def recording_tdc_run(self, pin_delay, runs):
        fake = self.fake_tdc_run(pin_delay)

        def tdc_run(env, fields, name, *args, **kwargs):
            runs.append(name)
            return fake(env, fields, name, *args, **kwargs)

        return tdc_run

    def test_coarse_sweep_alone(self):
        shape, taps = self.divider_and_taps()
        runs = []
        saved = tools.tdc_run
        tools.tdc_run = self.recording_tdc_run(taps["pin_delay"], runs)
        try:
            found = tools.sampler_threshold({"vdd": 1.8}, {}, 8, taps, shape, fine=False)
        finally:
            tools.tdc_run = saved
        self.assertEqual(runs, ["vernier_coarse0", "vernier_coarse1", "vernier_coarse2"])
        self.assertLess(abs(found["threshold"] - self.LOCK), 0.5 * self.STEP)

    def test_fine_sweep_follows_a_threshold_outside_it(self):
        shape, taps = self.divider_and_taps()
        saved = tools.tdc_run
        try:
            for shift in (1.3 * self.STEP, -1.3 * self.STEP):
                tools.tdc_run = self.fake_tdc_run(taps["pin_delay"], shift)
                found = tools.sampler_threshold({"vdd": 1.8}, {}, 8, taps, shape)
                self.assertLess(abs(found["threshold"] - self.LOCK - shift), found["resolution"])
            tools.tdc_run = self.fake_tdc_run(taps["pin_delay"], 9 * self.STEP)
            with self.assertRaises(tools.BenchError):
                tools.sampler_threshold({"vdd": 1.8}, {}, 8, taps, shape)
        finally:
            tools.tdc_run = saved

    def test_fine_grid_read_by_bisection(self):
        # three readings of the six give the midpoint that the whole grid gives
        shape, taps = self.divider_and_taps()
        runs = []
        saved = tools.tdc_run
        tools.tdc_run = self.recording_tdc_run(taps["pin_delay"], runs)
        try:
            found = tools.sampler_threshold({"vdd": 1.8}, {}, 8, taps, shape)
            grid = found["estimate"] + (np.arange(6) / 5 - 0.5) * tools.FINE_SPAN * self.STEP
            whole = tools.vernier({"vdd": 1.8}, {}, "grid", 8, shape, taps["pin_delay"], grid)
        finally:
            tools.tdc_run = saved
        fine = [name for name in runs if name.startswith("vernier_fine")]
        self.assertLessEqual(len(fine), 3)
        self.assertEqual(found["readings"], len(fine))
        self.assertAlmostEqual(found["threshold"], tools.bit_threshold(whole[0], whole[2]), places=15)


class RatSearch(unittest.TestCase):

    def search(self, ends=True, calfail=False):
        scratch = tempfile.TemporaryDirectory()
        folder = Path(scratch.name)

        def run_ngspice(deck):
            time = np.arange(0.0, 1.2e-6, 1e-9)
            cmpen = 1.8 * ((time >= 300e-9) & ((time < 700e-9) if ends else True))
            code = np.where(time < 700e-9, 8, 11)
            columns = [time, code, cmpen, 1.8 * calfail * (time >= 700e-9), np.zeros(len(time))]
            np.savetxt(folder / "rat.txt", np.array(columns).T, header="time v(ratcode) v(cmpen) v(calfail) v(search)",
                       comments="")
            return ""

        fields = {"HEADER": "h", "NETLIST": "n", "KITCELLS": "k", "ROOT": "r"}
        saved = tools.run_ngspice
        tools.run_ngspice = run_ngspice
        try:
            return tools.rat_search({"folder": folder, "vdd": 1.8}, fields)
        finally:
            tools.run_ngspice = saved
            scratch.cleanup()

    def test_code_and_flag_after_the_search(self):
        result = self.search()
        self.assertEqual((result["code"], result["failed"]), (11, 0))
        self.assertAlmostEqual(result["search_ns"], 400.0, delta=2.0)
        self.assertEqual(self.search(calfail=True)["failed"], 1)

    def test_a_search_that_never_ends_fails(self):
        with self.assertRaises(tools.BenchError):
            self.search(ends=False)


class ReplicaLevel(unittest.TestCase):

    def level(self, log):
        scratch = tempfile.TemporaryDirectory()
        saved = tools.run_ngspice
        tools.run_ngspice = lambda deck: log
        try:
            fields = {"HEADER": "h", "NETLIST": "n", "KITCELLS": "k", "ROOT": "r"}
            return tools.replica_level({"folder": Path(scratch.name), "vdd": 1.8}, fields, 7)
        finally:
            tools.run_ngspice = saved
            scratch.cleanup()

    def test_level_from_the_log(self):
        self.assertAlmostEqual(self.level("x\niref = 0.8901\n"), 0.8901, places=6)

    def test_missing_or_unphysical_level_fails(self):
        for log in ("x\n", "iref = 2.5\n", "iref = -0.1\n", "iref = nan\n"):
            with self.assertRaises(tools.BenchError):
                self.level(log)


class InlockPlacement(unittest.TestCase):
    """REF of the in-lock run against held DIV edges that drift 1.5 ps a cycle against 8 ns."""

    TAPS = {"pin_delay": 50e-12, "step": 7e-12}
    THRESHOLD = 350e-12

    def lateness(self, spur):
        import inlock
        held = 1.5e-9 + np.arange(30) * (8e-9 - 1.5e-12)
        start = tools.start_up(held[0])
        (rises, _), first = inlock.placed_train(held, self.TAPS, self.THRESHOLD, start,
                                                held[-1] + 4.8e-9, spur)
        rises = np.asarray(rises)
        nearest = [rises[np.argmin(np.abs(held[k] - rises - 0.4e-9))] for k in range(len(held))]
        late = (held - np.asarray(nearest) - self.TAPS["pin_delay"] - self.THRESHOLD) / self.TAPS["step"]
        return late, first, np.diff(rises), inlock

    def test_late_from_the_first_tracked_sample(self):
        late, first, spacing, inlock = self.lateness(spur=False)
        self.assertEqual(first, tools.FIRST_TRACKED)
        self.assertAlmostEqual(late[first], inlock.START_STEPS, places=6)
        np.testing.assert_allclose(spacing, 8e-9, rtol=1e-9)

    def test_lock_then_a_step_at_the_spur_corners(self):
        late, first, spacing, inlock = self.lateness(spur=True)
        self.assertEqual(first, tools.FIRST_TRACKED + inlock.SPUR_CYCLES)
        self.assertAlmostEqual(late[tools.FIRST_TRACKED], inlock.SPUR_STEPS, places=6)
        # the step is START_STEPS - SPUR_STEPS on top of the drift since the first tracked sample
        drift = -1.5e-12 * inlock.SPUR_CYCLES / self.TAPS["step"]
        self.assertAlmostEqual(late[first], inlock.START_STEPS + drift, places=6)
        self.assertAlmostEqual(late[first - 1] - late[first - 2], -1.5e-12 / self.TAPS["step"], places=6)
        shortened = np.nonzero(np.abs(spacing - 8e-9) > 1e-15)[0]
        self.assertEqual(len(shortened), 1)
        self.assertAlmostEqual(spacing[shortened[0]], 8e-9 - (inlock.START_STEPS - inlock.SPUR_STEPS) * 7e-12,
                               delta=1e-15)


class CommandBenches(unittest.TestCase):

    def test_benches_fail_outside_signoff(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
        for script in ("loop.py", "inlock.py", "compare.py"):
            result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=environment,
                                    capture_output=True, text=True, cwd=ROOT)
            self.assertNotEqual(result.returncode, 0, script)


if __name__ == "__main__":
    unittest.main()

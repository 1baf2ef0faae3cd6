import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_tools as tools  # noqa: E402
import model_bench  # noqa: E402
from model import constants as c  # noqa: E402
from model import spice  # noqa: E402
from model.plant import ModelError  # noqa: E402


class BankLevels(unittest.TestCase):
    def test_segments_follow_the_upper_bits(self):
        levels = model_bench.bank_levels(39, 256)
        self.assertEqual([levels[f"band{bit}"] for bit in range(3)], [1, 1, 1])
        self.assertEqual([levels[f"seg{k}"] for k in range(7)], [1, 1, 1, 1, 0, 0, 0])
        self.assertNotIn("band3", levels)
        self.assertNotIn("band5", levels)
        self.assertEqual(levels["ft15"], 1)
        self.assertEqual(levels["ft16"], 0)

    def test_carry_moves_one_segment(self):
        below = model_bench.bank_levels(31, 0)
        above = model_bench.bank_levels(32, 0)
        moved = [k for k in range(7) if below[f"seg{k}"] != above[f"seg{k}"]]
        self.assertEqual(moved, [3])
        self.assertEqual([above[f"band{bit}"] for bit in range(3)], [0, 0, 0])

    def test_ends(self):
        self.assertEqual(sum(model_bench.bank_levels(0, 0)[f"seg{k}"] for k in range(7)), 0)
        self.assertEqual(sum(model_bench.bank_levels(63, 0)[f"seg{k}"] for k in range(7)), 7)


class DirectOscillator(unittest.TestCase):
    def test_bank_pins_take_the_segment_nets(self):
        lines, plus, minus = model_bench.direct_oscillator()
        text = lines.replace("\n+", " ")
        words = next(line for line in text.splitlines() if line.startswith("XDCO")).split()
        self.assertEqual(words[-1], "dco")
        nets = words[1:-1]
        self.assertEqual(nets[:5], ["tankp", "tankn", "vdd", "0", "ibias"])
        self.assertEqual(nets[5:15], ["band0", "band1", "band2"] + [f"seg{k}" for k in range(7)])
        self.assertEqual(len(nets), 50)
        self.assertEqual((plus, minus), ("tankp", "tankn"))


class SyntheticHop:
    """Writes the hop run's waveform in place of ngspice: the tank steps from low to high at the
    first DIV edge after each band change, and its edges move by shift at the hop up."""

    def __init__(self, low, high, shift, first_divider_edge):
        self.low, self.high, self.shift, self.first = low, high, shift, first_divider_edge
        self.spent = {}

    def run(self, name, deck):
        hop_up = model_bench.START + 1.5e-9 + model_bench.HOP_HOLD
        hop_down = hop_up + c.T_REF + model_bench.HOP_HOLD
        stop = hop_down + c.T_REF + model_bench.HOP_HOLD
        time = np.arange(0.0, stop, 2e-12)
        divider_edges = self.first + c.T_REF * np.arange(20)
        up = divider_edges[divider_edges > hop_up][0]
        down = divider_edges[divider_edges > hop_down][0]
        phase = self.low * time
        after = time >= up
        phase[after] = self.low * up + self.high * (time[after] - up - self.shift)
        late = time >= down
        phase[late] = self.low * up + self.high * (down - up - self.shift) + self.low * (time[late] - down)
        tank = np.sin(2 * np.pi * phase)
        divider = 1.8 * (((time - self.first) % c.T_REF) < c.T_REF / 2) * (time >= self.first)
        data = np.column_stack([time, tank, 0.5 * tank, -0.5 * tank, divider])
        np.savetxt(Path(deck).parent / f"{name}.txt", data, header="time tank plus minus div", comments="")
        self.spent[name] = 0.0
        return ""


class HopRun(unittest.TestCase):
    def run_hop(self, timer):
        with tempfile.TemporaryDirectory() as folder:
            env = {"folder": Path(folder), "vdd": 1.8}
            fields = {"HEADER": "h", "NETLIST": "n", "KITCELLS": "k", "ROOT": "r"}
            return model_bench.hop_run(env, fields, timer, 39, 27.0)

    def test_frequencies_and_shift_of_a_hop(self):
        result = self.run_hop(SyntheticHop(3.99e9, 4.005e9, 2e-12, 1.0e-9))
        (band_low, _, low), (band_high, _, high) = result["hop_points"]
        self.assertEqual((band_low, band_high), (39, 40))
        self.assertAlmostEqual(low / 3.99e9, 1.0, places=6)
        self.assertAlmostEqual(high / 4.005e9, 1.0, places=6)
        self.assertAlmostEqual(result["hop_delay_up"] * 1e12, 2.0, delta=0.05)
        self.assertAlmostEqual(result["hop_delay_down"] * 1e12, 0.0, delta=0.05)

    def test_edges_earlier_give_a_negative_shift(self):
        result = self.run_hop(SyntheticHop(3.99e9, 4.005e9, -3e-12, 2.5e-9))
        self.assertAlmostEqual(result["hop_delay_up"] * 1e12, -3.0, delta=0.05)

    def test_late_first_divider_edge_fails(self):
        with self.assertRaises(ModelError):
            self.run_hop(SyntheticHop(3.99e9, 4.005e9, 0.0, model_bench.START + 2e-9))


class HopStop(unittest.TestCase):
    """The hop's transient on a stand-in deck: a DIV pulse train and a sine on the tank nets."""

    HOP_DOWN = 31.5e-9
    LATEST = 48e-9

    def last_time(self, div_period, div_delay=1.5e-9):
        runs = model_bench.hop_stop("hop", self.LATEST, 27.0, self.HOP_DOWN, 0.9)
        deck = "\n".join([
            "hop stop",
            f"VDIV div 0 pulse(0 1.8 {div_delay:.3e} 50p 50p {div_period / 2:.3e} {div_period:.3e})",
            "RDIV div 0 1k",
            "VP xosc.lp 0 sin(0.7 0.5 4e9)",
            "RP xosc.lp 0 1k",
            "VN xosc.ln 0 sin(0.7 -0.5 4e9)",
            "RN xosc.ln 0 1k",
            ".control", "set wr_singlescale", "set wr_vecnames", runs, ".endc", ".end", ""])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "hop.sp"
            path.write_text(deck)
            tools.run_ngspice(path)
            time_axis, _ = spice.read_columns(Path(folder) / "hop.txt", 4)
        return time_axis[-1]

    def test_ends_after_the_hold_from_the_predicted_edge(self):
        edge = 1.5e-9 + 4 * 8e-9 + 25e-12
        end = edge + model_bench.HOP_HOLD + model_bench.HOP_END
        self.assertAlmostEqual(self.last_time(8e-9) * 1e9, end * 1e9, delta=0.01)

    def test_late_edge_ends_after_its_hold(self):
        edge = 6.5e-9 + 4 * 8e-9 + 25e-12
        end = edge + model_bench.HOP_HOLD + model_bench.HOP_END
        self.assertAlmostEqual(self.last_time(8e-9, 6.5e-9) * 1e9, end * 1e9, delta=0.01)

    def test_no_divider_period_runs_to_the_latest_end(self):
        self.assertAlmostEqual(self.last_time(20e-9) * 1e9, self.LATEST * 1e9, delta=0.001)

if __name__ == "__main__":
    unittest.main()

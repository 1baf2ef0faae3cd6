import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_bench  # noqa: E402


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


if __name__ == "__main__":
    unittest.main()

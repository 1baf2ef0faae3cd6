import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_tools as tools  # noqa: E402
import tdc  # noqa: E402

FIELDS = {"HEADER": "header.spice", "NETLIST": "cells.spice", "KITCELLS": "kitcells.spice", "ROOT": ROOT,
          "RSPREAD": "0"}


class Decks(unittest.TestCase):
    # Both decks of the tdc bench are templates that benches/tdc.py fills.

    def fill(self, name, values):
        with tempfile.TemporaryDirectory() as folder:
            return tools.write_deck(ROOT / "benches" / name, Path(folder) / name, values).read_text()

    def test_search_deck_fills(self):
        text = self.fill("tdc_search.sp", FIELDS)
        self.assertIn(".param rspread=0", text)
        self.assertIn("echo \"rat_code = $&code\"", text)

    def test_core_deck_holds_the_code(self):
        text = self.fill("tdc.sp", dict(FIELDS, RAT0=1, RAT1=0, RAT2=0, RAT3=1))
        levels = dict(re.findall(r"^VRAT(\d) ratlogic\d 0 \{(\d) \* vdd\}$", text, re.M))
        self.assertEqual(levels, {"0": "1", "1": "0", "2": "0", "3": "1"})

    def test_core_deck_needs_the_code(self):
        with self.assertRaises(tools.BenchError):
            self.fill("tdc.sp", FIELDS)

    def test_core_deck_has_no_tuning(self):
        text = self.fill("tdc.sp", dict(FIELDS, RAT0=1, RAT1=0, RAT2=0, RAT3=1))
        for name in ("tdc_tuning.sp", "logic_cosim", "tdc_rat", "XBIAS"):
            self.assertNotIn(name, text)

    def test_both_decks_share_the_spread(self):
        for name, values in (("tdc_search.sp", FIELDS), ("tdc.sp", dict(FIELDS, RAT0=0, RAT1=0, RAT2=0, RAT3=1))):
            with self.subTest(deck=name):
                text = self.fill(name, values)
                if name == "tdc.sp":
                    self.assertIn(f".include {ROOT}/benches/resistor_spread.sp", text)
                self.assertIn(".param rspread=0", text)
        self.assertIn(".include resistor_spread.sp", (ROOT / "benches" / "tdc_tuning.sp").read_text())


class Tuning(unittest.TestCase):

    def test_includes_are_absolute_but_the_logic_wrapper(self):
        with tempfile.TemporaryDirectory() as folder:
            tdc.local_tuning(Path(folder))
            includes = re.findall(r"^\.include\s+(\S+)", (Path(folder) / "tdc_tuning.sp").read_text(), re.M)
        self.assertIn("logic_cosim.sp", includes)
        others = [path for path in includes if path != "logic_cosim.sp"]
        self.assertTrue(others)
        for path in others:
            self.assertTrue(Path(path).is_absolute(), path)
            self.assertTrue(Path(path).exists(), path)


class Figures(unittest.TestCase):

    def test_figure_lines_only(self):
        log = "\n".join(["Circuit: * run at tt", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                         "bit0                =  1.800000e+00", "rat_code = 9", "xbias.vref   0.899", ""])
        self.assertEqual(tdc.figures(log), ["bit0                =  1.800000e+00", "rat_code = 9"])


if __name__ == "__main__":
    unittest.main()

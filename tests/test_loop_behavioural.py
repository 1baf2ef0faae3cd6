import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loop_behavioural.sp"
WRAPPER = ROOT / "benches" / "logic_cosim.sp"
LIBRARY = ROOT / "build" / "cosim" / "pufloc_cosim.so"


class BehaviouralLoop(unittest.TestCase):
    """The RTL closes the loop around the behavioural DCO, divider and TDC."""

    @classmethod
    def setUpClass(cls):
        if not LIBRARY.exists():
            raise AssertionError(f"{LIBRARY} is missing; run make cosim")
        cls.scratch = tempfile.TemporaryDirectory(prefix="loop_behavioural_")
        folder = Path(cls.scratch.name)
        (folder / "logic_cosim.sp").write_text(WRAPPER.read_text().replace("$ROOT", str(ROOT)))
        deck = DECK.read_text().replace("$ROOT/benches/logic_cosim.sp", str(folder / "logic_cosim.sp"))
        (folder / "loop.sp").write_text(deck.replace("$ROOT", str(ROOT)))
        result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
        cls.log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"(?i)\berror\b", cls.log):
            raise AssertionError(f"ngspice failed:\n{cls.log[-3000:]}")
        cls.figures = {}
        for name in ("start_error", "locked", "settling_us", "fine_mean", "locked_cycles"):
            match = re.search(rf"^loop_behavioural\.{name} = (\S+)", cls.log, re.M)
            if match is None:
                raise AssertionError(f"no {name} in the log:\n{cls.log[-3000:]}")
            cls.figures[name] = float(match.group(1))

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def test_starts_late_by_more_than_three_steps(self):
        self.assertGreaterEqual(self.figures["start_error"], 7)

    def test_locks_within_a_microsecond(self):
        self.assertEqual(self.figures["locked"], 1)
        self.assertLess(self.figures["settling_us"], 1.0)

    def test_settles_on_the_model_lock_code(self):
        self.assertLess(abs(self.figures["fine_mean"] - 256), 1.0)


if __name__ == "__main__":
    unittest.main()

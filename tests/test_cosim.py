import re
import shutil
import subprocess
import tempfile
import unittest
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "cosim"
LIBRARY = BUILD / "pufloc_cosim.so"
WRAPPER = ROOT / "benches" / "logic_cosim.sp"
DECK = ROOT / "tests" / "cases" / "logic_cosim_check.sp"

# GENERATED PORT ORDER
INPUT_HEADER = ["VL_DATA(,in_word0,31,0)", "VL_DATA(,in_word1,31,0)"]
OUTPUT_HEADER = ["VL_DATA(,out_word0,31,0)", "VL_DATA(,out_word1,31,0)"]

# DECK TIMING
VDD = 1.8
PERIOD = 8e-9
REF_EDGE = 0.5e-9
DIV_EDGE = 2.5e-9
Q_DELAY = 3e-9          # Q changes this long after a DIV edge, as the samplers' outputs do
RESET_RELEASE = 40e-9
STOP = 1.6e-6
EDGES = int((STOP - DIV_EDGE) / PERIOD)

# FILTER CONSTANTS
KP0 = Fraction(56, 64)
KI0 = Fraction(1, 64)
INTEG_TOP = 512 - Fraction(1, 2**24)

# CASES
# Every preset bit has its own pattern over the four cases (bit c of a pattern is
# the bit's value in case c), so a stuck or swapped bit changes at least one case.
PATTERNS = {
    "band": [0b0001, 0b0010, 0b0100, 0b1000, 0b0011, 0b1100],
    "fine": [0b0101, 0b0011, 0b0100, 0b0010, 0b0001, 0b1100, 0b1000, 0b1010, 0b1001],
    "gain": [0b1110, 0b0001, 0b1001, 0b0110, 0b1010, 0b0101, 0b0011, 0b1100],
    "ratp": [0b0101, 0b1010, 0b0110, 0b1001],
    "runrat": [0b0011],
}
CASES = ["rat_pass", "rat_fail", "sweep_up", "sweep_down"]
SPREAD = {"rat_pass": 0.046, "rat_fail": -0.20, "sweep_up": 0.0, "sweep_down": 0.0}


def preset(name, case):
    index = CASES.index(case)
    return sum(((code >> index) & 1) << bit for bit, code in enumerate(PATTERNS[name]))


def q_word(case, cycle):
    """Q during the cycle that follows DIV edge `cycle`."""
    if case == "rat_pass":
        if 50 <= cycle < 82:
            return 1 << (cycle - 50)
        if 82 <= cycle < 114:
            return 0xFFFFFFFF ^ (1 << (cycle - 82))
        return 0x0000FFFF
    if case in ("rat_fail", "sweep_up"):
        return 0xFFFFFFFF
    return 0


def replica(code, search, spread):
    return (0.85 + 0.02 * code + 0.01 * search) * (1 + spread)


def case_file(case):
    lines = [
        ".param band={} fine={} gain={} ratp={} runrat={} spread={}".format(
            preset("band", case), preset("fine", case), preset("gain", case),
            preset("ratp", case), preset("runrat", case), SPREAD[case]),
    ]
    for bit in range(32):
        points = ["0 {}".format(VDD * (q_word(case, 0) >> bit & 1))]
        for cycle in range(1, EDGES + 1):
            old, new = q_word(case, cycle - 1) >> bit & 1, q_word(case, cycle) >> bit & 1
            if old != new:
                start = DIV_EDGE + cycle * PERIOD + Q_DELAY
                points.append("{:.4e} {} {:.4e} {}".format(start, VDD * old, start + 50e-12, VDD * new))
        lines.append("vq{0} Q{0} 0 pwl({1})".format(bit, " ".join(points)))
    return "\n".join(lines) + "\n"


def run_case(case, folder):
    """Runs the check deck for one case and returns the sampled waveforms by name."""
    (folder / "logic_cosim.sp").write_text(WRAPPER.read_text().replace("$ROOT", str(ROOT)))
    (folder / "check_case.sp").write_text(case_file(case))
    shutil.copy(DECK, folder / "check.sp")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?im)^\s*error|cannot open|mismatched", log):
        raise AssertionError(f"ngspice failed in case {case}:\n{log[-3000:]}")
    names = re.search(r"(?ms)^wrdata check\.txt(.*?)^\.endc", DECK.read_text())[1]
    names = [name.lower() for name in re.findall(r"v\(([\w.]+)\)", names)]
    data = np.loadtxt(folder / "check.txt", ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise AssertionError(f"check.txt has {data.shape[1]} columns for {len(names)} vectors")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


class Waves:
    """Logic levels of the check deck's nodes at chosen times."""

    def __init__(self, time, volts):
        self.time, self.volts = time, volts

    def bit(self, name, when):
        value = np.interp(when, self.time, self.volts[name])
        if 0.1 * VDD < value < 0.9 * VDD:
            raise AssertionError(f"{name} is {value:.3f} V at {when * 1e9:.2f} ns, not a logic level")
        return int(value > VDD / 2)

    def word(self, stem, width, when):
        return sum(self.bit(f"{stem}{k}", when) << k for k in range(width))

    def rise(self, name):
        high = np.nonzero(self.volts[name] > VDD / 2)[0]
        return self.time[high[0]] if len(high) else None


def filter_model(gain, start_fine, errors):
    """FINE after each update: round to nearest of integ + Kp*e, clamped, then integ += Ki*e."""
    kp = KP0 * Fraction(gain, 64)
    ki = KI0 * Fraction(gain, 64) ** 2
    integ, codes = Fraction(start_fine), []
    for error in errors:
        fine = int(np.floor(integ + kp * error + Fraction(1, 2)))
        codes.append(min(max(fine, 0), 511))
        integ = min(max(integ + ki * error, Fraction(0)), INTEG_TOP)
    return codes


class GeneratedOrder(unittest.TestCase):
    """The shim maps d_cosim nodes to port bits in the order Verilator writes the ports."""

    def test_input_ports(self):
        self.assertEqual(header_lines(BUILD / "inputs.h"), INPUT_HEADER)

    def test_output_ports(self):
        self.assertEqual(header_lines(BUILD / "outputs.h"), OUTPUT_HEADER)


def header_lines(path):
    if not path.exists():
        raise AssertionError(f"{path} is missing: run make cosim")
    return [line.strip() for line in path.read_text().splitlines() if line.startswith("VL_DATA")]


class CasePatterns(unittest.TestCase):

    def test_patterns_tell_bits_apart(self):
        for name, codes in PATTERNS.items():
            self.assertEqual(len(set(codes)), len(codes), name)
            for code in codes:
                self.assertNotIn(code, (0, 0b1111), name)

    def test_model_step(self):
        # At gain 64 and e = 7 from 100, 100 + 6.125 rounds to 106, and the
        # integrator moves 7/64 a cycle, so the fifth update reads 106.56 (107).
        # Downward the fourth reads 93.55 (94) and the fifth 93.44 (93).
        self.assertEqual(filter_model(64, 100, [7] * 5), [106, 106, 106, 106, 107])
        self.assertEqual(filter_model(64, 100, [-7] * 5), [94, 94, 94, 94, 93])
        self.assertEqual(filter_model(255, 500, [31] * 2), [511, 511])


class ThroughNgspice(unittest.TestCase):
    """Every bit of both directions, a filter run and a RAT search through logic_cosim."""

    @classmethod
    def setUpClass(cls):
        if not LIBRARY.exists():
            raise AssertionError(f"{LIBRARY} is missing: run make cosim")
        if shutil.which("ngspice") is None:
            raise AssertionError("ngspice is not on PATH")
        cls.folder = tempfile.TemporaryDirectory(prefix="logic_cosim_")
        cls.waves = {}
        for case in CASES:
            folder = Path(cls.folder.name) / case
            folder.mkdir()
            cls.waves[case] = Waves(*run_case(case, folder))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def samples(self):
        """Times just after each DIV edge, when the outputs have settled."""
        return [DIV_EDGE + n * PERIOD + 1.5e-9 for n in range(EDGES)]

    def test_reset_state(self):
        for case, waves in self.waves.items():
            with self.subTest(case=case):
                for when in np.arange(2e-9, RESET_RELEASE, PERIOD):
                    self.assertEqual(waves.word("band", 6, when), preset("band", case))
                    self.assertEqual(waves.word("xlogic.fine", 9, when), preset("fine", case))
                    self.assertEqual(waves.word("rat", 4, when), preset("ratp", case))
                    self.assertEqual([waves.bit(name, when) for name in ("search", "calfail", "ratdone")],
                                     [0, 0, 0])

    def test_band_and_fine_decode(self):
        for case, waves in self.waves.items():
            with self.subTest(case=case):
                for when in self.samples():
                    fine = waves.word("xlogic.fine", 9, when)
                    self.assertEqual(waves.word("band", 6, when), preset("band", case))
                    self.assertEqual(waves.word("ft", 31, when), (1 << (fine >> 4)) - 1, f"{when}")
                    self.assertEqual(waves.word("fb", 4, when), fine & 15)

    def test_fine_sweeps_whole_range(self):
        seen = set()
        for case in ("sweep_up", "sweep_down"):
            seen |= {self.waves[case].word("xlogic.fine", 9, when) >> 4 for when in self.samples()}
        self.assertEqual(seen, set(range(32)))

    def test_filter_follows_model(self):
        for case, waves in self.waves.items():
            with self.subTest(case=case):
                done = waves.rise("ratdone")
                self.assertIsNotNone(done)
                # Two DIV flops carry RATDONE across, and the filter loads the
                # preset on the edge that releases it.
                first = int(np.ceil((done - DIV_EDGE) / PERIOD)) + 2
                edges = range(first, EDGES)
                errors = [2 * bin(waves.word("q", 32, DIV_EDGE + n * PERIOD - 0.5e-9)).count("1") - 33
                          for n in edges]
                expected = filter_model(preset("gain", case), preset("fine", case), errors)
                measured = [waves.word("xlogic.fine", 9, DIV_EDGE + n * PERIOD + 1.5e-9) for n in edges]
                self.assertEqual(measured, expected)
                held = [waves.word("xlogic.fine", 9, DIV_EDGE + n * PERIOD + 1.5e-9) for n in range(first)]
                self.assertEqual(set(held), {preset("fine", case)})

    def test_rat_preset_kept_without_search(self):
        for case in ("sweep_up", "sweep_down"):
            waves = self.waves[case]
            with self.subTest(case=case):
                self.assertLess(waves.rise("ratdone"), RESET_RELEASE + 4 * PERIOD)
                for when in self.samples():
                    self.assertEqual(waves.word("rat", 4, when), preset("ratp", case))
                    self.assertEqual(waves.bit("search", when), 0)
                    self.assertEqual(waves.bit("calfail", when), 0)

    def test_rat_search(self):
        for case in ("rat_pass", "rat_fail"):
            waves = self.waves[case]
            with self.subTest(case=case):
                done = waves.rise("ratdone")
                self.assertIsNotNone(done)
                codes = []
                for when in np.arange(RESET_RELEASE + 4 * PERIOD + 4e-9, done, PERIOD):
                    self.assertEqual(waves.bit("search", when), 1)
                    codes.append(waves.word("rat", 4, when))
                self.assertEqual(codes[0], 8)
                steps = {b - a for a, b in zip(codes, codes[1:])}
                self.assertLessEqual(steps, {-1, 0, 1})
                after = done + 2e-9
                final = waves.word("rat", 4, after)
                self.assertEqual(waves.bit("search", after), 0)
                spread = SPREAD[case]
                if case == "rat_pass":
                    self.assertEqual(waves.bit("calfail", after), 0)
                    self.assertLessEqual(abs(replica(final, 0, spread) - 1), 0.01)
                else:
                    self.assertEqual(waves.bit("calfail", after), 1)
                    self.assertEqual(final, 15)
                    self.assertLess(replica(15, 1, spread), 1)
                self.assertEqual(waves.word("rat", 4, STOP - 1e-9), final)


if __name__ == "__main__":
    unittest.main()

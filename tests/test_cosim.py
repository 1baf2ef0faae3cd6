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
INPUT_HEADER = ["VL_DATA(,in_word0,31,0)", "VL_DATA(,in_word1,31,0)", "VL_DATA(,in_word2,31,0)"]
OUTPUT_HEADER = ["VL_DATA(,out_word0,31,0)", "VL_DATA(,out_word1,31,0)", "VL_DATA(,out_word2,31,0)"]

# DECK TIMING
VDD = 1.8
PERIOD = 8e-9
REF_EDGE = 0.5e-9
DIV_EDGE = 2.5e-9
Q_DELAY = 3e-9          # Q changes this long after a DIV edge, as the samplers' outputs do
RESET_RELEASE = 40e-9
BIAS_CYCLES = 128

# FILTER
KP0 = 43
KI0 = 28
INTEG_TOP = 512 - Fraction(1, 2**18)

# REPLICA
REPLICA_BASE, REPLICA_STEP, REPLICA_LEG = 0.823, 0.025, 0.0127

# CASES
# In forced mode every preset bit has its own pattern over the four cases (bit c
# of a pattern is the bit's value in case c), so a stuck or swapped bit changes
# at least one case. The sweeps start near the ends of FINE with gains of 192
# or more, so that FINE crosses every thermometer unit between them. The cold
# starts carry presets that mode 0 must ignore.
FORCED = ["sweep_up", "sweep_down", "lock", "mixed"]
COLD = ["cold_pass", "cold_fail"]
CASES = FORCED + COLD
PRESETS = {
    "band": [0, 23, 57, 35, 5, 5],
    "fine": [23, 482, 307, 105, 100, 100],
    "gain": [194, 243, 47, 184, 30, 30],
    "rat": [10, 11, 4, 7, 3, 3],
}
STOP = {"sweep_up": 6.0e-6, "sweep_down": 4.0e-6, "lock": 1.8e-6, "mixed": 1.8e-6,
        "cold_pass": 1.8e-6, "cold_fail": 1.8e-6}
SPREAD = {"cold_pass": 0.046, "cold_fail": -0.20}


def preset(name, case):
    return PRESETS[name][CASES.index(case)]


def ones_of(case, cycle):
    """Ones in the Q word during the cycle that follows DIV edge `cycle`."""
    if case == "sweep_up":
        return 32
    if case == "sweep_down":
        return 0
    if case == "mixed":
        return (7 * cycle + cycle // 11) % 33
    return 16


def case_file(case):
    edges = int((STOP[case] - DIV_EDGE) / PERIOD)
    lines = [".param preset_mode={} preset_band={} preset_fine={} preset_gain={} preset_rat={} spread={}".format(
        int(case in FORCED), preset("band", case), preset("fine", case), preset("gain", case),
        preset("rat", case), SPREAD.get(case, 0.0))]
    words = [(1 << ones_of(case, cycle)) - 1 for cycle in range(edges + 1)]
    for bit in range(32):
        points = ["0 {}".format(VDD * (words[0] >> bit & 1))]
        for cycle in range(1, edges + 1):
            old, new = words[cycle - 1] >> bit & 1, words[cycle] >> bit & 1
            if old != new:
                start = DIV_EDGE + cycle * PERIOD + Q_DELAY
                points.append("{:.4e} {} {:.4e} {}".format(start, VDD * old, start + 50e-12, VDD * new))
        lines.append("vq{0} Q{0} 0 pwl({1})".format(bit, " ".join(points)))
    return "\n".join(lines) + "\n"


def run_case(case, folder):
    """Runs the check deck for one case and returns the sampled waveforms by name."""
    (folder / "logic_cosim.sp").write_text(WRAPPER.read_text().replace("$ROOT", str(ROOT)))
    (folder / "check_case.sp").write_text(case_file(case))
    deck = DECK.read_text()
    if "tran 0.25n 1.8u" not in deck:
        raise AssertionError("the check deck has no 'tran 0.25n 1.8u' line to set the stop time")
    (folder / "check.sp").write_text(deck.replace("tran 0.25n 1.8u", "tran 0.25n {:.4g}".format(STOP[case])))
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=900)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?im)^\s*error|cannot open|mismatched", log):
        raise AssertionError(f"ngspice failed in case {case}:\n{log[-3000:]}")
    names = re.search(r"(?ms)^wrdata check\.txt(.*?)^\.endc", deck)[1]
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

    def fall_after(self, name, start):
        low = np.nonzero((self.time > start) & (self.volts[name] < VDD / 2))[0]
        return self.time[low[0]] if len(low) else None


def filter_model(gain, start_fine, errors):
    """FINE after each update: floor(integ + Kp*e + 1/2) clamped, then integ += Ki*e clamped."""
    kp = Fraction(KP0 * gain, 2**12)
    ki = Fraction(KI0 * gain, 2**18)
    integ, codes = Fraction(start_fine), []
    for error in errors:
        fine = int(np.floor(integ + kp * error + Fraction(1, 2)))
        codes.append(min(max(fine, 0), 511))
        integ = min(max(integ + ki * error, Fraction(0)), INTEG_TOP)
    return codes


def replica(code, leg, spread):
    return (REPLICA_BASE + REPLICA_STEP * code + REPLICA_LEG * leg) * (1 + spread)


def header_lines(path):
    if not path.exists():
        raise AssertionError(f"{path} is missing: run make cosim")
    return [line.strip() for line in path.read_text().splitlines() if line.startswith("VL_DATA")]


class GeneratedOrder(unittest.TestCase):
    """The shim maps d_cosim nodes to port bits in the order Verilator writes the ports."""

    def test_input_ports(self):
        self.assertEqual(header_lines(BUILD / "inputs.h"), INPUT_HEADER)

    def test_output_ports(self):
        self.assertEqual(header_lines(BUILD / "outputs.h"), OUTPUT_HEADER)


class CasePatterns(unittest.TestCase):

    def test_patterns_tell_bits_apart(self):
        widths = {"band": 6, "fine": 9, "gain": 8, "rat": 4}
        for name, width in widths.items():
            values = [preset(name, case) for case in FORCED]
            patterns = [sum(((value >> bit) & 1) << c for c, value in enumerate(values)) for bit in range(width)]
            self.assertEqual(len(set(patterns)), width, name)
            for pattern in patterns:
                self.assertNotIn(pattern, (0, 0b1111), name)

    def test_model_step(self):
        # At gain 64, Kp is 0.671875, so e = 7 from 100 gives 104.70 and 105; the
        # integrator moves 0.048 a cycle. Downward 95.30 gives 95.
        self.assertEqual(filter_model(64, 100, [7] * 3), [105, 105, 105])
        self.assertEqual(filter_model(64, 100, [-7] * 3), [95, 95, 95])
        self.assertEqual(filter_model(255, 500, [31] * 2), [511, 511])
        # 40 cycles of e = 7 move the integrator 1.91 codes, so FINE reaches 107.
        self.assertEqual(filter_model(64, 100, [7] * 40)[-1], 107)

    def test_model_against_twin(self):
        from model import logic as twin
        generator = np.random.default_rng(4)
        for gain in (1, 47, 64, 194, 255):
            ones = generator.integers(0, 33, 400)
            state = twin.new_state(32, 200, gain, 100, 100)
            state[twin.HOP_ENABLE] = 0
            fines = []
            for value in ones:
                twin.div_cycle(state, int(value))
                fines.append(int(state[twin.FINE]))
            self.assertEqual(fines, filter_model(gain, 200, [2 * int(value) - 33 for value in ones]), gain)


class ThroughNgspice(unittest.TestCase):
    """Presets by the bus master, the filter, the tuning search and LOCK through logic_cosim."""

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

    def edges(self, case):
        return range(int((STOP[case] - DIV_EDGE) / PERIOD))

    def after(self, n):
        """Just after DIV edge n, when the outputs have settled."""
        return DIV_EDGE + n * PERIOD + 1.5e-9

    def before(self, n):
        return DIV_EDGE + n * PERIOD - 0.5e-9

    def first_update(self, case):
        """The DIV edge on which the RELEASED probe rises, the filter's first update."""
        waves = self.waves[case]
        for n in self.edges(case):
            if waves.bit("xlogic.released", self.after(n)):
                return n
        return None

    def test_reset_state(self):
        # Verilator applies the asynchronous reset on the first clock edge of
        # each domain, so the check starts after the first DIV edge. In forced
        # mode the wrapper shows the presets until the first update.
        for case, waves in self.waves.items():
            codes = [(preset("band", case), preset("fine", case), preset("rat", case)) if case in FORCED
                     else (32, 256, 8)]
            with self.subTest(case=case):
                for when in np.arange(DIV_EDGE + 1.5e-9, RESET_RELEASE, PERIOD):
                    band, fine, rat = codes[0]
                    self.assertEqual(waves.word("band", 6, when), band)
                    self.assertEqual(waves.word("xlogic.fine", 9, when), fine)
                    self.assertEqual(waves.word("rat", 4, when), rat)
                    self.assertEqual(waves.word("replica", 4, when), rat)
                    self.assertEqual([waves.bit(name, when) for name in
                                      ("search", "cmpen", "lock", "lol", "calfail", "xlogic.released")],
                                     [0] * 6)

    def test_presets_by_bus_master(self):
        # From the first update on the pins are the logic's own, so BAND, RAT and
        # the replica code must be what the bus master wrote.
        for case in FORCED:
            waves = self.waves[case]
            with self.subTest(case=case):
                first = self.first_update(case)
                self.assertIsNotNone(first)
                self.assertEqual(waves.word("xlogic.fine", 9, self.before(first)), preset("fine", case))
                for n in range(first, self.edges(case)[-1] + 1):
                    when = self.after(n)
                    self.assertEqual(waves.word("band", 6, when), preset("band", case))
                    self.assertEqual(waves.word("rat", 4, when), preset("rat", case))
                    self.assertEqual(waves.word("replica", 4, when), preset("rat", case))
                    self.assertEqual([waves.bit(name, when) for name in ("search", "cmpen", "calfail")], [0, 0, 0])

    def test_band_and_fine_decode(self):
        for case, waves in self.waves.items():
            with self.subTest(case=case):
                for n in self.edges(case):
                    fine = waves.word("xlogic.fine", 9, self.after(n))
                    self.assertEqual(waves.word("ft", 31, self.after(n)), (1 << (fine >> 4)) - 1, f"edge {n}")
                    self.assertEqual(waves.word("fb", 4, self.after(n)), fine & 15)

    def test_fine_sweeps_whole_range(self):
        seen = set()
        for case in ("sweep_up", "sweep_down"):
            seen |= {self.waves[case].word("xlogic.fine", 9, self.after(n)) >> 4 for n in self.edges(case)}
        self.assertEqual(seen, set(range(32)))

    def test_filter_follows_model(self):
        for case in FORCED:
            waves = self.waves[case]
            with self.subTest(case=case):
                first = self.first_update(case)
                self.assertIsNotNone(first)
                edges = range(first, self.edges(case)[-1] + 1)
                errors = [2 * bin(waves.word("q", 32, self.before(n))).count("1") - 33 for n in edges]
                expected = filter_model(preset("gain", case), preset("fine", case), errors)
                measured = [waves.word("xlogic.fine", 9, self.after(n)) for n in edges]
                self.assertEqual(measured, expected)
                self.assertGreater(len(measured), 150)

    def test_lock_rises(self):
        # LOCK is set on the 64th update in the window and crosses two REF flops.
        waves = self.waves["lock"]
        first = self.first_update("lock")
        rise = waves.rise("lock")
        self.assertIsNotNone(rise)
        set_at = DIV_EDGE + (first + 63) * PERIOD
        self.assertGreater(rise, set_at + PERIOD)
        self.assertLess(rise, set_at + 3 * PERIOD + 1e-9)
        for case in ("sweep_up", "sweep_down", "mixed"):
            self.assertIsNone(self.waves[case].rise("lock"), case)

    def test_cold_start_ignores_presets(self):
        for case in COLD:
            waves = self.waves[case]
            with self.subTest(case=case):
                for when in np.arange(RESET_RELEASE, STOP[case] - 1e-9, PERIOD):
                    self.assertEqual(waves.word("band", 6, when), 32)
                    self.assertIn(waves.word("xlogic.fine", 9, when), (256, 208))
                    self.assertEqual(waves.bit("xlogic.released", when), 0)
                    self.assertEqual(waves.bit("lock", when), 0)

    def test_tuning_search(self):
        for case in COLD:
            waves = self.waves[case]
            spread = SPREAD[case]
            with self.subTest(case=case):
                start = waves.rise("cmpen")
                self.assertIsNotNone(start)
                # Bias settle: 128 REF cycles from the first REF edge out of reset
                bias_end = REF_EDGE + 7 * PERIOD + BIAS_CYCLES * PERIOD
                self.assertGreater(start, bias_end - 1e-9)
                self.assertLess(start, bias_end + 2 * PERIOD)
                end = waves.fall_after("cmpen", start)
                self.assertIsNotNone(end)

                codes, changes = [], []
                for when in np.arange(start + 2e-9, end, PERIOD):
                    self.assertEqual(waves.word("rat", 4, when), 8, "the interpolator moved during the search")
                    code = waves.word("replica", 4, when)
                    if codes and code != codes[-1]:
                        changes.append(when)
                    codes.append(code)
                self.assertEqual(codes[0], 8)
                self.assertLessEqual({b - a for a, b in zip(codes, codes[1:])}, {-1, 0, 1})
                # CMPEN covers the last comparison, six REF cycles after the last change.
                self.assertGreater(end, (changes[-1] if changes else start) + 5 * PERIOD)

                after = end + 2e-9
                final = waves.word("rat", 4, after)
                self.assertEqual(waves.word("replica", 4, after), final)
                self.assertEqual(waves.bit("search", after), 0)
                if case == "cold_pass":
                    self.assertEqual(waves.bit("calfail", after), 0)
                    self.assertLessEqual(abs(replica(final, 0, spread) - 1), REPLICA_LEG * (1 + spread))
                else:
                    self.assertEqual(waves.bit("calfail", after), 1)
                    self.assertEqual(final, 15)
                    self.assertLess(replica(15, 1, spread), 1)
                for when in np.arange(after, STOP[case] - 1e-9, PERIOD):
                    self.assertEqual(waves.word("rat", 4, when), final)
                    self.assertEqual(waves.bit("cmpen", when), 0)


if __name__ == "__main__":
    unittest.main()

import tempfile
import unittest
from pathlib import Path

from model.constants import RATIO
from model.plant import ModelError
from tests.logic import plants


class Dies(unittest.TestCase):
    def test_die_holds_its_point_and_steps(self):
        dco = plants.make_die(14.8e6, 112.9e3, (40, 161, 4.0e9), temperature=27.0, drift_ppm=-130.0)
        self.assertAlmostEqual(dco.frequency(40, 161, 27.0), 4.0e9, delta=1.0)
        self.assertAlmostEqual(dco.fine_step(40, 161, 27.0), 112.9e3, delta=0.01 * 112.9e3)
        self.assertAlmostEqual(dco.band_step(40, 1, 161, 27.0), 14.8e6, delta=0.01 * 14.8e6)
        self.assertAlmostEqual(dco.band_step(40, -1, 161, 27.0), -14.8e6, delta=0.01 * 14.8e6)

        # Heating by 10 K lowers the DCO by 1300 ppm.
        ratio = dco.frequency(40, 161, 37.0) / dco.frequency(40, 161, 27.0)
        self.assertAlmostEqual(ratio, 1.0 - 1300e-6, delta=1e-7)

    def test_band_steps_in_codes(self):
        dco = plants.make_die(17.0e6, 100.0e3, (41, 208, 4.0e9))
        up, down = plants.band_steps(dco, 41, 208, 27.0)
        self.assertAlmostEqual(up, 170.0, delta=2.0)
        self.assertAlmostEqual(down, 170.0, delta=2.0)
        self.assertGreater(up, down)  # 1/f^2 makes a step up wider than a step down

    def test_corners_place_their_lock_codes(self):
        for name, figures in plants.CORNERS.items():
            die, tdc, replica = plants.corner_plant(name)
            frequency = die.frequency(figures["lock_band"], figures["lock_fine"], figures["temperature"])
            self.assertAlmostEqual(frequency, 4.0e9, delta=1.0, msg=name)
            self.assertAlmostEqual(tdc.step, figures["tdc_step"], delta=1e-15, msg=name)

    def test_replica_keeps_the_model_bench_codes(self):
        kept = {name: plants.corner_plant(name)[2].kept_code() for name in plants.CORNERS}
        self.assertEqual(kept, {"tt": 7, "ss": 0, "ff": 15})


class Kick(unittest.TestCase):
    def test_kick_stretches_one_period(self):
        die = plants.Die(plants.make_die(14.8e6, 112.9e3, (40, 161, 4.0e9)))
        period = RATIO / die.frequency(40, 161, 27.0)
        die.kick(2e-9)
        self.assertAlmostEqual(RATIO / die.frequency(40, 161, 27.0) - period, 2e-9, delta=1e-18)
        self.assertAlmostEqual(RATIO / die.frequency(40, 161, 27.0), period, delta=1e-18)

    def test_kick_backwards(self):
        die = plants.Die(plants.make_die(14.8e6, 112.9e3, (40, 161, 4.0e9)))
        period = RATIO / die.frequency(40, 161, 27.0)
        die.kick(-1e-12)
        self.assertAlmostEqual(RATIO / die.frequency(40, 161, 27.0) - period, -1e-12, delta=1e-18)


class Ramps(unittest.TestCase):
    def test_rate_changes_keep_the_temperature(self):
        ramp = plants.Ramp(27.0)
        ramp.set_rate(0.0, 1.0e6)
        self.assertAlmostEqual(ramp(10e-6), 37.0)
        ramp.set_rate(10e-6, -0.1e6)
        self.assertAlmostEqual(ramp(10e-6), 37.0)
        self.assertAlmostEqual(ramp(30e-6), 35.0)


class Curves(unittest.TestCase):
    def write(self, lines):
        folder = tempfile.mkdtemp(prefix="curves_")
        path = Path(folder) / "tdc_mismatch_1.txt"
        path.write_text("\n".join(lines) + "\n")
        return path

    def sweep(self, thresholds, start=90.0, step=1.25, stop=330.0):
        lines = ["# delay_ps ones"]
        delay = start
        while delay <= stop:
            lines.append(f"{delay:.4f} {sum(t < delay for t in thresholds)}")
            delay += step
        return lines

    def test_known_thresholds(self):
        thresholds = [100.3 + 7.0 * k for k in range(32)]
        tdc = plants.read_thresholds(self.write(self.sweep(thresholds)))
        for found, true in zip(tdc.thresholds * 1e12, thresholds):
            self.assertAlmostEqual(found, true, delta=0.625)
        self.assertAlmostEqual(tdc.step, 7.0e-12, delta=0.05e-12)
        twin = plants.uniform_twin(tdc)
        self.assertAlmostEqual(twin.step, tdc.step, delta=1e-16)
        self.assertAlmostEqual(twin.thresholds[16], tdc.thresholds[16], delta=1e-16)

    def test_a_jump_of_two_codes_shares_its_interval(self):
        thresholds = [100.3 + 7.0 * k for k in range(32)]
        thresholds[6] = thresholds[5] + 0.2
        tdc = plants.read_thresholds(self.write(self.sweep(thresholds)))
        self.assertLess(tdc.thresholds[5], tdc.thresholds[6])
        self.assertLess(tdc.thresholds[6] - tdc.thresholds[5], 1.25e-12)

    def test_garbled_or_short_sweeps_fail(self):
        lines = self.sweep([100.3 + 7.0 * k for k in range(32)])
        for bad in (lines[:100], lines[:50] + ["151.0 fast"] + lines[51:], lines[:50] + lines[52:51:-1] + lines[51:],
                    lines[:1] + lines[11:]):
            with self.assertRaises(ModelError):
                plants.read_thresholds(self.write(bad))
        with self.assertRaises(OSError):
            plants.read_thresholds(Path(tempfile.mkdtemp()) / "tdc_mismatch_9.txt")


if __name__ == "__main__":
    unittest.main()

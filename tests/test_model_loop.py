import unittest

import numpy as np

from model import constants as c
from model import loop, noise, plant


class ClosedForm(unittest.TestCase):
    def test_first_order_loop_bandwidth(self):
        # Proportional loop without latency: T(z) = k z^-1 / (1 - (1-k) z^-1), whose -3 dB point solves
        # 1 - 2a cos(w) + a^2 = k^2 / 10^(-0.3) with a = 1 - k.
        k = 0.1
        a = 1.0 - k
        omega = np.arccos((1.0 + a * a - k * k / 10.0 ** -0.3) / (2.0 * a))
        expected = omega / (2.0 * np.pi) * c.F_REF
        bandwidth, peaking = loop.bandwidth_and_peaking(k, 0.0, latency=0)
        self.assertAlmostEqual(bandwidth / expected, 1.0, delta=1e-3)
        self.assertLess(peaking, 0.01)

    def test_time_domain_loop_matches_the_closed_form(self):
        g = c.G_NOMINAL
        kp, ki = c.kp(64), c.ki(64)
        cycles = 1 << 13
        reference = np.zeros(cycles + 64)
        reference[64:] = 1.0
        output, _ = loop.run_linear(kp, ki, g, cycles + 64, reference=reference)
        impulse = np.diff(np.concatenate([[0.0], output]))[64:]
        frequency = np.fft.rfftfreq(cycles, c.T_REF)[1:1000]
        measured = np.fft.rfft(impulse)[1:1000]
        expected = loop.closed_loop(frequency, kp * g, ki * g)
        self.assertLess(np.max(np.abs(measured - expected)), 1e-6)

    def test_latency_is_counted(self):
        # Without the capture cycle the same gains give a lower bandwidth and less peaking.
        g = c.G_NOMINAL
        with_latency = loop.bandwidth_and_peaking(c.kp(64) * g, c.ki(64) * g, latency=1)
        without = loop.bandwidth_and_peaking(c.kp(64) * g, c.ki(64) * g, latency=0)
        self.assertGreater(with_latency[0], without[0] * 1.03)
        self.assertGreater(with_latency[1], without[1])

    def test_loop_numbers(self):
        # Kp*G of 0.058 and Ki/Kp of 0.01 with one cycle of latency: near 1.5 MHz and 1 dB.
        g = c.G_NOMINAL
        self.assertAlmostEqual(c.kp(64) * g, 0.058, delta=0.001)
        self.assertAlmostEqual(c.ki(64) / c.kp(64), 0.010, delta=0.0005)
        bandwidth, peaking = loop.bandwidth_and_peaking(c.kp(64) * g, c.ki(64) * g)
        self.assertAlmostEqual(bandwidth * 1e-6, 1.47, delta=0.05)
        self.assertAlmostEqual(peaking, 1.0, delta=0.1)

    def test_gain_error_of_twenty_percent(self):
        g = c.G_NOMINAL
        for scale in (0.8, 1.2):
            bandwidth, peaking = loop.bandwidth_and_peaking(c.kp(64) * g * scale, c.ki(64) * g * scale)
            self.assertTrue(1.1e6 < bandwidth < 1.9e6)
            self.assertLess(peaking, 1.3)

    def test_slow_extracted_step(self):
        # The extracted line's 11 ps step at ss with a 128 kHz fine step: the gain word brings the
        # loop back to its nominal numbers, while a Ki scaled by the word's square would peak near 1.7 dB.
        g = loop.loop_gain(128e3, 11e-12)
        word = round(64 * c.G_NOMINAL / g)
        self.assertEqual(word, 118)
        bandwidth, peaking = loop.bandwidth_and_peaking(c.kp(word) * g, c.ki(word) * g)
        self.assertAlmostEqual(bandwidth * 1e-6, 1.47, delta=0.05)
        self.assertLess(peaking, 1.1)
        scale = word / 64
        _, squared = loop.bandwidth_and_peaking(c.kp(64) * scale * g, c.ki(64) * scale ** 2 * g)
        self.assertGreater(squared, 1.5)

    def test_reference_step_is_followed_with_the_right_sign(self):
        reference = np.zeros(2000)
        reference[10:] = 1.0
        output, _ = loop.run_linear(c.kp(64), c.ki(64), c.G_NOMINAL, 2000, reference=reference)
        self.assertAlmostEqual(output[-1], 1.0, delta=0.01)
        self.assertEqual(output[11], 0.0)      # the error is captured at 10 and acts from 12
        self.assertGreater(output[13], 0.0)


class TdcQuantisation(unittest.TestCase):
    def test_in_band_level_against_equation_one(self):
        # A white reference of three steps rms spreads the phase error over many steps. The
        # difference of a mid-rise and an ideal run with the same reference is the quantisation's
        # own share, whose in-band level must be (2 pi)^2/12 (dt/T_v)^2 / f_R.
        step = 7e-12
        cycles = 1 << 18
        reference = 3.0 * np.random.default_rng(5).standard_normal(cycles)
        quantised, _ = loop.run_linear(c.kp(64), c.ki(64), c.G_NOMINAL, cycles, decoder=loop.MIDRISE,
                                       reference=reference)
        ideal, _ = loop.run_linear(c.kp(64), c.ki(64), c.G_NOMINAL, cycles, decoder=loop.IDEAL,
                                   reference=reference)
        frequency, density = noise.timing_spectrum((quantised - ideal) * step, c.F_REF, 1 << 14)
        band = (frequency > 50e3) & (frequency < 300e3)
        level = 10.0 * np.log10(np.mean(10.0 ** (noise.phase_noise(density[band]) / 10.0)))
        self.assertAlmostEqual(level, loop.in_band_level(step), delta=1.0)
        self.assertAlmostEqual(loop.in_band_level(step), -106.9, delta=0.1)


class DeadZone(unittest.TestCase):
    def rms(self, decoder):
        # A residual frequency of 0.3 fine codes that the integer FINE cannot hold exactly.
        cycles = 40000
        output, _ = loop.run_linear(c.kp(64), c.ki(64), 0.17, cycles, fine_quantised=True, decoder=decoder,
                                    offset=0.3)
        settled = output[cycles // 2:]
        return np.sqrt(np.mean((settled - settled.mean()) ** 2))

    def test_dead_zone_limit_cycle(self):
        # ones - 16 reads zero across a whole step, so the phase wanders over it; the mid-rise
        # error 2*ones - 33 has no zero and holds the phase within a fraction of a step.
        dead_zone = self.rms(loop.DEADZONE)
        mid_rise = self.rms(loop.MIDRISE)
        self.assertGreater(dead_zone, 0.2)
        self.assertLess(mid_rise, 0.1)
        self.assertGreater(dead_zone, 3.0 * mid_rise)


if __name__ == "__main__":
    unittest.main()


class CompiledTdc(unittest.TestCase):
    def test_twin_counts_the_ones_that_the_plant_gives(self):
        thresholds = 300e-12 + (np.arange(32) - 16) * 7e-12
        clears = 1.0e-9 + 55e-12 * np.arange(32)
        for window in (None, (90e-12, 60e-12)):
            tdc = plant.Tdc(thresholds, clears, window)
            dco, _, _ = plant.nominal_plant()
            arrays = loop.PlantArrays(dco, tdc)
            for lateness in np.linspace(-3e-9, 11e-9, 2801):
                self.assertEqual(loop.tdc_ones(arrays.thresholds, arrays.clears, arrays.ref_window, lateness),
                                 tdc.ones(lateness), msg=f"window {window}, lateness {lateness * 1e9:.3f} ns")

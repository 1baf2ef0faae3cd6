import json
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import constants as c
from model import measure, noise, plant, spice

CODES = [0, 1, 2, 4, 8] + [16 * k for k in range(1, 32)] + [511]


def bent_points(ratio=1.5, band=38):
    """A fine curve whose units from 16 on add ratio times the capacitance of the first 16."""
    truth, _, _ = plant.nominal_plant()
    units = np.where(np.arange(c.UNITS) < 16, 1.0, ratio) * truth.unit_weights
    bent = plant.Dco(truth.base, truth.band_weights, units, truth.bit_weights, [27.0], [1.0], 27.0)
    return bent, [(band, code, bent.frequency(band, code)) for code in CODES] + \
        [(b, 256, bent.frequency(b, 256), 1) for b in (63, 62, 60, 56, 48, 32, 0)]


class FineCurve(unittest.TestCase):
    def test_known_bend(self):
        bent, points = bent_points()
        dco = plant.Dco.from_points(points)
        table = dco.fine_table(38)
        self.assertLess(np.max(np.abs(table - bent.fine_table(38))), 1.0)
        below = table[255] - table[254]
        above = table[257] - table[256]
        self.assertAlmostEqual(np.mean(np.diff(table[256:496])) / np.mean(np.diff(table[16:240])), 1.5, delta=0.02)
        self.assertGreater(above, 0)
        self.assertGreater(below, 0)

    def test_table_rises_code_by_code(self):
        _, points = bent_points(ratio=1.0)
        table = plant.Dco.from_points(points).fine_table(38)
        self.assertTrue(np.all(np.diff(table) > 0))
        self.assertAlmostEqual(np.mean(np.diff(table)) * 1e-3, 150.0, delta=5.0)

    def test_falling_curve_fails(self):
        _, points = bent_points()
        swapped = [(b, code, 8e9 - f) + tuple(rest) for b, code, f, *rest in points]
        with self.assertRaises(plant.ModelError):
            plant.Dco.from_points(swapped)

    def test_missing_points_fail(self):
        _, points = bent_points()
        with self.assertRaises(plant.ModelError):
            plant.Dco.from_points([p for p in points if p[1] != 64])
        with self.assertRaises(plant.ModelError):
            plant.Dco.from_points([])

    def test_drift_per_kelvin(self):
        dco, _, _ = plant.nominal_plant(temperature_drift_ppm=-140.0)
        drift = -140e-6
        expected = ((1.0 + 98.0 * drift) / (1.0 - 67.0 * drift) - 1.0) / 165.0 * 1e6
        self.assertAlmostEqual(dco.drift_ppm_per_kelvin(), expected, delta=0.01)
        self.assertLess(dco.frequency(38, 256, 125.0), dco.frequency(38, 256, -40.0))


class Quantiser(unittest.TestCase):
    def test_ones_and_range(self):
        tdc = plant.Tdc.uniform(7e-12, 300e-12)
        self.assertEqual(tdc.ones(300e-12 + 1e-15), 17)
        self.assertEqual(tdc.ones(300e-12 - 1e-15), 16)
        self.assertEqual(tdc.ones(1e-12), 0)
        self.assertEqual(tdc.ones(2e-9), 32)
        self.assertEqual(tdc.ones(5e-9), 0)           # the line resets while REF is low
        self.assertEqual(tdc.word(300e-12 + 8e-12), (1 << 18) - 1)
        self.assertAlmostEqual(tdc.step, 7e-12, delta=1e-16)

    def test_measured_transfer_curve(self):
        thresholds = 300e-12 + (np.arange(32) - 16) * 7e-12
        thresholds[16] += 3e-12
        tdc = plant.Tdc(thresholds)
        self.assertEqual(tdc.ones(thresholds[16] - 1e-13), 16)
        self.assertEqual(tdc.ones(thresholds[16] + 1e-13), 17)

    def test_line_still_clearing_reads_late(self):
        clears = 1.0e-9 + 55e-12 * np.arange(32)
        tdc = plant.Tdc(300e-12 + (np.arange(32) - 16) * 7e-12, clears)
        self.assertEqual(tdc.ones(4e-9 + 0.9e-9), 32)
        self.assertEqual(tdc.ones(4e-9 + 1.9e-9), 15)            # taps 17 to 31 still high
        self.assertEqual(tdc.word(4e-9 + 1.9e-9), ((1 << 32) - 1) ^ ((1 << 17) - 1))
        self.assertEqual(tdc.ones(4e-9 + 2.8e-9), 0)
        self.assertEqual(tdc.ones(300e-12 + 1e-15), 17)

    def test_ref_sampler_reads_no_ones_while_ref_is_low(self):
        clears = 1.0e-9 + 55e-12 * np.arange(32)
        tdc = plant.Tdc(300e-12 + (np.arange(32) - 16) * 7e-12, clears, (90e-12, 60e-12))
        self.assertEqual(tdc.ones(4e-9 + 1.9e-9), 0)
        self.assertEqual(tdc.ones(4e-9 + 50e-12), 32)              # REF low, not yet seen by the sampler
        self.assertEqual(tdc.ones(4e-9 + 70e-12), 0)
        self.assertEqual(tdc.ones(300e-12 + 1e-15), 17)
        self.assertEqual(tdc.ones(80e-12), 0)
        self.assertTrue(tdc.ref_high(100e-12))
        self.assertFalse(tdc.ref_high(80e-12))

    def test_line_not_cleared_by_the_next_edge_holds_its_taps(self):
        clears = 3.9e-9 + 10e-12 * np.arange(32)                   # tap 31 clears 4.21 ns after REF falls
        tdc = plant.Tdc(300e-12 + (np.arange(32) - 16) * 7e-12, clears)
        self.assertEqual(tdc.ones(100e-12), 11)                    # taps 21 to 31 from the last cycle

    def test_garbled_clears_fail(self):
        thresholds = 300e-12 + (np.arange(32) - 16) * 7e-12
        with self.assertRaises(plant.ModelError):
            plant.Tdc(thresholds, np.full(31, 1e-9))
        with self.assertRaises(plant.ModelError):
            plant.Tdc(thresholds, np.full(32, -1e-12))
        with self.assertRaises(plant.ModelError):
            plant.Tdc(thresholds, np.full(32, 4.5e-9))               # clears after it rises again
        with self.assertRaises(plant.ModelError):
            plant.Tdc(thresholds, None, (5e-9, 0.0))

    def test_garbled_thresholds_fail(self):
        with self.assertRaises(plant.ModelError):
            plant.Tdc(np.arange(31) * 7e-12 + 1e-12)
        thresholds = 300e-12 + (np.arange(32) - 16) * 7e-12
        thresholds[[4, 5]] = thresholds[[5, 4]]
        with self.assertRaises(plant.ModelError):
            plant.Tdc(thresholds)
        thresholds[4] = np.nan
        with self.assertRaises(plant.ModelError):
            plant.Tdc(thresholds)


class ReplicaComparator(unittest.TestCase):
    def test_search_result(self):
        self.assertEqual(plant.Replica.from_law().kept_code(), 7)           # 0.998 + 0.0127 > 1
        self.assertEqual(plant.Replica.from_law(spread=0.10).kept_code(), 3)
        low = plant.Replica.from_law(spread=-0.20)
        self.assertEqual(low.compare(15, 1), 0)                              # no code reads high
        self.assertEqual(plant.Replica.from_law(spread=0.30).compare(0, 0), 1)

    def test_garbled_ratios_fail(self):
        with self.assertRaises(plant.ModelError):
            plant.Replica(np.linspace(0.8, 1.2, 15), np.linspace(0.81, 1.21, 15))
        with self.assertRaises(plant.ModelError):
            plant.Replica(np.linspace(1.2, 0.8, 16), np.linspace(1.21, 0.81, 16))


class Parameters(unittest.TestCase):
    def test_round_trip_and_missing_parts(self):
        dco, tdc, replica = plant.nominal_plant()
        parameters = json.loads(json.dumps(plant.parameters_of(dco, tdc, replica)))
        again, _, _ = plant.plant_from_parameters(parameters)
        self.assertAlmostEqual(again.frequency(38, 256, 27.0), dco.frequency(38, 256, 27.0), delta=1.0)
        clears = 1.0e-9 + 55e-12 * np.arange(32)
        measured = plant.Tdc(tdc.thresholds, clears, (90e-12, 60e-12))
        again = json.loads(json.dumps(plant.parameters_of(dco, measured, replica)))
        _, tdc_again, _ = plant.plant_from_parameters(again)
        self.assertEqual(tdc_again.ref_window, (90e-12, 60e-12))
        self.assertEqual(tdc_again.ones(4e-9 + 1.9e-9), 0)
        del parameters["tdc"]
        with self.assertRaises(plant.ModelError):
            plant.plant_from_parameters(parameters)
        parameters = plant.parameters_of(dco, tdc, replica)
        parameters["dco"]["unit_weights"] = "garbled"
        with self.assertRaises(plant.ModelError):
            plant.plant_from_parameters(parameters)


class Waveforms(unittest.TestCase):
    def test_frequency_of_a_sampled_sine(self):
        time = np.arange(0.0, 4e-9, 5e-12)
        edges = spice.rising_crossings(time, np.sin(2 * np.pi * 4.01e9 * time + 0.3))
        self.assertAlmostEqual(spice.window_frequency(edges, 0.0, 4e-9) / 4.01e9, 1.0, delta=1e-7)
        with self.assertRaises(plant.ModelError):
            spice.window_frequency(edges, 0.0, 0.3e-9)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            path.write_text("time v(a)\n0 1\n1e-12 oops\n")
            with self.assertRaises(plant.ModelError):
                spice.read_columns(path, 1)
            with self.assertRaises(plant.ModelError):
                spice.read_columns(Path(folder) / "missing.txt", 1)

    def edges(self, switch, jump, creep, tau):
        # Frequency steps at switch, then starts creep below its final value and settles with tau.
        step = 1e-13
        time = np.arange(0.0, 30e-9, step)
        final = 4.015e9
        frequency = np.where(time < switch, 4.0e9, final + creep * np.exp(-(time - switch) / tau))
        phase = np.cumsum(frequency) * step
        phase[time >= switch] += jump
        return time[np.nonzero(np.diff(np.floor(phase)) > 0)[0] + 1], final

    def test_hop_delay_of_a_creeping_band(self):
        edges, final = self.edges(10e-9, 0.0, -3e6, 2e-9)
        delay, _, _ = measure.hop_delay(edges, 10e-9, 12e-9, 6e-9)
        self.assertAlmostEqual(delay * 1e12, 3e6 * 2e-9 / final * 1e12, delta=0.05)
        edges, final = self.edges(10e-9, 0.0, 3e6, 2e-9)
        delay, _, _ = measure.hop_delay(edges, 10e-9, 12e-9, 6e-9)
        self.assertLess(delay, -1e-12)

    def smooth_edges(self, switch, creep, tau, final=4.015e9):
        # Edges placed by interpolation of the phase, so that the frequency reads to a few hertz.
        time = np.arange(0.0, 30e-9, 1e-12)
        frequency = np.where(time < switch, 4.0e9, final + creep * np.exp(-(time - switch) / tau))
        phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2) * 1e-12])
        return np.interp(np.arange(1, np.floor(phase[-1])), phase, time), final

    def test_retimed_band_change_is_read_after_the_switch(self):
        # The change comes at 6 ns and the bank takes it at the DIV edge at 10 ns, then creeps.
        edges, final = self.smooth_edges(10e-9, -3e6, 1.5e-9)
        divider = np.array([2e-9, 10e-9, 18e-9, 26e-9])
        change = measure.band_change(edges, divider, 6e-9, 22.5e-9, 8.5e-9, 1.5e-9)
        self.assertAlmostEqual(change["switch"] * 1e9, 10.0, delta=1e-6)
        self.assertAlmostEqual(change["old"], 4.0e9, delta=2e3)
        self.assertAlmostEqual(change["new"], final, delta=50e3)
        self.assertAlmostEqual(change["delay"] * 1e12, 3e6 * 1.5e-9 / final * 1e12, delta=0.1)
        from_change = spice.window_frequency(edges, 13e-9, 14.5e-9)
        self.assertLess(from_change, final - 200e3)

    def test_band_change_missed_by_the_first_edge(self):
        # The first DIV edge comes too soon after the change, so the bank takes it one edge later.
        edges, final = self.smooth_edges(14.1e-9, 0.0, 1e-9)
        divider = np.array([6.1e-9, 14.1e-9, 22.1e-9])
        change = measure.band_change(edges, divider, 6e-9, 23e-9, 8.5e-9, 1.5e-9)
        self.assertAlmostEqual(change["switch"] * 1e9, 14.1, delta=1e-6)
        self.assertAlmostEqual(change["new"], final, delta=5e3)
        with self.assertRaises(plant.ModelError):
            measure.band_change(edges, divider, 6e-9, 19e-9, 8.5e-9, 1.5e-9)

    def test_impulse_sensitivity_of_known_steps(self):
        period = 250e-12
        kicks = 1e-9 + np.arange(6) * (1.0e-9 + period / 6)
        shifts = np.array([1.0, -2.0, 0.5, 3.0, -1.0, 0.0]) * 1e-15
        count = np.arange(60)
        edges = 0.1e-9 + count * period
        for kick, shift in zip(kicks, shifts):
            edges = edges + np.where(edges > kick, shift, 0.0)
        sensitivity, phases, measured = measure.impulse_sensitivity(edges, kicks, 2e-15, 0.3e-9, 1e-9)
        self.assertTrue(np.allclose(sensitivity * 2e-15, shifts, atol=1e-19))
        self.assertAlmostEqual(measured, period, delta=1e-18)
        self.assertTrue(np.all((phases >= 0) & (phases < 1)))

    def test_band_frequencies_and_widest_opening(self):
        dco, _, _ = plant.nominal_plant()
        points = [(b, 256, dco.frequency(b, 256)) for b in (63, 62, 60, 56, 48, 32, 0)]
        coarse = measure.band_frequencies(points)
        self.assertLess(np.max(np.abs(coarse - [dco.frequency(b, 256) for b in range(64)])), 1.0)
        with self.assertRaises(plant.ModelError):
            measure.band_frequencies(points[:-1])
        self.assertEqual(measure.widest_opening(36, 43), 39)
        self.assertEqual(measure.widest_opening(20, 27), 23)
        self.assertEqual(measure.widest_opening(49, 55), 51)

    def test_tdc_thresholds_from_ramps(self):
        time = np.arange(0.0, 3e-9, 1e-12)
        ramp = lambda start: np.clip((time - start) / 40e-12, 0.0, 1.0) * 1.8
        taps = [ramp(1.3e-9 + k * 7e-12) for k in range(32)]
        clocks = {"ck0": ramp(2.35e-9), "ck1": ramp(2.352e-9)}
        branches = ["ck0"] * 16 + ["ck1"] * 16
        thresholds = measure.tdc_thresholds(time, ramp(1.0e-9), taps, ramp(2.2e-9), clocks, branches, 0.5e-9, 0.9)
        expected = 150.0 + 7.0 * np.arange(32) - 2.0 * (np.arange(32) >= 16)
        self.assertLess(np.max(np.abs(thresholds * 1e12 - expected)), 0.05)
        self.assertAlmostEqual(thresholds[0] * 1e12, 150.0, delta=0.1)
        self.assertAlmostEqual(thresholds[16] * 1e12, 260.0, delta=0.1)


    def test_tdc_clears_and_ref_window_from_ramps(self):
        time = np.arange(0.0, 12e-9, 1e-12)
        ramp = lambda start: np.clip((time - start) / 40e-12, 0.0, 1.0) * 1.8
        pulse = lambda rise, fall: ramp(rise) - ramp(fall)
        taps = [pulse(1.3e-9 + k * 7e-12, 6.0e-9 + k * 50e-12) for k in range(32)]
        clocks = {"ck0": ramp(2.35e-9), "ck1": ramp(2.352e-9)}
        branches = ["ck0"] * 16 + ["ck1"] * 16
        ref = pulse(1.0e-9, 5.0e-9)
        clears = measure.tdc_clears(time, ref, taps, ramp(2.2e-9), clocks, branches, 0.5e-9, 0.9)
        expected = 1000.0 - 150.0 + 50.0 * np.arange(32) - 2.0 * (np.arange(32) >= 16)
        self.assertLess(np.max(np.abs(clears * 1e12 - expected)), 0.05)
        rise, fall = measure.ref_window(time, ref, pulse(1.1e-9, 5.08e-9), ramp(2.2e-9), ramp(2.3e-9), 0.5e-9, 0.9)
        self.assertAlmostEqual(rise * 1e12, 100.0 - 100.0, delta=0.05)
        self.assertAlmostEqual(fall * 1e12, 80.0 - 100.0, delta=0.05)
        with self.assertRaises(plant.ModelError):
            measure.tdc_clears(time, ref, taps[:31] + [ramp(1.5e-9)], ramp(2.2e-9), clocks, branches, 0.5e-9, 0.9)


class Noise(unittest.TestCase):
    def test_walk_coefficient_of_a_flat_sensitivity(self):
        phases = np.linspace(0.0, 1.0, 20, endpoint=False)
        coefficient = noise.walk_coefficient(np.full(20, 3e2), phases, np.full(16, 4e-22),
                                             np.linspace(0.0, 1.0, 16, endpoint=False))
        self.assertAlmostEqual(coefficient / (9e4 * 4e-22 / 2.0), 1.0, delta=1e-9)

    def test_integrated_white_timing(self):
        # White timing of 1 ps rms sampled at 500 MHz: 40 MHz of 250 MHz holds 0.16 of its power.
        timing = 1e-12 * np.random.default_rng(3).standard_normal(1 << 20)
        frequency, density = noise.timing_spectrum(timing, 500e6, 1 << 14)
        self.assertAlmostEqual(noise.integrate(frequency, density) * 1e12, np.sqrt(0.16 - 0.00004), delta=0.01)


if __name__ == "__main__":
    unittest.main()

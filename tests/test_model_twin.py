import unittest

import numpy as np

from model import plant, runs


def nominal_parameters():
    dco, tdc, replica = plant.nominal_plant()
    return dict(plant.parameters_of(dco, tdc, replica), temperature=27.0), tdc


class PhaseStep(unittest.TestCase):
    def test_reference_step_response(self):
        parameters, tdc = nominal_parameters()
        interval = runs.predict_step(parameters, 20.0, 300)
        lock = tdc.lock_delay * 1e12

        # REF 20 ps later shortens t_DIV - t_REF at once, and the loop brings it back.
        self.assertAlmostEqual(interval[0], lock - 20.0, delta=4.0)
        self.assertLess(np.min(interval[:20]), lock - 16.0)
        self.assertLess(np.max(np.abs(interval[-50:] - lock)), 4.0)
        later = runs.predict_step(parameters, -20.0, 300)
        self.assertAlmostEqual(later[0], lock + 20.0, delta=4.0)

    def test_step_scales_with_its_size(self):
        parameters, tdc = nominal_parameters()
        lock = tdc.lock_delay * 1e12
        small = runs.predict_step(parameters, 20.0, 100) - lock
        large = runs.predict_step(parameters, 40.0, 100) - lock
        self.assertAlmostEqual(np.min(large) / np.min(small), 2.0, delta=0.3)


class Ramp(unittest.TestCase):
    def test_ramp_on_the_plan_numbers(self):
        parameters, _ = nominal_parameters()
        result = runs.ramp(parameters)
        self.assertEqual(result["lol_count"], 0)
        self.assertGreaterEqual(result["hops"], 4)
        self.assertLess(result["peak_error_ps"], 25.0)

    def test_wrong_learnt_step_shows_in_the_peak(self):
        # A hop whose learnt step is 30 codes off shows as a larger peak, so the ramp's peak does
        # see the hops.
        parameters, _ = nominal_parameters()
        dco, tdc, _ = plant.plant_from_parameters(parameters)
        state = runs.lock_state(parameters, dco, tdc, -40.0)
        right = runs.ramp(parameters, state=state)["peak_error_ps"]
        state["step_up"] += 30
        wrong = runs.ramp(parameters, state=state)["peak_error_ps"]
        self.assertGreater(wrong, right + 5.0)


if __name__ == "__main__":
    unittest.main()

import tempfile
import unittest

from model import cocotb_run, plant


class LockThroughTheLogic(unittest.TestCase):
    def test_reset_to_lock_on_the_plan_numbers(self):
        # The plant at 150 kHz and 7 ps needs unity gain and 100-code band steps, so gain_cal and the
        # learning hop must find those.
        dco, tdc, replica = plant.nominal_plant()
        cases = [{"temperature": 27.0, "div_phase": 0.3, "limit": 40e-6, "hold": 1e-6}]
        with tempfile.TemporaryDirectory() as folder:
            results, seconds = cocotb_run.run_lock(plant.parameters_of(dco, tdc, replica), cases, folder)
        result = results[0]
        self.assertTrue(result["locked"])
        self.assertLess(result["lock_time"], 20e-6)
        self.assertAlmostEqual(result["gain"], 64, delta=3)
        self.assertAlmostEqual(result["step_up"], 100, delta=3)
        self.assertAlmostEqual(result["step_down"], 100, delta=3)
        self.assertEqual(result["lol"], 0)
        self.assertEqual(result["cal_fail"], 0)
        self.assertGreater(len(result["trace"]["time"]), 1000)


if __name__ == "__main__":
    unittest.main()

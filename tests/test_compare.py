import os
import subprocess
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import compare  # noqa: E402
import loop_tools as tools  # noqa: E402
from model.plant import nominal_plant, parameters_of  # noqa: E402


class Responses(unittest.TestCase):

    def test_transistor_response_against_the_interval_before_the_step(self):
        references = 8e-9 * np.arange(8) + 0.1e-9
        intervals = np.array([300, 300.5, 300, 244, 250, 258, 266, 272]) * 1e-12
        response = compare.transistor_response(references + intervals, references, 3, 5)
        np.testing.assert_allclose(response * 1e12, [-56, -50, -42, -34, -28], atol=1e-6)
        with self.assertRaises(tools.BenchError):
            compare.transistor_response(references + intervals, references, 3, 6)
        with self.assertRaises(tools.BenchError):
            compare.transistor_response(references + intervals, references, 0, 5)

    def test_step_error_in_both_orders(self):
        model = np.array([-56.0, -50.0, -42.0, -34.0]) * 1e-12
        worse_early = model + np.array([5.6, 0.0, -2.0, 0.0]) * 1e-12
        worse_late = model + np.array([2.0, 0.0, 0.0, -5.6]) * 1e-12
        self.assertAlmostEqual(compare.step_error_pct(worse_early, model, 56e-12), 10.0, places=9)
        self.assertAlmostEqual(compare.step_error_pct(worse_late, model, 56e-12), 10.0, places=9)
        self.assertAlmostEqual(compare.step_error_pct(model, worse_late, 56e-12), 10.0, places=9)
        self.assertAlmostEqual(compare.step_error_pct(model, model, -56e-12), 0.0, places=9)
        # a response twice as slow as the model's is far outside the limit
        self.assertGreater(compare.step_error_pct(model / 2, model, 56e-12), 20.0)

    def test_garbled_responses_fail(self):
        model = np.array([-56.0, -50.0]) * 1e-12
        with self.assertRaises(tools.BenchError):
            compare.step_error_pct(model[:1], model, 56e-12)
        with self.assertRaises(tools.BenchError):
            compare.step_error_pct([], [], 56e-12)
        with self.assertRaises(tools.BenchError):
            compare.step_error_pct([np.nan, 0.0], model, 56e-12)
        with self.assertRaises(tools.BenchError):
            compare.step_error_pct(model, model, 0.0)


class ModelResponse(unittest.TestCase):
    """The model's step response on the plan's nominal plant (7 ps TDC step, 150 kHz fine step)."""

    @classmethod
    def setUpClass(cls):
        dco, tdc, replica = nominal_plant()
        cls.parameters = dict(parameters_of(dco, tdc, replica), temperature=27.0)
        band = int(np.argmin([abs(dco.frequency(b, 256, 27.0) - 4e9) for b in range(64)]))
        cls.lock = {"band": band, "fine": int(np.argmin(np.abs(dco.fine_table(band, 27.0) - 4e9))), "gain": 64}
        cls.response = compare.model_response(cls.parameters, cls.lock, 56e-12, 30)

    def test_first_edge_takes_the_whole_step(self):
        self.assertAlmostEqual(self.response[0] * 1e12, -56.0, delta=1.0)

    def test_the_loop_pulls_back(self):
        self.assertEqual(len(self.response), 30)
        self.assertGreater(self.response[-1], 0.5 * self.response[0])
        self.assertLess(self.response[-1], 0.0)

    def test_an_earlier_reference_lengthens_the_interval(self):
        opposite = compare.model_response(self.parameters, self.lock, -56e-12, 30)
        self.assertAlmostEqual(opposite[0] * 1e12, 56.0, delta=1.0)


class CommandBench(unittest.TestCase):

    def test_bench_fails_outside_signoff(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "compare.py")], env=environment,
                                capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()

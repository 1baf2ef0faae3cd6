import json
import os
from pathlib import Path

import cocotb

from .closed_loop import ClosedLoop
from .constants import T_REF
from .plant import plant_from_parameters

GAIN, STATUS, STEP_UP, STEP_DOWN = 0x1, 0x2, 0x7, 0x8


@cocotb.test()
async def lock_from_reset(dut):
    """Each case resets the logic against the plants and waits for LOCK."""
    settings = json.loads(Path(os.environ["MODEL_SETTINGS"]).read_text())
    dco, tdc, replica = plant_from_parameters(settings)
    results = []
    for number, case in enumerate(settings["cases"]):
        start = (int(cocotb.utils.get_sim_time("fs")) * 1e-15) + 2e-9
        loop = ClosedLoop(dut, dco, tdc, replica, temperature=case["temperature"], ref_start=start,
                          div_start=start + case["div_phase"] * T_REF)
        loop.start()
        await loop.reset()
        locked = await loop.run_until(lambda: int(dut.lock.value) == 1, case["limit"])
        result = {"locked": locked is not None, "lock_time": None if locked is None else locked - loop.reset_release,
                  "band": int(dut.band.value), "fine": int(dut.fine.value), "cal_fail": int(dut.cal_fail.value),
                  "lol": int(dut.lol.value)}
        if locked is not None:
            await loop.run_until(lambda: False, case.get("hold", 0.0))
            result["lol"] = int(dut.lol.value)
            result["gain"] = await loop.read(GAIN)
            result["step_up"] = await loop.read(STEP_UP)
            result["step_down"] = await loop.read(STEP_DOWN)
            result["status"] = await loop.read(STATUS)
            result["band"] = int(dut.band.value)
            result["fine"] = int(dut.fine.value)
        if number == 0:
            result["trace"] = {key: list(values) for key, values in loop.records.items()}
            result["trace"]["release"] = loop.reset_release
        loop.stop()
        results.append(result)
    Path(os.environ["MODEL_RESULT"]).write_text(json.dumps(results))

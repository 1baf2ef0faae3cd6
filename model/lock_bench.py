import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from .closed_loop import ClosedLoop
from .constants import T_REF
from .plant import plant_from_parameters, tdc_from_part

GAIN, STATUS, STEP_UP, STEP_DOWN = 0x1, 0x2, 0x7, 0x8


@cocotb.test()
async def lock_from_reset(dut):
    """Each case resets the logic against the plants and waits for LOCK. A case may carry the TDC
    measured at its own temperature and a placed release."""
    settings = json.loads(Path(os.environ["MODEL_SETTINGS"]).read_text())
    dco, corner_tdc, replica = plant_from_parameters(settings)
    results = []
    for number, case in enumerate(settings["cases"]):
        start = (int(cocotb.utils.get_sim_time("fs")) * 1e-15) + 2e-9
        tdc = tdc_from_part(case["tdc"]) if "tdc" in case else corner_tdc
        release = tuple(case["release"]) if "release" in case else None
        loop = ClosedLoop(dut, dco, tdc, replica, temperature=case["temperature"], ref_start=start,
                          div_start=start + case["div_phase"] * T_REF, release=release)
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
        if loop.released_at is not None:
            fall = loop.last_ref_edge(loop.released_at) + 0.5 * T_REF
            result["release_after_fall"] = loop.released_at - fall
        if number == 0:
            result["trace"] = {key: list(values) for key, values in loop.records.items()}
            result["trace"]["release"] = loop.reset_release
        loop.stop()
        results.append(result)

        # A case that ends at its limit stops in the read-only phase, where no pin may be driven.
        await Timer(1, "ns")
    Path(os.environ["MODEL_RESULT"]).write_text(json.dumps(results))

import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import logic as twin

CYCLES = int(os.environ.get("TWIN_CYCLES", "50000"))

# PLANT
# DIV lateness against the lock point moves each cycle by the DCO's period
# error times 32. BAND reaches the bank one DIV edge after the logic sets it.
F_TARGET = 4.0e9
BAND_HZ = 16.0e6
FINE_HZ = 150.0e3
TDC_STEP = 7e-12

# FORCED START
BAND, FINE, GAIN, STEP_UP, STEP_DOWN = 32, 256, 64, 107, 107

# SCHEDULE (cycle counts from the first filter update)
DRIFT_UP_AT = 2000        # DCO falls, FINE climbs, bands hop up
DRIFT_DOWN_AT = 20000     # DCO rises, bands hop down
PHASE_JUMP_AT = 30000     # TDC held at its end: LOL
LOL_CLEAR_AT = 33000
RANDOM_AT = 38000         # random words: clamps and both TDC ends
PLANT_AGAIN_AT = 40000
LOL_CLEAR_AGAIN_AT = 41000
HOP_OFF_AT = 42000        # FINE rails with hops off: LOL from the rail
DRIFT_HZ = 6.4e3          # per cycle


def tdc_ones(lateness):
    value = int(lateness // TDC_STEP) + 17
    return min(max(value, 0), 32)


def word(ones):
    return (1 << ones) - 1


async def write_register(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.ref_clk)
    dut.reg_we.value = 0


def rtl_fields(dut):
    return {
        "fine": int(dut.fine.value),
        "band": int(dut.band.value),
        "lock": int(dut.div_lock.value),
        "lol": int(dut.div_lol.value),
        "acquire": int(dut.u_pi_filter.acquire.value),
        "integ": int(dut.u_pi_filter.integ.value),
    }


def twin_fields(state):
    return {
        "fine": int(state[twin.FINE]),
        "band": int(state[twin.BAND]),
        "lock": int(state[twin.LOCK]),
        "lol": int(state[twin.LOL]),
        "acquire": int(state[twin.ACQUIRE]),
        "integ": int(state[twin.INTEG]),
    }


@cocotb.test()
async def twin_follows_rtl(dut):
    """The twin matches pufloc_logic at every DIV edge, hops, LOL and clamps included."""
    generator = random.Random(17)
    dut.rst_n.value = 1
    dut.cmp.value = 0
    dut.dcc_cmp.value = 0
    dut.q.value = word(16)
    dut.q_ref.value = 1
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    dut.div_clk.value = 0
    cocotb.start_soon(Clock(dut.ref_clk, 8, unit="ns").start())
    await Timer(2, unit="ns")
    cocotb.start_soon(Clock(dut.div_clk, 8, unit="ns").start())

    dut.rst_n.value = 0
    await Timer(40, unit="ns")
    dut.rst_n.value = 1
    for _ in range(3):
        await RisingEdge(dut.ref_clk)
    for address, data in ((3, BAND), (4, FINE & 255), (5, FINE >> 8), (1, GAIN), (7, STEP_UP),
                          (8, STEP_DOWN), (0, 0x1D)):
        await write_register(dut, address, data)

    state = None
    cycle = 0
    lateness = 2e-12
    drift = 0.0
    offset = 0.0
    bank_band = BAND
    counts = {"hops": 0, "lol": 0, "lock": 0, "boost": 0, "fine_rail": 0, "tdc_end": 0}
    mismatches = []
    previous_band = BAND

    while cycle < CYCLES:
        await FallingEdge(dut.div_clk)

        # COMPARE THE LAST EDGE
        if state is not None:
            rtl, model = rtl_fields(dut), twin_fields(state)
            if rtl != model:
                mismatches.append((cycle, rtl, model))
                if len(mismatches) >= 5:
                    break
            counts["lock"] += rtl["lock"]
            counts["lol"] += rtl["lol"]
            counts["boost"] += rtl["acquire"]
            counts["fine_rail"] += rtl["fine"] in (0, 511)
            counts["hops"] += rtl["band"] != previous_band
            previous_band = rtl["band"]
            cycle += 1

        # CAPTURE AND PLANT
        ones = tdc_ones(lateness)
        if RANDOM_AT <= cycle < PLANT_AGAIN_AT:
            ones = generator.choice((0, 32, generator.randrange(33)))
        if cycle == PLANT_AGAIN_AT:
            lateness = 0.0
        counts["tdc_end"] += ones in (0, 32)
        dut.q.value = word(ones)

        if cycle == DRIFT_UP_AT:
            drift = -DRIFT_HZ
        elif cycle == DRIFT_DOWN_AT:
            drift = DRIFT_HZ
        elif cycle == RANDOM_AT:
            drift = 0.0
        elif cycle == PHASE_JUMP_AT:
            lateness += 3e-9
        elif cycle == HOP_OFF_AT:
            drift = -4 * DRIFT_HZ
            cocotb.start_soon(write_register(dut, 0, 0x0D))
        elif cycle in (LOL_CLEAR_AT, LOL_CLEAR_AGAIN_AT):
            cocotb.start_soon(write_register(dut, 2, 0x02))
        offset += drift
        frequency = (F_TARGET + (bank_band - BAND) * BAND_HZ + (int(dut.fine.value) - FINE) * FINE_HZ
                     + offset)
        lateness += 32.0 / frequency - 8e-9
        bank_band = int(dut.band.value)

        # TWIN FOR THE NEXT EDGE
        if state is None and int(dut.div_hold.value) == 0:
            assert int(dut.div_track.value) == 1, "tracking lags the release of the datapath"
            state = twin.new_state(int(dut.band.value), int(dut.fine.value), int(dut.u_gain_cal.gain.value),
                                   int(dut.div_step_up.value), int(dut.div_step_down.value))
        if state is not None:
            state[twin.HOP_ENABLE] = int(dut.div_hop.value) & (1 - int(dut.div_freeze.value))
            if int(dut.u_lock_detect.lol_clear.value):
                twin.clear_lol(state)
            twin.div_cycle(state, ones)

    dut._log.info("%d cycles compared; %s", cycle, counts)
    assert not mismatches, f"twin and RTL differ: {mismatches}"
    assert cycle >= CYCLES
    assert counts["hops"] >= 8 and counts["lock"] > 0 and counts["lol"] > 0 and counts["boost"] > 0
    assert counts["fine_rail"] > 0 and counts["tdc_end"] > 0

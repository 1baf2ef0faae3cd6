import numpy as np

from . import constants as c
from . import noise
from .loop import PlantArrays, bandwidth_and_peaking, loop_gain, run_twin, twin
from .plant import ModelError, plant_from_parameters

RAMP_RATE = 5e3            # kelvin a second
RAMP_START = -40.0
RAMP_STOP = 125.0
JITTER_CYCLES = 1 << 20
JITTER_SUBSTEPS = 4
JITTER_SEGMENT = 1 << 17
SETTLE_CYCLES = 4096


# LOCK POINT

def lock_codes(dco, temperature):
    """Band that holds 4 GHz nearest the middle of its fine range, and the fine code nearest 4 GHz."""
    middle = c.FINE_CODES // 2
    band = int(np.argmin([abs(dco.frequency(b, middle, temperature) - c.F_TARGET) for b in range(c.BANDS)]))
    fine = int(np.argmin(np.abs(dco.fine_table(band, temperature) - c.F_TARGET)))
    return band, fine


def gain_word(dco, tdc, band, fine, temperature):
    """What gain_cal aims at: 64 * G_nominal / G_measured, 8 bits."""
    measured = loop_gain(dco.fine_step(band, fine, temperature), tdc.local_step())
    return int(np.clip(round(c.UNITY_GAIN * c.G_NOMINAL / measured), 1, 255))


def learnt_steps(dco, band, fine, temperature):
    """Band steps in fine codes, as the learning hop finds them."""
    step = dco.fine_step(band, fine, temperature)
    up = dco.band_step(band, 1, fine, temperature) / step
    down = -dco.band_step(band, -1, fine, temperature) / step
    return int(round(up)), int(round(down))


def lock_state(parameters, dco, tdc, temperature):
    """Codes, gain and learnt steps from parameters where the logic gave them, else from the plant."""
    locked = parameters.get("lock", {})
    band, fine = lock_codes(dco, temperature)
    band = int(locked.get("band", band))
    fine = int(locked.get("fine", fine))
    up, down = learnt_steps(dco, band, fine, temperature)
    gain = int(locked.get("gain", gain_word(dco, tdc, band, fine, temperature)))
    return {"band": band, "fine": fine, "gain": gain, "step_up": int(locked.get("step_up", up)),
            "step_down": int(locked.get("step_down", down))}


def new_twin(state):
    return twin.new_state(state["band"], state["fine"], state["gain"], state["step_up"], state["step_down"])


# BANDWIDTH AND PEAKING

def bandwidth_figures(dco, tdc, band, fine, gain, temperature):
    g = loop_gain(dco.fine_step(band, fine, temperature), tdc.local_step())
    bandwidth, peaking = bandwidth_and_peaking(c.kp(gain) * g, c.ki(gain) * g)
    return {"bandwidth_mhz": bandwidth * 1e-6, "peaking_db": peaking, "loop_gain": g}


# TEMPERATURE RAMP

def ramp(parameters, state=None, rate=RAMP_RATE, start=RAMP_START, stop=RAMP_STOP):
    """Lock at the cold end, then the ramp with the logic's twin; peak error counted while locked."""
    dco, tdc, _ = plant_from_parameters(parameters)
    state = lock_state(parameters, dco, tdc, start) if state is None else state
    cycles = int(round((stop - start) / rate * c.F_REF))
    run = run_twin(PlantArrays(dco, tdc), new_twin(state), tdc.lock_delay, cycles, temperature=start, rate=rate)
    return {"lol_count": int(run["lol_cycle"] >= 0), "peak_error_ps": run["peak"] * 1e12, "hops": run["hops"],
            "lol_cycle": run["lol_cycle"], "cycles": cycles, "run": run, "state": state}


# JITTER

def jitter(parameters, coefficient, state=None, temperature=27.0, seed=1, cycles=JITTER_CYCLES):
    """Output timing of a seeded run in lock with both quantisers and the DCO's random walk,
    integrated from 10 kHz to 40 MHz. An estimate: the noise is sized from .noise and the kicks."""
    dco, tdc, _ = plant_from_parameters(parameters)
    state = lock_state(parameters, dco, tdc, temperature) if state is None else state
    total = cycles + SETTLE_CYCLES
    run = run_twin(PlantArrays(dco, tdc), new_twin(state), tdc.lock_delay, total, temperature=temperature,
                   walk_sigma=np.sqrt(coefficient), seed=seed, substeps=JITTER_SUBSTEPS)
    timing = run["phase"][SETTLE_CYCLES * JITTER_SUBSTEPS:]
    if run["lol_cycle"] >= 0:
        raise ModelError("the loop lost lock in the jitter run")
    frequency, density = noise.timing_spectrum(timing, c.F_REF * JITTER_SUBSTEPS, JITTER_SEGMENT)
    return {"jitter_ps": noise.integrate(frequency, density) * 1e12, "frequency": frequency,
            "density": density, "state": state}


# PHASE STEP

def predict_step(parameters, step_ps, cycles, settle=512):
    """DIV-to-REF interval t_DIV - t_REF (ps) at each DIV edge after the reference moves step_ps later.

    The loop starts in lock at the parameters' lock codes (or those nearest 4 GHz), runs settle
    cycles, and then the step comes. Element 0 is the first edge after the step.
    """
    dco, tdc, _ = plant_from_parameters(parameters)
    temperature = float(parameters.get("temperature", dco.reference_temperature))
    state = lock_state(parameters, dco, tdc, temperature)
    run = run_twin(PlantArrays(dco, tdc), new_twin(state), tdc.lock_delay, settle + int(cycles),
                   temperature=temperature, step_cycle=settle, step_size=step_ps * 1e-12)
    if not run["lock"][settle - 1]:
        raise ModelError("the loop was not in lock when the step came")
    return run["lateness"][settle:] * 1e12

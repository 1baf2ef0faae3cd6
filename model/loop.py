import numpy as np
from numba import njit

from .constants import F_REF, F_TARGET, LOCK_TAP, RATIO, T_REF

from . import logic as twin


# CLOSED FORM

def open_loop(frequency, loop_kp, loop_ki, latency=1):
    """L(z) = G*(Kp + Ki*z^-1/(1 - z^-1)) * z^-(1+latency) / (1 - z^-1), gains times G."""
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / F_REF)
    filter_gain = loop_kp + loop_ki * z_inverse / (1.0 - z_inverse)
    return filter_gain * z_inverse ** (1 + latency) / (1.0 - z_inverse)


def closed_loop(frequency, loop_kp, loop_ki, latency=1):
    gain = open_loop(frequency, loop_kp, loop_ki, latency)
    return gain / (1.0 + gain)


def bandwidth_and_peaking(loop_kp, loop_ki, latency=1):
    """-3 dB frequency (Hz) and peaking (dB) of reference to output phase."""
    frequency = np.geomspace(1e3, 0.499 * F_REF, 40000)
    magnitude = 20.0 * np.log10(np.abs(closed_loop(frequency, loop_kp, loop_ki, latency)))
    below = np.nonzero(magnitude < -3.0)[0]
    if len(below) == 0:
        raise ValueError("the loop never falls 3 dB below its in-band gain")
    k = below[0]
    share = (magnitude[k - 1] + 3.0) / (magnitude[k - 1] - magnitude[k])
    bandwidth = np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1]))
    return float(bandwidth), float(max(magnitude.max(), 0.0))


def loop_gain(fine_step, tdc_step):
    """G: half codes of phase that one fine code moves DIV in one reference cycle."""
    return 2.0 * T_REF * fine_step / F_TARGET / tdc_step


def in_band_level(tdc_step, f_out=F_TARGET, f_ref=F_REF):
    """TDC quantisation's in-band phase noise, dBc/Hz:
    L = 10 log10[ (2 pi)^2 / 12 * (dt / T_v)^2 / f_R ].
    """
    return 10.0 * np.log10((2.0 * np.pi) ** 2 / 12.0 * (tdc_step * f_out) ** 2 / f_ref)


# PLANT ARRAYS FOR THE SAMPLED LOOPS

class PlantArrays:
    """What the compiled loops read of a Dco and a Tdc."""

    def __init__(self, dco, tdc):
        self.base = dco.base
        self.band_u = np.ascontiguousarray(dco.band_u, dtype=np.float64)
        self.fine_u = np.ascontiguousarray(dco.fine_u, dtype=np.float64)
        self.temperatures = np.ascontiguousarray(dco.temperatures, dtype=np.float64)
        self.factors = np.ascontiguousarray(dco.factors, dtype=np.float64)
        self.hop_up = dco.hop_delay_up
        self.hop_down = dco.hop_delay_down
        self.thresholds = np.ascontiguousarray(tdc.thresholds, dtype=np.float64)
        self.clears = np.ascontiguousarray(tdc.clears, dtype=np.float64)
        # A TDC without a REF sampler reads as one whose sampler is always high.
        window = (0.0, T_REF) if tdc.ref_window is None else tdc.ref_window
        self.ref_window = np.array(window, dtype=np.float64)


@njit(cache=False)
def tdc_ones(thresholds, clears, ref_window, lateness):
    """Ones that the decoder counts, as Tdc.ones gives them."""
    lateness = lateness % T_REF
    if lateness < ref_window[0] or lateness >= 0.5 * T_REF + ref_window[1]:
        return 0
    ones = 0
    for k in range(len(thresholds)):
        clear_at = 0.5 * T_REF + clears[k]
        if (thresholds[k] <= lateness < clear_at) or lateness + T_REF < clear_at:
            ones += 1
    return ones


@njit(cache=False)
def temperature_factor(temperatures, factors, temperature):
    n = len(temperatures)
    if n == 1:
        return factors[0]
    if temperature <= temperatures[0]:
        slope = (factors[1] - factors[0]) / (temperatures[1] - temperatures[0])
        return factors[0] + (temperature - temperatures[0]) * slope
    if temperature >= temperatures[n - 1]:
        slope = (factors[n - 1] - factors[n - 2]) / (temperatures[n - 1] - temperatures[n - 2])
        return factors[n - 1] + (temperature - temperatures[n - 1]) * slope
    return np.interp(temperature, temperatures, factors)


# SAMPLED LOOP WITH THE LOGIC'S TWIN

@njit(cache=False)
def twin_loop(state, base, band_u, fine_u, temperatures, factors, hop_up, hop_down, thresholds,
              clears, ref_window, lateness, cycles, temperature, rate, walk_sigma, seed, substeps, step_cycle,
              step_size, x_out, fine_out, band_out, flags_out, phase_out):
    """Runs cycles DIV edges from lateness x (s). The logic takes the word captured one edge earlier,
    and the bank takes the logic's BAND one edge after it changes.

    rate is in kelvin a second. walk_sigma is the DCO's timing random walk in s/sqrt(s). The
    reference moves later by step_size at cycle step_cycle. phase_out holds the output's timing
    error at substeps points a cycle when substeps > 0.
    """
    np.random.seed(seed)
    pins = tdc_ones(thresholds, clears, ref_window, lateness)
    bank_band = state[twin.BAND]
    peak = 0.0
    hops = 0
    lol_cycle = -1
    lock_point = thresholds[LOCK_TAP]
    sub_sigma = walk_sigma * np.sqrt(T_REF / max(substeps, 1))
    for n in range(cycles):
        if n == step_cycle:
            lateness -= step_size
        captured = tdc_ones(thresholds, clears, ref_window, lateness)
        band_before = state[twin.BAND]
        twin.div_cycle(state, pins)
        pins = captured
        previous = bank_band
        bank_band = band_before
        fine = state[twin.FINE]

        now = n * T_REF
        factor = temperature_factor(temperatures, factors, temperature + rate * now)
        frequency = factor / np.sqrt(base - band_u[bank_band] - fine_u[fine])
        drift = RATIO / frequency - T_REF
        jump = 0.0
        if bank_band == previous + 1:
            jump = hop_up
            hops += 1
        elif bank_band == previous - 1:
            jump = hop_down
            hops += 1

        x_out[n] = lateness
        fine_out[n] = fine
        band_out[n] = bank_band
        flags_out[n] = state[twin.LOCK] + 2 * state[twin.LOL] + 4 * state[twin.ACQUIRE]
        error = abs(lateness - lock_point)
        if error > peak and state[twin.LOCK] == 1:
            peak = error
        if lol_cycle < 0 and state[twin.LOL] == 1:
            lol_cycle = n

        if substeps > 0:
            for j in range(substeps):
                lateness += drift / substeps + sub_sigma * np.random.standard_normal()
                phase_out[n * substeps + j] = lateness
            lateness += jump
        else:
            lateness += drift + jump
    return lateness, peak, hops, lol_cycle


def run_twin(plant, state, lateness, cycles, temperature=27.0, rate=0.0, walk_sigma=0.0, seed=1,
             substeps=0, step_cycle=-1, step_size=0.0):
    x_out = np.empty(cycles)
    fine_out = np.empty(cycles, dtype=np.int16)
    band_out = np.empty(cycles, dtype=np.int8)
    flags_out = np.empty(cycles, dtype=np.int8)
    phase_out = np.empty(cycles * substeps if substeps > 0 else 1)
    lateness, peak, hops, lol_cycle = twin_loop(
        state, plant.base, plant.band_u, plant.fine_u, plant.temperatures, plant.factors, plant.hop_up,
        plant.hop_down, plant.thresholds, plant.clears, plant.ref_window, float(lateness), int(cycles),
        float(temperature), float(rate), float(walk_sigma), int(seed), int(substeps), int(step_cycle),
        float(step_size), x_out, fine_out, band_out, flags_out, phase_out)
    return {"lateness": x_out, "fine": fine_out, "band": band_out, "lock": flags_out & 1,
            "lol": (flags_out >> 1) & 1, "acquire": (flags_out >> 2) & 1, "phase": phase_out,
            "peak": peak, "hops": hops, "lol_cycle": lol_cycle, "end": lateness}


# SAMPLED LINEAR LOOP

MIDRISE, DEADZONE, IDEAL = 0, 1, 2


@njit(cache=False)
def linear_loop(kp, ki, g, fine_quantised, decoder, offset, walk_sigma, seed, cycles, substeps, reference,
                x_out, phase_out):
    """The same loop with a real-valued filter, the phase in TDC steps and a straight fine curve.

    One fine code moves DIV by g half codes a cycle, and offset is a frequency error in fine codes
    that the integrator must take up. decoder: MIDRISE 2*ones - 33, DEADZONE 2*(ones - 16), IDEAL
    2*x. reference[n] is the reference phase in TDC steps, and x_out the output phase.
    """
    np.random.seed(seed)
    x = 0.0
    integ = 0.0
    pins = 0.0
    fine = 0.0
    sub_sigma = walk_sigma * np.sqrt(1.0 / max(substeps, 1))
    for n in range(cycles):
        error_phase = x - reference[n]
        if decoder == IDEAL:
            captured = 2.0 * error_phase
        else:
            ones = min(max(np.floor(error_phase) + 17.0, 0.0), 32.0)
            if decoder == MIDRISE:
                captured = 2.0 * ones - 33.0
            else:
                captured = 2.0 * (ones - 16.0)
        fine = integ + kp * pins
        if fine_quantised:
            fine = np.floor(fine + 0.5)
        integ += ki * pins
        pins = captured
        x_out[n] = x
        drift = -0.5 * g * (fine - offset)
        if substeps > 0:
            for j in range(substeps):
                x += drift / substeps + sub_sigma * np.random.standard_normal()
                phase_out[n * substeps + j] = x
        else:
            x += drift + walk_sigma * np.random.standard_normal()
    return fine


def run_linear(kp, ki, g, cycles, fine_quantised=False, decoder=IDEAL, offset=0.0, walk_sigma=0.0, seed=1,
               substeps=0, reference=None):
    """Output phase per cycle in TDC steps and, with substeps, the output phase in between."""
    reference = np.zeros(cycles) if reference is None else np.ascontiguousarray(reference, dtype=float)
    x_out = np.empty(cycles)
    phase_out = np.empty(cycles * substeps if substeps > 0 else 1)
    linear_loop(float(kp), float(ki), float(g), bool(fine_quantised), int(decoder), float(offset),
                float(walk_sigma), int(seed), int(cycles), int(substeps), reference, x_out, phase_out)
    return x_out, phase_out

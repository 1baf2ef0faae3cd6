import numpy as np
from scipy import signal

from .constants import F_REF, F_TARGET, T_REF
from .loop import closed_loop


def walk_coefficient(sensitivity, kick_phases, density, cycle_phases):
    """Growth of the DCO's timing variance, s^2 per s, from its impulse sensitivity h (s/C) at the
    kick phases and the one-sided noise current density S (A^2/Hz) at the cycle phases:
    d<dt^2>/dt = <h^2 S> / 2, averaged over the cycle.
    """
    kick_phases = np.asarray(kick_phases, dtype=float)
    order = np.argsort(kick_phases)
    squared = np.interp(cycle_phases, kick_phases[order], np.asarray(sensitivity)[order] ** 2, period=1.0)
    return float(np.mean(squared * np.asarray(density)) / 2.0)


def dco_phase_noise(coefficient, offset, f_out=F_TARGET):
    """Free-running L(f) in dBc/Hz for a timing random walk of the given coefficient."""
    return 10.0 * np.log10(f_out**2 * coefficient / np.asarray(offset, dtype=float) ** 2)


def timing_spectrum(timing, sample_rate, segment):
    """One-sided power density of a timing error sequence, s^2/Hz."""
    frequency, density = signal.welch(timing, fs=sample_rate, window="hann", nperseg=segment,
                                      detrend="linear", scaling="density")
    return frequency, density


def integrate(frequency, density, low=10e3, high=40e6):
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 8:
        raise ValueError("too few spectrum points between the integration limits")
    return float(np.sqrt(np.trapezoid(density[band], frequency[band])))


def phase_noise(density, f_out=F_TARGET):
    """L(f) in dBc/Hz from a one-sided timing density."""
    return 10.0 * np.log10((2.0 * np.pi * f_out) ** 2 * density / 2.0)


# LINEAR ESTIMATES BY SOURCE

def linear_sources(frequency, loop_kp, loop_ki, tdc_step, fine_step, coefficient, f_out=F_TARGET):
    """One-sided timing densities at the output (s^2/Hz) of the three sources, each shaped by the loop.

    TDC: quantisation of variance step^2/12 a cycle, passed by T. Fine step: a FINE rounding error
    of variance 1/12 a cycle moves the output by T_ref*K_fine/f_out each cycle, and the DCO's own
    random walk, both shaped by 1 - T.
    """
    transfer = closed_loop(frequency, loop_kp, loop_ki)
    z_inverse = np.exp(-2j * np.pi * frequency / F_REF)
    accumulate = np.abs(1.0 / (1.0 - z_inverse)) ** 2
    tdc = 2.0 * tdc_step**2 / 12.0 / F_REF * np.abs(transfer) ** 2
    fine = 2.0 * (T_REF * fine_step / f_out) ** 2 / 12.0 / F_REF * accumulate * np.abs(1.0 - transfer) ** 2
    dco = 2.0 * coefficient / (2.0 * np.pi * frequency) ** 2 * np.abs(1.0 - transfer) ** 2
    return {"tdc": tdc, "fine": fine, "dco": dco}

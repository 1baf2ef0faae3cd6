import math
from pathlib import Path

import numpy as np

from model.constants import BAND_BITS, FINE_BITS, LOCK_TAP, RATIO, TAPS, UNIT_CODES, UNITS
from model.plant import Dco, ModelError, Replica, Tdc

# PORTS
OUTPUTS = ["reg_rdata", "band", "fine", "ft", "fb", "rat", "replica", "search", "cmp_en", "lock", "lol",
           "cal_fail", "dcc", "dcc_cmp_en", "running"]

# CORNERS
# The model bench's figures at each corner (Loop model note, Results): mean fine step and band
# step at the lock band, TDC step, drift and the timing shift of a hop each way. The lock delay
# (threshold 16) and the lock codes come from the same runs. The replica spread makes the
# replica law keep the code that the model bench's replica run kept (7 at tt, 0 at ss, 15 at ff).
CORNERS = {
    "tt": {"temperature": 27.0, "band_hz": 14.8e6, "fine_hz": 112.9e3, "tdc_step": 6.72e-12,
           "lock_delay": 332.0e-12, "drift_ppm": -130.0, "hop_up": -3.0e-12, "hop_down": -18.8e-12,
           "lock_band": 40, "lock_fine": 161, "spread": 0.0},
    "ss": {"temperature": 125.0, "band_hz": 17.05e6, "fine_hz": 128.4e3, "tdc_step": 8.59e-12,
           "lock_delay": 422.3e-12, "drift_ppm": -139.0, "hop_up": 5.2e-12, "hop_down": -7.4e-12,
           "lock_band": 55, "lock_fine": 163, "spread": 0.20},
    "ff": {"temperature": -40.0, "band_hz": 11.37e6, "fine_hz": 94.4e3, "tdc_step": 4.70e-12,
           "lock_delay": 250.5e-12, "drift_ppm": -100.0, "hop_up": -3.2e-12, "hop_down": -15.1e-12,
           "lock_band": 22, "lock_fine": 88, "spread": -0.165},
}

TEMPERATURE_ENDS = (-40.0, 125.0)


def corner_die(name, **changes):
    figures = dict(CORNERS[name], **changes)
    at = (figures["lock_band"], figures["lock_fine"], 4.0e9)
    return make_die(figures["band_hz"], figures["fine_hz"], at, figures["temperature"], figures["drift_ppm"],
                    figures["hop_up"], figures["hop_down"])


def make_die(band_hz, fine_hz, at, temperature=27.0, drift_ppm=-130.0, hop_up=0.0, hop_down=0.0):
    """Dco whose 1/f^2 falls by equal weights a band and a fine code, with f(at) given.

    at is (band, fine, frequency); band_hz and fine_hz are the steps near that frequency.
    """
    band, fine, frequency = at
    u = 1.0 / frequency**2
    fine_u = 2.0 * u * fine_hz / frequency
    band_u = 2.0 * u * band_hz / frequency
    base = u + band * band_u + fine * fine_u
    temperatures = sorted(set([temperature, *TEMPERATURE_ENDS]))
    factors = [1.0 + drift_ppm * 1e-6 * (t - temperature) for t in temperatures]
    return Dco(base, band_u * 2.0 ** np.arange(BAND_BITS), np.full(UNITS, UNIT_CODES * fine_u),
               fine_u * 2.0 ** np.arange(FINE_BITS), temperatures, factors, temperature, hop_up, hop_down)


def corner_plant(name, **changes):
    figures = dict(CORNERS[name], **changes)
    dco = corner_die(name, **changes)
    tdc = Tdc.uniform(figures["tdc_step"], figures["lock_delay"])
    return Die(dco), tdc, Replica.from_law(spread=figures["spread"])


# DIE WITH A PHASE KICK

class Die:
    """A Dco whose next period can be stretched once, to move DIV against REF."""

    def __init__(self, dco):
        self.dco = dco
        self.pending = 0.0

    def kick(self, seconds):
        self.pending += seconds

    def frequency(self, band, fine, temperature=None):
        frequency = self.dco.frequency(band, fine, temperature)
        if self.pending:
            frequency = RATIO / (RATIO / frequency + self.pending)
            self.pending = 0.0
        return frequency

    def __getattr__(self, name):
        return getattr(self.dco, name)


# TEMPERATURE RAMP

class Ramp:
    """Temperature that moves at a rate the bench may change; continuous at every change."""

    def __init__(self, temperature):
        self.start = 0.0
        self.level = float(temperature)
        self.rate = 0.0

    def set_rate(self, now, rate):
        self.level = self(now)
        self.start = now
        self.rate = float(rate)

    def __call__(self, t):
        return self.level + self.rate * max(t - self.start, 0.0)


# LOCK POINT

def band_steps(dco, band, fine, temperature):
    """Fine codes of a hop up and of a hop down from band at fine."""
    step = dco.fine_step(band, fine, temperature)
    up = dco.band_step(band, 1, fine, temperature) / step if band < 63 else math.nan
    down = -dco.band_step(band, -1, fine, temperature) / step if band > 0 else math.nan
    return up, down


# TDC TRANSFER CURVES

def read_thresholds(path):
    """The 32 thresholds (s) of a TDC from a code-density sweep of 'delay_ps ones' lines.

    Each threshold sits midway between the last delay below it and the first above it. Where
    the count jumps by more than one between two delays, its thresholds share that interval
    evenly, since the sweep cannot order them.
    """
    path = Path(path)
    delays, counts = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            delay, count = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise ModelError(f"{path.name}: line {number} is not a delay and a count: {line!r}")
        if len(fields) != 2 or count != int(count) or not 0 <= count <= TAPS or not math.isfinite(delay):
            raise ModelError(f"{path.name}: line {number} is not a delay and a count: {line!r}")
        if delays and (delay <= delays[-1] or count < counts[-1]):
            raise ModelError(f"{path.name}: line {number} does not continue the sweep")
        delays.append(delay)
        counts.append(int(count))
    if not counts or counts[0] != 0 or counts[-1] != TAPS:
        raise ModelError(f"{path.name}: the sweep must run from 0 to {TAPS} ones")

    thresholds = []
    for k in range(1, len(counts)):
        jump = counts[k] - counts[k - 1]
        for j in range(jump):
            share = (j + 1) / (jump + 1) if jump > 1 else 0.5
            thresholds.append((delays[k - 1] + share * (delays[k] - delays[k - 1])) * 1e-12)
    return Tdc(thresholds)


def uniform_twin(tdc):
    """Uniform TDC of the same mean step and the same lock delay."""
    return Tdc.uniform(tdc.step, tdc.thresholds[LOCK_TAP])

import numpy as np

from .constants import (BAND_BITS, BANDS, FINE_BITS, FINE_CODES, LOCK_TAP, T_REF, TAPS, UNIT_CODES,
                        UNITS)


class ModelError(Exception):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: missing or non-finite values")
    return values


# DCO

def fine_layout(fine):
    """Thermometer units and binary bits that FINE switches on."""
    fine = int(fine)
    if not 0 <= fine < FINE_CODES:
        raise ModelError(f"FINE {fine} is outside 0..{FINE_CODES - 1}")
    units = np.arange(UNITS) < (fine >> 4)
    bits = np.array([(fine >> j) & 1 for j in range(FINE_BITS)], dtype=bool)
    return units, bits


def band_layout(band):
    band = int(band)
    if not 0 <= band < BANDS:
        raise ModelError(f"BAND {band} is outside 0..{BANDS - 1}")
    return np.array([(band >> j) & 1 for j in range(BAND_BITS)], dtype=bool)


class Dco:
    """LC oscillator whose 1/f^2 falls linearly with each opened coarse bit and fine cell.

    1/f^2 is proportional to the tank capacitance, so every coarse bit, thermometer unit and binary
    fine bit has its own weight, and the frequency at any code follows from those weights.
    Temperature scales the frequency by a factor interpolated between measured temperatures.
    """

    def __init__(self, base, band_weights, unit_weights, bit_weights, temperatures, factors,
                 reference_temperature, hop_delay_up=0.0, hop_delay_down=0.0):
        self.base = float(_finite("base", [base])[0])
        self.band_weights = _finite("band weights", band_weights)
        self.unit_weights = _finite("unit weights", unit_weights)
        self.bit_weights = _finite("bit weights", bit_weights)
        if (len(self.band_weights), len(self.unit_weights), len(self.bit_weights)) != (BAND_BITS, UNITS, FINE_BITS):
            raise ModelError("the DCO needs 6 band, 31 unit and 4 bit weights")
        if self.base <= 0 or np.any(self.band_weights <= 0) or np.any(self.unit_weights <= 0) \
                or np.any(self.bit_weights <= 0):
            raise ModelError("every coarse bit and fine cell must raise the frequency")
        order = np.argsort(temperatures)
        self.temperatures = _finite("temperatures", temperatures)[order]
        self.factors = _finite("temperature factors", factors)[order]
        if len(self.temperatures) != len(self.factors) or len(set(self.temperatures)) != len(self.temperatures):
            raise ModelError("one frequency factor is needed for each distinct temperature")
        self.reference_temperature = float(reference_temperature)
        self.hop_delay_up = float(hop_delay_up)
        self.hop_delay_down = float(hop_delay_down)

        self.band_u = np.array([band_layout(b) @ self.band_weights for b in range(BANDS)])
        self.fine_u = np.array([fine_layout(c)[0] @ self.unit_weights + fine_layout(c)[1] @ self.bit_weights
                                for c in range(FINE_CODES)])
        if self.base - self.band_u[-1] - self.fine_u[-1] <= 0:
            raise ModelError("the weights exceed the tank's own 1/f^2")

    @classmethod
    def from_points(cls, points, temperatures=(27.0,), factors=(1.0,), reference_temperature=27.0, weights=None,
                    **hops):
        """Least-squares weights from measured (band, fine, frequency[, run]) points at one temperature.

        Each run but run 0 gets its own offset of 1/f^2, so a run of a different start-up or
        assembly adds its differences and not its level.
        """
        points = list(points)
        if not points:
            raise ModelError("no DCO points")
        runs = sorted({point[3] for point in points if len(point) > 3} - {0})
        rows, target = [], []
        for point in points:
            band, fine, frequency = point[:3]
            run = point[3] if len(point) > 3 else 0
            frequency = float(frequency)
            if not np.isfinite(frequency) or frequency <= 0:
                raise ModelError(f"DCO point ({band}, {fine}) has frequency {frequency}")
            units, bits = fine_layout(fine)
            offsets = [float(run == label) for label in runs]
            rows.append(np.concatenate([[1.0], -1.0 * band_layout(band), -1.0 * units, -1.0 * bits, offsets]))
            target.append(1.0 / frequency**2)
        rows = np.array(rows)
        target = np.array(target)
        if weights is not None:
            weights = np.asarray(weights, dtype=float)
            if len(weights) != len(points) or np.any(weights <= 0):
                raise ModelError("one positive weight is needed for each DCO point")
            rows = rows * weights[:, None]
            target = target * weights
        scale = target.mean()
        if np.linalg.matrix_rank(rows) < rows.shape[1]:
            raise ModelError("the DCO points do not fix every coarse bit, unit and fine bit")
        solution, *_ = np.linalg.lstsq(rows, target / scale, rcond=None)
        solution *= scale
        dco = cls(solution[0], solution[1:7], solution[7:38], solution[38:42], temperatures, factors,
                  reference_temperature, **hops)
        offsets = dict(zip(runs, solution[42:]))
        dco.fit_residual = np.array([1.0 / np.sqrt(1.0 / dco.frequency(p[0], p[1])**2 + offsets.get(p[3], 0.0)
                                                   if len(p) > 3 else 1.0 / dco.frequency(p[0], p[1])**2) - p[2]
                                     for p in points])
        return dco

    def factor(self, temperature):
        if temperature is None:
            return 1.0
        if len(self.temperatures) == 1:
            return float(self.factors[0])
        t, f = self.temperatures, self.factors
        if temperature <= t[0]:
            return float(f[0] + (temperature - t[0]) * (f[1] - f[0]) / (t[1] - t[0]))
        if temperature >= t[-1]:
            return float(f[-1] + (temperature - t[-1]) * (f[-1] - f[-2]) / (t[-1] - t[-2]))
        return float(np.interp(temperature, t, f))

    def frequency(self, band, fine, temperature=None):
        u = self.base - self.band_u[int(band)] - self.fine_u[int(fine)]
        return self.factor(temperature) / np.sqrt(u)

    def fine_table(self, band, temperature=None):
        return self.factor(temperature) / np.sqrt(self.base - self.band_u[int(band)] - self.fine_u)

    def fine_step(self, band, fine, temperature=None, span=UNIT_CODES):
        """Mean step of one code over span codes around fine."""
        low = int(np.clip(int(fine) - span // 2, 0, FINE_CODES - 1 - span))
        return (self.frequency(band, low + span, temperature) - self.frequency(band, low, temperature)) / span

    def band_step(self, band, direction, fine, temperature=None):
        """Frequency change of a hop from band by direction (+1 or -1), at fixed FINE."""
        return self.frequency(band + direction, fine, temperature) - self.frequency(band, fine, temperature)

    def drift_ppm_per_kelvin(self, low=-40.0, high=125.0):
        return (self.factor(high) / self.factor(low) - 1.0) / (high - low) * 1e6

    def hop_delay(self, direction):
        return self.hop_delay_up if direction > 0 else self.hop_delay_down


# TDC

class Tdc:
    """Line started by REF and sampled by DIV, with the lateness of DIV after REF's rise.

    thresholds[k] is the lateness at which sampler k turns to 1. The line resets cell by cell once
    REF falls, and clears[k] is the time after REF's fall at which sampler k turns back to 0, so a
    line that is still clearing holds ones in its upper taps. The decoder counts ones, not the
    thermometer's edge. ref_window, where a sampler also takes REF, is the lateness after REF's rise
    at which it turns to 1 and the time after REF's fall at which it turns to 0, and the decoder
    reads no ones while it holds 0. REF is high for half of each cycle.
    """

    def __init__(self, thresholds, clears=None, ref_window=None):
        self.thresholds = _finite("TDC thresholds", thresholds)
        if len(self.thresholds) != TAPS:
            raise ModelError(f"the TDC needs {TAPS} thresholds, got {len(self.thresholds)}")
        if np.any(np.diff(self.thresholds) <= 0) or self.thresholds[0] <= 0:
            raise ModelError("TDC thresholds must be positive and rise tap by tap")
        if self.thresholds[-1] >= T_REF / 2:
            raise ModelError("the TDC range reaches past the reference's high half")
        self.clears = np.zeros(TAPS) if clears is None else _finite("TDC clear times", clears)
        if len(self.clears) != TAPS or np.any(self.clears < 0):
            raise ModelError(f"the TDC needs {TAPS} clear times, none before REF falls")
        if np.any(self.clears >= T_REF / 2 + self.thresholds):
            raise ModelError("a tap clears only after it has risen again")
        self.ref_window = None
        if ref_window is not None:
            self.ref_window = tuple(float(value) for value in _finite("REF sampler window", ref_window))
            if len(self.ref_window) != 2 or not 0 <= self.ref_window[0] < T_REF / 2 \
                    or not 0 <= self.ref_window[1] < T_REF / 2:
                raise ModelError("the REF sampler's window needs a rise and a fall within half a cycle")
        self.step = float(np.polyfit(np.arange(TAPS), self.thresholds, 1)[0])
        self.lock_delay = float(self.thresholds[LOCK_TAP])

    @classmethod
    def uniform(cls, step, lock_delay):
        return cls(lock_delay + (np.arange(TAPS) - LOCK_TAP) * float(step))

    def taps(self, lateness):
        """Sampler decisions: risen in this cycle and not yet cleared, or still high from the last."""
        lateness = float(lateness) % T_REF
        clear_at = T_REF / 2 + self.clears
        return ((self.thresholds <= lateness) & (lateness < clear_at)) | (lateness + T_REF < clear_at)

    def ref_high(self, lateness):
        if self.ref_window is None:
            return True
        lateness = float(lateness) % T_REF
        return self.ref_window[0] <= lateness < T_REF / 2 + self.ref_window[1]

    def word(self, lateness):
        return int(sum(1 << k for k, high in enumerate(self.taps(lateness)) if high))

    def ones(self, lateness):
        """Ones that the decoder counts."""
        if not self.ref_high(lateness):
            return 0
        return int(np.count_nonzero(self.taps(lateness)))

    def local_step(self, tap=LOCK_TAP, span=2):
        """Mean threshold spacing over span taps each side of tap."""
        low, high = max(tap - span, 0), min(tap + span, TAPS - 1)
        return float((self.thresholds[high] - self.thresholds[low]) / (high - low))


# RAT REPLICA AND COMPARATOR

REPLICA_CODES = 16


class Replica:
    """Replica voltage against VREF at each replica code, with the search leg out and in.

    compare() is the comparator's decision, 1 when the replica reads high. spread scales the
    resistors on top of what the ratios already hold, as an off-nominal resistor would.
    """

    def __init__(self, ratio_out, ratio_in, spread=0.0):
        self.ratio_out = _finite("replica ratios", ratio_out)
        self.ratio_in = _finite("replica ratios with the search leg", ratio_in)
        if len(self.ratio_out) != REPLICA_CODES or len(self.ratio_in) != REPLICA_CODES:
            raise ModelError(f"the replica needs {REPLICA_CODES} ratios each way")
        if np.any(np.diff(self.ratio_out) <= 0) or np.any(self.ratio_in <= self.ratio_out):
            raise ModelError("replica ratios must rise with the code and with the search leg")
        self.spread = float(spread)

    @classmethod
    def from_law(cls, spread=0.0, first=0.823, step=0.025, leg=0.0127):
        codes = np.arange(REPLICA_CODES)
        ratio = first + step * codes
        return cls(ratio, ratio + leg, spread)

    def ratio(self, code, search):
        table = self.ratio_in if search else self.ratio_out
        return float(table[int(code)] * (1.0 + self.spread))

    def compare(self, code, search):
        return int(self.ratio(code, search) > 1.0)

    def kept_code(self):
        """Lowest code that reads high with the search leg in, where the search stops."""
        high = np.nonzero(self.ratio_in * (1.0 + self.spread) > 1.0)[0]
        return int(high[0]) if len(high) else REPLICA_CODES - 1


def plant_from_parameters(parameters):
    """Dco, Tdc and Replica from the figures that the model bench measures."""
    try:
        dco_part = parameters["dco"]
        dco = Dco(dco_part["base"], dco_part["band_weights"], dco_part["unit_weights"], dco_part["bit_weights"],
                  dco_part["temperatures"], dco_part["factors"], dco_part["reference_temperature"],
                  dco_part.get("hop_delay_up", 0.0), dco_part.get("hop_delay_down", 0.0))
        tdc = tdc_from_part(parameters["tdc"])
        replica_part = parameters["replica"]
        replica = Replica(replica_part["ratio_out"], replica_part["ratio_in"], replica_part.get("spread", 0.0))
    except KeyError as missing:
        raise ModelError(f"parameters have no {missing}")
    except (TypeError, ValueError) as error:
        raise ModelError(f"garbled parameters ({error})")
    return dco, tdc, replica


def tdc_from_part(part):
    return Tdc(part["thresholds"], part.get("clears"), part.get("ref_window"))


def tdc_part(tdc):
    return {"thresholds": list(tdc.thresholds), "clears": list(tdc.clears),
            "ref_window": None if tdc.ref_window is None else list(tdc.ref_window)}


def parameters_of(dco, tdc, replica):
    return {
        "dco": {"base": dco.base, "band_weights": list(dco.band_weights), "unit_weights": list(dco.unit_weights),
                "bit_weights": list(dco.bit_weights), "temperatures": list(dco.temperatures),
                "factors": list(dco.factors), "reference_temperature": dco.reference_temperature,
                "hop_delay_up": dco.hop_delay_up, "hop_delay_down": dco.hop_delay_down},
        "tdc": tdc_part(tdc),
        "replica": {"ratio_out": list(replica.ratio_out), "ratio_in": list(replica.ratio_in),
                    "spread": replica.spread},
    }


def nominal_plant(temperature_drift_ppm=-140.0):
    """A plant at the plan's numbers: 15 MHz bands, 150 kHz fine step, 7 ps TDC step."""
    f_mid = 4.0e9
    u_mid = 1.0 / f_mid**2
    fine_u = 2.0 * u_mid * 150e3 / f_mid
    band_u = 2.0 * u_mid * 15e6 / f_mid
    base = u_mid + 38 * band_u + 256 * fine_u
    band_weights = band_u * 2.0 ** np.arange(BAND_BITS)
    unit_weights = np.full(UNITS, UNIT_CODES * fine_u)
    bit_weights = fine_u * 2.0 ** np.arange(FINE_BITS)
    drift = temperature_drift_ppm * 1e-6
    dco = Dco(base, band_weights, unit_weights, bit_weights, [-40.0, 27.0, 125.0],
              [1.0 - 67.0 * drift, 1.0, 1.0 + 98.0 * drift], 27.0)
    return dco, Tdc.uniform(7e-12, 300e-12), Replica.from_law()

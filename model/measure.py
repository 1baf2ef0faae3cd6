import numpy as np

from .constants import TAPS
from .plant import ModelError, REPLICA_CODES
from .spice import rising_crossings, window_frequency


# OSCILLATOR RUNS

def point_frequencies(time, tank, windows):
    """Frequency of the tank in each (start, stop) window."""
    edges = rising_crossings(time, tank)
    return [window_frequency(edges, start, stop) for start, stop in windows], edges


def hop_delay(edges, switch, settle, span):
    """Timing shift of a band change against an ideal change at the switch instant.

    Lines of edge time against edge count are fitted before the switch and from settle to
    settle + span after it. An instant change would continue the old line's phase at the switch
    instant with the new period. Positive means that the edges come later than that.
    """
    count = np.arange(len(edges))
    before = (edges < switch) & (edges > switch - span)
    after = (edges >= switch + settle) & (edges <= switch + settle + span)
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
        raise ModelError("too few edges around the band change")
    old_period, old_start = np.polyfit(count[before], edges[before], 1)
    new_period, new_start = np.polyfit(count[after], edges[after], 1)
    cycles = (switch - old_start) / old_period
    return float(new_start + cycles * new_period - switch), 1.0 / old_period, 1.0 / new_period


def switch_instant(edges, change, divider_edges, old_frequency, new_frequency):
    """When the bank took the new band: at the code change, or at the DIV edge that retimed it, the
    last one before the tank moved."""
    middle = 0.5 * (old_frequency + new_frequency)
    rate = 1.0 / np.diff(edges)
    moved = (edges[:-1] > change) & ((rate - middle) * (new_frequency - old_frequency) > 0)
    if not np.any(moved):
        raise ModelError("the band change never reached the tank")
    first = edges[:-1][moved][0]
    later = divider_edges[(divider_edges > change) & (divider_edges <= first + 1.0 / old_frequency)]
    if len(later):
        return float(later[-1])
    return float(change)


def band_change(edges, divider_edges, change, end, hold, span):
    """A band change made at change and held until end: the instant the bank took it, its timing
    shift, and the frequencies over span before the change and over span ending hold after the switch.

    A retimed bank takes the change at a later DIV edge, so the settled reading is timed from that
    edge and not from the change.
    """
    old = window_frequency(edges, change - span, change)
    late = window_frequency(edges, end - span, end)
    switch = switch_instant(edges, change, divider_edges, old, late)
    if switch + hold > end:
        raise ModelError(f"the band was held for {(end - switch) * 1e9:.2f} ns after the bank took it, "
                         f"not {hold * 1e9:.2f} ns")
    delay, _, _ = hop_delay(edges, switch, hold - span, span)
    return {"switch": switch, "delay": delay, "old": old,
            "new": window_frequency(edges, switch + hold - span, switch + hold)}


def impulse_sensitivity(edges, kicks, charge, settle, span):
    """Timing shift per coulomb of each kick, and the kick's phase in the cycle (0..1).

    A straight line of the edges with one step at each kick is fitted, leaving out the edges
    within settle after a kick, while the amplitude recovers.
    """
    kicks = np.asarray(kicks, dtype=float)
    use = np.ones(len(edges), dtype=bool)
    for kick in kicks:
        use &= ~((edges > kick) & (edges < kick + settle))
    use &= edges > kicks[0] - span
    use &= edges < kicks[-1] + settle + span
    count = np.arange(len(edges))
    rows = [np.ones(len(edges)), count]
    for kick in kicks:
        rows.append((edges > kick).astype(float))
    design = np.array(rows).T[use]
    solution, *_ = np.linalg.lstsq(design, edges[use], rcond=None)
    period = solution[1]
    phases = []
    for kick in kicks:
        last = edges[edges <= kick]
        if len(last) == 0:
            raise ModelError("a kick came before the first edge")
        phases.append(((kick - last[-1]) / period) % 1.0)
    return solution[2:] / charge, np.array(phases), period


def cycle_points(time, plus, minus, edges, count):
    """Tank voltages at count equally spaced points of one cycle after the first edge given."""
    if len(edges) < 2:
        raise ModelError("no whole cycle to take points from")
    start, stop = edges[0], edges[1]
    phases = np.arange(count) / count
    instants = start + phases * (stop - start)
    return phases, np.interp(instants, time, plus), np.interp(instants, time, minus)


def band_frequencies(points):
    """Every band's frequency from a run that closes one coarse bit after another, at one FINE."""
    points = sorted(points, key=lambda point: -point[0])
    bands = [point[0] for point in points]
    if bands[0] != 63 or bands[-1] != 0 or len(bands) != 7:
        raise ModelError("the band run must go from 63 to 0 closing one bit at a time")
    u = [1.0 / point[2] ** 2 for point in points]
    weights = np.zeros(6)
    for k in range(6):
        closed = bands[k] & ~bands[k + 1]
        if closed & (closed - 1) or not closed:
            raise ModelError(f"bands {bands[k]} and {bands[k + 1]} differ by more than one bit")
        weights[closed.bit_length() - 1] = u[k + 1] - u[k]
    if np.any(weights <= 0):
        raise ModelError("a coarse bit lowers the frequency when opened")
    top = u[0]
    return np.array([1.0 / np.sqrt(top + sum(weights[j] for j in range(6) if not (b >> j) & 1))
                     for b in range(64)])


def widest_opening(low, high):
    """Lower band of the boundary between low and high whose hop up opens the largest coarse bit."""
    low, high = max(int(low), 0), min(int(high), 63)
    if high <= low:
        raise ModelError("no band boundary in the ramp's range")
    opened = [((b + 1) & ~b).bit_length() for b in range(low, high)]
    return low + int(np.argmax(opened))


# TDC

def _clock_delays(time, div, clocks, first_edge, level):
    """Delay of each clock branch after DIV's first rising edge."""
    div_edge = _first_rise(time, div, level, first_edge)
    return {name: _first_rise(time, trace, level, div_edge) - div_edge for name, trace in clocks.items()}


def tdc_thresholds(time, ref, taps, div, clocks, branch_of_tap, first_edge, level):
    """Lateness of DIV after REF at which each sampler's data edge meets its clock edge."""
    ref_rise = _first_rise(time, ref, level, first_edge)
    clock_delay = _clock_delays(time, div, clocks, first_edge, level)
    thresholds = np.array([_first_rise(time, taps[k], level, ref_rise) - ref_rise - clock_delay[branch_of_tap[k]]
                           for k in range(TAPS)])
    if np.any(np.diff(thresholds) <= 0):
        raise ModelError("the samplers' data edges do not come in tap order")
    return thresholds


def tdc_clears(time, ref, taps, div, clocks, branch_of_tap, first_edge, level):
    """Time after REF's fall at which each sampler would read its tap low again, as the line resets."""
    ref_fall = _first_fall(time, ref, level, _first_rise(time, ref, level, first_edge))
    clock_delay = _clock_delays(time, div, clocks, first_edge, level)
    return np.array([_first_fall(time, taps[k], level, ref_fall) - ref_fall - clock_delay[branch_of_tap[k]]
                     for k in range(TAPS)])


def ref_window(time, ref, data, div, clock, first_edge, level):
    """Lateness after REF's rise at which a sampler of REF turns to 1, and time after REF's fall at
    which it turns to 0."""
    ref_rise = _first_rise(time, ref, level, first_edge)
    ref_fall = _first_fall(time, ref, level, ref_rise)
    clock_delay = _clock_delays(time, div, {"clock": clock}, first_edge, level)["clock"]
    return (_first_rise(time, data, level, first_edge) - ref_rise - clock_delay,
            _first_fall(time, data, level, ref_fall) - ref_fall - clock_delay)


def _first_fall(time, value, level, after):
    return _first_rise(time, -np.asarray(value), -level, after, "fell")


def _first_rise(time, value, level, after, verb="rose"):
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above & (time[1:] > after))[0]
    if len(index) == 0:
        raise ModelError(f"a trace never {verb}")
    i = index[0]
    return time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i])


# RAT REPLICA

def replica_ratios(values):
    """Replica voltage over the comparator's reference at each code, search leg out and in."""
    out = np.array([values[f"replica_out_{code}"] / values[f"reference_out_{code}"] for code in range(REPLICA_CODES)])
    leg = np.array([values[f"replica_in_{code}"] / values[f"reference_in_{code}"] for code in range(REPLICA_CODES)])
    return out, leg

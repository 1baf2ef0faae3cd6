#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

LINES = ["g0", "g1", "g2"] + [f"gs{k}" for k in range(7)]   # bank gate lines: bits 0 to 2, segments 0 to 6
PRE = 8e-9                  # straight line before a hop
FIT_START = 8e-9            # the settled line starts one reference cycle after the hop
GUARD = 0.3e-9              # kept clear of the bank's next switching
MIN_EDGES = 12
AVERAGE = 4                 # periods in each frequency reading
SETTLE_TOLERANCE = 150e3    # one fine step
RATIO = 32
COLUMNS = ["coil", "div", "band5", "clkout"] + LINES


class HopError(Exception):
    pass


# READING

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, found by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise HopError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise HopError(f"{path} holds no data")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise HopError(f"{path}: the first column is not time")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise HopError(f"{path}: unreadable line ({error})")
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise HopError(f"{path}: ragged or non-finite data")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise HopError(f"{path}: time does not increase")
    table = {"time": data[:, 0]}
    for name in COLUMNS:
        found = [k for k, title in enumerate(header) if short_name(title) == name]
        if len(found) != 1:
            raise HopError(f"{path}: no single column for {name}")
        table[name] = data[:, found[0]]
    return table


def short_name(title):
    """l.xosc.xl.l1#branch is the coil, v(xosc.xdco.xcoarse.gs3) is gs3, v(div) is div."""
    title = title.lower()
    if title.endswith("#branch") and ".xl." in title:
        return "coil"
    if title.startswith("v(") and title.endswith(")"):
        return title[2:-1].split(".")[-1]
    return title


# CROSSINGS

def crossings(time, signal, level, rising=True):
    """Times at which the signal passes the level, by straight lines between points."""
    above = signal >= level
    index = np.where(~above[:-1] & above[1:])[0] if rising else np.where(above[:-1] & ~above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def coil_edges(time, current):
    """Rising zero crossings of the coil current, each by inverse cubic interpolation through the
    four points around it, since a straight line misplaces them by tens of femtoseconds."""
    index = np.where((current[:-1] < 0) & (current[1:] >= 0))[0]
    index = index[(index >= 1) & (index <= len(time) - 3)]
    edges = []
    for i in index:
        x, t = current[i - 1:i + 3], time[i - 1:i + 3]
        total = 0.0
        for a in range(4):
            weight = 1.0
            for b in range(4):
                if b != a:
                    weight *= -x[b] / (x[a] - x[b])
            total += weight * t[a]
        edges.append(total)
    return np.array(edges)


def first_after(times, moment, what):
    later = times[times > moment]
    if len(later) == 0:
        raise HopError(f"no {what} after {moment * 1e9:.3f} ns")
    return later[0]


# LINES

def fit_line(edges, start, stop, what):
    """Edge time against edge count between two moments: (time of count 0, period)."""
    count = np.arange(len(edges))
    inside = (edges > start) & (edges < stop)
    if inside.sum() < MIN_EDGES:
        raise HopError(f"{what}: {inside.sum()} tank periods between {start * 1e9:.2f} and "
                       f"{stop * 1e9:.2f} ns, {MIN_EDGES} are needed")
    period, origin = np.polyfit(count[inside], edges[inside], 1)
    return origin, period


def shift_at(before, after, moment):
    """How much later the edges after a hop come than with an ideal band change at the moment."""
    count_before = (moment - before[0]) / before[1]
    count_after = (moment - after[0]) / after[1]
    return (count_before - count_after) * after[1]


def settling(edges, moment, stop, after):
    """Time from the moment to the last frequency reading that is more than a fine step away
    from the settled line's frequency."""
    inside = edges[(edges > moment) & (edges < stop)]
    if len(inside) <= AVERAGE:
        raise HopError("too few tank periods after a hop to read its settling")
    frequency = AVERAGE / (inside[AVERAGE:] - inside[:-AVERAGE])
    middle = (inside[AVERAGE:] + inside[:-AVERAGE]) / 2
    away = np.where(np.abs(frequency - 1 / after[1]) > SETTLE_TOLERANCE)[0]
    return middle[away[-1]] - moment if len(away) else 0.0


# HOPS

def figures(path, supply):
    table = read_table(path)
    time, half = table["time"], supply / 2
    if table["band5"].max() < 0.95 * supply:
        raise HopError(f"BAND5 never reaches {supply} V, so the supply or the file is wrong")
    ups = crossings(time, table["band5"], half, rising=True)
    downs = crossings(time, table["band5"], half, rising=False)
    if len(ups) != 1 or len(downs) != 1 or not ups[0] < downs[0]:
        raise HopError(f"BAND5 must rise once and then fall once, not {len(ups)} and {len(downs)} times")
    changes = [ups[0], downs[0]]
    clock = crossings(time, table["div"], half, rising=True)
    edges = coil_edges(time, table["coil"])

    # A hop is timed from the DIV edge after the change, where the retiming flip-flops take it.
    # The lines are placed around the bank's first gate line to move, so that a bank without
    # retiming still gets its figures, with a latency of 0.
    moments = [first_after(clock, change, "DIV edge") for change in changes]
    ends = [changes[1], time[-1]]
    switched = []
    for change, end in zip(changes, ends):
        found = {}
        for line in LINES:
            level = table[line]
            both = np.sort(np.concatenate([crossings(time, level, half, True), crossings(time, level, half, False)]))
            later = both[(both > change) & (both < end)]
            if len(later):
                found[line] = later[0]
        switched.append(found)
    if not switched[0]:
        raise HopError("no gate line of the bank switched at the hop up")
    if sorted(switched[0]) != sorted(switched[1]):
        raise HopError(f"the hop up moved {', '.join(sorted(switched[0]))} and the hop down "
                       f"{', '.join(sorted(switched[1])) or 'nothing'}")
    switched = [np.array(list(found.values())) for found in switched]
    moves = [min(moment, early.min()) for moment, early in zip(moments, switched)]
    windows = [(moves[0] - GUARD - PRE, moves[0] - GUARD),
               (moves[0] + FIT_START, moves[1] - GUARD),
               (moves[1] + FIT_START, time[-1])]
    lines = [fit_line(edges, *window, what) for window, what in
             zip(windows, ("line before the hop up", "line between the hops", "line after the hop down"))]

    result, latency = {}, []
    for k, (name, change, moment) in enumerate(zip(("up", "down"), changes, moments)):
        before, after = lines[k], lines[k + 1]
        latency.append(int(np.sum((clock > change) & (clock <= switched[k].max()))))
        stop = windows[1][1] if name == "up" else time[-1]
        result[f"jump_{name}_ps"] = shift_at(before, after, moment) * 1e12
        result[f"settle_{name}_ns"] = settling(edges, moment, stop, after) * 1e9
        result[f"skew_{name}_ps"] = (switched[k].max() - switched[k].min()) * 1e12
        result[f"bank_delay_{name}_ps"] = (switched[k].mean() - moment) * 1e12
    # Tank periods in every DIV period from the hop up to the end, the one after the hop down included.
    counted = clock[clock >= moments[0]]
    if not np.any(counted[:-1] >= moments[1]):
        raise HopError("the run ends before a whole DIV period after the hop down")
    counts = [int(np.sum((edges > start) & (edges <= stop))) for start, stop in zip(counted[:-1], counted[1:])]
    result["divide_error"] = max(abs(count - RATIO) for count in counts)

    # CLK_OUT pulses against the tank's periods in the same DIV periods, with the boundaries moved by
    # the buffer's delay so that a pulse is counted with the period that made it.
    outputs = crossings(time, table["clkout"], half, rising=True)
    quiet = edges[(edges > windows[0][0]) & (edges < windows[0][1])]
    if len(quiet) < MIN_EDGES or len(outputs) == 0:
        raise HopError("CLK_OUT has no pulses before the hop up")
    following = np.searchsorted(outputs, quiet)
    if following[-1] >= len(outputs):
        raise HopError("CLK_OUT stops before the hop up")
    delay = float(np.median(outputs[following] - quiet))
    if not 0 < delay <= lines[0][1]:
        raise HopError(f"CLK_OUT follows the tank by {delay * 1e12:.0f} ps")
    result["output_delay_ps"] = delay * 1e12
    result["output_error"] = max(abs(int(np.sum((outputs > start + delay) & (outputs <= stop + delay))) -
                                     int(np.sum((edges > start) & (edges <= stop))))
                                 for start, stop in zip(counted[:-1], counted[1:]))
    if latency[0] != latency[1]:
        raise HopError(f"the hop up reached the bank after {latency[0]} DIV edges and the hop down "
                       f"after {latency[1]}")
    result["jump_ps"] = max(abs(result["jump_up_ps"]), abs(result["jump_down_ps"]))
    result["settle_ns"] = max(result["settle_up_ns"], result["settle_down_ns"])
    result["skew_ps"] = max(result["skew_up_ps"], result["skew_down_ps"])
    result["latency_edges"] = latency[0]
    return result


def main(argv):
    parser = argparse.ArgumentParser(description="band hop figures from the hop bench's waveforms")
    parser.add_argument("--table", help="waveforms (default: hop.txt in SIGNOFF_DIR)")
    parser.add_argument("--supply", type=float, help="supply in volts (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv[1:])
    table, supply = args.table, args.supply
    if table is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("hop.py: no table given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        table = os.path.join(os.environ["SIGNOFF_DIR"], "hop.txt")
    if supply is None:
        if not os.environ.get("SIGNOFF_VDD"):
            print("hop.py: no supply given and SIGNOFF_VDD is not set", file=sys.stderr)
            return 2
        supply = float(os.environ["SIGNOFF_VDD"])
    try:
        result = figures(table, supply)
    except HopError as error:
        print(f"hop.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if name.endswith(("edges", "error")) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

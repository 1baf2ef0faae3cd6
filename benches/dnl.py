#!/usr/bin/env python3
import argparse
import math
import os
import sys

TAPS = 32
INNER = range(1, TAPS)          # codes 0 and 32 are open-ended
MIN_SAMPLES = 64
STEP_TOLERANCE = 0.01           # the vernier step must be uniform to 1 %


class SampleError(Exception):
    pass


def read_rows(path, width, what):
    rows = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SampleError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != width:
            raise SampleError(f"{path}:{number}: expected {what}, got {text!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SampleError(f"{path}:{number}: not a number in {text!r}")
        if not all(map(math.isfinite, values)):
            raise SampleError(f"{path}:{number}: not a finite number in {text!r}")
        rows.append((number, fields, values))
    return rows


def read_samples(path):
    delays, codes = [], []
    for number, fields, (delay, count) in read_rows(path, 2, "delay and count"):
        if count != round(count) or not 0 <= count <= TAPS:
            raise SampleError(f"{path}:{number}: count {fields[1]} is not a code of 0 to {TAPS}")
        delays.append(delay)
        codes.append(int(count))
    return delays, codes


def read_decisions(path):
    """Returns {grid point: (delay in ps, the 32 decisions)} of the search's readings."""
    readings = {}
    for number, fields, values in read_rows(path, 3 + TAPS, "point, delay, count and 32 decisions"):
        point, delay, count, bits = values[0], values[1], values[2], values[3:]
        if point != round(point) or point < 0:
            raise SampleError(f"{path}:{number}: point {fields[0]} is not a grid point")
        if any(bit not in (0, 1) for bit in bits):
            raise SampleError(f"{path}:{number}: a decision is neither 0 nor 1")
        if count != sum(bits):
            raise SampleError(f"{path}:{number}: count {fields[2]} where the decisions hold {int(sum(bits))} ones")
        if int(point) in readings:
            raise SampleError(f"{path}:{number}: point {fields[0]} was read twice")
        readings[int(point)] = (delay, [int(bit) for bit in bits])
    return readings


def read_taps(path):
    """Returns the data and clock crossing times of each flip-flop, in tap order."""
    data, clock = [], []
    for number, fields, (tap, data_ps, clock_ps) in read_rows(path, 3, "tap, data and clock times"):
        if tap != len(data):
            raise SampleError(f"{path}:{number}: tap {fields[0]} where tap {len(data)} was due")
        data.append(data_ps)
        clock.append(clock_ps)
    if len(data) != TAPS:
        raise SampleError(f"{path}: {len(data)} taps, {TAPS} are needed")
    return data, clock


def sweep_step(delays):
    if len(delays) < MIN_SAMPLES:
        raise SampleError(f"{len(delays)} samples, at least {MIN_SAMPLES} are needed")
    steps = [b - a for a, b in zip(delays, delays[1:])]
    mean = (delays[-1] - delays[0]) / (len(delays) - 1)
    if mean <= 0 or any(abs(step - mean) > STEP_TOLERANCE * mean for step in steps):
        raise SampleError("delays do not rise by a uniform step")
    return mean


def code_density(delays, codes):
    """Returns the mean step in ps and the DNL of each inner code in LSB."""
    step = sweep_step(delays)
    if codes[0] != 0 or codes[-1] != TAPS:
        raise SampleError(f"the sweep runs from code {codes[0]} to {codes[-1]}, "
                          f"not from 0 to {TAPS}: range missed or sign swapped")
    counts = [0] * (TAPS + 1)
    for code in codes:
        counts[code] += 1
    inner = [counts[code] for code in INNER]
    mean_count = sum(inner) / len(inner)
    if mean_count == 0:
        raise SampleError("no sample falls inside the inner codes")
    dnl = {code: counts[code] / mean_count - 1 for code in INNER}
    return step * mean_count, dnl


def grid_delays(readings):
    """Delays of every grid point from the first reading to the last, from the points read."""
    points = sorted(readings)
    if len(points) < 2 or points[-1] - points[0] + 1 < MIN_SAMPLES:
        raise SampleError(f"the readings span {points[-1] - points[0] + 1 if points else 0} grid points, "
                          f"at least {MIN_SAMPLES} are needed")
    first, end = points[0], points[-1]
    step = (readings[end][0] - readings[first][0]) / (end - first)
    if step <= 0 or any(abs(readings[point][0] - readings[first][0] - (point - first) * step) > STEP_TOLERANCE * step
                        for point in points):
        raise SampleError("delays do not lie on a uniform grid of the points")
    return [readings[first][0] + (point - first) * step for point in range(first, end + 1)]


def fill_decisions(readings):
    """Each flip-flop's decision at every grid point, and its changes as (delay, new decision).

    Between two readings that agree a decision is taken as held. Readings that
    differ must be adjacent points, or the search left the change unresolved.
    """
    points = sorted(readings)
    decisions, changes = [], []
    for tap in range(TAPS):
        filled, moves = [], []
        for before, after in zip(points, points[1:]):
            old, new = readings[before][1][tap], readings[after][1][tap]
            if old != new and after - before > 1:
                raise SampleError(f"flip-flop {tap} changes between points {before} and {after}, "
                                  f"which are not adjacent")
            filled += [old] * (after - before)
            if old != new:
                moves.append((readings[after][0], new))
        filled.append(readings[points[-1]][1][tap])
        decisions.append(filled)
        changes.append(moves)
    return decisions, changes


def reversals(changes):
    """The flip-flops whose decisions do not turn from 0 to 1 exactly once."""
    return [tap for tap, moves in enumerate(changes) if [new for _, new in moves] != [1]]


def rebuild(readings):
    """Delays and codes of every grid point, as a full sweep would read them, and each flip-flop's changes."""
    delays = grid_delays(readings)
    decisions, changes = fill_decisions(readings)
    return delays, [sum(column) for column in zip(*decisions)], changes


def tap_step(data, clock):
    """Mean step in ps and the DNL of each inner code in LSB, from one edge.

    Flip-flop k reads one once DIV lags by more than its data time less its
    clock time. The flip-flops' own setup times are taken as equal.
    """
    edges = [d - c for d, c in zip(data, clock)]
    step = (edges[-1] - edges[0]) / (TAPS - 1)
    if step <= 0:
        raise SampleError("the last tap does not follow the first: taps reversed or sign swapped")
    dnl = {code: (edges[code] - edges[code - 1]) / step - 1 for code in INNER}
    return step, dnl


def worst(dnl):
    code = max(dnl, key=lambda code: abs(dnl[code]))
    return code, abs(dnl[code])


def describe(tap, moves):
    steps = ", ".join(f"{'0 to 1' if new else '1 to 0'} at {delay:.2f} ps" for delay, new in moves)
    return f"flip-flop {tap} is not monotonic in delay ({steps}), counted as read"


def figures(taps_path, samples_path=None, decisions_path=None):
    """The printed figures and notes. step_ps comes from the code density where there is one."""
    step, dnl = tap_step(*read_taps(taps_path))
    code, largest = worst(dnl)
    result = {"tap_step_ps": step, "tap_dnl_lsb": largest, "tap_worst_code": code}
    notes = []
    if samples_path is not None:
        step, dnl = code_density(*read_samples(samples_path))
    elif decisions_path is not None:
        readings = read_decisions(decisions_path)
        delays, codes, changes = rebuild(readings)
        step, dnl = code_density(delays, codes)
        reversed_taps = reversals(changes)
        notes = [describe(tap, changes[tap]) for tap in reversed_taps]
        result |= {"readings": len(readings), "nonmonotonic_flops": len(reversed_taps)}
    else:
        result["step_ps"] = step
        return result, notes
    code, largest = worst(dnl)
    result |= {"step_ps": step, "dnl_max_lsb": largest, "dnl_worst_code": code}
    return result, notes


def main(argv):
    parser = argparse.ArgumentParser(description="TDC step and DNL from the tdc bench's files")
    parser.add_argument("--taps", help="tap times of one edge (default: tdc_taps.txt in SIGNOFF_DIR)")
    density = parser.add_mutually_exclusive_group()
    density.add_argument("--samples", help="full code-density sweep, one line a vernier cycle")
    density.add_argument("--decisions", help="readings of the threshold search (default: tdc_decisions.txt in "
                                             "SIGNOFF_DIR for a mismatch sample, none for a plain run)")
    args = parser.parse_args(argv[1:])
    taps, samples, decisions = args.taps, args.samples, args.decisions
    if taps is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("dnl.py: no tap file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        taps = os.path.join(folder, "tdc_taps.txt")
        # The deck searches only in a mismatch sample, so a sample must have left its readings.
        if samples is None and decisions is None and os.environ.get("SIGNOFF_SEED"):
            decisions = os.path.join(folder, "tdc_decisions.txt")
    try:
        result, notes = figures(taps, samples, decisions)
    except SampleError as error:
        print(f"dnl.py: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"dnl.py: {note}", file=sys.stderr)
    for name, value in result.items():
        whole = name.endswith("code") or name in ("readings", "nonmonotonic_flops")
        print(f"{name} = {value}" if whole else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

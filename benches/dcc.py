#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["clk", "bout", "vdd", "dcc0", "dcc1", "dcc2", "dcc3", "dcc4", "outp", "outn"]
START_NS = 12.0          # RSTN has risen and the code holds its reset value 16
SETTLE_NS = 2.0          # code lines and skew stage after a code change
MIN_PERIODS = 20
PERIOD_NS = 0.25


class DutyError(Exception):
    pass


def read_table(path):
    """Time and one column per name from an ngspice wrdata file (a time column before each vector)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DutyError(f"cannot read {path}: {error}")
    if data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 100:
        raise DutyError(f"{path}: expected {2 * len(COLUMNS)} columns and 100 rows or more, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise DutyError(f"{path}: not a finite number")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0) or not all(np.array_equal(time, data[:, 2 * k]) for k in range(len(COLUMNS))):
        raise DutyError(f"{path}: the time columns are not one rising scale")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def crossings(time, value, level):
    """Times of the rising and of the falling crossings of level, linearly interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    when = time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    rising = above[index + 1]
    return when[rising], when[~rising]


def duty(time, value, level, start, stop):
    """Duty cycle in % at level over the whole periods between start and stop, from one rising edge to another."""
    rises, falls = crossings(time, value, level)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < MIN_PERIODS + 1:
        raise DutyError(f"{len(rises)} rising edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1 or not np.all((falls > rises[:-1]) & (falls < rises[1:])):
        raise DutyError(f"edges do not alternate between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    periods = np.diff(rises)
    if abs(np.mean(periods) - PERIOD_NS * 1e-9) > 0.01 * PERIOD_NS * 1e-9:
        raise DutyError(f"mean period {np.mean(periods) * 1e12:.1f} ps, not {PERIOD_NS * 1e3:.0f} ps")
    return 100.0 * np.sum(falls - rises[:-1]) / (rises[-1] - rises[0])


def codes(time, columns, level):
    """(start, stop, code) of every stretch of constant DCC code."""
    bits = [columns[f"dcc{k}"] > level for k in range(5)]
    code = sum(bit.astype(int) << k for k, bit in enumerate(bits))
    change = np.nonzero(code[1:] != code[:-1])[0] + 1
    starts = np.concatenate([[0], change])
    stops = np.concatenate([change, [len(time)]]) - 1
    return [(time[a], time[b], int(code[a])) for a, b in zip(starts, stops)]


def measure(path):
    time, columns = read_table(path)
    level = float(np.median(columns["vdd"])) / 2
    stretches = codes(time, columns, level)

    # Untrimmed: the reset code from RSTN to the first decision
    # The logic's outputs start at 0 until its first event, so the stretch that
    # holds START_NS is taken.
    first = [k for k, (start, stop, code) in enumerate(stretches) if start <= START_NS * 1e-9 < stop]
    if not first or stretches[first[0]][2] != 16 or len(stretches) - first[0] < 4:
        raise DutyError(f"no stretch of code 16 at {START_NS} ns, or fewer than three changes after it; no trim ran")
    before = (START_NS * 1e-9, stretches[first[0]][1])
    figures = {"duty_start_pct": duty(time, columns["clk"], level, *before),
               "duty_in_pct": duty(time, columns["bout"], level, *before)}

    # Trimmed: each of the last two codes, as the tracking holds one or the other
    trimmed = []
    for start, stop, code in stretches[-2:]:
        trimmed.append((duty(time, columns["clk"], level, start + SETTLE_NS * 1e-9, stop), code))

    # Detector error: the clock's mean against its duty at the crossings, last code
    start, stop = stretches[-1][0] + SETTLE_NS * 1e-9, stretches[-1][1]
    rises, _ = crossings(time, columns["clk"], level)
    rises = rises[(rises >= start) & (rises <= stop)]
    inside = (time >= rises[0]) & (time <= rises[-1])
    mean = np.trapezoid(columns["clk"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    figures["detector_error_pct"] = 100.0 * mean / (2 * level) - trimmed[-1][0]
    return figures, trimmed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, trimmed = measure(folder / "dcc.txt")
    except DutyError as error:
        print(f"dcc.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    for value, code in trimmed:
        print(f"duty_pct = {value:.3f}")
        print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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


def figures(taps_path, samples_path=None):
    """The printed figures. step_ps comes from the sweep where there is one."""
    step, dnl = tap_step(*read_taps(taps_path))
    code, largest = worst(dnl)
    result = {"tap_step_ps": step, "tap_dnl_lsb": largest, "tap_worst_code": code}
    if samples_path is None:
        result["step_ps"] = step
        return result
    step, dnl = code_density(*read_samples(samples_path))
    code, largest = worst(dnl)
    result |= {"step_ps": step, "dnl_max_lsb": largest, "dnl_worst_code": code}
    return result


def main(argv):
    parser = argparse.ArgumentParser(description="TDC step and DNL from the tdc bench's files")
    parser.add_argument("--taps", help="tap times of one edge (default: tdc_taps.txt in SIGNOFF_DIR)")
    parser.add_argument("--samples", help="code-density sweep (default: tdc_samples.txt in SIGNOFF_DIR "
                                          "for a mismatch sample, none for a plain run)")
    args = parser.parse_args(argv[1:])
    taps, samples = args.taps, args.samples
    if taps is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("dnl.py: no tap file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        taps = os.path.join(folder, "tdc_taps.txt")
        # The deck sweeps only in a mismatch sample, so a sample must have left a sweep.
        if samples is None and os.environ.get("SIGNOFF_SEED"):
            samples = os.path.join(folder, "tdc_samples.txt")
    try:
        result = figures(taps, samples)
    except SampleError as error:
        print(f"dnl.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if name.endswith("code") else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

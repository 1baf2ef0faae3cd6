#!/usr/bin/env python3
import math
import os
import sys

TAPS = 32
INNER = range(1, TAPS)          # codes 0 and 32 are open-ended
MIN_SAMPLES = 64
STEP_TOLERANCE = 0.01           # the vernier step must be uniform to 1 %


class SampleError(Exception):
    pass


def read_samples(path):
    delays, codes = [], []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SampleError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise SampleError(f"{path}:{number}: expected delay and count, got {text!r}")
        try:
            delay, count = float(fields[0]), float(fields[1])
        except ValueError:
            raise SampleError(f"{path}:{number}: not a number in {text!r}")
        if not math.isfinite(delay) or count != round(count) or not 0 <= count <= TAPS:
            raise SampleError(f"{path}:{number}: count {fields[1]} is not a code of 0 to {TAPS}")
        delays.append(delay)
        codes.append(int(count))
    return delays, codes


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


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "tdc_samples.txt")
    else:
        print("dnl.py: no sample file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        step, dnl = code_density(*read_samples(path))
    except SampleError as error:
        print(f"dnl.py: {error}", file=sys.stderr)
        return 1
    worst = max(dnl, key=lambda code: abs(dnl[code]))
    print(f"step_ps = {step:.3f}")
    print(f"dnl_max_lsb = {abs(dnl[worst]):.3f}")
    print(f"dnl_worst_code = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

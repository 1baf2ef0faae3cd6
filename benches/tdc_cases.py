#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dnl  # noqa: E402


def sweep_of(folder):
    """Delays and codes of a run's full sweep, or of the grid that its search rebuilt."""
    sweep = folder / "tdc_samples.txt"
    if sweep.exists():
        return *dnl.read_samples(sweep), "copied from the bench's tdc_samples.txt"
    delays, codes, _ = dnl.rebuild(dnl.read_decisions(folder / "tdc_decisions.txt"))
    return delays, codes, "rebuilt from the bench's tdc_decisions.txt"


def main(argv):
    parser = argparse.ArgumentParser(description="Copy the tdc bench's mismatch code densities into test cases")
    parser.add_argument("runs", help="folder of a 'signoff sim ... tdc --samples N' run (its --out)")
    parser.add_argument("--commit", required=True, help="commit that the runs simulated")
    parser.add_argument("--cases", default="tests/cases")
    args = parser.parse_args(argv[1:])
    if not re.fullmatch(r"[0-9a-f]{40}", args.commit):
        print("tdc_cases.py: give the whole 40-digit commit hash", file=sys.stderr)
        return 2
    folders = sorted(Path(args.runs, "spec", "tdc").glob("*_sample_*"))
    if not folders:
        print(f"tdc_cases.py: no sample runs under {args.runs}/spec/tdc", file=sys.stderr)
        return 1
    for folder in folders:
        corner, sample = re.fullmatch(r"(\w+?)_sample_(\d+)", folder.name).groups()
        try:
            delays, codes, source = sweep_of(folder)
            step, table = dnl.code_density(delays, codes)
        except dnl.SampleError as error:
            print(f"tdc_cases.py: {error}", file=sys.stderr)
            return 1
        worst = max(table, key=lambda code: abs(table[code]))
        title = (f"# tdc bench on the schematic, corner {corner}, mismatch sample {sample}, commit {args.commit}, "
                 f"{source} by benches/tdc_cases.py\n")
        target = Path(args.cases, f"tdc_mismatch_{sample}.txt")
        rows = "".join(f"{delay:.6g} {code}\n" for delay, code in zip(delays, codes))
        target.write_text(title + "# delay_ps ones\n" + rows)
        print(f"{target}: step {step:.3f} ps, DNL {abs(table[worst]):.3f} LSB at code {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

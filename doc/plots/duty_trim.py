import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# Usage: duty_trim.py OUT.png RUNFOLDER (a sign-off output folder that holds spec/dcc/CORNER_sample_N)

FIGURE = re.compile(r"^(duty_start_pct|duty_pct) = (-?[0-9.]+)$")


def read_sample(log):
    start, after = None, []
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if match.group(1) == "duty_start_pct":
            start = float(match.group(2))
        else:
            after.append(float(match.group(2)))
    if start is None or not after:
        raise SystemExit(f"duty_trim.py: {log} holds no duty figures")
    return start, after


def main():
    target, folder = Path(sys.argv[1]), Path(sys.argv[2]) / "spec" / "dcc"
    figure, axis = plt.subplots(figsize=(6.0, 3.2))
    for place, (corner, colour) in enumerate((("tt", "C0"), ("ss", "C3"), ("ff", "C2"))):
        logs = sorted(folder.glob(f"{corner}_sample_*/post.log"), key=lambda p: int(p.parent.name.split("_")[-1]))
        if not logs:
            raise SystemExit(f"duty_trim.py: no {corner} samples in {folder}")
        for index, log in enumerate(logs):
            start, after = read_sample(log)
            x = place * 10 + index
            axis.plot([x, x], [start, after[0]], color=colour, lw=0.6, alpha=0.5)
            axis.plot(x, start, "o", mfc="none", color=colour, ms=4)
            axis.plot([x] * len(after), after, "o", color=colour, ms=4, label=corner if index == 0 else None)
    axis.axhspan(48.5, 51.5, color="0.9", zorder=0)
    axis.set_xticks([3.5, 13.5, 23.5], ["tt", "ss", "ff"])
    axis.set_ylabel("duty cycle at 200 fF, %")
    axis.set_title("Before trim (open) and after (filled), eight mismatch samples a corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    main()

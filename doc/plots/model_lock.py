import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# Usage: model_lock.py OUT.png RUNFOLDER CORNER (the model bench's lock/lock_result.json)


def main():
    target, folder, corner = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    results = json.loads((folder / "spec" / "model" / corner / "lock" / "lock_result.json").read_text())
    trace = results[0]["trace"]
    time = (np.array(trace["time"]) - trace["release"]) * 1e6
    error = 2 * np.array(trace["ones"]) - 33
    figure, axes = plt.subplots(3, 1, figsize=(6.5, 4.6), sharex=True)
    axes[0].plot(time, error, lw=0.6)
    axes[0].set_ylabel("error, half codes")
    axes[1].plot(time, trace["fine"], lw=0.8)
    axes[1].set_ylabel("FINE")
    axes[2].plot(time, trace["band"], lw=0.8, label="BAND at the bank")
    axes[2].plot(time, np.array(trace["lock"]) * 10, lw=0.8, label="LOCK x 10")
    axes[2].set_ylabel("BAND")
    axes[2].legend(fontsize=7)
    axes[2].set_xlabel("us after reset")
    for axis in axes:
        axis.grid(alpha=0.3)
    locked = results[0]["lock_time"] * 1e6
    axes[0].set_title(f"Lock from reset at {corner}, model with the RTL in Icarus, lock at {locked:.1f} us",
                      fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main()

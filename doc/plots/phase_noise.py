import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import constants as c  # noqa: E402
from model import noise  # noqa: E402

# Usage: phase_noise.py OUT.png RUNFOLDER (the model bench's noise.json at tt)


def main():
    target, folder = Path(sys.argv[1]), Path(sys.argv[2])
    data = json.loads((folder / "spec" / "model" / "tt" / "noise.json").read_text())
    state = data["state"]
    g = data["loop_gain"]
    frequency = np.geomspace(1e4, 60e6, 400)
    sources = noise.linear_sources(frequency, c.kp(state["gain"]) * g, c.ki(state["gain"]) * g,
                                   data["tdc_step"], data["fine_step"], data["walk"])
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    measured = np.array(data["frequency"])
    keep = (measured >= 1e4) & (measured <= 60e6)
    axis.semilogx(measured[keep], noise.phase_noise(np.array(data["density"])[keep]), color="0.6", lw=0.6,
                  label="time-domain run, all sources")
    names = {"tdc": "TDC quantisation", "fine": "fine step", "dco": "DCO (.noise and kicks)"}
    for key, label in names.items():
        axis.semilogx(frequency, noise.phase_noise(sources[key]), lw=1.2, label=f"{label}, linear")
    axis.semilogx(frequency, noise.phase_noise(sum(sources.values())), "k--", lw=0.8, label="sum, linear")
    axis.axvspan(1e4, 40e6, color="C0", alpha=0.04)
    axis.set_xlabel("offset from 4 GHz, Hz")
    axis.set_ylabel("L(f), dBc/Hz")
    axis.set_ylim(-160, -80)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    axis.set_title("Phase noise at tt, model estimate (schematic .noise and kicks)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main()

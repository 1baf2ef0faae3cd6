import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.plant import plant_from_parameters  # noqa: E402
from model.runs import lock_codes  # noqa: E402

# Usage: dco_tuning.py OUT.png CORNER=RUNFOLDER ... (the model bench's parameters.json in each)


def main():
    target = Path(sys.argv[1])
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2))
    for argument, colour in zip(sys.argv[2:], ("C0", "C3", "C2")):
        corner, folder = argument.split("=", 1)
        parameters = json.loads((Path(folder) / "spec" / "model" / corner / "parameters.json").read_text())
        dco, _, _ = plant_from_parameters(parameters)
        temperature = parameters["temperature"]
        band, _ = lock_codes(dco, temperature)
        codes = np.arange(512)
        for offset in (-1, 0, 1):
            axes[0].plot(codes, dco.fine_table(band + offset, temperature) * 1e-9, colour,
                         lw=1.5 if offset == 0 else 0.6, label=f"{corner}, band {band}" if offset == 0 else None)
        axes[1].plot(np.arange(64), [dco.frequency(b, 256, temperature) * 1e-9 for b in range(64)], colour,
                     label=f"{corner} {temperature:.0f} C")
    for axis in axes:
        axis.axhline(4.0, color="k", lw=0.5)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_xlabel("FINE")
    axes[0].set_ylabel("GHz")
    axes[0].set_title("fine curve, lock band and neighbours", fontsize=8)
    axes[1].set_xlabel("BAND (FINE 256)")
    axes[1].set_title("coarse bands", fontsize=8)
    figure.suptitle("DCO as the model bench measured it (schematic, corner temperature)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main()

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import loop_tools as tools  # noqa: E402


def main(table_path, image_path, corner):
    table = tools.read_table(table_path, ["div", "ref", "ones", "fine", "rat", "ratdone", "calfail"])
    vdd = float(np.max(table["div"]))
    release = tools.crossings(table["time"], table["ratdone"], vdd / 2)[0]
    edges, samples = tools.cycle_samples(table, vdd, ["ones", "fine"])
    errors = tools.half_code_error(samples["ones"])
    cycles = (edges - release) * tools.F_REF

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    top.step(cycles, errors, where="post", color="tab:blue")
    top.axhspan(-2, 2, color="tab:green", alpha=0.15, label="lock window")
    top.set_ylabel("error (half codes)")
    top.legend(loc="upper right", fontsize=8)
    bottom.step(cycles, samples["fine"], where="post", color="tab:red")
    bottom.set_ylabel("FINE")
    bottom.set_xlabel("reference cycles after RATDONE")
    top.set_title(f"Loop settling at {corner}, schematic TDC with behavioural DCO", fontsize=10)
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: lock_transient.py SETTLING_TXT IMAGE_PNG CORNER")
    main(sys.argv[1], sys.argv[2], sys.argv[3])

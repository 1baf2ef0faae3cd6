import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dnl  # noqa: E402
import loop_tools as tools  # noqa: E402

BENCHES = Path(__file__).resolve().parent
KIT_CELL_NAMES = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4",
                  "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nor2b_2")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def local_tuning(folder):
    """The tuning include with its own includes made absolute, beside the run folder's logic wrapper."""
    lines = []
    for line in (BENCHES / "tdc_tuning.sp").read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        if match and match.group(1) != "logic_cosim.sp" and not match.group(1).startswith("/"):
            line = f".include {(BENCHES / match.group(1)).resolve()}"
        lines.append(line)
    (folder / "tdc_tuning.sp").write_text("\n".join(lines) + "\n")


def figures(log):
    """Every 'name = number' line of a deck's log, in order."""
    return [line.strip() for line in log.splitlines() if FIGURE.match(line)]


def main():
    env = tools.environment()
    folder = env["folder"]
    fields = tools.prepare(env)
    netlist_text = env["netlist"].read_text()
    (folder / "kitcells.spice").write_text(tools.kit_cells(KIT_CELL_NAMES, netlist_text))
    local_tuning(folder)
    fields["RSPREAD"] = os.environ.get("SIGNOFF_RSPREAD", "0")

    # RESISTOR SEARCH
    # The replica, bias, comparator and logic run alone here, since the core and
    # samplers play no part in the search and would slow every step of it.
    deck = tools.write_deck(BENCHES / "tdc_search.sp", folder / "tdc_search.sp", fields)
    search = tools.run_ngspice(deck)
    code = int(tools.read_values(search, ["rat_code"])["rat_code"])
    for line in figures(search):
        print(line)
    tools.print_figure("cpu_search_s", tools.cpu_seconds())

    # ONE EDGE AND READINGS
    # Only drivers, core and samplers remain, with the searched code held on RAT.
    levels = {f"RAT{bit}": (code >> bit) & 1 for bit in range(4)}
    deck = tools.write_deck(BENCHES / "tdc.sp", folder / "tdc.sp", dict(fields, **levels))
    for line in figures(tools.run_ngspice(deck)):
        print(line)
    sys.stdout.flush()

    status = dnl.main(["dnl.py"])
    tools.print_figure("cpu_total_s", tools.cpu_seconds())
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (tools.BenchError, OSError) as error:
        print(f"tdc: {error}", file=sys.stderr)
        sys.exit(1)

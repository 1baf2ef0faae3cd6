import argparse
import json
import os
import re
import resource
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tests.logic.plants import OUTPUTS  # noqa: E402

FIGURES = ("failures", "calfail_raised", "reset_unknown_outputs")


class CannotRun(Exception):
    pass


def output_ports():
    text = (ROOT / "rtl" / "pufloc_logic.sv").read_text()
    header = text[text.index("module pufloc_logic"):text.index(");")]
    return re.findall(r"output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", header)


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, tests=None, curves=ROOT / "tests" / "cases"):
    from cocotb_tools.runner import get_runner

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CannotRun(f"{tool} is not on the path")
    if sorted(output_ports()) != sorted(OUTPUTS):
        raise CannotRun(f"the bench watches {sorted(OUTPUTS)}, pufloc_logic has {sorted(output_ports())}")

    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "logic_result.json"
    if result.exists():
        result.unlink()
    sources = [path for path in sorted((ROOT / "rtl").glob("*.sv")) if path.name != "pufloc_cosim.sv"]
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="pufloc_logic", build_dir=folder / "icarus",
                 timescale=("1ns", "1fs"), build_args=["-g2012"], always=True, log_file=folder / "build.log")
    environment = {"LOGIC_RESULT": str(result), "LOGIC_CURVES": str(curves),
                   "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])}
    xml = runner.test(test_module="tests.logic.logic_bench", hdl_toplevel="pufloc_logic", build_dir=folder / "icarus",
                      test_dir=folder, extra_env=environment, log_file=folder / "run.log", testcase=tests)

    root = ElementTree.parse(xml).getroot()
    crashed = [case.get("name") for case in root.iter("testcase")
               if any(element.tag in ("failure", "error") for element in case)]
    if not result.exists():
        raise CannotRun(f"the bench wrote no results, see {folder / 'run.log'}")
    outcome = json.loads(result.read_text())
    if crashed:
        raise CannotRun(f"cases stopped with an error: {', '.join(crashed)}; see {folder / 'run.log'}")
    return outcome


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--curves", type=Path, default=ROOT / "tests" / "cases", help="folder of tdc_mismatch_*.txt")
    parser.add_argument("tests", nargs="*")
    arguments = parser.parse_args()
    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder = folder.resolve()

    start = children_seconds()
    try:
        outcome = run(folder, arguments.tests or None, arguments.curves.resolve())
    except CannotRun as error:
        print(f"logic: {error}")
        return 1
    for line in outcome["lines"]:
        print(line)
    for name, seconds in outcome["seconds"].items():
        print(f"cpu {name}: {seconds:.1f} s")
    print(f"cpu whole bench: {children_seconds() - start:.1f} s")

    figures = dict(outcome["figures"], failures=outcome["failures"])
    missing = [name for name in FIGURES if name not in figures] if not arguments.tests else []
    if missing:
        print(f"logic: no figure for {', '.join(missing)}")
        return 1
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

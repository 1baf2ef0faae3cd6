import json
import os
import resource
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .plant import ModelError

ROOT = Path(__file__).resolve().parents[1]


def run_lock(parameters, cases, folder):
    """Runs pufloc_logic in Icarus against the plants for each case; returns the results and CPU seconds."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = folder / "lock_settings.json"
    result = folder / "lock_result.json"
    settings.write_text(json.dumps(dict(parameters, cases=cases)))
    if result.exists():
        result.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    sources = [path for path in sources if path.name != "pufloc_cosim.sv"]
    runner.build(sources=sources, hdl_toplevel="pufloc_logic", build_dir=folder / "icarus",
                 timescale=("1ns", "1fs"), build_args=["-g2012"], log_file=folder / "icarus_build.log")
    path = os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])
    xml = runner.test(test_module="model.lock_bench", hdl_toplevel="pufloc_logic", build_dir=folder / "icarus",
                      test_dir=folder, extra_env={"MODEL_SETTINGS": str(settings), "MODEL_RESULT": str(result),
                                                  "PYTHONPATH": path},
                      log_file=folder / "icarus_run.log")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    failures = ElementTree.parse(xml).getroot().iter("failure")
    if any(True for _ in failures) or not result.exists():
        raise ModelError(f"the cocotb lock run failed, see {folder / 'icarus_run.log'}")
    return json.loads(result.read_text()), seconds

import os
import tempfile
import unittest
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class TwinAgainstRtl(unittest.TestCase):
    """model/logic.py against pufloc_logic in Icarus, edge by edge."""

    def test_twin_follows_rtl(self):
        from cocotb_tools.runner import get_runner

        sources = [path for path in sorted((ROOT / "rtl").glob("*.sv")) if path.name != "pufloc_cosim.sv"]
        with tempfile.TemporaryDirectory(prefix="twin_") as folder:
            folder = Path(folder)
            runner = get_runner("icarus")
            runner.build(sources=sources, hdl_toplevel="pufloc_logic", build_dir=folder / "icarus",
                         timescale=("1ns", "1ps"), build_args=["-g2012"], log_file=folder / "build.log")
            path = os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])
            xml = runner.test(test_module="tests.logic.twin_bench", hdl_toplevel="pufloc_logic", build_dir=folder / "icarus",
                              test_dir=folder, extra_env={"PYTHONPATH": path}, log_file=folder / "run.log")
            log = (folder / "run.log").read_text()
            root = ElementTree.parse(xml).getroot()
            cases = list(root.iter("testcase"))
            failures = [element for element in root.iter() if element.tag in ("failure", "error")]
            self.assertEqual(len(cases), 1, log[-3000:])
            self.assertEqual(failures, [], log[-3000:])
            print(next(line.split("INFO", 1)[1].split(None, 1)[1] for line in log.splitlines()
                       if "cycles compared" in line))


if __name__ == "__main__":
    unittest.main()

# Benches in the zero-current state

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
CLAMP = ROOT / "tests" / "cases" / "zero_state_clamp.patch"
LOOP_CLAMP = ROOT / "tests" / "cases" / "zero_state_loop_clamp.patch"
FIGURES = {"tc": ["tc_ppm"], "psrr": ["psrr_dc_db", "psrr_1mhz_db"], "ratio": ["iref_ratio"]}


class ZeroState(unittest.TestCase):
    """Each bench that checks VREF must print no figure while VP is clamped to VDD."""

    @classmethod
    def setUpClass(cls):
        if not KIT.is_file():
            raise RuntimeError(f"the kit's model library {KIT} is missing")
        cls.scratch = tempfile.TemporaryDirectory(prefix="zero_state_")
        folder = Path(cls.scratch.name)
        for part in ("cells", "benches", "measure", "tests"):
            shutil.copytree(ROOT / part, folder / part)

        # Clamp the top cell, and the open copies that the loop deck places itself
        for clamp in (CLAMP, LOOP_CLAMP):
            subprocess.run(["patch", "-p1", "-s", "-i", str(clamp)], cwd=folder, check=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))

        # Start every deck with the kit's typical models
        runs = {}
        for bench in FIGURES:
            lines = (folder / "benches" / f"{bench}.sp").read_text().split("\n")
            (folder / "benches" / f"{bench}_zero.sp").write_text("\n".join([lines[0], f".lib {KIT} tt", ".temp 27", *lines[1:]]))
            print(f"\n  running {bench} with VP clamped to VDD", file=sys.stderr, flush=True)
            runs[bench] = subprocess.Popen(["ngspice", "-b", f"{bench}_zero.sp"], cwd=folder / "benches", stdout=subprocess.PIPE,
                                           stderr=subprocess.STDOUT, text=True, env=environment)

        # Start the loop deck
        lines = (folder / "benches" / "loop.sp").read_text().split("\n")
        (folder / "benches" / "loop_zero.sp").write_text("\n".join([lines[0], f".lib {KIT} tt", ".temp 27", *lines[1:]]))
        print("  running the loop deck with VP clamped to VDD", file=sys.stderr, flush=True)
        with open(folder / "benches" / "run.log", "w") as log:
            loop = subprocess.Popen(["ngspice", "-b", "loop_zero.sp"], cwd=folder / "benches", stdout=log, stderr=subprocess.STDOUT, env=environment)
            cls.logs = {bench: run.communicate(timeout=600)[0] for bench, run in runs.items()}
            loop.wait(timeout=600)
        cls.loop_log = (folder / "benches" / "run.log").read_text(errors="replace")
        cls.loop_code = loop.returncode

        # Measure the loops from the deck's records
        print("  measuring the loops", file=sys.stderr, flush=True)
        post = subprocess.run([sys.executable, "-m", "measure.loop_gain", "loop", str(folder / "benches")], cwd=folder,
                              capture_output=True, text=True, timeout=600)
        cls.loop = (post.stdout, post.stderr, post.returncode)

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def check(self, bench):
        log = self.logs[bench]
        vref = [float(value) for value in re.findall(r"(?m)^\s*(?:vref_\w+|v\(vref\))\s*=\s*(\S+)", log)]
        self.assertTrue(vref, f"{bench} printed no VREF, so it did not run:\n{log[-1500:]}")
        self.assertLess(max(vref), 0.1, f"{bench} did not reach the zero-current state")
        for figure in FIGURES[bench]:
            self.assertNotRegex(log, rf"(?m)^\s*{figure}\s*=", f"{bench} printed {figure} from the zero-current state")
        self.assertIn("no figure", log)

    def test_tc(self):
        self.check("tc")

    def test_psrr(self):
        self.check("psrr")

    def test_ratio(self):
        self.check("ratio")

    def test_loop(self):
        self.assertEqual(self.loop_code, 0, self.loop_log[-1500:])
        self.assertNotRegex(self.loop_log, r"(?im)^\s*(error|fatal)\b", "ngspice reported an error on the loop deck")
        vref = [float(value) for value in re.findall(r"(?m)^vref_\w+_v = (\S+)", self.loop_log)]
        self.assertEqual(len(vref), 6, f"the loop deck printed {len(vref)} VREF operating points, not 6:\n{self.loop_log[-1500:]}")
        self.assertLess(max(vref), 0.1, "the loop deck did not reach the zero-current state")
        output, errors, code = self.loop
        self.assertEqual(code, 0, output[-1500:] + errors[-1500:])
        for name in ("core_1p", "core_10p", "converter_low", "converter_high"):
            self.assertRegex(output, rf"no figure for {name}, because VREF is -?\d\.\d+ V in its open copy")
        self.assertNotRegex(output, r"(?m)^\w+_(pm_deg|unity_gain_hz|dc_gain_db) = (?!failed$)")
        self.assertEqual(len(re.findall(r"(?m)^\w+_(pm_deg|unity_gain_hz|dc_gain_db) = failed$", output)), 12)


if __name__ == "__main__":
    unittest.main()

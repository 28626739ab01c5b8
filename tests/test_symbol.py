# xschem symbol of the top cell

import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class Symbol(unittest.TestCase):
    def test_pins_follow_the_subcircuit(self):
        print("\n  netlisting a schematic that places cells/mysbend.sym", flush=True)
        xschem = shutil.which("xschem")
        self.assertIsNotNone(xschem, "xschem is not installed")
        ports = re.search(r"(?im)^\.subckt\s+mysbend\s+(.*)$", (ROOT / "cells" / "mysbend.spice").read_text())[1].split()
        with tempfile.TemporaryDirectory(prefix="symbol_") as folder:
            folder = Path(folder)
            (folder / "home" / ".xschem").mkdir(parents=True)
            (folder / "xschemrc").write_text("set XSCHEM_LIBRARY_PATH {}\n"
                                             f"append XSCHEM_LIBRARY_PATH :{ROOT / 'cells'}\n"
                                             "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n")
            shutil.copy(ROOT / "tests" / "cases" / "symbol_use.sch", folder / "use.sch")
            done = subprocess.run([xschem, "-n", "-s", "-q", "-x", "--rcfile", str(folder / "xschemrc"), "-o", str(folder),
                                   "-N", "use.spice", "use.sch"], cwd=folder, env=os.environ | {"HOME": str(folder / "home")},
                                  capture_output=True, text=True, timeout=120)
            # xschem exits with a non-zero code after a good netlist too, so the netlist itself is checked
            self.assertTrue((folder / "use.spice").is_file(), f"xschem wrote no netlist: {done.stderr}")
            netlist = (folder / "use.spice").read_text()
        self.assertNotIn("MISSING", netlist)
        instance = re.search(r"(?im)^x1\s+(.*)\s+mysbend\s*$", netlist)
        self.assertIsNotNone(instance, netlist)

        # The schematic labels each pin with its own name, but for VSS on GND
        self.assertEqual([name.replace("GND", "VSS") for name in instance[1].split()], ports)

    def test_pin_names_sit_where_the_schematic_wires_them(self):
        symbol = (ROOT / "cells" / "mysbend.sym").read_text()
        boxes = [(name, (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
                 for x1, y1, x2, y2, name in re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", symbol)]
        labels = {(float(x), float(y)): name.replace("GND", "VSS") for x, y, name in
                  re.findall(r"(?m)^C \{lab_pin\.sym\} (\S+) (\S+) .*lab=(\w+)\}", (ROOT / "tests" / "cases" / "symbol_use.sch").read_text())}
        self.assertEqual(len(boxes), 6)
        for name, x, y in boxes:
            self.assertEqual(labels.get((x, y)), name, f"pin {name} at ({x:g}, {y:g})")


if __name__ == "__main__":
    unittest.main()

# Sweeps record and plots

import json
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sweeps import record  # noqa: E402
from sweeps.record import RecordError  # noqa: E402
from sweeps.run import RUNS, Run  # noqa: E402

CASE = ROOT / "tests" / "cases" / "sweeps_tc"
SLOPE_V_PER_C = 24e-6


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="sweeps_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def case(self, values=None, curve=None):
        """A copy of the tc case, with its table of values or curve replaced."""
        folder = self.folder / "tt"
        shutil.copytree(CASE, folder)
        if values is not None:
            (folder / "values.csv").write_text(values)
        if curve is not None:
            (folder / "tc_fine.txt").write_text(curve)
        return folder


class Values(Scratch):
    def test_known_table(self):
        print("sweeps: signoff's table of values", flush=True)
        values, netlists = record.read_values(CASE / "values.csv")
        self.assertEqual(values[("tc_box_ppm", "tt")], 20.0)
        self.assertEqual(values[("vref_27c_v", "tt")], 1.199628)
        self.assertEqual(netlists, {"configured"})

    def test_corner_with_its_conditions(self):
        text = "row,where,value,unit,netlist\nvref_sigma_v,\"tt temp=27, sigma of 300 samples\",0.0065,V,extracted\n"
        values, _ = record.read_values(self.case(values=text) / "values.csv")
        self.assertEqual(values, {("vref_sigma_v", "tt"): 0.0065})

    def test_bad_tables_fail(self):
        good = (CASE / "values.csv").read_text()
        for text, reason in ((good.replace("row,where", "name,where"), "columns"),
                             (good.replace("1.199628", "nan"), "value"),
                             (good.replace("1.199628", "high"), "value 'high'"),
                             (good + "tc_box_ppm,tt,21,ppm/C,configured\n", "twice")):
            with self.assertRaisesRegex(RecordError, reason):
                record.read_values(self.case(values=text) / "values.csv")
            shutil.rmtree(self.folder / "tt")
        with self.assertRaisesRegex(RecordError, "missing"):
            record.read_values(self.folder / "values.csv")


class Curves(Scratch):
    def test_known_curve(self):
        print("sweeps: tc case curve", flush=True)
        curve = record.read_point("tc_fine", CASE)
        self.assertEqual(curve["temp_c"].size, 166)
        self.assertAlmostEqual(curve["vref_v"][0], 1.2 - SLOPE_V_PER_C * 82.5, places=9)

    def test_missing_curve(self):
        folder = self.case()
        (folder / "tc_fine.txt").unlink()
        with self.assertRaisesRegex(RecordError, "missing"):
            record.read_point("tc_fine", folder)

    def test_garbled_curve(self):
        rows = (CASE / "tc_fine.txt").read_text().splitlines()
        rows[40] = "-1.0000000000e+00  nan-ish"
        with self.assertRaises(RecordError):
            record.read_point("tc_fine", self.case(curve="\n".join(rows)))

    def test_wrong_header(self):
        rows = (CASE / "tc_fine.txt").read_text().splitlines()
        rows[0] = " time  v(vref)"
        with self.assertRaises(RecordError):
            record.read_point("tc_fine", self.case(curve="\n".join(rows)))

    def test_coarse_steps(self):
        rows = (CASE / "tc_fine.txt").read_text().splitlines()
        with self.assertRaisesRegex(RecordError, "1 C steps"):
            record.read_point("tc_fine", self.case(curve="\n".join(rows[:1] + rows[1::5])))

    def test_sample_seed_and_value(self):
        folder = self.folder / "tt_sample_7"
        folder.mkdir()
        (folder / "run.sp").write_text("* run at tt\n.option seed=7 \n.temp 27\n")
        (folder / "run.log").write_text("vref_v              =  1.196608e+00 from=  1.300000e-04 to=  1.500000e-04\n")
        self.assertEqual(record.read_sample(folder, "vref_v"), (7, 1.196608))
        (folder / "run.log").write_text("vref_v = 1.19\nvref_v = 1.21\n")
        with self.assertRaisesRegex(RecordError, "2 values"):
            record.read_sample(folder, "vref_v")
        (folder / "run.sp").write_text("* run at tt\n")
        with self.assertRaisesRegex(RecordError, "seed"):
            record.read_sample(folder, "vref_v")


class Statistics(unittest.TestCase):
    def test_spread(self):
        mean, worst = record.spread([1.19, 1.20, 1.21, 1.23], 1.200)
        self.assertAlmostEqual(mean, 1.2075, places=12)
        self.assertEqual(worst, 1.23)
        self.assertEqual(record.spread([1.23, 1.16], 1.200)[1], 1.16)

    def test_one_sample(self):
        with self.assertRaises(RecordError):
            record.spread([1.2], 1.2)

    def test_decimate(self):
        time = np.linspace(0, 220e-6, 2241)
        kept, values = record.decimate(time, time * 2)
        self.assertTrue(450 <= kept.size <= 600)
        self.assertEqual((kept[0], kept[-1]), (time[0], time[-1]))
        np.testing.assert_array_equal(values, kept * 2)


class MissingRuns(Scratch):
    def test_every_run_is_listed(self):
        print("sweeps: record with no runs", flush=True)
        doc = self.folder / "doc"
        doc.mkdir()
        failures = record.write_record(self.folder / "signoff", self.folder / "logs", doc)
        self.assertEqual(len([failure for failure in failures if "the run is missing" in failure]), len(RUNS))
        text = (doc / "sweeps.md").read_text()
        for sweep in RUNS:
            self.assertIn(f"| {sweep.bench} | `{' '.join(sweep.command())}` |", text)
        self.assertIn("## Failures", text)
        self.assertNotIn("Every run ended with exit 0", text)
        self.assertFalse(any((doc / "curves").iterdir()))
        rows = (doc / "sweeps.csv").read_text().splitlines()
        self.assertTrue(rows[0].startswith("# generated by sweeps/record.py"))
        self.assertTrue(all(",missing," in row for row in rows[2:]))

    def test_complete_run(self):
        sweep = Run("tc_fine", ("tt",))
        logs, spec = self.folder / "logs", self.folder / "signoff" / "mysbend_sweeps.sim.tc_fine" / "spec"
        logs.mkdir()
        (spec / "tc_fine").mkdir(parents=True)
        shutil.copy(CASE / "values.csv", spec / "values.csv")
        shutil.copytree(CASE, spec / "tc_fine" / "tt")
        (logs / "tc_fine.json").write_text(json.dumps({"command": "signoff sim x tc_fine", "exit": 0, "seconds": 1.0}))
        (logs / "tc_fine.log").write_text("tc_fine tt: tc_ppm=20, vref_27c=1.1996\n")
        outcome = record.read_run(sweep, self.folder / "signoff", logs)
        self.assertEqual((outcome.status, outcome.netlist), ("passed", "configured"))
        self.assertEqual(outcome.figures["tt"]["tc_box_ppm"], 20.0)
        self.assertEqual(outcome.curves["tt"]["temp_c"].size, 166)

        # A row missing from the table fails the run
        (spec / "values.csv").write_text("\n".join(line for line in (CASE / "values.csv").read_text().splitlines() if "vref_min_v" not in line))
        outcome = record.read_run(sweep, self.folder / "signoff", logs)
        self.assertIn("tt: signoff's table gives no vref_min_v", outcome.faults)

    def test_failed_exit_is_a_failure(self):
        sweep = Run("psrr_curve", ("tt",))
        logs = self.folder / "logs"
        logs.mkdir()
        (logs / "psrr_curve.json").write_text(json.dumps({"command": "signoff sim x psrr_curve", "exit": 1, "seconds": 1.0}))
        (logs / "psrr_curve.log").write_text("psrr_curve tt: ngspice: Timestep too small; see run.log\n")
        outcome = record.read_run(sweep, self.folder / "signoff", logs)
        self.assertEqual(outcome.status, "failed")
        self.assertIn("signoff exited with code 1", outcome.faults)
        self.assertIn("tt: ngspice: Timestep too small; see run.log", outcome.faults)


class Plots(unittest.TestCase):
    def test_curve_columns(self):
        sys.path.insert(0, str(ROOT / "doc"))
        import plot

        folder = Path(tempfile.mkdtemp(prefix="plots_"))
        self.addCleanup(shutil.rmtree, folder)
        original = plot.CURVES
        plot.CURVES = folder
        self.addCleanup(setattr, plot, "CURVES", original)
        (folder / "psrr.csv").write_text("# generated by sweeps/record.py\nfrequency_hz,tt_db\n1,80\n10,80\n")
        self.assertEqual(list(plot.read_curve("psrr.csv", ["tt_db"])["tt_db"]), [80.0, 80.0])
        with self.assertRaisesRegex(plot.PlotError, "no column ss_db"):
            plot.read_curve("psrr.csv", ["frequency_hz", "ss_db"])
        with self.assertRaisesRegex(plot.PlotError, "missing"):
            plot.read_curve("noise.csv", ["frequency_hz"])
        (folder / "noise.csv").write_text("frequency_hz,density_nv_rthz\n10,abc\n100,1\n")
        with self.assertRaisesRegex(plot.PlotError, "not numeric"):
            plot.read_curve("noise.csv", ["frequency_hz", "density_nv_rthz"])


if __name__ == "__main__":
    unittest.main()

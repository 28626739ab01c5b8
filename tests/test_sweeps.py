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


def line(slope=SLOPE_V_PER_C):
    """VREF as a straight line about 1.2 V at the sweep's centre, from -40 C to 125 C."""
    temps = np.arange(-40.0, 126.0)
    return temps, 1.2 + slope * (temps - 42.5)


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="sweeps_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def case(self, log=None, curve=None):
        """A copy of the tc case, with its log or curve replaced."""
        folder = self.folder / "tt"
        shutil.copytree(CASE, folder)
        if log is not None:
            (folder / "run.log").write_text(log)
        if curve is not None:
            (folder / "tc_fine.txt").write_text(curve)
        return folder


class BoxCoefficient(unittest.TestCase):
    def test_line(self):
        print("sweeps: box TC of a straight line", flush=True)
        self.assertAlmostEqual(record.box_tc_ppm(*line()), 20.0, places=9)

    def test_steeper_line(self):
        temps, vref = line(2 * SLOPE_V_PER_C)
        self.assertAlmostEqual(record.box_tc_ppm(temps, vref), 40.0, places=9)

    def test_needs_a_sweep(self):
        with self.assertRaises(RecordError):
            record.box_tc_ppm([27.0], [1.2])


class TemperatureRecord(Scratch):
    def test_known_record(self):
        print("sweeps: tc case record", flush=True)
        figures, curve = record.read_tc(CASE)
        self.assertAlmostEqual(figures["tc_box_ppm"], 20.0, places=9)
        self.assertAlmostEqual(figures["vref_27c_v"], 1.2 + SLOPE_V_PER_C * (27 - 42.5), places=9)
        self.assertAlmostEqual(figures["vref_min_v"], 1.2 - SLOPE_V_PER_C * 82.5, places=9)
        self.assertEqual(curve["temp_c"].size, 166)

    def test_printed_figure_twice_as_large(self):
        text = (CASE / "run.log").read_text().replace("tc_ppm = 2.0000000000e+01", "tc_ppm = 4.0000000000e+01")
        with self.assertRaisesRegex(RecordError, "tc_ppm"):
            record.read_tc(self.case(log=text))

    def test_missing_figure(self):
        text = "\n".join(row for row in (CASE / "run.log").read_text().splitlines() if not row.startswith("tc_ppm"))
        with self.assertRaisesRegex(RecordError, "no line 'tc_ppm"):
            record.read_tc(self.case(log=text))

    def test_missing_curve(self):
        folder = self.case()
        (folder / "tc_fine.txt").unlink()
        with self.assertRaisesRegex(RecordError, "missing"):
            record.read_tc(folder)

    def test_garbled_curve(self):
        rows = (CASE / "tc_fine.txt").read_text().splitlines()
        rows[40] = "-1.0000000000e+00  nan-ish"
        with self.assertRaises(RecordError):
            record.read_tc(self.case(curve="\n".join(rows)))

    def test_wrong_header(self):
        rows = (CASE / "tc_fine.txt").read_text().splitlines()
        rows[0] = " time  v(vref)"
        with self.assertRaises(RecordError):
            record.read_tc(self.case(curve="\n".join(rows)))

    def test_coarse_steps(self):
        rows = (CASE / "tc_fine.txt").read_text().splitlines()
        with self.assertRaisesRegex(RecordError, "1 C steps"):
            record.read_tc(self.case(curve="\n".join(rows[:1] + rows[1::5])))


class Logs(Scratch):
    def test_measure_and_print_lines(self):
        figures = record.read_figures(CASE / "run.log")
        self.assertEqual(record.figure(figures, "vref_27c", "log"), 1.199628)
        self.assertEqual(record.figure(figures, "tc_ppm", "log"), 20.0)

    def test_disagreeing_lines(self):
        path = self.folder / "run.log"
        path.write_text("vref_v = 1.19\nvref_v = 1.21\n")
        with self.assertRaisesRegex(RecordError, "different values"):
            record.figure(record.read_figures(path), "vref_v", path)

    def test_missing_log(self):
        with self.assertRaisesRegex(RecordError, "missing"):
            record.read_figures(self.folder / "run.log")

    def test_sample_seed(self):
        folder = self.folder / "tt_sample_7"
        folder.mkdir()
        (folder / "run.sp").write_text("* run at tt\n.option seed=7 \n.temp 27\n")
        (folder / "run.log").write_text("vref_v              =  1.196608e+00 from=  1.300000e-04 to=  1.500000e-04\n")
        self.assertEqual(record.read_sample(folder, "vref_v"), (7, 1.196608))
        (folder / "run.sp").write_text("* run at tt\n")
        with self.assertRaisesRegex(RecordError, "seed"):
            record.read_sample(folder, "vref_v")

    def test_core_netlist(self):
        said = "Not a sign-off. Schematic of mysbend_amplifier, mysbend_startup, mysbend_converter; runs in build/x/spec\n"
        self.assertEqual(record.core_netlist(said), "extracted layout")
        self.assertEqual(record.core_netlist(said.replace("mysbend_amplifier", "mysbend_core, mysbend_amplifier")), "schematic")
        self.assertEqual(record.core_netlist("SIGNOFF ERROR: no such bench\n"), "unknown")


class Statistics(unittest.TestCase):
    def test_spread(self):
        mean, sigma, worst = record.spread([1.19, 1.20, 1.21, 1.23], 1.200)
        self.assertAlmostEqual(mean, 1.2075, places=12)
        self.assertAlmostEqual(sigma, float(np.std([1.19, 1.20, 1.21, 1.23], ddof=1)), places=12)
        self.assertEqual(worst, 1.23)

    def test_one_sample(self):
        with self.assertRaises(RecordError):
            record.spread([1.2], 1.2)

    def test_decimate(self):
        time = np.linspace(0, 220e-6, 2241)
        kept, values = record.decimate(time, time * 2)
        self.assertTrue(450 <= kept.size <= 600)
        self.assertEqual((kept[0], kept[-1]), (time[0], time[-1]))
        np.testing.assert_array_equal(values, kept * 2)

    def test_value_at_refuses_to_extrapolate(self):
        with self.assertRaises(RecordError):
            record.value_at([1.0, 10.0], [0.0, 1.0], 100.0)
        self.assertAlmostEqual(record.value_at([1.0, 100.0], [0.0, 2.0], 10.0, logarithmic=True), 1.0)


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

    def test_failed_exit_is_a_failure(self):
        sweep = Run("psrr_curve", ("tt",))
        logs = self.folder / "logs"
        logs.mkdir()
        (logs / "psrr_curve.json").write_text(json.dumps({"command": "signoff sim x psrr_curve", "exit": 1, "seconds": 1.0}))
        (logs / "psrr_curve.log").write_text("psrr_curve tt: ngspice: Timestep too small; see run.log\n"
                                             "Not a sign-off. Schematic of mysbend_amplifier; runs in x\n")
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

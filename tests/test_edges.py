# RANGE edges of the whole-circuit bench

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.edges import whole_figures  # noqa: E402

RISE_S, FALL_S, END_S = 150e-6, 270e-6, 400e-6
LOW_A, HIGH_A = 10.3e-6, 39.0e-6
SUPPLY_LOW_A, SUPPLY_HIGH_A = 35e-6, 52e-6
SETTLE_RISE_S, SETTLE_FALL_S = 12e-6, 25e-6


def bump(time, centre, height, width=1e-6):
    return height * np.exp(-((time - centre) / width) ** 2 / 2)


def step(time, edge, start, final, settle_s):
    """An exponential step at edge that enters final +- 1% at edge + settle_s."""
    tau = settle_s / math.log(abs(start - final) / (0.01 * final))
    return np.where(time < edge, start, final + (start - final) * np.exp(-np.clip(time - edge, 0, None) / tau))


def whole_record(end=END_S):
    """A synthetic run with unequal errors, steps and settling on both edges."""
    time = np.unique(np.concatenate((np.arange(0, end, 0.1e-6), np.arange(RISE_S, RISE_S + 10e-6, 0.01e-6), [end])))
    time = time[time <= end]
    iref = np.where(time < FALL_S, step(time, RISE_S, LOW_A, HIGH_A, SETTLE_RISE_S), step(time, FALL_S, HIGH_A, LOW_A, SETTLE_FALL_S))
    vref = 1.2 + bump(time, RISE_S + 6e-6, -4.0e-3) + bump(time, FALL_S + 8e-6, 1.5e-3)
    vp = 2.1 + bump(time, RISE_S + 5e-6, 20e-3) + bump(time, FALL_S + 7e-6, -7e-3)
    supply = np.where((time > RISE_S) & (time <= FALL_S), SUPPLY_HIGH_A, SUPPLY_LOW_A)
    early = ((time > RISE_S - 30e-6) & (time < RISE_S - 25e-6)) | ((time > FALL_S - 30e-6) & (time < FALL_S - 25e-6))
    idd = iref + supply + np.where(early, 20e-6, 0)
    return time, vref, vp, iref, idd


class WholeFigures(unittest.TestCase):
    def setUp(self):
        self.figures = {}
        for name, value in whole_figures(*whole_record(), RISE_S, FALL_S, END_S):
            self.figures.setdefault(name, []).append(value)

    def test_iref_error_in_both_ranges(self):
        low, high = self.figures["iref_error_pct"]
        self.assertAlmostEqual(low, 3.0, delta=0.01)
        self.assertAlmostEqual(high, 2.5, delta=0.01)

    def test_supply_in_both_ranges(self):
        low, high = self.figures["supply_ua"]
        self.assertAlmostEqual(low, 35, delta=0.01)
        self.assertAlmostEqual(high, 52, delta=0.01)

    def test_vref_and_vp_steps(self):
        self.assertAlmostEqual(self.figures["vref_step_mv_rise"][0], 4.0, delta=0.01)
        self.assertAlmostEqual(self.figures["vref_step_mv_fall"][0], 1.5, delta=0.01)
        self.assertAlmostEqual(self.figures["vp_step_mv_rise"][0], 20.0, delta=0.01)
        self.assertAlmostEqual(self.figures["vp_step_mv_fall"][0], 7.0, delta=0.01)

    def test_iref_step_from_the_new_final_value(self):
        self.assertAlmostEqual(self.figures["iref_step_pct_rise"][0], (HIGH_A - LOW_A) / HIGH_A * 100, delta=0.01)
        self.assertAlmostEqual(self.figures["iref_step_pct_fall"][0], (HIGH_A - LOW_A) / LOW_A * 100, delta=0.01)

    def test_iref_settling_on_both_edges(self):
        self.assertAlmostEqual(self.figures["iref_settle_us_rise"][0], SETTLE_RISE_S * 1e6, delta=0.05)
        self.assertAlmostEqual(self.figures["iref_settle_us_fall"][0], SETTLE_FALL_S * 1e6, delta=0.05)

    def test_iref_glitch_charge_with_its_sign(self):
        # An exponential step from I0 to I1 with time constant tau comes in (I0 - I1) tau late
        for suffix, start, final, settle in (("rise", LOW_A, HIGH_A, SETTLE_RISE_S), ("fall", HIGH_A, LOW_A, SETTLE_FALL_S)):
            tau = settle / math.log(abs(start - final) / (0.01 * final))
            self.assertAlmostEqual(self.figures[f"iref_glitch_pc_{suffix}"][0] / ((start - final) * tau * 1e12), 1.0, delta=0.01)

    def test_every_figure_once_per_case(self):
        self.assertEqual({name: len(values) for name, values in self.figures.items() if len(values) != 1},
                         {"iref_error_pct": 2, "supply_ua": 2})
        self.assertEqual(len(self.figures), 12)

    def test_short_windows_raise(self):
        record = whole_record()
        with self.assertRaises(MeasureError):
            whole_figures(*record, RISE_S, RISE_S + 30e-6, END_S)
        with self.assertRaises(MeasureError):
            whole_figures(*record, RISE_S, FALL_S, FALL_S + 35e-6)
        with self.assertRaises(MeasureError):
            whole_figures(*record, 15e-6, FALL_S, END_S)

    def test_edges_out_of_order_raise(self):
        with self.assertRaises(MeasureError):
            whole_figures(*whole_record(), FALL_S, RISE_S, END_S)

    def test_end_after_the_record_raises(self):
        with self.assertRaises(MeasureError):
            whole_figures(*whole_record(end=350e-6), RISE_S, FALL_S, END_S)


class CommandLine(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory(prefix="edges_")
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)
        columns = whole_record()
        rows = [" time            v(vref)         v(vp)           i(vload)        i(vsupply)"]
        rows += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
        (self.folder / "whole.txt").write_text("\n".join(rows) + "\n")
        (self.folder / "run.log").write_text(f"range_rise_s = {RISE_S:e}\nrange_fall_s = {FALL_S:e}\nrun_end_s = {END_S:e}\n")

    def run_edges(self):
        return subprocess.run([sys.executable, "-m", "measure.edges", "whole"], cwd=ROOT,
                              env=dict(os.environ, SIGNOFF_DIR=str(self.folder)), capture_output=True, text=True)

    def test_prints_every_figure(self):
        done = self.run_edges()
        self.assertEqual(done.returncode, 0, done.stderr)
        printed = [line.split(" = ") for line in done.stdout.splitlines() if " = " in line]
        self.assertEqual([name for name, _ in printed][:4], ["iref_error_pct", "iref_error_pct", "supply_ua", "supply_ua"])
        self.assertAlmostEqual(float(printed[1][1]), 2.5, delta=0.01)
        self.assertEqual(len(printed), 14)

    def test_missing_record_fails(self):
        (self.folder / "whole.txt").unlink()
        self.assertNotEqual(self.run_edges().returncode, 0)

    def test_garbled_record_fails(self):
        text = (self.folder / "whole.txt").read_text().splitlines()
        text[10] = " ".join(text[10].split()[:4])
        (self.folder / "whole.txt").write_text("\n".join(text))
        self.assertNotEqual(self.run_edges().returncode, 0)

    def test_missing_edge_line_fails(self):
        (self.folder / "run.log").write_text(f"range_rise_s = {RISE_S:e}\nrun_end_s = {END_S:e}\n")
        done = self.run_edges()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("range_fall_s", done.stderr)


if __name__ == "__main__":
    unittest.main()

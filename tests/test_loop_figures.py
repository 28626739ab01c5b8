# Figures of the loop bench

import contextlib
import io
import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.loop_gain import LOOPS, loop_margins  # noqa: E402

FREQUENCY = np.logspace(0, 10, 201)
SOURCE_OHM, LOAD_OHM = 20e3, 50e3
DIVIDER = LOAD_OHM / (SOURCE_OHM + LOAD_OHM)

# DC gain of the driving side and its two poles, a different loop for each copy
AMPLIFIERS = {"core_1p": (300.0, 300.0, 200e3), "core_10p": (300.0, 300.0, 80e3),
              "converter_low": (1.5e5, 2.0, 3e6), "converter_high": (1.2e5, 2.0, 2e6)}
OPERATING = {"low": 1.1978, "high": 1.1979, "core_1p": 1.1977, "core_10p": 1.1976, "converter_low": 1.1975, "converter_high": 1.1974}


def amplifier(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def expected(dc_gain, first, second):
    """Phase margin, unity-gain frequency and DC gain of the loop dc_gain * DIVIDER over two poles."""
    gain = dc_gain * DIVIDER
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return margin, unity, 20 * math.log10(abs(amplifier(FREQUENCY[0], dc_gain, first, second)) * DIVIDER)


def probe_runs(gain):
    """Both runs of the probe where the driving side gives -gain times the load voltage behind SOURCE_OHM into LOAD_OHM."""
    load = -1 / (1 + gain + SOURCE_OHM / LOAD_OHM)
    node = 1 / (1 / LOAD_OHM + (1 + gain) / SOURCE_OHM)
    return 1 + load, load, -node * (1 + gain) / SOURCE_OHM


def write_record(path, vectors):
    names = " ".join(f"{name} {name}" for name in vectors)
    rows = [" ".join([f"{frequency:.8e}", *(f"{part.real:.8e} {part.imag:.8e}" for part in values)])
            for frequency, *values in zip(FREQUENCY, *vectors.values())]
    path.write_text("\n".join([f" frequency {names}", *rows]) + "\n")


def write_run(folder, amplifiers=AMPLIFIERS, operating=OPERATING):
    voltage, current = {}, {}
    for loop in LOOPS:
        drive, load, probe = probe_runs(amplifier(FREQUENCY, *amplifiers[loop.name]))
        voltage |= {f"v(drive_{loop.name})": drive, f"v(load_{loop.name})": load}
        current[f"i(vprobe_{loop.name})"] = probe
    write_record(folder / "loop_voltage.txt", voltage)
    write_record(folder / "loop_current.txt", current)
    (folder / "run.log").write_text("".join(f"vref_{copy}_v = {vref:.6e}\n" for copy, vref in operating.items()))


def margins_of(folder):
    with contextlib.redirect_stdout(io.StringIO()):
        found = loop_margins(folder / "loop_voltage.txt", folder / "loop_current.txt", folder / "run.log")
    return {loop.name: (result, reason) for loop, result, reason in found}


def post(folder):
    done = subprocess.run([sys.executable, "-m", "measure.loop_gain", "loop", str(folder)], cwd=ROOT, capture_output=True, text=True)
    return done, re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="loop_figures_")
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def test_every_loop(self):
        write_run(self.folder)
        found = margins_of(self.folder)
        for name, poles in AMPLIFIERS.items():
            margin, unity, dc_gain = expected(*poles)
            result, reason = found[name]
            self.assertEqual(reason, "", name)
            print(f"\n  {name}: {result.phase_margin_deg:.2f} deg against {margin:.2f} deg", end="", file=sys.stderr)
            self.assertAlmostEqual(result.phase_margin_deg, margin, delta=0.5, msg=name)
            self.assertAlmostEqual(result.unity_gain_hz / unity, 1, delta=0.01, msg=name)
            self.assertAlmostEqual(result.dc_gain_db, dc_gain, delta=0.01, msg=name)
        print(file=sys.stderr)

    def test_printed_in_order(self):
        write_run(self.folder)
        done, figures = post(self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        names = [f"{loop.figure}_{suffix}" for suffix in ("pm_deg", "unity_gain_hz", "dc_gain_db") for loop in LOOPS]
        self.assertEqual([name for name, _ in figures], names)
        margins = [float(value) for name, value in figures[:4]]
        for margin, loop in zip(margins, LOOPS):
            self.assertAlmostEqual(margin, expected(*AMPLIFIERS[loop.name])[0], delta=0.5, msg=loop.name)

    def test_twice_the_gain_reads_6_db_higher(self):
        write_run(self.folder)
        once = margins_of(self.folder)
        write_run(self.folder, {name: (2 * dc_gain, *poles) for name, (dc_gain, *poles) in AMPLIFIERS.items()})
        twice = margins_of(self.folder)
        for name in AMPLIFIERS:
            self.assertAlmostEqual(twice[name][0].dc_gain_db - once[name][0].dc_gain_db, 20 * math.log10(2), delta=0.01, msg=name)
            self.assertGreater(twice[name][0].unity_gain_hz, 1.2 * once[name][0].unity_gain_hz, name)

    def test_positive_feedback_fails_its_own_figures(self):
        amplifiers = dict(AMPLIFIERS, core_10p=(-300.0, 300.0, 80e3))
        write_run(self.folder, amplifiers)
        done, figures = post(self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("no figure for core_10p, because it gives no phase margin", done.stdout)
        core = [value for name, value in figures if name.startswith("core_")]
        self.assertEqual(len(core), 6)
        self.assertEqual(core[1::2], ["failed"] * 3)
        self.assertNotIn("failed", core[0::2])
        self.assertEqual(sum(value == "failed" for _, value in figures), 3)

    def test_swapped_current_sign_fails(self):
        write_run(self.folder)
        path = self.folder / "loop_current.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join([lines[0], *(" ".join(f"{-float(word):.8e}" if index else word for index, word in enumerate(line.split()))
                                               for line in lines[1:])]) + "\n")
        for name, (result, reason) in margins_of(self.folder).items():
            self.assertIsNone(result, name)
            self.assertIn("the feedback there is not negative", reason)


class OperatingPoint(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="loop_figures_")
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def test_open_copy_outside_the_window(self):
        write_run(self.folder, operating=dict(OPERATING, core_10p=1.30))
        found = margins_of(self.folder)
        self.assertIsNone(found["core_10p"][0])
        self.assertIn("VREF is 1.3000 V in its open copy", found["core_10p"][1])
        self.assertTrue(all(found[name][0] for name in ("core_1p", "converter_low", "converter_high")))

    def test_unbroken_circuit_outside_the_window(self):
        write_run(self.folder, operating=dict(OPERATING, high=0.0))
        found = margins_of(self.folder)
        self.assertIsNone(found["converter_high"][0])
        self.assertIn("the unbroken circuit with RANGE high", found["converter_high"][1])
        self.assertTrue(all(found[name][0] for name in ("core_1p", "core_10p", "converter_low")))

    def test_missing_operating_point_raises(self):
        write_run(self.folder, operating={name: vref for name, vref in OPERATING.items() if name != "converter_low"})
        with self.assertRaisesRegex(MeasureError, "vref_converter_low_v"):
            margins_of(self.folder)


class BadRecord(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="loop_figures_")
        self.folder = Path(self.scratch.name)
        write_run(self.folder)

    def tearDown(self):
        self.scratch.cleanup()

    def assertFails(self, pattern):
        with self.assertRaisesRegex(MeasureError, pattern):
            margins_of(self.folder)
        done, figures = post(self.folder)
        self.assertEqual(done.returncode, 1, done.stdout)
        self.assertEqual(figures, [])

    def edit(self, name, change):
        path = self.folder / name
        path.write_text(change(path.read_text()))

    def test_missing_record(self):
        (self.folder / "loop_current.txt").unlink()
        self.assertFails("is missing")

    def test_missing_log(self):
        (self.folder / "run.log").unlink()
        self.assertFails("is missing")

    def test_text_in_a_row(self):
        self.edit("loop_voltage.txt", lambda text: text.replace("e-", "x-", 1))
        self.assertFails("is not numeric")

    def test_cut_row(self):
        self.edit("loop_current.txt", lambda text: text.rstrip("\n").rsplit(" ", 1)[0] + "\n")
        self.assertFails("columns")

    def test_swapped_sides(self):
        self.edit("loop_voltage.txt", lambda text: text.replace("v(drive_core_1p)", "v(swap)").replace("v(load_core_1p)", "v(drive_core_1p)")
                  .replace("v(swap)", "v(load_core_1p)"))
        self.assertFails("holds the vectors")

    def test_other_frequencies(self):
        self.edit("loop_current.txt", lambda text: "\n".join(text.splitlines()[:-1]) + "\n")
        self.assertFails("do not hold the same frequencies")


if __name__ == "__main__":
    unittest.main()

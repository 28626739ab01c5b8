# Known answers of the bandgap model

import os
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import ModelError
from model.bandgap import Core, operating_point, vref
from model.bench import record
from model.fit import T0, T0_C, Emitter, Gain, Polynomial, Resistor, fit_emitter, fit_gain, fit_polynomial, fit_resistor, thermal_voltage
from model.kit import read_layout, read_mismatch
from model.noise import analyse

ROOT = Path(__file__).resolve().parent.parent
TEMPS = np.arange(-40.0, 126.0, 5.0)
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "continuous")


def ideal_veb(temps, vg0, veb0, eta, current0=5e-6, scale=1.0):
    """VEB of an ideal junction at scale times a PTAT collector current."""
    t = temps + 273.15
    vt = thermal_voltage(temps)
    return vg0 - (vg0 - veb0) * t / T0 - (eta - 1) * vt * np.log(t / T0) + vt * np.log(scale), current0 * scale * t / T0


def ideal_core(r_b=15e3, offset=0.0, beta=15.0):
    """A core of ideal parts whose answer is known in closed form when R_B and the offset are zero."""
    vt0 = float(thermal_voltage(T0_C))
    resistor = Resistor(10e3, 0.0, 0.0, 0.0)
    return Core(q1=Emitter(1.17, 0.65, 4.0, 5e-6, 1.0, 0.0), q2=Emitter(1.17, 0.65 - vt0 * np.log(8), 4.0, 5e-6, 1.0, 0.0),
                gain1=Gain(beta, 0.0, 0.0, 5e-6, 0.0, 0.0), gain2=Gain(beta, 0.0, 0.0, 5e-6, 0.0, 0.0),
                r_a=Resistor(95e3, 0.0, 0.0, 0.0), r_a_prime=Resistor(95e3, 0.0, 0.0, 0.0), r_1=resistor,
                r_b=Resistor(r_b, 0.0, 0.0, 0.0), divider=Polynomial((0.96,), 0.0), offset=Polynomial((offset,), 0.0))


class EmitterFit(unittest.TestCase):
    def check(self, eta):
        print(f"\n  fitting an ideal VEB(T) with eta {eta}", flush=True)
        veb, current = ideal_veb(TEMPS, 1.17, 0.65, eta)
        veb_high, current_high = ideal_veb(TEMPS, 1.17, 0.65, eta, scale=1.25)
        fitted = fit_emitter(TEMPS, veb, current, veb_high, current_high)
        self.assertAlmostEqual(fitted.eta / eta, 1.0, delta=0.02)
        self.assertEqual(np.sign(fitted.eta - 1), np.sign(eta - 1))
        self.assertAlmostEqual(fitted.vg0, 1.17, delta=1e-4)
        self.assertAlmostEqual(fitted.veb0, 0.65, delta=1e-5)
        return fitted

    def test_eta_four(self):
        self.check(4.0)

    def test_eta_below_one_keeps_its_sign(self):
        self.check(0.5)

    def test_eta_from_a_current_that_is_not_ptat(self):
        # Bias at a constant current, which bends VEB by a further VT ln(T/T0)
        veb, current = ideal_veb(TEMPS, 1.17, 0.65, 3.6)
        constant = np.full_like(TEMPS, 5e-6)
        moved = veb + thermal_voltage(TEMPS) * np.log(constant / current)
        fitted = fit_emitter(TEMPS, moved, constant, moved + thermal_voltage(TEMPS) * np.log(1.25), constant * 1.25)
        self.assertAlmostEqual(fitted.eta / 3.6, 1.0, delta=0.02)

    def test_a_record_without_a_junction_slope_fails(self):
        veb, current = ideal_veb(TEMPS, 1.17, 0.65, 4.0)
        with self.assertRaises(ModelError):
            fit_emitter(TEMPS, veb, current, veb + 2 * thermal_voltage(TEMPS) * np.log(1.25), current * 1.25)

    def test_short_or_uneven_records_fail(self):
        veb, current = ideal_veb(TEMPS, 1.17, 0.65, 4.0)
        with self.assertRaises(ModelError):
            fit_emitter(TEMPS[:3], veb[:3], current[:3], veb[:3] + 0.005, current[:3] * 1.25)
        with self.assertRaises(ModelError):
            fit_emitter(TEMPS, veb[:-1], current, veb + 0.005, current * 1.25)
        broken = veb.copy()
        broken[4] = np.nan
        with self.assertRaises(ModelError):
            fit_emitter(TEMPS, broken, current, veb + 0.005, current * 1.25)


class GainFit(unittest.TestCase):
    def test_known_exponent(self):
        print("\n  fitting beta(T) of exponent 1.7", flush=True)
        t = TEMPS + 273.15
        current = 5e-6 * t / T0
        fitted = fit_gain(TEMPS, 15.0 * (t / T0) ** 1.7, current)
        self.assertAlmostEqual(fitted.exponent, 1.7, delta=0.017)
        self.assertAlmostEqual(fitted.beta0, 15.0, delta=0.01)
        self.assertAlmostEqual(fitted.activation, 0.0, delta=0.01)

    def test_negative_exponent_keeps_its_sign(self):
        t = TEMPS + 273.15
        fitted = fit_gain(TEMPS, 15.0 * (t / T0) ** -0.8, 5e-6 * t / T0)
        self.assertAlmostEqual(fitted.exponent, -0.8, delta=0.016)

    def test_current_exponent(self):
        t = TEMPS + 273.15
        current = 5e-6 * t / T0
        beta = 15.0 * (t / T0) ** 1.7
        fitted = fit_gain(TEMPS, beta, current, beta * 1.25 ** 0.05, current * 1.25)
        self.assertAlmostEqual(fitted.current_exponent, 0.05, delta=1e-6)
        self.assertAlmostEqual(fitted.exponent, 1.7, delta=0.017)

    def test_gain_of_one_fails(self):
        with self.assertRaises(ModelError):
            fit_gain(TEMPS, np.ones_like(TEMPS), np.full_like(TEMPS, 5e-6))


class PassiveFits(unittest.TestCase):
    def test_resistor_coefficients(self):
        dt = TEMPS - T0_C
        fitted = fit_resistor(TEMPS, 5e3 * (1 + 480e-6 * dt + 1.2e-6 * dt ** 2))
        self.assertAlmostEqual(fitted.r0, 5e3, delta=1e-6)
        self.assertAlmostEqual(fitted.tc1, 480e-6, delta=1e-9)
        self.assertAlmostEqual(fitted.tc2, 1.2e-6, delta=1e-11)

    def test_offset_polynomial(self):
        dt = TEMPS - T0_C
        fitted = fit_polynomial(TEMPS, 113e-6 + 0.8e-6 * dt + 4e-9 * dt ** 2)
        self.assertAlmostEqual(fitted.at(T0_C), 113e-6, delta=1e-12)
        self.assertAlmostEqual(fitted.at(125), 113e-6 + 0.8e-6 * 98 + 4e-9 * 98 ** 2, delta=1e-12)


class CoreEquations(unittest.TestCase):
    def test_closed_form_without_base_current_or_offset(self):
        print("\n  solving the ideal core against its closed form", flush=True)
        core = ideal_core(r_b=0.0, beta=1e9)
        for temp in (-40.0, 27.0, 125.0):
            vt = float(thermal_voltage(temp))
            current = vt * np.log(8) / 10e3
            veb1 = float(core.q1(temp, current))
            expected = 0.96 * (veb1 + 95e3 / 10e3 * vt * np.log(8))
            self.assertAlmostEqual(operating_point(core, temp).vref, expected, delta=1e-7)

    def test_offset_sign(self):
        # A positive V(A) - V(B) lowers VO by (VT/I + R_A)((1 + VT/(I R_A))/R1 + 1/R_A), near 1 + R_A/R1
        quiet = operating_point(ideal_core(r_b=0.0, beta=1e9), T0_C)
        shifted = operating_point(ideal_core(r_b=0.0, beta=1e9, offset=10e-6), T0_C)
        junction = 10e3 / np.log(8)
        expected = (junction + 95e3) * ((1 + junction / 95e3) / 10e3 + 1 / 95e3)
        self.assertAlmostEqual((shifted.vo - quiet.vo) / -10e-6, expected, delta=0.01)

    def test_base_term(self):
        bare = operating_point(ideal_core(r_b=0.0), T0_C)
        loaded = operating_point(ideal_core(r_b=15e3), T0_C)
        expected = 15e3 * (bare.current1 + bare.current2) / 16.0
        self.assertAlmostEqual((loaded.vo - bare.vo) / expected, 1.0, delta=0.05)

    def test_agreement_catches_a_doubled_base_resistor(self):
        transistors = vref(ideal_core(r_b=15e3), TEMPS)
        self.assertLess(np.max(np.abs(vref(ideal_core(r_b=15e3), TEMPS) - transistors)), 1e-6)
        self.assertGreater(np.max(np.abs(vref(ideal_core(r_b=30e3), TEMPS) - transistors)), 2e-3)

    def test_agreement_catches_a_swapped_offset(self):
        transistors = vref(ideal_core(offset=200e-6), TEMPS)
        self.assertGreater(np.max(np.abs(vref(ideal_core(offset=-200e-6), TEMPS) - transistors)), 2e-3)


class Records(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="model_records_")
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, rows, header=" temp-sweep r_a r_b"):
        (self.folder / "passives.txt").write_text("\n".join([header, *rows]) + "\n")

    def test_good_record(self):
        self.write([f"{temp:g} 1.0e5 1.5e4" for temp in TEMPS])
        r_a, r_b = record(self.folder, "passives.txt", 2, TEMPS)
        self.assertEqual(r_a.size, TEMPS.size)
        self.assertEqual(r_b[0], 1.5e4)

    def test_missing_record_fails(self):
        with self.assertRaises(ModelError):
            record(self.folder, "passives.txt", 2, TEMPS)

    def test_garbled_row_fails(self):
        rows = [f"{temp:g} 1.0e5 1.5e4" for temp in TEMPS]
        rows[3] = "-25 1.0e5 nonsense"
        self.write(rows)
        with self.assertRaises(ModelError):
            record(self.folder, "passives.txt", 2, TEMPS)

    def test_cut_record_fails(self):
        self.write([f"{temp:g} 1.0e5 1.5e4" for temp in TEMPS[:-2]])
        with self.assertRaises(ModelError):
            record(self.folder, "passives.txt", 2, TEMPS)

    def test_wrong_columns_fail(self):
        self.write([f"{temp:g} 1.0e5" for temp in TEMPS], header=" temp-sweep r_a")
        with self.assertRaises(ModelError):
            record(self.folder, "passives.txt", 2, TEMPS)


class Noise(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="model_noise_")
        self.folder = Path(self.scratch.name)
        frequency = np.logspace(1, 5, 81)
        density = np.full_like(frequency, 1e-6)
        (self.folder / "density.txt").write_text(" frequency onoise_spectrum\n" + "".join(f"{f:.8e} {d:.8e}\n" for f, d in zip(frequency, density)))
        self.total = 1e-6 * np.sqrt(1e5 - 10)

    def tearDown(self):
        self.scratch.cleanup()

    def summary(self, parts):
        lines = [f"onoise_total = {self.total:.6e}", *(f"{name} = {value}" for name, value in parts.items())]
        (self.folder / "parts.txt").write_text("\n".join(lines) + "\n")

    def test_flat_density(self):
        self.summary({"onoise_total_r.xdut.xcore.x1.x0.rbody_thermal": "3e-4", "onoise_total.m.xdut.xamplifier.xload_dp.m.id": "2e-4"})
        found = analyse(self.folder / "parts.txt", self.folder / "density.txt", (10.0, 1e5))
        self.assertAlmostEqual(found.total_v / self.total, 1.0, delta=1e-3)
        self.assertAlmostEqual(found.density_1khz, 1e-6, delta=1e-12)
        self.assertEqual(found.groups[0][0], "core resistors")

    def test_silent_resistors_fail(self):
        self.summary({"onoise_total_r.xdut.xcore.x1.x0.rbody_thermal": "0", "onoise_total_r.xdut.xcore.x2.x0.rbody_thermal": "0"})
        with self.assertRaises(ModelError):
            analyse(self.folder / "parts.txt", self.folder / "density.txt", (10.0, 1e5))

    def test_nan_in_the_core_fails(self):
        self.summary({"onoise_total_r.xdut.xcore.x1.x0.rbody_thermal": "3e-4", "onoise_total.m.xdut.xcore.x8.m.id": "nan"})
        with self.assertRaises(ModelError):
            analyse(self.folder / "parts.txt", self.folder / "density.txt", (10.0, 1e5))

    def test_nan_of_a_range_switch_is_listed(self):
        self.summary({"onoise_total_r.xdut.xcore.x1.x0.rbody_thermal": "3e-4",
                      "onoise_total.m.xdut.xconverter.xrange_high_n.msky130_fd_pr__nfet_g5v0d10v5.id": "-nan"})
        found = analyse(self.folder / "parts.txt", self.folder / "density.txt", (10.0, 1e5))
        self.assertEqual(len(found.unmodelled), 1)

    def test_wrong_band_and_missing_summary_fail(self):
        self.summary({"onoise_total_r.xdut.xcore.x1.x0.rbody_thermal": "3e-4"})
        with self.assertRaises(ModelError):
            analyse(self.folder / "parts.txt", self.folder / "density.txt", (1.0, 1e5))
        with self.assertRaises(ModelError):
            analyse(self.folder / "missing.txt", self.folder / "density.txt", (10.0, 1e5))

    def test_total_that_disagrees_fails(self):
        self.total *= 2
        self.summary({"onoise_total_r.xdut.xcore.x1.x0.rbody_thermal": "3e-4"})
        with self.assertRaises(ModelError):
            analyse(self.folder / "parts.txt", self.folder / "density.txt", (10.0, 1e5))


class Kit(unittest.TestCase):
    def test_layout_counts(self):
        layout = read_layout(ROOT / "cells" / "mysbend_core.spice", ROOT / "cells" / "mysbend_amplifier.spice")
        self.assertEqual((layout.q1_units, layout.q2_units, layout.pair_fingers), (1, 8, 6))
        self.assertEqual(len(layout.chains["ra"]), 20)
        self.assertEqual(layout.pair_area, 400.0)

    def test_mismatch_from_the_kit(self):
        if not KIT.is_dir():
            self.fail(f"the kit's models are missing from {KIT}")
        with tempfile.TemporaryDirectory(prefix="model_kit_") as folder:
            header = Path(folder, "header.spice")
            names = ("parameters_res_nom.spice", "models_global.spice", "models_bjt.spice", "models_resistors.spice")
            header.write_text(".param corner_factor=1\n" + "".join(f".include {KIT / name}\n" for name in names))
            mismatch = read_mismatch(header)
            self.assertAlmostEqual(mismatch.pmos_vth, 0.012, delta=1e-9)
            self.assertAlmostEqual(mismatch.body_sheet, 325.0, delta=1e-9)
            self.assertAlmostEqual(mismatch.pnp_is, 0.13 * 1.662e-2, delta=1e-9)
            header.write_text(f".include {KIT / 'models_global.spice'}\n.include {Path(folder, 'nokit.spice')}\n")
            with self.assertRaises(ModelError):
                read_mismatch(header)


if __name__ == "__main__":
    unittest.main()

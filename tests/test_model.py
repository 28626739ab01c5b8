# Known answers of the bandgap model

import os
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import ModelError
from model.bandgap import Core, Deviation, operating_point, vref
from model.bench import record
from model.fit import T0, T0_C, Emitter, Gain, Polynomial, Resistor, fit_emitter, fit_gain, fit_polynomial, fit_resistor, thermal_voltage
from model.kit import noise_parts, read_layout, read_mismatch
from model.mismatch import Gains
from model.noise import analyse

ROOT = Path(__file__).resolve().parent.parent
TEMPS = np.arange(-40.0, 126.0, 5.0)
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "continuous")


def ideal_veb(temps, vg0, veb0, eta, current0=5e-6, scale=1.0):
    """VEB of an ideal junction at scale times a PTAT collector current."""
    t = temps + 273.15
    vt = thermal_voltage(temps)
    return vg0 - (vg0 - veb0) * t / T0 - (eta - 1) * vt * np.log(t / T0) + vt * np.log(scale), current0 * scale * t / T0


def ideal_core(r_b=15e3, offset=0.0, beta=15.0, r_nl=1e15, r_7=0.0, r_1=10e3, r_a=95e3, current3=10e-6, eta=4.0):
    """A core of ideal parts whose answer is known in closed form when R_B, the offset and 1/R_NL are zero.

    Q1 runs at its own reference current and Q3 at its own when I3 is current3, so I_NL is zero at T0
    once the copy's VREF is the core's own VREF at T0.
    """
    vt0 = float(thermal_voltage(T0_C))
    current1 = vt0 * np.log(8) / r_1
    ideal = Resistor(r_1, 0.0, 0.0, 0.0)
    core = Core(q1=Emitter(1.17, 0.65, eta, current1, 1.0, 0.0), q2=Emitter(1.17, 0.65 - vt0 * np.log(8), eta, current1, 1.0, 0.0),
                q3=Emitter(1.17, 0.65, eta, current3, 1.0, 0.0),
                gain1=Gain(beta, 0.0, 0.0, 5e-6, 0.0, 0.0), gain2=Gain(beta, 0.0, 0.0, 5e-6, 0.0, 0.0), gain3=Gain(beta, 0.0, 0.0, 10e-6, 0.0, 0.0),
                r_a=Resistor(r_a, 0.0, 0.0, 0.0), r_a_prime=Resistor(r_a, 0.0, 0.0, 0.0), r_1=ideal, r_b=Resistor(r_b, 0.0, 0.0, 0.0),
                r_nl_a=Resistor(r_nl, 0.0, 0.0, 0.0), r_nl_b=Resistor(r_nl, 0.0, 0.0, 0.0),
                r_7=Resistor(r_7, 0.0, 0.0, 0.0), r_8=Resistor(300e3, 0.0, 0.0, 0.0),
                copy=Polynomial((current3,), 0.0), offset=Polynomial((offset,), 0.0))
    for _ in range(3):
        core.copy_vref = operating_point(core, T0_C).vref
    return core


def curvature_core(r_nl, current3, eta=4.0, r_a=90e3, vg0=1.17, veb0=0.65):
    """An ideal core without base current or offset whose R1 puts VREF's slope at T0 to zero.

    At T0, VEB1 falls by (VG0 - VEB0)/T0 + (eta - 1) k/q, the R1 term rises by (R_A/R1) (k/q) ln 8 and the
    R_NL term by (R_A/D) k/q, with D = R_NL + 2 VT0/I3.
    """
    vt0 = float(thermal_voltage(T0_C))
    span = r_nl + 2 * vt0 / current3
    r_1 = r_a * np.log(8) / ((vg0 - veb0) / vt0 + eta - 1 - r_a / span)
    return ideal_core(r_b=0.0, beta=1e12, r_nl=r_nl, r_1=r_1, r_a=r_a, current3=current3, eta=eta)


def second_derivative(core, step=2.0):
    """d2 VREF / dT2 at T0 from the model, by central differences."""
    low, middle, high = vref(core, [T0_C - step, T0_C, T0_C + step])
    return (high - 2 * middle + low) / step ** 2


def t_ln_t(core):
    """The coefficient of VT ln(T/T0) in a fit of the model's VREF over TEMPS to a + b (T - T0) + c VT ln(T/T0)."""
    t = TEMPS + 273.15
    basis = np.column_stack([np.ones_like(t), t - T0, thermal_voltage(TEMPS) * np.log(t / T0)])
    return float(np.linalg.lstsq(basis, vref(core, TEMPS), rcond=None)[0][2])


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
        core = ideal_core(r_b=0.0, beta=1e9, r_7=2.7e3)
        for temp in (-40.0, 27.0, 125.0):
            vt = float(thermal_voltage(temp))
            current = vt * np.log(8) / 10e3
            tap = float(core.q1(temp, current)) + 95e3 * current
            expected = tap * (1 + 2.7e3 / 300e3) + 2.7e3 * 2 * current
            self.assertAlmostEqual(operating_point(core, temp).vref, expected, delta=1e-7)

    def test_offset_sign(self):
        # A positive V(A) - V(B) lowers VO by (VT/I + R_A)((1 + VT/(I R_A))/R1 + 1/R_A), near 1 + R_A/R1
        quiet = operating_point(ideal_core(r_b=0.0, beta=1e9), T0_C)
        shifted = operating_point(ideal_core(r_b=0.0, beta=1e9, offset=10e-6), T0_C)
        junction = 10e3 / np.log(8)
        expected = (junction + 95e3) * ((1 + junction / 95e3) / 10e3 + 1 / 95e3)
        self.assertAlmostEqual((shifted.vo - quiet.vo) / -10e-6, expected, delta=0.01)

    def test_offset_gain_through_the_pair(self):
        print("\n  checking the offset's gain through R_NL against the small-signal circuit", flush=True)
        r_a, r_1, r_nl = 95e3, 10e3, 30e3
        core = ideal_core(r_b=0.0, beta=1e9, r_nl=r_nl)
        quiet = operating_point(core, T0_C)
        shifted = operating_point(core, T0_C, Deviation(offset=10e-6))

        # Solve the small-signal core for v1 = dVEB1, v3 = dVEB3 and dVO, with I3 following VO
        vt = float(thermal_voltage(T0_C))
        g1, g3 = quiet.current1 / vt, (quiet.current3 + quiet.nonlinear_a + quiet.nonlinear_b) / vt
        g2 = quiet.current2 / vt / (1 + quiet.current2 / vt * r_1)
        follow = quiet.current3 / quiet.vref
        offset = 1.0
        matrix = [[-2 / r_nl, g3 + 2 / r_nl, -follow],
                  [r_a * (g1 - g2), 0.0, 0.0],
                  [-1 - r_a * (g1 + 1 / r_nl), r_a / r_nl, 1.0]]
        right = [-offset / r_nl, -offset - r_a * g2 * offset - offset * r_a / r_nl, 0.0]
        _, _, gain = np.linalg.solve(matrix, right)
        self.assertLess(gain, -15)
        self.assertAlmostEqual((shifted.vo - quiet.vo) / 10e-6 / gain, 1.0, delta=0.01)

    def test_i3_moves_vref_through_the_pair(self):
        # 0.1% more I3 lowers VO by (R_A/D) VT 1e-3 / (1 + (R_A/D) VT / VREF), with D = R_NL + 2 VT/I3
        r_a, r_nl = 95e3, 30e3
        core = ideal_core(r_b=0.0, beta=1e9, r_nl=r_nl)
        quiet = operating_point(core, T0_C)
        shifted = operating_point(core, T0_C, Deviation(copy=1e-3))
        vt = float(thermal_voltage(T0_C))
        term = r_a / (r_nl + 2 * vt / quiet.current3) * vt
        expected = -term * np.log1p(1e-3) / (1 + term / quiet.vref)
        self.assertAlmostEqual((shifted.vref - quiet.vref) / expected, 1.0, delta=0.01)

    def test_base_term(self):
        bare = operating_point(ideal_core(r_b=0.0), T0_C)
        loaded = operating_point(ideal_core(r_b=15e3), T0_C)
        expected = 15e3 * (bare.current1 + bare.current2 + bare.current3) / 16.0
        self.assertAlmostEqual((loaded.vo - bare.vo) / expected, 1.0, delta=0.05)

    def test_agreement_catches_a_doubled_base_resistor(self):
        transistors = vref(ideal_core(r_b=15e3), TEMPS)
        self.assertLess(np.max(np.abs(vref(ideal_core(r_b=15e3), TEMPS) - transistors)), 1e-6)
        self.assertGreater(np.max(np.abs(vref(ideal_core(r_b=30e3), TEMPS) - transistors)), 2e-3)

    def test_agreement_catches_a_swapped_offset(self):
        transistors = vref(ideal_core(offset=200e-6), TEMPS)
        self.assertGreater(np.max(np.abs(vref(ideal_core(offset=-200e-6), TEMPS) - transistors)), 2e-3)


class Curvature(unittest.TestCase):
    """VEB's -(eta - 1) VT ln(T/T0) against the R_NL term's (R_A/D) VT ln(T/T0), with D = R_NL + 2 VT0/I3."""

    ETA = 4.0
    R_A = 90e3

    def r_nl(self, current3):
        """R_NL that puts R_A / (R_NL + 2 VT0/I3) at eta - 1."""
        return self.R_A / (self.ETA - 1) - 2 * float(thermal_voltage(T0_C)) / current3

    def test_uncorrected_core_keeps_veb_curvature(self):
        print("\n  fitting the T ln T term of an ideal core without R_NL", flush=True)
        core = curvature_core(1e15, 1e-3, self.ETA, self.R_A)
        self.assertAlmostEqual(t_ln_t(core) / -(self.ETA - 1), 1.0, delta=0.01)
        scale = float(thermal_voltage(T0_C)) / T0 ** 2
        self.assertAlmostEqual(second_derivative(core) / scale / -(self.ETA - 1), 1.0, delta=0.01)

    def test_r_nl_cancels_the_curvature(self):
        # I3 of 1 mA makes 2 VT/I3 small beside R_NL, so the first-order rule holds
        print("  cancelling the T ln T term with R_A / (R_NL + 2 VT/I3) = eta - 1", flush=True)
        core = curvature_core(self.r_nl(1e-3), 1e-3, self.ETA, self.R_A)
        self.assertLess(abs(t_ln_t(core)), 0.03 * (self.ETA - 1))
        scale = float(thermal_voltage(T0_C)) / T0 ** 2
        self.assertLess(abs(second_derivative(core)) / scale, 0.03 * (self.ETA - 1))

    def test_half_r_nl_turns_the_curvature_over(self):
        core = curvature_core(self.r_nl(1e-3) / 2, 1e-3, self.ETA, self.R_A)
        self.assertGreater(t_ln_t(core), 0.5 * (self.ETA - 1))
        self.assertGreater(second_derivative(core), 0.0)

    def test_emitter_resistance_takes_its_share(self):
        # At 10 uA, Q3's 2 VT/I3 grows with T, so the term's curvature at T0 is (R_A/D) (R_NL/D)^2 VT0/T0^2,
        # and the loop through I3 divides VREF's curvature by 1 + (R_A/D) VT0/VREF.
        print("  checking Q3's emitter resistance share at 10 uA", flush=True)
        current3 = 10e-6
        r_nl = self.r_nl(current3)
        core = curvature_core(r_nl, current3, self.ETA, self.R_A)
        vt0 = float(thermal_voltage(T0_C))
        span = r_nl + 2 * vt0 / current3
        expected = (self.R_A / span * (r_nl / span) ** 2 - (self.ETA - 1)) * vt0 / T0 ** 2
        expected /= 1 + self.R_A / span * vt0 / operating_point(core, T0_C).vref
        self.assertLess(expected, -0.1 * (self.ETA - 1) * vt0 / T0 ** 2)
        self.assertAlmostEqual(second_derivative(core) / expected, 1.0, delta=0.02)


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

    def test_degeneration_joins_the_load(self):
        self.summary({"onoise_total_r.xdut.xcore.x1.x0.rbody_thermal": "1e-4",
                      "onoise_total.m.xdut.xamplifier.xload_dp.m.id": "3e-4",
                      "onoise_total_r.xdut.xamplifier.xsource_dp_1.rbody_thermal": "4e-4",
                      "onoise_total_r.xdut.xamplifier.xrz_1.rbody_thermal": "2e-4"})
        found = analyse(self.folder / "parts.txt", self.folder / "density.txt", (10.0, 1e5), ["xload_dp", "xload_dn", "xsource_dp_1"])
        self.assertEqual(found.groups[0][0], "amplifier first-stage load")
        self.assertAlmostEqual(found.groups[0][1], 5e-4, delta=1e-12)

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

    def test_nan_of_the_i3_switch_is_listed(self):
        self.summary({"onoise_total_r.xdut.xcore.x1.x0.rbody_thermal": "3e-4",
                      "onoise_total.m.xdut.xconverter.xi3_switch.msky130_fd_pr__nfet_g5v0d10v5.id": "nan"})
        found = analyse(self.folder / "parts.txt", self.folder / "density.txt", (10.0, 1e5))
        self.assertEqual(found.unmodelled, ["onoise_total.m.xdut.xconverter.xi3_switch.msky130_fd_pr__nfet_g5v0d10v5.id"])

    def test_nan_of_another_converter_device_fails(self):
        self.summary({"onoise_total_r.xdut.xcore.x1.x0.rbody_thermal": "3e-4",
                      "onoise_total.m.xdut.xconverter.xi3_main.msky130_fd_pr__pfet_g5v0d10v5.id": "nan"})
        with self.assertRaises(ModelError):
            analyse(self.folder / "parts.txt", self.folder / "density.txt", (10.0, 1e5))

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


AMPLIFIER = """* Test amplifier
.subckt test_amplifier VDD VSS VP TAIL DP DN G2 VO
xload_dn DN DN {dn} VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10
xload_dp DP DN {dp} VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10
{resistors}
.ends test_amplifier
"""


class Kit(unittest.TestCase):
    CORE, AMPLIFIER, CONVERTER, STARTUP = (ROOT / "cells" / f"mysbend_{name}.spice" for name in ("core", "amplifier", "converter", "startup"))

    def amplifier(self, folder, dn="VSS", dp="VSS", resistors=""):
        path = Path(folder, "amplifier.spice")
        path.write_text(AMPLIFIER.format(dn=dn, dp=dp, resistors=resistors))
        return path

    def test_layout_counts(self):
        print("\n  counting the core's devices and the I3 copy", flush=True)
        layout = read_layout(self.CORE, self.AMPLIFIER, self.CONVERTER)
        self.assertEqual((layout.q1_units, layout.q2_units, layout.q3_units, layout.pair_fingers), (1, 8, 2, 6))
        self.assertEqual({name: len(layout.chains[name]) for name in ("ra", "rap", "r1", "rb", "rnla", "rnlb", "r7", "r8")},
                         {"ra": 14, "rap": 14, "r1": 2, "rb": 2, "rnla": 6, "rnlb": 6, "r7": 1, "r8": 28})
        self.assertEqual(layout.pair_area, 400.0)
        self.assertEqual((layout.copy_area, layout.unit_area, len(layout.unit_resistor)), (720.0, 720.0, 8))

    def test_load_without_degeneration(self):
        with tempfile.TemporaryDirectory(prefix="model_kit_") as folder:
            layout = read_layout(self.CORE, self.amplifier(folder), self.CONVERTER)
        self.assertEqual((layout.load_source.upper(), layout.degeneration, layout.load_area), ("VSS", [], 400.0))
        self.assertEqual(layout.load_size, (40.0, 10.0))

    def test_degenerated_load(self):
        chain = "\n".join(f"xsource_{side}_{index} {start} {end} VSS sky130_fd_pr__res_high_po w=1.41 l=20"
                          for side in ("dn", "dp") for index, (start, end) in enumerate(((f"s{side}", f"{side}_1"), (f"{side}_1", "VSS")), 1))
        with tempfile.TemporaryDirectory(prefix="model_kit_") as folder:
            layout = read_layout(self.CORE, self.amplifier(folder, "sdn", "sdp", chain), self.CONVERTER)
        self.assertEqual(layout.load_source, "sdp")
        self.assertEqual(layout.degeneration, [(1.41, 20.0), (1.41, 20.0)])

    def test_branched_or_unequal_degeneration_fails(self):
        branched = ("xa sdp dp_1 VSS sky130_fd_pr__res_high_po w=1.41 l=20\nxb dp_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20\n"
                    "xc dp_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20\nxd sdn VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20")
        unequal = "xa sdp VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20\nxd sdn VSS VSS sky130_fd_pr__res_high_po w=1.41 l=30"
        with tempfile.TemporaryDirectory(prefix="model_kit_") as folder:
            for resistors in (branched, unequal):
                with self.assertRaises(ModelError):
                    read_layout(self.CORE, self.amplifier(folder, "sdn", "sdp", resistors), self.CONVERTER)

    def test_noise_parts_of_the_schematics(self):
        print("\n  finding the load and the switches in the schematics", flush=True)
        with tempfile.TemporaryDirectory(prefix="model_kit_") as folder:
            netlist = Path(folder, "netlist.spice")
            netlist.write_text(self.AMPLIFIER.read_text() + self.CONVERTER.read_text() + self.STARTUP.read_text())
            parts = noise_parts(netlist)
        self.assertEqual(parts.load[:2], ["xload_dn", "xload_dp"])
        self.assertEqual(len(parts.load), 20)
        self.assertEqual([name for name in parts.switches if name.startswith("xconverter.")],
                         ["xconverter.xi3_switch", "xconverter.xrange_high_n", "xconverter.xrange_high_p", "xconverter.xrange_low_n",
                          "xconverter.xrange_low_n_en", "xconverter.xrange_low_p", "xconverter.xrange_low_p_en", "xconverter.xready_b_n",
                          "xconverter.xready_b_p", "xconverter.xunit1_off"])
        self.assertIn("xstartup.xen_n", parts.switches)
        self.assertIn("xstartup.xwait_n12", parts.switches)

    def test_noise_parts_of_an_extraction(self):
        # Renumbered devices, lower-case inner nets, a load finger with source and drain swapped
        amplifier = """.subckt mysbend_amplifier VDD VSS VP TAIL DP DN G2 VO
X0 DP DN sdp VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10
X1 sdp DN DP VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10
X2 DN DN sdn VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10
X3 sdp net_4 VSS sky130_fd_pr__res_high_po_1p41 l=34
X4 net_4 VSS VSS sky130_fd_pr__res_high_po_1p41 l=34
X5 VSS sdn VSS sky130_fd_pr__res_high_po_1p41 l=34
X6 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=34
X7 zero VO VSS sky130_fd_pr__res_high_po_1p41 l=45.6
C0 DP VSS 1f
.ends
"""
        converter = """.subckt mysbend_converter VDD VSS VREF RANGE IREF VP VP_DRIVE E3 RUN READY
X0 range_low RANGE range_nand VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X1 range_nand READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X2 VDD RANGE range_low VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X3 range_low READY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X4 range_high range_low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X5 range_high range_low VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X6 ready_b READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X7 VDD READY ready_b VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X8 unit2_gate range_low switched_bias VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
X9 i3_out RUN E3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends
"""
        startup = """.subckt mysbend_startup VDD VSS EN VO VP G2 RUN READY
X0 enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X1 VP EN kvp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X2 wait RUN wait_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
X3 kick VO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
.ends
"""
        with tempfile.TemporaryDirectory(prefix="model_kit_") as folder:
            netlist = Path(folder, "netlist.spice")
            netlist.write_text(amplifier + converter + startup)
            parts = noise_parts(netlist)
            self.assertEqual(parts.load, ["x0", "x1", "x2", "x3", "x4", "x5"])
            self.assertEqual(parts.switches, [f"xconverter.x{index}" for index in (0, 1, 2, 3, 4, 5, 6, 7, 9)] + ["xstartup.x0", "xstartup.x1", "xstartup.x2"])

            # One inverter device short, or no load at all, fails
            netlist.write_text(amplifier + converter.replace("X5 range_high range_low VDD", "X5 range_high RUN VDD") + startup)
            with self.assertRaises(ModelError):
                noise_parts(netlist)
            netlist.write_text(amplifier.replace(" DN sdp ", " VP sdp ").replace(" DN DP ", " VP DP ") + converter)
            with self.assertRaises(ModelError):
                noise_parts(netlist)

    def test_degenerated_gain(self):
        # gm / (1 + (gm + gmbs) R) with R = 0.2 V / 1 uA
        gains = Gains(pair_gm=20e-6, load_gm=40e-6, load_gmbs=10e-6, load_current=1e-6, degeneration_v=0.2)
        self.assertAlmostEqual(gains.load_effective_gm, 40e-6 / 11, delta=1e-12)
        self.assertAlmostEqual(gains.degeneration_share, 0.25, delta=1e-12)
        self.assertEqual(Gains(pair_gm=20e-6, load_gm=40e-6).load_effective_gm, 40e-6)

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

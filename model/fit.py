# Fits of the bandgap's device parameters

from dataclasses import dataclass

import numpy as np

from model import ModelError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0_C = 27.0
T0 = T0_C + KELVIN


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, float) + KELVIN) / CHARGE


def checked(temp_c, *series, points=4):
    """Temperatures and series as float arrays, refused when short, uneven or not finite."""
    temp_c = np.asarray(temp_c, float)
    arrays = [np.asarray(values, float) for values in series]
    if temp_c.ndim != 1 or temp_c.size < points:
        raise ModelError(f"a fit needs at least {points} temperature points, not {temp_c.size}")
    if any(values.shape != temp_c.shape for values in arrays):
        raise ModelError("a fit was given series of different lengths")
    if not all(np.all(np.isfinite(values)) for values in [temp_c, *arrays]):
        raise ModelError("a fit was given a value that is not finite")
    if np.any(np.diff(temp_c) <= 0):
        raise ModelError("the temperatures of a fit do not rise")
    return (temp_c, *arrays)


def ptat_current(temp_c, current):
    """The current at T0 of the PTAT current nearest a record, from a smooth fit of I/T."""
    t = np.asarray(temp_c, float) + KELVIN
    return float(np.exp(np.polyval(np.polyfit(t - T0, np.log(current / t), 2), 0.0)) * T0)


def off_ptat(temp_c, current, current0):
    """Ratio of a current to the PTAT current that is current0 at T0."""
    return current / (current0 * (np.asarray(temp_c, float) + KELVIN) / T0)


@dataclass
class Emitter:
    """VEB(T) of one PNP at a PTAT collector current, VG0 - (VG0 - VEB0) T/T0 - (eta - 1) VT ln(T/T0)."""
    vg0: float
    veb0: float
    eta: float
    current0: float
    slope: float
    residual: float

    def __call__(self, temp_c, collector_current):
        t = np.asarray(temp_c, float) + KELVIN
        return (self.vg0 - (self.vg0 - self.veb0) * t / T0 - (self.eta - 1) * thermal_voltage(temp_c) * np.log(t / T0)
                + self.slope * thermal_voltage(temp_c) * np.log(off_ptat(temp_c, collector_current, self.current0)))


def fit_emitter(temp_c, veb, collector_current, veb_high, collector_high):
    """Fit VEB(T) from VEB at two collector currents a temperature.

    The slope of VEB against ln IC comes from the two currents. The record is then moved to a PTAT
    current through the value at T0 before the three terms are fitted, so that eta keeps its meaning.
    """
    temp_c, veb, collector_current, veb_high, collector_high = checked(temp_c, veb, collector_current, veb_high, collector_high)
    if np.any(collector_current <= 0) or np.any(collector_high <= collector_current):
        raise ModelError("the collector currents of a VEB record are not positive and rising")
    vt = thermal_voltage(temp_c)
    slope = float(np.mean((veb_high - veb) / (vt * np.log(collector_high / collector_current))))
    if not 0.9 < slope < 1.2:
        raise ModelError(f"VEB moves {slope:.3f} VT a neper of current, not a junction's 1 VT")

    # Move each point to the PTAT current through T0
    t = temp_c + KELVIN
    current0 = ptat_current(temp_c, collector_current)
    ptat_veb = veb - slope * vt * np.log(off_ptat(temp_c, collector_current, current0))

    # Solve the three linear terms
    basis = np.column_stack([1 - t / T0, t / T0, -vt * np.log(t / T0)])
    (vg0, veb0, eta_less_one), *_ = np.linalg.lstsq(basis, ptat_veb, rcond=None)
    fitted = Emitter(float(vg0), float(veb0), float(eta_less_one + 1), current0, slope, 0.0)
    fitted.residual = float(np.max(np.abs(fitted(temp_c, collector_current) - veb)))
    return fitted


@dataclass
class Gain:
    """beta(T) of one PNP, beta0 (T/T0)^exponent exp(activation (T0/T - 1)), and its current exponent."""
    beta0: float
    exponent: float
    activation: float
    current0: float
    current_exponent: float
    residual: float

    def __call__(self, temp_c, collector_current):
        t = np.asarray(temp_c, float) + KELVIN
        return (self.beta0 * (t / T0) ** self.exponent * np.exp(self.activation * (T0 / t - 1))
                * off_ptat(temp_c, collector_current, self.current0) ** self.current_exponent)

    def base_current(self, temp_c, collector_current):
        return collector_current / self(temp_c, collector_current)


def fit_gain(temp_c, beta, collector_current, beta_high=None, collector_high=None):
    """Fit beta(T) in log form. Without a second current the current exponent is zero."""
    if beta_high is None:
        temp_c, beta, collector_current = checked(temp_c, beta, collector_current)
        current_exponent = 0.0
    else:
        temp_c, beta, collector_current, beta_high, collector_high = checked(temp_c, beta, collector_current, beta_high, collector_high)
        if np.any(collector_high <= collector_current):
            raise ModelError("the second collector current of a beta record is not the higher one")
        current_exponent = float(np.mean(np.log(beta_high / beta) / np.log(collector_high / collector_current)))
    if np.any(beta <= 1) or np.any(collector_current <= 0):
        raise ModelError("a beta record holds a gain of 1 or less, or a current that is not positive")
    t = temp_c + KELVIN
    current0 = ptat_current(temp_c, collector_current)
    moved = np.log(beta) - current_exponent * np.log(off_ptat(temp_c, collector_current, current0))

    # Solve ln beta in its three terms
    basis = np.column_stack([np.ones_like(t), np.log(t / T0), T0 / t - 1])
    (log_beta0, exponent, activation), *_ = np.linalg.lstsq(basis, moved, rcond=None)
    fitted = Gain(float(np.exp(log_beta0)), float(exponent), float(activation), current0, current_exponent, 0.0)
    fitted.residual = float(np.max(np.abs(fitted(temp_c, collector_current) / beta - 1)))
    return fitted


@dataclass
class Resistor:
    """R(T) = R0 (1 + tc1 (T - T0) + tc2 (T - T0)^2)."""
    r0: float
    tc1: float
    tc2: float
    residual: float

    def __call__(self, temp_c):
        dt = np.asarray(temp_c, float) - T0_C
        return self.r0 * (1 + self.tc1 * dt + self.tc2 * dt ** 2)


def fit_resistor(temp_c, ohms):
    temp_c, ohms = checked(temp_c, ohms)
    if np.any(ohms <= 0):
        raise ModelError("a resistor record holds a value that is not positive")
    c2, c1, c0 = np.polyfit(temp_c - T0_C, ohms, 2)
    fitted = Resistor(float(c0), float(c1 / c0), float(c2 / c0), 0.0)
    fitted.residual = float(np.max(np.abs(fitted(temp_c) / ohms - 1)))
    return fitted


@dataclass
class Polynomial:
    """A quantity as a polynomial in T - T0, for the I3 copy and the amplifier's offset."""
    coefficients: tuple
    residual: float

    def __call__(self, temp_c):
        return np.polyval(self.coefficients, np.asarray(temp_c, float) - T0_C)

    def at(self, temp_c):
        return float(self(temp_c))


def fit_polynomial(temp_c, values, degree=3):
    temp_c, values = checked(temp_c, values, points=degree + 2)
    coefficients = tuple(float(c) for c in np.polyfit(temp_c - T0_C, values, degree))
    fitted = Polynomial(coefficients, 0.0)
    fitted.residual = float(np.max(np.abs(fitted(temp_c) - values)))
    return fitted

# Bandgap core equations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model import ModelError
from model.fit import KELVIN, T0, thermal_voltage


@dataclass
class Core:
    """The fitted parts of the core, its amplifier's offset and the converter's I3 copy.

    offset is V(A) - V(B) at the amplifier's input, so a positive offset lowers VO. copy is I3
    with the converter's VREF held at copy_vref, and I3 scales with VREF in the circuit.
    """
    q1: object
    q2: object
    q3: object
    gain1: object
    gain2: object
    gain3: object
    r_a: object
    r_a_prime: object
    r_1: object
    r_b: object
    r_nl_a: object
    r_nl_b: object
    r_7: object
    r_8: object
    copy: object
    offset: object
    copy_vref: float = 1.2
    ratio: float = 8.0


@dataclass
class Deviation:
    """One mismatch sample, as relative shifts of the fitted parts and an added offset."""
    saturation1: float = 0.0
    saturation2: float = 0.0
    saturation3: float = 0.0
    base1: float = 0.0
    base2: float = 0.0
    base3: float = 0.0
    r_a: float = 0.0
    r_a_prime: float = 0.0
    r_1: float = 0.0
    r_b: float = 0.0
    r_nl_a: float = 0.0
    r_nl_b: float = 0.0
    r_7: float = 0.0
    r_8: float = 0.0
    copy: float = 0.0
    offset: float = 0.0


@dataclass
class Point:
    temp_c: float
    vref: float
    vo: float
    tap: float
    current1: float
    current2: float
    current3: float
    nonlinear_a: float
    nonlinear_b: float
    veb1: float
    veb2: float
    veb3: float
    base_v: float
    offset: float

    @property
    def node_a(self):
        return self.base_v + self.veb1

    @property
    def node_e3(self):
        return self.base_v + self.veb3


class Junction:
    """One PNP's fits at a fixed temperature, with its mismatch shifts of IS and beta."""

    def __init__(self, emitter, gain, temp_c, saturation=0.0, base_shift=0.0):
        scale = (temp_c + KELVIN) / T0
        vt = float(thermal_voltage(temp_c))
        self.ptat = emitter.current0 * scale
        self.reference = float(emitter(temp_c, self.ptat)) - vt * math.log1p(saturation)
        self.slope = emitter.slope * vt
        self.gain_ptat = gain.current0 * scale
        self.beta = float(gain(temp_c, self.gain_ptat)) * (1 + base_shift)
        self.exponent = gain.current_exponent

    def veb(self, collector):
        return self.reference + self.slope * math.log(collector / self.ptat)

    def collector(self, veb):
        return self.ptat * math.exp((veb - self.reference) / self.slope)

    def base(self, collector):
        return collector / (self.beta * (collector / self.gain_ptat) ** self.exponent)


def solve_core(core, temp_c, current3, deviation):
    """Solve the core at one temperature with I3 given.

    Every emitter sits on the shared base, so with Q2's collector current as the unknown:
        VEB1 = VEB2 + IE2 R1 + Vos
        IE3 = I3 + I_NLa + I_NLb,  I_NLa = (VEB1 - VEB3) / R_NLa,  I_NLb = (VEB1 - Vos - VEB3) / R_NLb
        R_A (IE1 + I_NLa) = R_A' (IE2 + I_NLb) - Vos
        V(base) = R_B (IB1 + IB2 + IB3),  V(tap) = V(base) + VEB1 + R_A (IE1 + I_NLa)
        VO = V(tap) + R7 (V(tap) / R8 + IE1 + I_NLa + IE2 + I_NLb),  VREF = VO
    """
    vt = float(thermal_voltage(temp_c))
    r_a = float(core.r_a(temp_c)) * (1 + deviation.r_a)
    r_a_prime = float(core.r_a_prime(temp_c)) * (1 + deviation.r_a_prime)
    r_1 = float(core.r_1(temp_c)) * (1 + deviation.r_1)
    r_b = float(core.r_b(temp_c)) * (1 + deviation.r_b)
    r_nl_a = float(core.r_nl_a(temp_c)) * (1 + deviation.r_nl_a)
    r_nl_b = float(core.r_nl_b(temp_c)) * (1 + deviation.r_nl_b)
    r_7 = float(core.r_7(temp_c)) * (1 + deviation.r_7)
    r_8 = float(core.r_8(temp_c)) * (1 + deviation.r_8)
    offset = float(core.offset(temp_c)) + deviation.offset
    q1 = Junction(core.q1, core.gain1, temp_c, deviation.saturation1, deviation.base1)
    q2 = Junction(core.q2, core.gain2, temp_c, deviation.saturation2, deviation.base2)
    q3 = Junction(core.q3, core.gain3, temp_c, deviation.saturation3, deviation.base3)

    # Find Q3's VEB for a given VEB1
    def third(veb1):
        def residual(veb3):
            collector3 = q3.collector(veb3)
            return (collector3 + q3.base(collector3) - current3
                    - (veb1 - veb3) / r_nl_a - (veb1 - offset - veb3) / r_nl_b)
        return brentq(residual, veb1 - 0.4, veb1 + 0.3, xtol=1e-13, rtol=1e-12)

    def branch(collector2):
        base2 = q2.base(collector2)
        veb2 = q2.veb(collector2)
        veb1 = veb2 + (collector2 + base2) * r_1 + offset
        collector1 = q1.collector(veb1)
        veb3 = third(veb1)
        return collector1, q1.base(collector1), collector2, base2, veb1, veb2, veb3

    def residual(collector2):
        collector1, base1, _, base2, veb1, _, veb3 = branch(collector2)
        nonlinear_a = (veb1 - veb3) / r_nl_a
        nonlinear_b = (veb1 - offset - veb3) / r_nl_b
        return r_a * (collector1 + base1 + nonlinear_a) - r_a_prime * (collector2 + base2 + nonlinear_b) + offset

    # Bracket round the ideal branch current
    ideal = vt * math.log(core.ratio) / r_1
    low, high = 0.3 * ideal, 3 * ideal
    if not residual(low) < 0 < residual(high):
        raise ModelError(f"the core has no operating point between {low:.3g} A and {high:.3g} A at {temp_c} C")
    collector2 = brentq(residual, low, high, xtol=1e-16, rtol=1e-12)
    collector1, base1, _, base2, veb1, veb2, veb3 = branch(collector2)
    nonlinear_a = (veb1 - veb3) / r_nl_a
    nonlinear_b = (veb1 - offset - veb3) / r_nl_b
    collector3 = q3.collector(veb3)
    current1, current2 = collector1 + base1, collector2 + base2
    base_v = r_b * (base1 + base2 + q3.base(collector3))
    tap = base_v + veb1 + r_a * (current1 + nonlinear_a)
    vo = tap + r_7 * (tap / r_8 + current1 + nonlinear_a + current2 + nonlinear_b)
    return Point(float(temp_c), vo, vo, tap, current1, current2, current3, nonlinear_a, nonlinear_b, veb1, veb2, veb3, base_v, offset)


def operating_point(core, temp_c, deviation=Deviation()):
    """Solve the core and the loop that I3 closes through VREF at one temperature."""
    per_volt = float(core.copy(temp_c)) * (1 + deviation.copy) / core.copy_vref
    if not per_volt > 0:
        raise ModelError(f"the I3 copy gives {per_volt:.3g} A/V at {temp_c} C")

    # Close the loop by the secant method, from the copy's own VREF
    guess = core.copy_vref
    point = solve_core(core, temp_c, per_volt * guess, deviation)
    last_guess, last_miss = guess, point.vref - guess
    guess = point.vref
    for _ in range(30):
        point = solve_core(core, temp_c, per_volt * guess, deviation)
        miss = point.vref - guess
        if abs(miss) < 1e-10:
            return point
        step = miss * (guess - last_guess) / (miss - last_miss) if miss != last_miss else miss
        last_guess, last_miss = guess, miss
        guess -= step
    raise ModelError(f"the loop through I3 does not settle at {temp_c} C")


def vref(core, temps_c, deviation=Deviation()):
    return np.array([operating_point(core, temp, deviation).vref for temp in np.atleast_1d(temps_c)])

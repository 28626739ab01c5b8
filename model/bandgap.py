# Bandgap core equations

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from model import ModelError
from model.fit import thermal_voltage


@dataclass
class Core:
    """The fitted parts of the core, its amplifier's offset and its output divider.

    offset is V(A) - V(B) at the amplifier's input, so a positive offset lowers VO.
    """
    q1: object
    q2: object
    gain1: object
    gain2: object
    r_a: object
    r_a_prime: object
    r_1: object
    r_b: object
    divider: object
    offset: object
    ratio: float = 8.0


@dataclass
class Deviation:
    """One mismatch sample, as relative shifts of the fitted parts and an added offset."""
    saturation1: float = 0.0
    saturation2: float = 0.0
    base1: float = 0.0
    base2: float = 0.0
    r_a: float = 0.0
    r_a_prime: float = 0.0
    r_1: float = 0.0
    r_b: float = 0.0
    divider: float = 0.0
    offset: float = 0.0


@dataclass
class Point:
    temp_c: float
    vref: float
    vo: float
    current1: float
    current2: float
    veb1: float
    veb2: float
    base_v: float
    offset: float


def operating_point(core, temp_c, deviation=Deviation()):
    """Solve the core at one temperature.

    The amplifier holds V(A) - V(B) at its offset, so with I2 the emitter current of Q2:
        I1 R_A = I2 R_A' - Vos
        I2 R1 = VEB1(I1) - VEB2(I2) - Vos
        V(base) = R_B (IB1 + IB2)
        VO = VEB1 + V(base) + I1 R_A,  VREF = k VO
    which to first order is VO = VEB1 + R_B IB + (R_A/R1) VT ln 8.
    """
    vt = float(thermal_voltage(temp_c))
    r_a = float(core.r_a(temp_c)) * (1 + deviation.r_a)
    r_a_prime = float(core.r_a_prime(temp_c)) * (1 + deviation.r_a_prime)
    r_1 = float(core.r_1(temp_c)) * (1 + deviation.r_1)
    r_b = float(core.r_b(temp_c)) * (1 + deviation.r_b)
    divider = float(core.divider(temp_c)) * (1 + deviation.divider)
    offset = float(core.offset(temp_c)) + deviation.offset

    def branch(current2):
        current1 = (current2 * r_a_prime - offset) / r_a

        # Split each emitter current into collector and base current
        parts = []
        for emitter, gain, shift, base_shift, current in ((core.q1, core.gain1, deviation.saturation1, deviation.base1, current1),
                                                           (core.q2, core.gain2, deviation.saturation2, deviation.base2, current2)):
            beta = float(gain(temp_c, current)) * (1 + base_shift)
            collector = current * beta / (beta + 1)
            veb = float(emitter(temp_c, collector)) - vt * np.log1p(shift)
            parts.append((veb, current - collector))
        (veb1, base1), (veb2, base2) = parts
        return current1, veb1, veb2, r_b * (base1 + base2)

    def residual(current2):
        current1, veb1, veb2, _ = branch(current2)
        return current2 * r_1 - (veb1 - veb2 - offset)

    # Bracket round the ideal branch current
    ideal = vt * np.log(core.ratio) / r_1
    low, high = 0.3 * ideal, 3 * ideal
    if not residual(low) < 0 < residual(high):
        raise ModelError(f"the core has no operating point between {low:.3g} A and {high:.3g} A at {temp_c} C")
    current2 = brentq(residual, low, high, xtol=1e-15, rtol=1e-12)
    current1, veb1, veb2, base_v = branch(current2)
    vo = veb1 + base_v + current1 * r_a
    return Point(float(temp_c), divider * vo, vo, current1, current2, veb1, veb2, base_v, offset)


def vref(core, temps_c, deviation=Deviation()):
    return np.array([operating_point(core, temp, deviation).vref for temp in np.atleast_1d(temps_c)])


def with_parts(core, **parts):
    return replace(core, **parts)

# Mismatch samples of the model

from dataclasses import dataclass

import numpy as np

from model import ModelError
from model.bandgap import Deviation, operating_point


@dataclass
class Gains:
    """Small-signal gains of the amplifier's input stage, from the offset bench."""
    pair_gm: float
    load_gm: float


def chain_sigma(segments, mismatch, head_share):
    """Relative sigma of a chain of segments, each with its own body and head draw."""
    total, variance = 0.0, 0.0
    for width, length in segments:
        ohms = length / width + head_share(width)
        body = mismatch.poly_body / np.sqrt(width * length) * (length / width)
        head = mismatch.poly_head / np.sqrt(width) * head_share(width)
        total += ohms
        variance += body ** 2 + head ** 2
    return np.sqrt(variance) / total


def draw(rng, layout, mismatch, gains, divider, samples):
    """Draw every part's deviation, one row a sample."""
    if gains.pair_gm <= 0 or gains.load_gm <= 0:
        raise ModelError("the offset bench gave a transconductance that is not positive")

    # Head resistance of a segment, in squares of body sheet
    def head_share(width):
        return mismatch.head_sheet / mismatch.body_sheet / (width + 0.1558)

    sigma = {name: chain_sigma(layout.chains[chain], mismatch, head_share)
             for name, chain in (("r_a", "ra"), ("r_a_prime", "rap"), ("r_1", "r1"), ("r_b", "rb"), ("r_7", "r7"), ("r_8", "r8"))}
    pair_vth = mismatch.pmos_vth / np.sqrt(layout.pair_area) / np.sqrt(layout.pair_fingers)
    load_vth = mismatch.nmos_vth / np.sqrt(layout.load_area)

    rows = []
    for _ in range(samples):
        r_7 = sigma["r_7"] * rng.standard_normal()
        r_8 = sigma["r_8"] * rng.standard_normal()
        offset = (pair_vth * (rng.standard_normal() - rng.standard_normal())
                  + gains.load_gm / gains.pair_gm * load_vth * (rng.standard_normal() - rng.standard_normal()))
        rows.append(Deviation(
            saturation1=mismatch.pnp_is * rng.standard_normal(layout.q1_units).mean(),
            saturation2=mismatch.pnp_is * rng.standard_normal(layout.q2_units).mean(),
            base1=mismatch.pnp_bf * rng.standard_normal(layout.q1_units).mean(),
            base2=mismatch.pnp_bf * rng.standard_normal(layout.q2_units).mean(),
            r_a=sigma["r_a"] * rng.standard_normal(),
            r_a_prime=sigma["r_a_prime"] * rng.standard_normal(),
            r_1=sigma["r_1"] * rng.standard_normal(),
            r_b=sigma["r_b"] * rng.standard_normal(),
            divider=(1 - divider) * (r_8 - r_7),
            offset=offset))
    return rows


def samples(core, layout, mismatch, gains, count=1000, seed=1, temp_c=27.0):
    """VREF of count mismatch samples at one temperature, with a fixed seed."""
    rng = np.random.default_rng(seed)
    deviations = draw(rng, layout, mismatch, gains, core.divider.at(temp_c), count)
    return np.array([operating_point(core, temp_c, deviation).vref for deviation in deviations])

# Mismatch samples of the model

from dataclasses import dataclass

import numpy as np

from model import ModelError
from model.bandgap import Deviation, operating_point

CHAINS = (("r_a", "ra"), ("r_a_prime", "rap"), ("r_1", "r1"), ("r_b", "rb"), ("r_nl_a", "rnla"), ("r_nl_b", "rnlb"),
          ("r_7", "r7"), ("r_8", "r8"))


@dataclass
class Gains:
    """Small-signal gains of the amplifier's input stage and of the I3 copy, from the model's benches."""
    pair_gm: float
    load_gm: float
    load_gmbs: float = 0.0
    load_current: float = 1.0
    degeneration_v: float = 0.0
    copy_gm_over_id: float = 0.0

    @property
    def load_effective_gm(self):
        """The load's gm seen through its source degeneration, with the body effect of the raised source."""
        resistance = self.degeneration_v / self.load_current
        return self.load_gm / (1 + (self.load_gm + self.load_gmbs) * resistance)

    @property
    def degeneration_share(self):
        """Gate-referred shift of the load per relative change of its degeneration."""
        return (self.load_gm + self.load_gmbs) / self.load_gm * self.degeneration_v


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


def draw(rng, layout, mismatch, gains, samples):
    """Draw every part's deviation, one row a sample."""
    if gains.pair_gm <= 0 or gains.load_gm <= 0 or gains.load_current <= 0:
        raise ModelError("the offset bench gave a transconductance or a load current that is not positive")
    if gains.copy_gm_over_id <= 0:
        raise ModelError("the copy bench gave the I3 copy a gm/ID that is not positive")

    # Head resistance of a segment, in squares of body sheet
    def head_share(width):
        return mismatch.head_sheet / mismatch.body_sheet / (width + 0.1558)

    sigma = {name: chain_sigma(layout.chains[chain], mismatch, head_share) for name, chain in CHAINS}
    degeneration = chain_sigma(layout.degeneration, mismatch, head_share) if layout.degeneration else 0.0
    unit_resistor = chain_sigma(layout.unit_resistor, mismatch, head_share)
    pair_vth = mismatch.pmos_vth / np.sqrt(layout.pair_area) / np.sqrt(layout.pair_fingers)
    load_vth = mismatch.nmos_vth / np.sqrt(layout.load_area)
    load_gain = gains.load_effective_gm / gains.pair_gm
    copy_vth = mismatch.pmos_vth * np.sqrt(1 / layout.copy_area + 1 / layout.unit_area)

    rows = []
    for _ in range(samples):
        load = load_vth * (rng.standard_normal() - rng.standard_normal())
        load += gains.degeneration_share * degeneration * (rng.standard_normal() - rng.standard_normal())
        offset = pair_vth * (rng.standard_normal() - rng.standard_normal()) + load_gain * load

        # Move I3 by the copy's VTH against the input unit, and by R_U against R1
        copy = gains.copy_gm_over_id * copy_vth * rng.standard_normal() - unit_resistor * rng.standard_normal()
        rows.append(Deviation(
            saturation1=mismatch.pnp_is * rng.standard_normal(layout.q1_units).mean(),
            saturation2=mismatch.pnp_is * rng.standard_normal(layout.q2_units).mean(),
            saturation3=mismatch.pnp_is * rng.standard_normal(layout.q3_units).mean(),
            base1=mismatch.pnp_bf * rng.standard_normal(layout.q1_units).mean(),
            base2=mismatch.pnp_bf * rng.standard_normal(layout.q2_units).mean(),
            base3=mismatch.pnp_bf * rng.standard_normal(layout.q3_units).mean(),
            copy=copy, offset=offset,
            **{name: sigma[name] * rng.standard_normal() for name, _ in CHAINS}))
    return rows


def samples(core, layout, mismatch, gains, count=1000, seed=1, temp_c=27.0):
    """VREF of count mismatch samples at one temperature, with a fixed seed."""
    rng = np.random.default_rng(seed)
    return np.array([operating_point(core, temp_c, deviation).vref for deviation in draw(rng, layout, mismatch, gains, count)])

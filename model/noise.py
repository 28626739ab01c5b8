# VREF noise from the noise analysis

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError, read_record
from model import ModelError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"

# Devices whose noise the kit cannot give
# A fully-on nfet_g5v0d10v5 with no drain-source voltage gets negative thermal noise, which ngspice
# prints as nan. The converter's enable and range logic are such switches, and they drive only the
# cascode switches of the output units, never VREF. The I3 switch is one too (its nan was seen with
# fast process at -40 C); it sits in series with the cascoded I3 source, whose output resistance
# keeps its noise voltage out of I3. So are the start-up's switches on EN and RUN, which carry no
# current in operation.
SWITCHES = ("xconverter.xrange_low_n", "xconverter.xrange_low_n_en", "xconverter.xrange_low_p", "xconverter.xrange_low_p_en",
            "xconverter.xrange_high_n", "xconverter.xrange_high_p", "xconverter.xready_b_n", "xconverter.xready_b_p",
            "xconverter.xi3_switch", "xstartup.xen_n", "xstartup.xkvp_cut", "xstartup.xkg2_cut")

GROUPS = [
    ("amplifier second stage and compensation", re.compile(r"\.xdut\.xamplifier\.")),
    ("core input pair", re.compile(r"^onoise_total\.m\.xdut\.xcore\.")),
    ("core PNPs", re.compile(r"^onoise_total_q\.xdut\.xcore\.")),
    ("core resistors", re.compile(r"^onoise_total_r\.xdut\.xcore\.")),
    ("converter", re.compile(r"\.xdut\.xconverter\.")),
    ("start-up", re.compile(r"\.xdut\.xstartup\.")),
    ("bench", re.compile(r".")),
]


@dataclass
class Noise:
    band: tuple
    total_v: float
    density_1khz: float
    groups: list
    resistor_parts: int
    unmodelled: list


def device_totals(path):
    """Integrated output noise of each device from the noise analysis's summary, in V rms."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    totals = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(rf"\s*(onoise_total\S*)\s*=\s*({NUMBER})\s*", line, re.I)
        if match:
            totals[match[1].lower()] = float(match[2])
        elif line.strip() and line.strip().lower().startswith("onoise"):
            raise ModelError(f"{path} has a noise line that does not parse: '{line.strip()[:80]}'")
    if "onoise_total" not in totals:
        raise ModelError(f"{path} gives no onoise_total")
    return totals


def leaves(totals):
    """The device totals without the sums that ngspice also prints, one entry per device."""
    names = [name for name in totals if name != "onoise_total"]
    return {name: value for name, value in totals.items()
            if name != "onoise_total" and not any(other.startswith(name + ".") or other.startswith(name + "_") for other in names if other != name)}


def block_parts(block, names):
    return re.compile(rf"\.xdut\.{block}\.({'|'.join(re.escape(name.lower()) for name in names)})\.")


def analyse(summary, density, band, load_parts=("xload_dp", "xload_dn"), switches=SWITCHES):
    """Integrate the noise density and sum each group of devices, with the amplifier's load and its degeneration as one group."""
    load = block_parts("xamplifier", load_parts)
    unmodelled_parts = re.compile(rf"\.xdut\.({'|'.join(re.escape(name.lower()) for name in switches)})\.")
    patterns = [("amplifier first-stage load", load), *GROUPS]
    totals = device_totals(summary)
    try:
        _, (frequency, spectrum) = read_record(density, 2, scale="frequency")
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if abs(frequency[0] - band[0]) > 1e-6 * band[0] or abs(frequency[-1] - band[1]) > 1e-6 * band[1]:
        raise ModelError(f"the noise density runs from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, not over the band {band[0]:g} Hz to {band[1]:g} Hz")
    if np.any(spectrum <= 0):
        raise ModelError("the noise density holds a value that is not positive")

    # Integrate the density over the band
    power = spectrum ** 2
    total = float(np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2))
    if not 0.9 < total / totals["onoise_total"] < 1.1:
        raise ModelError(f"the density integrates to {total:.4g} V, but ngspice sums {totals['onoise_total']:.4g} V")

    # Refuse a device without a noise figure, unless the kit cannot give one
    parts = leaves(totals)
    unmodelled = sorted(name for name, value in parts.items() if not np.isfinite(value) or value < 0)
    unexpected = [name for name in unmodelled if not unmodelled_parts.search(name)]
    if unexpected:
        raise ModelError(f"the noise analysis gives {', '.join(unexpected[:4])} no valid figure")

    # Check that the core's poly resistors make noise
    resistors = {name: value for name, value in parts.items() if name.startswith("onoise_total_r.xdut.xcore.") and name.endswith("_thermal")}
    making = [value for value in resistors.values() if value > 0]
    if len(making) < len(resistors) // 2 or not making:
        raise ModelError(f"only {len(making)} of the core's {len(resistors)} resistor parts make thermal noise")

    # Sum each group of devices in power
    grouped = {}
    for name, value in parts.items():
        if name in unmodelled:
            continue
        label = next(label for label, pattern in patterns if pattern.search(name))
        grouped[label] = grouped.get(label, 0.0) + value ** 2
    groups = sorted(((label, float(np.sqrt(power))) for label, power in grouped.items()), key=lambda item: -item[1])
    return Noise(band, total, float(np.interp(np.log10(1e3), np.log10(frequency), spectrum)), groups, len(making), unmodelled)

# Loop gain by Tian's method

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError, print_figure, read_figure, read_record

VREF_LOW_V, VREF_HIGH_V = 1.15, 1.25
FIGURES = (("pm_deg", "phase_margin_deg"), ("unity_gain_hz", "unity_gain_hz"), ("dc_gain_db", "dc_gain_db"))


@dataclass
class Loop:
    name: str
    figure: str
    level: str


# Copies in benches/loop.sp, in the order that their figures are printed
LOOPS = (Loop("core_1p", "core", "low"), Loop("core_10p", "core", "low"),
         Loop("converter_low", "converter", "low"), Loop("converter_high", "converter", "high"))


def tian(drive, load, probe_current):
    """Loop gain from the two AC runs of Tian's method at one break point.

    The probe is a voltage source from the driving side (node drive) to the load side (node load),
    with a current source into load. drive and load are the node voltages of the run with 1 V in the
    voltage source, probe_current is the current through the voltage source, from drive to load, in
    the run with 1 A from the current source. The result is positive at low frequency for negative
    feedback, so the closed loop goes as 1/(1 + T).
    """
    drive, load, current = (np.asarray(part, complex) for part in (drive, load, probe_current))
    if not drive.shape == load.shape == current.shape or drive.ndim != 1:
        raise MeasureError("the runs of the probe do not have the same frequencies")
    if np.any(load == 0) or np.any(current == -1):
        raise MeasureError("a run of the probe returns nothing to the load side")
    voltage_gain = -drive / load
    current_gain = -current / (1 + current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


@dataclass
class Margins:
    phase_margin_deg: float
    unity_gain_hz: float
    dc_gain_db: float


def margins(frequency, gain):
    """Phase margin and unity-gain frequency of a loop-gain record, at its worst unity-gain crossing."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise MeasureError("the loop-gain record is not a list of at least three frequencies with one gain each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise MeasureError("the loop-gain record holds a gain that is zero or not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies of the loop-gain record are not positive and rising")
    if gain[0].real <= 0:
        raise MeasureError(f"the loop gain at {frequency[0]:.3g} Hz is {gain[0]:.3g}, so the feedback there is not negative")

    # Find every unity-gain crossing
    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if decibels[-1] >= 0:
        raise MeasureError(f"the loop gain is still {decibels[-1]:.1f} dB at {frequency[-1]:.3g} Hz, the end of the record")
    crossings = np.flatnonzero(np.sign(decibels[:-1]) != np.sign(decibels[1:]))
    if crossings.size == 0:
        raise MeasureError(f"the loop gain never reaches unity, {decibels.max():.1f} dB at most")

    # Interpolate each crossing in log frequency and keep the worst
    worst = None
    for index in crossings:
        share = decibels[index] / (decibels[index] - decibels[index + 1])
        logarithm = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[0]:
            worst = (margin, 10 ** logarithm)
    return Margins(float(worst[0]), float(worst[1]), float(decibels[0]))


def read_ac(path, vectors):
    """Frequency and complex vectors of a wrdata file of an AC run, with two columns for each vector."""
    names, data = read_record(path, 1 + 2 * vectors, scale="frequency")
    if any(names[1 + 2 * index] != names[2 + 2 * index] for index in range(vectors)):
        raise MeasureError(f"{path} does not hold a real and an imaginary column for each vector")
    return data[0], [data[1 + 2 * index] + 1j * data[2 + 2 * index] for index in range(vectors)]


def read_named_ac(path, names):
    """Frequency and the complex vectors of a wrdata file of an AC run by name, which must be exactly those given."""
    found, data = read_record(path, 1 + 2 * len(names), scale="frequency")
    expected = [name.lower() for name in names for _ in range(2)]
    if [name.lower() for name in found[1:]] != expected:
        raise MeasureError(f"{path} holds the vectors {' '.join(found[1:])}, not {' '.join(expected)}")
    return data[0], {name: data[1 + 2 * index] + 1j * data[2 + 2 * index] for index, name in enumerate(names)}


def operating_fault(loop, log):
    """Why the operating point rules a loop out, or an empty string."""
    for copy, where in ((loop.name, "its open copy"), (loop.level, f"the unbroken circuit with RANGE {loop.level}")):
        vref = read_figure(log, f"vref_{copy}_v")
        if not VREF_LOW_V <= vref <= VREF_HIGH_V:
            return f"VREF is {vref:.4f} V in {where}, outside {VREF_LOW_V} V to {VREF_HIGH_V} V"
    return ""


def loop_margins(voltage, current, log):
    """Margins of every loop of the loop bench as (loop, margins or None, reason for None)."""
    frequency, sides = read_named_ac(voltage, [f"v({side}_{loop.name})" for loop in LOOPS for side in ("drive", "load")])
    frequency_again, probes = read_named_ac(current, [f"i(vprobe_{loop.name})" for loop in LOOPS])
    if frequency.shape != frequency_again.shape or np.abs(frequency - frequency_again).max() > 1e-6 * frequency.max():
        raise MeasureError(f"{voltage} and {current} do not hold the same frequencies")
    found = []
    for loop in LOOPS:
        reason = operating_fault(loop, log)
        if reason:
            found.append((loop, None, reason))
            continue

        # Combine both runs of the probe
        gain = tian(sides[f"v(drive_{loop.name})"], sides[f"v(load_{loop.name})"], probes[f"i(vprobe_{loop.name})"])
        print(f"loop: {loop.name} has a loop gain of {gain[0].real:.4g}{gain[0].imag:+.3g}j at {frequency[0]:g} Hz", flush=True)
        try:
            found.append((loop, margins(frequency, gain), ""))
        except MeasureError as error:
            found.append((loop, None, f"it gives no phase margin, because {error}"))
    return found


def main(arguments):
    if not arguments or arguments[0] != "loop" or len(arguments) > 2:
        raise MeasureError("usage: python3 -m measure.loop_gain loop [FOLDER]")
    if len(arguments) < 2 and not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set, so give the folder of the run as an argument")
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ["SIGNOFF_DIR"])
    voltage, current, log = folder / "loop_voltage.txt", folder / "loop_current.txt", folder / "run.log"

    # Measure every loop before printing any figure
    print(f"loop: reading {voltage}, {current} and {log}", flush=True)
    found = loop_margins(voltage, current, log)
    for loop, result, reason in found:
        if result is None:
            print(f"loop: no figure for {loop.name}, because {reason}", flush=True)
        else:
            print(f"loop: {loop.name} has {result.phase_margin_deg:.1f} deg at {result.unity_gain_hz:.4g} Hz", flush=True)

    # Print a loop without figures as failed, as ngspice does for a failed measure
    # A missing line would pass unseen, because the other copy of the same loop still prints its figure.
    for suffix, field in FIGURES:
        for loop, result, _ in found:
            if result is None:
                print(f"{loop.figure}_{suffix} = failed", flush=True)
            else:
                print_figure(f"{loop.figure}_{suffix}", getattr(result, field))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

# RANGE edges of the whole-circuit bench

import sys

import numpy as np

from measure import MeasureError, mean, print_figure, read_figure, read_record, run_files, window
from measure.settle import settling_time

IREF_LOW_A = 10e-6
IREF_HIGH_A = 40e-6
AVERAGE_S = 20e-6
SHORTEST_WINDOW_S = 40e-6
BAND = 0.01


def edge_figures(time, vref, vp, iref, start, stop):
    """Steps and IREF settling after a RANGE edge at start, up to the next edge or the end at stop."""
    before_vref, before_vp = np.interp(start, time, vref), np.interp(start, time, vp)
    final = mean(time, iref, stop - AVERAGE_S, stop)
    if final <= 0:
        raise MeasureError(f"IREF settles at {final * 1e6:.3g} uA after the edge at {start * 1e6:.1f} us, not a positive current")
    _, vref_part = window(time, vref, start, stop)
    _, vp_part = window(time, vp, start, stop)
    iref_time, iref_part = window(time, iref, start, stop)
    try:
        settle_us = settling_time(time, iref, final, BAND, start, stop) * 1e6
    except MeasureError as error:
        print(f"edges: IREF has not settled after the edge at {start * 1e6:.1f} us ({error}), so the figure is the window length", flush=True)
        settle_us = (stop - start) * 1e6
    return {
        "vref_step_mv": np.max(np.abs(vref_part - before_vref)) * 1e3,
        "vp_step_mv": np.max(np.abs(vp_part - before_vp)) * 1e3,
        "iref_step_pct": np.max(np.abs(iref_part - final)) / final * 100,
        "iref_settle_us": settle_us,
        # Charge beyond an ideal step to the final value, negative where IREF comes in late
        "iref_glitch_pc": float(np.sum((iref_part[1:] + iref_part[:-1] - 2 * final) * np.diff(iref_time)) / 2 * 1e12),
    }


def whole_figures(time, vref, vp, iref, idd, rise, fall, end):
    """The figures of the whole-circuit bench as (name, value) pairs, in the order they are printed."""
    time = np.asarray(time, float)
    if not rise < fall < end:
        raise MeasureError(f"the edges at {rise:.6g} s and {fall:.6g} s and the end at {end:.6g} s are out of order")
    if end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the run is said to end at {end * 1e6:.1f} us, but the record stops at {time[-1] * 1e6:.1f} us")
    end = min(end, time[-1])
    if rise - AVERAGE_S < time[0]:
        raise MeasureError(f"RANGE rises at {rise * 1e6:.1f} us, too early for a {AVERAGE_S * 1e6:.0f} us average of the low range")
    for name, start, stop in (("the window after the rise", rise, fall), ("the window after the fall", fall, end)):
        if stop - start < SHORTEST_WINDOW_S:
            raise MeasureError(f"{name} lasts {(stop - start) * 1e6:.1f} us, shorter than {SHORTEST_WINDOW_S * 1e6:.0f} us")

    # Average both ranges just before their edges
    figures = []
    ranges = ((rise, IREF_LOW_A), (fall, IREF_HIGH_A))
    for edge, design in ranges:
        figures.append(("iref_error_pct", abs(mean(time, iref, edge - AVERAGE_S, edge) / design - 1) * 100))
    for edge, _ in ranges:
        figures.append(("supply_ua", mean(time, np.asarray(idd) - np.asarray(iref), edge - AVERAGE_S, edge) * 1e6))

    # Measure the response to each edge
    for suffix, start, stop in (("rise", rise, fall), ("fall", fall, end)):
        for name, value in edge_figures(time, vref, vp, iref, start, stop).items():
            figures.append((f"{name}_{suffix}", value))
    return figures


def main(arguments):
    record, log = run_files(arguments, "whole", "whole.txt", "python3 -m measure.edges whole [RECORD [LOG]]")

    # Read the run and its edges
    print(f"edges: reading {record} and {log}", flush=True)
    _, (time, vref, vp, iref, idd) = read_record(record, 5)
    rise, fall, end = (read_figure(log, name) for name in ("range_rise_s", "range_fall_s", "run_end_s"))
    print(f"edges: RANGE rises at {rise * 1e6:.1f} us and falls at {fall * 1e6:.1f} us, the run ends at {end * 1e6:.1f} us", flush=True)

    for name, value in whole_figures(time, vref, vp, iref, idd, rise, fall, end):
        print_figure(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"edges: {error}", file=sys.stderr)
        sys.exit(1)

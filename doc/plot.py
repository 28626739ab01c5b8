# Mysbend datasheet plots

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = Path(__file__).resolve().parent
CURVES = DOC / "curves"
SIZE = (5.0, 3.2)
DPI = 100
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TYPICAL = ("tt", "ss", "ff")


class PlotError(Exception):
    """A curve file that cannot give its plot."""


def read_curve(name, columns):
    """Named columns of a CSV in doc/curves, after its comment lines."""
    path = CURVES / name
    if not path.is_file():
        raise PlotError(f"{path} is missing; make sweeps writes it")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if len(rows) < 3:
        raise PlotError(f"{path.name} holds {max(len(rows) - 1, 0)} data rows, too few for a plot")
    names = rows[0]
    if absent := [column for column in columns if column not in names]:
        raise PlotError(f"{path.name} has no column {', '.join(absent)}")
    try:
        data = np.array([[float(row[names.index(column)]) for column in columns] for row in rows[1:]])
    except (ValueError, IndexError):
        raise PlotError(f"{path.name} holds a row that is short or not numeric") from None
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path.name} holds a value that is not finite")
    return dict(zip(columns, data.T))


def axes():
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.grid(True, which="both", alpha=0.3)
    return figure, axis


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"plot: wrote doc/{name}", flush=True)


def vref_temp():
    curve = read_curve("vref_temp.csv", ["temp_c", *(f"{corner}_v" for corner in CORNERS)])
    figure, axis = axes()
    for corner in CORNERS:
        axis.plot(curve["temp_c"], curve[f"{corner}_v"], label=corner)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("VREF (V)")
    axis.legend(ncol=5, fontsize="small")
    save(figure, "vref_temp.png")


def iref_temp():
    curve = read_curve("iref_temp.csv", ["temp_c", *(f"{corner}_{level}_ua" for corner in TYPICAL for level in ("low", "high"))])
    figure, (high, low) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for axis, level in ((high, "high"), (low, "low")):
        for corner in TYPICAL:
            axis.plot(curve["temp_c"], curve[f"{corner}_{level}_ua"], label=corner)
        axis.set_ylabel(f"RANGE {level} (uA)")
        axis.grid(True, alpha=0.3)
    low.set_xlabel("Temperature (C)")
    high.legend(ncol=3, fontsize="small", loc="lower right", bbox_to_anchor=(1.0, 1.0), frameon=False)
    figure.supylabel("IREF", fontsize="medium")
    save(figure, "iref_temp.png")


def vref_mismatch():
    transistors = read_curve("vref_samples.csv", ["vref_v"])["vref_v"]
    model = read_curve("model_samples.csv", ["vref_v"])["vref_v"]
    figure, axis = axes()
    edges = np.linspace(min(transistors.min(), model.min()), max(transistors.max(), model.max()), 31) * 1e3
    axis.hist(transistors * 1e3, bins=edges, density=True, alpha=0.6, label=f"transistors, {transistors.size} samples")
    axis.hist(model * 1e3, bins=edges, density=True, histtype="step", linewidth=1.5, label=f"model, {model.size} samples")
    axis.set_xlabel("VREF at 27 C (mV)")
    axis.set_ylabel("Density (1/mV)")
    axis.legend(fontsize="small")
    save(figure, "vref_mismatch.png")


def psrr():
    curve = read_curve("psrr.csv", ["frequency_hz", *(f"{corner}_db" for corner in TYPICAL)])
    figure, axis = axes()
    for corner in TYPICAL:
        axis.semilogx(curve["frequency_hz"], curve[f"{corner}_db"], label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR of VREF (dB)")
    axis.legend(fontsize="small")
    save(figure, "psrr.png")


def startup():
    figure, axis = axes()
    for corner in ("ss", "ff"):
        curve = read_curve(f"startup_{corner}.csv", ["time_us", "vref_v"])
        axis.plot(curve["time_us"], curve["vref_v"], label=corner)
    axis.set_xlim(0, 100)
    axis.set_xlabel("Time from the start of the supply ramp (us)")
    axis.set_ylabel("VREF (V)")
    axis.legend(fontsize="small")
    save(figure, "startup.png")


def noise():
    curve = read_curve("noise.csv", ["frequency_hz", "density_nv_rthz"])
    figure, axis = axes()
    axis.loglog(curve["frequency_hz"], curve["density_nv_rthz"])
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("VREF noise (nV/rtHz)")
    save(figure, "noise.png")


def enable():
    curve = read_curve("enable_tt.csv", ["time_us", "en_v", "vref_v", "iref_ua", "idd_ua"])
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(SIZE[0], 1.6 * SIZE[1]), dpi=DPI)
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
    top.plot(curve["time_us"], curve["en_v"], label="EN")
    top.plot(curve["time_us"], curve["vref_v"], label="VREF")
    top.set_ylabel("V")
    top.legend(fontsize="small", loc="right")
    middle.plot(curve["time_us"], curve["iref_ua"])
    middle.set_ylabel("IREF (uA)")
    bottom.semilogy(curve["time_us"], np.maximum(curve["idd_ua"], 1e-4))
    bottom.set_ylabel("Supply (uA)")
    bottom.set_xlabel("Time from the start of the supply ramp (us)")
    save(figure, "enable.png")


PLOTS = (vref_temp, iref_temp, vref_mismatch, psrr, startup, noise, enable)


def main():
    failed = []
    for plot in PLOTS:
        try:
            plot()
        except PlotError as error:
            print(f"plot: {plot.__name__}: {error}", file=sys.stderr)
            failed.append(plot.__name__)
    if failed:
        print(f"plot: {len(failed)} plots failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

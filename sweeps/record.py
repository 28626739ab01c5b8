# Mysbend sweeps record

import csv
import json
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_record  # noqa: E402
from sweeps.run import CONFIG, LOGS, NAME, RUNS  # noqa: E402

SIGNOFF = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
SCRIPT = "sweeps/record.py"
TARGET_V = 1.200
TARGET_RATIO = 4.0
STARTUP_POINTS = 500
AGREEMENT = 1e-3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(Exception):
    """A run folder, log or curve that cannot give its figures."""


def say(text):
    print(f"record: {text}", flush=True)


def show(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Reading logs and curves

def read_figures(path):
    """Every 'name = number' line of a log, also the ones that a measure prints with at= or from=."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = {}
    for name, value in re.findall(rf"(?m)^[ \t]*(\w+)[ \t]*=[ \t]*({NUMBER})(?=\s|$)", path.read_text(errors="replace")):
        found.setdefault(name, set()).add(float(value))
    return found


def figure(figures, name, path):
    """One figure of a log. A log that prints it with several values gives none."""
    values = figures.get(name)
    if not values:
        raise RecordError(f"{path} has no line '{name} = number'")
    if len(values) > 1:
        raise RecordError(f"{path} prints {len(values)} different values of {name}")
    value = next(iter(values))
    if not np.isfinite(value):
        raise RecordError(f"{path} prints {name} = {value}")
    return value


def read_curve(path, columns, scale):
    """A wrdata record with its vector names, as one array a column."""
    try:
        _, data = read_record(path, columns, scale=scale)
    except MeasureError as error:
        raise RecordError(str(error)) from None
    return data


def agree(computed, printed, name, path):
    """Check a figure taken from a curve against the one that the bench printed."""
    if abs(computed - printed) > AGREEMENT * max(abs(printed), 1e-12):
        raise RecordError(f"{name} is {computed:.7g} from the curve of {path} but {printed:.7g} in its log")


def seed(folder):
    """The seed that signoff gave a sample's deck."""
    found = re.findall(r"(?im)^\s*\.option\s+seed\s*=\s*(\d+)", (folder / "run.sp").read_text(errors="replace")) if (folder / "run.sp").is_file() else []
    if len(found) != 1:
        raise RecordError(f"{folder / 'run.sp'} does not give one seed")
    return int(found[0])


# Figures from curves

def box_tc_ppm(temps, vref):
    """Box-method temperature coefficient over the whole sweep, with the trapezoidal mean."""
    temps, vref = np.asarray(temps, float), np.asarray(vref, float)
    span = temps[-1] - temps[0]
    if temps.size < 2 or span <= 0:
        raise RecordError("a temperature sweep needs two or more rising points")
    average = np.sum((vref[1:] + vref[:-1]) * np.diff(temps)) / 2 / span
    if average <= 0:
        raise RecordError(f"the mean VREF of the sweep is {average:.6g} V")
    return float((vref.max() - vref.min()) / average / span * 1e6)


def value_at(scale, value, point, logarithmic=False):
    """A curve's value at one point of its scale, interpolated, and never extrapolated."""
    scale, value = np.asarray(scale, float), np.asarray(value, float)
    if not scale[0] <= point <= scale[-1]:
        raise RecordError(f"{point:g} lies outside the curve, {scale[0]:g} to {scale[-1]:g}")
    if logarithmic:
        return float(np.interp(np.log10(point), np.log10(scale), value))
    return float(np.interp(point, scale, value))


def decimate(time, value, points=STARTUP_POINTS):
    """Every Nth simulator point, so that about points remain, with the first and last kept."""
    count = len(time)
    stride = max(1, count // points)
    keep = sorted(set(range(0, count, stride)) | {count - 1})
    return np.asarray(time)[keep], np.asarray(value)[keep]


def spread(values, target):
    """Mean, sample sigma and the sample farthest from the design value."""
    values = np.asarray(values, float)
    if values.size < 2:
        raise RecordError(f"{values.size} samples give no sigma")
    worst = values[np.argmax(np.abs(values - target))]
    return float(values.mean()), float(values.std(ddof=1)), float(worst)


# Point readers

def read_tc(folder):
    log = folder / "run.log"
    figures = read_figures(log)
    temps, vref = read_curve(folder / "tc_fine.txt", 2, "temp-sweep")
    if not np.allclose(np.diff(temps), 1.0) or temps[0] != -40 or temps[-1] != 125:
        raise RecordError(f"{folder / 'tc_fine.txt'} does not run from -40 C to 125 C in 1 C steps")
    found = {"tc_box_ppm": box_tc_ppm(temps, vref), "vref_27c_v": value_at(temps, vref, 27.0),
             "vref_min_v": float(vref.min()), "vref_max_v": float(vref.max())}
    agree(found["tc_box_ppm"], figure(figures, "tc_ppm", log), "tc_ppm", folder)
    agree(found["vref_27c_v"], figure(figures, "vref_27c", log), "vref_27c", folder)
    return found, {"temp_c": temps, "vref_v": vref}


def read_iref(folder):
    log = folder / "run.log"
    figures = read_figures(log)
    temps, low, high = read_curve(folder / "iref_temp.txt", 3, "temp-sweep")
    if np.any(low <= 0) or np.any(high <= 0):
        raise RecordError(f"{folder / 'iref_temp.txt'} holds an IREF that is not positive")
    ratio = high / low
    found = {"iref_low_27c_ua": value_at(temps, low, 27.0), "iref_low_min_ua": float(low.min()), "iref_low_max_ua": float(low.max()),
             "iref_high_27c_ua": value_at(temps, high, 27.0), "iref_high_min_ua": float(high.min()), "iref_high_max_ua": float(high.max()),
             "ratio_min": float(ratio.min()), "ratio_max": float(ratio.max())}
    for name in ("iref_low_27c_ua", "iref_high_27c_ua", "ratio_min", "ratio_max"):
        agree(found[name], figure(figures, name, log), name, folder)
    return found, {"temp_c": temps, "low_ua": low, "high_ua": high}


def read_psrr(folder):
    log = folder / "run.log"
    figures = read_figures(log)
    frequency, psrr = read_curve(folder / "psrr_curve.txt", 2, "frequency")
    if frequency[0] > 1.0 or frequency[-1] < 100e6:
        raise RecordError(f"{folder / 'psrr_curve.txt'} does not reach from 1 Hz to 100 MHz")
    found = {"psrr_10hz_db": value_at(frequency, psrr, 10.0, True), "psrr_1khz_db": value_at(frequency, psrr, 1e3, True),
             "psrr_1mhz_db": value_at(frequency, psrr, 1e6, True), "psrr_min_db": float(psrr.min())}
    for name in found:
        agree(found[name], figure(figures, name, log), name, folder)
    return found, {"frequency_hz": frequency, "psrr_db": psrr}


def read_startup(folder):
    post = folder / "post.log"
    figures = read_figures(post)
    time, vref = read_curve(folder / "startup.txt", 2, "time")
    found = {"settle_us": figure(figures, "settle_us", post), "vref_final_v": figure(figures, "vref_final_v", post)}
    return found, {"time_s": time, "vref_v": vref}


def read_sample(folder, name):
    log = folder / "run.log"
    return seed(folder), figure(read_figures(log), name, log)


def read_model(folder):
    log = folder / "command.log"
    figures = read_figures(log)
    samples_path = folder / "model_samples.csv"
    if not samples_path.is_file():
        raise RecordError(f"{samples_path} is missing")
    lines = [line.strip() for line in samples_path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != "vref_v":
        raise RecordError(f"{samples_path} does not start with the header vref_v")
    try:
        samples = np.array([float(line) for line in lines[1:]])
    except ValueError:
        raise RecordError(f"{samples_path} holds a line that is not a number") from None
    if samples.size != 1000 or not np.all(np.isfinite(samples)):
        raise RecordError(f"{samples_path} holds {samples.size} finite samples, not 1000")
    frequency, density = read_curve(folder / "noise_density.txt", 2, "frequency")
    mean, sigma, _ = spread(samples, TARGET_V)
    found = {"model_mean_v": mean, "model_sigma_mv": sigma * 1e3, "vref_noise_uv": figure(figures, "vref_noise_uv", log),
             "noise_1khz_nv": figure(figures, "noise_1khz_nv", log), "vref_model_v": figure(figures, "vref_model_v", log)}
    agree(found["model_sigma_mv"], figure(figures, "vref_sigma_model_mv", log), "vref_sigma_model_mv", folder)
    return found, {"samples": samples, "frequency_hz": frequency, "density": density}


READERS = {"tc_fine": read_tc, "iref_temp": read_iref, "psrr_curve": read_psrr, "startup": read_startup, "model": read_model}
SAMPLED = {"vref": "vref_v", "ratio": "iref_ratio"}


# Runs

@dataclass
class Outcome:
    sweep: object
    command: str = ""
    code: object = None
    core: str = "unknown"
    faults: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    curves: dict = field(default_factory=dict)
    samples: list = field(default_factory=list)

    @property
    def status(self):
        if self.code is None:
            return "missing"
        return "failed" if self.faults else "passed"


def core_netlist(log_text):
    """How signoff says that the run simulated the core."""
    found = re.findall(r"(?m)^Not a sign-off\. (.*?); runs in ", log_text)
    if len(found) != 1:
        return "unknown"
    if found[0].startswith("Schematic of "):
        plain = [name.strip() for name in found[0][len("Schematic of "):].replace(" and ", ", ").split(",")]
        return "schematic" if "mysbend_core" in plain else "extracted layout"
    return "extracted layout"


def read_run(sweep, signoff_folder, logs):
    """The outcome of one bench's run: signoff's exit and summary, then every point's records."""
    outcome = Outcome(sweep, command=" ".join(sweep.command()))
    status, log = logs / f"{sweep.bench}.json", logs / f"{sweep.bench}.log"
    if not status.is_file() or not log.is_file():
        outcome.faults.append(f"the run is missing, because {show(status)} or {show(log)} does not exist")
        return outcome
    try:
        state = json.loads(status.read_text())
        outcome.command, outcome.code = state["command"], int(state["exit"])
    except (ValueError, KeyError, TypeError):
        outcome.faults.append(f"{status} cannot be read")
        return outcome
    text = log.read_text(errors="replace")
    outcome.core = core_netlist(text)
    if outcome.code:
        outcome.faults.append(f"signoff exited with code {outcome.code}")
    if outcome.core == "unknown":
        outcome.faults.append("signoff printed no line that names the netlists")

    # Take signoff's own word on each point
    for corner in sweep.corners:
        said = re.findall(rf"(?m)^{re.escape(sweep.bench)} {re.escape(corner)}(?: mismatch)?: (.*)$", text)
        if not said:
            outcome.faults.append(f"{corner}: signoff printed no summary")
        elif not re.match(r"\w+=", said[0]):
            outcome.faults.append(f"{corner}: {said[0]}")

    # Read every point's records
    folder = sweep.folder(signoff_folder)
    for corner, point in sweep.points():
        try:
            if sweep.bench in SAMPLED:
                outcome.samples.append((int(point.rsplit("_", 1)[1]), *read_sample(folder / point, SAMPLED[sweep.bench])))
            else:
                outcome.figures[corner], outcome.curves[corner] = READERS[sweep.bench](folder / point)
        except RecordError as error:
            outcome.faults.append(f"{point}: {error}")
    if sweep.samples and len(outcome.samples) != sweep.samples:
        outcome.faults.append(f"{len(outcome.samples)} of {sweep.samples} samples gave a figure")
    return outcome


# Writing

UNITS = {"tc_box_ppm": "ppm/C", "settle_us": "us", "vref_noise_uv": "uV", "noise_1khz_nv": "nV/rtHz", "ratio_min": "", "ratio_max": ""}


def unit(name):
    if name in UNITS:
        return UNITS[name]
    for suffix, text in (("_v", "V"), ("_mv", "mV"), ("_ua", "uA"), ("_db", "dB"), ("_pct", "%")):
        if name.endswith(suffix):
            return text
    return ""


def header(source):
    return f"# generated by {SCRIPT} from {source}"


def write_table(path, source, names, columns):
    """A curve CSV with its generated line, from columns of equal length."""
    lengths = {len(column) for column in columns}
    if len(lengths) != 1:
        raise RecordError(f"the columns of {path.name} differ in length")
    with open(path, "w", newline="") as stream:
        stream.write(header(source) + "\n")
        writer = csv.writer(stream)
        writer.writerow(names)
        for row in zip(*columns):
            writer.writerow([value if isinstance(value, (int, np.integer)) else f"{value:.7g}" for value in row])
    say(f"wrote {show(path)}")


def same_scale(curves, key, path):
    """The scale shared by the corners' curves, which must match point for point."""
    scales = [curve[key] for curve in curves.values()]
    for scale in scales[1:]:
        if scale.shape != scales[0].shape or not np.allclose(scale, scales[0], rtol=1e-9, atol=1e-12):
            raise RecordError(f"the corners of {path.name} have different {key} points")
    return scales[0]


def write_curves(outcomes, folder, failures):
    folder.mkdir(parents=True, exist_ok=True)
    source = {bench: f"{outcome.sweep.folder('build/signoff')} ({outcome.command})" for bench, outcome in outcomes.items()}

    def table(name, bench, make):
        try:
            if outcomes[bench].curves or outcomes[bench].samples:
                write_table(folder / name, source[bench], *make(outcomes[bench]))
                return
            failures.append(f"doc/curves/{name} was not written, because the {bench} run left no records")
        except RecordError as error:
            failures.append(f"doc/curves/{name} was not written: {error}")
        (folder / name).unlink(missing_ok=True)

    def temperature(outcome):
        curves = outcome.curves
        return ["temp_c", *(f"{corner}_v" for corner in curves)], [same_scale(curves, "temp_c", folder / "vref_temp.csv"),
                                                                    *(curve["vref_v"] for curve in curves.values())]

    def current(outcome):
        curves = outcome.curves
        names, columns = ["temp_c"], [same_scale(curves, "temp_c", folder / "iref_temp.csv")]
        for corner, curve in curves.items():
            names += [f"{corner}_low_ua", f"{corner}_high_ua"]
            columns += [curve["low_ua"], curve["high_ua"]]
        return names, columns

    def rejection(outcome):
        curves = outcome.curves
        return ["frequency_hz", *(f"{corner}_db" for corner in curves)], [same_scale(curves, "frequency_hz", folder / "psrr.csv"),
                                                                          *(curve["psrr_db"] for curve in curves.values())]

    def waveform(corner):
        def make(outcome):
            if corner not in outcome.curves:
                raise RecordError(f"the startup run has no curve at {corner}")
            time, vref = decimate(outcome.curves[corner]["time_s"], outcome.curves[corner]["vref_v"])
            return ["time_us", "vref_v"], [time * 1e6, vref]
        return make

    def sampled(column):
        def make(outcome):
            samples = sorted(outcome.samples)
            return ["sample", "seed", column], [[row[0] for row in samples], [row[1] for row in samples], [row[2] for row in samples]]
        return make

    def model_samples(outcome):
        samples = outcome.curves["tt"]["samples"]
        return ["sample", "vref_v"], [list(range(1, samples.size + 1)), samples]

    def noise(outcome):
        curve = outcome.curves["tt"]
        return ["frequency_hz", "density_nv_rthz"], [curve["frequency_hz"], curve["density"] * 1e9]

    table("vref_temp.csv", "tc_fine", temperature)
    table("iref_temp.csv", "iref_temp", current)
    table("psrr.csv", "psrr_curve", rejection)
    table("startup_ss.csv", "startup", waveform("ss"))
    table("startup_ff.csv", "startup", waveform("ff"))
    table("vref_samples.csv", "vref", sampled("vref_v"))
    table("ratio_samples.csv", "ratio", sampled("iref_ratio"))
    table("model_samples.csv", "model", model_samples)
    table("noise.csv", "model", noise)


def mismatch(outcomes):
    """Rows of the mismatch table, as (label, bench, count, mean, sigma, worst) in V or as a ratio."""
    rows = []
    for bench, label, target in (("vref", "VREF, transistors", TARGET_V), ("ratio", "Range ratio, transistors", TARGET_RATIO)):
        values = [row[2] for row in outcomes[bench].samples]
        rows.append((label, bench, len(values), *(spread(values, target) if len(values) > 1 else (None,) * 3)))
    model = outcomes["model"].figures.get("tt")
    rows.append(("VREF, model", "model", 1000 if model else 0, model and model["model_mean_v"],
                 model and model["model_sigma_mv"] / 1e3, None))
    return rows


def figure_rows(outcomes):
    """Every figure of the record, one CSV row each, and a row for each point that gave none."""
    rows = []

    def add(outcome, corner, name, value, samples=0, status=None):
        rows.append({"bench": outcome.sweep.bench, "corner": corner, "figure": name, "value": "" if value is None else f"{value:.7g}",
                     "unit": unit(name), "samples": samples, "core": outcome.core, "status": status or outcome.status,
                     "command": outcome.command})

    for bench, outcome in outcomes.items():
        if bench in SAMPLED:
            continue
        for corner in outcome.sweep.corners:
            if corner not in outcome.figures:
                add(outcome, corner, "", None, status="missing" if outcome.code is None else "failed")
            for name, value in outcome.figures.get(corner, {}).items():
                add(outcome, corner, name, value, 1000 if name.startswith("model_") else 0)
    for label, bench, count, mean, sigma, worst in mismatch(outcomes)[:2]:
        outcome = outcomes[bench]
        if mean is None:
            add(outcome, "tt", "", None, count, "missing" if outcome.code is None else "failed")
        elif bench == "ratio":
            add(outcome, "tt", "ratio_mean", mean, count)
            add(outcome, "tt", "ratio_sigma_pct", sigma / mean * 100, count)
            add(outcome, "tt", "ratio_worst", worst, count)
        else:
            add(outcome, "tt", "vref_mean_v", mean, count)
            add(outcome, "tt", "vref_sigma_mv", sigma * 1e3, count)
            add(outcome, "tt", "vref_worst_v", worst, count)
    return rows


def write_csv(path, rows):
    names = ["bench", "corner", "figure", "value", "unit", "samples", "core", "status", "command"]
    with open(path, "w", newline="") as stream:
        stream.write(header(f"the run folders of make sweeps, {NAME}.sim.* under build/signoff") + "\n")
        writer = csv.DictWriter(stream, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)
    say(f"wrote {show(path)} with {len(rows)} rows")


def cell(outcome, corner, name, digits):
    found = outcome.figures.get(corner)
    if found is None:
        return outcome.status
    return f"{found[name]:.{digits}f}"


def write_markdown(path, outcomes, corners, failures):
    def command(bench):
        """The run's command line, its samples and its core netlist, in words."""
        outcome = outcomes[bench]
        samples = f"{outcome.sweep.samples} samples" if outcome.sweep.samples else "nominal"
        core = {"extracted layout": "core from its extracted layout", "schematic": "core from its schematic"}.get(outcome.core, "core netlist unknown")
        return f"`{outcome.command}`, {samples}, {core}"

    lines = ["# Sweeps", "",
             "Mysbend delivers VREF = 1.200 V and a bias current IREF of 10 uA or 40 uA, and signoff judges both at a few "
             "points of each corner. The sweeps below fill in the curves between those points: VREF over temperature in 1 C "
             "steps at five corners, IREF over temperature in both ranges, the supply rejection over frequency, the start-up "
             "waveforms, and 300 mismatch samples of VREF and of the range ratio beside the model's own 1,000.", "",
             f"This file is generated by `{SCRIPT}` from the run folders that `make sweeps` leaves, so a change belongs in "
             "the script or the benches, not here. You can remake the plots from the CSV files in doc/curves/ with `make plots`, "
             f"without simulating. Every run reads `{CONFIG}`, which lies outside signoff/, so CI never runs it.", "",
             "## Runs", "",
             "| Bench | Command | Corners | Samples | Core netlist | Status |", "|---|---|---|---|---|---|"]
    for bench, outcome in outcomes.items():
        samples = f"{outcome.sweep.samples} (seeds 1 to {outcome.sweep.samples})" if outcome.sweep.samples else "nominal"
        lines.append(f"| {bench} | `{outcome.command}` | {', '.join(outcome.sweep.corners)} | {samples} | {outcome.core} | {outcome.status} |")
    lines += ["", "The corners are those of signoff/mysbend.limits.toml and signoff/mysbend_skew.limits.toml.", "",
              "| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {corner.get('res', 'typical')} |")

    # Reference voltage over temperature
    tc = outcomes["tc_fine"]
    lines += ["", "## VREF over temperature", "",
              f"The tc_fine run ({command('tc_fine')}) sweeps the temperature from -40 C to 125 C in 1 C steps at each corner's "
              "process and supply. The box coefficient is the spread of VREF over its mean and over 165 C.", "",
              "| Corner | Box TC (ppm/C) | VREF at 27 C (V) | Least VREF (V) | Greatest VREF (V) |", "|---|---|---|---|---|"]
    for corner in tc.sweep.corners:
        lines.append(f"| {corner} | {cell(tc, corner, 'tc_box_ppm', 1)} | {cell(tc, corner, 'vref_27c_v', 4)} | "
                     f"{cell(tc, corner, 'vref_min_v', 4)} | {cell(tc, corner, 'vref_max_v', 4)} |")

    # Reference current over temperature
    iref = outcomes["iref_temp"]
    lines += ["", "## IREF over temperature", "",
              f"The iref_temp run ({command('iref_temp')}) holds two copies of the circuit, one with RANGE low and one with RANGE "
              "high, and sweeps both from -40 C to 125 C in 5 C steps.", "",
              "| Corner | Low range at 27 C (uA) | Low range, least and greatest (uA) | High range at 27 C (uA) | "
              "High range, least and greatest (uA) | Range ratio, least and greatest |", "|---|---|---|---|---|---|"]
    for corner in iref.sweep.corners:
        if corner not in iref.figures:
            lines.append(f"| {corner} | {iref.status} | | | | |")
            continue
        found = iref.figures[corner]
        lines.append(f"| {corner} | {found['iref_low_27c_ua']:.3f} | {found['iref_low_min_ua']:.3f} and {found['iref_low_max_ua']:.3f} | "
                     f"{found['iref_high_27c_ua']:.2f} | {found['iref_high_min_ua']:.2f} and {found['iref_high_max_ua']:.2f} | "
                     f"{found['ratio_min']:.4f} and {found['ratio_max']:.4f} |")

    # Supply rejection
    psrr = outcomes["psrr_curve"]
    lines += ["", "## Supply rejection", "",
              f"The psrr_curve run ({command('psrr_curve')}) takes the AC gain from the supply to VREF from 1 Hz to 100 MHz, "
              "at the corner's supply and temperature, with 10 pF on VREF.", "",
              "| Corner | PSRR at 10 Hz (dB) | PSRR at 1 kHz (dB) | PSRR at 1 MHz (dB) | Least PSRR (dB) |", "|---|---|---|---|---|"]
    for corner in psrr.sweep.corners:
        lines.append(f"| {corner} | {cell(psrr, corner, 'psrr_10hz_db', 1)} | {cell(psrr, corner, 'psrr_1khz_db', 1)} | "
                     f"{cell(psrr, corner, 'psrr_1mhz_db', 1)} | {cell(psrr, corner, 'psrr_min_db', 1)} |")

    # Start-up
    startup = outcomes["startup"]
    lines += ["", "## Start-up", "",
              f"The startup run ({command('startup')}) ramps the supply over 10 us and keeps VREF for 220 us. "
              "The settling time is taken by measure.settle from the start of the ramp until VREF stays within 1%. "
              f"The waveforms in doc/curves/ keep about {STARTUP_POINTS} of the simulator's points.", "",
              "| Corner | Settling time (us) | Final VREF (V) |", "|---|---|---|"]
    for corner in startup.sweep.corners:
        lines.append(f"| {corner} | {cell(startup, corner, 'settle_us', 1)} | {cell(startup, corner, 'vref_final_v', 4)} |")

    # Mismatch
    lines += ["", "## Mismatch", "",
              f"The vref run ({command('vref')}) and the ratio run ({command('ratio')}) draw 300 mismatch samples each at tt "
              f"and 27 C, with signoff's fixed seeds. The model run ({command('model')}) draws 1,000 samples of VREF from the "
              "model's own mismatch, with seed 1, and gives their mean and sigma only. The worst sample is the one farthest from 1.200 V or from a ratio of 4.", "",
              "| Samples of | Run | Count | Mean | Sigma | Worst |", "|---|---|---|---|---|---|"]
    for label, bench, count, mean, sigma, worst in mismatch(outcomes):
        if mean is None:
            lines.append(f"| {label} | {bench} | {count} | {outcomes[bench].status} | | |")
        elif bench == "ratio":
            lines.append(f"| {label} | {bench} | {count} | {mean:.4f} | {sigma / mean * 100:.2f}% of the mean | {worst:.4f} |")
        else:
            lines.append(f"| {label} | {bench} | {count} | {mean:.4f} V | {sigma * 1e3:.2f} mV | "
                         f"{'' if worst is None else f'{worst:.4f} V'} |")
    model = outcomes["model"].figures.get("tt")
    if model:
        lines += ["", f"At tt, the model run's .noise analysis gives VREF an output noise of {model['vref_noise_uv']:.1f} uV rms "
                  f"from 10 Hz to 100 kHz, and {model['noise_1khz_nv']:.0f} nV/rtHz at 1 kHz."]

    # Failures
    lines += ["", "## Failures", ""]
    if failures:
        lines += ["The runs or records below failed or are missing. Their figures above are marked so, or left out where "
                  "no record could be read.", ""]
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("Every run ended with exit 0, and every record that this file reads was complete.")
    path.write_text("\n".join(lines) + "\n")
    say(f"wrote {show(path)}")


def write_record(signoff_folder, logs, doc):
    """Read every run and write the record. Returns the failures, each as a sentence."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    outcomes, failures = {}, []
    for sweep in RUNS:
        say(f"reading {sweep.bench}")
        outcome = read_run(sweep, signoff_folder, logs)
        outcomes[sweep.bench] = outcome
        failures += [f"{sweep.bench}: {fault}" for fault in outcome.faults]
    write_curves(outcomes, doc / "curves", failures)
    write_csv(doc / "sweeps.csv", figure_rows(outcomes))
    write_markdown(doc / "sweeps.md", outcomes, config["corner"], failures)
    return failures


def main():
    failures = write_record(SIGNOFF, LOGS, DOC)
    if failures:
        for failure in failures:
            print(f"record: failed: {failure}", file=sys.stderr)
        print(f"record: {len(failures)} failures, written down in doc/sweeps.md", file=sys.stderr)
        return 1
    say("every run and record is complete")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
ENABLE_POINTS = 2000
MODEL_SAMPLES = 1000
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Rows of the sweeps configuration that each run gives, by corner
FIGURES = {
    "tc_fine": ("tc_box_ppm", "vref_27c_v", "vref_min_v", "vref_max_v"),
    "iref_temp": ("iref_low_27c_ua", "iref_low_min_ua", "iref_low_max_ua", "iref_high_27c_ua", "iref_high_min_ua",
                  "iref_high_max_ua", "ratio_min", "ratio_max"),
    "psrr_curve": ("psrr_10hz_db", "psrr_1khz_db", "psrr_1mhz_db", "psrr_min_db"),
    "startup": ("settle_us", "vref_final_v"),
    "enable": ("enable_vref_fall_us", "enable_wake_us"),
    "vref": ("vref_sigma_v",),
    "ratio": ("ratio_sigma",),
    "model": ("model_sigma_mv", "vref_model_v", "vref_noise_uv", "noise_1khz_nv"),
}

# Each point's curve: file, column names and the scale's name in the file
CURVES = {
    "tc_fine": ("tc_fine.txt", ("temp_c", "vref_v"), "temp-sweep"),
    "iref_temp": ("iref_temp.txt", ("temp_c", "low_ua", "high_ua"), "temp-sweep"),
    "psrr_curve": ("psrr_curve.txt", ("frequency_hz", "psrr_db"), "frequency"),
    "startup": ("startup.txt", ("time_s", "vref_v"), "time"),
    "enable": ("enable.txt", ("time_s", "en_v", "vref_v", "iref_ua", "idd_ua"), "time"),
    "model": ("noise_density.txt", ("frequency_hz", "density"), "frequency"),
}
SAMPLED = {"vref": "vref_v", "ratio": "iref_ratio"}


class RecordError(Exception):
    """A run folder, table or curve that cannot give its figures."""


def say(text):
    print(f"record: {text}", flush=True)


def show(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Reading values and curves

def read_values(path):
    """signoff's table of a run's row values, as {(row, corner): value}, and the netlists that it names."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{show(path)} is missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != VALUE_COLUMNS:
            raise RecordError(f"{show(path)} has the columns {reader.fieldnames}, not {VALUE_COLUMNS}")
        values, netlists = {}, set()
        for line in reader:
            corner = line["where"].split(",")[0].split()[0] if line["where"] else ""
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{show(path)} gives {line['row']} at '{line['where']}' the value '{line['value']}'") from None
            if not np.isfinite(value) or not corner:
                raise RecordError(f"{show(path)} gives {line['row']} at '{line['where']}' the value {value}")
            if (line["row"], corner) in values:
                raise RecordError(f"{show(path)} gives {line['row']} at {corner} twice")
            values[(line["row"], corner)] = value
            netlists.add(line["netlist"])
    return values, netlists


def read_curve(path, names, scale):
    """A wrdata record with its vector names, as a dict of columns."""
    try:
        _, data = read_record(path, len(names), scale=scale)
    except MeasureError as error:
        raise RecordError(str(error)) from None
    return dict(zip(names, data))


def read_point(bench, folder):
    """The curve of one point, checked for the span that the record and the plots need."""
    name, names, scale = CURVES[bench]
    curve = read_curve(folder / name, names, scale)
    if bench == "tc_fine" and (not np.allclose(np.diff(curve["temp_c"]), 1.0) or curve["temp_c"][0] != -40 or curve["temp_c"][-1] != 125):
        raise RecordError(f"{show(folder / name)} does not run from -40 C to 125 C in 1 C steps")
    if bench == "iref_temp" and (np.any(curve["low_ua"] <= 0) or np.any(curve["high_ua"] <= 0)):
        raise RecordError(f"{show(folder / name)} holds an IREF that is not positive")
    if bench == "psrr_curve" and (curve["frequency_hz"][0] > 1.0 or curve["frequency_hz"][-1] < 100e6):
        raise RecordError(f"{show(folder / name)} does not reach from 1 Hz to 100 MHz")
    if bench == "model":
        curve["samples"] = read_model_samples(folder / "model_samples.csv")
    return curve


def read_model_samples(path):
    if not path.is_file():
        raise RecordError(f"{show(path)} is missing")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != "vref_v":
        raise RecordError(f"{show(path)} does not start with the header vref_v")
    try:
        samples = np.array([float(line) for line in lines[1:]])
    except ValueError:
        raise RecordError(f"{show(path)} holds a line that is not a number") from None
    if samples.size != MODEL_SAMPLES or not np.all(np.isfinite(samples)):
        raise RecordError(f"{show(path)} holds {samples.size} finite samples, not {MODEL_SAMPLES}")
    return samples


def read_sample(folder, name):
    """The seed that signoff gave a sample's deck, and the one value of name that its log prints."""
    found = re.findall(r"(?im)^\s*\.option\s+seed\s*=\s*(\d+)", (folder / "run.sp").read_text(errors="replace")) if (folder / "run.sp").is_file() else []
    if len(found) != 1:
        raise RecordError(f"{show(folder / 'run.sp')} does not give one seed")
    log = folder / "run.log"
    values = set(re.findall(rf"(?m)^[ \t]*{name}[ \t]*=[ \t]*({NUMBER})(?=\s|$)", log.read_text(errors="replace"))) if log.is_file() else set()
    if len(values) != 1:
        raise RecordError(f"{show(log)} prints {len(values)} values of {name}, not one")
    return int(found[0]), float(values.pop())


def decimate(time, value, points=STARTUP_POINTS):
    """Every Nth simulator point, so that about points remain, with the first and last kept."""
    count = len(time)
    stride = max(1, count // points)
    keep = sorted(set(range(0, count, stride)) | {count - 1})
    return np.asarray(time)[keep], np.asarray(value)[keep]


def spread(values, target):
    """Mean and the sample farthest from the design value."""
    values = np.asarray(values, float)
    if values.size < 2:
        raise RecordError(f"{values.size} samples give no spread")
    return float(values.mean()), float(values[np.argmax(np.abs(values - target))])


# Runs

@dataclass
class Outcome:
    sweep: object
    command: str = ""
    code: object = None
    netlist: str = "unknown"
    faults: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    curves: dict = field(default_factory=dict)
    samples: list = field(default_factory=list)

    @property
    def status(self):
        if self.code is None:
            return "missing"
        return "failed" if self.faults else "passed"


def read_run(sweep, signoff_folder, logs):
    """The outcome of one bench's run: signoff's exit and table of values, then every point's curve."""
    outcome = Outcome(sweep, command=" ".join(sweep.command()))
    status, log = logs / f"{sweep.bench}.json", logs / f"{sweep.bench}.log"
    if not status.is_file() or not log.is_file():
        outcome.faults.append(f"the run is missing, because {show(status)} or {show(log)} does not exist")
        return outcome
    try:
        state = json.loads(status.read_text())
        outcome.command, outcome.code = state["command"], int(state["exit"])
    except (ValueError, KeyError, TypeError):
        outcome.faults.append(f"{show(status)} cannot be read")
        return outcome
    if outcome.code:
        outcome.faults.append(f"signoff exited with code {outcome.code}")

    # Take signoff's word on each point, then its values
    text = log.read_text(errors="replace")
    for corner in sweep.corners:
        said = re.findall(rf"(?m)^{re.escape(sweep.bench)} {re.escape(corner)}(?: mismatch)?: (.*)$", text)
        if not said:
            outcome.faults.append(f"{corner}: signoff printed no summary")
        elif not re.match(r"\w+=", said[0]):
            outcome.faults.append(f"{corner}: {said[0]}")
    folder = sweep.folder(signoff_folder)
    try:
        values, netlists = read_values(folder.parent / "values.csv")
        outcome.netlist = netlists.pop() if len(netlists) == 1 else "unknown"
        for corner in sweep.corners:
            found = {name: values[(name, corner)] for name in FIGURES[sweep.bench] if (name, corner) in values}
            missing = [name for name in FIGURES[sweep.bench] if name not in found]
            if missing:
                outcome.faults.append(f"{corner}: signoff's table gives no {', '.join(missing)}")
            else:
                outcome.figures[corner] = found
    except RecordError as error:
        outcome.faults.append(str(error))

    # Read every point's curve or sample
    for corner, point in sweep.points():
        try:
            if sweep.bench in SAMPLED:
                outcome.samples.append((int(point.rsplit("_", 1)[1]), *read_sample(folder / point, SAMPLED[sweep.bench])))
            else:
                outcome.curves[corner] = read_point(sweep.bench, folder / point)
        except RecordError as error:
            outcome.faults.append(f"{point}: {error}")
    if sweep.samples and len(outcome.samples) != sweep.samples:
        outcome.faults.append(f"{len(outcome.samples)} of {sweep.samples} samples gave a figure")
    return outcome


# Writing

UNITS = {"tc_box_ppm": "ppm/C", "settle_us": "us", "enable_vref_fall_us": "us", "enable_wake_us": "us", "vref_noise_uv": "uV", "noise_1khz_nv": "nV/rtHz"}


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
    if len({len(column) for column in columns}) != 1:
        raise RecordError(f"the columns of {path.name} differ in length")
    with open(path, "w", newline="") as stream:
        stream.write(header(source) + "\n")
        writer = csv.writer(stream)
        writer.writerow(names)
        for row in zip(*columns):
            writer.writerow([value if isinstance(value, (int, np.integer)) else f"{value:.7g}" for value in row])
    say(f"wrote {show(path)}")


def same_scale(curves, key, name):
    """The scale shared by the corners' curves, which must match point for point."""
    scales = [curve[key] for curve in curves.values()]
    for scale in scales[1:]:
        if scale.shape != scales[0].shape or not np.allclose(scale, scales[0], rtol=1e-9, atol=1e-12):
            raise RecordError(f"the corners of {name} have different {key} points")
    return scales[0]


def by_corner(scale, column, suffix):
    """A table maker: the shared scale, then one column a corner."""
    def make(outcome):
        curves = outcome.curves
        names = [scale] + [f"{corner}{suffix}" for corner in curves]
        return names, [same_scale(curves, scale, suffix)] + [curve[column] for curve in curves.values()]
    return make


def write_curves(outcomes, folder, failures):
    folder.mkdir(parents=True, exist_ok=True)

    def table(name, bench, make):
        outcome = outcomes[bench]
        try:
            if outcome.curves or outcome.samples:
                write_table(folder / name, f"{outcome.sweep.folder('build/signoff')} ({outcome.command})", *make(outcome))
                return
            failures.append(f"doc/curves/{name} was not written, because the {bench} run left no records")
        except (RecordError, KeyError) as error:
            failures.append(f"doc/curves/{name} was not written: {error}")
        (folder / name).unlink(missing_ok=True)

    def current(outcome):
        names, columns = ["temp_c"], [same_scale(outcome.curves, "temp_c", "iref_temp.csv")]
        for corner, curve in outcome.curves.items():
            names += [f"{corner}_low_ua", f"{corner}_high_ua"]
            columns += [curve["low_ua"], curve["high_ua"]]
        return names, columns

    def waveform(corner):
        def make(outcome):
            time, vref = decimate(outcome.curves[corner]["time_s"], outcome.curves[corner]["vref_v"])
            return ["time_us", "vref_v"], [time * 1e6, vref]
        return make

    def enable(outcome):
        curve = outcome.curves["tt"]
        columns = [decimate(curve["time_s"], curve[name], ENABLE_POINTS)[1] for name in ("en_v", "vref_v", "iref_ua", "idd_ua")]
        time = decimate(curve["time_s"], curve["vref_v"], ENABLE_POINTS)[0]
        return ["time_us", "en_v", "vref_v", "iref_ua", "idd_ua"], [time * 1e6, *columns]

    def sampled(column):
        def make(outcome):
            samples = sorted(outcome.samples)
            return ["sample", "seed", column], [list(column) for column in zip(*samples)]
        return make

    def model_samples(outcome):
        samples = outcome.curves["tt"]["samples"]
        return ["sample", "vref_v"], [list(range(1, samples.size + 1)), samples]

    def noise(outcome):
        curve = outcome.curves["tt"]
        return ["frequency_hz", "density_nv_rthz"], [curve["frequency_hz"], curve["density"] * 1e9]

    table("vref_temp.csv", "tc_fine", by_corner("temp_c", "vref_v", "_v"))
    table("iref_temp.csv", "iref_temp", current)
    table("psrr.csv", "psrr_curve", by_corner("frequency_hz", "psrr_db", "_db"))
    table("startup_ss.csv", "startup", waveform("ss"))
    table("startup_ff.csv", "startup", waveform("ff"))
    table("enable_tt.csv", "enable", enable)
    table("vref_samples.csv", "vref", sampled("vref_v"))
    table("ratio_samples.csv", "ratio", sampled("iref_ratio"))
    table("model_samples.csv", "model", model_samples)
    table("noise.csv", "model", noise)


def mismatch(outcomes):
    """Rows of the mismatch table, as (label, bench, count, mean, sigma, worst) in V or as a ratio."""
    rows = []
    for bench, label, target, name in (("vref", "VREF, transistors", TARGET_V, "vref_sigma_v"),
                                       ("ratio", "Range ratio, transistors", TARGET_RATIO, "ratio_sigma")):
        outcome = outcomes[bench]
        values = [row[2] for row in outcome.samples]
        sigma = outcome.figures.get("tt", {}).get(name)
        if len(values) > 1 and sigma is not None:
            mean, worst = spread(values, target)
            rows.append((label, bench, len(values), mean, sigma * mean if bench == "ratio" else sigma, worst))
        else:
            rows.append((label, bench, len(values), None, None, None))
    model = outcomes["model"]
    if "tt" in model.figures and "tt" in model.curves:
        rows.append(("VREF, model", "model", MODEL_SAMPLES, float(model.curves["tt"]["samples"].mean()),
                     model.figures["tt"]["model_sigma_mv"] / 1e3, None))
    else:
        rows.append(("VREF, model", "model", 0, None, None, None))
    return rows


def figure_rows(outcomes):
    """Every figure of the record, one CSV row each, and a row for each point that gave none."""
    rows = []

    def add(outcome, corner, name, value, samples=0, status=None):
        rows.append({"bench": outcome.sweep.bench, "corner": corner, "figure": name, "value": "" if value is None else f"{value:.7g}",
                     "unit": unit(name), "samples": samples, "netlist": outcome.netlist, "status": status or outcome.status,
                     "command": outcome.command})

    for bench, outcome in outcomes.items():
        if bench in SAMPLED:
            continue
        for corner in outcome.sweep.corners:
            if corner not in outcome.figures:
                add(outcome, corner, "", None, status="missing" if outcome.code is None else "failed")
            for name, value in outcome.figures.get(corner, {}).items():
                add(outcome, corner, name, value, MODEL_SAMPLES if name == "model_sigma_mv" else 0)
    for label, bench, count, mean, sigma, worst in mismatch(outcomes)[:2]:
        outcome = outcomes[bench]
        if mean is None:
            add(outcome, "tt", "", None, count, "missing" if outcome.code is None else "failed")
            continue
        if bench == "ratio":
            found = {"ratio_mean": mean, "ratio_sigma_pct": sigma / mean * 100, "ratio_worst": worst}
        else:
            found = {"vref_mean_v": mean, "vref_sigma_mv": sigma * 1e3, "vref_worst_v": worst}
        for name, value in found.items():
            add(outcome, "tt", name, value, count)
    return rows


def write_csv(path, rows):
    names = ["bench", "corner", "figure", "value", "unit", "samples", "netlist", "status", "command"]
    with open(path, "w", newline="") as stream:
        stream.write(header(f"the run folders of make sweeps, {NAME}.sim.* under build/signoff") + "\n")
        writer = csv.DictWriter(stream, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)
    say(f"wrote {show(path)} with {len(rows)} rows")


# Tables of sweeps.md: run, heading, text, then columns of (heading, figure, digits)
SECTIONS = [
    ("tc_fine", "VREF over temperature",
     "sweeps the temperature from -40 C to 125 C in 1 C steps at each corner's process and supply. The box coefficient "
     "is the spread of VREF over its mean and over 165 C.",
     [("Box TC (ppm/C)", "tc_box_ppm", 1), ("VREF at 27 C (V)", "vref_27c_v", 4), ("Least VREF (V)", "vref_min_v", 4),
      ("Greatest VREF (V)", "vref_max_v", 4)]),
    ("iref_temp", "IREF over temperature",
     "holds two copies of the circuit, one with RANGE low and one with RANGE high, and sweeps both from -40 C to 125 C "
     "in 5 C steps.",
     [("Low range at 27 C (uA)", "iref_low_27c_ua", 3), ("Low range, least (uA)", "iref_low_min_ua", 3),
      ("Low range, greatest (uA)", "iref_low_max_ua", 3), ("High range at 27 C (uA)", "iref_high_27c_ua", 2),
      ("High range, least (uA)", "iref_high_min_ua", 2), ("High range, greatest (uA)", "iref_high_max_ua", 2),
      ("Range ratio, least", "ratio_min", 4), ("Range ratio, greatest", "ratio_max", 4)]),
    ("psrr_curve", "Supply rejection",
     "takes the AC gain from the supply to VREF from 1 Hz to 100 MHz, at the corner's supply and temperature, with "
     "10 pF on VREF.",
     [("PSRR at 10 Hz (dB)", "psrr_10hz_db", 1), ("PSRR at 1 kHz (dB)", "psrr_1khz_db", 1),
      ("PSRR at 1 MHz (dB)", "psrr_1mhz_db", 1), ("Least PSRR (dB)", "psrr_min_db", 1)]),
    ("startup", "Start-up",
     "ramps the supply over 10 us and keeps VREF for 220 us. The settling time is taken by measure.settle from the "
     f"start of the ramp until VREF stays within 1%. The waveforms in doc/curves/ keep about {STARTUP_POINTS} of the "
     "simulator's points.",
     [("Settling time (us)", "settle_us", 1), ("Final VREF (V)", "vref_final_v", 4)]),
    ("enable", "Power-down and wake-up",
     "ramps the supply with EN high and RANGE high, pulls EN low from 150 us to 300 us, and keeps VREF, IREF and the "
     "supply current. The fall time runs from EN's fall until VREF passes 0.1 V, and the wake-up time from EN's rise "
     f"until VREF stays within 1%. The waveform in doc/curves/ keeps about {ENABLE_POINTS} of the simulator's points.",
     [("VREF fall to 0.1 V (us)", "enable_vref_fall_us", 1), ("Wake-up into 1% (us)", "enable_wake_us", 1)]),
]


def write_markdown(path, outcomes, corners, failures):
    def words(bench):
        outcome = outcomes[bench]
        samples = f"{outcome.sweep.samples} samples" if outcome.sweep.samples else "nominal"
        return f"`{outcome.command}`, {samples}, {outcome.netlist} netlists"

    lines = ["# Sweeps", "",
             "Mysbend delivers VREF = 1.200 V and a bias current IREF of 10 uA or 40 uA, and signoff judges both at a few "
             "points of each corner. The sweeps below fill in the curves between those points: VREF over temperature in 1 C "
             "steps at five corners, IREF over temperature in both ranges, the supply rejection over frequency, the start-up "
             "waveforms, and 300 mismatch samples of VREF and of the range ratio beside the model's own 1,000. Every block "
             "is simulated from the extraction of its drawn layout. signoff calls such netlists \"configured\" in a "
             "configuration of kind models, and \"schematic\" where a cell is left on its schematic.", "",
             f"This file is generated by `{SCRIPT}` from the run folders that `make sweeps` leaves, so a change belongs in "
             "the script or the benches, not here. Its figures are the rows of signoff's own table of values of each run, "
             "and its curves the records that the benches write. You can remake the plots from the CSV files in doc/curves/ "
             f"with `make plots`, without simulating. Every run reads `{CONFIG}`, which lies outside signoff/, so CI never "
             "runs it.", "",
             "## Runs", "",
             "| Bench | Command | Corners | Samples | Netlists | Status |", "|---|---|---|---|---|---|"]
    for bench, outcome in outcomes.items():
        samples = f"{outcome.sweep.samples} (seeds 1 to {outcome.sweep.samples})" if outcome.sweep.samples else "nominal"
        lines.append(f"| {bench} | `{outcome.command}` | {', '.join(outcome.sweep.corners)} | {samples} | {outcome.netlist} | {outcome.status} |")
    lines += ["", "The corners are those of signoff/mysbend.limits.toml and signoff/mysbend_skew.limits.toml.", "",
              "| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {corner.get('res', 'typical')} |")

    # One table a curve run
    for bench, title, text, columns in SECTIONS:
        outcome = outcomes[bench]
        lines += ["", f"## {title}", "", f"The {bench} run ({words(bench)}) {text}", "",
                  "| Corner | " + " | ".join(heading for heading, _, _ in columns) + " |", "|---" * (len(columns) + 1) + "|"]
        for corner in outcome.sweep.corners:
            found = outcome.figures.get(corner)
            cells = [f"{found[name]:.{digits}f}" for _, name, digits in columns] if found else [outcome.status] + [""] * (len(columns) - 1)
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")

    # Mismatch
    lines += ["", "## Mismatch", "",
              f"The vref run ({words('vref')}) and the ratio run ({words('ratio')}) draw 300 mismatch samples each at tt "
              f"and 27 C, with signoff's fixed seeds. The model run ({words('model')}) draws 1,000 samples of VREF from the "
              "model's own mismatch, with seed 1, and gives their mean and sigma only. The worst sample is the one farthest "
              "from 1.200 V or from a ratio of 4.", "",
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

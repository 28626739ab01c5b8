# Mysbend model bench

import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from measure import MeasureError, read_figure, read_record
from model import ModelError
from model.bandgap import Core, operating_point
from model.fit import T0_C, Polynomial, fit_emitter, fit_gain, fit_polynomial, fit_resistor
from model.kit import noise_parts, read_layout, read_mismatch
from model.mismatch import Gains, samples
from model.noise import analyse

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
HIGH = 1.25
COPY_VREF = 1.2
# The whole circuit's VREF must lie here for the model to describe it. The window rejects the states
# that are not the bandgap's (the 0.35 V state and VO near VDD of the design notes), and it holds a
# core with one Q2 unit open, whose VREF falls to about 1.15 V at ss, so that the model can follow
# that fault.
WINDOW = (1.05, 1.35)
NOISE_BAND = (10.0, 100e3)
SAMPLES, SEED = 1000, 1
NGSPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                           r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                           r"Unable to open input file|^Too (few|many) parameters for subcircuit|Transient op failed|"
                           r"Too many iterations without convergence", re.M)


def say(text):
    print(f"model: {text}", flush=True)


def tc_sweep():
    """The temperature points of the tc bench, from its dc line."""
    deck = ROOT / "benches" / "tc.sp"
    found = re.findall(r"(?im)^\s*dc\s+temp\s+(\S+)\s+(\S+)\s+(\S+)\s*$", deck.read_text(errors="replace"))
    if len(found) != 1:
        raise ModelError(f"{deck} has {len(found)} temperature sweeps, not one")
    start, stop, step = (float(value) for value in found[0])
    if step <= 0 or stop <= start:
        raise ModelError(f"{deck} sweeps temperature from {start} to {stop} in steps of {step}")
    return f"{start:g} {stop:g} {step:g}", np.arange(start, stop + step / 2, step)


def run(folder, name, values):
    """Fill one deck of benches/model, run it in folder, and return its log."""
    text = Template((DECKS / f"{name}.sp").read_text()).substitute(values)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    say(f"running {name}.sp")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    found = NGSPICE_ERROR.search(log.read_text(errors="replace"))
    if done.returncode or found:
        reason = f"'{found.group(0).strip()}'" if found else f"exit code {done.returncode}"
        raise ModelError(f"ngspice failed on {name}.sp with {reason}; see {log}")
    return log


def record(folder, name, columns, temps):
    """Columns of a temperature record, checked against the sweep."""
    try:
        _, data = read_record(folder / name, columns + 1, scale="temp-sweep")
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if data.shape[1] != temps.size or np.max(np.abs(data[0] - temps)) > 1e-6:
        raise ModelError(f"{name} holds {data.shape[1]} temperatures, not the {temps.size} of the sweep")
    return data[1:]


def quadratic(fitted, temps):
    """A ngspice expression in temper for a value over temperature, fitted as a quadratic."""
    return expression(np.polyfit(temps - T0_C, fitted, 2))


def expression(coefficients):
    """A ngspice expression in temper for polynomial coefficients in T - T0, highest power first."""
    terms = [f"{c:.9g}*(temper-{T0_C:g})^{power}" if power else f"{c:.9g}" for power, c in enumerate(reversed(coefficients))]
    return " + ".join(terms)


def say_resistor(name, part):
    say(f"{name} = {part.r0 / 1e3:.4f} kohm at {T0_C:g} C, tc1 {part.tc1 * 1e6:.1f} ppm/C, tc2 {part.tc2 * 1e6:.3f} ppm/C2, "
        f"residual {part.residual * 1e6:.2f} ppm")


def fit_junctions(parts, columns, temps):
    """Fit VEB and beta of each PNP from its record at two currents."""
    for index, name in ((0, "1"), (6, "2"), (12, "3")):
        veb, base, emitter, veb_high, base_high, emitter_high = columns[index:index + 6]
        if np.any(base <= 0) or np.any(base_high <= 0):
            raise ModelError(f"Q{name} gives a base current that is not positive")
        collector, collector_high = emitter - base, emitter_high - base_high
        parts[f"q{name}"] = fit_emitter(temps, veb, collector, veb_high, collector_high)
        parts[f"gain{name}"] = fit_gain(temps, collector / base, collector, collector_high / base_high, collector_high)
        emitter_fit, gain_fit = parts[f"q{name}"], parts[f"gain{name}"]
        say(f"Q{name}: VEB0 {emitter_fit.veb0:.5f} V at {emitter_fit.current0 * 1e6:.3f} uA, VG0 {emitter_fit.vg0:.4f} V, "
            f"eta {emitter_fit.eta:.3f}, slope {emitter_fit.slope:.4f} VT, residual {emitter_fit.residual * 1e6:.1f} uV")
        say(f"Q{name}: beta0 {gain_fit.beta0:.3f}, exponent {gain_fit.exponent:.3f}, activation {gain_fit.activation:.3f}, "
            f"current exponent {gain_fit.current_exponent:.4f}, residual {gain_fit.residual * 100:.3f}%")


def fit_core(folder, values, temps, load, layout):
    """Run the block benches and fit every part of the core."""
    run(folder, "passives", values)
    names = ("r_a", "r_a_prime", "r_1", "r_b", "r_nl_a", "r_nl_b", "r_7", "r_8")
    parts = {name: fit_resistor(temps, ohms) for name, ohms in zip(names, record(folder, "passives.txt", len(names), temps))}
    for name in names:
        say_resistor(name, parts[name])

    # Take I3 from the converter on a fixed VREF, into Q3
    copy_w, copy_l = layout.copy_size
    log = run(folder, "copy", values | {"reference": f"{COPY_VREF:g}", "copy_w": f"{copy_w:g}", "copy_l": f"{copy_l:g}"})
    current3, node_e3 = record(folder, "copy.txt", 2, temps)
    if np.any(current3 <= 0):
        raise ModelError("the converter's copy gives an I3 that is not positive")
    parts["copy"] = fit_polynomial(temps, current3, 3)
    say(f"I3 = {parts['copy'].at(T0_C) * 1e6:.4f} uA at {T0_C:g} C, {current3[0] * 1e6:.4f} uA at {temps[0]:g} C, "
        f"{current3[-1] * 1e6:.4f} uA at {temps[-1]:g} C with VREF at {COPY_VREF:g} V, "
        f"residual {np.max(np.abs(parts['copy'](temps) / current3 - 1)) * 1e6:.2f} ppm; E3 {node_e3[0]:.4f} V to {node_e3[-1]:.4f} V")
    try:
        copy_gm, copy_id = (read_figure(log, name) for name in ("copy_gm", "copy_id"))
    except MeasureError as error:
        raise ModelError(str(error)) from None

    # Bias Q1 and Q2 at the circuit's branch current, Q3 at I3, and each at HIGH times that
    run(folder, "pnp", values | {"r1_ohm": f"{parts['r_1'].r0:.9g}", "r1_tc1": f"{parts['r_1'].tc1:.9g}",
                                 "r1_tc2": f"{parts['r_1'].tc2:.9g}", "high": f"{HIGH:g}",
                                 "copy": expression(parts["copy"].coefficients)})
    fit_junctions(parts, record(folder, "pnp.txt", 18, temps), temps)

    # Hold the amplifier's inputs where the model puts A, with VO on the model's value
    core = Core(offset=Polynomial((0.0,), 0.0), copy_vref=COPY_VREF, **parts)
    points = [operating_point(core, temp) for temp in temps]
    common = quadratic(np.array([point.node_a for point in points]), temps)
    target = quadratic(np.array([point.vo for point in points]), temps)
    load_w, load_l = layout.load_size
    log = run(folder, "offset", values | {"common": common, "target": target, "load_source": load,
                                          "load_w": f"{load_w:g}", "load_l": f"{load_l:g}"})
    offset, vo_error = record(folder, "offset.txt", 2, temps)
    if np.max(np.abs(vo_error)) > 1e-4:
        raise ModelError(f"the offset bench leaves VO {np.max(np.abs(vo_error)) * 1e3:.3f} mV from its target")
    core.offset = fit_polynomial(temps, offset, 3)
    say(f"offset = {core.offset.at(T0_C) * 1e6:.2f} uV at {T0_C:g} C, {offset[0] * 1e6:.2f} uV at {temps[0]:g} C, "
        f"{offset[-1] * 1e6:.2f} uV at {temps[-1]:g} C, residual {core.offset.residual * 1e6:.3f} uV")

    # Take the input stage's gains from the injected current and the load's small-signal parameters
    try:
        quiet, injected, load_gm, load_gmbs, load_id, load_source_v = (
            read_figure(log, name) for name in ("offset_quiet", "offset_injected", "load_gm", "load_gmbs", "load_id", "load_source_v"))
    except MeasureError as error:
        raise ModelError(str(error)) from None
    gains = Gains(pair_gm=1e-9 / abs(injected - quiet), load_gm=load_gm, load_gmbs=load_gmbs, load_current=abs(load_id),
                  degeneration_v=load_source_v, copy_gm_over_id=abs(copy_gm / copy_id))
    say(f"input pair gm {gains.pair_gm * 1e6:.3f} uS, load gm {gains.load_gm * 1e6:.3f} uS, "
        f"effective {gains.load_effective_gm * 1e6:.3f} uS with {gains.degeneration_v * 1e3:.1f} mV of degeneration, "
        f"I3 copy gm/ID {gains.copy_gm_over_id:.2f} /V at 27 C")
    return core, gains


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise ModelError(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    loads, top_cell = ROOT / "benches" / "loads.spice", ROOT / "cells" / "mysbend.spice"
    for path in (header, netlist, loads, top_cell):
        if not path.is_file():
            raise ModelError(f"{path} is missing")

    # Copy the top cell without the leaf cells that it includes
    top = folder / "mysbend_top.spice"
    top.write_text("\n".join(line for line in top_cell.read_text().splitlines() if not re.match(r"\s*\.(include|inc|lib)\b", line, re.I)) + "\n")
    sweep, temps = tc_sweep()
    values = {"header": header, "netlist": netlist, "top": top, "loads": loads, "sweep": sweep}

    # Read the device counts, and the load's source node for the offset bench
    layout = read_layout(ROOT / "cells" / "mysbend_core.spice", ROOT / "cells" / "mysbend_amplifier.spice",
                         ROOT / "cells" / "mysbend_converter.spice")
    load = "0"
    if layout.degeneration:
        load = f"v(xdut.xamplifier.{layout.load_source})"
        say(f"amplifier load degenerated by {len(layout.degeneration)} segments from its source {layout.load_source}")
    else:
        say("amplifier load without degeneration")

    # Fit the model, then run the whole circuit over the same points
    core, gains = fit_core(folder, values, temps, load, layout)
    run(folder, "whole", values)
    transistors, vo, tap, node_a, node_e3, base = record(folder, "whole.txt", 6, temps)
    if np.min(transistors) < WINDOW[0] or np.max(transistors) > WINDOW[1]:
        raise ModelError(f"the whole circuit's VREF leaves {WINDOW[0]:g} V to {WINDOW[1]:g} V in the sweep, "
                         f"{np.min(transistors):.4f} V to {np.max(transistors):.4f} V")
    points = [operating_point(core, temp) for temp in temps]
    predicted = np.array([point.vref for point in points])
    error = predicted - transistors
    say("temperature, model VREF, transistor VREF, error")
    for temp, model_v, circuit_v, difference in zip(temps, predicted, transistors, error):
        say(f"{temp:7.1f} C  {model_v:.5f} V  {circuit_v:.5f} V  {difference * 1e3:+7.3f} mV")
    worst = int(np.argmax(np.abs(error)))
    say(f"worst error {error[worst] * 1e3:+.3f} mV at {temps[worst]:g} C")
    for label, model_nodes, circuit_nodes in (("VO", predicted, vo), ("tap", [point.tap for point in points], tap),
                                              ("A", [point.node_a for point in points], node_a),
                                              ("E3", [point.node_e3 for point in points], node_e3),
                                              ("base", [point.base_v for point in points], base)):
        difference = np.array(model_nodes) - circuit_nodes
        at = int(np.argmax(np.abs(difference)))
        say(f"node {label}: worst model error {difference[at] * 1e3:+.3f} mV at {temps[at]:g} C")
    with open(folder / "model_vref.csv", "w") as stream:
        stream.write("temp_c,model_vref_v,transistor_vref_v\n")
        stream.writelines(f"{temp:g},{model_v:.7f},{circuit_v:.7f}\n" for temp, model_v, circuit_v in zip(temps, predicted, transistors))

    # Draw the mismatch samples at 27 C
    mismatch = read_mismatch(header)
    spread = samples(core, layout, mismatch, gains, SAMPLES, SEED)
    np.savetxt(folder / "model_samples.csv", spread, fmt="%.7f", header="vref_v", comments="")
    say(f"{SAMPLES} mismatch samples at 27 C, seed {SEED}: mean {spread.mean():.5f} V, sigma {spread.std(ddof=1) * 1e3:.3f} mV")

    # Take the noise at the corner's temperature
    log = run(folder, "noise", values | {"start": f"{NOISE_BAND[0]:g}", "stop": f"{NOISE_BAND[1]:g}"})
    try:
        vref_op = read_figure(log, "vref_op")
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if not WINDOW[0] < vref_op < WINDOW[1]:
        raise ModelError(f"the noise bench's operating point puts VREF at {vref_op:.4f} V, outside {WINDOW[0]:g} V to {WINDOW[1]:g} V")
    parts = noise_parts(netlist)
    say(f"first-stage load and degeneration: {len(parts.load)} devices; fully-on switches: {', '.join(parts.switches)}")
    noise = analyse(folder / "noise_parts.txt", folder / "noise_density.txt", NOISE_BAND, parts.load, parts.switches)
    say(f"noise from .noise, {NOISE_BAND[0]:g} Hz to {NOISE_BAND[1]:g} Hz: {noise.total_v * 1e6:.2f} uV rms, "
        f"{noise.density_1khz * 1e9:.1f} nV/rtHz at 1 kHz; {noise.resistor_parts} core resistor parts make noise")
    for label, part in noise.groups[:5]:
        say(f"  {label}: {part * 1e6:.2f} uV rms")
    if noise.unmodelled:
        say(f"  left out, because the kit gives a fully-on switch no valid noise: {', '.join(noise.unmodelled)}")

    # Print the figures
    print(f"vref_error_mv = {np.max(np.abs(error)) * 1e3:.4g}", flush=True)
    print(f"vref_model_v = {operating_point(core, T0_C).vref:.6g}", flush=True)
    print(f"vref_sigma_model_mv = {spread.std(ddof=1) * 1e3:.4g}", flush=True)
    print(f"vref_noise_uv = {noise.total_v * 1e6:.4g}", flush=True)
    print(f"noise_1khz_nv = {noise.density_1khz * 1e9:.4g}", flush=True)
    print(f"eta_q1 = {core.q1.eta:.4g}", flush=True)
    print(f"eta_q2 = {core.q2.eta:.4g}", flush=True)
    print(f"eta_q3 = {core.q3.eta:.4g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

# Kit mismatch parameters and the core's device counts

import re
from dataclasses import dataclass
from pathlib import Path

from model import ModelError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PNP_UNIT = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
GLOBAL_NAMES = {
    "pmos_vth": "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5",
    "nmos_vth": "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5",
    "poly_body": "sw_mm_sky130_fd_pr__res_high_po",
    "poly_head": "sw_mm_sky130_fd_pr__res_generic_po_head",
    "pnp_bf": "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf",
    "pnp_is": "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is",
}


@dataclass
class Mismatch:
    """Sigma of each device's mismatch draw, as the kit's models scale it (V um, or relative)."""
    pmos_vth: float
    nmos_vth: float
    poly_body: float
    poly_head: float
    head_sheet: float
    body_sheet: float
    pnp_bf: float
    pnp_is: float


def included_files(header):
    """The model files that a signoff header includes, in order."""
    header = Path(header)
    if not header.is_file():
        raise ModelError(f"{header} is missing")
    paths = [Path(match.strip("\"'")) for match in re.findall(r"(?im)^\s*\.include\s+(\S+)", header.read_text(errors="replace"))]
    if not paths:
        raise ModelError(f"{header} includes no model file")
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ModelError(f"{header} includes {', '.join(missing)}, which is missing")
    return paths


def kit_file(paths, name):
    found = [path for path in paths if path.name == name]
    if not found:
        raise ModelError(f"the header includes no {name}")
    return found[0].read_text(errors="replace")


def one(pattern, text, what):
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise ModelError(f"{what} is given {len(found)} times in the kit's models, not once")
    return float(found[0])


def corner_factor(header):
    return one(rf"(?im)^\s*\.param\s+corner_factor\s*=\s*({NUMBER})\s*$", Path(header).read_text(errors="replace"), "corner_factor in the header")


def read_mismatch(header):
    """Read the mismatch sigmas from the model files that the header includes."""
    paths = included_files(header)
    global_text = kit_file(paths, "models_global.spice")
    values = {key: one(rf"(?m)^\+?\s*{name}\s*=\s*({NUMBER})\s*(?:;|$)", global_text, name) for key, name in GLOBAL_NAMES.items()}

    # The unit PNP scales the small device's draws
    bjt = kit_file(paths, "models_bjt.spice")
    unit = re.search(rf"(?ms)^\.subckt\s+{PNP_UNIT}\b.*?^\.ends", bjt)
    if not unit:
        raise ModelError(f"models_bjt.spice defines no {PNP_UNIT}")
    values["pnp_bf"] *= one(rf"mm_bf\s*=\s*\{{\s*({NUMBER})\s*\*\s*{GLOBAL_NAMES['pnp_bf']}", unit[0], f"the BF scale of {PNP_UNIT}")
    values["pnp_is"] *= one(rf"mm_is\s*=\s*\{{\s*({NUMBER})\s*\*\s*{GLOBAL_NAMES['pnp_is']}", unit[0], f"the IS scale of {PNP_UNIT}")

    # The head's sheet resistance sets its share of a segment
    resistors = kit_file(paths, "models_resistors.spice")
    high_po = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__res_high_po\s.*?^\.ends", resistors)
    if not high_po:
        raise ModelError("models_resistors.spice defines no sky130_fd_pr__res_high_po")
    values["head_sheet"] = one(rf"rhead_ps\s*=\s*({NUMBER})", high_po[0], "rhead_ps of res_high_po")
    sheets = [path for path in paths if re.fullmatch(r"parameters_res_\w+\.spice", path.name)]
    if len(sheets) != 1:
        raise ModelError(f"the header includes {len(sheets)} resistor parameter files, not one")
    found = re.findall(rf"sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                       sheets[0].read_text(errors="replace"))
    if len(found) != 1:
        raise ModelError(f"{sheets[0].name} does not give the sheet resistance of res_high_po as one nominal and corner term")
    values["body_sheet"] = float(found[0][0]) + corner_factor(header) * float(found[0][1])
    return Mismatch(**values)


@dataclass
class Layout:
    """Device counts and sizes of the core, the amplifier's load and the converter's I3 copy, from the schematics."""
    q1_units: int
    q2_units: int
    q3_units: int
    pair_fingers: int
    pair_area: float
    load_area: float
    load_size: tuple
    load_source: str
    degeneration: list
    copy_area: float
    copy_size: tuple
    unit_area: float
    unit_resistor: list
    chains: dict


def netlist_lines(path):
    """The lines of a netlist without comments, with continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.split("$", 1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def instances(path):
    """Instance lines of a netlist as word lists."""
    return [line.split() for line in netlist_lines(path) if line[0].lower() == "x"]


def size(words, name):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == name:
            return float(value)
    raise ModelError(f"instance {words[0]} gives no {name}")


def series_chain(resistors, start, end, where):
    """The segments of the series chain of resistors from node start to node end, in order."""
    segments, names, node, previous = [], [], start.lower(), None
    while node != end.lower():
        touching = [words for words in resistors if node in (words[1].lower(), words[2].lower()) and words[0] != previous]
        if len(touching) != 1:
            raise ModelError(f"{where}: node {node} joins {len(touching)} resistors on its way to {end}, not one")
        words = touching[0]
        segments.append((size(words, "w"), size(words, "l")))
        names.append(words[0])
        previous = words[0]
        node = words[2].lower() if words[1].lower() == node else words[1].lower()
        if len(segments) > len(resistors):
            raise ModelError(f"{where}: the chain from {start} does not reach {end}")
    return segments, names


def read_layout(core_schematic, amplifier_schematic, converter_schematic):
    """Count the core's PNP units, pair fingers and resistor segments, and size the amplifier's load and the I3 copy."""
    core = instances(core_schematic)
    pnps = [words for words in core if words[4].lower() == PNP_UNIT.lower()]
    units = {emitter: [words for words in pnps if words[3].upper() == emitter and words[2].lower() == "base"] for emitter in ("A", "E2", "E3")}
    pair_a = [words for words in core if len(words) > 5 and words[5].lower().startswith("sky130_fd_pr__pfet") and words[2].upper() == "A"]
    pair_b = [words for words in core if len(words) > 5 and words[5].lower().startswith("sky130_fd_pr__pfet") and words[2].upper() == "B"]
    if not all(units.values()) or not pair_a or len(pair_a) != len(pair_b):
        raise ModelError(f"{core_schematic} does not hold Q1, Q2, Q3 and an even input pair")

    # Group the resistor segments by chain
    chains = {}
    for words in core:
        if words[4].lower() == "sky130_fd_pr__res_high_po":
            match = re.fullmatch(r"x(r[a-z0-9]+)_\d+", words[0].lower())
            if match and match[1] != "rd":
                chains.setdefault(match[1], []).append((size(words, "w"), size(words, "l")))
    for chain in ("ra", "rap", "r1", "rb", "r7", "r8", "rnla", "rnlb"):
        if chain not in chains:
            raise ModelError(f"{core_schematic} has no segments of {chain}")

    # Follow the load's source through its degeneration, if it has one
    amplifier = instances(amplifier_schematic)
    loads = {name: [words for words in amplifier if words[0].lower() == name] for name in ("xload_dp", "xload_dn")}
    if any(len(found) != 1 for found in loads.values()):
        raise ModelError(f"{amplifier_schematic} does not hold one xload_dp and one xload_dn")
    load = loads["xload_dp"][0]
    resistors = [words for words in amplifier if len(words) > 4 and words[4].lower() == "sky130_fd_pr__res_high_po"]
    degeneration = []
    if load[3].upper() != "VSS":
        degeneration, _ = series_chain(resistors, load[3], "VSS", amplifier_schematic)
        other, _ = series_chain(resistors, loads["xload_dn"][0][3], "VSS", amplifier_schematic)
        if sorted(other) != sorted(degeneration):
            raise ModelError(f"{amplifier_schematic}: the two loads have different degenerations")

    # Size the I3 copy against the converter's input unit, and R_U
    converter = instances(converter_schematic)
    devices = {name: [words for words in converter if words[0].lower() == name] for name in ("xi3_main", "xinput_main")}
    if any(len(found) != 1 for found in devices.values()):
        raise ModelError(f"{converter_schematic} does not hold one xi3_main and one xinput_main")
    unit_resistor = [(size(words, "w"), size(words, "l")) for words in converter
                     if len(words) > 4 and words[4].lower() == "sky130_fd_pr__res_high_po" and words[1].lower() != words[2].lower()]
    if not unit_resistor:
        raise ModelError(f"{converter_schematic} holds no segments of R_U")

    def area(words):
        return size(words, "w") * size(words, "l")

    def dimensions(words):
        return size(words, "w"), size(words, "l")

    copy = devices["xi3_main"][0]
    return Layout(len(units["A"]), len(units["E2"]), len(units["E3"]), len(pair_a), area(pair_a[0]), area(load), dimensions(load), load[3],
                  degeneration, area(copy), dimensions(copy), area(devices["xinput_main"][0]),
                  unit_resistor, chains)


@dataclass
class NoiseParts:
    """Instance names of the amplifier's load with its degeneration, and block.instance names of the fully-on switches."""
    load: list
    switches: list


def subcircuit(path, cell):
    """Instance lines of one subcircuit of a netlist as word lists."""
    found, inside, words_list = False, False, []
    for line in netlist_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell.lower()
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            words_list.append(words)
    if not found:
        raise ModelError(f"{path} defines no subcircuit {cell}")
    return words_list


def device(words):
    """The kit model of an instance and the nets before it, in lower case; no model for a subcircuit of the project."""
    for index, word in enumerate(words[1:], 1):
        if word.lower().startswith("sky130_fd_pr__"):
            return word.lower(), [net.lower() for net in words[1:index]]
    return None, []


def noise_parts(netlist):
    """Find the load and the switches by their nets, so that an extracted block, whose devices are renumbered, is read alike."""
    loads, resistors = [], []
    for words in subcircuit(netlist, "mysbend_amplifier"):
        model, nets = device(words)
        if model and "nfet" in model and nets[1] == "dn" and {nets[0], nets[2]} & {"dp", "dn"}:
            loads.append((words[0].lower(), nets))
        elif model and model.startswith("sky130_fd_pr__res_"):
            resistors.append((words[0].lower(), nets))
    if not all(any(side in (nets[0], nets[2]) for _, nets in loads) for side in ("dp", "dn")):
        raise ModelError(f"{netlist}: mysbend_amplifier has no NMOS load on DP and DN with its gate on DN")

    # Follow the loads' sources through the degeneration, stopping at VSS
    nodes = {end for _, nets in loads for end in (nets[0], nets[2])} - {"dp", "dn", "vss"}
    reached, growing = set(), True
    while growing:
        growing = False
        for name, nets in resistors:
            if name not in reached and nodes & set(nets[:2]):
                reached.add(name)
                nodes |= set(nets[:2]) - {"vss"}
                growing = True

    # The converter's logic and I3 switch, and the start-up's switches on EN and RUN
    switches = []
    for words in subcircuit(netlist, "mysbend_converter"):
        model, nets = device(words)
        if not model or "fet" not in model:
            continue
        ends = {nets[0], nets[2]}
        logic = nets[1] in ("range", "range_low", "ready") and ends & {"vss", "vdd", "range_nand"}
        if logic or (nets[1] == "run" and "e3" in ends):
            switches.append(f"xconverter.{words[0].lower()}")
    if len(switches) < 9:
        raise ModelError(f"{netlist}: mysbend_converter shows {len(switches)} of its eight logic devices, unit 1's pull-up and the I3 switch")
    found = len(switches)
    for words in subcircuit(netlist, "mysbend_startup"):
        model, nets = device(words)
        if model and "nfet" in model and nets[1] in ("en", "run"):
            switches.append(f"xstartup.{words[0].lower()}")
    if len(switches) - found < 3:
        raise ModelError(f"{netlist}: mysbend_startup shows {len(switches) - found} NMOS switches on EN and RUN")
    return NoiseParts(sorted(name for name, _ in loads) + sorted(reached), sorted(switches))

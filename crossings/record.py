# Crossings record

import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "mysbend_crossings.toml"
RUN = ROOT / "build" / "signoff" / "mysbend_crossings"
LIMITS = ROOT / "signoff" / "mysbend.limits.toml"
COMMAND = "make crossings"


def fail(message):
    print(f"crossings: {message}", file=sys.stderr)
    sys.exit(1)


def figure(values):
    """One value, or the least and greatest where a corner ran several points."""
    numbers = sorted(float(value) for value in values)
    least, greatest = f"{numbers[0]:.5g}", f"{numbers[-1]:.5g}"
    return least if least == greatest else f"{least} to {greatest}"


def absent(row, corner):
    """Why a row has no figure at a corner."""
    if "corners" in row and corner not in row["corners"]:
        return "not run here"
    if "samples" in row:
        return "typical only"
    return "no figure"


def main():
    for path in (CONFIG, RUN / "report.json", RUN / "spec" / "values.csv", RUN / "spec" / "table.md"):
        if not path.is_file():
            fail(f"{path.relative_to(ROOT)} is missing, so the crossings did not run")
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    report = json.loads((RUN / "report.json").read_text())
    corners = config["corner"]
    names = [corner["name"] for corner in corners]
    rows = limits["spec"] + config.get("spec", [])

    # Gather each row's figures by corner
    found = {}
    with open(RUN / "spec" / "values.csv", newline="") as stream:
        for record in csv.DictReader(stream):
            if not record["where"].strip():
                fail(f"row {record['row']} has a figure with no corner")
            corner = record["where"].split()[0]
            found.setdefault(record["row"], {}).setdefault(corner, []).append(record["value"])
            found[record["row"]]["unit"] = record["unit"]
            found[record["row"]]["netlist"] = record["netlist"]

    # Write the conditions and the figures
    lines = ["# Crossings", "",
             "This file is written by `crossings/record.py` from the records of one run of "
             f"`{COMMAND}`, which runs `signoff run crossings/mysbend_crossings.toml`. "
             f"That run ended with the verdict {report['verdict']}.", "",
             "| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {corner.get('res', 'typical')} |")
    lines += ["", "Each figure below is the one that the row's bench printed at that crossing. A row with its own temperature "
              "or RANGE level runs at it, and a range is given where a crossing ran several points.", "",
              "| Row | Unit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for row in rows:
        figures = found.get(row["name"], {})
        cells = [figure(figures[name]) if name in figures else absent(row, name) for name in names]
        lines.append(f"| {row['name']} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    notes = [note for note in report["checks"]["spec"]["notes"] if "simulated from" in note]
    lines += ["", f"Cells simulated from the extraction of their layout: {', '.join(drawn) or 'none'}. "
              f"signoff's note on the others: {'; '.join(notes) or 'none'}.", "",
              "## Sign-off table of the run", "",
              "The table below is signoff's own, over the crossings and the locked corners tt, ss and ff together.", ""]
    lines += (RUN / "spec" / "table.md").read_text().strip().splitlines()
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote doc/crossings.md from {len(found)} rows at {len(names)} crossings")


if __name__ == "__main__":
    main()

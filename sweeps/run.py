# Mysbend sweep runs

import argparse
import json
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/mysbend_sweeps.toml"
NAME = "mysbend_sweeps"
LOGS = ROOT / "build" / "sweeps"
CORES = 3


@dataclass(frozen=True)
class Run:
    bench: str
    corners: tuple
    samples: int = 0

    def command(self, cores=CORES):
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", ",".join(self.corners)]
        if self.samples:
            words += ["--samples", str(self.samples)]
        return words + ["-j", str(cores)]

    def folder(self, signoff_folder):
        """Where signoff leaves the bench's point folders."""
        return Path(signoff_folder) / f"{NAME}.sim.{self.bench}" / "spec" / self.bench

    def points(self):
        """The point folder names, a corner or a corner's mismatch samples."""
        if not self.samples:
            return [(corner, corner) for corner in self.corners]
        return [(corner, f"{corner}_sample_{sample}") for corner in self.corners for sample in range(1, self.samples + 1)]


RUNS = (
    Run("tc_fine", ("tt", "ss", "ff", "sf", "fs")),
    Run("iref_temp", ("tt", "ss", "ff")),
    Run("psrr_curve", ("tt", "ss", "ff")),
    Run("startup", ("ss", "ff")),
    Run("enable", ("tt",)),
    Run("vref", ("tt",), 300),
    Run("ratio", ("tt",), 300),
    Run("model", ("tt",)),
)


def run(sweep, cores, logs):
    """Run one bench through signoff, and keep its output, exit code and duration."""
    command = sweep.command(cores)
    status, log = logs / f"{sweep.bench}.json", logs / f"{sweep.bench}.log"
    status.unlink(missing_ok=True)
    print(f"== {' '.join(command)}", flush=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True)
        for line in process.stdout:
            sys.stdout.write(line)
            stream.write(line)
        code = process.wait()
    seconds = time.monotonic() - start
    status.write_text(json.dumps({"command": " ".join(command), "exit": code, "seconds": round(seconds, 1)}) + "\n")
    print(f"== {sweep.bench}: exit {code} after {seconds / 60:.1f} min", flush=True)
    return code


def main():
    parser = argparse.ArgumentParser(description="Run the Mysbend sweeps through signoff sim, one bench at a time.")
    parser.add_argument("benches", nargs="*", help="only these benches")
    parser.add_argument("-j", dest="cores", type=int, default=CORES, help="cores that signoff may use")
    args = parser.parse_args()
    known = [sweep.bench for sweep in RUNS]
    if unknown := [name for name in args.benches if name not in known]:
        parser.error(f"no sweep {', '.join(unknown)}; there are: {', '.join(known)}")

    # Run the benches in turn
    LOGS.mkdir(parents=True, exist_ok=True)
    failed = []
    for sweep in RUNS:
        if args.benches and sweep.bench not in args.benches:
            continue
        if run(sweep, args.cores, LOGS):
            failed.append(sweep.bench)
    if failed:
        print(f"sweeps: {len(failed)} runs failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    print("sweeps: every run ended with exit 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())

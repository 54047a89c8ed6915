"""Crossing walk at the comparator inputs with the lattice under test against its schematic, from two whole
channels simulated side by side in one run."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ariel import measure

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "lattice_match.sp"
SCHEMATIC = ROOT / "build" / "xschem" / "rc_lattice.spice"
CHANNEL = ROOT / "spice" / "ariel_channel.spice"
DETECTOR = ROOT / "spice" / "detector.spice"

FAINT = "6u"
STRONG = "60u"
SUFFIX = "_reference"
# the subcircuits copied for the reference channel, each calling the next
RENAMED = ("rc_lattice", "detector", "ariel_channel")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


def renamed(text, source):
    """text with RENAMED subcircuits given SUFFIX wherever they are defined or called, and .include lines
    dropped; text must define at least one of them."""
    pattern = re.compile(r"\b(" + "|".join(RENAMED) + r")\b", re.IGNORECASE)
    lines = []
    defined = False
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith(".include"):
            continue
        if not stripped.startswith("*"):
            if stripped.startswith(".subckt") and pattern.match(stripped.split()[1]):
                defined = True
            line = pattern.sub(lambda match: match[1] + SUFFIX, line)
        lines.append(line)
    if not defined:
        raise measure.MeasureError(f"{source}: defines none of {', '.join(RENAMED)}")
    return "\n".join(lines) + "\n"


def reference(folder):
    """Writes the reference channel, built on the lattice's schematic netlist, and returns its path."""
    parts = []
    for path in (SCHEMATIC, DETECTOR, CHANNEL):
        if not path.is_file():
            raise measure.MeasureError(f"{path}: missing (make netlist writes the schematic netlists)")
        parts.append(renamed(path.read_text(), path))
    target = Path(folder) / "reference.spice"
    target.write_text("".join(parts))
    return target


def simulate(folder, header, netlist):
    """Runs the bench deck in folder with signoff's simulator settings."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )", ""]))
    deck = TEMPLATE.read_text()
    for key, value in {"HEADER": header, "NETLIST": netlist, "REFERENCE": reference(folder),
                       "AMPLITUDES": f"{FAINT} {STRONG}"}.items():
        deck = deck.replace(f"@{key}@", str(value))
    (folder / "lattice_match.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "lattice_match.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "lattice_match.log").write_text(log)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {result.returncode}, see {folder / 'lattice_match.log'}")
    failure = FAILURE.search(log)
    if failure:
        raise measure.MeasureError(f"ngspice failed, see {folder / 'lattice_match.log'}")


def crossings(path):
    """Falling zero crossings of the test and reference channels' comparator inputs after their first lobe,
    each from the photodiode pulse's 50 % point."""
    waves = measure.read_waveforms(path, ["i(vsense_test)", "test", "reference"])
    time, current = waves["time"], waves["i(vsense_test)"]
    if current.max() <= 0:
        raise measure.MeasureError(f"{path}: no input pulse")
    start = measure.crossings(time, current, 0.5 * current.max(), rising=True)[0]
    return [measure.lattice_crossing({"time": time, "lattice": waves[name]}, start, path) - start
            for name in ("test", "reference")]


def figures(folder):
    folder = Path(folder)
    (faint_test, faint_reference), (strong_test, strong_reference) = (
        crossings(folder / f"shot_{amplitude}") for amplitude in (FAINT, STRONG))
    for amplitude, test, ref in ((FAINT, faint_test, faint_reference), (STRONG, strong_test, strong_reference)):
        print(f"{amplitude}A: crossing {test * 1e9:.4f} ns under test, {ref * 1e9:.4f} ns on the schematic")
    spread_test = strong_test - faint_test
    spread_reference = strong_reference - faint_reference
    return {"walk_test_ps": 0.5 * abs(spread_test) * 1e12,
            "walk_schematic_ps": 0.5 * abs(spread_reference) * 1e12,
            "walk_change_ps": 0.5 * abs(spread_test - spread_reference) * 1e12}


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"{', '.join(missing)} must be set", file=sys.stderr)
        return 2
    folder = os.environ["SIGNOFF_DIR"]

    def compute():
        simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        return figures(folder)
    return measure.report("lattice_match", compute)


if __name__ == "__main__":
    sys.exit(main())

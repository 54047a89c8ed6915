"""Writes the typical post amplifier's output pulses, which the detector mismatch bench replays.

The whole channel runs at the typical corner through signoff, with the same netlists as the sign-off
configuration (the drawn preamplifier extracted), so the post amplifier carries its real load. Its two
outputs are kept for each of the six amplitudes as piecewise-linear sources in one SPICE include.
"""

import hashlib
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from ariel.measure import read_waveforms

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "tests" / "cases" / "detector_pulses.spice"
CONFIG = ROOT / "signoff" / "ariel.toml"
AMPLITUDES = ["6u", "9.5u", "15u", "24u", "38u", "60u"]
CELLS = ["bias", "preamp", "postamp", "rc_lattice", "ac_couple", "tcomp", "acomp", "arm_gate", "wake_timer"]
LEVELS = ["spice/detector.spice", "spice/ariel_channel.spice", "benches/channel_stimulus.inc", "layout/primitives.tcl"]
STEP = 0.25e-9
STOP = 640e-9


def netlist_files(root=ROOT):
    """The cells' netlists, the levels above them and every layout script, since the drawn cells are
    simulated from their extraction."""
    files = [root / "build" / "xschem" / f"{cell}.spice" for cell in CELLS] + [root / level for level in LEVELS]
    return files + [path for path in sorted((root / "layout").glob("*.tcl")) if path not in files]


def netlist_hash(root=ROOT):
    """sha256 over the netlists and layout scripts the pulses come from, without xschem's path comments."""
    digest = hashlib.sha256()
    for path in netlist_files(root):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run make netlist first")
        lines = [line for line in path.read_text().splitlines() if not line.startswith("**")]
        digest.update(path.name.encode() + b"\0" + "\n".join(lines).encode() + b"\0")
    return digest.hexdigest()


def recorded_hash(path=TARGET):
    for line in path.read_text().splitlines():
        if line.startswith("* netlists sha256 "):
            return line.split()[-1]
    raise ValueError(f"{path} names no netlist hash")


def deck():
    runs = "\n".join(f"""alterparam amp1={amp}
reset
tran 0.1n {STOP * 1e9:g}n 0 0.2n
wrdata post_{amp} v(xdut.post_p) v(xdut.post_n)
let difference = v(xdut.post_p) - v(xdut.post_n)
let peak = 1000 * vecmax(difference)
set peak = "$&peak"
destroy all""" for amp in AMPLITUDES)
    return f"""pulses: typical post amplifier output pulses for the detector mismatch bench
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc
.control
set wr_singlescale
set wr_vecnames
save v(xdut.post_p) v(xdut.post_n)
{runs}
echo "post_peak_60u_mv = $peak"
.endc
.end
"""


def configuration(work, bench="pulses", purpose="writes the detector mismatch bench's input pulses"):
    """The sign-off configuration's library and simulator settings, with one typical corner and the deck
    work/BENCH.sp as its only bench."""
    with open(CONFIG, "rb") as config:
        settings = tomllib.load(config)
    lines = ['kind = "models"', 'kit = "sky130"', "", "[models]",
             f'no_liberty = "{purpose}"', "", "[library]",
             f"cells = {settings['library']['cells']!r}".replace("'", '"'),
             f"schematic = \"{settings['library']['schematic']}\""]
    for cell in settings.get("cell", []):
        lines += ["", "[[cell]]"] + [f"{key} = \"{value}\"" for key, value in cell.items()]
    spice = settings["spice"]
    lines += ["", "[spice]", f"options = \"{spice['options']}\"",
              f"include = {spice['include']!r}".replace("'", '"'),
              f"init = {spice['init']!r}".replace("'", '"'),
              "", "[[bench]]", f'name = "{bench}"', f'deck = "{(work / f"{bench}.sp").relative_to(ROOT)}"',
              "", "[[corner]]", 'name = "tt"', 'process = "tt"', "vdd = 1.8", "temp = 27"]
    return "\n".join(lines) + "\n"


def thin(time, value, tolerance=20e-6):
    """Indices of the points to keep so that straight lines between them stay within tolerance."""
    kept = [0]
    for end in range(2, len(time)):
        start = kept[-1]
        line = np.interp(time[start:end + 1], [time[start], time[end]], [value[start], value[end]])
        if np.max(np.abs(line - value[start:end + 1])) > tolerance:
            kept.append(end - 1)
    kept.append(len(time) - 1)
    return np.array(kept)


def source_lines(name, node, time, value, shot):
    """A PWL source that starts only in its own shot, as the bench's parameter shot selects; in the others it
    is delayed past the run, so that its corners add no time points."""
    points = [f"{t:.4e} {v:.6f}" for t, v in zip(time, value)]
    rows = ["+ " + " ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return (f"{name} {node} 0 pwl(\n" + "\n".join(rows)
            + f")\n+ td={{(abs(shot - {shot}) < 0.5) ? 0 : 1}}\n")


def main():
    work = ROOT / "build" / "pulses"
    runs = ROOT / "build" / "signoff" / "pulses"
    work.mkdir(parents=True, exist_ok=True)
    if "--reuse" not in sys.argv:
        (work / "pulses.sp").write_text(deck())
        (work / "pulses.toml").write_text(configuration(work))
        result = subprocess.run(["signoff", "sim", str((work / "pulses.toml").relative_to(ROOT)), "pulses",
                                 "--corner", "tt", "--out", str(runs.relative_to(ROOT))],
                                capture_output=True, text=True, cwd=ROOT)
        (work / "pulses.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            print(f"signoff sim failed, see {work / 'pulses.log'}", file=sys.stderr)
            return 1
    records = sorted(runs.rglob("post_6u"))
    if len(records) != 1:
        print(f"{runs}: expected one run folder with the pulse records, found {len(records)}", file=sys.stderr)
        return 1
    folder = records[0].parent

    grid = np.arange(0.0, STOP, STEP)
    text = ["* typical post amplifier output pulses (6 to 60 uA at the photodiode, 40 ns from 320 ns)\n",
            "* generated by ariel/pulses.py (make pulses) from the tt whole channel, drawn blocks extracted,\n",
            "* do not edit; sampled every 0.25 ns and thinned to within 20 uV; each source runs only in the shot\n",
            "* that the parameter shot selects and is delayed past the run in the others\n",
            f"* netlists sha256 {netlist_hash()}\n"]
    for index, amp in enumerate(AMPLITUDES, start=1):
        waves = read_waveforms(folder / f"post_{amp}", ["v(xdut.post_p)", "v(xdut.post_n)"])
        for side in ("p", "n"):
            value = np.interp(grid, waves["time"], waves[f"v(xdut.post_{side})"])
            keep = thin(grid, value)
            text.append(source_lines(f"vpulse{index}_{side}", f"pulse{index}_{side}", grid[keep], value[keep], index))
    TARGET.write_text("".join(text))
    print(f"wrote {TARGET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

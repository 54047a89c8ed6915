"""Input-referred noise and the shares of the preamplifier and the post amplifier, from the integrated noise
totals of a .noise run.

The bench prints every vector of the integrated noise plot (`print all`), with `noise_scale`, the midband
transimpedance times the square root of 1.57 times the bandwidth. Totals are grouped by instance prefix,
so the split holds on the extracted preamplifier, whose devices are renumbered.
"""

import math
import os
import re
import sys
from pathlib import Path

PREAMP = ("onoise_total.m.xpre.", "onoise_total_r.xpre.")
POSTAMP = ("onoise_total.m.xpost.", "onoise_total_r.xpost.")
RESISTOR = "onoise_total_r.xpre."
# below this the poly resistors are taken to be silent, and the figure would read low
SILENT_PA = 0.5

LINE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


def read_totals(path, required=("onoise_total", "noise_scale")):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such noise table")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            totals[match[1]] = float(match[2])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in {line.strip()!r}")
    for name in required:
        if name not in totals:
            raise NoiseError(f"{path}: no {name}")
    return totals


def device_totals(totals, prefixes):
    """Totals of whole devices under the prefixes, without their parts (.id, .1overf, _thermal)."""
    found = {}
    for name, value in totals.items():
        if not name.startswith(prefixes):
            continue
        if name.split(".", 1)[0].endswith("_r"):
            if name.endswith((".rbody", ".rhead")):
                found[name] = value
        elif name.count(".") == 4:
            found[name] = value
    return found


def split(totals):
    """{figure: pA/rtHz} of the whole chain, the preamplifier, its resistors and the post amplifier."""
    scale = totals["noise_scale"]
    if not scale > 0:
        raise NoiseError(f"noise_scale is {scale}")

    def referred(values):
        return 1e12 * math.sqrt(sum(value ** 2 for value in values)) / scale

    preamp = device_totals(totals, PREAMP)
    if not preamp:
        raise NoiseError("no preamplifier device in the noise table")
    postamp = device_totals(totals, POSTAMP)
    if not postamp:
        raise NoiseError("no post amplifier device in the noise table")
    resistors = [value for name, value in preamp.items() if name.startswith(RESISTOR)]
    return {"input_noise_pa": 1e12 * totals["onoise_total"] / scale,
            "preamp_pa": referred(preamp.values()),
            "preamp_resistors_pa": referred(resistors),
            "postamp_pa": referred(postamp.values())}


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name = argv[1] if len(argv) > 1 else "noise_totals.txt"
    try:
        figures = split(read_totals(folder / name))
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"contribution of the preamplifier: {figures['preamp_pa']:.4g} pA/rtHz")
    print(f"contribution of its resistors (thermal): {figures['preamp_resistors_pa']:.4g} pA/rtHz")
    print(f"contribution of the post amplifier: {figures['postamp_pa']:.4g} pA/rtHz")
    if figures["preamp_resistors_pa"] < SILENT_PA:
        print("the preamplifier's resistors show no thermal noise, so the figure is withheld", file=sys.stderr)
        return 1
    print(f"input_noise_pa = {figures['input_noise_pa']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

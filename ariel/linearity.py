"""Linearity and headroom of the post amplifier from a slow transient through the preamplifier.

The post amplifier's input is AC-coupled, so its large-signal gain is taken from a transient well inside
the passband instead of a DC sweep. The bench drives the photodiode with a slow triangle of current, so that
the post amplifier sees the preamplifier's own output, and records the preamplifier's differential output
(`vin`), the post amplifier's (`vout`) and Vds and Vdsat of the post amplifier's saturated devices. It also
prints the small-signal gain at the triangle's fundamental into `small_signal.txt`.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from ariel.measure import MeasureError, read_values, read_waveforms, report

SWING = 0.8
# the post amplifier's real peak: 60 uA on 5 uA of ambient current at slow
HEADROOM_SWING = 0.9
# below this output the ratio measures the alignment of the two records rather than the amplifier; the
# large-signal gain there tends to the small-signal gain
SMALLEST = 0.01
# the drive starts after this, so the samples before it give the levels at rest
SETTLE = 100e-9
DEVICE = re.compile(r"^@m\.(\S+)\[vds\]$")


def read_small_signal(path):
    """{'gain_mid': ...} from a `print` listing."""
    values = read_values(path, ["gain_mid"])
    if not values["gain_mid"] > 0:
        raise MeasureError(f"{path}: gain_mid is {values['gain_mid']}")
    return values


def device_columns(path):
    """Names of the Vds columns of a record whose header also has the matching Vdsat column."""
    header = []
    for line in Path(path).read_text().splitlines():
        if not line.startswith("#"):
            header = line.split()
            break
    found = [name for name in header if DEVICE.match(name)]
    for name in found:
        if name.replace("[vds]", "[vdsat]") not in header:
            raise MeasureError(f"{path}: {name} has no vdsat column")
    return found


def falling_zero(time, value, start, stop):
    """Interpolated time where value falls through zero between the samples start and stop."""
    segment = value[start:stop + 1]
    below = np.nonzero(segment < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("no falling zero crossing on the ramp")
    index = start + below[0]
    return time[index - 1] + (time[index] - time[index - 1]) * value[index - 1] / (value[index - 1] - value[index])


def linearity(time, vin, vout, gain, swing=SWING):
    """Largest deviation (%) of vout / vin from gain for outputs up to swing, and the output there.

    Both are taken from their values at rest, before the drive starts. Only the falling ramp between the
    input's positive and negative peaks is judged, where the slope is steady; the output overshoots the
    swing at both peaks. The input is taken earlier by the time between the two zero crossings of that
    ramp, so that a small output is compared with its own input."""
    rest = time < time[0] + SETTLE
    if np.count_nonzero(rest) < 2:
        raise MeasureError("no samples at rest before the drive starts")
    vin = vin - np.median(vin[rest])
    vout = vout - np.median(vout[rest])
    if not (vout.max() >= swing and vout.min() <= -swing):
        raise MeasureError(f"the output spans {vout.min():.3f} to {vout.max():.3f} V, not +-{swing} V")
    top, bottom = int(np.argmax(vin)), int(np.argmin(vin))
    if not top < bottom:
        raise MeasureError("the input does not fall from its positive peak to its negative peak")
    delay = falling_zero(time, vout, top, bottom) - falling_zero(time, vin, top, bottom)
    if not 0 <= delay < (time[bottom] - time[top]) / 10:
        raise MeasureError(f"the output crosses zero {delay * 1e9:.3g} ns after the input")
    shifted = np.interp(time - delay, time, vin)
    ramp = (time >= time[top] + delay) & (time <= time[bottom])
    inside = ramp & (np.abs(vout) <= swing) & (np.abs(vout) >= SMALLEST)
    if np.any(inside & (np.abs(shifted) < 1e-6)):
        raise MeasureError("the input is zero where the output is not")
    deviation = 100 * (vout[inside] / (gain * shifted[inside]) - 1)
    worst = np.argmax(np.abs(deviation))
    return float(deviation[worst]), float(vout[inside][worst])


def headroom(time, vout, waves, names, swing=HEADROOM_SWING):
    """(least Vds - Vdsat in V, device, output there) over the samples with outputs up to swing, which
    the record must reach on both sides."""
    if not (vout.max() >= swing and vout.min() <= -swing):
        raise MeasureError(f"the output spans {vout.min():.3f} to {vout.max():.3f} V, not +-{swing} V")
    inside = (np.abs(vout) <= swing) & (time >= time[0] + SETTLE)
    least = None
    for name in names:
        margin = np.abs(waves[name]) - np.abs(waves[name.replace("[vds]", "[vdsat]")])
        index = int(np.argmin(np.where(inside, margin, np.inf)))
        if least is None or margin[index] < least[0]:
            least = (float(margin[index]), DEVICE.match(name)[1], float(vout[index]))
    if least is None:
        raise MeasureError("no device columns in the record")
    return least


def measure(folder, record="linearity", small_signal="small_signal.txt"):
    folder = Path(folder)
    values = read_small_signal(folder / small_signal)
    names = device_columns(folder / record)
    columns = ["vin", "vout"] + names + [name.replace("[vds]", "[vdsat]") for name in names]
    waves = read_waveforms(folder / record, columns)
    time = waves["time"]
    deviation, where = linearity(time, waves["vin"], waves["vout"], values["gain_mid"])
    margin, device, at = headroom(time, waves["vout"] - np.median(waves["vout"][time < time[0] + SETTLE]),
                                  waves, names)
    print(f"largest deviation {deviation:+.3f} % at {where:+.3f} V out")
    print(f"least headroom in {device} at {at:+.3f} V out")
    return {"linearity_error_pct": abs(deviation), "headroom_mv": 1000 * margin}


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    return report("linearity", lambda: measure(folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

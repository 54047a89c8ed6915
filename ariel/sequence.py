"""Reports of the shot controller driving the whole channel, from the record of the sequence bench."""

import os
import sys
from pathlib import Path

import numpy as np

from ariel.measure import MeasureError, crossings, pulse_starts, read_waveforms, report

RECORD = "sequence.txt"
SIGNALS = ["i(vsense)", "v(out)", "v(en)", "v(clear)", "v(fire)", "v(done)", "v(hit)"]
RESULTS = {"hit": True, "miss": False}

# hit is valid with done, a one-cycle strobe of the 50 MHz clock, so it is read half a period after done rises
HIT_SAMPLE = 10e-9


def pulses(time, level, threshold):
    """Rising and falling crossings of a logic signal, paired into pulses; one left high ends the record."""
    rises = crossings(time, level, threshold, rising=True)
    falls = crossings(time, level, threshold, rising=False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        pairs.append((rise, later[0] if later.size else None))
    return pairs


def trigger_after_clear(clear_falls, trigger_rises):
    """Least time from clear falling to the trigger over the triggers, or None where a trigger has no fall
    of clear of its own (after the trigger before it) or there is no trigger."""
    if not trigger_rises:
        return None
    least = None
    previous = -np.inf
    for rise in trigger_rises:
        own = [fall for fall in clear_falls if previous < fall < rise]
        if not own:
            return None
        gap = rise - own[-1]
        least = gap if least is None else min(least, gap)
        previous = rise
    return least


def sequence(folder, vdd, expected):
    """wrong_reports, clear_ns, trigger_after_clear_ns, pulse_after_clear_ns and pulse_after_trigger_ns
    of one run.

    A shot's report is the level of hit half a clock period after its done strobe rises. wrong_reports
    counts the reports that differ from the expected results, the expected shots that got no done, and
    every done beyond the expected ones."""
    path = Path(folder) / RECORD
    waves = read_waveforms(path, SIGNALS)
    time = waves["time"]
    half = vdd / 2

    reports = []
    for rise, _ in pulses(time, waves["v(done)"], half):
        if rise + HIT_SAMPLE > time[-1]:
            raise MeasureError(f"{path}: record ends within a done strobe")
        reports.append((rise, bool(np.interp(rise + HIT_SAMPLE, time, waves["v(hit)"]) > half)))

    wrong = abs(len(reports) - len(expected))
    for number, (want, (when, got)) in enumerate(zip(expected, reports), start=1):
        verdict = "" if got == want else ", wrong"
        print(f"shot {number}: done at {when * 1e6:.4f} us, {'hit' if got else 'miss'}, "
              f"expected {'hit' if want else 'miss'}{verdict}")
        wrong += got != want
    for number in range(len(reports) + 1, len(expected) + 1):
        print(f"shot {number}: no done")
    for number, (when, _) in enumerate(reports[len(expected):], start=len(expected) + 1):
        print(f"done {number} at {when * 1e6:.4f} us beyond the {len(expected)} expected")

    figures = {"wrong_reports": wrong}

    clears = pulses(time, waves["v(clear)"], half)
    widths = [fall - rise for rise, fall in clears if fall is not None]
    if widths and len(widths) == len(clears):
        figures["clear_ns"] = min(widths) * 1e9
    else:
        print(f"clear_ns not computed: {len(clears)} clear pulse(s), {len(widths)} complete")

    clear_falls = [fall for _, fall in clears if fall is not None]
    triggers = [rise for rise, _ in pulses(time, waves["v(fire)"], half)]
    gap = trigger_after_clear(clear_falls, triggers)
    if gap is not None:
        figures["trigger_after_clear_ns"] = gap * 1e9
    else:
        print(f"trigger_after_clear_ns not computed: {len(triggers)} trigger(s), not each after a clear of its own")

    starts, _ = pulse_starts(time, waves["i(vsense)"], path)
    falls = [fall for fall in clear_falls if fall < starts[0]]
    if falls:
        figures["pulse_after_clear_ns"] = (starts[0] - falls[-1]) * 1e9
    else:
        print("pulse_after_clear_ns not computed: no clear ended before the input pulse")
    fired = [rise for rise in triggers if rise < starts[0]]
    if fired:
        figures["pulse_after_trigger_ns"] = (starts[0] - fired[-1]) * 1e9
    else:
        print("pulse_after_trigger_ns not computed: no trigger before the input pulse")
    return figures


def main(argv):
    if len(argv) < 2 or any(word not in RESULTS for word in argv[1:]):
        print("usage: python3 -m ariel.sequence {hit,miss} ...", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    return report("sequence", lambda: sequence(folder, float(vdd), [RESULTS[word] for word in argv[1:]]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Timing figures from the waveforms that the channel benches write with ngspice's wrdata."""

import os
import sys
from pathlib import Path

import numpy as np

# input pulses are 40 ns wide, and the lattice crossing and the arming window end within 250 ns of the
# input's 50 % point, so a record must reach that far to show every edge that the shot can make
RECORD_TAIL = 250e-9
WAKE_TOLERANCE = 100e-12

# the tail_arm record runs with a 1 ns step limit and its 60 uA pulse comes 80 ns later after clear than the
# reference shot's, which moves the edge by well under 1 ns; an edge on the wrong lobe or on the tail lies
# 20 ns or more away, so 2 ns separates the two
TAIL_TOLERANCE = 2e-9

# twins lie at the same time after clear, up to the interpolation of two records, and the ambient bench
# places its shots 10 ns or more apart
TWIN_SPREAD = 1e-9

# the arming comparator has no hysteresis, so its trip on the way up and on the way down of the bench's
# triangle differ by its delay on the ramp alone (0.26 mV in 16.7 mV at slow)
TRIP_SPREAD = 0.1


class MeasureError(Exception):
    pass


def read_waveforms(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    Lines starting with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0][1].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise MeasureError(f"{path}: header lacks {', '.join(missing)}")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def crossings(time, value, level, rising):
    """Interpolated times where value passes level in one direction."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_starts(time, current, source):
    """50 % points of the input pulses, each at half its own peak; every pulse must be positive and
    complete, and the record must run on long enough after the last one."""
    if abs(current.min()) > current.max():
        raise MeasureError(f"{source}: input pulse is negative (photodiode polarity swapped)")
    if current.max() <= 0:
        raise MeasureError(f"{source}: no input pulse")
    active = current > 0.002 * current.max()
    begins = np.nonzero(~active[:-1] & active[1:])[0]
    ends = np.nonzero(active[:-1] & ~active[1:])[0] + 1
    if active[0] or begins.size != ends.size or np.any(ends < begins):
        raise MeasureError(f"{source}: input pulse does not lie wholly within the record")

    starts, peaks = [], []
    previous_end = 0
    for begin, end in zip(begins, ends):
        top = begin + int(np.argmax(current[begin:end + 1]))
        peak = current[top]
        # a faint pulse crosses half its own peak below the detection level, so search from the last pulse
        segment = slice(previous_end, top + 1)
        starts.append(crossings(time[segment], current[segment], 0.5 * peak, rising=True)[-1])
        peaks.append(peak)
        previous_end = end
    if time[-1] < starts[-1] + RECORD_TAIL:
        raise MeasureError(f"{source}: record ends {(time[-1] - starts[-1]) * 1e9:.1f} ns after the pulse, "
                           f"truncated")
    return starts, peaks


def pulse_start(time, current, source):
    """50 % point and peak of the one input pulse of a record."""
    starts, peaks = pulse_starts(time, current, source)
    if len(starts) != 1:
        raise MeasureError(f"{source}: {len(starts)} input pulses, expected one")
    return starts[0], peaks[0]


def output_edges(time, out, vdd, start, source):
    """Rising edges of a logic output at vdd/2 after start, where the output must be low."""
    if np.interp(start, time, out) > vdd / 2:
        raise MeasureError(f"{source}: output is high when the input pulse starts")
    edges = crossings(time, out, vdd / 2, rising=True)
    return edges[edges > start]


def walk(delays):
    """Half the spread of a set of delays."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2:
        raise MeasureError("walk needs at least two delays")
    return 0.5 * (delays.max() - delays.min())


def shot(path, vdd, extra=()):
    """Input start, peak and output edges of one shot record."""
    waves = read_waveforms(path, ["i(vsense)", "v(out)", *extra])
    start, peak = pulse_start(waves["time"], waves["i(vsense)"], path)
    edges = output_edges(waves["time"], waves["v(out)"], vdd, start, path)
    return start, peak, edges, waves


def lattice_crossing(waves, start, source):
    """Falling zero crossing of the lattice output after its first lobe."""
    time, lattice = waves["time"], waves["lattice"]
    after = time >= start
    peak_time = time[after][np.argmax(lattice[after])]
    falls = crossings(time, lattice, 0.0, rising=False)
    falls = falls[falls > peak_time]
    if falls.size == 0:
        raise MeasureError(f"{source}: lattice output never crosses zero after its first lobe")
    return falls[0]


def first_lobe(waves, start, source):
    """Peak of the comparator inputs' first lobe after start, which must be positive and fall through zero."""
    after = waves["time"] >= start
    value = waves["cmp"][after]
    if not np.any(value):
        raise MeasureError(f"{source}: no signal at the comparator inputs")
    large = np.nonzero(np.abs(value) > 0.25 * np.abs(value).max())[0][0]
    if value[large] < 0:
        raise MeasureError(f"{source}: the comparator inputs' first lobe is negative (inputs swapped)")
    below = np.nonzero(value[large:] < 0)[0]
    if below.size == 0:
        raise MeasureError(f"{source}: the comparator inputs never cross zero after their first lobe")
    return float(value[:large + below[0]].max())


def read_values(path, names):
    """Values printed by ngspice as 'name = number', each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("=")
        if len(fields) != 2 or fields[0].strip() not in names:
            continue
        name = fields[0].strip()
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} a second time")
        try:
            values[name] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not np.isfinite(values[name]):
            raise MeasureError(f"{path}:{number}: {name} is {fields[1].strip()}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def arming_trip(path):
    """Differential input (mV) at which the arming comparator switches, from the bench's slow triangle.

    arm must rise once on the way up and fall once on the way down; the trip is the mean of the
    comparator inputs at the two edges, which cancels the comparator's delay on the ramp."""
    waves = read_waveforms(path, ["v(vdd)", "v(xdut.xdetector.arm)", "cmp"])
    time, arm, cmp = waves["time"], waves["v(xdut.xdetector.arm)"], waves["cmp"]
    half = np.median(waves["v(vdd)"]) / 2
    if arm[0] >= half or arm[-1] >= half:
        raise MeasureError(f"{path}: arm is high at an end of the triangle")
    top = time[np.argmax(cmp)]
    rising = crossings(time, arm, half, rising=True)
    falling = crossings(time, arm, half, rising=False)
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"{path}: arm rises {len(rising)} and falls {len(falling)} times, not once each")
    if not rising[0] < top < falling[0]:
        raise MeasureError(f"{path}: arm does not rise on the way up and fall on the way down")
    up, down = np.interp([rising[0], falling[0]], time, cmp) * 1e3
    if not (up > 0 and down > 0):
        raise MeasureError(f"{path}: arm switches at {up:.3g} and {down:.3g} mV")
    if abs(up - down) > TRIP_SPREAD * (up + down) / 2:
        raise MeasureError(f"{path}: arm switches at {up:.3g} mV up and {down:.3g} mV down")
    print(f"arming trip {up:.3f} mV rising, {down:.3f} mV falling")
    return (up + down) / 2


def converged(path):
    """Fails where ngspice's log shows an operating point reached only through its transient fallback."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such simulator log")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if "Transient op started" in line:
            raise MeasureError(f"{path}:{number}: an operating point converged only through the transient fallback")


def channel(folder, vdd):
    """correct_shots, walk_ps and linear_walk_ps of the timed and quiet shots in folder, and the faintest
    timed shot's first lobe at the comparator inputs against the arming comparator's trip point."""
    folder = Path(folder)
    timed = sorted(folder.glob("timed_*"))
    quiet = sorted(folder.glob("quiet_*"))
    if not timed or not quiet:
        raise MeasureError(f"{folder}: no timed or no quiet shot records")

    correct = 0
    delays, linear, lobes = [], [], []
    for path in timed:
        start, peak, edges, waves = shot(path, vdd, ["lattice", "cmp"])
        linear.append(lattice_crossing(waves, start, path) - start)
        lobes.append((peak, first_lobe(waves, start, path)))
        if len(edges) == 1:
            correct += 1
            delays.append(edges[0] - start)
        print(f"shot {peak * 1e6:6.2f} uA: {len(edges)} edge(s)"
              + (f", delay {(edges[0] - start) * 1e9:.4f} ns" if len(edges) else ""))
    for path in quiet:
        start, peak, edges, _ = shot(path, vdd)
        correct += len(edges) == 0
        print(f"shot {peak * 1e6:6.2f} uA below threshold: {len(edges)} edge(s)")

    figures = {"correct_shots": correct, "linear_walk_ps": walk(linear) * 1e12}
    if len(delays) == len(timed):
        figures["walk_ps"] = walk(delays) * 1e12
    else:
        print("walk_ps not computed: a timed shot gave no single edge")

    converged(folder / "run.log")
    faintest, lobe = min(lobes)
    trip = arming_trip(folder / "arming_ramp")
    print(f"first lobe of the {faintest * 1e6:.2f} uA shot at the comparator inputs: {lobe * 1e3:.2f} mV")
    figures.update({"lobe_mv": lobe * 1e3, "arming_trip_mv": trip, "lobe_margin": lobe * 1e3 / trip})
    return figures


def wake_up(settled_delay, shots):
    """Earliest pulse delay after enable from which every later shot is timed within tolerance.

    shots holds (delay after enable, timing delay or None) pairs in any order.
    """
    shots = sorted(shots)
    if not shots:
        raise MeasureError("no wake shots")
    good = [delay is not None and abs(delay - settled_delay) <= WAKE_TOLERANCE for _, delay in shots]
    if not good[-1]:
        raise MeasureError("the last wake shot is not timed within tolerance, wake-up lies beyond the grid")
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    return shots[first][0]


def wake(folder, vdd):
    """wake_up_us from wake_* records and a settled.txt reference."""
    folder = Path(folder)
    start, _, edges, _ = shot(folder / "settled.txt", vdd)
    if len(edges) != 1:
        raise MeasureError(f"{folder / 'settled.txt'}: {len(edges)} edges in the settled reference")
    settled = edges[0] - start

    records = sorted(folder.glob("wake_*"))
    if not records:
        raise MeasureError(f"{folder}: no wake records")
    shots = []
    for path in records:
        waves = read_waveforms(path, ["i(vsense)", "v(out)", "v(en)"])
        time, out = waves["time"], waves["v(out)"]
        rises = crossings(time, waves["v(en)"], vdd / 2, rising=True)
        if len(rises) != 1:
            raise MeasureError(f"{path}: {len(rises)} enable edges, expected one")
        start, _ = pulse_start(time, waves["i(vsense)"], path)

        # an output already high at the pulse was set before the channel was awake, so the shot is not timed
        delay = None
        if np.interp(start, time, out) > vdd / 2:
            print(f"{path.name}: output rose before the pulse")
        else:
            edges = output_edges(time, out, vdd, start, path)
            if len(edges) == 1:
                delay = edges[0] - start
        print(f"{path.name}: pulse {(start - rises[0]) * 1e6:.3f} us after enable, "
              + ("not timed" if delay is None else f"delay {delay * 1e9:.4f} ns"))
        shots.append((start - rises[0], delay))
    return {"wake_up_us": wake_up(settled, shots) * 1e6}


def tail_arm_errors(starts, edges, expected_delay):
    """Wrong edges of the tail_arm case, whose one edge must come within TAIL_TOLERANCE of the 60 uA
    pulse's expected delay; an edge after the faint pulse starts is wrong, and a missing edge counts as one."""
    if len(starts) != 2:
        raise MeasureError(f"tail_arm: {len(starts)} input pulses, expected two")
    edges = np.asarray(edges, dtype=float)
    timed = int(np.count_nonzero(np.abs(edges - (starts[0] + expected_delay)) <= TAIL_TOLERANCE))
    late = int(np.count_nonzero(edges > starts[1]))
    after = ", ".join(f"{(edge - starts[0]) * 1e9:.4f}" for edge in edges) or "none"
    print(f"tail_arm: edges at {after} ns after the 60 uA pulse, {timed} within {TAIL_TOLERANCE * 1e9:g} ns of "
          f"its delay of {expected_delay * 1e9:.4f} ns, {late} after the faint pulse")
    return len(edges) - timed + abs(timed - 1)


def hazards(folder, vdd):
    """false_edges over the hazard records, overload_edges, overload_shift_ps and memory_shift_ps."""
    folder = Path(folder)
    strong_start, _, strong, _ = shot(folder / "strong.txt", vdd)

    expected = {"clear_late": 0, "early_pulse": 0, "en_fall": 0}
    false_edges = 0
    for name, count in expected.items():
        _, edges = pulses(folder / f"{name}.txt", vdd)
        false_edges += abs(len(edges) - count)
        print(f"{name}: {len(edges)} edge(s), expected {count}")

    starts, edges = pulses(folder / "tail_arm.txt", vdd)
    if len(strong) == 1:
        false_edges += tail_arm_errors(starts, edges, strong[0] - strong_start)
    else:
        # without the reference delay the case cannot be judged, so it counts as wrong
        false_edges += max(len(edges), 1)
        print(f"tail_arm: not judged, {len(strong)} edge(s) in the 60 uA reference shot")

    overload_start, _, overload, _ = shot(folder / "overload.txt", vdd)
    figures = {"false_edges": false_edges, "overload_edges": len(overload)}
    if len(strong) == 1 and len(overload) == 1:
        figures["overload_shift_ps"] = abs((overload[0] - overload_start) - (strong[0] - strong_start)) * 1e12
    else:
        print(f"overload_shift_ps not computed: {len(strong)} edge(s) at 60 uA, {len(overload)} at 75 uA")

    fresh_start, _, fresh_edges, _ = shot(folder / "fresh.txt", vdd)
    starts, edges = pulses(folder / "after_clear.txt", vdd)
    late = edges[edges > starts[-1]]
    if len(fresh_edges) != 1 or len(late) != 1:
        raise MeasureError(f"{folder}: the faint shot after clear or its fresh twin gave no single edge")
    shift = (late[0] - starts[-1]) - (fresh_edges[0] - fresh_start)
    figures["memory_shift_ps"] = abs(shift) * 1e12
    return figures


def after_clear(waves, vdd, start, source):
    """Time from clear falling through vdd/2 to the pulse's 50 % point; clear must fall once before it."""
    falls = crossings(waves["time"], waves["v(clear)"], vdd / 2, rising=False)
    falls = falls[falls < start]
    if len(falls) != 1:
        raise MeasureError(f"{source}: clear falls {len(falls)} times before the pulse, expected once")
    return start - falls[0]


def window_groups(times):
    """Indices of times grouped where they lie within TWIN_SPREAD of the group's earliest, earliest group first."""
    order = sorted(range(len(times)), key=lambda index: times[index])
    groups = []
    for index in order:
        if groups and times[index] - times[groups[-1][0]] <= TWIN_SPREAD:
            groups[-1].append(index)
        elif groups and times[index] - times[groups[-1][-1]] <= TWIN_SPREAD:
            raise MeasureError(f"pulses {times[groups[-1][0]] * 1e9:.3f} to {times[index] * 1e9:.3f} ns after "
                               f"clear fall into no single group")
        else:
            groups.append([index])
    return groups


def ambient_figures(shots):
    """Largest shift and walk of shots given as (name, amplitude, dc current, time after clear, delay).

    Every shot with dc current is compared with its one twin without it, of the same amplitude at the same
    time after clear, and every shot without dc current must have a twin with it. The walk is half the
    spread of the delays at each time that holds more than one amplitude, the largest over those times."""
    if not shots:
        raise MeasureError("no ambient shots")
    groups = window_groups([after for _, _, _, after, _ in shots])
    shifts, walks = [], []
    for group in groups:
        members = [shots[index] for index in group]
        mean_after = np.mean([after for _, _, _, after, _ in members])
        seen = {}
        for name, amp, dc, _, delay in members:
            key = (round(amp * 1e7), round(dc * 1e8))
            if key in seen:
                raise MeasureError(f"{name}: a second shot of {amp * 1e6:.2f} uA on {dc * 1e6:.2f} uA dc "
                                   f"{mean_after * 1e9:.1f} ns after clear, beside {seen[key][0]}")
            seen[key] = (name, delay)

        for (amp, dc), (name, delay) in sorted(seen.items()):
            if dc == 0:
                if not any(other_amp == amp and other_dc != 0 for other_amp, other_dc in seen):
                    raise MeasureError(f"{name}: no twin with dc current at {amp / 10:g} uA "
                                       f"{mean_after * 1e9:.1f} ns after clear")
                continue
            if (amp, 0) not in seen:
                raise MeasureError(f"{name}: no twin without dc current at {amp / 10:g} uA "
                                   f"{mean_after * 1e9:.1f} ns after clear")
            shift = delay - seen[(amp, 0)][1]
            shifts.append(abs(shift))
            print(f"{mean_after * 1e9:6.1f} ns after clear, {amp / 10:5.1f} uA on {dc / 100:4.2f} uA dc: "
                  f"shift {shift * 1e12:+.1f} ps")

        amps = {amp for amp, _ in seen}
        if len(amps) > 1:
            walks.append(walk([delay for _, delay in seen.values()]))
            print(f"{mean_after * 1e9:6.1f} ns after clear: walk {walks[-1] * 1e12:.1f} ps over "
                  f"{', '.join(f'{amp / 10:g}' for amp in sorted(amps))} uA")

    if not shifts:
        raise MeasureError("no shot with dc current")
    if not walks:
        raise MeasureError("no time after clear holds more than one amplitude, so there is no walk")
    return {"shift_ps": max(shifts) * 1e12, "walk_ps": max(walks) * 1e12}


def ambient(folder, vdd):
    """shift_ps, walk_ps and wake_shift_ps of shots with a dc photodiode current.

    Each ambient_* record holds one shot with the dc current and clear in their own columns. The wake shift
    compares a shot soon after enable with a settled one, both with dc current.
    """
    folder = Path(folder)
    records = sorted(folder.glob("ambient_*"))
    if not records:
        raise MeasureError(f"{folder}: no ambient shot records")
    shots = []
    for path in records:
        start, peak, edges, waves = shot(path, vdd, ["i(vambient)", "v(clear)"])
        dc = float(np.median(waves["i(vambient)"]))
        after = after_clear(waves, vdd, start, path)
        if len(edges) != 1:
            raise MeasureError(f"{path}: {len(edges)} edges, expected one")
        shots.append((path.name, peak, dc, after, edges[0] - start))
        print(f"{path.name}: {peak * 1e6:6.2f} uA on {dc * 1e6:4.2f} uA dc {after * 1e9:6.1f} ns after clear, "
              f"delay {(edges[0] - start) * 1e9:.4f} ns")
    figures = ambient_figures(shots)

    settled_start, _, settled, _ = shot(folder / "settled.txt", vdd)
    awake = folder / "awake.txt"
    waves = read_waveforms(awake, ["i(vsense)", "v(out)", "v(en)"])
    start, _ = pulse_start(waves["time"], waves["i(vsense)"], awake)
    edges = output_edges(waves["time"], waves["v(out)"], vdd, start, awake)
    if len(settled) != 1 or len(edges) != 1:
        raise MeasureError(f"{folder}: the wake shot or its settled twin gave no single edge")
    figures["wake_shift_ps"] = abs((edges[0] - start) - (settled[0] - settled_start)) * 1e12
    return figures


def pulses(path, vdd):
    """Input pulse starts and the output edges after the first pulse, for records of several pulses."""
    waves = read_waveforms(path, ["i(vsense)", "v(out)"])
    starts, _ = pulse_starts(waves["time"], waves["i(vsense)"], path)
    edges = output_edges(waves["time"], waves["v(out)"], vdd, starts[0], path)
    return starts, edges


def detector(folder, vdd):
    """walk_ps of the detector fed the post amplifier's pulses; every shot must give one edge."""
    folder = Path(folder)
    records = sorted(folder.glob("timed_*"))
    if not records:
        raise MeasureError(f"{folder}: no detector shot records")
    delays = []
    for path in records:
        start, peak, edges, _ = shot(path, vdd)
        if len(edges) != 1:
            raise MeasureError(f"{path}: {len(edges)} edges, expected one")
        delays.append(edges[0] - start)
    return {"walk_ps": walk(delays) * 1e12}


BENCHES = {"channel": channel, "wake": wake, "hazards": hazards, "detector": detector, "ambient": ambient}


def report(tag, compute):
    """Prints the figures of compute() as name = value lines; the exit status of a bench's post script."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m ariel.measure {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    return report("measure", lambda: BENCHES[argv[1]](folder, float(vdd)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

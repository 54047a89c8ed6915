"""The datasheet's plots, drawn from the records of one `signoff sim` run at tt."""

import json
import sys
from pathlib import Path

import numpy as np

from . import measure

FIGURE_SIZE = (5.0, 3.2)


class PlotError(Exception):
    pass


def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing record")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}")
    if data.shape[1] < columns or data.shape[0] < 2:
        raise PlotError(f"{path}: expected {columns} columns and more than one line")
    return data


def bench_folder(runs, bench):
    folder = Path(runs) / bench / "tt"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run of {bench} at tt")
    return folder


def transimpedance(runs):
    data = read_columns(bench_folder(runs, "preamp_ac") / "transimpedance.txt", 2)
    return data[:, 0], data[:, 1]


def noise_density(runs):
    data = read_columns(bench_folder(runs, "noise") / "noise_density.txt", 2)
    return data[:, 0], data[:, 1]


def wake_shifts(runs, vdd=1.8):
    """Timing shift of each wake shot against the settled shot, by time after enable."""
    folder = bench_folder(runs, "wake")
    start, _, edges, _ = measure.shot(folder / "settled.txt", vdd)
    if len(edges) != 1:
        raise PlotError(f"{folder}: the settled shot has {len(edges)} edges")
    settled = edges[0] - start
    points = []
    for path in sorted(folder.glob("wake_*")):
        waves = measure.read_waveforms(path, ["i(vsense)", "v(out)", "v(en)"])
        rise = measure.crossings(waves["time"], waves["v(en)"], vdd / 2, rising=True)
        pulse, _ = measure.pulse_start(waves["time"], waves["i(vsense)"], path)
        edges = measure.output_edges(waves["time"], waves["v(out)"], vdd, pulse, path)
        shift = edges[0] - pulse - settled if len(edges) == 1 else np.nan
        points.append((pulse - rise[0], shift))
    if not points:
        raise PlotError(f"{folder}: no wake records")
    points.sort()
    return np.array([point[0] for point in points]), np.array([point[1] for point in points])


def read_sweep(path):
    """Amplitude (A) and delay (s) columns of the model's walk record."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no walk record; run make walk-sweep")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) < 3:
        raise PlotError(f"{path}: too few lines")
    header = lines[0].split(",")
    if "amplitude_ua" not in header or "delay_ns" not in header:
        raise PlotError(f"{path}: no amplitude_ua or delay_ns column")
    try:
        rows = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: {error}")
    if rows.shape[1] != len(header):
        raise PlotError(f"{path}: ragged lines")
    return rows[:, header.index("amplitude_ua")] * 1e-6, rows[:, header.index("delay_ns")] * 1e-9


def transistor_delays(runs):
    """The six whole-channel shots of the model bench, {amplitude: delay} in A and s."""
    path = bench_folder(runs, "model") / "model.json"
    if not path.is_file():
        raise PlotError(f"{path}: the model bench wrote no parameters")
    try:
        delays = json.loads(path.read_text())["transistor_delays"]
    except (json.JSONDecodeError, KeyError) as error:
        raise PlotError(f"{path}: no transistor delays ({error})")
    return {float(amplitude): float(delay) for amplitude, delay in delays.items()}


def walk_points(sweep, shots):
    """Model sweep and transistor shots, each about the mean of its own delays at the shots' amplitudes."""
    amplitudes, delays = sweep
    shot_amplitudes = np.array(sorted(shots))
    if shot_amplitudes.min() < 0.999 * amplitudes.min() or shot_amplitudes.max() > 1.001 * amplitudes.max():
        raise PlotError("the transistor shots lie outside the model's sweep")
    model_at_shots = np.interp(np.log(shot_amplitudes), np.log(amplitudes), delays)
    measured = np.array([shots[amplitude] for amplitude in shot_amplitudes])
    return (amplitudes, delays - model_at_shots.mean(), shot_amplitudes, measured - measured.mean())


class Plot:
    """One small figure, written to its file when the block ends."""

    def __init__(self, path, title, xlabel, ylabel):
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
        self.pyplot, self.path = pyplot, path
        self.figure, self.axes = pyplot.subplots(figsize=FIGURE_SIZE)
        self.axes.set_title(title, fontsize=9)
        self.axes.set_xlabel(xlabel)
        self.axes.set_ylabel(ylabel)

    def __enter__(self):
        return self.axes

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.axes.grid(True, which="both", linewidth=0.3)
            self.figure.tight_layout()
            self.figure.savefig(self.path, dpi=100)
        self.pyplot.close(self.figure)
        return False


def draw(output, runs, sweep_record):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)

    amplitudes, model, shot_amplitudes, measured = walk_points(read_sweep(sweep_record), transistor_delays(runs))
    with Plot(output / "walk.png", "walk, tt", "photodiode current (uA)", "delay about its mean (ps)") as axes:
        axes.semilogx(amplitudes * 1e6, model * 1e12, color="black", label="model")
        axes.semilogx(shot_amplitudes * 1e6, measured * 1e12, "o", color="black", label="transistors")
        axes.set_xticks([6, 10, 20, 40, 60], ["6", "10", "20", "40", "60"])
        axes.set_xticks([], minor=True)
        axes.legend(fontsize=7)

    frequency, impedance = transimpedance(runs)
    with Plot(output / "transimpedance.png", "preamplifier, extracted core, tt", "frequency (Hz)",
              "transimpedance (dB ohm)") as axes:
        axes.semilogx(frequency, 20 * np.log10(impedance), color="black")

    frequency, density = noise_density(runs)
    with Plot(output / "input_noise.png", "input-referred at the post amplifier outputs, tt", "frequency (Hz)",
              "input noise (pA/rtHz)") as axes:
        axes.loglog(frequency, density * 1e12, color="black")

    after, shift = wake_shifts(runs)
    timed = ~np.isnan(shift)
    with Plot(output / "wake_up.png", "20 uA shot against settled, tt", "pulse after en rises (us)",
              "timing shift (ps)") as axes:
        axes.axhspan(-100, 100, color="0.9", label="100 ps tolerance")
        axes.plot(after[timed] * 1e6, shift[timed] * 1e12, "o-", color="black", label="timed")
        axes.plot(after[~timed] * 1e6, np.zeros((~timed).sum()), "x", color="black", label="no edge, eq held")
        axes.legend(fontsize=7)


def main(argv):
    if len(argv) != 3:
        raise PlotError("usage: python3 -m ariel.plots RUNS WALK_RECORD OUTPUT")
    draw(argv[2], argv[0], argv[1])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)

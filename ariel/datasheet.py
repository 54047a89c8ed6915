"""Electrical table of the datasheet, from the values that signoff leaves in spec/values.csv."""

import argparse
import csv
import statistics
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")

# what each bench of the channel configuration judges: a drawn block alone from its extraction, a mix of
# extracted blocks (preamplifier core, detector leaves) and schematic ones (post amplifier, bias, logic),
# or a schematic driven by extracted blocks; the blocks' own configurations are all extracted
BENCH_VIEWS = {"preamp_ac": "extracted", "preamp_loop": "extracted", "tcomp_ramp": "extracted",
               "comp_offset": "extracted", "noise": "mixed", "channel": "mixed", "hazards": "mixed",
               "wake": "mixed", "ambient": "mixed", "power": "mixed", "sequence": "mixed",
               "detector_mc": "mixed", "postamp_dc": "schematic", "bias_start": "schematic", "model": "model",
               "logic": "RTL", "flow": "routed"}

LABELS = {
    "preamp_bandwidth": "preamplifier bandwidth",
    "preamp_bandwidth_extracted": "preamplifier bandwidth, preamplifier configuration",
    "preamp_transimpedance": "transimpedance",
    "preamp_phase_margin": "differential phase margin",
    "preamp_cm_phase_margin": "common-mode phase margin",
    "input_noise": "input-referred noise",
    "postamp_gain": "post amplifier gain at 5 MHz",
    "postamp_linearity": "post amplifier linearity at 1.71 V, -40 C",
    "bias_startup": "bias start-up",
    "function_typical": "correct shots of seven, typical",
    "function": "correct shots of seven",
    "walk": "walk over 6 to 60 uA",
    "walk_typical": "walk over 6 to 60 uA, typical (stretch)",
    "walk_mismatch": "detector walk over 30 mismatch samples",
    "wake_up": "wake-up",
    "active_power": "active power",
    "power_down_current": "power-down current",
    "model_walk_agreement": "model walk against transistors",
    "model_jitter": "model jitter at SNR 20 (stretch)",
    "logic_bench": "controller testbench mismatches",
    "logic_reset": "controller outputs unknown after reset",
    "flow_setup_slow": "controller setup slack, slow",
    "flow_hold_slow": "controller hold slack, slow",
    "flow_setup_fast": "controller setup slack, fast",
    "flow_hold_fast": "controller hold slack, fast",
    "flow_route": "controller route violations",
    "preamp_headroom": "preamplifier headroom",
    "postamp_headroom": "post amplifier headroom over 0.9 V",
    "postamp_linearity_own": "post amplifier linearity at the corner's supply and temperature",
    "postamp_linearity_mismatch": "post amplifier linearity at 1.71 V, -40 C, 30 samples",
    "postamp_headroom_mismatch": "post amplifier headroom at 1.71 V, -40 C, 30 samples",
    "tcomp_u_off_per_b_drawn": "U_off over B, timing comparator configuration",
    "acomp_trip_drawn": "arming trip point with thr at 20 mV, arming comparator configuration",
    "lattice_walk_change": "lattice crossing walk, drawn against schematic lattice",
    "equalize_step": "comparator input step when eq falls, coupling configuration",
    "tcomp_offset": "timing comparator offset U_off",
    "tcomp_u_off_per_b": "U_off over delay constant B",
    "tcomp_reversals": "comparator output reversals",
    "linear_walk": "lattice crossing walk",
    "arming_margin": "6 uA first lobe over the arming trip point",
    "false_edges": "false edges in the hazard cases",
    "overload_edges": "edges from a 75 uA overload",
    "overload_shift": "75 uA overload delay against 60 uA",
    "memory_after_clear": "6 uA shift after a cleared 60 uA shot",
    "ambient_shift": "delay shift from ambient light",
    "ambient_walk": "walk with 0 to 5 uA of ambient light",
    "ambient_wake": "wake shot on ambient light against settled",
    "tcomp_offset_mismatch": "timing comparator switching point, 30 samples",
    "tcomp_offset_sigma": "timing comparator switching point sigma",
    "acomp_trip_mismatch": "arming comparator trip point, 30 samples",
    "acomp_trip_sigma": "arming comparator trip point sigma",
    "sequence_reports": "controller on the channel, wrong reports",
    "sequence_clear": "controller on the channel, clear width",
    "sequence_pulse_after_clear": "controller on the channel, pulse after clear",
    "sequence_trigger_after_clear": "controller on the channel, trigger after clear",
}


class TableError(Exception):
    pass


def read_rows(config):
    """Every [[spec]] of a configuration by name, the files it includes first."""
    path = Path(config)
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    data = tomllib.loads(path.read_text())
    rows = read_rows(data["include"]) if "include" in data else {}
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def configuration_kind(config):
    data = tomllib.loads(Path(config).read_text())
    while "kind" not in data and "include" in data:
        data = tomllib.loads(Path(data["include"]).read_text())
    if "kind" not in data:
        raise TableError(f"{config}: no kind")
    return data["kind"]


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no values; run signoff first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a signoff values file")
        values = []
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']}: value {line['value']!r} is not a number")
            values.append((line["row"], line["where"], value, line["unit"]))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def view(spec, configuration_kind):
    bench = spec["figure"].split(".")[0]
    if configuration_kind == "analog":
        return "extracted"
    if bench not in BENCH_VIEWS:
        raise TableError(f"{spec['name']}: no view known for bench {bench}")
    return BENCH_VIEWS[bench]


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def met(spec, value):
    if spec.get("min") is not None and value < spec["min"]:
        return False
    if spec.get("max") is not None and value > spec["max"]:
        return False
    return True


def number(value):
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{int(value)}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    return f"{value:#.3g}"


def summarise(spec, values, kind):
    """One table line: min, typ and max over the corners, or over the samples of a mismatch row."""
    by_where = {where: value for _, where, value, _ in values}
    if spec.get("statistic"):
        # signoff gives a statistic row one value, its statistic over the samples
        if len(by_where) != 1:
            raise TableError(f"{spec['name']}: a {spec['statistic']} row with {len(by_where)} values")
        (where, value), = by_where.items()
        return ("mismatch", "", number(value), "", met(spec, value), where)
    if spec.get("samples"):
        samples = [value for where, value in by_where.items() if "sample" in where]
        if len(samples) != len(by_where):
            raise TableError(f"{spec['name']}: a mismatch row with a value that is not a sample")
        return ("mismatch", number(min(samples)), number(statistics.mean(samples)), number(max(samples)),
                all(met(spec, value) for value in samples), f"{len(samples)} samples at tt, typ is the mean")
    places = {}
    for where, value in by_where.items():
        corner = where.split()[0]
        if corner not in CORNERS:
            raise TableError(f"{spec['name']}: unknown corner in {where!r}")
        places[corner] = value
    corner_values = list(places.values())
    every = all(met(spec, value) for value in corner_values)
    typical = number(places["tt"]) if "tt" in places else ""
    names = ", ".join(corner for corner in CORNERS if corner in places)
    return (view(spec, kind), number(min(corner_values)), typical, number(max(corner_values)), every, names)


def table(configurations, pending_keys):
    lines = []
    for config, values_path in configurations:
        kind = configuration_kind(config)
        name = Path(config).stem
        rows = read_rows(config)
        values = read_values(values_path)
        for row, spec in rows.items():
            found = [entry for entry in values if entry[0] == row]
            label = LABELS.get(row, row.replace("_", " "))
            unit = spec.get("unit", "")
            if not found:
                lines.append((label, "", "", "", "", unit, limit_text(spec), "not measured", ""))
                continue
            where_view, low, typical, high, every, places = summarise(spec, found, kind)
            if every:
                status = "met"
            elif spec.get("stretch"):
                status = "stretch, missed"
            else:
                status = "unmet, pending" if f"{name}:spec:{row}" in pending_keys else "unmet"
            lines.append((label, where_view, low, typical, high, unit, limit_text(spec), status, places))
    return lines


def read_pending(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def write_rst(lines, run, output):
    header = ("parameter", "view", "min", "typ", "max", "unit", "limit", "status", "corners")
    text = [".. generated by python3 -m ariel.datasheet (make datasheet-table); do not edit", "",
            f"Figures of {run}.", "", ".. list-table::", "   :header-rows: 1", ""]
    for entry in [header] + lines:
        text.append("   * - " + (entry[0] or "\\ "))
        for cell in entry[1:]:
            text.append("     - " + (cell if cell else "\\ "))
    Path(output).write_text("\n".join(text) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ariel.datasheet")
    parser.add_argument("--run", required=True, help="the run that made the values, named in the table")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--output", default="doc/electrical.rst")
    parser.add_argument("pairs", nargs="+", help="CONFIG=VALUES pairs, such as signoff/ariel.toml=build/signoff/ariel/spec/values.csv")
    arguments = parser.parse_args(argv)
    configurations = []
    for pair in arguments.pairs:
        if "=" not in pair:
            raise TableError(f"{pair}: expected CONFIG=VALUES")
        configurations.append(tuple(pair.split("=", 1)))
    lines = table(configurations, read_pending(arguments.pending))
    write_rst(lines, arguments.run, arguments.output)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)

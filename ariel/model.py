"""Noise, walk and jitter of the receive channel, computed from block simulations at one corner."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from ariel import measure, noise_split

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

PHOTODIODE_CAPACITANCE = 2e-12
PAD_CAPACITANCE = 1e-12
NOISE_STOP = 1e9
MIDBAND = 100e3
BANDWIDTH_FACTOR = 1.57

AMPLITUDES = [6e-6, 9.5e-6, 15e-6, 24e-6, 38e-6, 60e-6]
PULSE_START = 320e-9
PULSE_WIDTH = 40e-9
PULSE_EDGE = 2e-9
RAMP_RATES = [3, 4, 5, 7, 10, 14, 20, 28, 40]
SWEEP_STEP = 10e-6
SWEEP_STOP = 80e-6
SNR_FIGURE = 20
COMPARATOR = "xtcomp"
# below this gain at its second stage the timing comparator is not at its linear switching point
COMPARATOR_GAIN_MIN = 10
FIT_SOURCES = ["cells", "spice", "layout", "benches", "ariel", "signoff", "corners", "Makefile", "requirements.txt"]

# the window holds the coupling's 0.5 us tail, so the circular convolution does not wrap onto the pulse
TIME_STEP = 50e-12
WINDOW = 8e-6

# at most two simulations at a time, the share of one bench on the design machines
JOBS = 2


class ModelError(Exception):
    pass


# noise

def resistor_noise(resistance, temperature):
    """Current noise density (A^2/Hz) of a resistance."""
    return 4 * BOLTZMANN * temperature / resistance


def shaped_voltage_noise(frequency, voltage_density, feedback_resistance, capacitance):
    """Input current noise density (A^2/Hz) from the differential voltage noise density (V^2/Hz) of a
    differential transimpedance amplifier, each input carrying capacitance to ground and a feedback
    resistance; the feedback capacitance belongs in the capacitance."""
    admittance = 1 / feedback_resistance + 2j * np.pi * np.asarray(frequency) * capacitance
    return np.asarray(voltage_density) / 4 * np.abs(admittance) ** 2


def corner_frequency(frequency, response):
    """-3 dB frequency of a lowpass response against its value at MIDBAND."""
    frequency = np.asarray(frequency)
    magnitude = np.abs(np.asarray(response))
    midband = midband_value(frequency, magnitude)
    above = frequency > MIDBAND
    low = np.nonzero(above & (magnitude < midband / math.sqrt(2)))[0]
    if low.size == 0:
        raise ModelError("the response never falls 3 dB below its midband value")
    index = low[0]
    if not above[index - 1]:
        raise ModelError("the response is already 3 dB down at the midband frequency")
    # interpolate in log frequency between the two samples about the corner
    level = midband / math.sqrt(2)
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    m0, m1 = magnitude[index - 1], magnitude[index]
    return math.exp(f0 + (level - m0) * (f1 - f0) / (m1 - m0))


def midband_value(frequency, magnitude):
    if not frequency[0] <= MIDBAND <= frequency[-1]:
        raise ModelError(f"the frequency grid does not hold {MIDBAND:g} Hz")
    return float(np.interp(math.log(MIDBAND), np.log(frequency), magnitude))


def integrated(frequency, density):
    """Integral of a spectral density up to NOISE_STOP."""
    frequency = np.asarray(frequency)
    inside = frequency <= NOISE_STOP * (1 + 1e-9)
    return float(np.trapezoid(np.asarray(density)[inside], frequency[inside]))


def referred_noise(frequency, density, response):
    """Input-referred noise (A/rtHz): the output noise integrated to NOISE_STOP, over the midband
    response times the square root of 1.57 times the bandwidth, both taken at the same outputs."""
    magnitude = np.abs(np.asarray(response))
    scale = midband_value(np.asarray(frequency), magnitude) * math.sqrt(
        BANDWIDTH_FACTOR * corner_frequency(frequency, response))
    return math.sqrt(integrated(frequency, density)) / scale


def noise_terms(frequency, transimpedance, post_gain, temperature, feedback_resistance, capacitance,
                input_device_density, postamp_density):
    """Output noise densities (V^2/Hz) at the post amplifier outputs: the feedback resistors, the
    preamplifier input devices' voltage noise shaped by the input capacitance, and the post amplifier."""
    path = np.abs(np.asarray(transimpedance) * np.asarray(post_gain)) ** 2
    resistors = resistor_noise(2 * feedback_resistance, temperature) * path
    devices = shaped_voltage_noise(frequency, input_device_density, feedback_resistance, capacitance) * path
    postamp = np.abs(np.asarray(post_gain)) ** 2 * np.asarray(postamp_density)
    return {"resistors": resistors, "input_devices": devices, "postamp": postamp}


# comparator

def comparator_delay(slope, b, t_dmin, u_off):
    """Delay (ns) from the zero crossing of an input falling at slope (mV/ns) to the output edge, for
    delay constant b (ns sqrt(mV/ns)), least delay t_dmin (ns) and offset u_off (mV)."""
    slope = np.asarray(slope, dtype=float)
    if np.any(slope <= 0):
        raise ModelError("the comparator input must fall through its crossing")
    return t_dmin + b / np.sqrt(slope) - u_off / slope


def fit_comparator(slopes, delays, u_off):
    """(b, t_dmin) by least squares on delay + u_off / slope = t_dmin + b / sqrt(slope)."""
    slopes = np.asarray(slopes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if slopes.size < 3 or slopes.size != delays.size:
        raise ModelError("the comparator fit needs at least three ramps with one delay each")
    if not (np.all(np.isfinite(delays)) and np.all(delays > 0)):
        raise ModelError("a ramp gave no delay")
    b, t_dmin = np.polyfit(1 / np.sqrt(slopes), delays + u_off / slopes, 1)
    return float(b), float(t_dmin)


# walk

def about_mean(values):
    values = np.asarray(values, dtype=float)
    return values - values.mean()


def walk_agreement(model_delays, transistor_delays):
    """Largest difference between two sets of delays, each taken about its own mean."""
    model_delays = np.asarray(model_delays, dtype=float)
    transistor_delays = np.asarray(transistor_delays, dtype=float)
    if model_delays.size != transistor_delays.size or model_delays.size < 2:
        raise ModelError("the model and the transistors need the same amplitudes, at least two")
    return float(np.max(np.abs(about_mean(model_delays) - about_mean(transistor_delays))))


# signal path

def pulse(time, amplitude, start=PULSE_START):
    """Photodiode pulse with linear edges, whose 50 % point on the rising edge lies at start."""
    rise = start - PULSE_EDGE / 2
    fall = rise + PULSE_WIDTH
    return amplitude * np.interp(time, [rise, rise + PULSE_EDGE, fall, fall + PULSE_EDGE], [0, 1, 1, 0],
                                 left=0, right=0)


def response_at(frequency, response, bins):
    """A response sampled on a rising frequency grid, at other frequencies: magnitude and unwrapped
    phase linear in log frequency, the lowest sample's real part at DC and zero above the grid."""
    frequency = np.asarray(frequency)
    response = np.asarray(response)
    magnitude = np.log(np.maximum(np.abs(response), 1e-300))
    phase = np.unwrap(np.angle(response))
    result = np.zeros(len(bins), dtype=complex)
    inside = (bins >= frequency[0]) & (bins <= frequency[-1])
    logs = np.log(bins[inside])
    result[inside] = np.exp(np.interp(logs, np.log(frequency), magnitude)
                            + 1j * np.interp(logs, np.log(frequency), phase))
    below = (bins < frequency[0])
    result[below] = response[0].real
    return result


def filtered(signal, time_step, frequency, response):
    """A sampled signal passed through a response, by FFT."""
    bins = np.fft.rfftfreq(len(signal), time_step)
    return np.fft.irfft(np.fft.rfft(signal) * response_at(frequency, response, bins), len(signal))


def odd_transfer(inputs, outputs):
    """Monotonic interpolation of a DC transfer measured from zero upwards, extended as an odd function."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 3 or np.any(np.diff(inputs) <= 0) or abs(inputs[0]) > 1e-3 * (inputs[-1] - inputs[0]):
        raise ModelError("a dc transfer must start at zero and rise")
    inputs = inputs - inputs[0]
    outputs = outputs - outputs[0]
    if np.any(np.diff(outputs) <= 0):
        raise ModelError("a dc transfer is not monotonic")
    both_in = np.concatenate([-inputs[:0:-1], inputs])
    both_out = np.concatenate([-outputs[:0:-1], outputs])
    return PchipInterpolator(both_in, both_out, extrapolate=False)


def crossing(time, voltage, after):
    """Peak of the first lobe after time after, then the falling zero crossing behind it and the
    slope there (positive for a fall, in V/s)."""
    begin = np.searchsorted(time, after)
    top = begin + int(np.argmax(voltage[begin:]))
    peak = float(voltage[top])
    if peak <= 0:
        raise ModelError("the comparator input has no positive first lobe")
    below = np.nonzero(voltage[top:] < 0)[0]
    if below.size == 0:
        raise ModelError("the comparator input never crosses zero after its first lobe")
    index = top + below[0]
    v0, v1 = voltage[index - 1], voltage[index]
    t0, t1 = time[index - 1], time[index]
    t_cross = t0 + v0 * (t1 - t0) / (v0 - v1)
    # slope from a line through the samples within 0.5 ns of the crossing
    near = np.abs(time - t_cross) <= 0.5e-9
    slope = -np.polyfit(time[near] - t_cross, voltage[near], 1)[0]
    return float(t_cross), float(slope), peak


class SignalPath:
    """Photodiode current to the comparator inputs: the preamplifier's DC transfer and its normalized
    transimpedance response, the post amplifier's DC transfer and its normalized response with its
    real load, and the lattice and coupling response with the comparators as load."""

    def __init__(self, parameters):
        frequency = np.array(parameters["frequency"])
        pre = complex_array(parameters["pre_response"])
        post = complex_array(parameters["post_response"])
        detector = complex_array(parameters["cmp_response"])
        self.frequency = frequency
        self.pre = pre / pre[0].real
        self.post = (post / pre) / (post[0] / pre[0]).real
        self.detector = detector / post
        dc = parameters["dc_transfer"]
        self.pre_transfer = odd_transfer(dc["current"], dc["pre"])
        self.post_transfer = odd_transfer(dc["pre"], dc["post"])
        self.time = np.arange(int(round(WINDOW / TIME_STEP))) * TIME_STEP

    def comparator_input(self, amplitude):
        current = pulse(self.time, amplitude)
        pre = filtered(self.apply(self.pre_transfer, current, "preamplifier"), TIME_STEP, self.frequency,
                       self.pre)
        post = filtered(self.apply(self.post_transfer, pre, "post amplifier"), TIME_STEP, self.frequency,
                        self.post)
        return filtered(post, TIME_STEP, self.frequency, self.detector)

    @staticmethod
    def apply(transfer, signal, block):
        result = transfer(signal)
        if not np.all(np.isfinite(result)):
            raise ModelError(f"the signal leaves the {block}'s dc sweep")
        return result

    def shot(self, amplitude):
        """(crossing time after the pulse's 50 % point in s, slope in V/s, first-lobe peak in V)."""
        t_cross, slope, peak = crossing(self.time, self.comparator_input(amplitude), PULSE_START)
        return t_cross - PULSE_START, slope, peak


def complex_array(pair):
    return np.array(pair[0]) + 1j * np.array(pair[1])


def model_delays(path, comparator, amplitudes):
    """Delay from the pulse's 50 % point to the comparator's output edge (s) for each amplitude, with the
    crossing time and slope (mV/ns) that give it."""
    rows = []
    for amplitude in amplitudes:
        t_cross, slope, peak = path.shot(amplitude)
        slope_mv_ns = slope * 1e-6
        delay = t_cross + 1e-9 * comparator_delay(slope_mv_ns, comparator["b_ns"], comparator["tdmin_ns"],
                                                  comparator["u_off_mv"])
        rows.append({"amplitude": amplitude, "crossing": t_cross, "slope": slope_mv_ns, "peak": peak,
                     "delay": float(delay)})
    return rows


# jitter

def timing_jitter(sigma_v, comparator_noise, slope):
    """Jitter sigma (s) of a crossing at slope (V/s): the noise at the comparator inputs and the comparator's
    own input-referred noise, added in quadrature, over the slope."""
    return math.hypot(sigma_v, comparator_noise) / np.asarray(slope, dtype=float)


def jitter_curve(path, sigma_v, comparator_noise, snrs):
    """Jitter sigma (s) against SNR, the first lobe's peak at the comparator inputs over sigma_v, each
    at the amplitude whose peak is snr * sigma_v."""
    amplitudes = np.geomspace(0.05e-6, 60e-6, 25)
    shots = [path.shot(amplitude) for amplitude in amplitudes]
    peaks = np.array([peak for _, _, peak in shots])
    slopes = np.array([slope for _, slope, _ in shots])
    if np.any(np.diff(peaks) <= 0):
        raise ModelError("the first-lobe peak does not rise with amplitude")
    wanted = np.asarray(snrs, dtype=float) * sigma_v
    if wanted.min() < peaks[0] or wanted.max() > peaks[-1]:
        raise ModelError("an SNR lies outside the amplitudes that the model covers")
    amplitude = np.exp(np.interp(np.log(wanted), np.log(peaks), np.log(amplitudes)))
    slope = np.exp(np.interp(np.log(wanted), np.log(peaks), np.log(slopes)))
    return amplitude, timing_jitter(sigma_v, comparator_noise, slope)


def comparator_noise(totals, spectra):
    """Rms noise (V) of the timing comparator's own devices at the output of a .noise run, from its
    integrated totals, referred to the inputs by the midband gain of the run's spectra."""
    devices = noise_split.device_totals(totals, (f"onoise_total.m.{COMPARATOR}.", f"onoise_total_r.{COMPARATOR}."))
    transistors = [value for name, value in devices.items() if name.startswith("onoise_total.m.")]
    resistors = [value for name, value in devices.items() if name.startswith("onoise_total_r.")]
    if not transistors:
        raise ModelError("the comparator noise table holds no device of the timing comparator")
    if not all(math.isfinite(value) and value >= 0 for value in devices.values()):
        raise ModelError("the comparator noise table holds a negative or non-finite device total")
    if not resistors or max(resistors) <= 0:
        raise ModelError("the timing comparator's resistors show no thermal noise in .noise")
    if np.any(spectra["inoise_spectrum"] <= 0):
        raise ModelError("the comparator noise spectra hold a zero input-referred density")
    gain = midband_value(spectra["scale"], spectra["onoise_spectrum"] / spectra["inoise_spectrum"])
    if gain < COMPARATOR_GAIN_MIN:
        raise ModelError(f"the timing comparator's gain is {gain:.3g} in its noise run, so it is not at its "
                         f"switching point")
    return math.sqrt(sum(value ** 2 for value in devices.values())) / gain


# simulator output

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name; the first column
    is also given as 'scale'."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such simulator output")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise ModelError(f"{path}: fewer than two samples")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ModelError(f"{path}: header lacks {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ModelError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite value")
    columns = {name: data[:, header.index(name)] for name in names}
    columns["scale"] = data[:, 0]
    return columns


def read_values(text, names, source):
    """Values echoed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"{source}: {name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ModelError(f"{source}: {name} is not a number ({found[0]!r})") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"{source}: {name} is {found[0]}")
    return values


def read_assignments(path):
    """{name: value} of a 'print all' listing."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such simulator output")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$", line)
        if match:
            values[match[1]] = float(match[2])
    if not values:
        raise ModelError(f"{path}: no values")
    return values


def read_show(path):
    """{device: {parameter: value}} of an ngspice 'show' listing, whose device names are cut to 21
    characters."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such device table")
    devices, names = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "device":
            names = fields[1:]
            for name in names:
                devices.setdefault(name, {})
        elif fields[0] != "model" and names and len(fields) == len(names) + 1:
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise ModelError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            for name, value in zip(names, values):
                devices[name][fields[0]] = value
    if not devices:
        raise ModelError(f"{path}: no devices")
    return devices


def check_log(text, source):
    match = FAILURE.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise ModelError(f"{source}: simulator failed: {line.strip()}")


# netlist

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(token):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", token.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {token!r}")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def subcircuit(text, name):
    """(ports, element lines) of one subcircuit, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ModelError(f"the netlist has no subcircuit {name}")
    body = re.sub(r"\n\+", " ", match[2])
    lines = [line.strip() for line in body.splitlines() if line.strip() and line.strip()[0] not in "*."]
    return match[1].split(), lines


def instance_nets(line):
    """(name, nets, model, parameters) of a subcircuit call to a kit device."""
    fields = line.split()
    for index, field in enumerate(fields[1:], start=1):
        if field.lower().startswith("sky130_"):
            return fields[0], fields[1:index], field.lower(), " ".join(fields[index + 1:])
    raise ModelError(f"no kit device in {line!r}")


def input_stage(netlist, inputs=("inp", "inn")):
    """The preamplifier's input devices and the capacitors on its inputs, from its netlist."""
    _, lines = subcircuit(netlist, "preamp")
    devices = {side: [] for side in inputs}
    capacitors = []
    for line in lines:
        kind = line[0].lower()
        if kind == "c":
            fields = line.split()
            if set(fields[1:3]) & set(inputs):
                capacitors.append({"name": fields[0].lower(), "nets": fields[1:3],
                                   "value": spice_number(fields[3])})
        elif kind == "x":
            name, nets, model, parameters = instance_nets(line)
            if "fet" in model and len(nets) == 4 and nets[1] in inputs and nets[0] != nets[2]:
                devices[nets[1]].append({"name": name.lower(), "nets": nets, "model": model,
                                         "parameters": parameters})
            elif "cap_mim" in model and set(nets[:2]) & set(inputs):
                capacitors.append({"name": name.lower(), "nets": nets[:2], "value": None})
    for side, found in devices.items():
        if not found:
            raise ModelError(f"the preamplifier has no input device on {side}")
    return devices, capacitors


def lookup(table, prefix, source):
    found = [name for name in table if name.startswith(prefix)]
    if len(found) != 1:
        raise ModelError(f"{source}: {len(found)} entries for {prefix}")
    return table[found[0]]


# decks

NOISE_OUTPUTS = """set wr_singlescale
set wr_vecnames
op
print all > operating_point
show m : cgg > preamp_devices
show c : capacitance > capacitors
setplot ac1
let pre_re = real(v(outp) - v(outn))
let pre_im = imag(v(outp) - v(outn))
let post_re = real(v(postp) - v(postn))
let post_im = imag(v(postp) - v(postn))
wrdata noise_ac pre_re pre_im post_re post_im
"""


def template(name, **values):
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in values.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ModelError(f"{name}.sp: no value for {', '.join(sorted(set(left)))}")
    return text


def noise_deck(header, netlist):
    """benches/noise.sp as sign-off runs it, with the responses, device table and capacitors written out."""
    lines = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    body = lines[1:end] + NOISE_OUTPUTS.splitlines() + lines[end:]
    return "\n".join([f"model {lines[0]}", f".include {header}", f".include {netlist}", *body]) + "\n"


def amplitude_name(amplitude):
    return f"{amplitude * 1e6:g}u"


def node_name(net):
    return re.sub(r"[^a-z0-9_]", "_", net.lower())


def device_circuit(devices, voltage):
    """Each side's input devices with every terminal held by a source at its operating voltage, the gate
    source carrying the noise input, and a noiseless transresistance reading the side's own drain net."""
    lines, control = [], []
    sides = list(devices)
    for index, side in enumerate(sides):
        own = {net for device in devices[side] for net in (device["nets"][0], device["nets"][2])}
        other = {net for device in devices[sides[1 - index]] for net in (device["nets"][0], device["nets"][2])}
        sensed = own - other
        if len(sensed) != 1:
            raise ModelError(f"no single drain net of its own on the {side} side of the input pair")
        sensed = sensed.pop()
        nets = sorted({net for device in devices[side] for net in device["nets"]})
        lines.append(f"* input devices on {side}")
        for net in nets:
            node = f"s{index}_{node_name(net)}"
            noise = " ac 1" if net == side else ""
            lines.append(f"vs{index}_{node_name(net)} {node} 0 dc {voltage(net):.9g}{noise}")
        for device in devices[side]:
            nets_here = " ".join(f"s{index}_{node_name(net)}" for net in device["nets"])
            lines.append(f"xs{index}_{node_name(device['name'])} {nets_here} {device['model']} {device['parameters']}")
        lines.append(f"hsense{index} sense{index} 0 vs{index}_{node_name(sensed)} 1")
        control += [f"noise v(sense{index}) vs{index}_{node_name(side)} dec 50 1k 1g",
                    f"setplot noise{3 + 2 * index}",
                    f"wrdata device_noise_{index} inoise_spectrum"]
    return "\n".join(lines), "\n".join(control)


def port_voltages(noise_text, netlist, operating_point):
    """Operating voltage of a preamplifier net, through the noise deck's instance of the preamplifier."""
    ports, _ = subcircuit(netlist, "preamp")
    instance = re.search(r"^xpre\s+(.*?)\s+preamp\s*$", noise_text, re.MULTILINE | re.IGNORECASE)
    if not instance or len(instance[1].split()) != len(ports):
        raise ModelError("the noise deck has no preamplifier instance xpre matching its ports")
    connection = dict(zip(ports, instance[1].split()))

    def voltage(net):
        node = connection.get(net, f"xpre.{net}").lower()
        if node == "0":
            return 0.0
        if node not in operating_point:
            raise ModelError(f"the operating point has no node {node}")
        return operating_point[node]
    return voltage


# running

def spice_init(folder):
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )", ""]))


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{deck}: ngspice exited with {result.returncode}, see {name}.log")
    check_log(log, deck)
    return log


def response(table, name):
    return [list(table[f"{name}_re"]), list(table[f"{name}_im"])]


def simulate(folder, header, netlist_path, shots):
    """Runs the block simulations, and the shots when asked, in folder; returns the logs by deck."""
    netlist = Path(netlist_path).read_text()
    spice_init(folder)
    decks = {"noise": noise_deck(header, netlist_path),
             "chain": template("chain", header=header, netlist=netlist_path),
             "amplifiers": template("amplifiers", header=header, netlist=netlist_path,
                                    step=f"{SWEEP_STEP:g}", stop=f"{SWEEP_STOP:g}"),
             "ramp": template("ramp", header=header, netlist=netlist_path,
                              rates=" ".join(str(rate) for rate in RAMP_RATES))}
    if shots:
        for amplitude in AMPLITUDES:
            name = f"shot_{amplitude_name(amplitude).replace('.', 'p')}"
            decks[name] = template("shot", header=header, netlist=netlist_path,
                                   amplitude=amplitude_name(amplitude), record=name)

    pool = ThreadPoolExecutor(JOBS)
    try:
        # the ramp deck goes second, because the comparator deck waits for its offset
        order = ["noise", "ramp"] + [name for name in decks if name not in ("noise", "ramp")]
        runs = {name: pool.submit(run_deck, folder, name, decks[name]) for name in order}
        logs = {"noise": runs["noise"].result()}

        operating_point = read_assignments(folder / "operating_point")
        devices, capacitors = input_stage(netlist)
        voltage = port_voltages(decks["noise"], netlist, operating_point)
        circuit, control = device_circuit(devices, voltage)
        common_mode = (voltage("outp") + voltage("outn")) / 2
        runs["devices"] = pool.submit(run_deck, folder, "devices",
                                      template("devices", header=header, netlist=netlist_path,
                                               common_mode=f"{common_mode:.6f}", devices=circuit,
                                               device_noise=control))
        u_off = ramp_values(runs["ramp"].result(), folder / "ramp.log")["u_off_mv"]
        runs["comparator"] = pool.submit(run_deck, folder, "comparator",
                                         template("comparator", header=header, netlist=netlist_path,
                                                  u_off=f"{u_off:.6f}"))
        for name, run in runs.items():
            logs[name] = run.result()
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    return logs


def noise_parameters(folder, netlist):
    """The .noise figure, and the noise model's inputs from the noise deck and the device deck."""
    split = noise_split.split(noise_split.read_totals(folder / "noise_totals.txt"))
    if split["preamp_resistors_pa"] < noise_split.SILENT_PA:
        raise ModelError("the preamplifier's resistors show no thermal noise in .noise")
    ac = read_table(folder / "noise_ac", ["pre_re", "pre_im", "post_re", "post_im"])
    frequency = ac["scale"]
    pre = complex_array(response(ac, "pre"))
    post_gain = complex_array(response(ac, "post")) / pre

    # input capacitance of each half circuit: photodiode, pad, gates, feedback and wiring
    devices, capacitors = input_stage(netlist)
    gates = read_show(folder / "preamp_devices")
    mims = read_show(folder / "capacitors")
    capacitance = []
    for side, found in devices.items():
        total = 2 * PHOTODIODE_CAPACITANCE + PAD_CAPACITANCE
        total += sum(lookup(gates, f"m.xpre.{device['name']}.", "device table")["cgg"] for device in found)
        for capacitor in capacitors:
            if side not in capacitor["nets"]:
                continue
            value = capacitor["value"]
            if value is None:
                value = lookup(mims, f"c.xpre.{capacitor['name']}.", "capacitor table")["capacitance"]
            # a capacitor across the two inputs counts twice in the half circuit
            total += value * (2 if set(capacitor["nets"]) == set(devices) else 1)
        capacitance.append(total)

    def density(path):
        table = read_table(path, ["inoise_spectrum"])
        return np.interp(np.log(frequency), np.log(table["scale"]), table["inoise_spectrum"] ** 2)

    return {"spice_pa": split["input_noise_pa"],
            "frequency": list(frequency),
            "transimpedance": response(ac, "pre"),
            "post_gain": [list(post_gain.real), list(post_gain.imag)],
            # the differential transimpedance is twice each feedback resistor at low frequency
            "feedback_resistance": float(abs(pre[0]) / 2),
            "capacitance": float(np.mean(capacitance)),
            "input_device_density": list(density(folder / "device_noise_0") + density(folder / "device_noise_1")),
            "postamp_density": list(density(folder / "postamp_noise"))}


def path_parameters(folder, log):
    """Responses of the whole channel with eq released, the amplifiers' dc transfer and the rms noise at the
    comparator inputs."""
    chain = read_table(folder / "chain_ac", ["pre_re", "pre_im", "post_re", "post_im", "cmp_re", "cmp_im"])
    values = read_values(log, ["released", "cmp_noise_v"], folder / "chain.log")
    if values["released"] != 1:
        raise ModelError("eq is not released in the chain deck")
    dc = read_table(folder / "amplifiers_dc", ["pre_dc", "post_dc"])
    return {"frequency": list(chain["scale"]),
            "pre_response": response(chain, "pre"),
            "post_response": response(chain, "post"),
            "cmp_response": response(chain, "cmp"),
            "dc_transfer": {"current": list(dc["scale"]), "pre": list(dc["pre_dc"]), "post": list(dc["post_dc"])},
            "sigma_v": values["cmp_noise_v"]}


def comparator_parameters(folder, log):
    """Delay constants and offset from the ramp deck, and the input-referred noise at the switching point
    from the comparator deck."""
    ramp = ramp_values(log, folder / "ramp.log")
    delays = [ramp[f"delay_ns {rate}"] for rate in RAMP_RATES]
    b, t_dmin = fit_comparator(RAMP_RATES, delays, ramp["u_off_mv"])
    try:
        totals = noise_split.read_totals(folder / "comparator_noise_totals", required=("onoise_total",))
    except noise_split.NoiseError as error:
        raise ModelError(str(error)) from None
    spectra = read_table(folder / "comparator_noise", ["inoise_spectrum", "onoise_spectrum"])
    return {"b_ns": b, "tdmin_ns": t_dmin, "u_off_mv": ramp["u_off_mv"], "rates": RAMP_RATES,
            "delays_ns": delays, "noise_v": comparator_noise(totals, spectra)}


def ramp_values(log, source):
    names = ["start_ok", "end_ok", "u_off_mv"] + [f"delay_ns {rate}" for rate in RAMP_RATES]
    ramp = read_values(log, names, source)
    if ramp["start_ok"] != 1 or ramp["end_ok"] != 1:
        raise ModelError("the timing comparator does not switch within +-20 mV")
    return ramp


def transistor_shots(folder, vdd):
    """Delay, and crossing and slope at the comparator inputs, of each shot on transistors."""
    shots = {}
    for amplitude in AMPLITUDES:
        record = folder / f"shot_{amplitude_name(amplitude).replace('.', 'p')}"
        try:
            start, _, edges, waves = measure.shot(record, vdd, ["cmp"])
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None
        if len(edges) != 1:
            raise ModelError(f"{record}: {len(edges)} output edges, expected one")
        t_cross, slope, peak = crossing(waves["time"], waves["cmp"], start)
        shots[amplitude] = {"delay": float(edges[0] - start), "crossing": t_cross - start,
                            "slope": slope * 1e-6, "peak": peak}
    return shots


def results(folder, netlist_path, logs, shots):
    """The model's parameters, and the transistors' shots by amplitude, from the outputs in folder."""
    parameters = {"noise": noise_parameters(folder, Path(netlist_path).read_text()),
                  **path_parameters(folder, logs["chain"]),
                  "comparator": comparator_parameters(folder, logs["ramp"])}
    transistors = transistor_shots(folder, float(os.environ["SIGNOFF_VDD"])) if shots else {}
    return parameters, transistors


def model_noise(noise, temperature):
    """{term: pA/rtHz} of the model's input-referred noise and its three terms."""
    frequency = np.array(noise["frequency"])
    transimpedance = complex_array(noise["transimpedance"])
    gain = complex_array(noise["post_gain"])
    terms = noise_terms(frequency, transimpedance, gain, temperature, noise["feedback_resistance"],
                        noise["capacitance"], np.array(noise["input_device_density"]),
                        np.array(noise["postamp_density"]))
    terms["total"] = sum(terms.values())
    return {name: 1e12 * referred_noise(frequency, density, transimpedance * gain)
            for name, density in terms.items()}


# command

def corner():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; the model runs as a signoff command bench")
    return {name: os.environ[name] for name in names}


def bench(shots):
    settings = corner()
    folder = Path(settings["SIGNOFF_DIR"])
    temperature = float(settings["SIGNOFF_TEMP"]) + CELSIUS
    logs = simulate(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], shots)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulations: {len(logs)} ngspice runs, {usage.ru_utime + usage.ru_stime:.1f} CPU s")
    parameters, transistors = results(folder, settings["SIGNOFF_NETLIST"], logs, shots)
    parameters["corner"] = settings["SIGNOFF_CORNER"]
    parameters["temperature"] = temperature
    parameters["vdd"] = float(settings["SIGNOFF_VDD"])

    noise = model_noise(parameters["noise"], temperature)
    comparator = parameters["comparator"]
    path = SignalPath(parameters)
    rows = model_delays(path, comparator, AMPLITUDES)
    _, jitter = jitter_curve(path, parameters["sigma_v"], comparator["noise_v"], [SNR_FIGURE])
    faintest = rows[AMPLITUDES.index(6e-6)]
    faint_jitter = timing_jitter(parameters["sigma_v"], comparator["noise_v"], faintest["slope"] * 1e6)

    print(f"feedback resistance {parameters['noise']['feedback_resistance'] / 1e3:.4g} kOhm each, "
          f"input capacitance {parameters['noise']['capacitance'] * 1e12:.4g} pF a side")
    print(f"model noise terms: feedback resistors {noise['resistors']:.4g}, input devices "
          f"{noise['input_devices']:.4g}, post amplifier {noise['postamp']:.4g} pA/rtHz")
    print(f"comparator ramps (mV/ns: ns): " + ", ".join(
        f"{rate}: {delay:.4f}" for rate, delay in zip(comparator["rates"], comparator["delays_ns"])))
    print(f"noise_model_pa = {noise['total']:.6g}")
    print(f"noise_spice_pa = {parameters['noise']['spice_pa']:.6g}")
    print(f"b_ns = {comparator['b_ns']:.6g}")
    print(f"tdmin_ns = {comparator['tdmin_ns']:.6g}")
    print(f"u_off_mv = {comparator['u_off_mv']:.6g}")
    print(f"sigma_v_mv = {parameters['sigma_v'] * 1e3:.6g}")
    print(f"comparator_noise_mv = {comparator['noise_v'] * 1e3:.6g}")
    print(f"jitter_ns = {jitter[0] * 1e9:.6g}")
    print(f"the {faintest['amplitude'] * 1e6:g} uA shot crosses at {faintest['slope']:.3f} mV/ns")
    print(f"jitter_6ua_ns = {faint_jitter * 1e9:.6g}")

    model = [row["delay"] for row in rows]
    print(f"model_walk_ps = {measure.walk(model) * 1e12:.6g}")
    if not shots:
        for row in rows:
            print(f"{row['amplitude'] * 1e6:5.1f} uA: model crossing {row['crossing'] * 1e9:.4f} ns at "
                  f"{row['slope']:.3f} mV/ns, delay {row['delay'] * 1e9:.4f} ns")
        (folder / "model.json").write_text(json.dumps(parameters))
        return
    measured = [transistors[amplitude]["delay"] for amplitude in AMPLITUDES]
    model_about, measured_about = about_mean(model), about_mean(measured)
    crossing_about = about_mean([row["crossing"] for row in rows])
    measured_crossing = about_mean([transistors[amplitude]["crossing"] for amplitude in AMPLITUDES])
    print("model and transistors: delay from the input's 50 % point, the same about its mean, the comparator "
          "input's crossing about its mean, and the slope there")
    print("amplitude   delay (ns)            about mean (ps)    crossing (ps)      slope (mV/ns)")
    for index, (row, amplitude) in enumerate(zip(rows, AMPLITUDES)):
        print(f"{amplitude * 1e6:5.1f} uA  {row['delay'] * 1e9:9.4f} {measured[index] * 1e9:9.4f}   "
              f"{model_about[index] * 1e12:7.1f} {measured_about[index] * 1e12:7.1f}   "
              f"{crossing_about[index] * 1e12:7.1f} {measured_crossing[index] * 1e12:7.1f}   "
              f"{row['slope']:6.3f} {transistors[amplitude]['slope']:6.3f}")
    print(f"transistor_walk_ps = {measure.walk(measured) * 1e12:.6g}")
    print(f"walk_agreement_ps = {walk_agreement(model, measured) * 1e12:.6g}")
    parameters["transistor_delays"] = {f"{amplitude:g}": transistors[amplitude]["delay"] for amplitude in AMPLITUDES}
    (folder / "model.json").write_text(json.dumps(parameters))


# records for the datasheet

def commit():
    """The checked-out commit, marked when the tree holds uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        # only what the fit reads; doc/ holds the records themselves, which the targets rewrite in turn
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *FIT_SOURCES],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ModelError(f"git cannot name the commit: {error}") from None
    return head + (" with uncommitted changes" if changes else "")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no model parameters; run the model_fit bench first")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: garbled parameters: {error}") from None
    for key in ("frequency", "pre_response", "post_response", "cmp_response", "dc_transfer", "comparator",
                "sigma_v", "corner"):
        if key not in parameters:
            raise ModelError(f"{path}: no {key}")
    if "noise_v" not in parameters["comparator"]:
        raise ModelError(f"{path}: no comparator noise; fit the model again")
    return parameters


def header_lines(title, command, parameters):
    comparator = parameters["comparator"]
    return [f"# {title}",
            f"# command: {command}",
            f"# commit: {commit()}",
            f"# model fitted to block simulations at {parameters['corner']}: B = {comparator['b_ns']:.4f} "
            f"ns*sqrt(mV/ns), t_dmin = {comparator['tdmin_ns']:.4f} ns, U_off = {comparator['u_off_mv']:.4f} mV, "
            f"sigma_v = {parameters['sigma_v'] * 1e3:.4f} mV at the comparator inputs, "
            f"comparator noise {comparator['noise_v'] * 1e3:.4f} mV"]


def write_csv(path, header, columns, rows):
    lines = header + [",".join(columns)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def plot(path, x, y, xlabel, ylabel, logarithmic=False):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(x, y, marker=".")
    if logarithmic:
        axes.set_xscale("log")
        axes.set_yscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def walk_sweep(parameters, csv, png, command, steps=55):
    amplitudes = np.geomspace(AMPLITUDES[0], AMPLITUDES[-1], steps)
    comparator = parameters["comparator"]
    rows = model_delays(SignalPath(parameters), comparator, amplitudes)
    delays = about_mean([row["delay"] for row in rows])
    header = header_lines(f"model walk over {AMPLITUDES[0] * 1e6:g} to {AMPLITUDES[-1] * 1e6:g} uA in {steps} "
                          f"amplitudes; delay from the input's 50 % point to the timing comparator's edge, "
                          f"half spread {measure.walk(delays) * 1e12:.1f} ps", command, parameters)
    write_csv(csv, header, ["amplitude_ua", "crossing_ns", "slope_mv_per_ns", "peak_mv", "delay_ns",
                            "delay_about_mean_ps"],
              [(row["amplitude"] * 1e6, row["crossing"] * 1e9, row["slope"], row["peak"] * 1e3,
                row["delay"] * 1e9, delay * 1e12) for row, delay in zip(rows, delays)])
    plot(png, amplitudes * 1e6, delays * 1e12, "photodiode current (uA)", "delay about its mean (ps)")
    return measure.walk(delays)


def jitter_sweep(parameters, csv, png, command, steps=39):
    snrs = np.geomspace(5, 100, steps)
    amplitudes, jitter = jitter_curve(SignalPath(parameters), parameters["sigma_v"],
                                      parameters["comparator"]["noise_v"], snrs)
    header = header_lines("model jitter sigma against SNR, the first lobe's peak at the comparator inputs "
                          "over their rms noise sigma_v (from .noise to 1 GHz, eq released); "
                          "sigma_t = sqrt(sigma_v^2 + comparator noise^2) / slope at the crossing", command,
                          parameters)
    write_csv(csv, header, ["snr", "amplitude_ua", "jitter_ns"],
              [(snr, amplitude * 1e6, sigma * 1e9) for snr, amplitude, sigma in zip(snrs, amplitudes, jitter)])
    plot(png, snrs, jitter * 1e9, "SNR (first-lobe peak over rms noise)", "jitter sigma (ns)",
         logarithmic=True)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ariel.model")
    parser.add_argument("record", nargs="?", choices=["walk-sweep", "jitter"],
                        help="write a record from fitted parameters instead of running the bench")
    parser.add_argument("--no-shots", action="store_true",
                        help="block simulations and the model only, without the whole channel's shots")
    parser.add_argument("--parameters", help="model.json written by the bench")
    parser.add_argument("--csv")
    parser.add_argument("--png")
    parser.add_argument("--command", default="python3 -m ariel.model " + " ".join(argv[1:]))
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.record is None:
            bench(shots=not arguments.no_shots)
            return 0
        if not (arguments.parameters and arguments.csv and arguments.png):
            parser.error("a record needs --parameters, --csv and --png")
        parameters = read_parameters(arguments.parameters)
        if arguments.record == "walk-sweep":
            walk = walk_sweep(parameters, arguments.csv, arguments.png, arguments.command)
            print(f"model walk {walk * 1e12:.1f} ps at {parameters['corner']}, written to {arguments.csv}")
        else:
            jitter_sweep(parameters, arguments.csv, arguments.png, arguments.command)
            print(f"jitter against SNR at {parameters['corner']}, written to {arguments.csv}")
    except (ModelError, noise_split.NoiseError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ariel import measure, model, noise_split
from ariel.model import ModelError

CASES = Path(__file__).parent / "cases" / "model"
ROOT = Path(__file__).parent.parent


def single_pole(frequency, dc, corner):
    return dc / (1 + 1j * frequency / corner)


# noise

def test_resistor_noise_is_4kt_over_r():
    assert model.resistor_noise(10e3, 300.0) / (4 * 1.380649e-23 * 300.0 / 10e3) == pytest.approx(1, rel=1e-12)


def test_resistor_only_input_gives_4kt_over_r():
    # a transimpedance R with one pole: the figure's 1.57 times the bandwidth is the noise bandwidth
    frequency = np.geomspace(1e3, 1e9, 301)
    resistance, temperature = 10e3, 300.0
    transimpedance = single_pole(frequency, resistance, 10e6)
    silent = np.zeros_like(frequency)
    terms = model.noise_terms(frequency, transimpedance, np.ones_like(transimpedance), temperature,
                              resistance / 2, 7e-12, silent, silent)
    assert not np.any(terms["input_devices"])
    figure = model.referred_noise(frequency, terms["resistors"], transimpedance)
    assert figure / math.sqrt(4 * 1.380649e-23 * temperature / resistance) == pytest.approx(1, rel=0.01)


def test_voltage_noise_shaped_by_input_capacitance():
    # 4 nV/rtHz across the inputs, 5 kOhm and 5 pF at each input, at 10 MHz:
    # (16e-18 / 4) * |2e-4 + j 3.1416e-4|^2 = 4e-18 * 1.38696e-7
    density = model.shaped_voltage_noise(np.array([10e6]), np.array([16e-18]), 5e3, 5e-12)
    assert density[0] / (4e-18 * 1.386960e-7) == pytest.approx(1, rel=1e-4)
    low = model.shaped_voltage_noise(np.array([1.0]), np.array([16e-18]), 5e3, 5e-12)
    assert low[0] / (4e-18 / 25e6) == pytest.approx(1, rel=1e-6)


def test_post_amplifier_noise_referred_through_transimpedance():
    # white post amplifier noise e at its input reads e / R at the input, whatever its own gain
    frequency = np.geomspace(1e3, 1e9, 301)
    transimpedance = single_pole(frequency, 10e3, 10e6)
    gain = np.full_like(transimpedance, 1.2)
    silent = np.zeros_like(frequency)
    terms = model.noise_terms(frequency, transimpedance, gain, 300.0, 5e3, 7e-12, silent,
                              np.full_like(frequency, (50e-9) ** 2))
    # the post amplifier's noise is flat, so its bandwidth is the integral to 1 GHz, not 1.57 f_c
    expected = 50e-9 * 1.2 * math.sqrt(1e9 - 1e3) / (10e3 * 1.2 * math.sqrt(1.57 * 10e6))
    assert model.referred_noise(frequency, terms["postamp"], transimpedance * gain) / expected == pytest.approx(
        1, rel=0.01)


def test_corner_frequency_of_single_pole():
    frequency = np.geomspace(1e3, 1e9, 301)
    assert model.corner_frequency(frequency, single_pole(frequency, 1.0, 12e6)) == pytest.approx(12e6, rel=2e-3)


def test_corner_frequency_missing():
    frequency = np.geomspace(1e3, 1e6, 61)
    with pytest.raises(ModelError, match="never falls"):
        model.corner_frequency(frequency, single_pole(frequency, 1.0, 12e6))


# comparator

def test_pure_b_term_walk():
    b = 1.5
    delays = model.comparator_delay([3.0, 30.0], b, 2.0, 0.0)
    assert delays[0] > delays[1]
    assert measure.walk(delays) == pytest.approx(0.5 * b * (1 / math.sqrt(3) - 1 / math.sqrt(30)), rel=1e-9)


def test_offset_cancels_b_term_between_two_slopes():
    b, low, high = 1.6, 2.7, 27.0
    u_off = b * math.sqrt(low * high) / (math.sqrt(low) + math.sqrt(high))
    delays = model.comparator_delay([low, high], b, 2.0, u_off)
    assert delays[0] == pytest.approx(2.0 + b / math.sqrt(low) - u_off / low, rel=1e-12)
    assert measure.walk(delays) == pytest.approx(0.0, abs=1e-12)
    # between the two slopes the delay bows up, so the offset only cancels at the ends
    assert model.comparator_delay(math.sqrt(low * high), b, 2.0, u_off) > delays[0]


def test_comparator_rejects_rising_input():
    with pytest.raises(ModelError, match="fall"):
        model.comparator_delay([3.0, -3.0], 1.6, 2.0, 2.0)


def test_fit_recovers_comparator():
    rates = np.array(model.RAMP_RATES, dtype=float)
    delays = model.comparator_delay(rates, 1.63, 2.01, 2.0)
    b, t_dmin = model.fit_comparator(rates, delays, 2.0)
    assert b == pytest.approx(1.63, rel=1e-9)
    assert t_dmin == pytest.approx(2.01, rel=1e-9)


def test_fit_rejects_missing_ramp():
    with pytest.raises(ModelError, match="no delay"):
        model.fit_comparator([3, 5, 10, 20], [2.27, 2.35, -1.0, 2.28], 2.0)


# walk agreement

@pytest.mark.parametrize("order", [1, -1])
def test_agreement_about_means_in_both_orders(order):
    measured = np.array([54.21, 54.31, 54.33, 54.32, 54.27, 54.23]) * 1e-9
    deviation = np.array([30e-12, 0, 0, 0, 0, -90e-12])
    modelled = measured + 1e-9 + deviation
    # about the means the deviations are 40 and -80 ps
    assert model.walk_agreement(modelled[::order], measured[::order]) == pytest.approx(80e-12, rel=1e-6, abs=0)
    assert model.walk_agreement(measured[::order], modelled[::order]) == pytest.approx(80e-12, rel=1e-6, abs=0)


def test_agreement_needs_matching_sets():
    with pytest.raises(ModelError):
        model.walk_agreement([1.0, 2.0, 3.0], [1.0, 2.0])


# signal path

def test_filtered_single_pole_step():
    step = 0.1e-9
    time = np.arange(20000) * step
    signal = (time >= 100e-9).astype(float)
    frequency = np.geomspace(1e3, 1e9, 301)
    corner = 10e6
    output = model.filtered(signal, step, frequency, single_pole(frequency, 1.0, corner))
    tau = 1 / (2 * math.pi * corner)
    assert np.interp(100e-9 + tau, time, output) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert np.interp(100e-9 + 5 * tau, time, output) == pytest.approx(1 - math.exp(-5), abs=0.01)


def test_pulse_half_point_and_width():
    time = np.arange(0, 500e-9, 0.05e-9)
    current = model.pulse(time, 6e-6, start=100e-9)
    start, peak = measure.pulse_start(time, current, "synthetic")
    assert start == pytest.approx(100e-9, abs=1e-12)
    assert peak == pytest.approx(6e-6)
    # as in the channel stimulus: full from 1 ns after the 50 % point, half again 40 ns after it
    assert np.interp(101e-9, time, current) == pytest.approx(6e-6)
    assert np.interp(138.9e-9, time, current) == pytest.approx(6e-6)
    assert np.interp(140e-9, time, current) == pytest.approx(3e-6)
    assert np.interp(141.5e-9, time, current) == 0


def test_odd_transfer_compresses_both_signs():
    inputs = np.linspace(0, 0.8, 9)
    outputs = 1.3 * inputs - 0.1 * inputs ** 3
    transfer = model.odd_transfer(inputs, outputs)
    assert transfer(0.5) == pytest.approx(1.3 * 0.5 - 0.1 * 0.125, rel=1e-3)
    assert transfer(-0.5) == pytest.approx(-transfer(0.5))
    assert math.isnan(transfer(0.9))


def test_odd_transfer_rejects_fold_back():
    with pytest.raises(ModelError, match="monotonic"):
        model.odd_transfer([0, 0.2, 0.4, 0.6], [0, 0.26, 0.5, 0.45])


def test_crossing_of_known_lobe():
    time = np.arange(0, 400e-9, 0.05e-9)
    period, amplitude, begin = 100e-9, 0.03, 50e-9
    phase = np.clip((time - begin) / period, 0, 1)
    voltage = amplitude * np.sin(2 * np.pi * phase)
    t_cross, slope, peak = model.crossing(time, voltage, begin)
    assert t_cross == pytest.approx(begin + period / 2, abs=1e-12)
    assert slope == pytest.approx(2 * np.pi * amplitude / period, rel=1e-3)
    assert peak == pytest.approx(amplitude, rel=1e-6)


def test_crossing_takes_the_larger_lobe_in_both_orders():
    time = np.arange(0, 600e-9, 0.05e-9)

    def lobe(center, height):
        return height * np.exp(-((time - center) / 10e-9) ** 2)

    for first, second in ((0.01, 0.03), (0.03, 0.01)):
        voltage = lobe(100e-9, first) + lobe(300e-9, second) - 0.002
        t_cross, _, peak = model.crossing(time, voltage, 20e-9)
        assert peak == pytest.approx(max(first, second) - 0.002, rel=1e-3)
        assert t_cross > (300e-9 if second > first else 100e-9)


def test_crossing_missing():
    time = np.arange(0, 100e-9, 0.05e-9)
    with pytest.raises(ModelError, match="never crosses"):
        model.crossing(time, np.exp(-time / 50e-9), 0.0)
    with pytest.raises(ModelError, match="no positive"):
        model.crossing(time, -np.exp(-time / 50e-9), 0.0)


class LinearPath:
    """Slope and first-lobe peak in proportion to amplitude, as from a linear channel."""

    def __init__(self, slope_per_ampere, peak_per_ampere):
        self.slope_per_ampere = slope_per_ampere
        self.peak_per_ampere = peak_per_ampere

    def shot(self, amplitude):
        return 51.5e-9, self.slope_per_ampere * amplitude, self.peak_per_ampere * amplitude


def test_jitter_is_noise_over_slope_at_the_snr():
    # 6 uA gives a 30 mV lobe and 2.7 mV/ns: sigma_t = 30 mV / (2.7 mV/ns * SNR) without comparator noise
    path = LinearPath(2.7e6 / 6e-6, 0.030 / 6e-6)
    amplitudes, jitter = model.jitter_curve(path, 0.34e-3, 0.0, [20, 5])
    assert jitter[0] == pytest.approx(0.030 / (2.7e6 * 20), rel=1e-3, abs=0)
    assert jitter[1] == pytest.approx(4 * jitter[0], rel=1e-3, abs=0)
    assert amplitudes[0] == pytest.approx(20 * 0.34e-3 / (0.030 / 6e-6), rel=1e-3)


def test_comparator_noise_adds_in_quadrature_at_the_same_snr():
    # 0.3 and 0.4 mV make 0.5 mV; the SNR, and so the amplitude, still counts sigma_v alone
    path = LinearPath(2.7e6 / 6e-6, 0.030 / 6e-6)
    amplitudes, jitter = model.jitter_curve(path, 0.3e-3, 0.4e-3, [20])
    assert amplitudes[0] == pytest.approx(20 * 0.3e-3 / (0.030 / 6e-6), rel=1e-3)
    slope = 2.7e6 * amplitudes[0] / 6e-6
    assert jitter[0] == pytest.approx(0.5e-3 / slope, rel=1e-3, abs=0)
    assert model.timing_jitter(0.4e-3, 0.3e-3, 2.7e6) == pytest.approx(0.5e-3 / 2.7e6, rel=1e-12, abs=0)
    assert model.timing_jitter(0.3e-3, 0.4e-3, 2.7e6) == model.timing_jitter(0.4e-3, 0.3e-3, 2.7e6)


def comparator_tables(totals="comparator_totals", spectra="comparator_spectra"):
    return (noise_split.read_totals(CASES / totals, required=("onoise_total",)),
            model.read_table(CASES / spectra, ["inoise_spectrum", "onoise_spectrum"]))


def test_comparator_noise_takes_whole_devices_over_the_midband_gain():
    # 9, 12, 3 and 4 mV at the output over a gain of 50 at 100 kHz: not the parts of xm11, the other
    # blocks, the input-referred totals, or the gain at 1 kHz or 1 GHz
    assert model.comparator_noise(*comparator_tables()) == pytest.approx(math.sqrt(2.5) * 1e-2 / 50, rel=1e-9,
                                                                         abs=0)


@pytest.mark.parametrize("totals, spectra, message", [
    ("comparator_silent", "comparator_spectra", "no thermal noise"),
    ("comparator_nan", "comparator_spectra", "non-finite"),
    ("comparator_other", "comparator_spectra", "no device of the timing comparator"),
    ("comparator_totals", "comparator_saturated", "gain is 5 ")])
def test_bad_comparator_noise_tables(totals, spectra, message):
    with pytest.raises(ModelError, match=message):
        model.comparator_noise(*comparator_tables(totals, spectra))


RAMP_LOG = "start_ok = 1\nend_ok = 1\nu_off_mv = 2.0044\n" + "".join(
    f"delay_ns {rate} = {2.01 + 1.63 / math.sqrt(rate) - 2.0044 / rate:.6f}\n" for rate in model.RAMP_RATES)


def comparator_folder(tmp_path, totals="comparator_totals", spectra="comparator_spectra"):
    if totals:
        shutil.copy(CASES / totals, tmp_path / "comparator_noise_totals")
    if spectra:
        shutil.copy(CASES / spectra, tmp_path / "comparator_noise")
    return tmp_path


def test_comparator_parameters_with_noise(tmp_path):
    found = model.comparator_parameters(comparator_folder(tmp_path), RAMP_LOG)
    assert found["noise_v"] == pytest.approx(math.sqrt(2.5) * 1e-2 / 50, rel=1e-9, abs=0)
    assert found["b_ns"] == pytest.approx(1.63, rel=1e-4)
    assert found["u_off_mv"] == pytest.approx(2.0044)


@pytest.mark.parametrize("totals, spectra, message", [(None, "comparator_spectra", "no such noise table"),
                                                      ("comparator_totals", None, "no such simulator output"),
                                                      ("comparator_totals", "ac_garbled", "lacks inoise_spectrum")])
def test_comparator_deck_without_its_outputs_fails(tmp_path, totals, spectra, message):
    with pytest.raises(ModelError, match=message):
        model.comparator_parameters(comparator_folder(tmp_path, totals, spectra), RAMP_LOG)


def test_comparator_parameters_need_a_switching_ramp_deck(tmp_path):
    with pytest.raises(ModelError, match="does not switch"):
        model.comparator_parameters(comparator_folder(tmp_path), RAMP_LOG.replace("end_ok = 1", "end_ok = 0"))


def test_model_delay_adds_comparator_terms():
    path = LinearPath(2.7e6 / 6e-6, 0.030 / 6e-6)
    comparator = {"b_ns": 1.6, "tdmin_ns": 2.0, "u_off_mv": 2.0}
    rows = model.model_delays(path, comparator, [6e-6, 60e-6])
    assert rows[0]["slope"] == pytest.approx(2.7)
    assert rows[0]["delay"] == pytest.approx(51.5e-9 + 1e-9 * (2.0 + 1.6 / math.sqrt(2.7) - 2.0 / 2.7))
    assert rows[1]["delay"] == pytest.approx(51.5e-9 + 1e-9 * (2.0 + 1.6 / math.sqrt(27) - 2.0 / 27))


# netlist

def test_input_stage_from_netlist():
    devices, capacitors = model.input_stage((CASES / "preamp.spice").read_text())
    assert sorted(device["name"] for device in devices["inp"]) == ["x17", "x38"]
    assert sorted(device["name"] for device in devices["inn"]) == ["x2", "x25"]
    assert "pd=5.29" in [device for device in devices["inp"] if device["name"] == "x38"][0]["parameters"]
    names = {capacitor["name"]: capacitor["value"] for capacitor in capacitors}
    assert names == {"x46": None, "x102": None, "cw101": pytest.approx(1.09452e-15, rel=1e-9, abs=0),
                     "cw113": pytest.approx(20e-15, rel=1e-9, abs=0)}


def test_device_circuit_reads_each_side_at_its_own_drain():
    devices, _ = model.input_stage((CASES / "preamp.spice").read_text())
    voltages = {"tail": 0.307, "inp": 1.105, "inn": 1.105, "fp": 1.249, "fn": 1.249, "vss": 0.0}
    circuit, control = model.device_circuit(devices, voltages.__getitem__)
    assert "hsense0 sense0 0 vs0_fp 1" in circuit
    assert "hsense1 sense1 0 vs1_fn 1" in circuit
    assert "vs0_inp s0_inp 0 dc 1.105 ac 1" in circuit
    assert "noise v(sense1) vs1_inn dec 50 1k 1g" in control


def test_input_stage_without_input_devices():
    with pytest.raises(ModelError, match="no input device"):
        model.input_stage(".subckt preamp vdd vss inp inn outp outn\nR1 inp outn 5k\n.ends\n")


def test_spice_numbers():
    assert model.spice_number("5f") == pytest.approx(5e-15, rel=1e-9, abs=0)
    assert model.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert model.spice_number("2.03652e-14") == pytest.approx(2.03652e-14, rel=1e-9, abs=0)
    with pytest.raises(ModelError):
        model.spice_number("five")


# simulator output

def test_show_listing():
    table = model.read_show(CASES / "show_devices")
    assert model.lookup(table, "m.xpre.x38.", "devices")["cgg"] == pytest.approx(7.5e-15, rel=1e-9, abs=0)
    assert model.lookup(table, "m.xpre.x2.", "devices")["cgg"] == pytest.approx(7.65348e-15, rel=1e-9, abs=0)
    with pytest.raises(ModelError, match="0 entries"):
        model.lookup(table, "m.xpre.x3.", "devices")


def test_garbled_show_listing():
    with pytest.raises(ModelError, match="not a number"):
        model.read_show(CASES / "show_garbled")


@pytest.mark.parametrize("name, message", [("ac_garbled", "not a number"), ("ac_nan", "non-finite"),
                                           ("ac_truncated", "fewer than two"), ("ac_short_row", "2 fields"),
                                           ("no_such_file", "no such simulator output")])
def test_bad_tables(name, message):
    with pytest.raises(ModelError, match=message):
        model.read_table(CASES / name, ["pre_re", "pre_im"])


def test_table_lacking_a_column():
    with pytest.raises(ModelError, match="lacks cmp_re"):
        model.read_table(CASES / "ac_garbled", ["pre_re", "cmp_re"])


RAMP_NAMES = ["u_off_mv"] + [f"delay_ns {rate}" for rate in (3, 5, 10, 20, 40)]


def test_ramp_delay_missing():
    text = (CASES / "ramp_missing.log").read_text()
    with pytest.raises(ModelError, match="delay_ns 20 printed 0 times"):
        model.read_values(text, RAMP_NAMES, "ramp.log")


def test_ramp_delay_garbled():
    text = (CASES / "ramp_garbled.log").read_text()
    with pytest.raises(ModelError, match="not a number"):
        model.read_values(text, RAMP_NAMES, "ramp.log")


def test_ramp_without_crossing_stops_the_fit():
    values = model.read_values((CASES / "ramp_no_crossing.log").read_text(), RAMP_NAMES, "ramp.log")
    with pytest.raises(ModelError, match="no delay"):
        model.fit_comparator([3, 5, 10, 20, 40], [values[name] for name in RAMP_NAMES[1:]], values["u_off_mv"])


@pytest.mark.parametrize("name", ["timestep.log", "vector.log"])
def test_simulator_failure_in_log(name):
    with pytest.raises(ModelError, match="simulator failed"):
        model.check_log((CASES / name).read_text(), name)


def test_clean_log_passes():
    model.check_log("No. of Data Rows : 301\nNote: Simulation executed from .control section\n", "clean")


def test_missing_parameters(tmp_path):
    with pytest.raises(ModelError, match="no model parameters"):
        model.read_parameters(tmp_path / "model.json")
    (tmp_path / "model.json").write_text('{"frequency": [1, 2')
    with pytest.raises(ModelError, match="garbled"):
        model.read_parameters(tmp_path / "model.json")


def test_parameters_without_comparator_noise(tmp_path):
    keys = ["frequency", "pre_response", "post_response", "cmp_response", "dc_transfer", "sigma_v", "corner"]
    parameters = {key: 0 for key in keys}
    parameters["comparator"] = {"b_ns": 1.63, "tdmin_ns": 2.01, "u_off_mv": 2.0}
    (tmp_path / "model.json").write_text(json.dumps(parameters))
    with pytest.raises(ModelError, match="no comparator noise"):
        model.read_parameters(tmp_path / "model.json")


def test_bench_outside_signoff_fails():
    environment = {"PATH": "/usr/bin:/bin", "HOME": "/tmp"}
    result = subprocess.run([sys.executable, "-m", "ariel.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr

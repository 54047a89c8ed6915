import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ariel import measure

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(Path(__file__).parent / "make_cases.py"), str(tmp_path)], check=True)
    made = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    kept = sorted(path.relative_to(CASES) for path in CASES.rglob("*")
                  if path.is_file() and path.name != "detector_pulses.spice")
    assert made == kept
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_known_delays_and_walk():
    figures = measure.channel(CASES / "channel_faint_slow", VDD)
    assert figures["correct_shots"] == 7
    # delays 55.00 to 55.30 ns: half the spread is 150 ps
    assert figures["walk_ps"] == pytest.approx(150.0, abs=0.5)
    # lattice crossings 54.00 to 54.08 ns
    assert figures["linear_walk_ps"] == pytest.approx(40.0, abs=0.5)


def test_single_delay_is_exact():
    start, peak, edges, _ = measure.shot(CASES / "channel_faint_slow" / "timed_6u.txt", VDD)
    assert start == pytest.approx(100e-9, abs=1e-13)
    assert peak == pytest.approx(6e-6)
    assert len(edges) == 1
    assert edges[0] - start == pytest.approx(55.30e-9, abs=1e-12)


def test_walk_does_not_depend_on_which_shot_is_slow():
    faint = measure.channel(CASES / "channel_faint_slow", VDD)
    strong = measure.channel(CASES / "channel_strong_slow", VDD)
    assert faint["walk_ps"] == pytest.approx(strong["walk_ps"], abs=0.5)
    assert measure.walk([1.0, 2.0, 5.0]) == measure.walk([5.0, 2.0, 1.0]) == 2.0


def test_quiet_shot_with_an_edge_is_not_correct(tmp_path):
    folder = tmp_path / "channel"
    shutil.copytree(CASES / "channel_faint_slow", folder)
    shutil.copy(folder / "timed_6u.txt", folder / "quiet_1.5u.txt")
    assert measure.channel(folder, VDD)["correct_shots"] == 6


def test_missing_edge_leaves_walk_out(tmp_path):
    folder = tmp_path / "channel"
    shutil.copytree(CASES / "channel_faint_slow", folder)
    shutil.copy(folder / "quiet_1.5u.txt", folder / "timed_9.5u.txt")
    figures = measure.channel(folder, VDD)
    assert figures["correct_shots"] == 6
    assert "walk_ps" not in figures


def test_wake_up_after_a_late_miss():
    # 0.6 us is timed, 0.8 us is 700 ps off, so wake-up is 1.0 us
    assert measure.wake(CASES / "wake_late_miss", VDD)["wake_up_us"] == pytest.approx(1.0, abs=1e-6)


def test_wake_up_with_early_hit():
    # 80 ps off counts as timed
    assert measure.wake(CASES / "wake_early_hit", VDD)["wake_up_us"] == pytest.approx(0.8, abs=1e-6)


def test_output_set_before_the_pulse_is_not_timed():
    assert measure.wake(CASES / "wake_early_edge", VDD)["wake_up_us"] == pytest.approx(1.0, abs=1e-6)


def test_wake_up_order_does_not_matter():
    shots = [(1.0e-6, 55.2e-9), (0.4e-6, None), (0.8e-6, 56.0e-9), (0.6e-6, 55.2e-9), (1.2e-6, 55.2e-9)]
    assert measure.wake_up(55.2e-9, shots) == pytest.approx(1.0e-6)
    assert measure.wake_up(55.2e-9, list(reversed(shots))) == pytest.approx(1.0e-6)


def test_wake_up_beyond_the_grid_fails():
    with pytest.raises(measure.MeasureError, match="beyond the grid"):
        measure.wake_up(55.2e-9, [(1.8e-6, 55.2e-9), (2.0e-6, None)])


def test_negative_pulse_fails():
    with pytest.raises(measure.MeasureError, match="polarity"):
        measure.shot(CASES / "negative_pulse" / "timed_6u.txt", VDD)


def test_inverted_output_fails():
    with pytest.raises(measure.MeasureError, match="output is high"):
        measure.shot(CASES / "inverted_output" / "timed_6u.txt", VDD)


def test_truncated_record_fails():
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.shot(CASES / "truncated" / "timed_6u.txt", VDD)


def test_garbled_line_fails():
    with pytest.raises(measure.MeasureError, match=":41: not a number"):
        measure.shot(CASES / "garbled" / "timed_6u.txt", VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such waveform file"):
        measure.shot(tmp_path / "timed_6u.txt", VDD)
    with pytest.raises(measure.MeasureError, match="no timed or no quiet"):
        measure.channel(tmp_path, VDD)


def test_short_row_fails(tmp_path):
    lines = (CASES / "channel_faint_slow" / "timed_6u.txt").read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-1])
    path = tmp_path / "timed_6u.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.shot(path, VDD)


@pytest.mark.parametrize("label", ["strong_first", "faint_first"])
def test_each_pulse_starts_at_half_its_own_peak(label):
    starts, edges = measure.pulses(CASES / "two_pulses" / f"{label}.txt", VDD)
    assert starts == pytest.approx([100e-9, 400e-9], abs=1e-13)
    assert edges == pytest.approx([155e-9], abs=1e-13)


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 0.0, 2.0])
    assert list(measure.crossings(time, value, 1.0, rising=True)) == [0.5, 2.5]
    assert list(measure.crossings(time, value, 1.0, rising=False)) == [1.5]


def test_command_line_prints_figures(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ariel.measure", "channel"], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(CASES / "channel_faint_slow"), "SIGNOFF_VDD": "1.8",
                                 "PATH": "/usr/bin:/bin"}, cwd=Path(__file__).parent.parent)
    assert result.returncode == 0, result.stderr
    assert "walk_ps = 150" in result.stdout
    assert "correct_shots = 7" in result.stdout


def test_command_line_fails_on_a_missing_record(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ariel.measure", "channel"], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"},
                            cwd=Path(__file__).parent.parent)
    assert result.returncode == 1
    assert "=" not in result.stdout


def test_ambient_largest_shift_early_in_the_window():
    figures = measure.ambient(CASES / "ambient_early_moves", VDD)
    # shifts of +30, +20, +60 and -30 ps at 209 ns, +80 ps at 220 ns and -50 ps at 700 ns; the walk
    # spans 54.97 to 55.26 ns at 209 ns alone; wake shot 60 ps late
    assert figures["shift_ps"] == pytest.approx(80.0, abs=0.5)
    assert figures["walk_ps"] == pytest.approx(145.0, abs=0.5)
    assert figures["wake_shift_ps"] == pytest.approx(60.0, abs=0.5)


def test_ambient_largest_shift_late_in_the_window():
    figures = measure.ambient(CASES / "ambient_late_moves", VDD)
    # recorded in reverse order; -240 ps at 700 ns against +70 ps at 220 ns and at most +50 ps at 209 ns,
    # where the walk spans 55.00 to 55.22 ns, less than the half spread of the two shots at 700 ns; wake
    # shot 60 ps early
    assert figures["shift_ps"] == pytest.approx(240.0, abs=0.5)
    assert figures["walk_ps"] == pytest.approx(110.0, abs=0.5)
    assert figures["wake_shift_ps"] == pytest.approx(60.0, abs=0.5)


def ambient_with(tmp_path, replace=None, remove=()):
    folder = tmp_path / "ambient"
    shutil.copytree(CASES / "ambient_early_moves", folder)
    for name in remove:
        (folder / name).unlink()
    for name, record in (replace or {}).items():
        shutil.copy(CASES / "ambient_records" / record, folder / name)
    return folder


@pytest.mark.parametrize("remove, message", [
    ("ambient_8", "no twin without dc current at 6 uA 700"),
    ("ambient_9", "no twin with dc current at 6 uA 700"),
    ("ambient_1", "no twin without dc current at 60 uA 209"),
])
def test_ambient_shot_without_its_twin_fails(tmp_path, remove, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.ambient(ambient_with(tmp_path, remove=[remove]), VDD)


def test_ambient_twin_at_another_time_fails(tmp_path):
    folder = ambient_with(tmp_path, {"ambient_8": "twin_off.txt"})
    with pytest.raises(measure.MeasureError, match="no twin with dc current at 6 uA 690"):
        measure.ambient(folder, VDD)


def test_ambient_duplicate_shot_fails(tmp_path):
    folder = ambient_with(tmp_path, {"ambient_10": "duplicate.txt"})
    with pytest.raises(measure.MeasureError, match="a second shot of 6.00 uA on 5.00 uA dc 220"):
        measure.ambient(folder, VDD)


@pytest.mark.parametrize("record, message", [
    ("truncated.txt", "truncated"),
    ("garbled.txt", "not a number"),
    ("no_clear.txt", r"header lacks v\(clear\)"),
    ("clear_late.txt", "clear falls 0 times before the pulse"),
])
def test_ambient_broken_record_fails(tmp_path, record, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.ambient(ambient_with(tmp_path, {"ambient_7": record}), VDD)


def test_ambient_times_that_chain_into_no_group_fail():
    with pytest.raises(measure.MeasureError, match="no single group"):
        measure.window_groups([220e-9, 220.8e-9, 221.6e-9])
    assert measure.window_groups([700e-9, 209e-9, 220.4e-9, 220e-9]) == [[1], [3, 2], [0]]


def test_ambient_without_records_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no ambient shot records"):
        measure.ambient(tmp_path, VDD)


def test_hazards_clean_and_overload_shift():
    figures = measure.hazards(CASES / "hazards_clean", VDD)
    assert figures["false_edges"] == 0
    assert figures["overload_edges"] == 1
    assert figures["overload_shift_ps"] == pytest.approx(120.0, abs=0.5)
    assert figures["memory_shift_ps"] == pytest.approx(50.0, abs=0.5)


def test_hazards_edge_after_en_falls_is_false():
    figures = measure.hazards(CASES / "hazards_en_fall", VDD)
    assert figures["false_edges"] == 1
    # overload earlier than the 60 uA shot this time
    assert figures["overload_shift_ps"] == pytest.approx(120.0, abs=0.5)


def hazards_with_tail(tmp_path, name):
    folder = tmp_path / "hazards"
    shutil.copytree(CASES / "hazards_clean", folder)
    shutil.copy(CASES / "tail_arm" / f"{name}.txt", folder / "tail_arm.txt")
    return folder


@pytest.mark.parametrize("name, errors", [("swapped", 2), ("far", 2), ("twice", 1)])
def test_tail_arm_edge_must_be_the_strong_shots(tmp_path, name, errors):
    # each of these gives one edge or more after the 60 uA pulse, which counting alone let through
    assert measure.hazards(hazards_with_tail(tmp_path, name), VDD)["false_edges"] == errors


@pytest.mark.parametrize("name, message", [("truncated", "truncated"), ("garbled", ":61: not a number")])
def test_broken_tail_arm_record_fails(tmp_path, name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.hazards(hazards_with_tail(tmp_path, name), VDD)


def test_tail_arm_tolerance_about_the_expected_delay():
    starts = [100e-9, 400e-9]
    for offset, errors in [(1.5e-9, 0), (-1.5e-9, 0), (2.5e-9, 2), (-2.5e-9, 2)]:
        assert measure.tail_arm_errors(starts, [155e-9 + offset], 55e-9) == errors
    assert measure.tail_arm_errors(starts, [], 55e-9) == 1
    # the expected delay is taken from the 60 uA pulse's start, not the faint one's
    assert measure.tail_arm_errors(starts, [455e-9], 55e-9) == 2
    with pytest.raises(measure.MeasureError, match="expected two"):
        measure.tail_arm_errors(starts[:1], [155e-9], 55e-9)


def test_tail_arm_without_a_reference_is_wrong(tmp_path):
    folder = hazards_with_tail(tmp_path, "swapped")
    shutil.copy(CASES / "hazards_clean" / "clear_late.txt", folder / "strong.txt")
    shutil.copy(CASES / "hazards_clean" / "tail_arm.txt", folder / "tail_arm.txt")
    assert measure.hazards(folder, VDD)["false_edges"] == 1


def test_faint_lobe_against_arming_trip():
    figures = measure.channel(CASES / "channel_faint_slow", VDD)
    # 5.25 mV/uA at 6 uA over a 21 mV trip
    assert figures["lobe_mv"] == pytest.approx(31.5, abs=1e-6)
    assert figures["arming_trip_mv"] == pytest.approx(21.0, abs=1e-6)
    assert figures["lobe_margin"] == pytest.approx(1.5, abs=1e-6)


def test_lobe_is_the_faintest_shots_whatever_its_name(tmp_path):
    folder = tmp_path / "channel"
    shutil.copytree(CASES / "channel_strong_slow", folder)
    (folder / "timed_6u.txt").rename(folder / "timed_0.txt")
    (folder / "timed_60u.txt").rename(folder / "timed_zz.txt")
    assert measure.channel(folder, VDD)["lobe_mv"] == pytest.approx(31.5, abs=1e-6)


def test_swapped_comparator_inputs_fail(tmp_path):
    folder = tmp_path / "channel"
    shutil.copytree(CASES / "channel_faint_slow", folder)
    shutil.copy(CASES / "swapped_inputs" / "timed_6u.txt", folder / "timed_6u.txt")
    with pytest.raises(measure.MeasureError, match="first lobe is negative"):
        measure.channel(folder, VDD)


def test_record_without_comparator_inputs_fails(tmp_path):
    folder = tmp_path / "channel"
    shutil.copytree(CASES / "channel_faint_slow", folder)
    shutil.copy(CASES / "truncated" / "timed_6u.txt", folder / "timed_6u.txt")
    with pytest.raises(measure.MeasureError, match="header lacks cmp"):
        measure.channel(folder, VDD)


def test_arming_trip_from_both_edges_of_the_triangle():
    # arm rises at 21.2 mV and falls at 20.8 mV
    assert measure.arming_trip(CASES / "channel_faint_slow" / "arming_ramp") == pytest.approx(21.0, abs=1e-6)


@pytest.mark.parametrize("name, message", [("garbled", ":41: not a number"), ("never", "rises 0 and falls 0"),
                                           ("twice", "rises 2 and falls 2"), ("high_at_start", "high at an end"),
                                           ("lagging", "21 mV up and 15 mV down"),
                                           ("swapped", "high at an end"), ("absent", "no such waveform file")])
def test_broken_arming_triangle_fails(tmp_path, name, message):
    folder = tmp_path / "channel"
    shutil.copytree(CASES / "channel_faint_slow", folder)
    (folder / "arming_ramp").unlink()
    if name != "absent":
        shutil.copy(CASES / "arming_trip" / name, folder / "arming_ramp")
    with pytest.raises(measure.MeasureError, match=message):
        measure.channel(folder, VDD)


def test_operating_point_from_the_transient_fallback_fails(tmp_path):
    folder = tmp_path / "channel"
    shutil.copytree(CASES / "channel_faint_slow", folder)
    shutil.copy(CASES / "arming_trip" / "fallback.log", folder / "run.log")
    with pytest.raises(measure.MeasureError, match=r"run.log:4: an operating point converged only through"):
        measure.channel(folder, VDD)


def test_channel_without_its_simulator_log_fails(tmp_path):
    folder = tmp_path / "channel"
    shutil.copytree(CASES / "channel_faint_slow", folder)
    (folder / "run.log").unlink()
    with pytest.raises(measure.MeasureError, match="no such simulator log"):
        measure.channel(folder, VDD)

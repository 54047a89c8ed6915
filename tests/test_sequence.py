import numpy as np
import pytest

from ariel import sequence
from ariel.measure import MeasureError

VDD = 1.8
END = 4.4e-6


def level(edges, grid, edge=1e-9):
    """A logic signal on the grid that toggles at each time of edges (each the 50 % point), low first."""
    points = [(0.0, 0.0)]
    high = False
    for at in edges:
        start, stop = (0.0, VDD) if not high else (VDD, 0.0)
        points += [(at - edge / 2, start), (at + edge / 2, stop)]
        high = not high
    points.append((END, VDD if high else 0.0))
    times, values = zip(*points)
    return np.interp(grid, times, values)


def write_record(folder, done=(2.11e-6, 4.21e-6), hit=(2.11e-6, 4.21e-6), clear=(1.33e-6, 1.45e-6, 3.43e-6, 3.55e-6),
                 fire=(1.67e-6, 1.71e-6, 3.77e-6, 3.81e-6), pulse=1.75e-6, signals=None):
    grid = np.unique(np.concatenate([np.arange(0.0, END, 0.5e-9), [END]]))
    strobes = [at for rise in done for at in (rise, rise + 20e-9)]
    current = np.interp(grid, [0, pulse - 1e-9, pulse + 1e-9, pulse + 39e-9, pulse + 41e-9, END],
                        [0, 0, 20e-6, 20e-6, 0, 0])
    waves = {"i(vsense)": current, "v(out)": level([1.80e-6, 2.11e-6], grid),
             "v(en)": level([0.13e-6, 2.11e-6, 2.23e-6, 4.21e-6], grid), "v(clear)": level(clear, grid),
             "v(fire)": level(fire, grid), "v(done)": level(strobes, grid), "v(hit)": level(hit, grid)}
    names = sequence.SIGNALS if signals is None else signals
    columns = [grid, *(waves[name] for name in names)]
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    (folder / sequence.RECORD).write_text("\n".join(lines) + "\n")


def test_hit_then_miss(tmp_path):
    write_record(tmp_path)
    figures = sequence.sequence(tmp_path, VDD, [True, False])
    assert figures["wrong_reports"] == 0
    assert figures["clear_ns"] == pytest.approx(120.0, abs=1e-3)
    assert figures["trigger_after_clear_ns"] == pytest.approx(220.0, abs=1e-3)
    assert figures["pulse_after_clear_ns"] == pytest.approx(300.0, abs=1e-3)
    assert figures["pulse_after_trigger_ns"] == pytest.approx(80.0, abs=1e-3)


@pytest.mark.parametrize("fire", [(1.67e-6, 1.71e-6, 3.80e-6, 3.84e-6), (1.70e-6, 1.74e-6, 3.77e-6, 3.81e-6)])
def test_trigger_least_of_two_shots(tmp_path, fire):
    write_record(tmp_path, fire=fire)
    assert sequence.sequence(tmp_path, VDD, [True, False])["trigger_after_clear_ns"] == pytest.approx(220.0, abs=1e-3)


def test_trigger_after_clear_pairs_each_trigger_with_its_own_clear():
    assert sequence.trigger_after_clear([1.45e-6, 3.55e-6], [1.67e-6, 3.80e-6]) == pytest.approx(220e-9)
    assert sequence.trigger_after_clear([1.45e-6, 3.55e-6], [1.70e-6, 3.77e-6]) == pytest.approx(220e-9)
    assert sequence.trigger_after_clear([1.45e-6], [1.67e-6, 3.77e-6]) is None
    assert sequence.trigger_after_clear([3.55e-6], [1.67e-6, 3.77e-6]) is None
    assert sequence.trigger_after_clear([1.45e-6, 3.55e-6], []) is None


@pytest.mark.parametrize("fire", [(), (1.40e-6, 1.44e-6, 3.77e-6, 3.81e-6), (1.67e-6, 1.71e-6, 1.90e-6, 1.94e-6)])
def test_trigger_without_its_own_clear(tmp_path, capsys, fire):
    write_record(tmp_path, fire=fire)
    figures = sequence.sequence(tmp_path, VDD, [True, False])
    assert "trigger_after_clear_ns" not in figures
    assert "trigger_after_clear_ns not computed" in capsys.readouterr().out


def test_no_trigger_before_pulse(tmp_path, capsys):
    write_record(tmp_path, fire=(1.80e-6, 1.84e-6, 3.77e-6, 3.81e-6))
    figures = sequence.sequence(tmp_path, VDD, [True, False])
    assert "pulse_after_trigger_ns" not in figures
    assert "pulse_after_trigger_ns not computed" in capsys.readouterr().out


def test_record_without_trigger(tmp_path):
    write_record(tmp_path, signals=[name for name in sequence.SIGNALS if name != "v(fire)"])
    with pytest.raises(MeasureError, match="v\\(fire\\)"):
        sequence.sequence(tmp_path, VDD, [True, False])


def test_swapped_expectation_counts_both(tmp_path):
    write_record(tmp_path)
    assert sequence.sequence(tmp_path, VDD, [False, True])["wrong_reports"] == 2


def test_missing_and_extra_done(tmp_path):
    write_record(tmp_path, done=(2.11e-6,))
    assert sequence.sequence(tmp_path, VDD, [True, False])["wrong_reports"] == 1
    write_record(tmp_path, done=(2.11e-6, 4.21e-6, 4.3e-6))
    assert sequence.sequence(tmp_path, VDD, [True, False])["wrong_reports"] == 1


def test_hit_lost_before_done(tmp_path):
    write_record(tmp_path, hit=())
    assert sequence.sequence(tmp_path, VDD, [True, False])["wrong_reports"] == 1


def test_no_clear_before_pulse(tmp_path, capsys):
    write_record(tmp_path, clear=(3.43e-6, 3.55e-6))
    figures = sequence.sequence(tmp_path, VDD, [True, False])
    assert "pulse_after_clear_ns" not in figures
    assert "not computed" in capsys.readouterr().out


def test_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        sequence.sequence(tmp_path, VDD, [True, False])


def test_usage(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sequence.main(["sequence", "hit", "maybe"]) == 2
    assert sequence.main(["sequence", "hit", "miss"]) == 1

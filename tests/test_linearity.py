import numpy as np
import pytest

from ariel import linearity
from ariel.measure import MeasureError

GAIN = 1.25
DELAY = 8e-9
DEVICE = "@m.xpost.xm2a.msky130_fd_pr__nfet_01v8"
OTHER = "@m.xpost.xm1b.msky130_fd_pr__nfet_01v8_lvt"


def triangle(time, peak):
    """Input rising to +peak at 1.1 us, falling to -peak at 3.1 us, back to 0 at 4.1 us."""
    return np.interp(time, [0, 100e-9, 1.1e-6, 3.1e-6, 4.1e-6], [0, 0, peak, -peak, 0])


def record(tmp_path, compression=0.0, peak=0.75, gain=GAIN, margins=(0.2, 0.3), offsets=(0.0, 0.0)):
    time = np.linspace(0, 4.2e-6, 8401)
    vin = triangle(time, peak) + offsets[0]
    earlier = triangle(time - DELAY, peak)
    vout = gain * earlier * (1 - compression * earlier ** 2) + offsets[1]
    # the first device loses margin as the output rises, the second as it falls
    vds_first = margins[0] + 0.5 - 0.2 * vout
    vds_second = margins[1] + 0.5 + 0.2 * vout
    columns = {"time": time, "vin": vin, "vout": vout,
               f"{DEVICE}[vds]": vds_first, f"{DEVICE}[vdsat]": np.full_like(time, 0.5),
               f"{OTHER}[vds]": vds_second, f"{OTHER}[vdsat]": np.full_like(time, 0.5)}
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    (tmp_path / "linearity").write_text("\n".join(lines) + "\n")
    (tmp_path / "small_signal.txt").write_text(f"gain_mid = {GAIN}\n")
    return tmp_path


def test_linear_record_reads_zero(tmp_path):
    figures = linearity.measure(record(tmp_path))
    assert figures["linearity_error_pct"] == pytest.approx(0, abs=0.01)


def test_known_cubic_compression(tmp_path):
    # out = 1.25 u (1 - 0.05 u^2): at 0.8 V out, u = 0.654 V and the gain is 2.14 % low
    figures = linearity.measure(record(tmp_path, compression=0.05))
    assert figures["linearity_error_pct"] == pytest.approx(2.14, abs=0.02)


@pytest.mark.parametrize("offsets", [(0.003, 0.0), (0.0, -0.004), (-0.002, 0.005)])
def test_offsets_at_rest_are_taken_out(tmp_path, offsets):
    figures = linearity.measure(record(tmp_path, compression=0.05, offsets=offsets))
    assert figures["linearity_error_pct"] == pytest.approx(2.14, abs=0.02)


def test_gain_off_by_two_is_seen(tmp_path):
    figures = linearity.measure(record(tmp_path, gain=2 * GAIN, peak=0.4))
    assert figures["linearity_error_pct"] == pytest.approx(100, abs=0.5)


def test_inverted_output_fails(tmp_path):
    # an inverted output rises where the input falls, so the ramp has no falling output crossing
    with pytest.raises(MeasureError):
        linearity.measure(record(tmp_path, gain=-GAIN))


def test_output_ahead_of_input_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / "linearity"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    # swap the two records, so that the output leads
    for row in rows:
        row[1], row[2] = row[2], row[1]
    path.write_text("\n".join([" ".join(header)] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError):
        linearity.measure(tmp_path)


def test_short_swing_fails(tmp_path):
    with pytest.raises(MeasureError):
        linearity.measure(record(tmp_path, peak=0.5))


@pytest.mark.parametrize("margins, device", [((0.02, 0.05), "xpost.xm2a"), ((0.05, 0.02), "xpost.xm1b")])
def test_least_headroom_in_either_order(tmp_path, margins, device, capsys):
    figures = linearity.measure(record(tmp_path, margins=margins))
    # each margin shrinks by 0.2 x 0.9 V at its own end of the headroom window
    assert figures["headroom_mv"] == pytest.approx(1000 * (min(margins) - 0.18), abs=0.5)
    assert device in capsys.readouterr().out


def test_swing_short_of_the_headroom_window_fails(tmp_path):
    # 0.875 V out covers the linearity swing but not the 0.9 V peak that headroom is judged to
    with pytest.raises(MeasureError, match="not \\+-0.9 V"):
        linearity.measure(record(tmp_path, peak=0.7))


def test_missing_small_signal_fails(tmp_path):
    record(tmp_path)
    (tmp_path / "small_signal.txt").unlink()
    with pytest.raises(MeasureError):
        linearity.measure(tmp_path)


def test_garbled_small_signal_fails(tmp_path):
    record(tmp_path)
    (tmp_path / "small_signal.txt").write_text("gain_mid = 1.2x\n")
    with pytest.raises(MeasureError):
        linearity.measure(tmp_path)


def test_truncated_record_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / "linearity"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2000] + [lines[2000][:40]]) + "\n")
    with pytest.raises(MeasureError):
        linearity.measure(tmp_path)


def test_device_without_vdsat_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / "linearity"
    text = path.read_text().replace(f"{OTHER}[vdsat]", "other")
    path.write_text(text)
    with pytest.raises(MeasureError):
        linearity.measure(tmp_path)


def test_main_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linearity.main(["linearity"]) == 2

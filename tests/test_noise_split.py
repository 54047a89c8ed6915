import pytest

from ariel import noise_split

TABLE = """inoise_total = 1.0e-05
noise_scale = {scale}
onoise_total = 5.0e-04
onoise_total.m.xpre.x0.msky130_fd_pr__pfet_01v8_lvt = {mos}
onoise_total.m.xpre.x0.msky130_fd_pr__pfet_01v8_lvt.id = 2.9e-05
onoise_total.m.xpre.x0.msky130_fd_pr__pfet_01v8_lvt.1overf = 1.0e-06
onoise_total_r.xpre.x12.x0.rbody = {body}
onoise_total_r.xpre.x12.x0.rbody_thermal = {body}
onoise_total_r.xpre.x12.x0.rhead = 0.0e+00
onoise_total.m.xpost.xm1a.msky130_fd_pr__nfet_01v8 = 4.0e-04
onoise_total_r.xpost.xrl1.rbody = 1.0e-04
"""


def write(tmp_path, scale=100.0, mos=3.0e-10, body=4.0e-10):
    path = tmp_path / "noise_totals.txt"
    path.write_text(TABLE.format(scale=scale, mos=mos, body=body))
    return path


def test_known_split(tmp_path):
    figures = noise_split.split(noise_split.read_totals(write(tmp_path)))
    assert figures["input_noise_pa"] == pytest.approx(5.0e6)
    # preamplifier: sqrt(3^2 + 4^2) = 5 in 1e-10 V, over a scale of 100
    assert figures["preamp_pa"] == pytest.approx(5.0)
    assert figures["preamp_resistors_pa"] == pytest.approx(4.0)


def test_scale_divides(tmp_path):
    figures = noise_split.split(noise_split.read_totals(write(tmp_path, scale=200.0)))
    assert figures["preamp_pa"] == pytest.approx(2.5)


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_split.main(["noise_split"]) == 0
    assert "input_noise_pa = 5e+06" in capsys.readouterr().out


def test_silent_resistors_withhold_the_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path, body=1.0e-11)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_split.main(["noise_split"]) == 1
    assert "input_noise_pa" not in capsys.readouterr().out


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_split.main(["noise_split"]) == 1
    assert "input_noise_pa" not in capsys.readouterr().out


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "noise_totals.txt"
    path.write_text(TABLE.format(scale="x1", mos=3e-10, body=4e-10))
    with pytest.raises(noise_split.NoiseError, match="not a number"):
        noise_split.read_totals(path)


def test_no_preamp_fails(tmp_path):
    path = tmp_path / "noise_totals.txt"
    path.write_text(TABLE.format(scale=100.0, mos=3e-10, body=4e-10).replace(".xpre.", ".xother."))
    with pytest.raises(noise_split.NoiseError, match="no preamplifier"):
        noise_split.split(noise_split.read_totals(path))

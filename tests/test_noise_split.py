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
onoise_total.m.xpost.xm1a.msky130_fd_pr__nfet_01v8 = {post_mos}
onoise_total.m.xpost.xm1a.msky130_fd_pr__nfet_01v8.id = 5.9e-10
onoise_total_r.xpost.xrl1a.rbody = {post_body}
onoise_total_r.xpost.xrl1a.rbody_thermal = {post_body}
onoise_total_r.xpost.xrl1a.rhead = 0.0e+00
"""


def table(scale=100.0, mos=3.0e-10, body=4.0e-10, post_mos=6.0e-10, post_body=8.0e-10):
    return TABLE.format(scale=scale, mos=mos, body=body, post_mos=post_mos, post_body=post_body)


def write(tmp_path, **values):
    path = tmp_path / "noise_totals.txt"
    path.write_text(table(**values))
    return path


def test_known_split(tmp_path):
    figures = noise_split.split(noise_split.read_totals(write(tmp_path)))
    assert figures["input_noise_pa"] == pytest.approx(5.0e6)
    # preamplifier: sqrt(3^2 + 4^2) = 5 in 1e-10 V, over a scale of 100
    assert figures["preamp_pa"] == pytest.approx(5.0)
    assert figures["preamp_resistors_pa"] == pytest.approx(4.0)
    # post amplifier: sqrt(6^2 + 8^2) = 10, its parts (.id, _thermal) not counted again
    assert figures["postamp_pa"] == pytest.approx(10.0)


def test_unequal_shares_in_both_orders(tmp_path):
    figures = noise_split.split(noise_split.read_totals(write(tmp_path, mos=6.0e-10, body=8.0e-10,
                                                               post_mos=3.0e-10, post_body=4.0e-10)))
    assert figures["preamp_pa"] == pytest.approx(10.0)
    assert figures["postamp_pa"] == pytest.approx(5.0)


def test_scale_divides(tmp_path):
    figures = noise_split.split(noise_split.read_totals(write(tmp_path, scale=200.0)))
    assert figures["preamp_pa"] == pytest.approx(2.5)


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_split.main(["noise_split"]) == 0
    out = capsys.readouterr().out
    assert "input_noise_pa = 5e+06" in out
    assert "contribution of the post amplifier: 10 pA/rtHz" in out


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
    path.write_text(table(scale="x1"))
    with pytest.raises(noise_split.NoiseError, match="not a number"):
        noise_split.read_totals(path)


def test_no_preamp_fails(tmp_path):
    path = tmp_path / "noise_totals.txt"
    path.write_text(table().replace(".xpre.", ".xother."))
    with pytest.raises(noise_split.NoiseError, match="no preamplifier"):
        noise_split.split(noise_split.read_totals(path))


def test_no_postamp_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "noise_totals.txt"
    path.write_text(table().replace(".xpost.", ".xother."))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_split.main(["noise_split"]) == 1
    assert "input_noise_pa" not in capsys.readouterr().out


def test_garbled_postamp_value_fails(tmp_path):
    path = tmp_path / "noise_totals.txt"
    path.write_text(table(post_body="8.0e-1O"))
    with pytest.raises(noise_split.NoiseError, match="not a number"):
        noise_split.read_totals(path)

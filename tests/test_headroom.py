import pytest

from ariel import headroom

TABLE = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xpre.xm5p.msky130_ m.xpre.xm1p.msky130_ m.xpost.xm1a.msky13
      model xpre.xm5p:plowvt_mo xpre.xm1p:nlowvt_mo xpost.xm1a:nshort_mo
          l               3.5e-07                 3e-07               3.5e-07
         id              -0.0002                0.0006              0.0001
        vds             -{first_vds}              0.8                0.01
      vdsat             -0.25                  0.2                0.3

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xpre.xmpd5.msky130 m.xpre.x14.msky130_f m.xpre.x21.msky130_f
      model xpre.xmpd5:nshort_mo xpre.x14:nshort_mod xpre.x21:nshort_mod
          l               1.5e-07               2.6e-07                 1e-06
         id               1.2e-12               0.00026              -3.1e-13
        vds                 1e-09              {second_vds}                0
      vdsat                  0.05                  0.15                 0.14
"""


def write(tmp_path, first_vds, second_vds):
    path = tmp_path / "headroom.txt"
    path.write_text(TABLE.format(first_vds=first_vds, second_vds=second_vds))
    return path


def test_least_margin_of_the_preamp_only(tmp_path):
    # xm5p 0.32 - 0.25, x14 0.30 - 0.15; the post amplifier, the switch and the dummy are lower but excluded
    margin, device = headroom.least(headroom.read_table(write(tmp_path, 0.32, 0.30)))
    assert margin == pytest.approx(0.07)
    assert device == "m.xpre.xm5p.msky130_"


def test_worst_in_either_block(tmp_path):
    margin, device = headroom.least(headroom.read_table(write(tmp_path, 0.50, 0.20)))
    assert margin == pytest.approx(0.05)
    assert device == "m.xpre.x14.msky130_f"


def test_negative_margin_kept(tmp_path):
    margin, _ = headroom.least(headroom.read_table(write(tmp_path, 0.20, 0.30)))
    assert margin == pytest.approx(-0.05)


def test_main_prints_millivolts(tmp_path, monkeypatch, capsys):
    write(tmp_path, 0.32, 0.30)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert headroom.main(["headroom"]) == 0
    assert "headroom_mv = 70" in capsys.readouterr().out


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert headroom.main(["headroom"]) == 1
    assert "headroom_mv" not in capsys.readouterr().out


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "headroom.txt"
    path.write_text(TABLE.format(first_vds=0.32, second_vds="nan?"))
    with pytest.raises(headroom.HeadroomError, match="not a number"):
        headroom.read_table(path)


def test_no_preamp_device_fails(tmp_path):
    path = tmp_path / "headroom.txt"
    path.write_text(TABLE.format(first_vds=0.32, second_vds=0.3).replace("m.xpre.", "m.xother."))
    with pytest.raises(headroom.HeadroomError, match="no device"):
        headroom.least(headroom.read_table(path))

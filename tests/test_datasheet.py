import pytest

from ariel import datasheet

SPEC = {"name": "walk", "figure": "channel.walk_ps", "max": 200, "unit": "ps"}


def values(*pairs):
    return [("walk", where, value, "ps") for where, value in pairs]


def test_corners_give_min_typ_max():
    line = datasheet.summarise(SPEC, values(("tt", 60.96), ("slow", 178.22), ("fast", 79.26)), "models")
    assert line[1:4] == ("61.0", "61.0", "178.2")
    assert line[4] is True
    assert line[0] == "mixed"


def test_bench_without_a_view_fails():
    spec = dict(SPEC, figure="unknown_bench.walk_ps")
    with pytest.raises(datasheet.TableError, match="no view known"):
        datasheet.summarise(spec, values(("tt", 60.96)), "models")


def test_block_configuration_is_extracted():
    spec = dict(SPEC, figure="lattice_match.walk_change_ps", max=4)
    assert datasheet.summarise(spec, values(("tt", 1.35)), "analog")[0] == "extracted"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    pairs = [("tt", 50.5), ("slow", 250.5), ("fast", 20.5)][::order]
    line = datasheet.summarise(SPEC, values(*pairs), "models")
    assert line[1] == "20.5" and line[3] == "250.5" and line[2] == "50.5"
    assert line[4] is False


def test_samples_give_mean_and_spread():
    spec = dict(SPEC, name="walk_mismatch", figure="detector_mc.walk_ps", samples=30, max=1000)
    pairs = [(f"tt sample {index}", value) for index, value in enumerate([100.5, 300.5, 200.5], start=1)]
    line = datasheet.summarise(spec, values(*pairs), "models")
    assert line[0] == "mismatch"
    assert line[1:4] == ("100.5", "200.5", "300.5")


def test_unknown_corner_fails():
    with pytest.raises(datasheet.TableError):
        datasheet.summarise(SPEC, values(("hot", 10.0)), "models")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.TableError):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nwalk,tt,fast,ps,schematic\n")
    with pytest.raises(datasheet.TableError):
        datasheet.read_values(path)


def test_statistic_row_takes_its_one_value():
    spec = dict(SPEC, name="tcomp_offset_sigma", samples=30, statistic="sigma", max=1.5, unit="mV")
    line = datasheet.summarise(spec, values(("tt, sigma of 30 samples", 0.98)), "models")
    assert line[2] == "0.980" and line[4] is True


def test_statistic_row_with_many_values_fails():
    spec = dict(SPEC, name="tcomp_offset_sigma", samples=30, statistic="sigma", max=1.5, unit="mV")
    with pytest.raises(datasheet.TableError):
        datasheet.summarise(spec, values(("tt sample 1", 0.5), ("tt sample 2", 1.5)), "models")

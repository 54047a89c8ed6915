import pytest

from ariel import pulses


def test_detector_pulses_come_from_the_current_netlists():
    assert pulses.TARGET.is_file(), "tests/cases/detector_pulses.spice is missing: run make pulses"
    assert pulses.recorded_hash() == pulses.netlist_hash(), "detector pulses are stale: run make pulses"


def test_hash_ignores_xschem_path_comments(tmp_path):
    for path in pulses.netlist_files(pulses.ROOT):
        target = tmp_path / path.relative_to(pulses.ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        text = path.read_text().replace(str(pulses.ROOT), "/elsewhere")
        target.write_text(text)
    assert pulses.netlist_hash(tmp_path) == pulses.netlist_hash()


def test_hash_sees_a_changed_device(tmp_path):
    for path in pulses.netlist_files(pulses.ROOT):
        target = tmp_path / path.relative_to(pulses.ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(path.read_text())
    lattice = tmp_path / "build" / "xschem" / "rc_lattice.spice"
    lattice.write_text(lattice.read_text().replace("L=", "L=1", 1))
    assert pulses.netlist_hash(tmp_path) != pulses.netlist_hash()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make netlist"):
        pulses.netlist_hash(tmp_path)


def test_file_without_hash_fails(tmp_path):
    path = tmp_path / "pulses.spice"
    path.write_text("* no hash here\n")
    with pytest.raises(ValueError, match="no netlist hash"):
        pulses.recorded_hash(path)

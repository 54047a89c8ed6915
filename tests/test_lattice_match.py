import numpy as np
import pytest

from ariel import lattice_match, measure

START = 100e-9
STEP = 0.1e-9


def write_shot(path, amplitude, test_crossing, reference_crossing):
    """A photodiode pulse at START and two comparator inputs that peak 20 ns later and fall through zero
    at the given times after START, straight lines between the corners; None stays positive."""
    time = np.arange(0, 200e-9 + STEP / 2, STEP)
    current = np.interp(time, [0, START - 1e-9, START + 1e-9, START + 39e-9, START + 41e-9, 1],
                        [0, 0, amplitude, amplitude, 0, 0])

    def lobe(crossing):
        if crossing is None:
            return np.interp(time, [0, START, START + 20e-9, START + 90e-9], [0, 0, 0.1, 0.02])
        return np.interp(time, [0, START, START + 20e-9, START + crossing, START + 90e-9],
                         [0, 0, 0.1, 0, -0.05])
    rows = ["time i(vsense_test) test reference"]
    rows += [f"{t:.6e} {i:.6e} {a:.9e} {b:.9e}"
             for t, i, a, b in zip(time, current, lobe(test_crossing), lobe(reference_crossing))]
    path.write_text("\n".join(rows) + "\n")


def test_known_walk_change(tmp_path):
    # spreads of -1.0 ns under test and -0.8 ns on the schematic
    write_shot(tmp_path / "shot_6u", 6e-6, 51.0e-9, 50.5e-9)
    write_shot(tmp_path / "shot_60u", 60e-6, 50.0e-9, 49.7e-9)
    figures = lattice_match.figures(tmp_path)
    assert figures["walk_test_ps"] == pytest.approx(500.0, abs=0.01)
    assert figures["walk_schematic_ps"] == pytest.approx(400.0, abs=0.01)
    assert figures["walk_change_ps"] == pytest.approx(100.0, abs=0.01)


def test_same_lattice_changes_nothing(tmp_path):
    write_shot(tmp_path / "shot_6u", 6e-6, 51.0e-9, 51.0e-9)
    write_shot(tmp_path / "shot_60u", 60e-6, 50.0e-9, 50.0e-9)
    assert lattice_match.figures(tmp_path)["walk_change_ps"] == 0


def test_missing_record_fails(tmp_path):
    write_shot(tmp_path / "shot_6u", 6e-6, 51.0e-9, 50.5e-9)
    with pytest.raises(measure.MeasureError, match="shot_60u"):
        lattice_match.figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_shot(tmp_path / "shot_6u", 6e-6, 51.0e-9, 50.5e-9)
    write_shot(tmp_path / "shot_60u", 60e-6, 50.0e-9, 49.7e-9)
    lines = (tmp_path / "shot_60u").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "shot_60u").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        lattice_match.figures(tmp_path)


def test_record_without_a_crossing_fails(tmp_path):
    write_shot(tmp_path / "shot_6u", 6e-6, 51.0e-9, 50.5e-9)
    write_shot(tmp_path / "shot_60u", 60e-6, None, 49.7e-9)
    with pytest.raises(measure.MeasureError, match="never crosses zero"):
        lattice_match.figures(tmp_path)


def test_reference_channel_calls_the_schematic_lattice(tmp_path):
    text = lattice_match.reference(tmp_path).read_text().lower()
    for name in ("rc_lattice", "detector", "ariel_channel"):
        assert f".subckt {name}_reference " in text
        assert f".subckt {name} " not in text
    assert ".include" not in text
    assert " rc_lattice_reference\n" in text
    assert " detector_reference\n" in text


def test_netlist_without_the_subcircuits_fails():
    with pytest.raises(measure.MeasureError, match="defines none"):
        lattice_match.renamed(".subckt postamp a b\n.ends\n", "postamp.spice")

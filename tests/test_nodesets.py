import pytest

from ariel import nodesets, pulses

LISTING = """vdd = 1.8000000000e+00
out = 4.6412969089e-09
xdut.pre_p = 1.1034653152e+00
xdut.eq = 4.6412964111e-09
xdut.ib_tcomp = 6.3894628747e-01
xdut.xbias.nb = 7.5842643451e-01
xdut.xdetector.xtcomp.o1p = 1.2500000000e+00
xdut.xdetector.xgate.window = 3.1782200000e-09
xdut.xwake.ramp = 1.7000000000e+00
xdut.xpreamp.a_12_34# = 1.0000000000e+00
"""


def listing(tmp_path, text=LISTING):
    path = tmp_path / "operating_point.txt"
    path.write_text(text)
    return path


def test_analog_nodes_are_chosen_and_logic_left_out(tmp_path):
    chosen = nodesets.channel_nodes(nodesets.read_operating_point(listing(tmp_path)))
    assert chosen == {"xdut.pre_p": pytest.approx(1.1034653152), "xdut.ib_tcomp": pytest.approx(0.63894628747),
                      "xdut.xbias.nb": pytest.approx(0.75842643451),
                      "xdut.xdetector.xtcomp.o1p": pytest.approx(1.25)}


def test_operating_point_without_the_detector_fails(tmp_path):
    values = nodesets.read_operating_point(listing(tmp_path, "xdut.xbias.nb = 0.75\n"))
    with pytest.raises(nodesets.NodesetError, match="no node of the detector"):
        nodesets.channel_nodes(values)


@pytest.mark.parametrize("text, message", [("xdut.xbias.nb = 0.7q5\n", ":1: not a number"),
                                           ("xdut.xbias.nb 0.75\n", ":1: not a 'name = value' line"),
                                           ("\n", "empty operating point")])
def test_garbled_listing_fails(tmp_path, text, message):
    with pytest.raises(nodesets.NodesetError, match=message):
        nodesets.read_operating_point(listing(tmp_path, text))


def test_missing_listing_fails(tmp_path):
    with pytest.raises(nodesets.NodesetError, match="no operating point"):
        nodesets.read_operating_point(tmp_path / "operating_point.txt")


def test_guesses_come_from_the_current_netlists():
    path = nodesets.CHANNEL
    assert path.is_file(), f"{path.name} is missing: run make nodesets"
    assert pulses.recorded_hash(path) == pulses.netlist_hash(), f"{path.name} is stale: run make nodesets"

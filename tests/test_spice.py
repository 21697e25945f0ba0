import pytest

from pulse_rails import spice
from pulse_rails.spice import SpiceError


@pytest.mark.parametrize("text, status", [
    ("Circuit: bench\nError: unknown subckt: xdut a a_n y y_n pc1 vdd vss pr_2n2n2p_inv_1\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09\nsimulation(s) aborted\n", 0),
    (" .meas tran y_last max par('time*(v(y) < 1.5*vdd)') failed!\n", 0),
    ("Undefined parameter [t_edge]\n", 0),
    ("ngspice-45 done\n", 1),
])
def test_ngspice_error_fails(text, status):
    with pytest.raises(SpiceError):
        spice.check_output(text, status)


def test_ngspice_clean_run_passes():
    spice.check_output("Circuit: * four-phase bench\nNo. of Data Rows : 14816\nngspice-45 done\n", 0)


def test_locked_corners_typical_first():
    corners = spice.locked_corners()
    assert [corner.process for corner in corners] == ["tt", "ss"]
    assert corners[0].vdd == 1.2 and corners[1].temp == 125


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = 'typ'\n", "kind = [\n"],
                         ids=["no-corner", "no-process", "garbled"])
def test_unreadable_corners_fail(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(SpiceError, match="corners"):
        spice.locked_corners(limits)


def test_unknown_corner_fails():
    with pytest.raises(SpiceError, match="nokit_corner"):
        spice.corner("nokit_corner")


def test_unknown_kit_fails():
    with pytest.raises(SpiceError, match="nokit"):
        spice.kit_root("nokit")


def test_header_gives_the_corner(tmp_path):
    text = spice.header(spice.corner("slow_1p08V_125C"))
    assert "mos_ss" in text and ".temp 125" in text
    path = tmp_path / "header.spice"
    path.write_text(text)
    assert spice.header_vdd(path) == 1.08


def test_header_without_vdd_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 25\n")
    with pytest.raises(SpiceError, match="vdd"):
        spice.header_vdd(path)


def test_missing_simulator_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* nothing\n.end\n")
    with pytest.raises(SpiceError, match="not found"):
        spice.run(tmp_path, "deck.sp", simulator=str(tmp_path / "no-ngspice"))


def test_crossings_hold_the_locked_corners():
    crossings = spice.crossings()
    assert len(crossings) == 12
    assert len({corner.name for corner in crossings}) == 12
    assert set(spice.locked_corners()) <= set(crossings)
    assert spice.corner("slow_1p08V_25C") == spice.Corner("slow_1p08V_25C", "ss", 1.08, 25)
    assert spice.corner("fast_1p20V_125C").process == "ff"


def test_locked_corner_with_another_name_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]]\nname = 'nokit_corner'\nprocess = 'tt'\nvdd = 1.2\ntemp = 25\n")
    with pytest.raises(SpiceError, match="nokit_corner"):
        spice.crossings(limits)

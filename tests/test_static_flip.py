import math
import re

import pytest

from pulse_rails import spice
from pulse_rails.benches import static_flip
from pulse_rails.benches.static_flip import (
    BenchError, StepResult, flipping_steps, level_error_pct, parse_measures, sequence, worst_level,
    worst_settle,
)
from pulse_rails.logic import outputs as outputs_of
from pulse_rails.cells import BY_NAME, Cell
from pulse_rails.rules import ROOT
from pulse_rails.study import sizing

INVERTER = BY_NAME["pr_2n2n2p_inv_1"]
ADDER_CELL = BY_NAME["pr_2n2n2p_fa_1"]
MUX2 = Cell("mux2_case", "pfal", ("A", "B", "S"), {"Y": "S ? B : A"})
ADDER = Cell("adder_case", "2n2n2p", ("A", "B", "CI"),
             {"S": "A ^ B ^ CI", "CO": "(A & B) | (CI & (A ^ B))"})
STAND_IN = ROOT / "tests" / "cases" / "static_flip_stand_in.spice"
EXTRACTED = ROOT / "build" / "extracted" / "pr_2n2n2p_inv_1.spice"
SLOW = next(corner for corner in sizing.CORNERS if corner.process == "ss")
FIGURE = re.compile(r"^(settle_ns|level_error_pct) = (\S+)$")

# The extracted inverter has the schematic's devices plus Magic's wire capacitance, and the
# bench's worst step includes the study's A 1 to 0 flip, so it can't settle faster than the
# study's point. Magic puts about 1.4 fF of wire on each output against the 1.8 fF that the
# hand check finds on the schematic node, which bounds the slow-down near 1.8. The runs gave
# 1.15 at ss, and half or twice that falls outside.
SCHEMATIC_BAND = (1.0, 1.8)


# sequence

def test_inverter_sequence_by_hand():
    assert flipping_steps(INVERTER) == {((0,), (1,)), ((1,), (0,))}
    assert sequence(INVERTER) == [(0,), (1,), (0,)]


@pytest.mark.parametrize("cell, count", [(INVERTER, 2), (MUX2, 32), (ADDER, 44)],
                         ids=["inverter", "mux2", "adder"])
def test_sequence_covers_every_flip_both_ways(cell, count):
    states = sequence(cell)
    taken = set(zip(states, states[1:]))

    # every ordered pair of input states whose outputs differ, counted apart from the bench
    needed = set()
    every = [tuple((index >> bit) & 1 for bit in reversed(range(len(cell.inputs))))
             for index in range(2 ** len(cell.inputs))]
    for before in every:
        for after in every:
            if outputs_of(cell, before) != outputs_of(cell, after):
                needed.add((before, after))
    assert len(needed) == count
    assert needed <= taken
    assert all((after, before) in taken for before, after in needed)
    assert len(states) - 1 == count


def test_cell_that_cannot_flip_fails():
    with pytest.raises(BenchError, match="no input step"):
        sequence(Cell("tie_case", "tie", ("A",), {"Y": "1'b1"}))


# deck

def adder_deck():
    states = sequence(ADDER)
    ports = ADDER.ports
    return static_flip.deck(ADDER, ports, states, STAND_IN, [STAND_IN])


def test_adder_probes_share_one_watch_for_each_rail_and_direction():
    text, probes = adder_deck()
    assert "par(" not in text
    sources = [line for line in text.splitlines() if line.startswith("B")]
    assert len(sources) == 8
    lasts = [probe for probe in probes if probe.kind == "last"]
    assert len(lasts) > 99
    for probe in lasts:
        assert re.search(rf"^\.meas tran {probe.name} max v\(wait_{probe.rail.lower()}_(rise|fall)\) ", text, re.M)


@pytest.mark.parametrize("stop_ns, grows", [(89.0, False), (91.0, True)])
def test_largest_step_grows_just_past_the_resolution_of_time(stop_ns, grows):
    # 2 ps is 1e11 times the resolution of a double at 90.07 ns
    assert (static_flip.largest_step_ps(stop_ns) > static_flip.TRAN_STEP_PS) == grows
    assert static_flip.largest_step_ps(stop_ns) >= static_flip.TRAN_STEP_PS


def test_inverter_keeps_the_print_step_as_largest_step():
    text, _ = static_flip.deck(INVERTER, INVERTER.ports, sequence(INVERTER), STAND_IN, [STAND_IN])
    assert re.search(r"^\.tran 2p [\d.]+n 0 2p$", text, re.M)


def test_adder_schematic_flips_at_the_typical_corner(tmp_path):
    # The 945 ns run stopped at 735 ns with a largest step of 2 ps.
    typical = next(corner for corner in sizing.CORNERS if corner.process == "tt")
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corner(typical.name)))
    steps = static_flip.run_cell(ADDER_CELL, header, [ROOT / "spice" / "pr_2n2n2p_fa_1.spice"], tmp_path)
    assert len(steps) == 45
    assert worst_settle(steps).settle_ns < 10
    assert worst_level(steps).level_error_pct < 10


# worst picks

def step(index, settle, level=0.0):
    return StepResult(index, (0,), (1,), settle, level, "Y")


@pytest.mark.parametrize("settles", [(None, 0.4, 0.7), (None, 0.7, 0.4)], ids=["slow-last", "slow-first"])
def test_worst_settle_in_both_orders(settles):
    steps = [step(index, settle) for index, settle in enumerate(settles)]
    assert worst_settle(steps).settle_ns == 0.7


def test_worst_settle_without_a_flip_fails():
    with pytest.raises(BenchError):
        worst_settle([step(0, None)])


@pytest.mark.parametrize("levels", [(0.2, 10.1), (10.1, 0.2)], ids=["worst-last", "worst-first"])
def test_worst_level_in_both_orders(levels):
    steps = [step(index, None, level) for index, level in enumerate(levels)]
    assert worst_level(steps).level_error_pct == 10.1


@pytest.mark.parametrize("vdd", [1.08, 1.2])
@pytest.mark.parametrize("bit, share", [(1, 0.899), (0, 0.101)], ids=["high-rail", "low-rail"])
def test_level_error_just_past_ten_percent(vdd, bit, share):
    assert level_error_pct(share * vdd, bit, vdd) == pytest.approx(10.1)
    inside = share + (0.002 if bit else -0.002)
    assert level_error_pct(inside * vdd, bit, vdd) == pytest.approx(9.9)


@pytest.mark.parametrize("level, vdd", [(math.nan, 1.2), (0.5, math.inf), (0.5, 0.0), ("0.5", 1.2)])
def test_level_error_rejects_garbled_levels(level, vdd):
    with pytest.raises(BenchError):
        level_error_pct(level, 1, vdd)


# ngspice output

GOOD = """
vdd_level           =  1.080000e+00
s1_y_end            =  1.943408e-07
s1_y_last           =  2.204900e-08 at=  2.204900e-08
"""
NAMES = ["vdd_level", "s1_y_end", "s1_y_last"]


def test_measures_are_read():
    assert parse_measures(GOOD, NAMES) == {"vdd_level": 1.08, "s1_y_end": 1.943408e-07, "s1_y_last": 2.2049e-08}


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("s1_y_end            =  1.943408e-07\n", ""), "no measure s1_y_end"),
    (GOOD + "\nmeas tran s1_y_n_last failed!\n", "failed"),
    (GOOD.replace("1.943408e-07", "nan"), "not finite"),
    (GOOD.replace("1.943408e-07", "1.9x3"), "not a number"),
    (GOOD + "s1_y_end = 0.5\n", "two values"),
    (GOOD + "Error: unknown subckt: xcell a a_n y y_n pc vdd vss pr_2n2n2p_inv_1\n", "unknown subckt"),
    ("", "no measure"),
], ids=["missing", "failed", "nan", "garbled", "twice", "error", "empty"])
def test_garbled_or_missing_measures_fail(text, message):
    with pytest.raises(BenchError, match=message):
        parse_measures(text, NAMES)


# runs on the stand-in

def run_stand_in(tmp_path, monkeypatch, capsys, netlist=STAND_IN, **parameters):
    values = dict(vdd=1.2, tau_up="100p", tau_down="300p", y_high=1, y_low=0) | parameters
    header = tmp_path / "header.spice"
    header.write_text(".param " + " ".join(f"{name}={value}" for name, value in values.items()) + "\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = static_flip.main(["--cell", INVERTER.name])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        assert match, f"stdout holds a line that is no figure: {line!r}"
        found[match[1]] = float(match[2])
    assert set(found) == {"settle_ns", "level_error_pct"}
    return found


@pytest.mark.parametrize("up, down, slow_step", [("100p", "300p", 1), ("300p", "100p", 2)],
                         ids=["fall-slower", "rise-slower"])
def test_stand_in_settle_takes_the_slower_direction(tmp_path, monkeypatch, capsys, up, down, slow_step):
    status, output, notes = run_stand_in(tmp_path, monkeypatch, capsys, tau_up=up, tau_down=down)
    assert status == 0, notes
    # first order: 90% or 10% is reached ln(10) time constants after the switch at mid-edge
    assert figures(output)["settle_ns"] == pytest.approx(0.3 * math.log(10), abs=0.005)
    assert f"at step {slow_step} " in notes


@pytest.mark.parametrize("rail", ["y_high", "y_low"])
def test_stand_in_level_just_past_ten_percent(tmp_path, monkeypatch, capsys, rail):
    share = 0.899 if rail == "y_high" else 0.101
    status, output, notes = run_stand_in(tmp_path, monkeypatch, capsys, **{rail: share})
    assert status == 0, notes
    assert figures(output)["level_error_pct"] == pytest.approx(10.1, abs=0.01)


def test_stand_in_figures_at_the_rails(tmp_path, monkeypatch, capsys):
    status, output, notes = run_stand_in(tmp_path, monkeypatch, capsys)
    assert status == 0, notes
    assert figures(output)["level_error_pct"] < 0.01


def test_netlist_without_the_cell_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "other.spice"
    netlist.write_text(STAND_IN.read_text().replace("pr_2n2n2p_inv_1", "pr_other_1"))
    status, output, notes = run_stand_in(tmp_path, monkeypatch, capsys, netlist=netlist)
    assert status != 0 and output == ""
    assert "no subcircuit pr_2n2n2p_inv_1" in notes


def test_ngspice_error_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(STAND_IN.read_text().replace("Cy Y VSS 1f", "Xbroken Y VSS nokit_device"))
    status, output, notes = run_stand_in(tmp_path, monkeypatch, capsys, netlist=netlist)
    assert status != 0 and output == ""
    assert "ngspice" in notes


def test_missing_header_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(STAND_IN))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert static_flip.main(["--cell", INVERTER.name]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "absent.spice is missing" in captured.err


def test_without_corner_or_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert static_flip.main(["--cell", INVERTER.name]) != 0
    assert "give --corner" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["--cell", "pr_tap_1", "--corner", SLOW.name], "no logic"),
    (["--cell", "pr_nokit_1", "--corner", SLOW.name], "not a cell"),
    (["--cell", INVERTER.name, "--corner", "nokit_tt"], "is not in"),
])
def test_bad_arguments_fail(capsys, arguments, message):
    assert static_flip.main(arguments) != 0
    assert message in capsys.readouterr().err


# the extracted inverter

def test_extracted_inverter_at_the_slow_corner(tmp_path, capsys):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run 'signoff extract signoff/pulse_rails.toml' first")
    status = static_flip.main(["--cell", INVERTER.name, "--corner", SLOW.name, "--dir", str(tmp_path / "bench")])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    found = figures(captured.out)
    assert found["settle_ns"] < 10
    assert found["level_error_pct"] < 10

    # the sizing study's drawn-inverter point, on the schematic
    drawn = next(variant for variant in sizing.VARIANTS if variant.key == "inv_drawn")
    point = sizing.flip_point(drawn, SLOW, 0.3, sizing.EDGE_NS)
    schematic = sizing.run_point(point, tmp_path / "study")
    schematic_ns = max(schematic["y_settle"], schematic["y_n_settle"]) * 1e9
    low, high = SCHEMATIC_BAND
    ratio = found["settle_ns"] / schematic_ns
    assert low <= ratio <= high, f"extracted {found['settle_ns']} ns over schematic {schematic_ns:.4g} ns is {ratio:.3g}"

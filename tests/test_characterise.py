import json
import math
import re
import shutil
import subprocess

import pytest

from pulse_rails import spice
from pulse_rails.cells import BY_NAME, Cell
from pulse_rails.characterise import __main__ as run
from pulse_rails.characterise import arcs, budget, liberty, simulate
from pulse_rails.characterise.arcs import ArcError, Edge
from pulse_rails.characterise.budget import BudgetError, Calibration, Planned
from pulse_rails.characterise.liberty import LibertyError, Table
from pulse_rails.characterise.simulate import LOADS_FF, SLEWS_NS, Point, SimulationError
from pulse_rails.spice import ROOT
from pulse_rails.views import verilog
from pulse_rails.views.verilog import VerilogError

INVERTER = BY_NAME["pr_2n2n2p_inv_1"]
MUX2 = Cell("mux2_case", "pfal", ("A", "B", "S"), {"Y": "S ? B : A"})
ADDER = Cell("adder_case", "2n2n2p", ("A", "B", "CI"), {"S": "A ^ B ^ CI", "CO": "(A & B) | (CI & (A ^ B))"})
CASES = ROOT / "tests" / "cases"
TYPICAL = spice.locked_corners()[0]


# arcs

def test_inverter_edges_by_hand():
    assert arcs.switching(INVERTER, Edge("A", True, ())) == {"Y": False, "Y_N": True}
    assert arcs.switching(INVERTER, Edge("A", False, ())) == {"Y": True, "Y_N": False}
    assert arcs.sense(INVERTER, "A", "Y") == "negative_unate"


@pytest.mark.parametrize("cell, pair, output, sense", [
    (MUX2, "A", "Y", "positive_unate"),
    (MUX2, "S", "Y", "non_unate"),
    (ADDER, "A", "CO", "positive_unate"),
    (ADDER, "CI", "S", "non_unate"),
])
def test_senses_of_multi_input_cells(cell, pair, output, sense):
    assert arcs.sense(cell, pair, output) == sense
    assert arcs.complement_sense(arcs.complement_sense(sense)) == sense


def test_side_states_that_move_an_output():
    assert arcs.side_states(MUX2, "A", "Y") == [(("B", 0), ("S", 0)), (("B", 1), ("S", 0))]
    assert arcs.side_states(MUX2, "S", "Y") == [(("A", 0), ("B", 1)), (("A", 1), ("B", 0))]
    # the carry moves with A only where B and CI differ
    assert arcs.side_states(ADDER, "A", "CO") == [(("B", 0), ("CI", 1)), (("B", 1), ("CI", 0))]


def test_unknown_pair_or_output_fails():
    with pytest.raises(ArcError, match="no input pair"):
        arcs.side_states(INVERTER, "B", "Y")
    with pytest.raises(ArcError, match="no output"):
        arcs.side_states(INVERTER, "A", "Q")


# slowest side state

@pytest.mark.parametrize("order", [1, -1], ids=["slowest-last", "slowest-first"])
def test_slowest_side_state_in_both_orders(order):
    delays = [(("B", 0),), (("B", 1),)]
    values = dict(zip(delays[::order], (1.0e-10, 1.2e-10)))
    assert arcs.slowest(values) == delays[::order][1]


@pytest.mark.parametrize("order", [1, -1], ids=["slow-edge-last", "slow-edge-first"])
def test_slew_taken_apart_from_the_delay_in_both_orders(order):
    # one side state delays Y more, the other gives Y the slower edge, at both points
    late = [{"d_y": 2.0e-10, "s_y": 1.0e-10}, {"d_y": 3.0e-10, "s_y": 1.5e-10}]
    slow = [{"d_y": 1.0e-10, "s_y": 4.0e-10}, {"d_y": 2.5e-10, "s_y": 5.0e-10}]
    keys = [(("S", 0), True), (("S", 1), True)]
    options = dict(zip(keys[::order], ((None, None, late), (None, None, slow))))
    delay_picks, slew_picks = run.worst_points(options, "Y")
    assert delay_picks == [keys[::order][0]] * 2
    assert slew_picks == [keys[::order][1]] * 2


def test_worst_points_with_a_missing_slew_fails():
    options = {(("S", 0), True): (None, None, [{"d_y": 2.0e-10, "s_y": 1.0e-10}]),
               (("S", 1), True): (None, None, [{"d_y": 1.0e-10, "s_y": None}])}
    with pytest.raises(ArcError):
        run.worst_points(options, "Y")


def test_slowest_tie_goes_to_the_first():
    assert arcs.slowest({(("B", 1),): 2e-10, (("B", 0),): 2e-10}) == (("B", 1),)


@pytest.mark.parametrize("bad", [None, 0.0, -1e-12, math.nan])
def test_slowest_rejects_a_missing_delay(bad):
    with pytest.raises(ArcError, match="no positive delay"):
        arcs.slowest({(("B", 0),): 1e-10, (("B", 1),): bad})


def test_slowest_of_nothing_fails():
    with pytest.raises(ArcError):
        arcs.slowest({})


# points and decks

def test_window_by_hand():
    # 1 ns + a 0.833 ns ramp + 4 x (0.4 + 0.3) ns scaled five times for 50 fF against 10 fF
    assert simulate.window_ns(0.5, 50.0, 0.4, 0.3) == pytest.approx(1 + 0.5 / 0.6 + 14.0)
    assert simulate.window_ns(0.5, 5.0, 0.4, 0.3) == pytest.approx(1 + 0.5 / 0.6 + 2.8)


@pytest.mark.parametrize("delay, slew", [(0.0, 0.3), (0.4, -0.1), (math.nan, 0.3)])
def test_window_needs_a_centre_response(delay, slew):
    with pytest.raises(SimulationError):
        simulate.window_ns(0.5, 10.0, delay, slew)


def test_maximum_step_follows_the_input_ramp():
    fast, slow = Point(0.01, 1.0, 2.0), Point(5.0, 1.0, 2.0)
    assert fast.max_step_ns == pytest.approx(0.01 / 0.6)
    assert slow.max_step_ns == pytest.approx(slow.stop_ns / 20)


def test_maximum_step_just_past_a_thousandth_of_the_run():
    # a 10 ps edge ramps for 16.7 ps; a run of 16.7 ns or more takes steps of a thousandth
    ramp = 0.01 / 0.6
    short = Point(0.01, 1.0, 1000 * ramp - 0.1 - ramp - 0.01)
    long = Point(0.01, 1.0, 1000 * ramp - 0.1 - ramp + 0.01)
    assert short.max_step_ns == pytest.approx(ramp)
    assert long.max_step_ns == pytest.approx(long.stop_ns / 1000)
    assert long.max_step_ns > ramp


def test_maximum_step_follows_the_latch_flip_under_a_slow_edge():
    # a 50 ns edge ramps for 83 ns over a run of 209 ns; the flip allows 1.43 ns
    flip = simulate.flip_ns(5.73)
    assert flip == pytest.approx(5.73 / 4)
    assert Point(50.0, 1.0, 125.0, flip).max_step_ns == pytest.approx(flip)
    assert Point(50.0, 1.0, 125.0).max_step_ns == pytest.approx((0.1 + 50 / 0.6 + 125.0) / 20)
    # a fast edge keeps its ramp unless the flip is shorter still
    assert Point(0.01, 1.0, 2.0, flip).max_step_ns == pytest.approx(0.01 / 0.6)
    assert Point(0.01, 1.0, 2.0, 0.001).max_step_ns == pytest.approx(0.001)


@pytest.mark.parametrize("slew", [0.0, -0.1, math.nan])
def test_flip_needs_a_centre_slew(slew):
    with pytest.raises(SimulationError, match="centre slew"):
        simulate.flip_ns(slew)


def test_timing_deck_measures_both_rails_on_both_edges(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt pr_2n2n2p_inv_1 A A_N Y Y_N PC VDD VSS\n.ends\n")
    text, expected = simulate.timing_deck(INVERTER, TYPICAL, netlist, "A", (), (Point(0.5, 10.0, 5.0),))
    assert expected == {"0r": ["d_y", "s_y", "d_y_n", "s_y_n", "q_pc", "q_vdd"],
                        "0f": ["d_y", "s_y", "d_y_n", "s_y_n", "q_pc", "q_vdd"]}
    assert "meas tran d_y trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=last" in text
    assert "alter cy_n = 10f" in text


def test_netlist_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt pr_2n2n2p_inv_1 A Y A_N Y_N PC VDD VSS\n.ends\n")
    with pytest.raises(SimulationError, match="ports"):
        simulate.timing_deck(INVERTER, TYPICAL, netlist, "A", (), (Point(0.5, 10.0, 5.0),))


# ngspice results

EXPECTED = {"0r": ["d_y", "q_pc"], "0f": ["d_y", "q_pc"]}
GOOD = "Circuit: x\nresult 0r d_y=3.99e-10 q_pc=-3.7e-14\nresult 0f d_y=6.78e-10 q_pc=-3.7e-14\n"


def test_results_read():
    assert simulate.parse_results(GOOD, EXPECTED) == {"0r": {"d_y": 3.99e-10, "q_pc": -3.7e-14},
                                                      "0f": {"d_y": 6.78e-10, "q_pc": -3.7e-14}}


@pytest.mark.parametrize("text, words", [
    ("", "no result"),
    (GOOD.replace("result 0f d_y=6.78e-10 q_pc=-3.7e-14\n", ""), "no result for 0f"),
    (GOOD.replace(" q_pc=-3.7e-14\nresult 0f", "\nresult 0f"), "printed no q_pc"),
    (GOOD.replace("d_y=3.99e-10", "d_y=failed"), "not a number"),
    (GOOD.replace("d_y=3.99e-10", "d_y=nan"), "not finite"),
    (GOOD + "result 0r d_y=1e-10 q_pc=1e-14\n", "twice"),
    (GOOD + "result 9r d_y=1e-10\n", "does not run"),
], ids=["empty", "missing-edge", "missing-figure", "garbled", "nan", "twice", "stranger"])
def test_bad_results_fail(text, words):
    with pytest.raises(SimulationError, match=words):
        simulate.parse_results(text, EXPECTED)


# energy and Liberty text

def test_edge_energy_by_hand():
    # 50 fC from PC at 1.2 V is 60 fJ; 10 fF charged to 1.2 V takes 14.4 fJ of it, and
    # 1 uW of leakage over the 10.1 ns run another 10.1 fJ.
    point = Point(0.1, 10.0, 10.0 - 0.1 / 0.6)
    figures = {"q_pc": -50e-15, "q_vdd": 0.0}
    energy = run.edge_energy(INVERTER, TYPICAL, Edge("A", True, ()), point, figures, 1e-6)
    assert energy == pytest.approx((60 - 14.4 - 10.1) * 1e-3)


FIGURES = {"q_pc": -50e-15, "q_vdd": 0.0}
POINT = Point(0.1, 10.0, 10.0 - 0.1 / 0.6)


@pytest.mark.parametrize("side, rails", [((("A", 0), ("CI", 0)), 2), ((("A", 1), ("CI", 0)), 4)],
                         ids=["sum-only", "sum-and-carry"])
def test_adder_rails_share_an_edge_evenly(side, rails):
    # B moves S in every side state and CO only where A and CI differ
    edge = Edge("B", True, side)
    energy = run.edge_energy(ADDER, TYPICAL, edge, POINT, FIGURES, 1e-6)
    assert run.rail_energy(ADDER, TYPICAL, edge, POINT, FIGURES, 1e-6, "S") == pytest.approx(energy / rails)


def test_rail_that_the_edge_leaves_fails():
    edge = Edge("B", True, (("A", 0), ("CI", 0)))
    with pytest.raises(run.CharacterisationError, match="does not move CO"):
        run.rail_energy(ADDER, TYPICAL, edge, POINT, FIGURES, 1e-6, "CO")


def test_side_when_names_both_rails():
    assert run.side_when((("A", 0), ("CI", 1))) == "!A&A_N&CI&!CI_N"
    assert run.side_when(()) == ""


def test_every_side_state_of_a_pair_gets_a_table_session():
    # B moves the sum in all four holdings of A and CI, and the carry in two of them
    assert len(run.candidates(ADDER, "B")) == 4
    assert run.candidates(INVERTER, "A") == [()]


def test_liberty_functions_and_states():
    assert run.function_text(INVERTER, "Y") == "!A"
    assert run.function_text(MUX2, "Y") == "(!A&B&S)|(A&!B&!S)|(A&B&!S)|(A&B&S)"
    assert run.when_text(INVERTER, (1,)) == "A&!A_N"


def test_table_must_be_five_by_five():
    with pytest.raises(LibertyError):
        Table([[1.0] * 5] * 4)


def test_energy_when_is_written():
    table = Table([[0.1] * len(LOADS_FF)] * len(SLEWS_NS))
    pin = liberty.OutputPin("S", "A ^ B ^ CI", power=[liberty.Power("B", table, table, "!A&A_N&!CI&CI_N"),
                                                       liberty.Power("B", table, table)])
    view = liberty.CellView("adder_case", 1.0, [], [pin], {"1": 0.1})
    [cell] = liberty.parse(liberty.library(TYPICAL, [view])).find("cell")
    powers = cell.find("pin", "S")[0].find("internal_power")
    assert [group.attributes.get("when") for group in powers] == ["!A&A_N&!CI&CI_N", None]


def test_written_liberty_reads_back():
    table = Table([[row + column / 10 for column in range(len(LOADS_FF))] for row in range(len(SLEWS_NS))])
    pin = liberty.OutputPin("Y", "!A", [liberty.Arc("A", "negative_unate", table, table, table, table)],
                            [liberty.Power("A", table, table)])
    view = liberty.CellView("case_1", 3.5, [liberty.InputPin("A", 0.001, 0.002)], [pin], {"A&!A_N": 0.05})
    top = liberty.parse(liberty.library(TYPICAL, [view]))
    [cell] = top.find("cell", "case_1")
    [timing] = cell.find("pin", "Y")[0].find("timing")
    assert liberty.table_values(timing.find("cell_fall")[0])[2][3] == pytest.approx(2.3)
    assert cell.find("pin", "A")[0].attributes["capacitance"] == "0.0015"


@pytest.mark.parametrize("text", ["library (x) {\n  a : 1;\n", "library (x) { cell (y) { a : ; } }", "library (x) { } }"],
                         ids=["unclosed", "no-value", "extra"])
def test_garbled_liberty_fails(text):
    with pytest.raises(LibertyError):
        liberty.parse(text)


# Verilog delays

def test_specify_takes_the_centre_of_each_table():
    # tests/cases/specify_case.lib: centre of cell_rise is 0.333 and of cell_fall 0.222 ns
    blocks = verilog.specify_blocks((CASES / "specify_case.lib").read_text())
    assert blocks == {"case_inv": "specify\n  (A => Y) = (0.333, 0.222);\nendspecify"}


def test_specify_from_a_small_table_fails():
    text = (CASES / "specify_case.lib").read_text()
    small = re.sub(r'values \([^;]*\);', 'values ("1, 2", "3, 4");', text)
    with pytest.raises(VerilogError, match="too small"):
        verilog.specify_blocks(small)


def test_specify_without_a_fall_table_fails():
    text = (CASES / "specify_case.lib").read_text()
    without = re.sub(r"cell_fall \(\"delay_template\"\) \{[^}]*\}", "", text)
    with pytest.raises(VerilogError, match="cell_fall"):
        verilog.specify_blocks(without)


def test_committed_model_takes_its_delays_from_the_typical_liberty():
    text = verilog.typical_liberty().read_text()
    top = liberty.parse(text)
    [cell] = top.find("cell", INVERTER.name)
    [timing] = [group for group in cell.find("pin", "Y")[0].find("timing") if group.attributes["related_pin"] == "A"]
    rise = liberty.table_values(timing.find("cell_rise")[0])[2][2]
    fall = liberty.table_values(timing.find("cell_fall")[0])[2][2]
    model = (ROOT / "verilog" / "pulse_rails.v").read_text()
    assert f"(A => Y) = ({rise:.4g}, {fall:.4g});" in model


# a delay and an edge energy against a second ngspice run set up apart from the characteriser

SECOND_RUN = """* second run: pr_2n2n2p_inv_1, A falling in 0.1 ns (20% to 80%), 5 fF on each output
.include header.spice
.include {netlist}
.option klu method=gear reltol=1e-3
Vpc pc 0 1.2
Vvdd vdd 0 1.2
Vvss vss 0 0
Va a 0 pwl(0 1.2 1n 1.2 1.1666667n 0)
Van a_n 0 pwl(0 0 1n 0 1.1666667n 1.2)
Xinv a a_n y y_n pc vdd vss pr_2n2n2p_inv_1
Cy y 0 5f
Cyn y_n 0 5f
.tran 1p 12n
.meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.meas tran q_pc integ i(vpc) from=0.5n to=12n
.meas tran q_vdd integ i(vvdd) from=0.5n to=12n
.end
"""


def test_one_delay_and_energy_against_a_second_run(tmp_path):
    netlist = spice.EXTRACTED / f"{INVERTER.name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run signoff extract signoff/pulse_rails.toml first")
    (tmp_path / "header.spice").write_text(spice.header(TYPICAL))
    (tmp_path / "second.sp").write_text(SECOND_RUN.format(netlist=netlist))
    output = spice.run(tmp_path, "second.sp")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M)
               if name in ("rise_delay", "q_pc", "q_vdd")}

    top = liberty.parse(verilog.typical_liberty().read_text())
    [cell] = top.find("cell", INVERTER.name)
    [timing] = [group for group in cell.find("pin", "Y")[0].find("timing") if group.attributes["related_pin"] == "A"]
    # index 1 of each axis is 0.1 ns and 5 fF
    table_rise = liberty.table_values(timing.find("cell_rise")[0])[1][1]
    table_fall = liberty.table_values(timing.find("cell_fall")[0])[1][1]
    assert figures["rise_delay"] * 1e9 == pytest.approx(table_rise, rel=0.02)
    assert abs(table_fall - table_rise) > 0.2 * table_rise, "rise and fall must differ for the swap to show"

    # Y rises and Y_N falls on this edge; Liberty gives their internal energy in pJ
    powers = {pin.names[0]: [group for group in pin.find("internal_power")][0] for pin in cell.find("pin")
              if pin.names[0] in ("Y", "Y_N")}
    internal = (liberty.table_values(powers["Y"].find("rise_power")[0])[1][1]
                + liberty.table_values(powers["Y_N"].find("fall_power")[0])[1][1]) * 1e-12
    supplies = -1.2 * (figures["q_pc"] + figures["q_vdd"])
    assert supplies - 5e-15 * 1.2 ** 2 == pytest.approx(internal, rel=0.03)


# budget

CALIBRATION = [Calibration("inv", "2n2n2p", 6, 0.06), Calibration("mux", "pfal", 12, 0.12),
               Calibration("other", "pfal", 8, 0.12)]


def test_inverter_runs_by_hand():
    # two centre runs, 60 table runs, two leakage states, two capacitance edges
    assert budget.PLANNED[0].runs == 2 + 60 + 2 + 2


def test_drawn_cell_takes_its_own_time():
    assert budget.seconds_per_run(Planned("mux", "pfal", 12, 3, 6, 6, 8), CALIBRATION) == 0.12


@pytest.mark.parametrize("order", [1, -1], ids=["slower-first", "slower-last"])
def test_planned_cell_scales_from_its_family_slowest_per_device(order):
    # 0.12 s on 8 devices is 15 ms a device, slower than 0.12 s on 12
    cell = Planned("nand", "pfal", 10, 2, 2, 2, 4)
    assert budget.seconds_per_run(cell, CALIBRATION[::order]) == pytest.approx(0.15)


def test_family_with_no_drawn_cell_fails():
    with pytest.raises(BudgetError, match="family ecrl"):
        budget.seconds_per_run(Planned("ecrl", "ecrl", 4, 1, 1, 1, 2), CALIBRATION)


def test_projection_by_hand():
    cell = Planned("inv", "2n2n2p", 6, 1, 1, 1, 2)
    # 66 runs at 60 ms and 3 sessions of 0.2 s, at 2 corners, over 2 cores
    assert budget.projection([cell], CALIBRATION) == pytest.approx(66 * 0.06 + 3 * 0.2)


def test_budget_just_past_its_limit():
    assert budget.within_budget(900.0)
    assert not budget.within_budget(900.001)
    with pytest.raises(BudgetError):
        budget.within_budget(math.nan)


def test_planned_cells_fit_the_budget():
    seconds = budget.projection(budget.PLANNED, budget.read_calibration())
    assert budget.within_budget(seconds), f"{seconds / 60:.1f} min projected"


def test_planned_cells_cover_the_library():
    planned = {cell.name: cell for cell in budget.PLANNED}
    for cell in run.CELLS:
        if cell.has_logic:
            assert planned[cell.name].family == cell.family


@pytest.mark.parametrize("text", ["", "cell,family,devices,seconds_per_run\n",
                                  "cell,family,devices,seconds_per_run\ninv,2n2n2p,6,fast\n",
                                  "cell,family,devices,seconds_per_run\ninv,2n2n2p,6,-0.1\n",
                                  "cell,family,seconds_per_run\ninv,2n2n2p,0.1\n"],
                         ids=["empty", "no-row", "garbled", "negative", "no-devices"])
def test_bad_calibration_fails(tmp_path, text):
    path = tmp_path / "calibration.csv"
    path.write_text(text)
    with pytest.raises(BudgetError):
        budget.read_calibration(path)


def test_missing_calibration_fails(tmp_path):
    with pytest.raises(BudgetError, match="missing"):
        budget.read_calibration(tmp_path / "none.csv")


def test_calibration_from_table_sessions(tmp_path):
    times = tmp_path / "times.json"
    times.write_text(json.dumps({"workers": 2, "sessions": [
        {"corner": "typ", "cell": INVERTER.name, "kind": "timing", "runs": 60, "seconds": 3.0},
        {"corner": "slow", "cell": INVERTER.name, "kind": "timing", "runs": 60, "seconds": 4.8},
        {"corner": "slow", "cell": INVERTER.name, "kind": "pins", "runs": 4, "seconds": 9.0}]}))
    rows, workers = budget.calibrate(times)
    assert workers == 2
    assert rows == [Calibration(INVERTER.name, "2n2n2p", 6, pytest.approx(0.08))]


@pytest.mark.parametrize("text", ["{", "{}", '{"sessions": [{"kind": "pins"}]}',
                                  '{"sessions": [{"kind": "timing", "cell": "x"}]}'],
                         ids=["garbled", "no-sessions", "no-table", "short-entry"])
def test_calibration_from_bad_times_fails(tmp_path, text):
    times = tmp_path / "times.json"
    times.write_text(text)
    with pytest.raises(BudgetError):
        budget.calibrate(times)


# pin capacitance over side states

def test_pin_sides_cover_every_state_of_the_other_pairs():
    sides = dict(run.pin_sides(MUX2))
    assert sides["S"] == ((("A", 0), ("B", 0)), (("A", 0), ("B", 1)), (("A", 1), ("B", 0)), (("A", 1), ("B", 1)))
    assert dict(run.pin_sides(INVERTER)) == {"A": ((),)}


def charges(first, second):
    return {f"pin_a_{edge}_{number}": {"q_true": value, "q_complement": -value}
            for number, value in enumerate((first, second)) for edge in ("r", "f")}


@pytest.mark.parametrize("order", [1, -1], ids=["largest-last", "largest-first"])
def test_pin_charge_takes_the_largest_side_state_in_both_orders(order):
    found = run.largest_charges(charges(*(1.0e-15, 2.5e-15)[::order]), "A", 2)
    assert found == {"true_r": 2.5e-15, "true_f": 2.5e-15, "complement_r": 2.5e-15, "complement_f": 2.5e-15}


@pytest.mark.parametrize("figures", [
    {"pin_a_r_0": {"q_true": 1e-15, "q_complement": 1e-15}},
    {"pin_a_r_0": {"q_true": 1e-15}, "pin_a_f_0": {"q_true": 1e-15, "q_complement": 1e-15}},
    {"pin_a_r_0": {"q_true": 0.0, "q_complement": 1e-15}, "pin_a_f_0": {"q_true": 1e-15, "q_complement": 1e-15}},
], ids=["missing-edge", "missing-rail", "no-charge"])
def test_pin_charge_with_a_missing_figure_fails(figures):
    with pytest.raises(run.CharacterisationError):
        run.largest_charges(figures, "A", 1)


def test_pin_charge_of_no_side_state_fails():
    with pytest.raises(run.CharacterisationError):
        run.largest_charges({}, "A", 0)


# runs that cannot start

def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "EXTRACTED", tmp_path)
    job = run.Job("pins", INVERTER.name, TYPICAL, sides=(("A", ((),)),))
    with pytest.raises(run.CharacterisationError, match="signoff extract"):
        run.run_job(job, tmp_path)


def test_unknown_cell_fails(capsys):
    assert run.main(["--cell", "nokit_inv_1", "--out", "/nonexistent"]) == 1
    assert "nokit_inv_1" in capsys.readouterr().err


# load limit

def transitions(column_values):
    return Table([list(column_values) for _ in SLEWS_NS])


def test_load_limit_by_hand():
    # 4 ns at 10 fF and 6 ns at 25 fF: 5 ns falls halfway, at 17.5 fF
    table = transitions([1.0, 2.0, 4.0, 6.0, 9.0])
    assert liberty.load_limit([table], 5.0) == pytest.approx(0.0175)


@pytest.mark.parametrize("order", [1, -1], ids=["slower-first", "slower-last"])
def test_load_limit_takes_the_slower_table_in_both_orders(order):
    tables = [transitions([1.0, 2.0, 4.0, 6.0, 9.0]), transitions([1.0, 2.0, 3.0, 4.0, 5.0])][::order]
    assert liberty.load_limit(tables, 5.0) == pytest.approx(0.0175)


def test_load_limit_just_past_the_slew_index():
    top = SLEWS_NS[-1]
    assert liberty.load_limit([transitions([1.0, 2.0, 3.0, 4.0, top])]) == pytest.approx(0.050)
    assert liberty.load_limit([transitions([1.0, 2.0, 3.0, 4.0, top + 0.001])]) < 0.050


def test_load_limit_of_a_cell_too_slow_for_any_load():
    top = SLEWS_NS[-1]
    with pytest.raises(LibertyError, match="even at 1 fF"):
        liberty.load_limit([transitions([top + 0.2, top + 1, top + 2, top + 3, top + 4])])
    with pytest.raises(LibertyError):
        liberty.load_limit([])

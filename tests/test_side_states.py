import itertools
import math

import pytest

from pulse_rails import logic, spice
from pulse_rails.cells import BY_NAME
from pulse_rails.characterise import __main__ as run
from pulse_rails.characterise import arcs
from pulse_rails.characterise.arcs import ArcError
from pulse_rails.characterise.simulate import LOADS_FF, SLEWS_NS, Outcome, Point
from pulse_rails.layout.draw import Rules

MUX2 = BY_NAME["pr_pfal_mux2_1"]
TYPICAL = spice.locked_corners()[0]
POINTS = len(SLEWS_NS) * len(LOADS_FF)


# slowest side state at each point

@pytest.mark.parametrize("order", [1, -1], ids=["first-listed", "last-listed"])
def test_each_point_takes_its_slowest_side_state_in_both_orders(order):
    one, other = (("B", 0),), (("B", 1),)
    delays = dict([(one, [1.0e-9, 3.0e-9, 2.0e-9]), (other, [2.0e-9, 1.0e-9, 2.5e-9])][::order])
    assert arcs.slowest_each(delays) == [other, one, other]


def test_each_point_tie_goes_to_the_first():
    assert arcs.slowest_each({(("B", 1),): [2e-9], (("B", 0),): [2e-9]}) == [(("B", 1),)]


@pytest.mark.parametrize("bad", [None, 0.0, -1e-12, math.nan])
def test_each_point_rejects_a_missing_delay(bad):
    with pytest.raises(ArcError, match="no positive delay"):
        arcs.slowest_each({(("B", 0),): [1e-9, 1e-9], (("B", 1),): [1e-9, bad]})


@pytest.mark.parametrize("delays, words", [
    ({}, "no side state"),
    ({(("B", 0),): [1e-9, 2e-9], (("B", 1),): [1e-9]}, "different numbers"),
    ({(("B", 0),): [], (("B", 1),): []}, "no table point"),
], ids=["none", "unequal-lengths", "empty"])
def test_each_point_needs_whole_tables(delays, words):
    with pytest.raises(ArcError, match=words):
        arcs.slowest_each(delays)


# the Liberty view takes each point from the slower side state

def session(pair, side, slower, slew_ns=0.5):
    """A table session of made-up figures, each delay 1 ns plus 1 ns where slower(index, rising) holds."""
    figures = {}
    for index in range(POINTS):
        for rising in (True, False):
            moved = arcs.switching(MUX2, arcs.Edge(pair, rising, side))
            values = {"q_pc": -50e-15, "q_vdd": 0.0}
            for rail in moved:
                values[f"d_{rail.lower()}"] = (1.0 + slower(index, rising)) * 1e-9
                values[f"s_{rail.lower()}"] = (slew_ns + slower(index, rising)) * 1e-9
            figures[f"{index}{'r' if rising else 'f'}"] = values
    points = tuple(Point(slew, load, 20.0) for slew in SLEWS_NS for load in LOADS_FF)
    return run.Job("timing", MUX2.name, TYPICAL, pair, side, points), Outcome(figures, 1.0, 2 * POINTS)


def pins():
    figures = {"leak_" + "".join(map(str, state)): {"power": 1e-9} for state in logic.states(MUX2)}
    for pair, sides in run.pin_sides(MUX2):
        for number, way in itertools.product(range(len(sides)), "rf"):
            figures[f"pin_{pair.lower()}_{way}_{number}"] = {"q_true": 1.2e-15, "q_complement": -1.2e-15}
    return Outcome(figures, 1.0)


def test_view_takes_the_slower_side_state_at_each_point():
    sessions = {}
    for pair in MUX2.inputs:
        first, second = run.candidates(MUX2, pair)
        # the first side state is slower at even points, the second at odd ones
        sessions[(pair, first)] = session(pair, first, lambda index, rising: index % 2 == 0)
        sessions[(pair, second)] = session(pair, second, lambda index, rising: index % 2 == 1)
    view = run.view(MUX2, TYPICAL, sessions, pins(), Rules())
    for pin in view.outputs:
        for arc in pin.arcs:
            for table in (arc.cell_rise, arc.cell_fall):
                assert [value for row in table.values for value in row] == pytest.approx([2.0] * POINTS)
            for table in (arc.rise_transition, arc.fall_transition):
                assert [value for row in table.values for value in row] == pytest.approx([1.5] * POINTS)


def test_view_without_one_side_state_fails():
    sessions = {}
    for pair in MUX2.inputs:
        first, second = run.candidates(MUX2, pair)
        sessions[(pair, first)] = session(pair, first, lambda index, rising: False)
    with pytest.raises(run.CharacterisationError, match="no table session"):
        run.view(MUX2, TYPICAL, sessions, pins(), Rules())


def test_view_names_the_output_too_slow_for_the_slew_index():
    sessions = {}
    for pair in MUX2.inputs:
        for side in run.candidates(MUX2, pair):
            sessions[(pair, side)] = session(pair, side, lambda index, rising: False, SLEWS_NS[-1] + 0.1)
    with pytest.raises(run.CharacterisationError, match=f"{MUX2.name}, Y at {TYPICAL.name}: .*even at 1 fF"):
        run.view(MUX2, TYPICAL, sessions, pins(), Rules())

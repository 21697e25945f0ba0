import math

import pytest

from pulse_rails.study import sizing
from pulse_rails.study.sizing import (
    CORNERS, FLIP_FIGURES, Outcome, Point, SimulationError, SimulatorMissing, Study, StudyError,
    flip_point, flips, monotonic, parse_figures, render_report, run_point,
    smallest_flipping_width, within_band,
)

TYPICAL, SLOW = CORNERS
DRAWN = next(variant for variant in sizing.VARIANTS if variant.key == "inv_drawn")

# lines as ngspice-45 prints them
GOOD = """
Note: No compatibility mode selected!
Circuit: * pulse-rails static flip: pr_2n2n2p_inv_1 as drawn, PC held at VDD
y_n                                        1.2
  Measurements for Transient Analysis

y_final             =  1.200000e+00
y_n_final           =  2.713455e-08
y_last              =  1.953000e-09 at=  1.953000e-09
y_n_last            =  1.923000e-09 at=  1.923000e-09
y_settle            =  4.53000e-10
y_n_settle          =  4.23000e-10
"""


# flip rule

@pytest.mark.parametrize("vdd", [1.08, 1.20])
def test_flip_just_past_each_limit(vdd):
    high, low = 0.9 * vdd, 0.1 * vdd
    step = 1e-6
    assert flips(high + step, low - step, vdd)
    assert not flips(high - step, low - step, vdd)
    assert not flips(high + step, low + step, vdd)
    assert not flips(low - step, high + step, vdd)


@pytest.mark.parametrize("high, low, vdd", [
    (math.nan, 0.0, 1.2), (1.2, math.inf, 1.2), (1.2, 0.0, 0.0), (1.2, 0.0, -1.2), ("1.2", 0.0, 1.2),
])
def test_flip_rejects_garbled_levels(high, low, vdd):
    with pytest.raises(ValueError):
        flips(high, low, vdd)


# smallest width

def test_smallest_width_in_both_orders():
    outcomes = [(0.3, False), (0.5, False), (1.0, True), (2.0, True)]
    assert smallest_flipping_width(dict(outcomes)) == 1.0
    assert smallest_flipping_width(dict(reversed(outcomes))) == 1.0


def test_smallest_width_skips_an_isolated_flip_in_both_orders():
    outcomes = [(0.3, True), (0.5, False), (2.0, True), (1.0, True)]
    assert smallest_flipping_width(dict(outcomes)) == 1.0
    assert smallest_flipping_width(dict(reversed(outcomes))) == 1.0
    assert not monotonic(dict(outcomes))
    assert not monotonic(dict(reversed(outcomes)))


def test_smallest_width_when_the_widest_does_not_flip():
    assert smallest_flipping_width({0.3: True, 6.0: False}) is None
    assert smallest_flipping_width({6.0: False, 0.3: True}) is None


def test_smallest_width_of_nothing_fails():
    with pytest.raises(ValueError):
        smallest_flipping_width({})


def test_width_for_every_corner_in_both_orders():
    assert sizing.width_for_every_corner({"typ": 3.0, "slow": 2.0}) == 3.0
    assert sizing.width_for_every_corner({"slow": 2.0, "typ": 3.0}) == 3.0
    assert sizing.width_for_every_corner({"typ": 2.0, "slow": 3.0}) == 3.0
    assert sizing.width_for_every_corner({"typ": None, "slow": 3.0}) is None
    assert sizing.width_for_every_corner({"slow": 3.0, "typ": None}) is None
    with pytest.raises(ValueError):
        sizing.width_for_every_corner({})


def test_monotonic_sweep():
    assert monotonic({2.0: True, 0.3: False, 1.0: True})
    assert monotonic({0.3: False, 1.0: False})


def test_settle_is_the_later_output_in_both_orders():
    stack = next(variant for variant in sizing.VARIANTS if variant.key == "2n2n2p_h3")
    figures = dict(y_final=1.08, y_n_final=0.0, y_settle=4e-10, y_n_settle=6e-10)
    assert sizing.judge(stack, SLOW, 0.5, 1.0, figures).settle_ns == pytest.approx(0.6)
    figures.update(y_settle=6e-10, y_n_settle=4e-10)
    assert sizing.judge(stack, SLOW, 0.5, 1.0, figures).settle_ns == pytest.approx(0.6)
    figures.update(y_final=0.9)
    outcome = sizing.judge(stack, SLOW, 0.5, 1.0, figures)
    assert not outcome.flips and outcome.settle_ns is None


# hand check agreement

def test_band_just_past_each_limit():
    assert within_band(1.0, 1.0)
    assert not within_band(0.999, 1.0)
    assert within_band(2.5, 1.0)
    assert not within_band(2.501, 1.0)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_band_breaks_on_a_factor_of_two(scale):
    # the committed report's hand check: 104.0 ps simulated against 55.5 ps estimated
    assert within_band(104.0e-12, 55.5e-12)
    assert not within_band(104.0e-12 * scale, 55.5e-12)


@pytest.mark.parametrize("simulated, estimate", [(0.0, 1.0), (1.0, -1.0), (math.nan, 1.0), (None, 1.0)])
def test_band_rejects_garbled_times(simulated, estimate):
    with pytest.raises(ValueError):
        within_band(simulated, estimate)


# ngspice output

def test_parse_good_output():
    figures = parse_figures(GOOD, FLIP_FIGURES)
    assert figures == {"y_final": 1.2, "y_n_final": 2.713455e-08,
                       "y_settle": 4.53e-10, "y_n_settle": 4.23e-10}


def test_parse_missing_figure_fails():
    text = GOOD.replace("y_n_settle          =  4.23000e-10\n", "")
    with pytest.raises(SimulationError, match="y_n_settle"):
        parse_figures(text, FLIP_FIGURES)


@pytest.mark.parametrize("text", ["", "   \n\n", None])
def test_parse_empty_output_fails(text):
    with pytest.raises(SimulationError, match="nothing"):
        parse_figures(text, FLIP_FIGURES)


@pytest.mark.parametrize("value, message", [
    ("failed", "not a number"), ("", "without a value"), ("nan", "not finite"), ("1.2.3", "not a number"),
])
def test_parse_garbled_value_fails(value, message):
    text = GOOD.replace("=  1.200000e+00", f"= {value}")
    with pytest.raises(SimulationError, match=message):
        parse_figures(text, FLIP_FIGURES)


@pytest.mark.parametrize("line", [
    "Error: measure  y_final  find(AT) : out of interval",
    " .meas tran y_last max par('time*(v(y) < 1.5*vdd)') failed!",
    'doAnalyses: TRAN:  Timestep too small; time = 2.1005e-08, timestep = 2.5e-24: trouble with node "vpc#branch"',
    "run simulation(s) aborted",
    "Undefined parameter [t_edge]",
    "Error: &i_fall: no such variable.",
])
def test_parse_ngspice_error_text_fails(line):
    with pytest.raises(SimulationError, match="error"):
        parse_figures(GOOD + line + "\n", FLIP_FIGURES)


def test_parse_nonzero_status_fails():
    with pytest.raises(SimulationError, match="status 1"):
        parse_figures(GOOD, FLIP_FIGURES, returncode=1)


def test_parse_conflicting_figure_fails():
    with pytest.raises(SimulationError, match="different values"):
        parse_figures(GOOD + "y_final = 0.5\n", FLIP_FIGURES)


# runs that cannot start

def test_missing_ngspice_fails(tmp_path):
    point = flip_point(DRAWN, TYPICAL, 0.3, 1.0)
    with pytest.raises(SimulatorMissing):
        run_point(point, tmp_path, simulator=str(tmp_path / "no-ngspice"))


def test_unknown_kit_fails(tmp_path):
    point = flip_point(DRAWN, TYPICAL, 0.3, 1.0)
    with pytest.raises(StudyError, match="nokit"):
        run_point(point, tmp_path, kit="nokit")


# report

def test_report_names_its_generator_and_smallest_width():
    study = Study(simulator="ngspice-45")
    for variant in sizing.VARIANTS:
        for corner in CORNERS:
            for width in variant.widths:
                flipped = width >= 2.0 or variant.deck == "flip_inv.sp"
                study.outcomes.append(Outcome(
                    variant.key, corner.name, width, 1.0,
                    corner.vdd if flipped else 0.3, 0.0 if flipped else corner.vdd,
                    1.5 if flipped else None, flipped))
    study.hand = dict(vdd=1.2, c_fall=1.8e-15, c_rise=1.8e-15, i_fall=7e-5, i_rise=5e-5,
                      t_fall=1.5e-11, t_rise=4e-11, midpoint=5e-11, integrated=5.5e-11,
                      simulated=1e-10, ratio=1.82, agrees=True)
    text = render_report(study)
    assert text.splitlines()[0].startswith("Generated by pulse_rails/study/sizing.py")
    assert "| PFAL | MUX2, latch NMOS 0.30/0.60, PMOS 0.30/0.13 | 2 | 2 | 2 |" in text
    assert "inside the band of 1 to 2.5" in text


# real ngspice runs of the smallest deck

def test_drawn_inverter_flips_at_tt(tmp_path):
    figures = run_point(flip_point(DRAWN, TYPICAL, 0.3, 1.0), tmp_path)
    assert flips(figures["y_final"], figures["y_n_final"], TYPICAL.vdd)
    assert 0 < figures["y_settle"] < 20e-9


def test_deck_without_its_parameters_fails(tmp_path):
    point = Point("no_edge", "flip_inv.sp", TYPICAL, (), FLIP_FIGURES, DRAWN.extra)
    with pytest.raises(SimulationError, match="no_edge"):
        run_point(point, tmp_path)


# hand check arithmetic

HAND = dict(vdd=1.2, i_fall=7.1e-5, i_rise=5.6e-5, c_fall=1.8e-15, c_rise=1.77e-15,
            t_fall=1.55e-11, t_rise=4.0e-11)
FLIPPED = dict(y_final=1.2, y_n_final=0.0, y_settle=1.04e-10, y_n_settle=7.2e-11)


def test_hand_check_sums_the_phases():
    hand = sizing.hand_check(FLIPPED, HAND)
    assert hand["integrated"] == pytest.approx(5.55e-11)
    assert hand["midpoint"] == pytest.approx(1.8e-15 * 0.6 / 7.1e-5 + 1.77e-15 * 1.08 / 5.6e-5)
    assert hand["agrees"]
    for settle in (1.04e-10 / 2, 1.04e-10 * 2):
        assert not sizing.hand_check(dict(FLIPPED, y_settle=settle), HAND)["agrees"]


@pytest.mark.parametrize("change", [dict(i_fall=-7.1e-5), dict(t_rise=0.0), dict(vdd=1.08)])
def test_hand_check_rejects_garbled_figures(change):
    with pytest.raises(StudyError):
        sizing.hand_check(FLIPPED, dict(HAND, **change))


def test_hand_check_needs_a_flip():
    with pytest.raises(StudyError, match="does not flip"):
        sizing.hand_check(dict(FLIPPED, y_final=0.5), HAND)

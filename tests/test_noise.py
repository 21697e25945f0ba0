import importlib.util
import math
import shutil
from pathlib import Path

import numpy
import pytest

from pulse_rails import spice
from pulse_rails.benches import fourphase
from pulse_rails.noise import analysis, bench, chain, losses, raw, report, sweep
from pulse_rails.noise.analysis import AnalysisError
from pulse_rails.noise.chain import ChainError
from pulse_rails.noise.raw import RawError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("noise_raw", ROOT / "tests" / "cases" / "noise_raw.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

INVERTER = chain.DESIGNS["inverter"]
TYPICAL = "typ_1p20V_25C"


# energy integration

def test_integral_of_two_ramps_against_hand_figure():
    period = 20e-9
    times = numpy.linspace(0, period, 2001)
    volts = 1.2 * times / period
    amps = -10e-6 * times / period

    # V I T / 3 = 1.2 * 10 uA * 20 ns / 3 = 80 fJ
    assert analysis.supply_energy(times, volts, amps, 0, period) == pytest.approx(80e-15, rel=1e-5)


def test_integral_interpolates_the_window_ends():
    times = numpy.array([0.0, 1.0, 4.0, 10.0])
    values = 2 * times + 1

    # from 0.5 to 7.5 of 2t + 1: 7.5^2 - 0.5^2 + 7 = 63
    assert analysis.window_integral(times, values, 0.5, 7.5) == pytest.approx(63)


def test_a_source_that_delivers_power_counts_positive():
    times = numpy.array([0.0, 1e-9])
    assert analysis.supply_energy(times, [1.2, 1.2], [-1e-6, -1e-6], 0, 1e-9) == pytest.approx(1.2e-15)
    assert analysis.supply_energy(times, [1.2, 1.2], [1e-6, 1e-6], 0, 1e-9) == pytest.approx(-1.2e-15)


def test_window_outside_the_run_fails():
    with pytest.raises(AnalysisError, match="outside the run"):
        analysis.window_integral([0, 1e-9], [1, 1], 0, 2e-9)


def test_integration_error_against_hand_figure():
    assert analysis.integration_error_pct(1.01e-15, 1.0e-15) == pytest.approx(1.0)
    assert analysis.integration_error_pct(0.99e-15, 1.0e-15) == pytest.approx(1.0)
    assert analysis.integration_error_pct(40.4e-15, 40.0e-15) == pytest.approx(1.0)


def test_integration_error_without_measure_fails():
    with pytest.raises(AnalysisError, match="no energy"):
        analysis.integration_error_pct(1e-15, 0.0)


# di/dt

def test_peak_picks_the_largest_magnitude_in_both_orders():
    assert analysis.peak([3.0, -5.0]) == (1, -5.0)
    assert analysis.peak([-5.0, 3.0]) == (0, -5.0)
    assert analysis.peak([-3.0, 5.0]) == (1, 5.0)
    assert analysis.peak([5.0, -3.0]) == (0, 5.0)


def test_peak_of_nothing_fails():
    with pytest.raises(AnalysisError):
        analysis.peak([])


def test_worst_figure_in_both_orders():
    assert analysis.worst({"pc0": 1.2, "vdd_cmos": 4.9}) == ("vdd_cmos", 4.9)
    assert analysis.worst({"vdd_cmos": 4.9, "pc0": 1.2}) == ("vdd_cmos", 4.9)
    assert analysis.worst({"adiabatic": 1.01, "cmos": 0.99}) == ("adiabatic", 1.01)
    assert analysis.worst({"cmos": 0.99, "adiabatic": 1.01}) == ("adiabatic", 1.01)


def test_ramp_keeps_its_slope_through_resampling():
    # 1 mA over 1 ns on an uneven time base: 1 mA/ns, whatever the grid and the average
    times = numpy.concatenate(([0.0], numpy.sort(numpy.random.default_rng(1).uniform(1e-9, 2e-9, 300)), [3e-9]))
    amps = numpy.clip((times - 1e-9) / 1e-9, 0, 1) * 1e-3
    value, moment = analysis.peak_didt(times, amps, 0, 3e-9)
    assert value == pytest.approx(1e6, rel=1e-6)
    assert 1e-9 < moment < 2e-9


def test_step_is_spread_over_the_smoothing():
    # 1 mA in 1 ps: the 50 ps average turns it into a ramp of 1 mA / 50 ps = 20 mA/ns
    times = numpy.array([0.0, 1.0005e-9, 1.0015e-9, 2e-9])
    amps = numpy.array([0.0, 0.0, 1e-3, 1e-3])
    value, moment = analysis.peak_didt(times, amps, 0, 2e-9)
    assert value == pytest.approx(2e7, rel=1e-6)
    assert moment == pytest.approx(1e-9, abs=30e-12)


def test_falling_step_counts_by_magnitude():
    times = numpy.array([0.0, 1.0005e-9, 1.0015e-9, 2e-9])
    value, _ = analysis.peak_didt(times, [1e-3, 1e-3, 0.0, 0.0], 0, 2e-9)
    assert value == pytest.approx(2e7, rel=1e-6)


def test_peak_outside_the_window_is_ignored():
    times = numpy.array([0.0, 1.0005e-9, 1.0015e-9, 3e-9, 4e-9])
    amps = numpy.array([0.0, 0.0, 1e-3, 1e-3, 2e-3])
    value, _ = analysis.peak_didt(times, amps, 2e-9, 4e-9)
    assert value == pytest.approx(1e6, rel=1e-6)


def test_bandwidth_of_the_moving_average():
    # five 10 ps samples: |sin(5x) / (5 sin x)| = 1/sqrt(2) with x = pi f 10 ps
    frequency = analysis.bandwidth_ghz(10, 50)
    x = math.pi * frequency * 1e9 * 10e-12
    assert abs(math.sin(5 * x) / (5 * math.sin(x))) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert frequency == pytest.approx(9.02, abs=0.01)


def test_smoothing_must_be_whole_grid_steps():
    with pytest.raises(AnalysisError, match="whole number"):
        analysis.smoothing_points(10, 45)


def test_half_step_change_against_hand_figures():
    changes = analysis.step_changes_pct({"pc0": 100.0, "vdd_cmos": 100.0}, {"pc0": 104.9, "vdd_cmos": 94.9})
    assert changes["pc0"] == pytest.approx(4.9)
    assert changes["vdd_cmos"] == pytest.approx(5.1)
    assert analysis.worst(changes) == ("vdd_cmos", pytest.approx(5.1))


def test_half_step_runs_must_have_the_same_supplies():
    with pytest.raises(AnalysisError, match="different supplies"):
        analysis.step_changes_pct({"pc0": 1.0}, {"pc1": 1.0})
    with pytest.raises(AnalysisError, match="no di/dt"):
        analysis.step_changes_pct({"pc0": 0.0}, {"pc0": 1.0})


# raw files

VECTORS = {"time": [0.0, 1e-9, 2e-9], "v(pc0)": [0.0, 0.6, 1.2], "i(vpc0)": [0.0, -1e-6, -2e-6]}


@pytest.mark.parametrize("writer", [cases.binary, cases.ascii])
def test_raw_file_is_read(tmp_path, writer):
    vectors = raw.read(writer(tmp_path / "chain.raw", VECTORS))
    assert list(vectors) == ["time", "v(pc0)", "i(vpc0)"]
    assert vectors["i(vpc0)"] == pytest.approx([0.0, -1e-6, -2e-6])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawError, match="missing"):
        raw.read(tmp_path / "chain.raw")


def test_truncated_binary_fails(tmp_path):
    path = cases.binary(tmp_path / "chain.raw", VECTORS)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(RawError, match="bytes of data"):
        raw.read(path)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 3", b"No. Points: three", "garbled counts"),
    (b"No. Variables: 3\n", b"", "has no No. Variables"),
    (b"Flags: real", b"Flags: complex", "only real data"),
    (b"\t0\ttime\ttime", b"\t0\tfrequency\tvoltage", "not time"),
    (b"\t2\ti(vpc0)\tvoltage", b"\t5\ti(vpc0)\tvoltage", "garbled variable line"),
    (b"Binary:", b"Bits:", "header ends"),
])
def test_garbled_header_fails(tmp_path, old, new, message):
    path = cases.binary(tmp_path / "chain.raw", VECTORS)
    path.write_bytes(path.read_bytes().replace(old, new, 1))
    with pytest.raises(RawError, match=message):
        raw.read(path)


def test_garbled_ascii_value_fails(tmp_path):
    path = cases.ascii(tmp_path / "chain.raw", VECTORS)
    path.write_bytes(path.read_bytes().replace(b"-1.000000000000000e-06", b"-1.0000x0e-06", 1))
    with pytest.raises(RawError, match="garbled value"):
        raw.read(path)


def test_values_that_are_not_finite_fail(tmp_path):
    vectors = dict(VECTORS, **{"v(pc0)": [0.0, float("nan"), 1.2]})
    with pytest.raises(RawError, match="not finite"):
        raw.read(cases.binary(tmp_path / "chain.raw", vectors))


def test_time_running_backwards_fails(tmp_path):
    vectors = dict(VECTORS, time=[0.0, 2e-9, 1e-9])
    with pytest.raises(RawError, match="backwards"):
        raw.read(cases.binary(tmp_path / "chain.raw", vectors))


# deck

def write_stand_ins(folder):
    path = Path(folder) / "cells.spice"
    path.write_text(cases.STAND_INS)
    return path


@pytest.mark.parametrize("name, rails, loads", [("inverter", 0, 8 + 4), ("mux2", 4 * 4, 8 + 4),
                                                 ("adder", 4 * 4, 16 + 8)])
def test_deck_of_each_chain(tmp_path, name, rails, loads):
    design = chain.DESIGNS[name]
    netlist = write_stand_ins(tmp_path)
    text = chain.deck(design, chain.port_orders(design, [netlist]), 1.2, tmp_path / "header.spice", [netlist])
    lines = text.splitlines()
    assert sum(line.startswith("Vpc") for line in lines) == 4
    assert sum(line.startswith("Xa") and line.endswith(design.cell) for line in lines) == 4
    assert sum(line.startswith("Xc") and line.endswith(design.reference) for line in lines) == 4
    assert sum(line.startswith("Vs") for line in lines) == rails
    assert sum(line.startswith("C") and line.endswith("10f") for line in lines) == loads
    assert sum(line.startswith(".meas tran") for line in lines) == 6
    assert lines[-3:] == ["quit", ".endc", ".end"]
    assert "from=60000.000p to=100000.000p" in text
    assert f"tran {chain.MAX_STEP_PS:g}p 100000.000p" in text


def test_inverter_stages_on_their_clocks(tmp_path):
    netlist = write_stand_ins(tmp_path)
    text = chain.deck(INVERTER, chain.port_orders(INVERTER, [netlist]), 1.2, tmp_path / "h.spice", [netlist])
    assert "Xa0 a0 a0_n a1 a1_n pc0 vdd vss pr_2n2n2p_inv_1" in text
    assert "Xa3 a3 a3_n a4 a4_n pc3 vdd vss pr_2n2n2p_inv_1" in text
    assert "Xc0 c1 c0 vdd_cmos vss sg13g2_inv_1" in text


def test_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pr_2n2n2p_inv_1 A A_N Y Y_N PC VDD VSS\n.ends\n")
    with pytest.raises(ChainError, match="sg13g2_inv_1"):
        chain.port_orders(INVERTER, [netlist])


def test_clock_sources_are_the_fourphase_ones_stretched():
    points = chain.clock_source(0, 2, 1.2, 100000)
    original = fourphase.trapezoids(1, [1, 1], 1.2)
    assert [volts for _, volts in points] == [volts for _, volts in original]
    assert [time for time, _ in points] == pytest.approx([5 * time for time, _ in original])


def test_static_input_moves_in_the_middle_of_each_period():
    points = chain.static_source([0, 1, 0], 1.2, 20000, edge_ps=100)
    assert points[0] == (0.0, 0.0)
    moving = [time for time, volts in points if 0 < volts < 1.2]
    assert moving and all(abs(time - 30000) < 50 or abs(time - 50000) < 50 for time in moving)
    assert any(abs(time - 30000) < 50 for time in moving) and any(abs(time - 50000) < 50 for time in moving)


MEASURES = """
  Measurements for Transient Analysis

pc0_energy          =   1.87627e-14 from=  6.00000e-08 to=  1.00000e-07
pc1_energy          =   1.84818e-14 from=  6.00000e-08 to=  1.00000e-07
pc2_energy          =   1.84712e-14 from=  6.00000e-08 to=  1.00000e-07
pc3_energy          =   1.69595e-14 from=  6.00000e-08 to=  1.00000e-07
vdd_energy          =   9.14753e-20 from=  6.00000e-08 to=  1.00000e-07
vdd_cmos_energy     =   8.50070e-14 from=  6.00000e-08 to=  1.00000e-07
"""


def test_measures_are_parsed():
    found = chain.measures(MEASURES)
    assert found["pc3"] == pytest.approx(1.69595e-14)
    assert found["vdd_cmos"] == pytest.approx(8.5007e-14)


def test_missing_measure_fails():
    with pytest.raises(ChainError, match="vdd_cmos"):
        chain.measures(MEASURES.replace("vdd_cmos_energy", "other"))


# runs read back from synthetic vectors

def ideal_run(period_ps=20000.0, vdd=1.2, capacitance=15e-15, residue=0.5, flip=None, crowbar_charge=0.0):
    """Vectors of ideal chains: every rail follows its clock, the high one stops at the residue
    in recover and drops to 0 V at the end of the next wait. PC0 also passes crowbar_charge to
    VSS in the middle of each evaluate."""
    period = period_ps * 1e-12
    quarter = period / 4
    times = numpy.linspace(0, chain.PERIODS * period, 40001)
    levels = chain.words(chain.PERIODS + 1)
    vectors = {"time": times}
    for stage in range(chain.STAGES):
        clock = numpy.interp(times * 1e12, *zip(*chain.clock_source(stage, chain.PERIODS + 1, vdd, period_ps)))
        vectors[f"v(pc{stage})"] = clock
        rails = {}
        for rail, inverted in (("", False), ("_n", True)):
            volts = numpy.zeros_like(times)
            for cycle, word in enumerate(levels[:chain.PERIODS]):
                if chain.expected_level(INVERTER, stage, word) ^ inverted:
                    start = (stage + 1) * quarter + cycle * period
                    inside = (times >= start) & (times < start + 3 * quarter)
                    volts[inside] = numpy.maximum(clock[inside], residue)
                    volts[(times >= start) & (times < start + quarter)] = clock[(times >= start) & (times < start + quarter)]
                    volts[(times >= start + 3 * quarter) & (times < start + 5 * quarter)] = residue
            rails[rail] = volts
            vectors[f"v(a{stage + 1}{rail})"] = volts
        following = numpy.isclose(rails[""], clock) | numpy.isclose(rails["_n"], clock)
        slope = numpy.gradient(clock, times)
        amps = -numpy.where(following & (clock > 0), capacitance * slope, 0.0)
        if stage == 0 and crowbar_charge:
            for cycle in range(chain.PERIODS):
                middle = quarter + cycle * period + quarter / 2
                pulse = numpy.abs(times - middle) < quarter / 10
                amps[pulse] -= crowbar_charge / (quarter / 5)
        vectors[f"i(vpc{stage})"] = amps
    vectors["v(a0)"] = vectors["v(a0_n)"] = numpy.zeros_like(times)
    for stage in range(chain.STAGES + 1):
        vectors[f"v(c{stage})"] = numpy.zeros_like(times)
    for supply in ("vdd", "vdd_cmos"):
        vectors[f"v({supply})"] = numpy.full_like(times, vdd)
        vectors[f"i(v{supply})"] = numpy.zeros_like(times)
    if flip:
        vectors[flip] = vdd - vectors[flip]
    return chain.Run(INVERTER, period_ps, 9, vdd, chain.window(period_ps), vectors, {}, {}, {}, {})


def test_split_of_an_ideal_stage_against_hand_figures():
    # A rail that follows PC without lag costs only the residue it keeps: 0.5 * 15 fF * 0.5 V^2
    split = losses.stage_split(ideal_run(), 1)
    assert split.capacitance == pytest.approx(15e-15, rel=1e-3)
    assert split.residue_volts == pytest.approx(0.5, abs=1e-3)
    assert split.residue == pytest.approx(1.875e-15, rel=1e-2)
    assert split.energy == pytest.approx(1.875e-15, rel=1e-2)
    assert abs(split.conduction) < 1e-18
    assert abs(split.crowbar) < 0.02e-15
    assert abs(split.crowbar_charge) < 0.01e-15


def test_crowbar_charge_and_energy_against_hand_figures():
    # 2 fC at the middle of the ramp, where PC is at VDD / 2, cost 2 fC * 0.6 V = 1.2 fJ
    split = losses.stage_split(ideal_run(crowbar_charge=2e-15), 0)
    assert split.crowbar_charge == pytest.approx(2e-15, rel=1e-2)
    assert split.crowbar == pytest.approx(1.2e-15, rel=3e-2)


def test_split_outside_the_window_fails():
    with pytest.raises(ChainError, match="outside the window"):
        losses.stage_split(ideal_run(), 3, cycle=chain.PERIODS - 1)


def test_ideal_chain_carries_the_data():
    chain.check_data(INVERTER, ideal_run_with_cmos())


def test_wrong_rail_is_caught():
    with pytest.raises(ChainError, match="stage 2 of the adiabatic chain"):
        chain.check_data(INVERTER, ideal_run_with_cmos(flip="v(a3_n)"))


def test_stuck_static_node_is_caught():
    run = ideal_run_with_cmos()
    run.vectors["v(c3)"] = numpy.zeros_like(run.vectors["time"])
    with pytest.raises(ChainError, match="stage 2 of the static chain"):
        chain.check_data(INVERTER, run)


def ideal_run_with_cmos(**changes):
    run = ideal_run(**changes)
    times = run.vectors["time"]
    levels = chain.words(chain.PERIODS + 1)
    edge = numpy.interp(times * 1e12, *zip(*chain.static_source(levels, 1.0, run.period_ps)))
    for stage in range(chain.STAGES):
        run.vectors[f"v(c{stage + 1})"] = run.vdd * numpy.abs(edge - ((stage + 1) % 2))
    return run


# hand estimates

def test_adiabatic_estimate_against_hand_figure():
    # 0.5 * 14.6 fF * 0.527^2 + 2 * (5.9 kOhm * 14.6 fF / 5 ns) * 14.6 fF * 1.2^2 = 2.0274 + 0.7244 fJ
    assert losses.adiabatic_estimate(14.6e-15, 0.527, 5.9e3, 1.2, 5e-9) == pytest.approx(2.7518e-15, rel=1e-4)


def test_cmos_estimate_against_hand_figure():
    # half of (3 * 12.87 + 10) fF * 1.44 V^2
    assert losses.cmos_estimate(10e-15, 2.87e-15, 1.2) == pytest.approx(34.9992e-15, rel=1e-6)


def test_kit_input_capacitance_from_liberty(tmp_path):
    folder = tmp_path / "nokit" / "libs.ref" / "sg13g2_stdcell" / "lib"
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell_typ_1p20V_25C.lib").write_text(cases.LIBERTY)
    value = losses.kit_input_capacitance("sg13g2_inv_1", "A", TYPICAL, tmp_path / "nokit")
    assert value == pytest.approx(2.86745e-15)
    with pytest.raises(ChainError, match="no capacitance"):
        losses.kit_input_capacitance("sg13g2_inv_1", "B", TYPICAL, tmp_path / "nokit")
    with pytest.raises(ChainError, match="no Liberty"):
        losses.kit_input_capacitance("sg13g2_inv_1", "A", "slow_1p08V_125C", tmp_path / "nokit")


def test_liberty_without_unit_fails(tmp_path):
    folder = tmp_path / "nokit" / "libs.ref" / "sg13g2_stdcell" / "lib"
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell_typ_1p20V_25C.lib").write_text(cases.LIBERTY.replace("capacitive_load_unit", "unit"))
    with pytest.raises(ChainError, match="capacitive_load_unit"):
        losses.kit_input_capacitance("sg13g2_inv_1", "A", TYPICAL, tmp_path / "nokit")


# report and sweep writers

def fake_result(ratio=0.86, corner=TYPICAL, period_ps=20000.0):
    split = losses.Split(1, 9.3e-15, 14.6e-15, 0.527, 2.03e-15, 5.8e-15, 0.93e-15, 0.48e-15, 1.1e-15)
    didt = {supply: 3e4 for supply in (*chain.ADIABATIC_SUPPLIES, "vdd_cmos")}
    return report.Result("inverter", corner, period_ps, 1.2, ratio * 42.5e-15, 42.5e-15,
                         {"adiabatic": 0.006, "cmos": 0.035}, didt, dict(didt), [split], 5.9e3, 2.87e-15, 1.0)


def test_stretch_sentence_in_both_senses():
    assert "missed at typ_1p20V_25C (0.855)" in report.stretch_sentence([fake_result(0.855)])
    assert report.stretch_sentence([fake_result(0.45)]) == "Both corners meet it."


def test_report_states_a_missed_hand_estimate(tmp_path):
    path = tmp_path / "supply_noise.md"
    report.write([fake_result()], [], spice.locked_corners(), path)
    text = path.read_text()
    assert text.startswith("Generated by")
    assert "| typ_1p20V_25C | 50 | 5.90 | 9.30 | 2.75 | 3.38 | no |" in text
    assert "misses the factor of 1.5" in text


def test_sweep_table_and_plot(tmp_path):
    points = [sweep.Point(TYPICAL, 50, 36e-15, 42e-15, 0.01, 3e4, 3e6),
              sweep.Point(TYPICAL, 250, failure="the chains do not carry the data")]
    sweep.write(points, tmp_path / "sweep.md", tmp_path / "sweep.png")
    sweep.plot(points, spice.locked_corners(), tmp_path / "sweep.png")
    text = (tmp_path / "sweep.md").read_text()
    assert "| typ_1p20V_25C | 50 | 36.00 | 42.00 | 0.857 |" in text
    assert "failed: the chains do not carry the data" in text
    picture = (tmp_path / "sweep.png").read_bytes()
    assert picture.startswith(b"\x89PNG") and b"pulse_rails/noise/sweep.py" in picture


# simulations on the extracted netlists

def extracted(design):
    paths = [spice.EXTRACTED / f"{name}.spice" for name in (design.cell, *design.kit_cells)]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing or shutil.which("ngspice") is None:
        pytest.fail(f"cannot run the chain: {', '.join(missing) or 'ngspice is not on PATH'} "
                    "(make extract writes the netlists)")
    return paths


@pytest.fixture(scope="module")
def typical_pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    header = folder / "header.spice"
    header.write_text(spice.header(spice.corner(TYPICAL)))
    netlists = extracted(INVERTER)
    full, half = bench.run_pair(INVERTER, header, netlists, folder)
    return full, half, folder, header, netlists


def test_bench_figures_at_typical(typical_pair):
    full, half, *_ = typical_pair
    lines, _ = bench.figures(full, half)
    names = [name for name, _ in lines]
    assert {"integration_error_pct", "energy_ratio", "didt_half_step_change_pct", "didt_bandwidth_ghz"} <= set(names)
    values = dict(lines)
    assert values["energy_ratio"] == pytest.approx(values["adiabatic_energy_fj"] / values["cmos_energy_fj"])
    assert values["integration_error_pct"] == max(values["adiabatic_integration_error_pct"],
                                                  values["cmos_integration_error_pct"])


def test_cmos_chain_against_hand_estimate(typical_pair):
    full, *_ = typical_pair
    estimate = losses.cmos_estimate(chain.LOAD_FF * 1e-15, losses.kit_input_capacitance("sg13g2_inv_1", "A", TYPICAL),
                                    full.vdd)
    assert 1 / 1.5 <= full.cmos_energy / estimate <= 1.5


def test_split_adds_up_to_the_stage_energy(typical_pair):
    full, *_ = typical_pair
    for stage in range(chain.STAGES):
        split = losses.stage_split(full, stage)
        assert split.residue + split.conduction + split.crowbar == pytest.approx(split.energy)
        assert split.residue > 0 and split.conduction > 0


@pytest.mark.xfail(strict=True, reason="listed miss (study:loss_split): the charge that PC takes back in recover "
                                       "also holds PC's own coupling through the 0.80/0.30 um latch PMOS gates, so C "
                                       "runs high and the crowbar charge comes out negative")
def test_split_gives_a_positive_crowbar_charge(typical_pair):
    full, *_ = typical_pair
    for stage in range(chain.STAGES):
        assert losses.stage_split(full, stage).crowbar_charge > 0


@pytest.mark.xfail(strict=True, reason="the review's estimate (residue plus 2 RC/t C V^2) leaves out the conduction "
                                       "loss in evaluate, where the latch PMOS turns on late; at typical and 50 MHz "
                                       "the simulated energy per gate is about 2.9 times the estimate")
def test_energy_per_gate_against_hand_estimate(typical_pair):
    full, _, folder, header, netlists = typical_pair
    split = losses.mean_split([losses.stage_split(full, stage) for stage in range(chain.STAGES)])
    resistance = losses.on_resistance(folder / "on_resistance", header, netlists[0])
    estimate = losses.adiabatic_estimate(split.capacitance, split.residue_volts, resistance, full.vdd,
                                         full.period_ps * 1e-12 / 4)
    assert 1 / 1.5 <= split.energy / estimate <= 1.5


def test_bench_fails_without_netlists(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "EXTRACTED", tmp_path / "none")
    assert bench.main(["--corner", TYPICAL, "--dir", str(tmp_path / "work")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_bench_fails_outside_signoff_without_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    assert "--corner" in capsys.readouterr().err


def test_garbled_raw_after_a_run_fails(tmp_path):
    path = cases.binary(tmp_path / "chain.raw", VECTORS)
    with pytest.raises(ChainError, match="has no"):
        chain.evaluate(INVERTER, path, MEASURES, 1.2, 20000)
    path.write_bytes(b"Title: nothing\n")
    with pytest.raises(ChainError, match="header ends"):
        chain.evaluate(INVERTER, path, MEASURES, 1.2, 20000)


def test_sweep_crossing_against_hand_figure():
    # ratio 0.8 at 40 MHz and 1.2 at 160 MHz: 1 halfway in log frequency, at 80 MHz
    points = [sweep.Point(TYPICAL, 40, 0.8e-15, 1e-15), sweep.Point(TYPICAL, 160, 1.2e-15, 1e-15)]
    assert sweep.crossing(points) == pytest.approx(80)
    assert sweep.crossing(list(reversed(points))) == pytest.approx(80)
    assert sweep.crossing(points[:1]) is None

import os
import re
import subprocess
import sys
from itertools import product

import numpy
import pytest
from conftest import planted_model

from pulse_rails import spice
from pulse_rails.benches import fourphase
from pulse_rails.benches.fourphase import BenchError, Judgement, Sample
from pulse_rails.cells import BY_NAME, Cell

ROOT = fourphase.ROOT
INVERTER = BY_NAME["pr_2n2n2p_inv_1"]
PAIR_AND = Cell("pair_and", "pfal", ("A", "B"), {"Y": "A & B"})
VDD = 1.2
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def judgement(true_volts, complement_volts, expected, vdd=VDD):
    return Judgement(Sample(0, "hold", 0), "Y", true_volts, complement_volts,
                     fourphase.rail_state(true_volts, complement_volts, vdd), expected,
                     fourphase.margin(true_volts, complement_volts, expected, vdd))


# classification

@pytest.mark.parametrize("true_volts, complement_volts, state", [
    (0.601, 0.599, "1"),
    (0.599, 0.601, "0"),
    (0.599, 0.599, "null"),
    (0.601, 0.601, "error"),
    (0.601, 0.0, "1"),
    (0.0, 0.601, "0"),
    (0.599, 0.0, "null"),
    (0.0, 0.599, "null"),
])
def test_rails_just_either_side_of_half_vdd(true_volts, complement_volts, state):
    assert fourphase.rail_state(true_volts, complement_volts, VDD) == state


@pytest.mark.parametrize("bits, state", [
    (("1", "0"), "1"), (("0", "1"), "0"), (("z", "z"), "null"),
    (("1", "1"), "error"), (("0", "0"), "error"), (("x", "x"), "error"), (("z", "0"), "error"),
])
def test_model_pairs(bits, state):
    assert fourphase.model_state(*bits) == state


def test_null_against_error():
    assert judgement(0.3, 0.3, "null").agrees
    assert not judgement(0.3, 0.3, "error").agrees
    assert not judgement(0.9, 0.9, "null").agrees
    assert not judgement(0.9, 0.9, "error").agrees


def test_margin_is_negative_on_the_wrong_side():
    assert judgement(1.1, 0.05, "1").margin == pytest.approx(0.5)
    assert judgement(0.65, 0.0, "null").margin == pytest.approx(-0.05)
    assert judgement(0.62, 0.0, "1").margin == pytest.approx(0.02)


@pytest.mark.parametrize("order", [1, -1], ids=["worst-last", "worst-first"])
def test_worst_margin_and_count(order):
    judged = [judgement(0.55, 0.0, "null"), judgement(0.58, 0.0, "null"), judgement(1.2, 0.0, "1")]
    results = fourphase.figures(judged[::order])
    assert results["worst_margin_mv"] == pytest.approx(20.0)
    assert results["samples"] == 3
    assert results["disagreements"] == 0


def test_no_judged_sample_fails():
    with pytest.raises(BenchError, match="no sample"):
        fourphase.figures([])


# timeline and words

def test_sample_times_of_the_first_period():
    # PC1 rises from 5 ns. In the knee, PC/VDD = x^2 / (2 * 0.2 * 0.8) for x, the share
    # of the 5 ns ramp, so PC is at 10% at x = sqrt(0.032) = 0.1789, 894 ps into evaluate.
    # Hold is sampled at 10 + 0.9 * 5 ns, recover at its end (20 ns), wait at 22.5 ns.
    expected = [5894, 14500, 20000, 22500]
    sample_list = fourphase.samples(2)
    assert [sample.phase for sample in sample_list[:4]] == list(fourphase.PHASES)
    assert [sample.time_ps for sample in sample_list[:4]] == expected
    assert [sample.time_ps for sample in sample_list[4:]] == [time + 20000 for time in expected]


def test_clock_levels_at_the_edge_samples():
    points = numpy.array(fourphase.trapezoids(1, [1, 1], VDD))
    assert numpy.all(numpy.diff(points[:, 0]) > 0)
    evaluate, _, recover, _ = fourphase.samples(1)
    assert numpy.interp(evaluate.time_ps, points[:, 0], points[:, 1]) == pytest.approx(0.1 * VDD, rel=2e-3)
    assert numpy.interp(recover.time_ps, points[:, 0], points[:, 1]) == pytest.approx(0, abs=1e-9)


def test_input_rails_follow_the_clock_before():
    deck = fourphase.spice_deck(INVERTER, fourphase.words(INVERTER), VDD, "header.spice", ["cells.spice"])
    assert "Xdut A A_N Y Y_N pc1 vdd vss pr_2n2n2p_inv_1" in deck
    assert "CY Y 0 10f" in deck and "CY_N Y_N 0 10f" in deck
    true = numpy.array(fourphase.trapezoids(0, [0, 1], VDD))
    complement = numpy.array(fourphase.trapezoids(0, [1, 0], VDD))
    for time, high in ((10000, False), (30000, True)):
        assert numpy.interp(time, true[:, 0], true[:, 1]) == pytest.approx(VDD if high else 0)
        assert numpy.interp(time, complement[:, 0], complement[:, 1]) == pytest.approx(0 if high else VDD)


def windows(word_list, cell, length):
    keys = [tuple(word[name] for name in cell.inputs) for word in word_list]
    return {tuple(keys[start:start + length]) for start in range(len(keys) - length + 1)}


def test_words_hold_every_triple_for_one_input():
    word_list = fourphase.words(INVERTER)
    assert len(word_list) == 10
    assert windows(word_list, INVERTER, 3) == set(product([(0,), (1,)], repeat=3))


def test_words_hold_every_pair_for_two_inputs():
    word_list = fourphase.words(PAIR_AND)
    assert len(word_list) == 17
    combinations = list(product((0, 1), repeat=2))
    assert windows(word_list, PAIR_AND, 2) == set(product(combinations, repeat=2))


# tool output

def test_model_output_read():
    text = "sample 0 z z\nsample 1 1 0\nbench.v:9: $finish called at 1 (1ps)\n"
    assert fourphase.parse_model(text, 2, 2) == [("z", "z"), ("1", "0")]


@pytest.mark.parametrize("text", [
    "sample 0 z z\n",
    "sample 0 z z\nsample 1 1 q\n",
    "sample 0 z z\nsample one 1 0\n",
    "sample 0 z z\nsample 1 1\n",
    "sample 1 z z\nsample 0 1 0\n",
    "",
], ids=["short", "bad-bit", "bad-index", "one-rail", "out-of-order", "empty"])
def test_model_output_garbled_or_short(text):
    with pytest.raises(BenchError):
        fourphase.parse_model(text, 2, 2)


def test_missing_rails_file(tmp_path):
    with pytest.raises(BenchError, match="wrote no"):
        fourphase.read_rails(tmp_path / "rails.txt", fourphase.probes(INVERTER), 1000)


def write_rails(path, last_ps, header="time v(Y) v(Y_N) v(pc1) v(pc0) v(A) v(A_N)"):
    rows = [f"{time * 1e-12:e} 0 0 0 0 0 0" for time in (0, last_ps)]
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def test_transient_that_stopped_early(tmp_path):
    path = write_rails(tmp_path / "rails.txt", 900)
    with pytest.raises(BenchError, match="stopped"):
        fourphase.read_rails(path, fourphase.probes(INVERTER), 1000)
    assert fourphase.read_rails(write_rails(path, 1000), fourphase.probes(INVERTER), 1000)


def test_rails_file_with_other_columns(tmp_path):
    path = write_rails(tmp_path / "rails.txt", 1000, header="time v(Y) v(Y_N)")
    with pytest.raises(BenchError, match="columns"):
        fourphase.read_rails(path, fourphase.probes(INVERTER), 1000)


# runs

def typical():
    return spice.locked_corners()[0].name


def slow():
    return spice.locked_corners()[-1].name


def run_bench(*arguments, env=None):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", "pulse_rails.benches.fourphase", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def read_figures(stdout):
    lines = stdout.splitlines()
    matches = [FIGURE.match(line) for line in lines]
    assert all(matches), f"stdout holds more than figures:\n{stdout}"
    figures = {match[1]: float(match[2]) for match in matches}
    assert set(figures) == {"samples", "worst_margin_mv", "disagreements"}, stdout
    return figures


def extracted_inverter():
    path = fourphase.EXTRACTED / f"{INVERTER.name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, so the bench cannot run: "
                    "run signoff extract signoff/pulse_rails.toml first")
    return path


def test_extracted_inverter_agrees_at_typical(tmp_path):
    extracted_inverter()
    ran = run_bench("--cell", INVERTER.name, "--corner", typical(), "--dir", str(tmp_path))
    assert ran.returncode == 0, ran.stderr
    figures = read_figures(ran.stdout)
    assert figures["samples"] == 40
    assert figures["disagreements"] == 0, (tmp_path / "fourphase.log").read_text()
    assert "10 fF on each output rail" in (tmp_path / "fourphase.log").read_text()


def test_extracted_inverter_agrees_at_slow(tmp_path):
    extracted_inverter()
    ran = run_bench("--cell", INVERTER.name, "--corner", slow(), "--dir", str(tmp_path))
    assert ran.returncode == 0, ran.stderr
    assert read_figures(ran.stdout)["disagreements"] == 0, (tmp_path / "fourphase.log").read_text()


def test_recover_is_null_while_pc_is_at_ten_percent_slow(tmp_path, monkeypatch, capsys):
    extracted_inverter()
    monkeypatch.setattr(fourphase, "RECOVER_LEVEL", 0.1)
    assert fourphase.main(["--cell", INVERTER.name, "--corner", slow(), "--dir", str(tmp_path)]) == 0
    assert read_figures(capsys.readouterr().out)["disagreements"] == 0


def test_combinational_model_disagrees_where_a_null_input_changes_the_value(tmp_path):
    extracted_inverter()
    faulty = planted_model(tmp_path)
    # The words are 0001011100. With both input rails null the planted model gives
    # Y = !0 = 1 in hold, where the latch keeps the stored 0 of the four A = 1 words.
    word_list = fourphase.words(INVERTER)
    assert "".join(str(word["A"]) for word in word_list) == "0001011100"
    by_hand = {(period, "hold") for period, word in enumerate(word_list) if word["A"] == 1}
    assert len(by_hand) == 4

    work = tmp_path / "run"
    ran = run_bench("--cell", INVERTER.name, "--corner", typical(), "--dir", str(work), "--model", str(faulty))
    assert ran.returncode == 0, ran.stderr
    assert read_figures(ran.stdout)["disagreements"] == len(by_hand)
    flagged = {(int(line.split()[0]), line.split()[2])
               for line in (work / "fourphase.log").read_text().splitlines() if line.endswith("DISAGREES")}
    assert flagged == by_hand


def test_ngspice_error_under_signoff_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corner(typical())))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cell here\n")
    ran = run_bench("--cell", INVERTER.name, env={
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)})
    assert ran.returncode != 0
    assert "ngspice" in ran.stderr
    assert ran.stdout == ""


def test_missing_model_fails(tmp_path):
    extracted_inverter()
    ran = run_bench("--cell", INVERTER.name, "--corner", typical(), "--dir", str(tmp_path),
                    "--model", str(tmp_path / "none.v"))
    assert ran.returncode != 0
    assert "model" in ran.stderr and ran.stdout == ""


@pytest.mark.parametrize("arguments, message", [
    (["--cell", "pr_tap_1", "--corner", "typ_1p20V_25C"], "not logic cells"),
    (["--cell", INVERTER.name, "--corner", "nokit_corner"], "not in"),
    (["--cell", INVERTER.name], "--corner"),
])
def test_bad_arguments_fail(arguments, message):
    ran = run_bench(*arguments)
    assert ran.returncode != 0
    assert message in ran.stderr

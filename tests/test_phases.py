import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pulse_rails import decks
from pulse_rails.block import netlist as generator
from pulse_rails.block.check import read_def
from pulse_rails.block.design import read_netlist
from pulse_rails.decks import phases
from pulse_rails.decks.phases import main

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build" / "block"
_spec = importlib.util.spec_from_file_location("phase_cases", ROOT / "tests" / "cases" / "phase_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def judged(tmp_path, capsys, case, nested=False):
    gds, ports = case.write(tmp_path, nested)
    status = main([str(gds), "--ports", str(ports), "--out", str(tmp_path / "decks")])
    return status, capsys.readouterr()


# the driver's phase, just past the phase before on each side

@pytest.mark.parametrize("reader, driver, status", [
    ("PC1", "PC0", 0),
    ("PC0", "PC3", 0),
    ("PC1", "PC1", 1),
    ("PC1", "PC3", 1),
    ("PC1", "PC2", 1),
])
def test_driver_phase(tmp_path, capsys, reader, driver, status):
    code, printed = judged(tmp_path, capsys, cases.chain(reader, driver))
    assert code == status, printed.out + printed.err
    if status:
        wanted = cases.CLOCKS[cases.before(reader)]
        assert f"on {reader} takes A, A_N from pr_2n2n2p_inv_1 at (3.84, 2.40) on {driver}, not from {wanted}" \
            in printed.out
        assert printed.out.count("wrong_phase:") == 1


def test_nested_array_is_judged_as_one(tmp_path, capsys):
    assert judged(tmp_path, capsys, cases.chain("PC1", "PC0"), nested=True)[0] == 0
    code, printed = judged(tmp_path / "same", capsys, cases.chain("PC1", "PC1"), nested=True)
    assert code == 1 and "wrong_phase" in printed.out


# input pairs

def test_crossed_rails_from_one_driver_are_an_inversion(tmp_path, capsys):
    code, printed = judged(tmp_path, capsys, cases.chain("PC1", "PC0", crossed=True))
    assert code == 0, printed.out


def test_pair_from_two_drivers(tmp_path, capsys):
    code, printed = judged(tmp_path, capsys, cases.split(same_driver=False))
    assert code == 1
    assert ("input_pair: pr_2n2n2p_inv_1 at (14.40, 13.40) on PC1: A comes from Y of pr_2n2n2p_inv_1 at (3.84, 3.60) "
            "and A_N from Y_N of pr_2n2n2p_inv_1 at (9.12, 3.60)") in printed.out


def test_pair_on_one_rail(tmp_path, capsys):
    code, printed = judged(tmp_path, capsys, cases.split(same_driver=True))
    assert code == 1
    assert "A comes from Y of pr_2n2n2p_inv_1 at (3.84, 2.40) and A_N from Y of" in printed.out


@pytest.mark.parametrize("mixed, status", [(False, 0), (True, 1)])
def test_adder_outputs(tmp_path, capsys, mixed, status):
    code, printed = judged(tmp_path, capsys, cases.adder_outputs(mixed))
    assert code == status, printed.out
    if mixed:
        assert "A comes from S of pr_2n2n2p_fa_1 at (11.52, 4.80) and A_N from CO_N of" in printed.out


@pytest.mark.parametrize("select, crossed", [("DATA", False), ("PORT", True)])
def test_mux2_reads_three_pairs(tmp_path, capsys, select, crossed):
    code, printed = judged(tmp_path, capsys, cases.mux_reads(select, crossed))
    assert code == 0, printed.out
    assert "4 gates, 2 on PC0, 1 on PC1, 1 on PC2; 6 input pairs, 2 input ports" in printed.out


def test_gate_fed_through_a_foreign_cell(tmp_path, capsys):
    code, printed = judged(tmp_path, capsys, cases.through_foreign_cell())
    assert code == 1
    assert "2 gates, 1 on PC0, 1 on PC2" in printed.out
    assert "on PC2: A comes from no driver and A_N from no driver" in printed.out


# input ports

@pytest.mark.parametrize("reader, stated, status", [("PC0", "PC3", 0), ("PC1", "PC3", 1), ("PC3", "PC3", 1)])
def test_port_phase(tmp_path, capsys, reader, stated, status):
    code, printed = judged(tmp_path, capsys, cases.port_read(reader, stated))
    assert code == status, printed.out
    if status:
        wanted = cases.CLOCKS[cases.before(reader)]
        assert f"port_phase: pr_2n2n2p_inv_1 at (3.84, 2.40) on {reader} reads A, A_N from input port A, which " \
               f"holds its data in {stated}, not {wanted}" in printed.out


# the PC pin

@pytest.mark.parametrize("kind, says", [
    ("none", "has its PC pin on a net with no power-clock label"),
    ("VDD", "has its PC pin on a net that is PC1 and VDD"),
    ("VSS", "has its PC pin on a net that is PC1 and VSS"),
    ("PC0", "has its PC pin on a net that is PC0 and PC1"),
])
def test_clock_pin(tmp_path, capsys, kind, says):
    code, printed = judged(tmp_path, capsys, cases.clock_pin(kind))
    assert code == 1
    assert f"clock_pin: pr_2n2n2p_inv_1 at (9.12, 12.20) {says}" in printed.out


# inputs that the deck cannot judge

def test_missing_pc_label(tmp_path, capsys):
    code, printed = judged(tmp_path, capsys, cases.without_label("PC2"))
    assert code == 2
    assert "no top-level label PC2 lies on metal" in printed.out


def test_gds_without_a_cell(tmp_path, capsys):
    gds = cases.empty(tmp_path)
    assert main([str(gds), "--ports", str(BLOCK / "phases.json"), "--out", str(tmp_path)]) == 2
    assert "empty.gds holds no cell" in capsys.readouterr().err


def test_garbled_gds(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbled")
    assert main([str(gds), "--ports", str(BLOCK / "phases.json"), "--out", str(tmp_path)]) == 2
    assert "cannot be read as a layout" in capsys.readouterr().err


def test_missing_gds(tmp_path, capsys):
    assert main([str(tmp_path / "none.gds"), "--out", str(tmp_path)]) == 2
    assert "none.gds is missing" in capsys.readouterr().err


def test_missing_ports_file(tmp_path, capsys):
    gds, _ = cases.chain("PC1", "PC0").write(tmp_path)
    assert main([str(gds), "--out", str(tmp_path)]) == 2
    assert f"{tmp_path / 'phases.json'} is missing" in capsys.readouterr().err


@pytest.mark.parametrize("text, says", [
    ("{\"phases\": 4, \"clocks\": ", "cannot be read as JSON"),
    ("{\"phases\": 4, \"clocks\": {\"PC0\": 0, \"PC1\": 1, \"PC2\": 2, \"PC3\": 3}}", "must give phases, clocks and inputs"),
    ("{\"phases\": 4, \"clocks\": {\"PC0\": 0, \"PC1\": 1, \"PC2\": 2, \"PC3\": 3}, \"inputs\": {\"A\": 4}}",
     "inputs must map each name to a phase from 0 to 3"),
    ("{\"phases\": 4, \"clocks\": {\"PC0\": 0, \"PC1\": 1, \"PC2\": 2, \"PC3\": 2}, \"inputs\": {\"A\": 3}}",
     "clocks must name one power clock for each of the 4 phases"),
])
def test_garbled_ports_file(tmp_path, capsys, text, says):
    gds, ports = cases.chain("PC1", "PC0").write(tmp_path)
    ports.write_text(text)
    assert main([str(gds), "--ports", str(ports), "--out", str(tmp_path)]) == 2
    assert says in capsys.readouterr().err


def test_port_of_the_file_missing_from_the_layout(tmp_path, capsys):
    gds, ports = cases.chain("PC1", "PC0").write(tmp_path)
    data = json.loads(ports.read_text())
    data["inputs"]["B"] = 3
    ports.write_text(json.dumps(data))
    assert main([str(gds), "--ports", str(ports), "--out", str(tmp_path)]) == 2
    assert "the input port(s) B, B_N of pc0_to_pc1.json have no top-level label" in capsys.readouterr().out


def test_reports_are_written(tmp_path, capsys):
    judged(tmp_path, capsys, cases.chain("PC1", "PC1"))
    folder = tmp_path / "decks" / "pc1_to_pc1"
    assert "wrong_phase" in (folder / "phases.txt").read_text()
    database = (folder / "phases.lyrdb").read_text()
    assert "wrong_phase" in database and "pc1_to_pc1" in database and "9.12,12.2" in database


# the kit's cells hold no gate of ours

def test_kit_cells_have_nothing_to_judge():
    layout = decks.open_layout(decks.kit_gds())
    ports = phases.Ports(Path("none"), 4, {clock: index for index, clock in enumerate(cases.CLOCKS)}, {})
    tops = [layout.cell(index) for index in layout.each_top_cell()]
    assert len(tops) == 84
    for top in tops:
        extraction = phases.EXTRACTION.Extraction(layout, top, phases.KEPT)
        assert phases.check(extraction, ports, expect_pc=False).nothing, top.name


# the routed block

def test_block_passes(capsys, tmp_path):
    status = main([str(BLOCK / "block.gds"), "--out", str(tmp_path)])
    printed = capsys.readouterr().out
    assert status == 0, printed
    assert "pass (46 gates, 20 on PC0, 13 on PC1, 7 on PC2, 6 on PC3; 62 input pairs, 14 input ports)" in printed


def test_block_phases_agree_with_the_generator():
    """The deck's phase and drivers of each gate against the netlist that the generator wrote."""
    layout, top = decks.read(BLOCK / "block.gds")
    ports = phases.read_ports(BLOCK / "phases.json")
    extraction = phases.EXTRACTION.Extraction(layout, top, phases.KEPT)
    graph = phases.gate_graph(extraction, ports)
    netlist = read_netlist(BLOCK / f"{generator.TOP}.v")
    placed = read_def(BLOCK / "block.def")
    by_place = {(component.x, component.y): name for name, component in placed.components.items()}
    named = {node: by_place[round(data["gate"].box.left * 1000), round(data["gate"].box.bottom * 1000)]
             for node, data in graph.nodes(data=True) if data["gate"] is not None}
    assert len(named) == len(netlist.gates) == 46

    deck_phase = {named[node]: graph.nodes[node]["phase"] for node in named}
    assert deck_phase == {gate.name: netlist.phase(gate) for gate in netlist.gates}

    drivers = {}
    for gate in netlist.gates:
        for pin in phases.LOGIC[gate.cell].outputs:
            drivers[gate.pins[pin]] = drivers[gate.pins[f"{pin}_N"]] = gate.name
    wanted = {(drivers.get(gate.pins[signal], f"port {gate.pins[signal].removesuffix('_N')}"), gate.name, signal)
              for gate in netlist.gates for signal in phases.LOGIC[gate.cell].inputs}
    found = {(named.get(driver, driver), named[reader], edge["signal"])
             for driver, reader, edge in graph.edges(data=True) if edge["rail"] == 0}
    assert found == wanted


def test_wrong_phase_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("pulse_rails", "decks", "rules", "block", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for folder in ("gds", "lef"):
        shutil.copytree(ROOT / "build" / folder, copy / "build" / folder)
    patched = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i",
                              str(ROOT / "tests" / "faults" / "wrong_phase.patch")],
                             cwd=copy, capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    # the placement check passes the block, and only the deck sees the phase
    built = subprocess.run([sys.executable, "-m", "pulse_rails.block.flow"], cwd=copy, env=environment,
                           capture_output=True, text=True, timeout=600)
    assert built.returncode == 0, built.stderr
    judged_ = subprocess.run([sys.executable, "-m", "pulse_rails.decks.phases"], cwd=copy, env=environment,
                             capture_output=True, text=True, timeout=120)
    assert judged_.returncode == 1, judged_.stdout + judged_.stderr
    assert judged_.stdout.count("wrong_phase:") == 1
    assert "on PC1 takes A, A_N from pr_2n2n2p_inv_1" in judged_.stdout and "on PC3, not from PC0" in judged_.stdout

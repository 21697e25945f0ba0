import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import planted_model

from pulse_rails.cells import CELLS, Cell
from pulse_rails.views import verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RESULT = re.compile(r"^RESULT checks=(\d+) errors=(\d+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the Verilog benches cannot run (install Icarus Verilog)")
    return path


def parse_result(log):
    """(checks, errors) from a bench log, which must hold exactly one RESULT line."""
    found = RESULT.findall(log)
    if len(found) != 1:
        raise BenchError(f"expected one RESULT line, found {len(found)} in:\n{log}")
    checks, errors = (int(value) for value in found[0])
    if checks == 0:
        raise BenchError(f"the bench made no check:\n{log}")
    return checks, errors


def run_bench(model, bench, work):
    binary = work / f"{bench}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2001", "-Wall", "-o", str(binary), str(model), str(CASES / f"{bench}.v")],
        capture_output=True, text=True, timeout=60,
    )
    if compiled.returncode:
        raise BenchError(f"iverilog failed on {bench}:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=60)
    if ran.returncode:
        raise BenchError(f"vvp failed on {bench}:\n{ran.stdout}{ran.stderr}")
    return (*parse_result(ran.stdout), ran.stdout)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return verilog.write(tmp_path_factory.mktemp("model") / "pulse_rails.v")


def expect_clean(model, bench, work):
    checks, errors, log = run_bench(model, bench, work)
    assert errors == 0, log


# file layout

def test_header_and_modules(model):
    text = model.read_text()
    assert text.splitlines()[0] == verilog.HEADER
    assert "`timescale 1ns/1ps" in text
    modules = re.findall(r"^module (\w+) \(([^)]*)\);", text, re.MULTILINE)
    expected = [
        (cell.name, ", ".join(port for port in cell.ports if port not in ("VDD", "VSS")))
        for cell in CELLS if cell.has_logic
    ]
    assert modules == expected


def test_specify_block_goes_before_endmodule():
    inverter = next(cell for cell in CELLS if cell.name == "pr_2n2n2p_inv_1")
    block = "specify\n  (A => Y) = (0.1, 0.1);\nendspecify"
    text = verilog.module(inverter, block)
    assert text.endswith("  specify\n    (A => Y) = (0.1, 0.1);\n  endspecify\nendmodule\n")


def test_command_line(tmp_path):
    out = tmp_path / "models" / "library.v"
    ran = subprocess.run(
        [sys.executable, "-m", "pulse_rails.views.verilog", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert ran.returncode == 0, ran.stderr
    timing = verilog.specify_blocks(verilog.typical_liberty().read_text())
    assert out.read_text() == verilog.library(timing=timing)


# behaviour of the inverter

def test_four_phases(model, tmp_path):
    expect_clean(model, "inv_phases_tb", tmp_path)


def test_chain_of_two_phases(model, tmp_path):
    expect_clean(model, "inv_chain_tb", tmp_path)


def test_null_pair_during_hold(model, tmp_path):
    expect_clean(model, "inv_null_hold_tb", tmp_path)


def test_static_mode(model, tmp_path):
    expect_clean(model, "inv_static_tb", tmp_path)


def test_every_pair_must_be_valid(tmp_path):
    cell = Cell("pair_and", "pfal", ("A", "B"), {"Y": "A & B"})
    path = tmp_path / "pair_and.v"
    path.write_text("`timescale 1ns/1ps\n" + verilog.module(cell))
    expect_clean(path, "pair_and_tb", tmp_path)


# planted fault

def test_combinational_model_fails_chain(tmp_path):
    faulty = planted_model(tmp_path)
    assert "? !A : 1'bz" in faulty.read_text()

    checks, errors, log = run_bench(faulty, "inv_chain_tb", tmp_path)
    assert errors > 0, f"the chained bench passed a combinational model:\n{log}"


# generator input errors

def test_unknown_name_in_function():
    with pytest.raises(verilog.VerilogError, match="B"):
        verilog.module(Cell("stray", "2n2n2p", ("A",), {"Y": "!B"}))


def test_cell_without_input_pair():
    with pytest.raises(verilog.VerilogError, match="no input pair"):
        verilog.module(Cell("constant", "2n2n2p", (), {"Y": "1'b1"}))


def test_literals_are_not_names():
    text = verilog.module(Cell("masked", "2n2n2p", ("A",), {"Y": "A & 1'b1"}))
    assert "stored_Y = A & 1'b1;" in text


# bench log parsing

def test_result_line_read():
    assert parse_result("ERROR x\nRESULT checks=4 errors=1\n") == (4, 1)


@pytest.mark.parametrize("log", [
    "",
    "RESULT checks=4\n",
    "RESULT checks=4 errors=one\n",
    "RESULT checks=0 errors=0\n",
    "RESULT checks=4 errors=0\nRESULT checks=4 errors=0\n",
])
def test_result_line_missing_or_garbled(log):
    with pytest.raises(BenchError):
        parse_result(log)


def test_bench_that_does_not_compile(model, tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text("module pr_2n2n2p_inv_1 (\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        run_bench(broken, "inv_static_tb", tmp_path)

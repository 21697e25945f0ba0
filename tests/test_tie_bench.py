import re
import shutil
import subprocess

import pytest

from pulse_rails.rules import ROOT

DECK = ROOT / "benches" / "tie.sp"
WIDTHS = {"pr_tap_1": 0.96, "pr_fill_1": 0.48, "pr_fill_2": 0.96, "pr_fill_4": 1.92}
VDD = 1.2


def stand_ins(loads_ff, leaks_gohm):
    """Each cell as a capacitor on its PC and resistors to VSS, in place of the extracted netlist."""
    lines = []
    for cell in WIDTHS:
        lines += [f".subckt {cell} pc vdd vss", f"cload pc vss {loads_ff[cell]}f"]
        if cell in leaks_gohm:
            lines.append(f"rleak pc vss {leaks_gohm[cell]}G")
        lines.append(".ends")
    if "VDD" in leaks_gohm:
        lines += [".subckt supply_leak vdd vss", f"rleak vdd vss {leaks_gohm['VDD']}G", ".ends",
                  "Xleak vdd vss supply_leak"]
    return lines


def run_bench(tmp_path, loads_ff, leaks_gohm=None, drop=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the tie bench cannot be tested")
    title, *body = DECK.read_text().splitlines()
    if drop:
        body = [line for line in body if not line.startswith(drop)]
    deck = tmp_path / "tie.sp"
    deck.write_text("\n".join([title, f".param vdd={VDD}", *stand_ins(loads_ff, leaks_gohm or {}), *body]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def figure(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    assert match, f"{name} is not printed"
    return match[1]


LOADS = {"pr_tap_1": 0.30, "pr_fill_1": 0.05, "pr_fill_2": 0.10, "pr_fill_4": 0.40}


@pytest.mark.parametrize("loads", [LOADS, dict(zip(LOADS, reversed(LOADS.values())))],
                         ids=["worst-first", "worst-last"])
def test_pc_load_takes_the_worst_cell_per_um(tmp_path, loads):
    output = run_bench(tmp_path, loads)
    expected = max(loads[cell] / WIDTHS[cell] for cell in WIDTHS)
    assert float(figure(output, "pc_load_ff_per_um")) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("leaks, worst", [
    ({"VDD": 1.0, "pr_fill_4": 2.0}, 1.0),
    ({"VDD": 2.0, "pr_fill_4": 1.0}, 1.0),
    ({"pr_tap_1": 3.0, "pr_fill_2": 1.5}, 1.5),
    ({"pr_tap_1": 1.5, "pr_fill_2": 3.0}, 1.5),
], ids=["vdd-worst", "last-pc-worst", "first-pc-larger-r", "first-pc-worst"])
def test_supply_current_takes_the_worst_supply(tmp_path, leaks, worst):
    output = run_bench(tmp_path, LOADS, leaks)
    assert float(figure(output, "supply_current_na")) == pytest.approx(VDD / worst, rel=1e-3)


@pytest.mark.parametrize("name", ["pc_load_ff_per_um", "supply_current_na"])
def test_missing_supply_leaves_no_figure(tmp_path, name):
    output = run_bench(tmp_path, LOADS, drop="Vpc4 ")
    assert figure(output, name) == "failed"

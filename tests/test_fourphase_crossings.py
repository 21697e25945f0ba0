import time
from concurrent.futures import ProcessPoolExecutor

import pytest

from pulse_rails import spice
from pulse_rails.benches import fourphase
from pulse_rails.characterise.__main__ import cores
from pulse_rails.cells import BY_NAME, CELLS

LOGIC = [cell.name for cell in CELLS if cell.has_logic]
CROSSINGS = [corner.name for corner in spice.crossings()]
BUILD = fourphase.ROOT / "build" / "fourphase_crossings"

# listed misses, each with its row in signoff/pending
MUX2_NULL = "the MUX2's old high rail is above VDD/2 after recover (cell:pr_pfal_mux2_1)"
MISSES = {
    ("pr_pfal_mux2_1", "typ_1p08V_25C"): MUX2_NULL,
    ("pr_pfal_mux2_1", "slow_1p08V_25C"): MUX2_NULL,
    ("pr_pfal_mux2_1", "slow_1p08V_125C"): MUX2_NULL,
    ("pr_pfal_mux2_1", "slow_1p20V_25C"): MUX2_NULL,
}


def bench(cell_name, corner_name):
    """The four-phase bench of one cell at one crossing, in a folder of its own."""
    folder = BUILD / corner_name / cell_name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(spice.corner(corner_name)))
    netlist = fourphase.EXTRACTED / f"{cell_name}.spice"
    if not netlist.is_file():
        return f"{netlist} is missing: run signoff extract signoff/pulse_rails.toml first"
    started = time.monotonic()
    try:
        word_list, judgements = fourphase.run_cell(BY_NAME[cell_name], folder, header, [netlist], fourphase.MODEL)
    except (fourphase.BenchError, spice.SpiceError) as error:
        return str(error)
    seconds = time.monotonic() - started
    lines = fourphase.log_lines(BY_NAME[cell_name], spice.header_vdd(header), word_list, judgements, seconds)
    (folder / "fourphase.log").write_text("\n".join(lines) + "\n")
    return fourphase.figures(judgements)


@pytest.fixture(scope="module")
def results():
    tasks = [(cell, corner) for cell in LOGIC for corner in CROSSINGS]
    with ProcessPoolExecutor(max_workers=cores()) as pool:
        return dict(zip(tasks, pool.map(bench, *zip(*tasks))))


def case(cell, corner):
    reason = MISSES.get((cell, corner))
    marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}")] if reason else []
    return pytest.param(cell, corner, marks=marks, id=f"{cell}-{corner}")


@pytest.mark.parametrize("cell, corner", [case(cell, corner) for cell in LOGIC for corner in CROSSINGS])
def test_fourphase_agrees_at_every_crossing(results, cell, corner):
    figures = results[(cell, corner)]
    assert isinstance(figures, dict), figures
    log = BUILD / corner / cell / "fourphase.log"
    assert figures["disagreements"] == 0, f"{figures}, see {log}"

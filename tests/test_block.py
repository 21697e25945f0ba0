import importlib.util
import itertools
import json
import re
import shutil
from pathlib import Path

import pytest

from pulse_rails.block import check, flow, netlist, place, stream
from pulse_rails.views import pictures
from pulse_rails.block.design import DesignError, Gate, Master, Netlist, read_lef, read_netlist
from pulse_rails.cells import CELLS, Cell
from pulse_rails.layout.draw import Rules
from pulse_rails.layout.row import tap_pitch

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "lef" / "pulse_rails.lef"

_spec = importlib.util.spec_from_file_location("placed_rows", ROOT / "tests" / "cases" / "placed_rows.py")
rows_case = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rows_case)

PITCH = tap_pitch(Rules()) // Rules().row["site_width"]
NAND2 = Cell("pr_pfal_nand2_1", "pfal", ("A", "B"), {"Y": "!(A & B)"})
ADDER = Cell("pr_2n2n2p_fa_1", "2n2n2p", ("A", "B", "CI"), {"S": "A ^ B ^ CI", "CO": "(A & B) | (CI & (A ^ B))"})


def words(bits, a, b, c, select, carry):
    values = {"SEL": select, "CI": carry}
    for bit in range(bits):
        values |= {f"A{bit}": a >> bit & 1, f"B{bit}": b >> bit & 1, f"C{bit}": c >> bit & 1}
    return values


def total(outputs, bits):
    return sum(outputs[f"S{bit}"] << bit for bit in range(bits)) + (outputs["CO"] << bits)


# netlist

@pytest.mark.parametrize("cells", [CELLS, CELLS + [ADDER]], ids=["mux2_adder", "full_adder_cell"])
def test_datapath_adds_the_selected_operand(cells):
    net = netlist.datapath(cells, bits=3)
    for a, b, c, select, carry in itertools.product(range(8), range(8), range(8), (0, 1), (0, 1)):
        assert total(netlist.simulate(net, words(3, a, b, c, select, carry)), 3) == a + (c if select else b) + carry


def test_full_adder_cell_is_used_once_it_is_in_the_cell_list():
    net = netlist.datapath(CELLS + [ADDER])
    assert [instance.name for instance in net.instances if instance.cell == ADDER.name] == [f"add{bit}" for bit in range(4)]
    assert not [instance for instance in net.instances if instance.name.startswith(("propagate", "sum", "carry"))]


def test_a_new_logic_cell_joins_the_block():
    net = netlist.datapath(CELLS + [NAND2])
    assert NAND2.name in net.used() and "PFAL_NAND2_Y" in net.outputs


def test_every_input_comes_from_the_phase_before():
    net = netlist.datapath(CELLS + [ADDER, NAND2])
    depth = {name: 0 for port in net.inputs for name in (port, f"{port}_N")}
    cells = {cell.name: cell for cell in net.cells}
    for instance in net.instances:
        for pin in cells[instance.cell].inputs:
            for rail in (pin, f"{pin}_N"):
                assert depth[instance.pins[rail]] == instance.depth - 1, (instance.name, rail)
        for pin in cells[instance.cell].outputs:
            depth[instance.pins[pin]] = depth[instance.pins[f"{pin}_N"]] = instance.depth
    assert {depth for _, depth in net.outputs.values()} == {max(instance.depth for instance in net.instances)}


def test_verilog_carries_each_gate_on_the_pc_net_of_its_phase(tmp_path):
    net = netlist.datapath()
    read = {gate.name: gate for gate in _read(netlist.verilog(net), tmp_path).gates}
    assert len(read) == len(net.instances)
    for instance in net.instances:
        assert read[instance.name].clock == f"PC{(instance.depth - 1) % 4}"


def test_phases_file_gives_every_port():
    net = netlist.datapath()
    phases = netlist.phases(net)
    assert set(phases["inputs"]) == set(net.inputs) and set(phases["outputs"]) == set(net.outputs)
    assert set(phases["inputs"].values()) == {3}
    assert phases["outputs"]["CO"] == (max(instance.depth for instance in net.instances) - 1) % 4


def test_select_line_drives_two_mux2_a_rail():
    net = netlist.datapath()
    loads = [instance for instance in net.instances if instance.name != "select0" and "select0_Y" in instance.pins.values()]
    assert len(loads) == netlist.SELECT_FANOUT


def test_library_without_an_inverter_fails():
    with pytest.raises(netlist.NetlistError, match="no inverter"):
        netlist.datapath([cell for cell in CELLS if cell.name != "pr_2n2n2p_inv_1"])


def _read(text, folder):
    path = folder / "block.v"
    path.write_text(text)
    return read_netlist(path)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("endmodule\n", ""),
    lambda text: text.replace(".PC(", ".PC (", 1),
    lambda text: "",
], ids=["cut_off", "garbled_connection", "empty"])
def test_garbled_netlist_fails(tmp_path, damage):
    with pytest.raises(DesignError):
        _read(damage(netlist.verilog(netlist.datapath())), tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DesignError, match="cannot read"):
        read_netlist(tmp_path / "none.v")


# placement

def test_taps_at_both_row_ends_and_at_the_pitch():
    assert tap_sites(400) == [0, 81, 162, 243, 324, 398]
    for sites in range(5, 400):
        try:
            taps = tap_sites(sites)
        except place.PlacementError:
            continue
        assert taps[0] == 0 and taps[-1] == sites - 2
        assert max(right - left for left, right in zip(taps, taps[1:])) <= PITCH


def tap_sites(sites):
    return place.tap_sites(sites, 2, PITCH)


def test_row_whose_regular_tap_would_overlap_its_last_fails():
    with pytest.raises(place.PlacementError, match="over the one at its end"):
        tap_sites(PITCH + 3)


def test_placement_puts_every_gate_in_a_row_of_its_phase(tmp_path):
    net = netlist.datapath(CELLS + [NAND2])
    masters = read_lef(LEF)
    masters[NAND2.name] = Master(NAND2.name, "CORE", 12 * 480, 7560, ("A", "B"), ("Y",))
    placed = place.place(_read(netlist.verilog(net), tmp_path), masters)
    phases = {instance.name: instance.phase for instance in net.instances}
    for item in placed.instances:
        if not item.physical:
            assert item.row % 4 == phases[item.name]
    assert {item.cell for item in placed.instances} >= {"pr_tap_1", "pr_fill_1", "pr_fill_2", "pr_fill_4"}


def test_missing_lef_fails(tmp_path):
    with pytest.raises(DesignError, match="cannot read"):
        read_lef(tmp_path / "none.lef")


# the placement check on rows written here

def rows_with_taps(taps, sites=2 * PITCH + 2, count=4):
    rows = [rows_case.row_cells(index, sites, [0, PITCH, sites - 2]) for index in range(count)]
    rows[0] = rows_case.row_cells(0, sites, taps)
    return rows, sites


def judge(rows, sites, gates=(), clocks=None, tmp_path=None):
    path = tmp_path / "placed.def"
    path.write_text(rows_case.def_text(rows, sites, clocks))
    return check.check(check.read_def(path), Netlist("case", [], [], list(gates)), read_lef(LEF))


def test_tap_gap_at_the_pitch_passes(tmp_path):
    rows, sites = rows_with_taps([0, PITCH, 2 * PITCH])
    assert judge(rows, sites, tmp_path=tmp_path) == []


def test_tap_gap_one_site_past_the_pitch_fails(tmp_path):
    rows, sites = rows_with_taps([0, PITCH + 1, 2 * PITCH])
    problems = judge(rows, sites, tmp_path=tmp_path)
    assert problems == [f"row ROW_0 has taps at sites 0 and {PITCH + 1}, {PITCH + 1} sites apart, more than the pitch of {PITCH}"]


@pytest.mark.parametrize("taps, says", [([2, PITCH, 2 * PITCH], "does not start with a tap"),
                                        ([0, PITCH, 2 * PITCH - 1], "does not end with a tap")])
def test_row_without_a_tap_at_an_end_fails(tmp_path, taps, says):
    rows, sites = rows_with_taps(taps)
    assert any(says in problem for problem in judge(rows, sites, tmp_path=tmp_path))


def gate_rows(row_of_gate, sites=2 * PITCH + 2):
    rows = []
    for index in range(4):
        gates = [("g", "pr_2n2n2p_inv_1", 20)] if index == row_of_gate else []
        rows.append(rows_case.row_cells(index, sites, [0, PITCH, sites - 2], gates))
    return rows, sites


INVERTER = Gate("g", "pr_2n2n2p_inv_1", {"A": "a", "A_N": "a_n", "Y": "y", "Y_N": "y_n", "PC": "PC2"})


def test_gate_in_a_row_of_its_phase_passes(tmp_path):
    rows, sites = gate_rows(2)
    assert judge(rows, sites, [INVERTER], tmp_path=tmp_path) == []


@pytest.mark.parametrize("row", [1, 3], ids=["one_row_down", "one_row_up"])
def test_gate_one_row_off_fails(tmp_path, row):
    rows, sites = gate_rows(row)
    problems = judge(rows, sites, [INVERTER], tmp_path=tmp_path)
    assert f"g is on PC2 but stands in row ROW_{row}, which carries PC{row}" in problems


def test_gate_whose_database_pc_net_is_not_its_rows_fails(tmp_path):
    rows, sites = gate_rows(2)
    problems = judge(rows, sites, [INVERTER], {"g": "PC1"}, tmp_path=tmp_path)
    assert problems == ["g has its PC pin on PC1 in the database, but row ROW_2 carries PC2"]


def test_gate_moved_by_one_site_leaves_a_gap_and_an_overlap(tmp_path):
    rows, sites = gate_rows(2)
    rows[2] = [cell if cell[0] != "g" else ("g", "pr_2n2n2p_inv_1", 21) for cell in rows[2]]
    problems = judge(rows, sites, [INVERTER], tmp_path=tmp_path)
    assert "row ROW_2 has no cell on sites 20 to 20" in problems
    end = 20 + rows_case.WIDTHS["pr_2n2n2p_inv_1"]
    assert [problem for problem in problems if "overlaps" in problem] == \
        [f"{next(name for name, _, site in rows[2] if site == end)} overlaps its left neighbour in row ROW_2 at site {end}"]


def judge_text(text, gates, tmp_path):
    path = tmp_path / "placed.def"
    path.write_text(text)
    return check.check(check.read_def(path), Netlist("case", [], [], list(gates)), read_lef(LEF))


@pytest.mark.parametrize("damage, says", [
    (lambda text: re.sub(r"(- g pr_2n2n2p_inv_1 \+ FIXED \( )(\d+)", lambda found: f"{found[1]}{int(found[2]) + 240}", text),
     "g at x = 23280 nm is not on the sites of row ROW_2"),
    (lambda text: text.replace("( 23040 30240 ) N ;", "( 23040 30240 ) FS ;"), "g is FS in row ROW_2, which is N"),
    (lambda text: text.replace("ROW ROW_1 PulseSite 13440 22680 FS", "ROW ROW_1 PulseSite 13440 22680 N"),
     "row ROW_1 is N, but rows flip alternately from N"),
    (lambda text: text.replace("- g pr_2n2n2p_inv_1", "- h pr_2n2n2p_inv_1").replace("( g PC )", "( h PC )"),
     "g of the netlist is not placed"),
    (lambda text: text.replace("- g pr_2n2n2p_inv_1", "- g pr_nokit_inv_1"), "g is a pr_nokit_inv_1, which the LEF does not hold"),
], ids=["off_site", "wrong_orientation", "row_not_flipped", "gate_missing", "unknown_cell"])
def test_placement_off_the_rows_fails(tmp_path, damage, says):
    rows, sites = gate_rows(2)
    assert says in judge_text(damage(rows_case.def_text(rows, sites)), [INVERTER], tmp_path)


@pytest.mark.parametrize("damage, says", [
    (lambda text: text.replace("END DESIGN\n", ""), "cut off"),
    (lambda text: re.sub(r"COMPONENTS (\d+)", lambda found: f"COMPONENTS {int(found[1]) + 1}", text, count=1), "announces"),
    (lambda text: text.replace("+ FIXED", "+ UNPLACED", 1), "is not placed"),
    (lambda text: re.sub(r"^ROW ROW_1 .*$", "ROW ROW_1 PulseSite garbled ;", text, flags=re.M), "rows"),
], ids=["cut_off", "wrong_count", "unplaced", "garbled_row"])
def test_garbled_placement_fails(tmp_path, damage, says):
    rows, sites = gate_rows(2)
    path = tmp_path / "placed.def"
    path.write_text(damage(rows_case.def_text(rows, sites)))
    with pytest.raises(DesignError, match=says):
        check.read_def(path)


def test_missing_placement_fails(tmp_path):
    with pytest.raises(DesignError, match="cannot read"):
        check.read_def(tmp_path / "placed.def")


# the whole flow with OpenROAD and KLayout, on what make built

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    figures = flow.run(folder)
    return folder, figures


def test_flow_uses_every_row_cell(built):
    _, figures = built
    assert set(figures["cells"]) == {cell.name for cell in CELLS}
    assert figures["rows"] >= 4 and 0 < figures["utilisation"] < 1 and figures["wire_length_um"] > 0


def test_openroad_placement_passes_its_check(built):
    folder, _ = built
    placed = check.read_def(folder / "placed.def")
    assert check.check(placed, read_netlist(folder / "pulse_rails_block.v"), read_lef(ROOT / "build" / "lef" / "pulse_rails.lef")) == []


@pytest.mark.parametrize("rows", [1, -1], ids=["one_row_up", "one_row_down"])
def test_openroad_placement_with_a_gate_one_row_off_fails(built, tmp_path, rows):
    folder, _ = built
    text = (folder / "placed.def").read_text()
    line = re.search(r"^\s*- operand1 pr_pfal_mux2_1 \+ FIXED \( (\d+) (\d+) \) (\w+) ;$", text, re.M)
    y = int(line[2]) + rows * Rules().row["height"]
    moved = f"    - operand1 pr_pfal_mux2_1 + FIXED ( {line[1]} {y} ) {'N' if line[3] == 'FS' else 'FS'} ;"
    (tmp_path / "placed.def").write_text(text.replace(line[0], moved))
    placed = check.read_def(tmp_path / "placed.def")
    problems = check.check(placed, read_netlist(folder / "pulse_rails_block.v"), read_lef(ROOT / "build" / "lef" / "pulse_rails.lef"))
    assert any(re.fullmatch(r"operand1 is on PC1 but stands in row ROW_\d, which carries PC[02]", problem) for problem in problems)


def test_phases_file_is_written(built):
    folder, _ = built
    phases = json.loads((folder / "phases.json").read_text())
    assert phases["inputs"]["SEL"] == 3 and "CO" in phases["outputs"]


def test_flow_without_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    shutil.copy(ROOT / "build" / "lef" / "pulse_rails.lef", tmp_path / "pulse_rails.lef")
    with pytest.raises(flow.FlowError, match="openroad is not on the PATH"):
        flow.run(tmp_path / "block", lef=tmp_path / "pulse_rails.lef")


GOOD_LOG = "\n".join(
    [f"[INFO PSM-0040] All shapes on net {net} are connected." for net in flow.SUPPLIES]
    + ["[INFO DRT-0199]   Number of violations = 3.", "Total wire length = 2100 um.", "Total number of vias = 470.",
       "[INFO DRT-0199]   Number of violations = 0.", "Total wire length = 2065 um.", "Total number of vias = 464."]
)


def test_route_log_gives_the_last_figures():
    assert flow.routed_figures(GOOD_LOG) == {"wire_length_um": 2065, "vias": 464}


@pytest.mark.parametrize("damage, says", [
    (lambda log: log + "\n[INFO DRT-0199]   Number of violations = 1.", "left 1 violations"),
    (lambda log: log.replace("net PC3 are connected", "net PC3 are not connected"), "PC3"),
    (lambda log: log.replace("Total wire length", "Total length"), "no wire length"),
    (lambda log: "", "no violation count"),
], ids=["one_violation", "grid_unchecked", "no_wire_length", "empty"])
def test_route_log_that_is_not_clean_fails(damage, says):
    with pytest.raises(flow.FlowError, match=says):
        flow.routed_figures(damage(GOOD_LOG))


def test_stream_without_the_cells_gds_fails(built, tmp_path):
    folder, _ = built
    with pytest.raises(stream.StreamError, match="missing"):
        stream.stream(folder / "block.def", ROOT / "build" / "lef" / "pulse_rails.lef", tmp_path, tmp_path / "block.gds")


def test_block_picture_follows_the_die(built, tmp_path):
    folder, _ = built
    picture = pictures.draw(folder / "block.gds", tmp_path / "block.png", pictures.BLOCK_PIXELS_PER_UM, pictures.BLOCK_STYLE)
    header = picture.read_bytes()[:24]
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    die = re.search(r"DIEAREA \( 0 0 \) \( (\d+) (\d+) \)", (folder / "block.def").read_text())
    assert (width, height) == (round(int(die[1]) / 1000 * pictures.BLOCK_PIXELS_PER_UM),
                               round(int(die[2]) / 1000 * pictures.BLOCK_PIXELS_PER_UM))

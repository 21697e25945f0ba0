import csv
import re

import gdstk
import pytest

from pulse_rails import layers
from pulse_rails.cells import CELLS
from pulse_rails.layout import library
from pulse_rails.layout.draw import Canvas, LayoutError, Rules
from pulse_rails.layout.row import check_zones, edges, tap_pitch
from pulse_rails.rules import RULES, ROOT, RuleError, rules, template

INVERTER = "pr_2n2n2p_inv_1"


@pytest.fixture(scope="module")
def r():
    return Rules()


def boxes(canvas, layer):
    return [shape[1:] for shape in canvas.shapes if shape[0] == layer]


def changed_table(tmp_path, **values):
    """Rules from a copy of the rule table with some values changed."""
    path = tmp_path / "rules.csv"
    lines = RULES.read_text().splitlines()
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    for row in rows:
        if row["rule"] in values:
            row["value"] = str(values[row["rule"]])
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=rows[0].keys())
        writer.writeheader()
        writer.writerows(rows)
    return Rules(rule_table=rules(path))


# tap pitch

def test_tap_pitch_by_hand(r):
    # 2 x 20 um less a 0.96 um tap is 39.04 um, and 81 sites of 0.48 um fit
    assert tap_pitch(r) == 38880


def test_tap_pitch_takes_the_smaller_latch_up_rule(tmp_path):
    one = changed_table(tmp_path, **{"LU.a": 15.0, "LU.b": 20.0})
    other = changed_table(tmp_path, **{"LU.a": 20.0, "LU.b": 15.0})
    assert tap_pitch(one) == tap_pitch(other) == 28800


def test_tap_pitch_just_past_a_site(tmp_path):
    # a reach of 38.88 um plus the tap fits 81 sites exactly; 5 nm less fits 80
    exact = changed_table(tmp_path, **{"LU.a": 19.92, "LU.b": 19.92})
    short = changed_table(tmp_path, **{"LU.a": 19.9175, "LU.b": 19.92})
    assert tap_pitch(exact) == 38880
    assert tap_pitch(short) == 38400


# the tables drive the drawing

def test_every_rule_is_read_and_no_other(r):
    fresh = Rules()
    for cell in CELLS:
        library.layout(fresh, cell.name)
    tap_pitch(fresh)
    assert fresh.read == set(fresh.table)


def test_missing_rule_is_named(tmp_path):
    path = tmp_path / "rules.csv"
    path.write_text("\n".join(line for line in RULES.read_text().splitlines() if not line.startswith("Cnt.f,")))
    with pytest.raises(KeyError, match="Cnt.f"):
        library.layout(Rules(rule_table=rules(path)), INVERTER)


def test_length_given_as_area_fails(tmp_path):
    path = tmp_path / "rules.csv"
    path.write_text(RULES.read_text().replace("Gat.a,0.13,um,", "Gat.a,0.13,um2,"))
    with pytest.raises(RuleError, match="Gat.a"):
        library.layout(Rules(rule_table=rules(path)), INVERTER)


def test_missing_template_fails(tmp_path):
    with pytest.raises(RuleError):
        template(tmp_path / "template.csv")


def test_contact_spacing_moves_the_gates(r, tmp_path):
    wider = changed_table(tmp_path, **{"Cnt.f": 0.16})
    gates = [sorted(box[0] for box in boxes(library.layout(rules, INVERTER), layers.GATPOLY) if box[3] - box[1] > 1000)
             for rules in (r, wider)]
    assert gates[1][-1] - gates[1][0] > gates[0][-1] - gates[0][0]


def test_off_grid_shape_fails():
    with pytest.raises(LayoutError, match="grid"):
        Canvas("x", 480, 7560, 5).rect(layers.METAL1, 0, 0, 162, 160)


def test_grid_comes_from_the_rule_table(tmp_path):
    # the inverter has edges on odd multiples of 5 nm
    coarse = changed_table(tmp_path, grid=0.01)
    with pytest.raises(LayoutError, match="10 nm grid"):
        library.layout(coarse, INVERTER)


# edges from the rules

def test_edges_by_hand(r):
    # 0.15 um tie half: Cnt.a / 2 + Cnt.c; NMOS clears the tie's pSD (0.18) by pSD.j
    assert edges(r) == edges(r).__class__(
        tie_half=150, tie_psd=180, nmos_bottom=480, nmos_top=4310, nwell_bottom=4620,
        pmos_bottom=4930, pmos_top=7080, psd_bottom=4630, psd_top=7380, nwell_top=7950, nwell_side=240)


def nwell(canvas):
    [box] = boxes(canvas, layers.NWELL)
    return box


def frame_psd(canvas):
    return [box for box in boxes(canvas, layers.PSD) if box[0] == 0 and box[2] == canvas.width][0]


def activ(canvas, above):
    return sorted(box for box in boxes(canvas, layers.ACTIV) if (box[1] > 4000) == above)


def shifted(shapes, dy):
    return [(x0, y0 + dy, x1, y1 + dy) for x0, y0, x1, y1 in shapes]


# Each case changes one rule and states, from a hand calculation, how far every
# edge it sets moves in nm. Edges that a max or min of rules sets move by the
# change of the binding term.
PERTURBED = [
    ("NW.c", 0.50, dict(pmos_bottom=190, psd_bottom=190)),
    ("NW.d", 0.50, dict(nmos_top=-190)),
    ("NW.e", 0.50, dict(nwell_top=260, nwell_side=260)),
    ("pSD.c", 0.50, dict(psd_bottom=-200, pmos_top=-200, nmos_top=-180)),
    ("pSD.d1", 0.50, dict(psd_top=-470, pmos_top=-470)),
    ("M1.b", 0.50, dict(nmos_bottom=220, pmos_top=-220)),
]


@pytest.mark.parametrize("rule, value, moves", PERTURBED, ids=[case[0] for case in PERTURBED])
def test_rule_moves_its_edges_exactly(r, tmp_path, rule, value, moves):
    before, after = edges(r), edges(changed_table(tmp_path, **{rule: value}))
    for name in before.__dataclass_fields__:
        assert getattr(after, name) - getattr(before, name) == moves.get(name, 0), name


@pytest.mark.parametrize("rule, value, moves", PERTURBED, ids=[case[0] for case in PERTURBED])
def test_rule_moves_the_drawn_shapes_exactly(r, tmp_path, rule, value, moves):
    changed = changed_table(tmp_path, **{rule: value})
    for name in ("pr_tap_1", INVERTER):
        old, new = library.layout(r, name), library.layout(changed, name)
        side = moves.get("nwell_side", 0)
        x0, y0, x1, y1 = nwell(old)
        assert nwell(new) == (x0 - side, y0, x1 + side, y1 + moves.get("nwell_top", 0))
        x0, y0, x1, y1 = frame_psd(old)
        assert frame_psd(new) == (x0, y0 + moves.get("psd_bottom", 0), x1, y1 + moves.get("psd_top", 0))
    old, new = library.layout(r, INVERTER), library.layout(changed, INVERTER)
    assert activ(new, above=False) == shifted(activ(old, above=False), moves.get("nmos_bottom", 0))
    assert activ(new, above=True) == shifted(activ(old, above=True), moves.get("pmos_bottom", 0))


def test_via2_end_enclosure_follows_its_rule(r, tmp_path):
    def metal2(rules):
        [box] = boxes(library.layout(rules, INVERTER), layers.METAL2)
        return box
    x0, y0, x1, y1 = metal2(r)
    # M2.d over a 0.20 um wide strip asks for 0.72 um, which leaves 0.265 um at each end
    assert (x1 - x0, y1 - y0) == (200, 720)
    x0, y0, x1, y1 = metal2(changed_table(tmp_path, **{"V2.c1": 0.30}))
    assert (x1 - x0, y1 - y0) == (200, 190 + 2 * 300)


def test_psd_gap_across_the_vdd_rail_just_past_its_limit(tmp_path):
    # pSD stops 0.18 um below the rail's centre, so two flipped rows leave 0.36 um
    edges(changed_table(tmp_path, **{"pSD.b": 0.36}))
    with pytest.raises(LayoutError, match="pSD.b"):
        edges(changed_table(tmp_path, **{"pSD.b": 0.365}))


def test_zone_too_small_for_a_device(tmp_path):
    # NW.d of 3.84 um leaves the NMOS zone from 0.48 to 0.78 um, one contacted diffusion
    edges(changed_table(tmp_path, **{"NW.d": 3.84}))
    with pytest.raises(LayoutError, match="NMOS zone"):
        edges(changed_table(tmp_path, **{"NW.d": 3.845}))


@pytest.mark.parametrize("zone_edge, step", [("nmos_top", 5), ("nmos_bottom", -5), ("pmos_top", 5), ("pmos_bottom", -5)])
def test_activ_just_past_a_zone_edge_fails(r, zone_edge, step):
    edge = edges(r)
    zone = (edge.nmos_bottom, edge.nmos_top) if zone_edge.startswith("n") else (edge.pmos_bottom, edge.pmos_top)
    inside = Canvas("zone", 960, r.row["height"], r.grid)
    inside.rect(layers.ACTIV, 0, zone[0], 300, zone[1])
    check_zones(r, inside)
    outside = Canvas("zone", 960, r.row["height"], r.grid)
    bottom, top = zone
    if zone_edge.endswith("top"):
        top += step
    else:
        bottom += step
    outside.rect(layers.ACTIV, 0, bottom, 300, top)
    with pytest.raises(LayoutError, match="leaves the NMOS zone"):
        check_zones(r, outside)


@pytest.mark.parametrize("side", ["left", "right"])
def test_via_stack_just_past_half_the_via_space(r, side):
    kit = library.Kit(r)
    width = 1920
    # half of V1.b and V2.b (0.11 um) plus half a cut (0.095 um)
    least = 110 + 95
    for x, fits in ((least, True), (least - 5, False)):
        canvas = Canvas("stack", width, r.row["height"], r.grid)
        at = x if side == "left" else width - x
        if fits:
            kit.via_stack_to_track(canvas, at, r.row["pc_track_y"])
        else:
            with pytest.raises(LayoutError, match="half of V1.b"):
                kit.via_stack_to_track(canvas, at, r.row["pc_track_y"])


# every cell on the template

@pytest.mark.parametrize("cell", [cell.name for cell in CELLS])
def test_cell_sits_on_the_template(r, cell):
    canvas = library.layout(r, cell)
    row, edge = r.row, edges(r)
    assert canvas.width % row["site_width"] == 0
    assert boxes(canvas, layers.BOUNDARY) == [(0, 0, canvas.width, row["height"])]
    rails = boxes(canvas, layers.METAL1_PIN)
    half = row["rail_width"] // 2
    assert (0, -half, canvas.width, half) in rails
    assert (0, row["height"] - half, canvas.width, row["height"] + half) in rails
    track = row["pc_track_width"] // 2
    assert (0, row["pc_track_y"] - track, canvas.width, row["pc_track_y"] + track) in boxes(canvas, layers.METAL3)
    assert all(row["pc_track_y"] - track <= box[1] and box[3] <= row["pc_track_y"] + track
               for box in boxes(canvas, layers.METAL3))
    assert nwell(canvas) == (-edge.nwell_side, edge.nwell_bottom, canvas.width + edge.nwell_side, edge.nwell_top)
    assert frame_psd(canvas) == (0, edge.psd_bottom, canvas.width, edge.psd_top)


@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell.has_logic], ids=lambda cell: cell.name)
def test_signal_pins_reach_a_metal2_track(r, cell):
    canvas = library.layout(r, cell.name)
    kit = library.Kit(r)
    half = kit.pin_width // 2
    columns = range(r.row["pin_x_offset"], canvas.width, r.row["pin_x_pitch"])
    for port in [port for port in cell.ports if port not in ("PC", "VDD", "VSS")]:
        marks = [(x, y) for layer, text, x, y in canvas.labels if layer == layers.METAL1_LABEL and text == port]
        pins = [box for box in boxes(canvas, layers.METAL1_PIN) if any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for x, y in marks)]
        # a Via1 pad may take its end enclosure along either axis
        assert any((box[0] <= column - half and column + half <= box[2] and box[3] - box[1] >= kit.pin_length)
                   or (box[0] <= column - kit.pin_length // 2 and column + kit.pin_length // 2 <= box[2]
                       and box[3] - box[1] >= kit.pin_width)
                   for box in pins for column in columns), port


def test_written_gds_holds_one_cell(r, tmp_path):
    path = library.layout(r, "pr_fill_1").write(tmp_path)
    cells = gdstk.read_gds(path).cells
    assert [cell.name for cell in cells] == ["pr_fill_1"]


def test_tie_bench_widths_match_the_cells(r):
    deck = (ROOT / "benches" / "tie.sp").read_text()
    widths = {name: float(value) for name, value in re.findall(r"width_(\w+)=([\d.]+)", deck)}
    cells = {"tap": "pr_tap_1", "fill1": "pr_fill_1", "fill2": "pr_fill_2", "fill4": "pr_fill_4"}
    assert set(widths) == set(cells)
    for key, cell in cells.items():
        assert round(widths[key] * 1000) == library.layout(r, cell).width, cell


# the full adder

ADDER = "pr_2n2n2p_fa_1"


def test_adder_pins_hold_a_via1_on_a_pin_column(r):
    canvas = library.layout(r, ADDER)
    columns = range(r.row["pin_x_offset"], canvas.width, r.row["pin_x_pitch"])
    side, end = r["V1.a"] // 2 + r["V1.c"], r["V1.a"] // 2 + r["V1.c1"]
    for port in ("A", "A_N", "B", "B_N", "CI", "CI_N", "S", "S_N", "CO", "CO_N"):
        marks = [(x, y) for layer, text, x, y in canvas.labels if layer == layers.METAL1_LABEL and text == port]
        pins = [box for box in boxes(canvas, layers.METAL1_PIN)
                if any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for x, y in marks)]
        held = [box for box in pins for column in columns
                for across, along in ((side, end), (end, side))
                if box[0] <= column - across and column + across <= box[2] and box[3] - box[1] >= 2 * along]
        assert held, port


def test_adder_uses_metal2_only_in_the_pc_stacks(r):
    canvas = library.layout(r, ADDER)
    stacks = boxes(canvas, layers.VIA2)
    assert len(stacks) == 2
    centres = {((x0 + x1) // 2, (y0 + y1) // 2) for x0, y0, x1, y1 in stacks}
    assert {((x0 + x1) // 2, (y0 + y1) // 2) for x0, y0, x1, y1 in boxes(canvas, layers.VIA1)} == centres
    for x0, y0, x1, y1 in boxes(canvas, layers.METAL2):
        assert any(x0 < x < x1 and y0 < y < y1 for x, y in centres)

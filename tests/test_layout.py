import csv

import gdstk
import pytest

from pulse_rails import layers
from pulse_rails.cells import CELLS
from pulse_rails.layout import library
from pulse_rails.layout.draw import Canvas, Rules
from pulse_rails.layout.row import tap_pitch
from pulse_rails.rules import RULES, RuleError, rules, template


@pytest.fixture(scope="module")
def r():
    return Rules()


def boxes(canvas, layer):
    return [shape[1:] for shape in canvas.shapes if shape[0] == layer]


def changed_table(tmp_path, **values):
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

def test_missing_rule_is_named(tmp_path):
    path = tmp_path / "rules.csv"
    path.write_text("\n".join(line for line in RULES.read_text().splitlines() if not line.startswith("Cnt.f,")))
    with pytest.raises(KeyError, match="Cnt.f"):
        library.layout(Rules(rule_table=rules(path)), "pr_2n2n2p_inv_1")


def test_garbled_rule_table_fails(tmp_path):
    path = tmp_path / "rules.csv"
    path.write_text("rule,value,unit,source\nM1.b,wide,um,deck\n")
    with pytest.raises(RuleError):
        rules(path)


def test_missing_template_fails(tmp_path):
    with pytest.raises(RuleError):
        template(tmp_path / "template.csv")


def test_contact_spacing_moves_the_gates(r, tmp_path):
    wider = changed_table(tmp_path, **{"Cnt.f": 0.16})
    gates = [sorted(box[0] for box in boxes(library.layout(rules, "pr_2n2n2p_inv_1"), layers.GATPOLY) if box[3] - box[1] > 1000)
             for rules in (r, wider)]
    assert gates[1][-1] - gates[1][0] > gates[0][-1] - gates[0][0]


def test_off_grid_shape_fails():
    with pytest.raises(ValueError, match="grid"):
        Canvas("x", 480, 7560).rect(layers.METAL1, 0, 0, 162, 160)


# every cell on the template

@pytest.mark.parametrize("cell", [cell.name for cell in CELLS])
def test_cell_sits_on_the_template(r, cell):
    canvas = library.layout(r, cell)
    row = r.row
    assert canvas.width % row["site_width"] == 0
    assert boxes(canvas, layers.BOUNDARY) == [(0, 0, canvas.width, row["height"])]
    rails = boxes(canvas, layers.METAL1_PIN)
    half = row["rail_width"] // 2
    assert (0, -half, canvas.width, half) in rails
    assert (0, row["height"] - half, canvas.width, row["height"] + half) in rails
    track = row["pc_track_width"] // 2
    assert boxes(canvas, layers.METAL3) == [(0, row["pc_track_y"] - track, canvas.width, row["pc_track_y"] + track)]
    wells = boxes(canvas, layers.NWELL)
    assert [(box[1], box[3]) for box in wells] == [(row["nwell_bottom"], row["nwell_top"])]
    assert (0, row["psd_bottom"], canvas.width, row["psd_top"]) in boxes(canvas, layers.PSD)


def test_signal_pins_reach_a_metal2_track(r):
    canvas = library.layout(r, "pr_2n2n2p_inv_1")
    kit = library.Kit(r)
    half = kit.pin_width // 2
    columns = range(r.row["pin_x_offset"], canvas.width, r.row["pin_x_pitch"])
    for port in ("A", "A_N", "Y", "Y_N"):
        marks = [(x, y) for layer, text, x, y in canvas.labels if layer == layers.METAL1_LABEL and text == port]
        pins = [box for box in boxes(canvas, layers.METAL1_PIN) if any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for x, y in marks)]
        assert any(box[0] <= column - half and column + half <= box[2] and box[3] - box[1] >= kit.pin_length
                   for box in pins for column in columns), port


def test_written_gds_holds_one_cell(r, tmp_path):
    path = library.layout(r, "pr_fill_1").write(tmp_path)
    cells = gdstk.read_gds(path).cells
    assert [cell.name for cell in cells] == ["pr_fill_1"]


def test_tie_bench_widths_match_the_cells(r):
    import re
    from pulse_rails.rules import ROOT
    deck = (ROOT / "benches" / "tie.sp").read_text()
    widths = {name: float(value) for name, value in re.findall(r"width_(\w+)=([\d.]+)", deck)}
    cells = {"tap": "pr_tap_1", "fill1": "pr_fill_1", "fill2": "pr_fill_2", "fill4": "pr_fill_4"}
    assert set(widths) == set(cells)
    for key, cell in cells.items():
        assert round(widths[key] * 1000) == library.layout(r, cell).width, cell

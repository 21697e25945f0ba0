import ast
import os
import shutil
import subprocess
import sys

import pytest

from pulse_rails import layers
from pulse_rails.layout import library, mux2
from pulse_rails.layout.draw import LayoutError, Rules
from pulse_rails.rules import ROOT, template

from test_layout import boxes, changed_table

MUX2 = "pr_pfal_mux2_1"


@pytest.fixture(scope="module")
def r():
    return Rules()


def test_width_by_hand(r):
    # two trees of 1.64 um between contact centres, four latch pitches of 0.47 um,
    # 0.15 um of Activ past each end contact and half of Act.b at each side: 11.8 sites
    canvas = library.layout(r, MUX2)
    assert canvas.width == 12 * 480


def test_narrow_width_just_past_act_a(tmp_path):
    assert mux2.narrow_width(Rules(), 150) == 150
    with pytest.raises(LayoutError, match="Act.a"):
        mux2.narrow_width(Rules(), 145)
    with pytest.raises(LayoutError, match="Act.a"):
        mux2.narrow_width(changed_table(tmp_path, **{"Act.a": 0.155}), 150)


def test_jog_pitch_takes_the_larger_of_cnt_f_and_the_jog(tmp_path):
    # Gat.d + Cnt.c binds at 0.07 + 0.07; at Gat.d = 0.04 both give 0.11 um
    assert mux2.jog_pitch(Rules(), 500) == 250 + 140 + 80
    assert mux2.jog_pitch(changed_table(tmp_path, **{"Gat.d": 0.04}), 500) == 250 + 110 + 80
    assert mux2.jog_pitch(changed_table(tmp_path, **{"Gat.d": 0.035}), 500) == 250 + 110 + 80
    assert mux2.jog_pitch(changed_table(tmp_path, **{"Gat.d": 0.045}), 500) == 250 + 115 + 80


def test_contact_column_just_past_a_pitch(r):
    # contacts every 0.34 um: 0.68 um from the first centre holds three, 5 nm less holds two
    assert mux2.contact_column(r, 630, 1310) == [630, 970, 1310]
    assert mux2.contact_column(r, 630, 1305) == [630, 970]
    assert mux2.contact_column(r, 630, 630) == [630]
    with pytest.raises(LayoutError, match="no contact fits"):
        mux2.contact_column(r, 630, 625)


def test_wider_jog_widens_the_latch(r, tmp_path):
    def latch_gates(rules):
        return sorted(box[0] for box in boxes(library.layout(rules, MUX2), layers.GATPOLY) if box[2] - box[0] == 500)
    before = latch_gates(r)
    after = latch_gates(changed_table(tmp_path, **{"Gat.d": 0.12}))
    assert after[1] - after[0] == before[1] - before[0] + 2 * 50


def test_cross_coupling_just_past_its_room(r, monkeypatch):
    # The gate pads sit just above the trees, and the cross-coupling pads below them. With
    # 1.465 um trees the lower pad would come down to 1.135 um, 5 nm under the 1.14 um that
    # the latch NMOS poly needs.
    monkeypatch.setattr(mux2, "TREE_WIDTH", 1470)
    library.layout(r, MUX2)
    monkeypatch.setattr(mux2, "TREE_WIDTH", 1465)
    with pytest.raises(LayoutError, match="cross-coupling"):
        library.layout(r, MUX2)


def test_select_pin_just_past_the_vdd_rail():
    # The S_N pin's pad ends at 6.51 um, and M1.b under a 1.74 um rail leaves exactly that.
    def with_rail(width):
        row = template()
        row["rail_width"] = width
        return Rules(template_table=row)
    library.layout(with_rail(1.74), MUX2)
    with pytest.raises(LayoutError, match="VDD rail"):
        library.layout(with_rail(1.75), MUX2)


def test_planted_swap_trades_the_s_and_b_pins(r, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "pulse_rails", copy / "pulse_rails", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "rules", copy / "rules")
    patched = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i",
                              str(ROOT / "tests" / "faults" / "mux2_select_data_swapped.patch")],
                             cwd=copy, capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    drawn = subprocess.run([sys.executable, "-c",
                            "from pulse_rails.layout import library; from pulse_rails.layout.draw import Rules; "
                            f"print(library.layout(Rules(), '{MUX2}').labels)"],
                           cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)},
                           capture_output=True, text=True, timeout=60)
    assert drawn.returncode == 0, drawn.stderr
    faulty = {text: (x, y) for _, text, x, y in ast.literal_eval(drawn.stdout)}
    clean = {text: (x, y) for _, text, x, y in library.layout(r, MUX2).labels}
    assert (faulty["S"], faulty["B"]) == (clean["B"], clean["S"])
    assert all(faulty[port] == clean[port] for port in clean if port not in ("S", "B"))

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pulse_rails import decks
from pulse_rails.decks import kit
from pulse_rails.decks.__main__ import main
from pulse_rails.layout.draw import Rules
from pulse_rails.layout.kit import LATCH_PMOS_WIDTH
from pulse_rails.layout.library import layout
from pulse_rails.layout.row import edges

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("deck_cases", ROOT / "tests" / "cases" / "deck_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

KIT_CDL = decks.kit_gds().parent.parent / "cdl" / "sg13g2_stdcell.cdl"


@pytest.fixture(scope="module")
def tap(tmp_path_factory):
    return layout(Rules(), "pr_tap_1").write(tmp_path_factory.mktemp("tap"))


def run(tmp_path, deck, case, *options):
    """Exit status and printed text of one deck on one case."""
    path = case.write(tmp_path)
    arguments = [deck, str(path), "--top", case.name, "--out", str(tmp_path / "decks"), *options]
    return main(arguments)


def judged(tmp_path, capsys, deck, case, *options):
    status = run(tmp_path, deck, case, *options)
    return status, capsys.readouterr()


# rails: PC Metal1 against the kit's Metal1 space

@pytest.mark.parametrize("distance, status", [(180, 0), (175, 1), (0, 1), (-50, 1)])
def test_rails_pc_above_vss(tmp_path, capsys, distance, status):
    code, printed = judged(tmp_path, capsys, "rails", cases.pc_above_vss(distance))
    assert code == status, printed.out + printed.err


@pytest.mark.parametrize("distance, status", [(180, 0), (175, 1)])
def test_rails_pc_below_vdd(tmp_path, capsys, distance, status):
    code, printed = judged(tmp_path, capsys, "rails", cases.pc_beside_vdd(distance))
    assert code == status, printed.out + printed.err


def test_rails_one_step_inside_names_the_distance(tmp_path, capsys):
    _, printed = judged(tmp_path, capsys, "rails", cases.pc_above_vss(175))
    assert "power_clock_at_rail: Metal1 of PC comes within 175 nm of a rail" in printed.out


def test_rails_touching_is_the_rail_on_pc(tmp_path, capsys):
    _, printed = judged(tmp_path, capsys, "rails", cases.pc_above_vss(0))
    assert "rail_on_power_clock: the Metal1 rail of net PC, VSS carries the power clock PC" in printed.out


def test_rails_space_follows_the_rule(tmp_path):
    # with M1.b at 175 nm the piece 175 nm above VSS is legal
    path = cases.pc_above_vss(175).write(tmp_path)
    layout_, top = decks.read(path)
    both = decks.Run("case")
    decks.judge(both, "case", layout_, top, ("rails",), spacing=0.175)
    assert both.verdicts["case", "rails"].status == "pass"


@pytest.mark.parametrize("offset, status", [(130, 0), (125, 1)])
def test_rails_corner_to_corner(tmp_path, capsys, offset, status):
    # 130 nm in x and y is 184 nm apart, 125 nm is 177 nm
    code, printed = judged(tmp_path, capsys, "rails", cases.pc_past_rail_end(offset))
    assert code == status, printed.out


@pytest.mark.parametrize("first, second", [(300, 500), (500, 300)])
def test_rails_closest_is_the_nearer_piece(tmp_path, capsys, first, second):
    code, printed = judged(tmp_path, capsys, "rails", cases.two_pc_pieces(first, second))
    assert code == 0
    assert "closest power-clock Metal1 0.300 um from a rail" in printed.out


@pytest.mark.parametrize("to_rail, status", [(True, 1), (False, 0)])
def test_rails_jumper(tmp_path, capsys, to_rail, status):
    code, printed = judged(tmp_path, capsys, "rails", cases.jumper(to_rail))
    assert code == status, printed.out


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("to_rail, status", [(True, 1), (False, 0)])
def test_rails_gateless_diffusion_strap(tmp_path, capsys, kind, to_rail, status):
    code, printed = judged(tmp_path, capsys, "rails", cases.diffusion_strap(kind, to_rail))
    assert code == status, printed.out


def test_rails_pc_through_the_well(tmp_path, capsys):
    code, printed = judged(tmp_path, capsys, "rails", cases.pc_tie_in_vdd_well())
    assert code == 1
    assert "net PC, VDD carries the power clock" in printed.out


# bulks

@pytest.mark.parametrize("tied_to, status, category", [
    ("PC", 1, "bulk_on_power_clock"),
    ("VDD", 0, None),
    (None, 1, "floating_well"),
    ("PC+VDD", 1, "bulk_on_power_clock"),
    ("unlabelled", 1, "bulk_unlabelled"),
    ("A", 1, "bulk_off_dc"),
    ("VDDA", 1, "bulk_off_dc"),
])
def test_bulks_island(tmp_path, capsys, tied_to, status, category):
    code, printed = judged(tmp_path, capsys, "bulks", cases.island(tied_to))
    assert code == status, printed.out + printed.err
    if category:
        assert f"  {category}: 1 PMOS gate(s)" in printed.out


def test_bulks_dc_net_from_the_command_line(tmp_path, capsys):
    code, printed = judged(tmp_path, capsys, "bulks", cases.island("VDDA"), "--dc", "VDDA")
    assert code == 0, printed.out


def test_bulks_butted_tie_on_the_pc_source(tmp_path, capsys):
    code, printed = judged(tmp_path, capsys, "bulks", cases.butted_tie_on_pc())
    assert code == 1
    assert "bulk_on_power_clock" in printed.out


def test_bulks_thick_oxide_pmos(tmp_path, capsys):
    code, printed = judged(tmp_path, capsys, "bulks", cases.hv_pmos_on_vdd())
    assert code == 0
    assert "1 PMOS gate(s) in 1 well net(s), 1 on VDD" in printed.out


def test_bulks_tapless_cell_alone_floats(tmp_path, capsys):
    code, printed = judged(tmp_path, capsys, "bulks", cases.tapless())
    assert code == 1
    assert "floating_well" in printed.out


@pytest.mark.parametrize("gap, status", [(None, 0), (0, 0), (5, 1)])
def test_bulks_tapless_cell_between_taps(tmp_path, capsys, tap, gap, status):
    code, printed = judged(tmp_path, capsys, "bulks", cases.tapless(gap), "--tap", str(tap))
    assert code == status, printed.out + printed.err


@pytest.mark.parametrize("kind", ["pmos_outside_nwell", "nmos_in_nwell", "salblock"])
def test_bulks_unclassified_gate_fails(tmp_path, capsys, kind):
    code, printed = judged(tmp_path, capsys, "bulks", cases.unclassified(kind))
    assert code == 2
    assert "cannot classify" in printed.out


# inputs that the decks cannot judge

@pytest.mark.parametrize("deck", ["rails", "bulks"])
def test_missing_gds(tmp_path, capsys, deck):
    assert main([deck, str(tmp_path / "none.gds"), "--top", "x", "--out", str(tmp_path)]) == 2
    assert "none.gds is missing" in capsys.readouterr().err


@pytest.mark.parametrize("deck", ["rails", "bulks"])
def test_garbled_gds(tmp_path, capsys, deck):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    assert main([deck, str(path), "--top", "x", "--out", str(tmp_path)]) == 2
    assert "cannot be read as a layout" in capsys.readouterr().err


@pytest.mark.parametrize("deck", ["rails", "bulks"])
def test_missing_top_cell(tmp_path, capsys, deck):
    path = cases.island("VDD").write(tmp_path)
    assert main([deck, str(path), "--top", "nokit_cell", "--out", str(tmp_path)]) == 2
    assert "has no cell nokit_cell" in capsys.readouterr().err


@pytest.mark.parametrize("deck", ["rails", "bulks"])
def test_no_power_clock_label(tmp_path, capsys, deck):
    code, printed = judged(tmp_path, capsys, deck, cases.rails_without("pc_label"))
    assert code == 2
    assert "no net carries a power-clock label" in printed.out


def test_no_power_clock_label_when_optional(tmp_path, capsys):
    code, printed = judged(tmp_path, capsys, "rails", cases.rails_without("pc_label"), "--pc-optional")
    assert code == 0
    assert "nothing to judge (no power-clock net)" in printed.out


@pytest.mark.parametrize("what, message", [
    ("boundary", "no cell boundary on 189/4"),
    ("rail_labels", "no Metal1 with a VDD or VSS label"),
])
def test_rails_cannot_find_the_rails(tmp_path, capsys, what, message):
    code, printed = judged(tmp_path, capsys, "rails", cases.rails_without(what))
    assert code == 2
    assert message in printed.out


def test_tap_without_boundary(tmp_path, capsys):
    cell = cases.tapless().write(tmp_path)
    bare = cases.rails_without("boundary")
    bare.name = "pr_tap_1"
    bare.cell.name = "pr_tap_1"
    other = bare.write(tmp_path / "bare")
    assert main(["bulks", str(cell), "--top", "tapless", "--tap", str(other), "--out", str(tmp_path)]) == 2
    assert "pr_tap_1 has no boundary on 189/4" in capsys.readouterr().err


def test_reports_are_written(tmp_path, capsys):
    judged(tmp_path, capsys, "bulks", cases.island("PC"))
    folder = tmp_path / "decks" / "island_tied_to_PC"
    text = (folder / "bulks.txt").read_text()
    assert "bulk_on_power_clock" in text
    database = (folder / "bulks.lyrdb").read_text()
    assert "bulk_on_power_clock" in database and "island_tied_to_PC" in database


# the library, between taps

def test_library_between_taps_is_clean(tmp_path, capsys):
    assert main(["library", "--out", str(tmp_path)]) == 0, capsys.readouterr().out


def test_inverter_pc_strap_by_hand(tmp_path, capsys):
    # VDD rail bottom 7.56 - 0.22 = 7.34 um; PC strap top at the landing of the upper PMOS
    # source contact, 4.93 + 0.80 - 0.15 + 0.08 + 0.05 = 5.71 um
    r = Rules()
    rail_bottom = r.row["height"] - r.row["rail_width"] // 2
    upper_contact = edges(r).pmos_bottom + LATCH_PMOS_WIDTH - (r["Cnt.a"] + 2 * r["Cnt.c"]) // 2
    strap_top = upper_contact + r["Cnt.a"] // 2 + r["M1.c1"]
    assert (rail_bottom - strap_top) == 1630
    main(["library", "--cell", "pr_2n2n2p_inv_1", "--deck", "rails", "--out", str(tmp_path)])
    assert "closest power-clock Metal1 1.630 um from a rail" in capsys.readouterr().out


def test_flipped_rows_share_the_vdd_rail():
    gds = ROOT / "build" / "gds"
    layout_, row = decks.between_taps(gds / "pr_2n2n2p_inv_1.gds", "pr_2n2n2p_inv_1", gds / "pr_tap_1.gds")
    top = layout_.create_cell("two_rows")
    top.insert(db.CellInstArray(row.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(row.cell_index(), db.Trans(db.Trans.M0, 0, 2 * 7560)))
    rows = decks.Run("rows")
    decks.judge(rows, "two_rows", layout_, top, decks.NAMES)
    assert not rows.errors
    assert rows.verdicts["two_rows", "rails"].status == "pass"
    assert rows.verdicts["two_rows", "bulks"].figures == {"pmos": 4, "pmos_on_dc": 4}


def test_unknown_library_cell(tmp_path, capsys):
    assert main(["library", "--cell", "nokit_inv", "--out", str(tmp_path)]) == 2


def copy_with(tmp_path, patch):
    """A copy of the generators and decks with one deliberate-bug patch, and its drawn GDS."""
    copy = tmp_path / "copy"
    for folder in ("pulse_rails", "decks", "rules"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(ROOT / "tests" / "faults" / patch)],
                             cwd=copy, capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    drawn = subprocess.run([sys.executable, "-m", "pulse_rails.layout.library", "--out", "build/gds"],
                           cwd=copy, env=environment, capture_output=True, text=True, timeout=120)
    assert drawn.returncode == 0, drawn.stderr
    return copy, environment


@pytest.mark.parametrize("patch, deck, says, other", [
    ("pc_strapped_to_vdd.patch", "rails", "rail_on_power_clock", None),
    ("pmos_bulk_on_pc.patch", "bulks", "bulk_on_power_clock", "rails"),
])
def test_planted_fault_is_caught(tmp_path, patch, deck, says, other):
    copy, environment = copy_with(tmp_path, patch)
    judged_ = subprocess.run([sys.executable, "-m", "pulse_rails.decks", "library", "--deck", deck],
                             cwd=copy, env=environment, capture_output=True, text=True, timeout=120)
    assert judged_.returncode == 1, judged_.stdout + judged_.stderr
    assert says in judged_.stdout
    if other:
        # the island is clear of the rails, so only the bulks deck sees it
        clean = subprocess.run([sys.executable, "-m", "pulse_rails.decks", "library", "--deck", other],
                               cwd=copy, env=environment, capture_output=True, text=True, timeout=120)
        assert clean.returncode == 0, clean.stdout


# the kit's cells

def kit_pmos_fingers():
    """{cell: PMOS fingers} from the kit's CDL netlist, counting m x ng."""
    fingers, cell = {}, None
    for line in KIT_CDL.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT":
            cell = words[1]
            fingers[cell] = 0
        elif words[0].upper() == ".ENDS":
            cell = None
        elif cell and words[0].upper().startswith("M") and re.search(r"\bsg13_(lv|hv)_pmos\b", line):
            m = re.search(r"\bm=(\d+)", line)
            ng = re.search(r"\bng=(\d+)", line)
            fingers[cell] += int(m.group(1) if m else 1) * int(ng.group(1) if ng else 1)
    return fingers


@pytest.fixture(scope="module")
def kit_run():
    return kit.run_kit()


def test_kit_within_budget(kit_run):
    assert kit_run.seconds < 180
    assert len(kit_run.cells) == 84
    assert not kit_run.errors


def test_kit_has_no_power_clock(kit_run):
    assert all(kit_run.verdicts[cell, "rails"].nothing == "no power-clock net" for cell in kit_run.cells)


def test_kit_pmos_count_agrees_with_the_kit_netlist(kit_run):
    fingers = kit_pmos_fingers()
    for cell in kit_run.cells:
        verdict = kit_run.verdicts[cell, "bulks"]
        extracted = 0 if verdict.nothing else verdict.figures["pmos"]
        assert extracted == fingers.get(cell, 0), cell


def test_kit_report_is_current(kit_run):
    assert (ROOT / "doc" / "reports" / "kit_decks.md").read_text() == kit.markdown(kit_run)


def test_kit_check_fails_on_a_stale_report(tmp_path, capsys):
    stale = tmp_path / "kit_decks.md"
    stale.write_text("stale\n")
    assert main(["kit", "--check", str(stale), "--out", str(tmp_path)]) == 1
    assert "differs" in capsys.readouterr().err


def test_kit_gds_missing(tmp_path, capsys):
    assert main(["kit", "--gds", str(tmp_path / "none.gds"), "--out", str(tmp_path)]) == 2

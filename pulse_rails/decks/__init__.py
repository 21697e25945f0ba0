"""Runs the KLayout rule decks of decks/ on cells, rows between taps, blocks and the kit's cells."""

import importlib
import importlib.util
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from ..rules import ROOT, rules

DECKS = ROOT / "decks"
OUT = ROOT / "build" / "decks"
LIBRARY_GDS = ROOT / "build" / "gds"
TAP = "pr_tap_1"
KIT = "ihp-sg13g2"
KIT_GDS = Path("libs.ref") / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
NAMES = ("rails", "bulks")


def load():
    """The decks package from its folder, which is not part of the installed package."""
    if "decks" not in sys.modules:
        spec = importlib.util.spec_from_file_location("decks", DECKS / "__init__.py",
                                                      submodule_search_locations=[str(DECKS)])
        module = importlib.util.module_from_spec(spec)
        sys.modules["decks"] = module
        spec.loader.exec_module(module)
    return {name: importlib.import_module(f"decks.{name}") for name in ("sg13g2", "verdict", *NAMES)}


DECK = load()
DeckError = DECK["sg13g2"].DeckError


def kit_gds(pdk_root=None):
    return Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk") / KIT / KIT_GDS


def metal1_space(table=None):
    """The kit's Metal1 space M1.b in um, from the rule table."""
    rule = (table or rules())["M1.b"]
    if rule.unit != "um":
        raise DeckError(f"M1.b is given in {rule.unit}, not um")
    return rule.value


# layouts

def open_layout(path):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DeckError(f"{path} cannot be read as a layout: {str(error).splitlines()[0]}") from None
    if not list(layout.each_top_cell()):
        raise DeckError(f"{path} holds no cell")
    return layout


def read(path, top=None):
    """A layout and its top cell; without a name, the file must hold exactly one top cell."""
    layout = open_layout(path)
    if top is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            names = ", ".join(sorted(layout.cell(index).name for index in tops))
            raise DeckError(f"{path} has {len(tops)} top cells ({names}); name one with --top")
        return layout, layout.cell(tops[0])
    cell = layout.cell(top)
    if cell is None:
        raise DeckError(f"{path} has no cell {top}")
    return layout, cell


def boundary(layout, cell):
    index = layout.find_layer(*DECK["sg13g2"].BOUNDARY)
    box = cell.bbox_per_layer(index) if index is not None else db.Box()
    if box.empty():
        raise DeckError(f"{cell.name} has no boundary on 189/4, so its width is unknown")
    return box


def between_taps(gds, top, tap_gds, tap=TAP):
    """The cell abutted between two taps, as sign-off's DRC places a row cell."""
    layout, cell = read(gds, top)
    if Path(tap_gds).resolve() != Path(gds).resolve():
        if layout.cell(tap) is not None:
            raise DeckError(f"{gds} already holds a cell {tap}")
        source_layout, source = read(tap_gds, tap)
        layout.create_cell(tap).copy_tree(source)
    elif layout.cell(tap) is None:
        raise DeckError(f"{gds} has no cell {tap}")
    tap_cell = layout.cell(tap)
    row = layout.create_cell(f"{cell.name}_between_taps")
    x = 0
    for member in (tap_cell, cell, tap_cell):
        box = boundary(layout, member)
        row.insert(db.CellInstArray(member.cell_index(), db.Trans(x - box.left, 0)))
        x += box.width()
    return layout, row


# judging

@dataclass
class Run:
    """Every deck's verdict, or its error, for each layout judged."""
    name: str
    verdicts: dict = field(default_factory=dict)  # (cell, deck): Verdict
    errors: dict = field(default_factory=dict)  # (cell, deck): message
    cells: list = field(default_factory=list)
    seconds: float = 0.0
    spent: dict = field(default_factory=dict)  # extraction and each deck: seconds summed over cells

    @property
    def findings(self):
        return sum(len(verdict.findings) for verdict in self.verdicts.values())


def judge(run, label, layout, top, decks, dc=("VDD",), expect_pc=True, spacing=None):
    """The given decks on one extraction of top."""
    sg13g2 = DECK["sg13g2"]
    run.cells.append(label)
    start = time.monotonic()
    try:
        extraction = sg13g2.Extraction(layout, top)
        edges = sg13g2.boundary_edges(layout, top)
    except (DeckError, RuntimeError) as error:
        for deck in decks:
            run.errors[label, deck] = str(error)
        return
    finally:
        run.spent["extraction"] = run.spent.get("extraction", 0.0) + time.monotonic() - start
    for deck in decks:
        start = time.monotonic()
        try:
            if deck == "rails":
                supplies = tuple(dict.fromkeys(DECK["rails"].SUPPLIES + tuple(dc)))
                verdict = DECK["rails"].check(extraction, edges, spacing if spacing is not None else metal1_space(),
                                              supplies, expect_pc)
            else:
                verdict = DECK["bulks"].check(extraction, tuple(dc), expect_pc)
            verdict.cell = label
            if extraction.stray:
                verdict.notes.append("labels on no metal: " + ", ".join(
                    f"{text} ({metal})" for text, metal, _ in extraction.stray))
            run.verdicts[label, deck] = verdict
        except (DeckError, RuntimeError) as error:
            run.errors[label, deck] = str(error)
        run.spent[deck] = run.spent.get(deck, 0.0) + time.monotonic() - start


# reports

def describe(verdict):
    if verdict.nothing:
        return f"nothing to judge ({verdict.nothing})"
    text = f"{verdict.status} ({verdict.judged}"
    if verdict.deck == "rails" and "closest_um" in verdict.figures:
        closest = verdict.figures["closest_um"]
        if closest is None:
            text += ", no other power-clock Metal1 within 10 um of a rail"
        else:
            text += f", closest power-clock Metal1 {closest:.3f} um from a rail"
    return text + ")"


def summary(run, deck):
    lines = [f"{deck} deck, {run.name}: {len(run.cells)} layout(s) in {run.seconds:.2f} s, of which "
             f"{run.spent.get('extraction', 0.0):.2f} s extraction shared by the decks and "
             f"{run.spent.get(deck, 0.0):.2f} s this deck's check"]
    for cell in run.cells:
        if (cell, deck) in run.errors:
            lines.append(f"{cell}: ERROR {run.errors[cell, deck]}")
            continue
        verdict = run.verdicts.get((cell, deck))
        if verdict is None:
            continue
        lines.append(f"{cell}: {describe(verdict)}")
        lines += [f"  {finding.category}: {finding.message}" for finding in verdict.findings]
        lines += [f"  note: {note}" for note in verdict.notes]
    errors = sum(1 for key in run.errors if key[1] == deck)
    findings = sum(len(v.findings) for key, v in run.verdicts.items() if key[1] == deck)
    lines.append(f"{deck}: {findings} finding(s), {errors} error(s)")
    return "\n".join(lines) + "\n"


def database(run, deck, source):
    report = rdb.ReportDatabase(f"{deck} deck")
    report.description = f"pulse-rails {deck} deck, {run.name}"
    report.original_file = str(source)
    categories = {}
    for cell in run.cells:
        verdict = run.verdicts.get((cell, deck))
        if verdict is None:
            continue
        target = report.create_cell(cell)
        for finding in verdict.findings:
            if finding.category not in categories:
                categories[finding.category] = report.create_category(finding.category)
            item = report.create_item(target.rdb_id(), categories[finding.category].rdb_id())
            item.add_value(finding.message)
            for marker in finding.markers:
                item.add_value(marker)
    return report


def write(run, decks, folder, source):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for deck in decks:
        database(run, deck, source).save(str(folder / f"{deck}.lyrdb"))
        (folder / f"{deck}.txt").write_text(summary(run, deck))
        written += [folder / f"{deck}.lyrdb", folder / f"{deck}.txt"]
    return written


def exit_status(run):
    if run.errors:
        return 2
    return 1 if run.findings else 0

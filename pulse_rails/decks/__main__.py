import argparse
import sys
import time
from pathlib import Path

from ..cells import CELLS
from . import (LIBRARY_GDS, NAMES, OUT, TAP, DeckError, Run, between_taps, exit_status, judge, metal1_space, read,
               summary, write)
from .kit import REPORT, markdown, run_kit


def single(args, decks):
    start = time.monotonic()
    if args.tap:
        layout, top = between_taps(args.gds, args.top, args.tap, args.tap_cell)
    else:
        layout, top = read(args.gds, args.top)
    run = Run(top.name)
    judge(run, top.name, layout, top, decks, dc=["VDD", *args.dc], expect_pc=not args.pc_optional)
    run.seconds = time.monotonic() - start
    return run, Path(args.gds)


def library(args, decks):
    start = time.monotonic()
    names = args.cell or [cell.name for cell in CELLS]
    known = {cell.name for cell in CELLS}
    for name in names:
        if name not in known:
            raise DeckError(f"{name} is not a library cell ({', '.join(sorted(known))})")
    run = Run("library")
    spacing = metal1_space()
    folder = Path(args.gds)
    for name in names:
        label = f"{name}_between_taps"
        try:
            layout, top = between_taps(folder / f"{name}.gds", name, folder / f"{TAP}.gds")
        except DeckError as error:
            run.cells.append(label)
            for deck in decks:
                run.errors[label, deck] = str(error)
            continue
        judge(run, label, layout, top, decks, spacing=spacing)
    run.seconds = time.monotonic() - start
    return run, folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pulse_rails.decks",
                                     description="adiabatic rule decks: rails and bulks")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in NAMES:
        one = commands.add_parser(name, help=f"the {name} deck on one GDS")
        one.add_argument("gds")
        one.add_argument("--top", help="cell to judge; default: the file's only top cell")
        one.add_argument("--tap", help="GDS of a tap; the cell is judged between two of them")
        one.add_argument("--tap-cell", default=TAP)
        one.add_argument("--dc", action="append", default=[], help="a DC net besides VDD (repeatable)")
        one.add_argument("--pc-optional", action="store_true",
                         help="a layout with no power-clock label has nothing to judge instead of failing")
        one.add_argument("--out", default=str(OUT))
    row = commands.add_parser("library", help="both decks on every library cell between two taps")
    row.add_argument("--gds", default=str(LIBRARY_GDS))
    row.add_argument("--cell", action="append", help="default: every cell")
    row.add_argument("--deck", action="append", choices=NAMES, help="default: both")
    row.add_argument("--out", default=str(OUT))
    kit = commands.add_parser("kit", help="both decks on every cell of sg13g2_stdcell")
    kit.add_argument("--gds", help="default: the kit's sg13g2_stdcell.gds under $PDK_ROOT")
    kit.add_argument("--report", help=f"write the cell table here (the committed one is {REPORT})")
    kit.add_argument("--check", help="fail when this committed table differs from the one just made")
    kit.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    try:
        if args.command in NAMES:
            decks = (args.command,)
            run, source = single(args, decks)
        elif args.command == "library":
            decks = tuple(args.deck or NAMES)
            run, source = library(args, decks)
        else:
            decks = NAMES
            run = run_kit(args.gds)
            source = args.gds or "sg13g2_stdcell.gds"
    except DeckError as error:
        print(f"decks: {error}", file=sys.stderr)
        return 2

    folder = Path(args.out) / run.name
    written = write(run, decks, folder, source)
    for deck in decks:
        print(summary(run, deck), end="")
    status = exit_status(run)
    if args.command == "kit":
        table = markdown(run)
        (folder / "kit_decks.md").write_text(table)
        written.append(folder / "kit_decks.md")
        if args.report:
            Path(args.report).write_text(table)
            written.append(Path(args.report))
        # findings in the kit's cells are reported, not failed
        status = 2 if run.errors else 0
        if args.check:
            committed = Path(args.check)
            if not committed.is_file() or committed.read_text() != table:
                print(f"decks: {committed} differs from {folder / 'kit_decks.md'}; "
                      f"rerun with --report {committed}", file=sys.stderr)
                status = status or 1
    print("wrote " + ", ".join(str(path) for path in written))
    print(f"decks: {run.name} judged in {run.seconds:.2f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())

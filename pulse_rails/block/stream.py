"""The routed block's GDS, streamed by KLayout from its DEF with our cells' GDS."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from pulse_rails.spice import ROOT

OUTPUT = ROOT / "build" / "block"
TECHNOLOGY_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
LAYER_MAP = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map")


class StreamError(Exception):
    pass


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StreamError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise StreamError(f"{path} is missing")
    return path


def stream(def_file, lef, gds_folder, out):
    def_file, gds_folder = Path(def_file), Path(gds_folder)
    for path in (def_file, lef):
        if not Path(path).is_file():
            raise StreamError(f"{path} is missing")
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit_file(LAYER_MAP))
    config.lef_files = [str(kit_file(TECHNOLOGY_LEF)), str(lef)]
    config.read_lef_with_def = False
    config.dbu = 0.001
    layout = db.Layout()
    try:
        layout.read(str(def_file), options)
    except RuntimeError as error:
        raise StreamError(f"KLayout cannot read {def_file}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_file} gives {len(tops)} top cells")
    top = tops[0]

    # Each cell's LEF abstract is replaced by the cell's own GDS. KLayout names the
    # DEF's vias VIA_*, and those stay.
    masters = [layout.cell(index) for index in top.called_cells()]
    for cell in masters:
        if not cell.name.startswith("VIA_"):
            gds = gds_folder / f"{cell.name}.gds"
            if not gds.is_file():
                raise StreamError(f"{gds} is missing; make gds draws it")
            cell.clear()
            layout.read(str(gds))
    empty = [layout.cell(index).name for index in top.called_cells() if layout.cell(index).is_empty()]
    if empty:
        raise StreamError(f"no GDS gave the cells {', '.join(sorted(empty))}")

    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(top.name).copy_tree(top)
    if len(result.top_cells()) != 1:
        raise StreamError("the streamed layout has more than one top cell")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    result.write(str(out))
    return top.name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_file", type=Path, default=OUTPUT / "block.def")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef" / "pulse_rails.lef")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--out", type=Path, default=OUTPUT / "block.gds")
    arguments = parser.parse_args(argv)
    try:
        top = stream(arguments.def_file, arguments.lef, arguments.gds, arguments.out)
    except (StreamError, RuntimeError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out} ({top})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

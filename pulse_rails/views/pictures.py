"""Plan views of the cells' GDS as PNG pictures, drawn by KLayout."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from pulse_rails import layers
from pulse_rails.cells import CELLS
from pulse_rails.spice import ROOT

GDS = ROOT / "build" / "gds"
OUTPUT = ROOT / "doc" / "pictures"
PIXELS_PER_UM = 100

# colour, dither pattern (0 solid, 1 hollow, 2 and 3 hatched), and a wider frame for wires
STYLE = {
    layers.NWELL: (0x9a9a9a, 1, 1),
    layers.PSD: (0xcc8800, 1, 1),
    layers.ACTIV: (0x00b000, 2, 1),
    layers.GATPOLY: (0xe00000, 3, 1),
    layers.CONT: (0x000000, 0, 1),
    layers.METAL1: (0x0000ff, 1, 2),
    layers.VIA1: (0xff00ff, 0, 1),
    layers.METAL2: (0xa0a000, 1, 1),
    layers.VIA2: (0x00a0a0, 0, 1),
    layers.METAL3: (0xff9900, 1, 1),
    layers.BOUNDARY: (0x000000, 1, 1),
}

# The block is drawn small, with the cell outlines, wells, diffusion and the five metals.
BLOCK_PIXELS_PER_UM = 8
BLOCK_STYLE = {
    layers.NWELL: (0xc8c8c8, 1, 1),
    layers.ACTIV: (0x00b000, 0, 1),
    layers.METAL1: (0x0000ff, 0, 1),
    layers.METAL2: (0xa0a000, 0, 1),
    layers.METAL3: (0xff9900, 0, 1),
    layers.METAL4: (0xcc00cc, 2, 1),
    layers.METAL5: (0x00a0a0, 3, 1),
    layers.BOUNDARY: (0x000000, 1, 1),
}


class PictureError(Exception):
    pass


def draw(gds, out, pixels_per_um=PIXELS_PER_UM, style=STYLE):
    """A GDS drawn to a PNG whose size follows the layout's."""
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise PictureError(f"{gds} is missing; make gds draws it")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    layout = view.cellview(0).layout()
    view.clear_layers()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        look = style.get((info.layer, info.datatype))
        if look is None:
            continue
        colour, dither, width = look
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = dither
        node.width = width
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).cell.bbox().to_dtype(layout.dbu)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), round(box.width() * pixels_per_um), round(box.height() * pixels_per_um))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="default: every cell with devices")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--block", type=Path, help="a routed block's GDS, drawn whole into block.png instead of the cells")
    arguments = parser.parse_args(argv)
    names = arguments.cells or [cell.name for cell in CELLS if cell.has_logic]
    try:
        if arguments.block:
            print(draw(arguments.block, arguments.out / "block.png", BLOCK_PIXELS_PER_UM, BLOCK_STYLE))
            return 0
        for name in names:
            print(draw(arguments.gds / f"{name}.gds", arguments.out / f"{name}.png"))
    except (PictureError, RuntimeError) as error:
        print(f"pictures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

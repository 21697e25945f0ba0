"""LEF abstracts of the cells, read from their GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from pulse_rails import layers
from pulse_rails.cells import CELLS
from pulse_rails.rules import ROOT, TEMPLATE, RuleError, template

GDS = ROOT / "build" / "gds"
OUTPUT = ROOT / "lef" / "pulse_rails.lef"
SITE = "PulseSite"
CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}


class LefError(Exception):
    pass


def _nm(value):
    return round(value * 1000)


def _microns(nm):
    whole, fraction = divmod(abs(nm), 1000)
    text = str(whole) + (f".{fraction:03d}".rstrip("0") if fraction else "")
    return f"-{text}" if nm < 0 else text


class _Reader:
    """One cell's GDS, flattened, with coordinates in nm."""

    def __init__(self, cell, gds_dir):
        self.cell = cell
        self.path = Path(gds_dir) / f"{cell.name}.gds"
        if not self.path.is_file():
            raise LefError(f"{cell.name}: {self.path} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise LefError(f"{cell.name}: cannot read {self.path} ({error})") from None
        self.top = self.layout.cell(cell.name)
        if self.top is None:
            raise LefError(f"{cell.name}: {self.path} holds no cell named {cell.name}")

        # Everything below works on a 1 nm grid, the LEF database unit.
        scale = self.layout.dbu * 1000
        if abs(scale - round(scale)) > 1e-9:
            raise LefError(f"{cell.name}: database unit {self.layout.dbu} um is not a whole number of nm")
        self.scale = db.ICplxTrans(round(scale))

        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) in layers.KNOWN:
                continue
            if not self.top.begin_shapes_rec(index).at_end():
                raise LefError(
                    f"{cell.name}: layer {info.layer}/{info.datatype} is not in pulse_rails/layers.py"
                )

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).transformed(self.scale).merged()

    def texts(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return list(db.Texts(self.top.begin_shapes_rec(index)).transformed(self.scale).each())


def _where(box):
    return f"({_microns(box.left)}, {_microns(box.bottom)}; {_microns(box.right)}, {_microns(box.top)})"


def _rectangles(region, what):
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            if not part.is_box():
                raise LefError(f"{what}: shape at {_where(part.bbox())} is not Manhattan")
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _size(reader, site_width, height):
    name = reader.cell.name
    boundary = reader.region(layers.BOUNDARY)
    if boundary.is_empty():
        raise LefError(f"{name}: no prBoundary ({layers.BOUNDARY[0]}/{layers.BOUNDARY[1]})")
    if boundary.count() != 1 or not next(iter(boundary.each())).is_box():
        raise LefError(f"{name}: prBoundary is not one rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{name}: prBoundary starts at {_where(box)}, not at the origin")
    if box.height() != height:
        raise LefError(f"{name}: height {_microns(box.height())} um differs from the row's {_microns(height)} um")
    if box.width() % site_width:
        raise LefError(f"{name}: width {_microns(box.width())} um is not a multiple of the {_microns(site_width)} um site")
    return box.width(), box.height()


def _pins(reader):
    """({port: {LEF layer: Region}}, {LEF layer: obstruction Region})."""
    cell = reader.cell
    pins = {port: {} for port in cell.ports}
    obstructions = {}
    unlabelled = []

    for name, (drawing, pin, label) in layers.ROUTING.items():
        metal = reader.region(drawing)
        shapes = list(reader.region(pin).each())

        bare = reader.region(pin) - metal
        if not bare.is_empty():
            raise LefError(f"{cell.name}: {name} pin shape at {_where(bare.bbox())} has no metal under it")
        if not reader.region(label).is_empty():
            raise LefError(f"{cell.name}: {name} label layer holds shapes other than text")

        owners = {}
        for text in reader.texts(label):
            port = text.string
            point = db.Point(text.x, text.y)
            if port not in pins:
                raise LefError(f"{cell.name}: label {port} on {name} is not a port of the cell")
            touched = [index for index, shape in enumerate(shapes) if shape.inside(point)]
            if not touched:
                raise LefError(
                    f"{cell.name}: label {port} at ({_microns(point.x)}, {_microns(point.y)}) "
                    f"touches no {name} pin shape"
                )
            for index in touched:
                if owners.setdefault(index, port) != port:
                    raise LefError(
                        f"{cell.name}: {name} pin shape at {_where(shapes[index].bbox())} "
                        f"is labelled both {owners[index]} and {port}"
                    )

        for index, shape in enumerate(shapes):
            if index in owners:
                pins[owners[index]].setdefault(name, db.Region()).insert(shape)
            else:
                unlabelled.append(f"{name} pin shape at {_where(shape.bbox())}")

        obstructions[name] = metal - reader.region(pin)

    for port, shapes in pins.items():
        if not shapes:
            raise LefError(f"{cell.name}: port {port} has no label on a pin shape")
    if unlabelled:
        raise LefError(f"{cell.name}: {unlabelled[0]} has no label")
    return pins, obstructions


def _attributes(cell, port):
    if port == "VDD":
        return ["DIRECTION INOUT", "USE POWER", "SHAPE ABUTMENT"]
    if port == "VSS":
        return ["DIRECTION INOUT", "USE GROUND", "SHAPE ABUTMENT"]
    if port == "PC":
        return ["DIRECTION INPUT", "USE CLOCK"]
    if port.removesuffix("_N") in cell.inputs:
        return ["DIRECTION INPUT", "USE SIGNAL"]
    return ["DIRECTION OUTPUT", "USE SIGNAL"]


def _layer_lines(regions, indent, what):
    lines = []
    for name in layers.ROUTING:
        if name in regions and not regions[name].is_empty():
            lines.append(f"{indent}LAYER {name} ;")
            for box in _rectangles(regions[name], f"{what} on {name}"):
                corners = " ".join(_microns(value) for value in (box.left, box.bottom, box.right, box.top))
                lines.append(f"{indent}  RECT {corners} ;")
    return lines


def macro(cell, gds_dir, site_width, height):
    reader = _Reader(cell, gds_dir)
    width, height = _size(reader, site_width, height)
    pins, obstructions = _pins(reader)

    lines = [
        f"MACRO {cell.name}",
        f"  CLASS {CLASSES.get(cell.family, 'CORE')} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {_microns(width)} BY {_microns(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    for port in cell.ports:
        lines.append(f"  PIN {port}")
        lines += [f"    {attribute} ;" for attribute in _attributes(cell, port)]
        lines.append("    PORT")
        lines += _layer_lines(pins[port], "      ", f"{cell.name} pin {port}")
        lines += ["    END", f"  END {port}"]

    obstruction = _layer_lines(obstructions, "    ", f"{cell.name} obstruction")
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines.append(f"END {cell.name}")
    return "\n".join(lines)


def _source(gds_dir):
    path = Path(gds_dir).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def library(cells=CELLS, gds_dir=GDS, template_path=TEMPLATE):
    row = template(template_path)
    try:
        site_width, height = _nm(row["site_width"]), _nm(row["height"])
    except KeyError as missing:
        raise LefError(f"{template_path} has no {missing} row") from None

    parts = [
        f"# Generated by pulse_rails/views/lef.py from {_source(gds_dir)}, do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_microns(site_width)} BY {_microns(height)} ;",
        f"END {SITE}",
        "",
    ]
    for cell in cells:
        parts += [macro(cell, gds_dir, site_width, height), ""]
    parts.append("END LIBRARY")
    return "\n".join(parts) + "\n"


def write(path=OUTPUT, cells=CELLS, gds_dir=GDS, template_path=TEMPLATE):
    text = library(cells, gds_dir, template_path)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the library's LEF from the cells' GDS.")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        path = write(arguments.out, gds_dir=arguments.gds)
    except (LefError, RuleError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

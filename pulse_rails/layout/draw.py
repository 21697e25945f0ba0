"""Rectangles on the kit's layers, kept in integer nanometres and written with gdstk."""

from pathlib import Path

import gdstk

from .. import layers
from ..rules import rules, template

GRID = 5  # nm, the kit's manufacturing grid


def nm(microns):
    return round(microns * 1000)


class Rules:
    """Rule values and template numbers in nm, looked up by the kit's rule names."""

    def __init__(self, rule_table=None, template_table=None):
        self.rule = {name: nm(value) for name, value in (rule_table or rules()).items()}
        self.row = {name: nm(value) for name, value in (template_table or template()).items()}

    def __getitem__(self, name):
        try:
            return self.rule[name]
        except KeyError:
            raise KeyError(f"rule {name} is not in the rule table") from None


def snap_up(value, step=GRID):
    return -(-value // step) * step


class Canvas:
    def __init__(self, name, width, height):
        self.name, self.width, self.height = name, width, height
        self.shapes = []  # (layer, x0, y0, x1, y1)
        self.labels = []  # (layer, text, x, y)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise ValueError(f"{self.name}: {value} nm is off the {GRID} nm grid on {layer}")
        self.shapes.append((layer, x0, y0, x1, y1))

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def pin(self, metal, text, x0, y0, x1, y1):
        """Metal, pin shape and label of one port piece."""
        drawing, pin, label = layers.ROUTING[metal]
        self.rect(drawing, x0, y0, x1, y1)
        self.rect(pin, x0, y0, x1, y1)
        self.label(label, text, (x0 + x1) // 2 // GRID * GRID, (y0 + y1) // 2 // GRID * GRID)

    def cell(self):
        cell = gdstk.Cell(self.name)
        for (number, datatype), x0, y0, x1, y1 in self.shapes:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
        for (number, datatype), text, x, y in self.labels:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
        return cell

    def write(self, folder):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell())
        path = Path(folder) / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)
        return path

"""Rectangles on the kit's layers, kept in integer nanometres and written with gdstk."""

from pathlib import Path

import gdstk

from .. import layers
from ..rules import RuleError, rules, template


class LayoutError(Exception):
    pass


def nm(microns):
    return round(microns * 1000)


class Rules:
    """Rule values and template numbers in nm, looked up by the kit's rule names.

    Every lookup is recorded in read, so that a test can hold the rule table to
    exactly the rules that the generators use.
    """

    def __init__(self, rule_table=None, template_table=None):
        self.table = rule_table if rule_table is not None else rules()
        self.row = {name: nm(value) for name, value in (template_table or template()).items()}
        self.read = set()

    def _rule(self, name, unit):
        try:
            rule = self.table[name]
        except KeyError:
            raise KeyError(f"rule {name} is not in the rule table") from None
        if rule.unit != unit:
            raise RuleError(f"rule {name} is read as {unit}, but the rule table gives it in {rule.unit}")
        self.read.add(name)
        return rule.value

    def __getitem__(self, name):
        """A length in nm."""
        return nm(self._rule(name, "um"))

    def area(self, name):
        """An area in nm2."""
        return round(self._rule(name, "um2") * 1e6)

    @property
    def grid(self):
        return self["grid"]


def snap_up(value, step):
    return -(-value // step) * step


def snap_down(value, step):
    return value // step * step


class Canvas:
    def __init__(self, name, width, height, grid):
        self.name, self.width, self.height, self.grid = name, width, height, grid
        self.shapes = []  # (layer, x0, y0, x1, y1)
        self.labels = []  # (layer, text, x, y)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            if value % self.grid:
                raise LayoutError(f"{self.name}: {value} nm is off the {self.grid} nm grid on {layer}")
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
        self.label(label, text, snap_down((x0 + x1) // 2, self.grid), snap_down((y0 + y1) // 2, self.grid))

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

"""Rule table and row template, as read by every generator."""

import csv
import math
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "sg13g2_rules.csv"
TEMPLATE = ROOT / "rules" / "template.csv"

UNITS = ("um", "um2", "ratio")


class RuleError(Exception):
    pass


class Rule(NamedTuple):
    value: float
    unit: str


def _rows(path, key_column, columns):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [column for column in columns if column not in (reader.fieldnames or [])]
    if missing:
        raise RuleError(f"{path}: no column {missing[0]}")

    table = {}
    for number, row in enumerate(reader, start=2):
        name = (row[key_column] or "").strip()
        text = (row["value"] or "").strip()
        unit = (row["unit"] or "").strip()
        if not name:
            raise RuleError(f"{path}, row {number}: no {key_column}")
        if name in table:
            raise RuleError(f"{path}: {name} is listed twice")
        if not text:
            raise RuleError(f"{path}: {name} has no value")
        try:
            value = float(text)
        except ValueError:
            raise RuleError(f"{path}: {name} has value {text!r}, which is not a number") from None
        if not math.isfinite(value):
            raise RuleError(f"{path}: {name} has value {text!r}, which is not finite")
        if unit not in UNITS:
            raise RuleError(f"{path}: {name} has unit {unit!r}, not one of {', '.join(UNITS)}")
        table[name] = Rule(value, unit)
    if not table:
        raise RuleError(f"{path} holds no rows")
    return table


def rules(path=RULES):
    """{rule name as the kit writes it (M1.b): Rule(value, unit)}."""
    return _rows(path, "rule", ("rule", "value", "unit", "source"))


def template(path=TEMPLATE):
    """{template item: value in um}. Every item is a length."""
    table = _rows(path, "name", ("name", "value", "unit", "reason"))
    for name, item in table.items():
        if item.unit != "um":
            raise RuleError(f"{path}: {name} is a length, but its unit is {item.unit}")
    return {name: item.value for name, item in table.items()}

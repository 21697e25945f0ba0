"""Rule table and row template, as read by every generator."""

import csv
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "sg13g2_rules.csv"
TEMPLATE = ROOT / "rules" / "template.csv"


class RuleError(Exception):
    pass


def _table(path, key_column):
    path = Path(path)
    if not path.exists():
        raise RuleError(f"{path} is missing")
    rows = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    values = {}
    for row in csv.DictReader(rows):
        try:
            values[row[key_column]] = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise RuleError(f"{path}: unreadable row {row}") from None
    return values


def rules(path=RULES):
    """{rule name as the kit writes it (M1.b): value in um}."""
    return _table(path, "rule")


def template(path=TEMPLATE):
    """{template item: value in um}."""
    return _table(path, "name")

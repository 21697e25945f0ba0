"""What a deck found in one layout."""

from dataclasses import dataclass, field

PASS = "pass"
FINDING = "finding"
NOTHING = "nothing to judge"

POWER_CLOCKS = ("PC", "PC0", "PC1", "PC2", "PC3")


def power_clocks(names):
    return sorted(name for name in names if name in POWER_CLOCKS)


@dataclass
class Finding:
    category: str
    message: str
    markers: list = field(default_factory=list)  # klayout.db DPolygon, DBox or DEdgePair in um


@dataclass
class Verdict:
    deck: str
    cell: str
    judged: str = ""  # what the deck looked at, one phrase
    findings: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    nothing: str = ""  # why there was nothing to judge

    @property
    def status(self):
        if self.findings:
            return FINDING
        return NOTHING if self.nothing else PASS

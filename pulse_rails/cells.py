"""The library's cells: ports and static dual-rail functions."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Cell:
    name: str
    family: str  # 2n2n2p, ecrl, pfal, tap, fill
    inputs: tuple = ()  # true rails; each has a complement NAME_N
    outputs: dict = field(default_factory=dict)  # true rail: Verilog expression of the true inputs
    sites: int = 0  # width in sites, for cells whose width is fixed by the template

    @property
    def ports(self):
        pins = [f"{rail}{suffix}" for rail in self.inputs for suffix in ("", "_N")]
        pins += [f"{rail}{suffix}" for rail in self.outputs for suffix in ("", "_N")]
        return pins + ["PC", "VDD", "VSS"]

    @property
    def has_logic(self):
        return bool(self.outputs)


CELLS = [
    Cell("pr_tap_1", "tap", sites=2),
    Cell("pr_fill_1", "fill", sites=1),
    Cell("pr_fill_2", "fill", sites=2),
    Cell("pr_fill_4", "fill", sites=4),
    Cell("pr_2n2n2p_inv_1", "2n2n2p", ("A",), {"Y": "!A"}),
    Cell("pr_pfal_mux2_1", "pfal", ("A", "B", "S"), {"Y": "S ? B : A"}),
    Cell("pr_2n2n2p_fa_1", "2n2n2p", ("A", "B", "CI"), {"S": "A ^ B ^ CI", "CO": "(A & B) | (CI & (A ^ B))"}),
]

BY_NAME = {cell.name: cell for cell in CELLS}

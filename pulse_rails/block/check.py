"""The placed block before routing: legal rows closed by fill, taps within the template's pitch, every gate in a row of its phase."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from pulse_rails.block.design import DesignError, read_lef, read_netlist
from pulse_rails.block.place import OUTPUT, PHASES
from pulse_rails.layout.draw import Rules
from pulse_rails.layout.row import tap_pitch
from pulse_rails.spice import ROOT

# DEF orientations that keep a cell in a row of each orientation
KEEPS = {"N": {"N", "FN"}, "FS": {"FS", "S"}}


@dataclass
class Row:
    name: str
    x: int
    y: int
    orient: str
    sites: int
    step: int


@dataclass
class Component:
    name: str
    cell: str
    x: int
    y: int
    orient: str


@dataclass
class Placed:
    rows: list
    components: dict
    clocks: dict  # instance: the net on its PC pin


def section(text, name, path):
    found = re.search(rf"^{name} (\d+) ;\n(.*?)^END {name}\s*$", text, re.M | re.S)
    if not found:
        raise DesignError(f"{path} has no {name} section")
    entries = [" ".join(entry.split()) for entry in found[2].split(";") if entry.strip()]
    if len(entries) != int(found[1]):
        raise DesignError(f"{path}: {name} announces {found[1]} entries and holds {len(entries)}")
    return entries


def read_def(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"cannot read {path}: {error.strerror}") from None
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not units or not re.search(r"^END DESIGN\s*$", text, re.M):
        raise DesignError(f"{path} is cut off or is not DEF")
    scale = 1000 / int(units[1])

    rows = []
    for match in re.finditer(r"^ROW (\S+) (\S+) (-?\d+) (-?\d+) (\w+) DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M):
        rows.append(Row(match[1], round(int(match[3]) * scale), round(int(match[4]) * scale), match[5],
                        int(match[6]), round(int(match[7]) * scale)))
    if len(rows) != len(re.findall(r"^ROW ", text, re.M)) or not rows:
        raise DesignError(f"{path}: cannot read its rows")
    rows.sort(key=lambda row: row.y)

    components = {}
    for entry in section(text, "COMPONENTS", path):
        match = re.fullmatch(r"- (\S+) (\S+) .*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)( .*)?", entry)
        if not match:
            raise DesignError(f"{path}: {entry.split()[1] if len(entry.split()) > 1 else entry} is not placed")
        components[match[1]] = Component(match[1], match[2], round(int(match[3]) * scale),
                                         round(int(match[4]) * scale), match[5])

    clocks = {}
    for name in ("SPECIALNETS", "NETS"):
        if not re.search(rf"^{name} \d+ ;", text, re.M):
            continue
        for entry in section(text, name, path):
            net = entry.split()[1]
            for instance, pin in re.findall(r"\( (\S+) (\S+) \)", entry.partition(" + ")[0]):
                if pin == "PC":
                    clocks[instance] = net
    return Placed(rows, components, clocks)


def check(placed, netlist, masters, rules=None):
    """Every problem of the placement, as sentences; none for a placement fit to route."""
    rules = rules or Rules()
    site_width, height = rules.row["site_width"], rules.row["height"]
    pitch = tap_pitch(rules) // site_width
    problems = []
    rows = placed.rows

    first = rows[0]
    for index, row in enumerate(rows):
        wanted = "N" if index % 2 == 0 else "FS"
        if (row.x, row.sites, row.step) != (first.x, first.sites, site_width) or row.y != first.y + index * height:
            problems.append(f"row {row.name} is not the {index}th of equal rows {height} nm apart on {site_width} nm sites")
        if row.orient != wanted:
            problems.append(f"row {row.name} is {row.orient}, but rows flip alternately from N")
    by_y = {row.y: index for index, row in enumerate(rows)}

    where = {}
    for component in placed.components.values():
        master = masters.get(component.cell)
        if master is None:
            problems.append(f"{component.name} is a {component.cell}, which the LEF does not hold")
            continue
        index = by_y.get(component.y)
        if index is None:
            problems.append(f"{component.name} at y = {component.y} nm stands on no row")
            continue
        row = rows[index]
        site, offset = divmod(component.x - row.x, site_width)
        sites = master.width // site_width
        if offset or site < 0 or site + sites > row.sites:
            problems.append(f"{component.name} at x = {component.x} nm is not on the sites of row {row.name}")
            continue
        if component.orient not in KEEPS.get(row.orient, ()):
            problems.append(f"{component.name} is {component.orient} in row {row.name}, which is {row.orient}")
        where[component.name] = (index, site, sites, master)

    for index, row in enumerate(rows):
        cells = sorted((site, sites, name, master) for name, (at, site, sites, master) in where.items() if at == index)
        cursor = 0
        for site, sites, name, _ in cells:
            if site < cursor:
                problems.append(f"{name} overlaps its left neighbour in row {row.name} at site {site}")
            elif site > cursor:
                problems.append(f"row {row.name} has no cell on sites {cursor} to {site - 1}")
            cursor = max(cursor, site + sites)
        if cursor < row.sites:
            problems.append(f"row {row.name} has no cell on sites {cursor} to {row.sites - 1}")

        taps = [(site, sites) for site, sites, _, master in cells if master.is_tap]
        if not taps or taps[0][0] != 0:
            problems.append(f"row {row.name} does not start with a tap")
        if not taps or sum(taps[-1]) != row.sites:
            problems.append(f"row {row.name} does not end with a tap")
        for (left, _), (right, _) in zip(taps, taps[1:]):
            if right - left > pitch:
                problems.append(f"row {row.name} has taps at sites {left} and {right}, {right - left} sites apart, "
                                f"more than the pitch of {pitch}")

    # the phase of each gate: its PC net in the netlist, in the database and by its row
    gates = {gate.name: gate for gate in netlist.gates}
    for name, gate in gates.items():
        if name not in placed.components:
            problems.append(f"{name} of the netlist is not placed")
    for name, (index, _, _, master) in where.items():
        phase = index % PHASES
        if name in gates:
            wanted = netlist.phase(gates[name], PHASES)
            if wanted != phase:
                problems.append(f"{name} is on PC{wanted} but stands in row {rows[index].name}, which carries PC{phase}")
        elif not (master.is_tap or master.is_fill):
            problems.append(f"{name} ({master.name}) is placed but is not in the netlist")
        if placed.clocks.get(name) != f"PC{phase}":
            problems.append(f"{name} has its PC pin on {placed.clocks.get(name) or 'no net'} in the database, "
                            f"but row {rows[index].name} carries PC{phase}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_file", type=Path, default=OUTPUT / "placed.def")
    parser.add_argument("--netlist", type=Path, default=OUTPUT / "pulse_rails_block.v")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef" / "pulse_rails.lef")
    arguments = parser.parse_args(argv)
    try:
        placed, netlist = read_def(arguments.def_file), read_netlist(arguments.netlist)
        problems = check(placed, netlist, read_lef(arguments.lef))
    except DesignError as error:
        print(f"placement check: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"placement check: {problem}", file=sys.stderr)
    if problems:
        print(f"placement check: {len(problems)} problems in {arguments.def_file}", file=sys.stderr)
        return 1
    print(f"placement check: {len(placed.components)} cells in {len(placed.rows)} rows, "
          f"each of the {len(netlist.gates)} gates in a row of its phase")
    return 0


if __name__ == "__main__":
    sys.exit(main())

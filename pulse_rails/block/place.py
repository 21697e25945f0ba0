"""Placement of the block: taps first, then each gate in a row of its phase, then fill."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from pulse_rails.block.design import DesignError, read_lef, read_netlist
from pulse_rails.layout.draw import Rules
from pulse_rails.layout.row import tap_pitch
from pulse_rails.spice import ROOT

PHASES = 4
OUTPUT = ROOT / "build" / "block"
# share of the fullest row that its gates take; the rest is left for routing
UTILISATION = 0.6
# The margins hold the Metal4/Metal5 ring of six nets and the pins outside it.
MARGIN_SITES = 28
MARGIN_ROWS = 2
RING = {"width": 1.0, "spacing": 0.6, "core_offset": 1.0}
PIN_LAYER = "Metal2"
PIN_SIZE = (0.2, 0.6)


class PlacementError(Exception):
    pass


@dataclass
class Placed:
    name: str
    cell: str
    row: int
    site: int
    sites: int
    physical: bool = False

    @property
    def end(self):
        return self.site + self.sites


@dataclass
class Pin:
    name: str
    column: int  # Metal2 track from the die's left edge
    side: str  # "bottom" or "top"


@dataclass
class Placement:
    rows: int
    sites: int
    site_width: int
    row_height: int
    instances: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    @property
    def core_origin(self):
        return MARGIN_SITES * self.site_width, MARGIN_ROWS * self.row_height

    @property
    def die(self):
        return ((self.sites + 2 * MARGIN_SITES) * self.site_width, (self.rows + 2 * MARGIN_ROWS) * self.row_height)

    def row(self, index):
        return sorted((item for item in self.instances if item.row == index), key=lambda item: item.site)


def row_phase(row):
    return row % PHASES


def orientation(row):
    """Rows flip alternately, so that neighbours share their rails."""
    return "R0" if row % 2 == 0 else "MX"


def tap_sites(sites, tap_width, pitch):
    """Left sites of the taps: every pitch from the row's start, and one on the row's last sites."""
    last = sites - tap_width
    taps = list(range(0, last, pitch))
    if taps[-1] + tap_width > last:
        raise PlacementError(f"a row of {sites} sites would put a tap at site {taps[-1]} over the one at its end")
    return taps + [last]


def depths(netlist, masters):
    """Logic depth of each gate: one more than its deepest driver, with the input ports at 0."""
    driver = {}
    for gate in netlist.gates:
        for pin in masters[gate.cell].outputs:
            driver[gate.pins[pin]] = gate
    found, busy = {}, set()

    def depth(gate):
        if gate.name in found:
            return found[gate.name]
        if gate.name in busy:
            raise PlacementError(f"{gate.name} is on a loop")
        busy.add(gate.name)
        inputs = [gate.pins[pin] for pin in masters[gate.cell].inputs]
        found[gate.name] = 1 + max((depth(driver[net]) if net in driver else 0 for net in inputs), default=0)
        return found[gate.name]

    for gate in netlist.gates:
        depth(gate)
    return found


def legalise(gates, wanted, sites, taps, tap_width):
    """Sites of gates kept in their order within one row, as near their wanted sites as the taps allow."""
    blocked = [(tap, tap + tap_width) for tap in taps]

    def clash(site, width):
        return next(((start, end) for start, end in blocked if site < end and start < site + width), None)

    placed, cursor = [], 0
    for gate, width in gates:
        site = max(wanted[gate] - width // 2, cursor)
        while hit := clash(site, width):
            site = hit[1]
        placed.append(site)
        cursor = site + width
    # pushed back from the row's end where the first pass ran over it
    limit = sites
    for index in reversed(range(len(gates))):
        width = gates[index][1]
        site = min(placed[index], limit - width)
        while hit := clash(site, width):
            site = hit[0] - width
        if site < 0:
            return None
        placed[index] = site
        limit = site
    return placed


def port_pairs(names):
    """Dual-rail port pairs (X, X_N), ordered by the bit number that ends X, then as listed."""
    pairs = [name for name in names if not name.endswith("_N")]
    if sorted(pairs + [f"{name}_N" for name in pairs]) != sorted(names):
        raise PlacementError("every port must come as a pair X and X_N")

    def bit(name):
        match = re.search(r"(\d+)$", name)
        return int(match[1]) if match else -1

    return sorted(pairs, key=lambda name: (bit(name), names.index(name)))


def free_column(wanted, taken, lowest, highest):
    """The nearest column to wanted whose pair of columns is free."""
    for step in range(highest - lowest + 1):
        for column in (wanted + step, wanted - step):
            if lowest <= column and column + 1 <= highest and not {column, column + 1} & taken:
                return column
    raise PlacementError("no free pin column is left")


def place(netlist, masters, rules=None, utilisation=UTILISATION):
    rules = rules or Rules()
    site_width, row_height = rules.row["site_width"], rules.row["height"]
    taps = [master for master in masters.values() if master.is_tap]
    fills = sorted((master for master in masters.values() if master.is_fill), key=lambda master: -master.width)
    if not taps or not fills:
        raise PlacementError("the LEF has no tap (CLASS CORE WELLTAP) or no fill (CLASS CORE SPACER)")
    tap = taps[0]
    tap_width = tap.width // site_width
    pitch = tap_pitch(rules) // site_width
    for gate in netlist.gates:
        if gate.cell not in masters:
            raise PlacementError(f"{gate.name} is a {gate.cell}, which the LEF does not hold")
    for master in masters.values():
        if master.width % site_width or master.height != row_height:
            raise PlacementError(f"{master.name} is {master.width} by {master.height} nm, not whole sites of one row")

    # each gate in the row of its phase nearest its logic depth
    level = depths(netlist, masters)
    rows = {}
    for gate in netlist.gates:
        phase, preferred = netlist.phase(gate, PHASES), level[gate.name] - 1
        above = preferred + (phase - preferred) % PHASES
        rows[gate.name] = above - PHASES if above - preferred > PHASES // 2 and above >= PHASES else above
    count = max(rows.values()) + 1
    width = {gate.name: masters[gate.cell].width // site_width for gate in netlist.gates}
    fullest = max(sum(width[name] for name, row in rows.items() if row == index) for index in range(count))

    inputs = port_pairs(netlist.data_inputs)
    outputs = port_pairs(netlist.outputs)
    sites = max(math.ceil(fullest / utilisation), 4 * max(len(inputs), len(outputs)), 2 * tap_width + 1)
    for sites in range(sites, 4 * sites):
        try:
            row_taps = tap_sites(sites, tap_width, pitch)
        except PlacementError:
            continue
        placement = arrange(netlist, masters, rows, count, sites, row_taps, tap, fills, width, inputs, outputs,
                            site_width, row_height)
        if placement:
            return placement
    raise PlacementError(f"the gates do not fit rows of up to {sites} sites")


def arrange(netlist, masters, rows, count, sites, row_taps, tap, fills, width, inputs, outputs, site_width, row_height):
    placement = Placement(count, sites, site_width, row_height)
    tap_width = tap.width // site_width
    # input pins spread along the bottom edge, in bit order, each pair on two neighbouring columns
    position = {}
    for index, name in enumerate(inputs):
        column = MARGIN_SITES + round((index + 0.5) * sites / len(inputs)) - 1
        placement.pins += [Pin(name, column, "bottom"), Pin(f"{name}_N", column + 1, "bottom")]
        position[name] = position[f"{name}_N"] = column - MARGIN_SITES + 1

    driver_pins = {gate.name: [gate.pins[pin] for pin in masters[gate.cell].inputs] for gate in netlist.gates}
    for index in range(count):
        gates = [gate for gate in netlist.gates if rows[gate.name] == index]
        wanted = {}
        for gate in gates:
            known = [position[net] for net in driver_pins[gate.name] if net in position]
            wanted[gate.name] = round(sum(known) / len(known)) if known else sites // 2
        gates.sort(key=lambda gate: (wanted[gate.name], netlist.gates.index(gate)))
        sitelist = legalise([(gate.name, width[gate.name]) for gate in gates], wanted, sites, row_taps, tap_width)
        if sitelist is None:
            return None
        for gate, site in zip(gates, sitelist):
            placement.instances.append(Placed(gate.name, gate.cell, index, site, width[gate.name]))
            for pin in masters[gate.cell].outputs:
                position[gate.pins[pin]] = site + width[gate.name] // 2
        for number, site in enumerate(row_taps):
            placement.instances.append(Placed(f"tap_{index}_{number}", tap.name, index, site, tap_width, True))
        fill_row(placement, index, fills, site_width)
    use_every_fill(placement, fills, site_width)

    taken = set()
    for name in outputs:
        column = free_column(MARGIN_SITES + position.get(name, sites // 2), taken, MARGIN_SITES, MARGIN_SITES + sites - 1)
        taken |= {column - 1, column, column + 1, column + 2}
        placement.pins += [Pin(name, column, "top"), Pin(f"{name}_N", column + 1, "top")]
    return placement


def fill_row(placement, index, fills, site_width):
    """Fill cells, widest first, in every gap of the row."""
    cursor, number = 0, 0
    for item in placement.row(index) + [Placed("end", "", index, placement.sites, 0)]:
        gap = item.site - cursor
        while gap > 0:
            fill = next(fill for fill in fills if fill.width // site_width <= gap)
            placement.instances.append(Placed(f"fill_{index}_{number}", fill.name, index, cursor, fill.width // site_width, True))
            number += 1
            cursor += fill.width // site_width
            gap -= fill.width // site_width
        cursor = max(cursor, item.end)


def use_every_fill(placement, fills, site_width):
    """Every fill cell of the library stands in the block at least once, so that the routed check sees it."""
    for fill in fills:
        if any(item.cell == fill.name for item in placement.instances):
            continue
        wider = next((item for item in placement.instances if item.physical and item.name.startswith("fill_")
                      and item.sites > fill.width // site_width), None)
        if wider is None:
            raise PlacementError(f"no fill cell is wider than {fill.name}, which is left out")
        placement.instances.remove(wider)
        left, cursor, part = wider.sites, wider.site, 0
        for piece in [fill] + [other for other in fills for _ in range(wider.sites)]:
            size = piece.width // site_width
            if size > left:
                continue
            placement.instances.append(Placed(f"{wider.name}_{part}", piece.name, wider.row, cursor, size, True))
            cursor, left, part = cursor + size, left - size, part + 1
            if not left:
                break


def tcl(placement, top, rules=None):
    """The floorplan's numbers and a procedure that places every instance and pin in OpenROAD."""
    def um(nm):
        return f"{nm / 1000:g}"

    row = (rules or Rules()).row

    width, height = placement.die
    core_x, core_y = placement.core_origin
    core = (core_x, core_y, core_x + placement.sites * placement.site_width, core_y + placement.rows * placement.row_height)
    lines = [
        "# Generated by pulse_rails/block/place.py, do not edit.",
        f"set block_top {top}",
        f"set block_die {{0 0 {um(width)} {um(height)}}}",
        f"set block_core {{{' '.join(um(value) for value in core)}}}",
        f"set block_rows {placement.rows}",
        f"set block_sites {placement.sites}",
        f"set block_phases {PHASES}",
        f"set block_row_height {um(placement.row_height)}",
        f"set block_rail_width {um(row['rail_width'])}",
        f"set block_pc_track_y {um(row['pc_track_y'])}",
        f"set block_pc_track_width {um(row['pc_track_width'])}",
        f"set block_ring_width {RING['width']}",
        f"set block_ring_spacing {RING['spacing']}",
        f"set block_ring_core_offset {RING['core_offset']}",
        "",
        "proc place_block {} {",
    ]
    for item in sorted(placement.instances, key=lambda item: (item.row, item.site)):
        x, y = core_x + item.site * placement.site_width, core_y + item.row * placement.row_height
        cell = f" -cell {item.cell}" if item.physical else ""
        lines.append(f"  place_inst -name {item.name}{cell} -location {{{um(x)} {um(y)}}} "
                     f"-orientation {orientation(item.row)} -status FIRM")
    for pin in placement.pins:
        x = pin.column * placement.site_width + placement.site_width // 2
        y = 0 if pin.side == "bottom" else height
        lines.append(f"  place_pin -pin_name {pin.name} -layer {PIN_LAYER} -location {{{um(x)} {um(y)}}} "
                     f"-pin_size {{{PIN_SIZE[0]} {PIN_SIZE[1]}}} -force_to_die_boundary")
    # Only taps and fill take their PC from the row: a gate keeps the PC net of the netlist.
    # A pattern must match the whole instance name.
    for phase in range(PHASES):
        rows = "|".join(str(row) for row in range(phase, placement.rows, PHASES))
        if rows:
            lines.append(f"  add_global_connection -net PC{phase} -inst_pattern {{(tap|fill)_({rows})_.*}} "
                         f"-pin_pattern {{^PC$}} -power")
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=OUTPUT / "pulse_rails_block.v")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef" / "pulse_rails.lef")
    parser.add_argument("--out", type=Path, default=OUTPUT / "placement.tcl")
    arguments = parser.parse_args(argv)
    try:
        netlist = read_netlist(arguments.netlist)
        placement = place(netlist, read_lef(arguments.lef))
    except (DesignError, PlacementError) as error:
        print(f"place: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(tcl(placement, netlist.top))
    gates = sum(not item.physical for item in placement.instances)
    print(f"wrote {arguments.out}: {gates} gates in {placement.rows} rows of {placement.sites} sites")
    return 0


if __name__ == "__main__":
    sys.exit(main())

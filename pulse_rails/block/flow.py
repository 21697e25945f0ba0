"""The block from source: netlist, placement and its check, power grid and routing, GDS and figures."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from pulse_rails.block import netlist as generator
from pulse_rails.block.check import check, read_def
from pulse_rails.block.design import DesignError, read_lef, read_netlist
from pulse_rails.block.netlist import NetlistError
from pulse_rails.block.place import PlacementError, place, tcl
from pulse_rails.block.stream import StreamError, stream
from pulse_rails.layout.draw import Rules
from pulse_rails.spice import ROOT

SCRIPTS = ROOT / "block"
OUTPUT = ROOT / "build" / "block"
LEF = ROOT / "build" / "lef" / "pulse_rails.lef"
GDS = ROOT / "build" / "gds"
THREADS = 2
MINUTES = 10
SUPPLIES = ("VDD", "VSS", "PC0", "PC1", "PC2", "PC3")
PRODUCTS = ("placement.tcl", "placed.odb", "placed.def", "block.odb", "block.def", "block.gds", "figures.json")


class FlowError(Exception):
    pass


def openroad(script, build, lef, log):
    command = ["openroad", "-threads", str(THREADS), "-exit", "-no_init", str(script)]
    environment = {**os.environ, "BLOCK_BUILD": str(build), "BLOCK_LEF": str(lef)}
    try:
        done = subprocess.run(command, cwd=build, env=environment, capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise FlowError("openroad is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{script.name} ran past {MINUTES} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()][-3:]
        raise FlowError(f"{script.name} failed (see {log}): " + " | ".join(last))
    return done.stdout


def last_number(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"the route log gives no {what}")
    return float(found[-1])


def routed_figures(log):
    """Wire length, vias and violations of the detailed router, and the grid check of every supply."""
    violations = last_number(log, r"Number of violations = (\d+)", "violation count")
    if violations:
        raise FlowError(f"the detailed router left {violations:g} violations")
    for net in SUPPLIES:
        if not re.search(rf"PSM-0040\] All shapes on net {net} are connected", log):
            raise FlowError(f"check_power_grid did not find every shape of {net} connected")
    return {
        "wire_length_um": last_number(log, r"Total wire length = (\d+) um", "wire length"),
        "vias": int(last_number(log, r"Total number of vias = (\d+)", "via count")),
    }


def placed_figures(placed, netlist, masters):
    rows, first = placed.rows, placed.rows[0]
    counts = {}
    for component in placed.components.values():
        counts[component.cell] = counts.get(component.cell, 0) + 1
    area = {cell: count * masters[cell].width * masters[cell].height / 1e6 for cell, count in counts.items()}
    gates = sum(area[cell] for cell in area if not (masters[cell].is_tap or masters[cell].is_fill))
    taps = sum(area[cell] for cell in area if masters[cell].is_tap)
    width, height = first.sites * first.step / 1000, len(rows) * Rules().row["height"] / 1000
    core = width * height
    contents = []
    for index, row in enumerate(rows):
        gates_here = {}
        for component in placed.components.values():
            master = masters[component.cell]
            if component.y == row.y and not (master.is_tap or master.is_fill):
                gates_here[component.cell] = gates_here.get(component.cell, 0) + 1
        contents.append({"row": index, "clock": f"PC{index % 4}", "orient": row.orient, "gates": dict(sorted(gates_here.items()))})
    return {
        "cells": dict(sorted(counts.items())),
        "row_gates": contents,
        "gates": len(netlist.gates),
        "rows": len(rows),
        "sites": first.sites,
        "core_width_um": round(width, 3),
        "core_height_um": round(height, 3),
        "core_area_um2": round(core, 3),
        "gate_area_um2": round(gates, 3),
        "tap_area_um2": round(taps, 3),
        "utilisation": round((gates + taps) / core, 4),
    }


def run(build=OUTPUT, lef=LEF, gds=GDS):
    build.mkdir(parents=True, exist_ok=True)
    # A failed run must not leave an older block for sign-off to judge.
    for name in PRODUCTS:
        (build / name).unlink(missing_ok=True)
    times = {}

    start = time.monotonic()
    net = generator.datapath()
    (build / f"{generator.TOP}.v").write_text(generator.verilog(net))
    (build / "phases.json").write_text(json.dumps(generator.phases(net), indent=2) + "\n")
    netlist, masters = read_netlist(build / f"{generator.TOP}.v"), read_lef(lef)
    placement = place(netlist, masters)
    (build / "placement.tcl").write_text(tcl(placement, netlist.top))
    openroad(SCRIPTS / "place.tcl", build, lef, build / "place.log")
    placed = read_def(build / "placed.def")
    problems = check(placed, netlist, masters)
    if problems:
        raise FlowError(f"the placement fails its check: {'; '.join(problems[:5])}"
                        + (f" and {len(problems) - 5} more" if len(problems) > 5 else ""))
    times["place_s"] = round(time.monotonic() - start, 1)

    start = time.monotonic()
    log = openroad(SCRIPTS / "route.tcl", build, lef, build / "route.log")
    times["route_s"] = round(time.monotonic() - start, 1)

    start = time.monotonic()
    stream(build / "block.def", lef, gds, build / "block.gds")
    times["stream_s"] = round(time.monotonic() - start, 1)

    figures = placed_figures(read_def(build / "block.def"), netlist, masters) | routed_figures(log) | times
    (build / "figures.json").write_text(json.dumps(figures, indent=2) + "\n")
    return figures


def report(figures):
    cells = ", ".join(f"{count} {cell}" for cell, count in figures["cells"].items())
    return "\n".join([
        f"block: {cells}",
        f"block: {figures['rows']} rows of {figures['sites']} sites, core {figures['core_width_um']:g} x "
        f"{figures['core_height_um']:g} um = {figures['core_area_um2']:g} um2, "
        f"utilisation {100 * figures['utilisation']:.1f}% (gates and taps)",
        f"block: wire length {figures['wire_length_um']:g} um, {figures['vias']} vias, no routing violation",
        f"== stage 'block place' took {figures['place_s']:.1f} s",
        f"== stage 'block route' took {figures['route_s']:.1f} s",
        f"== stage 'block stream' took {figures['stream_s']:.1f} s",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--lef", type=Path, default=LEF)
    parser.add_argument("--gds", type=Path, default=GDS)
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.out.resolve(), arguments.lef.resolve(), arguments.gds.resolve())
    except (FlowError, DesignError, NetlistError, PlacementError, StreamError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())

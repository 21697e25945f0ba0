"""Projected characterisation time of every planned cell, against the 15-minute budget on 2 cores."""

import argparse
import csv
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from pulse_rails import spice
from pulse_rails.cells import BY_NAME, Cell
from pulse_rails.spice import EXTRACTED, ROOT

from . import simulate
from .arcs import Edge
from .simulate import Point

CALIBRATION = Path(__file__).resolve().parent / "calibration.csv"
BUDGET_SECONDS = 15 * 60
CORES = 2
TABLE_RUNS = 2 * len(simulate.SLEWS_NS) * len(simulate.LOADS_FF)
COPIES = 6  # of the inverter, for the second calibration point


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Planned:
    """A cell of the plan, by what its characterisation runs: pairs, side states and devices."""

    name: str
    devices: int
    pairs: int
    prescans: int  # centre-point sessions over every pair and side state
    tables: int  # whole-table sessions, one for each pair and side state
    states: int  # legal input states, one leakage point each

    @property
    def runs(self):
        return 2 * self.prescans + TABLE_RUNS * self.tables + self.states + 2 * self.pairs


# Devices are counted from each cell's circuit in the plan: latch plus trees, and the
# static inverter or output stage where a cell has one. Every side state that lets a
# pair move an output gets its own table session, since each table point takes the
# slowest of them.
PLANNED = (
    Planned("pr_2n2n2p_inv_1", 6, 1, 1, 1, 2),
    Planned("pr_2n2n2p_buf_1", 6, 1, 1, 1, 2),
    Planned("pr_ecrl_inv_1", 4, 1, 1, 1, 2),
    Planned("pr_pfal_nand2_1", 8, 2, 2, 2, 4),
    Planned("pr_pfal_nor2_1", 8, 2, 2, 2, 4),
    Planned("pr_pfal_xor2_1", 12, 2, 4, 4, 4),
    Planned("pr_pfal_mux2_1", 12, 3, 6, 6, 8),
    Planned("pr_2n2n2p_fa_1", 36, 3, 12, 12, 8),
    Planned("pr_tie_1", 4, 0, 0, 0, 1),
    Planned("pr_cmos2dr_1", 8, 1, 1, 1, 2),
    Planned("pr_dr2cmos_1", 10, 1, 1, 2, 2),
)


@dataclass(frozen=True)
class Calibration:
    devices: int
    seconds_per_run: float
    start_seconds: float


def read_calibration(path=CALIBRATION):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} is missing; python -m pulse_rails.characterise.budget --calibrate writes it")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    points = []
    for row in csv.DictReader(rows):
        try:
            points.append(Calibration(int(row["devices"]), float(row["seconds_per_run"]),
                                      float(row["start_seconds"])))
        except (KeyError, TypeError, ValueError):
            raise BudgetError(f"{path}: unreadable row {row}") from None
    if len({point.devices for point in points}) < 2:
        raise BudgetError(f"{path} needs two calibration points with different device counts")
    if any(point.seconds_per_run <= 0 or point.start_seconds < 0 for point in points):
        raise BudgetError(f"{path} holds a time that is not positive")
    return points


def seconds_per_run(devices, calibration):
    """Straight line through the calibration points, never below the cheapest."""
    ordered = sorted(calibration, key=lambda point: point.devices)
    low, high = ordered[0], ordered[-1]
    slope = (high.seconds_per_run - low.seconds_per_run) / (high.devices - low.devices)
    return max(low.seconds_per_run, low.seconds_per_run + slope * (devices - low.devices))


def projection(planned, calibration, corners=2, cores=CORES):
    """Wall seconds for every planned cell at every corner, shared evenly over the cores."""
    if cores < 1 or corners < 1:
        raise BudgetError("cores and corners must be at least 1")
    start = max(point.start_seconds for point in calibration)
    total = 0.0
    for cell in planned:
        sessions = cell.prescans + cell.tables + 1
        total += corners * (cell.runs * seconds_per_run(cell.devices, calibration) + sessions * start)
    return total / cores


def within_budget(seconds, budget=BUDGET_SECONDS):
    if not seconds >= 0:
        raise BudgetError(f"projected time {seconds!r} s is not a time")
    return seconds <= budget


# calibration

def copies_netlist(cell, netlist, copies, folder):
    """A cell made of several copies of the inverter sharing its pins, so the circuit grows."""
    ports = " ".join(cell.ports)
    lines = [f".include {Path(netlist).resolve()}", f".subckt {cell.name}_x{copies} {ports}"]
    lines += [f"X{index} {ports} {cell.name}" for index in range(copies)]
    lines += [".ends"]
    path = Path(folder) / f"{cell.name}_x{copies}.spice"
    path.write_text("\n".join(lines) + "\n")
    return Cell(f"{cell.name}_x{copies}", cell.family, cell.inputs, cell.outputs), path


def calibrate(folder, corner):
    """Seconds per run of a full table session, and the start-up of an empty one."""
    inverter = BY_NAME["pr_2n2n2p_inv_1"]
    netlist = EXTRACTED / f"{inverter.name}.spice"
    if not netlist.is_file():
        raise BudgetError(f"{netlist} is missing; signoff extract signoff/pulse_rails.toml writes it")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Windows come from the inverter's own centre response at this corner.
    centre = simulate.timing_deck(inverter, corner, netlist, "A", (),
                                  (Point(*simulate.CENTRE, simulate.PRESCAN_WINDOW_NS),))
    figures = simulate.run_deck(folder / "centre", *centre).figures
    delay = max(value for values in figures.values() for key, value in values.items() if key.startswith("d_"))
    slew = max(value for values in figures.values() for key, value in values.items() if key.startswith("s_"))
    points = tuple(Point(slew_ns, load_ff, simulate.window_ns(slew_ns, load_ff, delay * 1e9, slew * 1e9),
                         simulate.flip_ns(slew * 1e9))
                   for slew_ns in simulate.SLEWS_NS for load_ff in simulate.LOADS_FF)

    rows = []
    for cell, path in ((inverter, netlist), copies_netlist(inverter, netlist, COPIES, folder)):
        devices = 6 * (COPIES if cell is not inverter else 1)
        text, expected = simulate.timing_deck(cell, corner, path, "A", (), points)
        full = simulate.run_deck(folder / f"{cell.name}_table", text, expected)
        empty_deck = text.split(".control")[0] + ".control\nquit\n.endc\n.end\n"
        started = time.monotonic()
        (folder / f"{cell.name}_empty").mkdir(exist_ok=True)
        (folder / f"{cell.name}_empty" / "empty.sp").write_text(empty_deck)
        spice.run(folder / f"{cell.name}_empty", "empty.sp")
        start = time.monotonic() - started
        rows.append(Calibration(devices, (full.seconds - start) / full.runs, start))
    return rows


def write_calibration(rows, corner, path=CALIBRATION):
    lines = [
        "# Generated by python -m pulse_rails.characterise.budget --calibrate; do not edit.",
        f"# One table session of the extracted inverter and of {COPIES} copies of it, at {corner.name}.",
        "devices,seconds_per_run,start_seconds",
    ]
    lines += [f"{row.devices},{row.seconds_per_run:.4f},{row.start_seconds:.3f}" for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--calibrate", action="store_true", help="time table sessions on this machine first")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "budget")
    arguments = parser.parse_args(argv)
    try:
        if arguments.calibrate:
            slow = spice.locked_corners()[-1]
            write_calibration(calibrate(arguments.build, slow), slow)
        calibration = read_calibration()
        seconds = projection(PLANNED, calibration)
    except (BudgetError, simulate.SimulationError, spice.SpiceError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for cell in PLANNED:
        print(f"{cell.name:18s} {cell.runs:4d} runs a corner, "
              f"{seconds_per_run(cell.devices, calibration) * 1e3:.0f} ms a run")
    verdict = "within" if within_budget(seconds) else "OVER"
    print(f"budget: every planned cell at 2 corners projects to {seconds / 60:.1f} min on {CORES} cores, "
          f"{verdict} the {BUDGET_SECONDS // 60} min budget")
    return 0 if verdict == "within" else 1


if __name__ == "__main__":
    sys.exit(main())

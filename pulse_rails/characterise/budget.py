"""Projected characterisation time of every planned cell, against the 15-minute budget on 2 cores."""

import argparse
import csv
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from pulse_rails.cells import BY_NAME
from pulse_rails.spice import EXTRACTED, ROOT

from . import simulate

CALIBRATION = Path(__file__).resolve().parent / "calibration.csv"
TIMES = ROOT / "build" / "lib" / "times.json"
BUDGET_SECONDS = 15 * 60
CORES = 2
TABLE_RUNS = 2 * len(simulate.SLEWS_NS) * len(simulate.LOADS_FF)
START_SECONDS = 0.2  # ngspice start-up with the kit's models, the most a session adds


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Planned:
    """A cell of the plan, by what its characterisation runs: pairs, side states and devices."""

    name: str
    family: str
    devices: int
    pairs: int
    prescans: int  # centre-point sessions over every pair and side state
    tables: int  # whole-table sessions, one for each pair and side state
    states: int  # legal input states, one leakage point each

    @property
    def runs(self):
        return 2 * self.prescans + TABLE_RUNS * self.tables + self.states + 2 * self.pairs

    @property
    def sessions(self):
        return self.prescans + self.tables + 1


# Devices are counted from each cell's circuit in the plan: latch plus trees, and the
# static inverter or output stage where a cell has one. Every side state that lets a
# pair move an output gets its own table session, since each table point takes the
# slowest of them. The input and output cells run like the 2N-2N2P gates they hold.
PLANNED = (
    Planned("pr_2n2n2p_inv_1", "2n2n2p", 6, 1, 1, 1, 2),
    Planned("pr_2n2n2p_buf_1", "2n2n2p", 6, 1, 1, 1, 2),
    Planned("pr_ecrl_inv_1", "2n2n2p", 4, 1, 1, 1, 2),
    Planned("pr_pfal_nand2_1", "pfal", 8, 2, 2, 2, 4),
    Planned("pr_pfal_nor2_1", "pfal", 8, 2, 2, 2, 4),
    Planned("pr_pfal_xor2_1", "pfal", 12, 2, 4, 4, 4),
    Planned("pr_pfal_mux2_1", "pfal", 12, 3, 6, 6, 8),
    Planned("pr_2n2n2p_fa_1", "2n2n2p", 36, 3, 12, 12, 8),
    Planned("pr_tie_1", "2n2n2p", 4, 0, 0, 0, 1),
    Planned("pr_cmos2dr_1", "2n2n2p", 8, 1, 1, 1, 2),
    Planned("pr_dr2cmos_1", "2n2n2p", 10, 1, 1, 2, 2),
)


@dataclass(frozen=True)
class Calibration:
    """Measured seconds per table run of one drawn cell, at its slower corner."""

    cell: str
    family: str
    devices: int
    seconds_per_run: float


def read_calibration(path=CALIBRATION):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} is missing; python -m pulse_rails.characterise.budget --calibrate writes it")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    points = []
    for row in csv.DictReader(rows):
        try:
            points.append(Calibration(row["cell"], row["family"], int(row["devices"]), float(row["seconds_per_run"])))
        except (KeyError, TypeError, ValueError):
            raise BudgetError(f"{path}: unreadable row {row}") from None
    if not points:
        raise BudgetError(f"{path} holds no calibration")
    if any(point.seconds_per_run <= 0 or point.devices <= 0 for point in points):
        raise BudgetError(f"{path} holds a time or device count that is not positive")
    return points


def seconds_per_run(cell, calibration):
    """A drawn cell's own time; otherwise its family's slowest time per device, times its devices."""
    for point in calibration:
        if point.cell == cell.name:
            return point.seconds_per_run
    family = [point for point in calibration if point.family == cell.family]
    if not family:
        raise BudgetError(f"no drawn cell of family {cell.family} to project {cell.name} from")
    return max(point.seconds_per_run / point.devices for point in family) * cell.devices


def projection(planned, calibration, corners=2, cores=CORES):
    """Wall seconds for every planned cell at every corner, shared evenly over the cores."""
    if cores < 1 or corners < 1:
        raise BudgetError("cores and corners must be at least 1")
    total = 0.0
    for cell in planned:
        total += corners * (cell.runs * seconds_per_run(cell, calibration) + cell.sessions * START_SECONDS)
    return total / cores


def within_budget(seconds, budget=BUDGET_SECONDS):
    if not seconds >= 0:
        raise BudgetError(f"projected time {seconds!r} s is not a time")
    return seconds <= budget


# calibration

def devices(netlist):
    """Transistors of an extracted netlist."""
    count = sum(1 for line in Path(netlist).read_text().splitlines()
                if line.startswith("X") and ("sg13_lv_nmos" in line or "sg13_lv_pmos" in line))
    if not count:
        raise BudgetError(f"{netlist} holds no transistor")
    return count


def calibrate(times=TIMES):
    """One row for every characterised cell, from the table sessions of a characterisation run."""
    times = Path(times)
    if not times.is_file():
        raise BudgetError(f"{times} is missing; make lib writes it")
    try:
        sessions = json.loads(times.read_text())["sessions"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise BudgetError(f"{times} cannot be read ({error})") from None
    rates = {}
    for entry in sessions:
        if entry.get("kind") != "timing":
            continue
        try:
            key = (entry["cell"], entry["corner"])
            runs, seconds = int(entry["runs"]), float(entry["seconds"])
        except (KeyError, TypeError, ValueError):
            raise BudgetError(f"{times}: unreadable session {entry}") from None
        total = rates.setdefault(key, [0, 0.0])
        total[0] += runs
        total[1] += seconds
    if not rates:
        raise BudgetError(f"{times} holds no table session")
    rows = []
    for name in sorted({cell for cell, _ in rates}):
        slowest = max(seconds / runs for (cell, _), (runs, seconds) in rates.items() if cell == name)
        cell = BY_NAME[name]
        rows.append(Calibration(name, cell.family, devices(EXTRACTED / f"{name}.spice"), slowest))
    return rows, json.loads(times.read_text()).get("workers")


def write_calibration(rows, workers, path=CALIBRATION):
    lines = [
        "# Generated by python -m pulse_rails.characterise.budget --calibrate from build/lib/times.json; do not edit.",
        f"# Seconds per table run of each characterised cell at its slower corner, with {workers} workers.",
        "cell,family,devices,seconds_per_run",
    ]
    lines += [f"{row.cell},{row.family},{row.devices},{row.seconds_per_run:.4f}" for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--calibrate", action="store_true",
                        help="take the time per run from the last make lib (build/lib/times.json) first")
    arguments = parser.parse_args(argv)
    try:
        if arguments.calibrate:
            write_calibration(*calibrate())
        calibration = read_calibration()
        seconds = projection(PLANNED, calibration)
        for cell in PLANNED:
            print(f"{cell.name:18s} {cell.runs:4d} runs a corner, "
                  f"{seconds_per_run(cell, calibration) * 1e3:.0f} ms a run")
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    verdict = "within" if within_budget(seconds) else "OVER"
    print(f"budget: every planned cell at 2 corners projects to {seconds / 60:.1f} min on {CORES} cores, "
          f"{verdict} the {BUDGET_SECONDS // 60} min budget")
    return 0 if verdict == "within" else 1


if __name__ == "__main__":
    sys.exit(main())

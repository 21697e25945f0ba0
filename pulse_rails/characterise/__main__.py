"""Characterise every logic cell at every locked corner and write the Liberty files."""

import argparse
import itertools
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pulse_rails import logic, spice
from pulse_rails.cells import BY_NAME, CELLS
from pulse_rails.layout.draw import Rules
from pulse_rails.layout.library import layout
from pulse_rails.logic import LogicError
from pulse_rails.spice import EXTRACTED, ROOT, SpiceError

from . import arcs, liberty, simulate
from .arcs import ArcError, Edge
from .liberty import Arc, CellView, InputPin, LibertyError, OutputPin, Power, Table
from .simulate import CENTRE, LOADS_FF, PRESCAN_WINDOW_NS, SLEWS_NS, Point, SimulationError

BUILD = ROOT / "build" / "characterise"
OUTPUT = ROOT / "build" / "lib"


class CharacterisationError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    kind: str  # prescan, timing or pins
    cell: str
    corner: spice.Corner
    pair: str = ""
    side: tuple = ()
    points: tuple = ()
    sides: tuple = ()  # (pair, side) for pins

    @property
    def folder(self):
        side = "".join(f"_{name}{value}" for name, value in self.side)
        return f"{self.corner.name}/{self.cell}/{self.kind}{'_' + self.pair if self.pair else ''}{side}"


def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def run_job(job, build):
    cell = BY_NAME[job.cell]
    netlist = EXTRACTED / f"{cell.name}.spice"
    if not netlist.is_file():
        raise CharacterisationError(f"{netlist} is missing; signoff extract signoff/pulse_rails.toml writes it")
    if job.kind == "pins":
        text, expected = simulate.pins_deck(cell, job.corner, netlist, dict(job.sides))
    else:
        text, expected = simulate.timing_deck(cell, job.corner, netlist, job.pair, job.side, job.points)
    return job, simulate.run_deck(Path(build) / job.folder, text, expected)


def run_all(job_list, build, workers):
    if not job_list:
        return {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, build) for job in job_list]
        return dict(future.result() for future in futures)


def candidates(cell, pair):
    """Every side state in which the pair moves some output, in a fixed order."""
    found = []
    for output in cell.outputs:
        for side in arcs.side_states(cell, pair, output):
            if side not in found:
                found.append(side)
    return found


def choose_sides(cell, corner, prescans):
    """{(pair, output): side} with the slowest response at the centre point."""
    chosen = {}
    for pair in cell.inputs:
        for output in cell.outputs:
            delays = {}
            for side in arcs.side_states(cell, pair, output):
                figures = prescans[Job("prescan", cell.name, corner, pair, side, (centre_point(),))].figures
                delays[side] = max(values[f"d_{rail}"] for values in figures.values()
                                   for rail in (output.lower(), f"{output.lower()}_n") if f"d_{rail}" in values)
            chosen[(pair, output)] = arcs.slowest(delays)
    return chosen


def centre_point():
    return Point(CENTRE[0], CENTRE[1], PRESCAN_WINDOW_NS)


def grid_points(centre_figures):
    """The table points of one session, with windows scaled from its centre response."""
    delay = max(value for values in centre_figures.values() for key, value in values.items() if key.startswith("d_"))
    slew = max(value for values in centre_figures.values() for key, value in values.items() if key.startswith("s_"))
    return tuple(Point(slew_ns, load_ff, simulate.window_ns(slew_ns, load_ff, delay * 1e9, slew * 1e9),
                       simulate.flip_ns(slew * 1e9))
                 for slew_ns in SLEWS_NS for load_ff in LOADS_FF)


def function_text(cell, output):
    """Liberty function of a true output; Liberty has no ?:, so such a function goes as minterms."""
    expression = cell.outputs[output]
    if "?" not in expression:
        return expression
    terms = []
    for state in logic.states(cell):
        if logic.outputs(cell, state)[output]:
            terms.append("&".join(name if bit else f"!{name}" for name, bit in zip(cell.inputs, state)))
    return "|".join(f"({term})" for term in terms) or "0"


def when_text(cell, state):
    words = []
    for name, bit in zip(cell.inputs, state):
        words += [name if bit else f"!{name}", f"!{name}_N" if bit else f"{name}_N"]
    return "&".join(words)


def area(cell, rules):
    canvas = layout(rules, cell.name)
    return canvas.width * canvas.height / 1e6


def edge_energy(cell, corner, edge, point, figures, leakage_watts):
    """Energy in pJ that an edge takes from the supplies, less leakage and the loads' own CV2."""
    moved = arcs.switching(cell, edge)
    supplies = -corner.vdd * (figures["q_pc"] + figures["q_vdd"])
    loads = sum(moved.values()) * point.load_ff * 1e-15 * corner.vdd ** 2
    return (supplies - leakage_watts * point.stop_ns * 1e-9 - loads) * 1e12


def rail_energy(cell, corner, edge, point, figures, leakage_watts, rail):
    """A moved rail's even share of the edge's energy, in pJ."""
    moved = arcs.switching(cell, edge)
    if rail not in moved:
        raise CharacterisationError(f"{cell.name}: {edge.pair} in {edge.side} does not move {rail}")
    return edge_energy(cell, corner, edge, point, figures, leakage_watts) / len(moved)


def side_when(side):
    """Liberty when of a side state, both rails of every held pair."""
    return "&".join(f"{name}&!{name}_N" if value else f"!{name}&{name}_N" for name, value in side)


def energy_tables(cell, corner, job, outcome, rail, leakage_watts):
    """{rise or fall of the rail: Table} of one session's edges."""
    tables = {}
    for rising in (True, False):
        edge = Edge(job.pair, rising, job.side)
        way = "rise" if arcs.switching(cell, edge)[rail] else "fall"
        values = [rail_energy(cell, corner, edge, point, outcome.figures[f"{index}{'r' if rising else 'f'}"],
                              leakage_watts, rail) for index, point in enumerate(job.points)]
        tables[way] = Table([values[row * len(LOADS_FF):(row + 1) * len(LOADS_FF)] for row in range(len(SLEWS_NS))])
    if set(tables) != {"rise", "fall"}:
        raise CharacterisationError(f"{cell.name}: {job.pair} does not move {rail} both ways in {job.side}")
    return tables


def pin_sides(cell):
    """((pair, every state of the other pairs), ...) in which pin capacitance is measured."""
    found = []
    for pair in cell.inputs:
        others = [name for name in cell.inputs if name != pair]
        found.append((pair, tuple(tuple(zip(others, values))
                                  for values in itertools.product((0, 1), repeat=len(others)))))
    return tuple(found)


def largest_charges(figures, pair, count):
    """{true_r, true_f, complement_r, complement_f: the largest charge in coulombs over the side states}.

    A Liberty pin carries no when, so its capacitance must cover the side state that
    loads its driver most. In the MUX2 that state takes more than twice the charge of
    the lightest one.
    """
    if count < 1:
        raise CharacterisationError(f"{pair}: no side state was measured for its capacitance")
    found = {}
    for number in range(count):
        for edge in ("r", "f"):
            key = f"pin_{pair.lower()}_{edge}_{number}"
            if key not in figures:
                raise CharacterisationError(f"{pair}: no pin charge for {key}")
            for rail in ("true", "complement"):
                value = figures[key].get(f"q_{rail}")
                if value is None or value != value or value == 0:
                    raise CharacterisationError(f"{pair}: {key} has no charge on its {rail} rail ({value!r})")
                name = f"{rail}_{edge}"
                found[name] = max(found.get(name, 0.0), abs(value))
    return found


def view(cell, corner, sessions, pins, rules):
    vdd = corner.vdd
    leakage = {}
    for state in logic.states(cell):
        leakage[when_text(cell, state)] = pins.figures["leak_" + "".join(map(str, state))]["power"] * 1e9
    leakage_watts = sum(leakage.values()) / len(leakage) * 1e-9

    inputs = []
    for pair, sides in pin_sides(cell):
        charge = largest_charges(pins.figures, pair, len(sides))
        inputs += [
            InputPin(pair, charge["true_r"] / vdd * 1e12, charge["true_f"] / vdd * 1e12),
            InputPin(f"{pair}_N", charge["complement_f"] / vdd * 1e12, charge["complement_r"] / vdd * 1e12),
        ]

    outputs = []
    for output in cell.outputs:
        for rail in (output, f"{output}_N"):
            function = function_text(cell, output)
            pin = OutputPin(rail, function if rail == output else f"!({function})")
            for pair in cell.inputs:
                sides = arcs.side_states(cell, pair, output)
                if not sides:
                    continue

                # every side state's edges, sorted by the way they move this rail
                runs = {"rise": {}, "fall": {}}
                for side in sides:
                    if (pair, side) not in sessions:
                        raise CharacterisationError(f"{cell.name}: no table session of {pair} with {side}")
                    job, outcome = sessions[(pair, side)]
                    for rising_input in (True, False):
                        edge = Edge(pair, rising_input, side)
                        way = "rise" if arcs.switching(cell, edge)[rail] else "fall"
                        figures = [outcome.figures[f"{index}{'r' if rising_input else 'f'}"]
                                   for index in range(len(job.points))]
                        runs[way][(side, rising_input)] = (job.points, edge, figures)
                if not all(runs.values()):
                    raise CharacterisationError(f"{cell.name}: {pair} does not move {rail} both ways")

                # A Liberty arc has no when, so each point takes the slowest side state there.
                tables = {}
                for way, options in runs.items():
                    delay_picks, slew_picks = worst_points(options, rail)
                    delays, slews, energies = [], [], []
                    for index, (key, slew_key) in enumerate(zip(delay_picks, slew_picks)):
                        points, edge, figures = options[key]
                        delays.append(figures[index][f"d_{rail.lower()}"] * 1e9)
                        slews.append(options[slew_key][2][index][f"s_{rail.lower()}"] * 1e9)
                        energies.append(rail_energy(cell, corner, edge, points[index], figures[index],
                                                    leakage_watts, rail))
                    tables[way] = tuple(Table([values[row * len(LOADS_FF):(row + 1) * len(LOADS_FF)]
                                               for row in range(len(SLEWS_NS))]) for values in (delays, slews, energies))
                sense = arcs.sense(cell, pair, output)
                if rail != output:
                    sense = arcs.complement_sense(sense)
                for related, related_sense in ((pair, sense), (f"{pair}_N", arcs.complement_sense(sense))):
                    pin.arcs.append(Arc(related, related_sense, tables["rise"][0], tables["fall"][0],
                                        tables["rise"][1], tables["fall"][1]))

                # The pair's two rails switch together, so the energy goes with the true rail only.
                if len(cell.outputs) > 1:
                    for held in sides:
                        energies = energy_tables(cell, corner, *sessions[(pair, held)], rail, leakage_watts)
                        pin.power.append(Power(pair, energies["rise"], energies["fall"], side_when(held)))
                else:
                    pin.power.append(Power(pair, tables["rise"][2], tables["fall"][2]))
            try:
                pin.max_capacitance = liberty.load_limit([table for arc in pin.arcs for table in
                                                          (arc.rise_transition, arc.fall_transition)])
            except LibertyError as error:
                raise CharacterisationError(f"{cell.name}, {rail} at {corner.name}: {error}") from None
            outputs.append(pin)
    return CellView(cell.name, area(cell, rules), inputs, outputs, leakage)


def worst_points(options, rail):
    """Side states of the longest delay and of the slowest transition at each table point.

    options maps a side state to (points, edge, figures). The two picks are made apart
    because the side state that delays a rail most need not give it the slowest edge.
    """
    rail = rail.lower()
    delays = {key: [figures[f"d_{rail}"] for figures in run[2]] for key, run in options.items()}
    slews = {key: [figures[f"s_{rail}"] for figures in run[2]] for key, run in options.items()}
    return arcs.slowest_each(delays), arcs.slowest_each(slews)


def characterise(cells, corners, build=BUILD, workers=None):
    """{corner name: Liberty text}, and the time of every session."""
    workers = workers or cores()
    rules = Rules()
    for cell in cells:
        if not cell.has_logic:
            raise CharacterisationError(f"{cell.name} has no logic to characterise")

    # pre-scan at the centre point, one session for each pair and side state
    prescan_jobs = [Job("prescan", cell.name, corner, pair, side, (centre_point(),))
                    for corner in corners for cell in cells for pair in cell.inputs for side in candidates(cell, pair)]
    prescans = run_all(prescan_jobs, build, workers)

    # a table set for every side state, and the pins in all of them
    chosen = {(corner.name, cell.name): choose_sides(cell, corner, prescans) for corner in corners for cell in cells}
    timing_jobs, pin_jobs = [], []
    for corner in corners:
        for cell in cells:
            sides = chosen[(corner.name, cell.name)]
            for pair in cell.inputs:
                for side in candidates(cell, pair):
                    centre = prescans[Job("prescan", cell.name, corner, pair, side, (centre_point(),))].figures
                    timing_jobs.append(Job("timing", cell.name, corner, pair, side, grid_points(centre)))
            pin_jobs.append(Job("pins", cell.name, corner, sides=pin_sides(cell)))
    results = run_all(timing_jobs + pin_jobs, build, workers)

    libraries = {}
    for corner in corners:
        views = []
        for cell in cells:
            sessions = {}
            for job, outcome in results.items():
                if job.kind == "timing" and job.corner == corner and job.cell == cell.name:
                    sessions[(job.pair, job.side)] = (job, outcome)
            pins = next(outcome for job, outcome in results.items()
                        if job.kind == "pins" and job.corner == corner and job.cell == cell.name)
            views.append(view(cell, corner, sessions, pins, rules))
        libraries[corner.name] = liberty.library(corner, views)

    times = [{"corner": job.corner.name, "cell": job.cell, "kind": job.kind, "pair": job.pair,
              "runs": outcome.runs, "seconds": round(outcome.seconds, 3)}
             for job, outcome in {**prescans, **results}.items()]
    return libraries, times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUTPUT, help="folder for the Liberty files")
    parser.add_argument("--jobs", type=int, default=0, help="parallel ngspice sessions (default: the cores)")
    parser.add_argument("--cell", action="append", help="a logic cell (default: every one)")
    parser.add_argument("--build", type=Path, default=BUILD, help="folder for the session folders")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        names = arguments.cell or [cell.name for cell in CELLS if cell.has_logic]
        unknown = [name for name in names if name not in BY_NAME]
        if unknown:
            raise CharacterisationError(f"not cells of the library: {', '.join(unknown)}")
        corners = spice.locked_corners()
        libraries, times = characterise([BY_NAME[name] for name in names], corners, arguments.build,
                                        arguments.jobs or cores())
    except (CharacterisationError, SimulationError, SpiceError, ArcError, LogicError, LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, text in libraries.items():
        path = arguments.out / f"pulse_rails_{name}.lib"
        path.write_text(text)
        print(f"wrote {path}")
    wall = time.monotonic() - started
    (arguments.out / "times.json").write_text(json.dumps({"wall_seconds": round(wall, 1), "workers":
                                                          arguments.jobs or cores(), "sessions": times}, indent=1))
    tables = [entry for entry in times if entry["kind"] == "timing"]
    print(f"characterise: {len(times)} sessions, {sum(entry['runs'] for entry in times)} ngspice runs, "
          f"{sum(entry['seconds'] for entry in tables) / max(len(tables), 1):.1f} s per table session, "
          f"{wall:.0f} s wall on {arguments.jobs or cores()} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())

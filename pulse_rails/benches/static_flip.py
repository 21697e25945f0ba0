"""Static-flip bench: every logic cell flips both ways with PC held at VDD."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import networkx

from pulse_rails import logic, spice
from pulse_rails.cells import BY_NAME
from pulse_rails.logic import LogicError
from pulse_rails.spice import EXTRACTED, ROOT, SpiceError

BUILD = ROOT / "build" / "static_flip"

EDGE_NS = 1.0
HOLD_NS = 20.0
STEP_NS = EDGE_NS + HOLD_NS
RAIL_FRACTION = 0.1
TRAN_STEP_PS = 2.0
# ngspice's smallest step is this share of the largest one
SMALLEST_STEP_SHARE = 1e-11

MEASURE_LINE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.IGNORECASE)


class BenchError(Exception):
    pass


def flipping_steps(cell):
    """Every ordered pair of input states across which at least one output changes."""
    states = logic.states(cell)
    results = {state: logic.outputs(cell, state) for state in states}
    return {(before, after) for before in states for after in states
            if before != after and results[before] != results[after]}


def sequence(cell):
    """Input states in order; each flipping step appears at least once."""
    steps = flipping_steps(cell)
    if not steps:
        raise BenchError(f"{cell.name}: no input step flips an output")

    # Every flipping step has its reverse, so each component is Eulerian.
    graph = networkx.DiGraph()
    graph.add_edges_from(sorted(steps))
    states = []
    for component in sorted(networkx.weakly_connected_components(graph), key=min):
        start = min(component)
        circuit = networkx.eulerian_circuit(graph.subgraph(component), source=start)
        states += [start] + [after for _, after in circuit]
    return states


# deck

@dataclass(frozen=True)
class Probe:
    step: int
    rail: str
    kind: str  # end or last

    @property
    def name(self):
        return f"s{self.step}_{self.rail.lower()}_{self.kind}"


def edge_start(step):
    return step * STEP_NS


def read_time(step):
    return (step + 1) * STEP_NS


def _pwl(levels):
    points = [f"0 {levels[0]}"]
    for step in range(1, len(levels)):
        if levels[step] != levels[step - 1]:
            points.append(f"{edge_start(step):g}n {levels[step - 1]}")
            points.append(f"{edge_start(step) + EDGE_NS:g}n {levels[step]}")
    return "pwl(" + " ".join(points) + ")"


def rail_level(bit):
    return "{vdd}" if bit else "0"


def deck(cell, ports, states, header, netlists):
    """Deck text and the probes that it measures."""
    expected = set(cell.ports)
    if {port.upper() for port in ports} != {port.upper() for port in expected} or len(ports) != len(expected):
        raise BenchError(f"{cell.name}: the netlist's ports {' '.join(ports)} are not {' '.join(cell.ports)}")

    lines = [f"* pulse-rails static flip: {cell.name}, PC held at VDD", f'.include "{header}"']
    lines += [f'.include "{path}"' for path in netlists]
    lines += ["", "* supplies", "Vvss vss 0 0", "Vvdd vdd 0 {vdd}", "Vpc pc 0 {vdd}", "", "* input pairs"]
    for position, rail in enumerate(cell.inputs):
        true = [state[position] for state in states]
        for suffix, levels in (("", true), ("_N", [1 - bit for bit in true])):
            node = f"{rail}{suffix}".lower()
            lines.append(f"V{node} {node} 0 {_pwl([rail_level(bit) for bit in levels])}")
    lines += ["", f"Xcell {' '.join(port.lower() for port in ports)} {cell.name}", ""]

    stop = read_time(len(states) - 1) + 0.5
    lines += [f".tran {TRAN_STEP_PS:g}p {stop:g}n 0 {largest_step_ps(stop):.3g}p", "",
              ".meas tran vdd_level find v(vdd) at=1n"]
    probes = []
    watches = {}
    results = [logic.outputs(cell, state) for state in states]
    for step in range(len(states)):
        lines.append(f"* step {step}")
        for output in cell.outputs:
            for rail in (output, f"{output}_N"):
                probe = Probe(step, rail, "end")
                probes.append(probe)
                lines.append(f".meas tran {probe.name} find v({rail.lower()}) at={read_time(step):g}n")
            if step == 0 or results[step][output] == results[step - 1][output]:
                continue
            rising = results[step][output]
            for rail, rises in ((output, rising), (f"{output}_N", 1 - rising)):
                probe = Probe(step, rail, "last")
                probes.append(probe)
                watch = watches.setdefault((rail, bool(rises)), watch_node(rail, rises))
                lines.append(f".meas tran {probe.name} max v({watch}) "
                             f"from={edge_start(step):g}n to={read_time(step):g}n")

    # ngspice allows at most 99 par() calls in a deck, fewer than an adder's probes,
    # so each rail and direction gets one source that every step's probe reads.
    lines += ["", "* time while a rail is on the wrong side of its new level, else 0"]
    for (rail, rises), node in sorted(watches.items()):
        wrong_side = (f"v({rail.lower()}) < {1 - RAIL_FRACTION:g}*vdd" if rises
                      else f"v({rail.lower()}) > {RAIL_FRACTION:g}*vdd")
        lines.append(f"B{node} {node} 0 v = time*({wrong_side})")
    return "\n".join(lines + [".end", ""]), probes


def largest_step_ps(stop_ns):
    """The print step, or more in a long run, so that ngspice's smallest step stays above the
    resolution of a double at the end of the run.

    With 2 ps the adder's 945 ns run stopped at its input edge at 735 ns with "Timestep too
    small", on the schematic and on the extracted netlist at both corners.
    """
    resolution_ps = stop_ns * 1e3 * sys.float_info.epsilon
    return max(TRAN_STEP_PS, resolution_ps / SMALLEST_STEP_SHARE)


def watch_node(rail, rises):
    return f"wait_{rail.lower()}_{'rise' if rises else 'fall'}"


# ngspice output

def parse_measures(text, names):
    """The named measures, in volts or seconds, or BenchError."""
    try:
        spice.check_output(text, 0)
    except SpiceError as error:
        raise BenchError(str(error)) from None
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if name not in names:
            continue
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"measure {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"measure {name} is not finite: {word!r}")
        if name in found and found[name] != value:
            raise BenchError(f"measure {name} is printed with two values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no measure {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return found


# judgement

@dataclass(frozen=True)
class StepResult:
    step: int
    before: tuple
    after: tuple
    settle_ns: float | None
    level_error_pct: float
    worst_rail: str


def level_error_pct(level, bit, vdd):
    """Distance of a final level from the rail that it must reach, in % of VDD."""
    for name, value in (("level", level), ("vdd", vdd)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{name} {value!r} is not a finite number")
    if vdd <= 0:
        raise BenchError(f"supply {vdd!r} is not positive")
    return abs(level - bit * vdd) / vdd * 100


def judge(cell, states, measures):
    vdd = measures["vdd_level"]
    results = [logic.outputs(cell, state) for state in states]
    judged = []
    for step, state in enumerate(states):
        errors = {}
        for output, bit in results[step].items():
            for rail, level in ((output, bit), (f"{output}_N", 1 - bit)):
                errors[rail] = level_error_pct(measures[Probe(step, rail, "end").name], level, vdd)
        lasts = [measures[name] for name in (Probe(step, rail, "last").name for rail in errors) if name in measures]
        settle = None
        if lasts:
            # An output already past its new threshold when the edge starts leaves last at
            # zero. Its settle is clamped at zero, since the level read before the edge has
            # already failed by far more than 10%.
            middle = edge_start(step) + EDGE_NS / 2
            settle = max(max(lasts) * 1e9 - middle, 0.0)
        worst_rail = max(errors, key=errors.get)
        judged.append(StepResult(step, states[step - 1] if step else state, state, settle,
                                 errors[worst_rail], worst_rail))
    return judged


def worst_settle(steps):
    """The flipping step with the longest settle."""
    flipping = [step for step in steps if step.settle_ns is not None]
    if not flipping:
        raise BenchError("no step flipped an output, so there is no settle time")
    return max(flipping, key=lambda step: step.settle_ns)


def worst_level(steps):
    if not steps:
        raise BenchError("no step was read")
    return max(steps, key=lambda step: step.level_error_pct)


def describe(cell, state):
    return " ".join(f"{rail}={bit}" for rail, bit in zip(cell.inputs, state))


# runs

def run_cell(cell, header, netlists, folder):
    for path in [header, *netlists]:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    text = "\n".join(Path(path).read_text() for path in netlists)
    try:
        ports = spice.subckt_ports(text, cell.name)
    except SpiceError as error:
        raise BenchError(str(error)) from None
    states = sequence(cell)
    deck_text, probes = deck(cell, ports, states, Path(header).resolve(),
                             [Path(path).resolve() for path in netlists])

    folder = Path(folder) / cell.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "static_flip.sp").write_text(deck_text)
    try:
        output = spice.run(folder, "static_flip.sp")
        measures = parse_measures(output, ["vdd_level"] + [probe.name for probe in probes])
    except (BenchError, SpiceError) as error:
        raise BenchError(f"{cell.name}: {error}") from None
    return judge(cell, states, measures)


def logic_cell(name):
    cell = BY_NAME.get(name)
    if cell is None:
        raise BenchError(f"{name} is not a cell of pulse_rails/cells.py")
    if not cell.has_logic:
        raise BenchError(f"{name} has no logic to flip")
    return cell


def setup(arguments):
    """Header, netlists for each cell, and the run folder."""
    if arguments.corner:
        corner = spice.corner(arguments.corner)
        folder = Path(arguments.dir or BUILD / arguments.corner)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.header(corner))
        netlists = {name: [EXTRACTED / f"{name}.spice"] for name in arguments.cell}
        return header, netlists, folder
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"give --corner, or run under signoff ({', '.join(missing)} not set)")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    return header, {name: [netlist] for name in arguments.cell}, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", action="append", required=True, help="logic cell; may be repeated")
    parser.add_argument("--corner", help="locked corner, for a run outside signoff")
    parser.add_argument("--dir", type=Path, help="run folder outside signoff")
    arguments = parser.parse_args(argv)

    figures = []
    try:
        cells = [logic_cell(name) for name in arguments.cell]
        header, netlists, folder = setup(arguments)
        for cell in cells:
            steps = run_cell(cell, header, netlists[cell.name], folder)
            slow, off = worst_settle(steps), worst_level(steps)
            print(f"static_flip: {cell.name} worst settle {slow.settle_ns:.4g} ns at step {slow.step} "
                  f"({describe(cell, slow.before)} to {describe(cell, slow.after)}), worst level "
                  f"{off.level_error_pct:.3g}% of VDD on {off.worst_rail} at step {off.step}", file=sys.stderr)
            figures.append((slow.settle_ns, off.level_error_pct))
    except (BenchError, LogicError, SpiceError, OSError) as error:
        print(f"static_flip: {error}", file=sys.stderr)
        return 1

    for settle, level in figures:
        print(f"settle_ns = {settle:.6g}")
        print(f"level_error_pct = {level:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

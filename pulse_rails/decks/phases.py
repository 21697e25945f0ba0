"""The phases deck: in a placed block every gate takes its inputs from the phase before its own."""

import argparse
import importlib
import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import networkx as nx

from ..cells import CELLS
from ..rules import ROOT
from . import DECK, OUT, DeckError, Run, exit_status, read, summary, write

EXTRACTION = importlib.import_module("decks.phases")
Finding, Verdict = DECK["verdict"].Finding, DECK["verdict"].Verdict

NAME = "phases"
BLOCK = ROOT / "build" / "block" / "block.gds"
PORTS = "phases.json"
SUPPLIES = ("VDD", "VSS")
LOGIC = {cell.name: cell for cell in CELLS if cell.has_logic}
KEPT = {cell.name for cell in CELLS}


@dataclass
class Ports:
    """The ports file of the block's netlist generator: power clocks and input ports with their phases."""
    path: Path
    phases: int
    clocks: dict  # label: phase
    inputs: dict  # port: phase in which it holds its data

    def clock(self, phase):
        return next(label for label, index in self.clocks.items() if index == phase)


def read_ports(path):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path} is missing; the block's netlist generator writes it")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DeckError(f"{path} cannot be read as JSON: {error}") from None
    if not isinstance(data, dict) or not all(key in data for key in ("phases", "clocks", "inputs")):
        raise DeckError(f"{path} must give phases, clocks and inputs")
    phases, clocks, inputs = data["phases"], data["clocks"], data["inputs"]
    if not isinstance(phases, int) or phases < 2:
        raise DeckError(f"{path}: phases must be a whole number of at least 2, not {phases!r}")
    for what, table in (("clocks", clocks), ("inputs", inputs)):
        if not isinstance(table, dict) or not all(isinstance(value, int) and 0 <= value < phases
                                                  for value in table.values()):
            raise DeckError(f"{path}: {what} must map each name to a phase from 0 to {phases - 1}")
    if sorted(clocks.values()) != list(range(phases)):
        raise DeckError(f"{path}: clocks must name one power clock for each of the {phases} phases")
    return Ports(path, phases, clocks, inputs)


def clock_of(extraction, gate, ports):
    """The gate's phase, or None and the net its PC pin is on."""
    key = gate.pins.get("PC")
    if key is None:
        return None, "no net"
    names = extraction.names(key)
    clocks = sorted(name for name in names if name in ports.clocks)
    supplies = sorted(name for name in names if name in SUPPLIES)
    if len(clocks) == 1 and not supplies:
        return ports.clocks[clocks[0]], None
    if not clocks:
        return None, "a net with no power-clock label" + (f" ({', '.join(sorted(names))})" if names else "")
    return None, f"a net that is {' and '.join(clocks + supplies)}"


def gate_graph(extraction, ports, cells=LOGIC):
    """Gates and input ports as nodes, an edge from each driver to each gate that reads one of its rails."""
    graph = nx.MultiDiGraph()
    drivers = {}
    gates = [gate for gate in extraction.gates if gate.cell in cells]
    for gate in gates:
        phase, problem = clock_of(extraction, gate, ports)
        graph.add_node(gate.number, gate=gate, phase=phase, problem=problem, place=gate.place)
        for output in cells[gate.cell].outputs:
            for side, pin in enumerate((output, f"{output}_N")):
                if pin in gate.pins:
                    drivers.setdefault(gate.pins[pin], []).append((gate.number, output, side))
    for port, phase in ports.inputs.items():
        node = f"port {port}"
        graph.add_node(node, gate=None, phase=phase, problem=None, place=f"input port {port}")
        for side, label in enumerate((port, f"{port}_N")):
            for key in extraction.nets_named(label):
                drivers.setdefault(key, []).append((node, port, side))
    for gate in gates:
        for signal in cells[gate.cell].inputs:
            for rail, pin in enumerate((signal, f"{signal}_N")):
                for driver, output, side in drivers.get(gate.pins.get(pin), []):
                    graph.add_edge(driver, gate.number, signal=signal, rail=rail, output=output, side=side)
    return graph


def source(graph, driver, output, side):
    pin = output + ("_N" if side else "")
    node = graph.nodes[driver]
    return f"input port {pin}" if node["gate"] is None else f"{pin} of {node['place']}"


def rail_text(graph, extraction, gate, pin, found):
    if not found:
        key = gate.pins.get(pin)
        names = sorted(extraction.names(key)) if key is not None else []
        return "no driver" + (f" (net {', '.join(names)})" if names else "")
    return " and ".join(source(graph, *item) for item in found)


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def check(extraction, ports, cells=LOGIC, expect_pc=True):
    name = extraction.top.name
    verdict = Verdict(NAME, name)
    missing = [clock for clock in ports.clocks if not extraction.nets_named(clock)]
    if not expect_pc and len(missing) == len(ports.clocks):
        verdict.nothing = "no power-clock net"
        return verdict
    if missing:
        raise DeckError(f"{name}: no top-level label {', '.join(missing)} lies on metal, so the phase of the gates "
                        f"on that power clock is unknown")
    absent = [pin for port in ports.inputs for pin in (port, f"{port}_N") if not extraction.nets_named(pin)]
    if absent:
        raise DeckError(f"{name}: the input port(s) {', '.join(absent)} of {ports.path.name} have no top-level label")
    graph = gate_graph(extraction, ports, cells)
    gates = [node for node, data in graph.nodes(data=True) if data["gate"] is not None]
    if not gates:
        if expect_pc:
            raise DeckError(f"{name} holds no gate of the library ({', '.join(sorted(cells))})")
        verdict.nothing = "no gate of the library"
        return verdict

    pairs = 0
    for node in gates:
        data = graph.nodes[node]
        gate, phase = data["gate"], data["phase"]
        if data["problem"]:
            verdict.findings.append(Finding("clock_pin", f"{gate.place} has its PC pin on {data['problem']}", [gate.box]))
        on = f" on {ports.clock(phase)}" if phase is not None else ""
        for signal in cells[gate.cell].inputs:
            pairs += 1
            rails = [[(driver, edge["output"], edge["side"]) for driver, _, edge in graph.in_edges(node, data=True)
                      if edge["signal"] == signal and edge["rail"] == rail] for rail in (0, 1)]
            true, complement = rails
            paired = (len(true) == len(complement) == 1 and true[0][:2] == complement[0][:2]
                      and true[0][2] != complement[0][2])
            if not paired:
                verdict.findings.append(Finding(
                    "input_pair",
                    f"{gate.place}{on}: {signal} comes from {rail_text(graph, extraction, gate, signal, true)} "
                    f"and {signal}_N from {rail_text(graph, extraction, gate, f'{signal}_N', complement)}",
                    [gate.box]))
                continue
            driver = true[0][0]
            theirs = graph.nodes[driver]["phase"]
            if phase is None or theirs is None:
                continue
            wanted = (phase - 1) % ports.phases
            if theirs == wanted:
                continue
            before = ports.clock(wanted)
            if graph.nodes[driver]["gate"] is None:
                verdict.findings.append(Finding(
                    "port_phase",
                    f"{gate.place}{on} reads {signal}, {signal}_N from input port {true[0][1]}, which holds its data "
                    f"in {ports.clock(theirs)}, not {before}",
                    [gate.box]))
            else:
                other = graph.nodes[driver]["gate"]
                verdict.findings.append(Finding(
                    "wrong_phase",
                    f"{gate.place}{on} takes {signal}, {signal}_N from {other.place} on {ports.clock(theirs)}, "
                    f"not from {before}",
                    [gate.box, other.box]))

    counts = {}
    for node in gates:
        phase = graph.nodes[node]["phase"]
        label = ports.clock(phase) if phase is not None else "no power clock"
        counts[label] = counts.get(label, 0) + 1
    verdict.figures = {"gates": len(gates), "input_pairs": pairs, "by_clock": dict(sorted(counts.items())),
                       "input_ports": len(ports.inputs), "connections": graph.number_of_edges()}
    verdict.judged = (f"{plural(len(gates), 'gate')}, "
                      + ", ".join(f"{count} on {label}" for label, count in sorted(counts.items()))
                      + f"; {plural(pairs, 'input pair')}, {plural(len(ports.inputs), 'input port')}")
    return verdict


def judge(run, label, layout, top, ports, expect_pc=True):
    """The deck on one extraction of top, recorded in run under label."""
    run.cells.append(label)
    start = time.monotonic()
    try:
        extraction = EXTRACTION.Extraction(layout, top, KEPT)
    except (DeckError, RuntimeError) as error:
        run.errors[label, NAME] = str(error)
        return
    finally:
        run.spent["extraction"] = run.spent.get("extraction", 0.0) + time.monotonic() - start
    start = time.monotonic()
    try:
        verdict = check(extraction, ports, expect_pc=expect_pc)
        verdict.cell = label
        if extraction.stray:
            verdict.notes.append("labels on no top-level net: " + ", ".join(
                f"{text} ({metal})" for text, metal, _ in extraction.stray))
        run.verdicts[label, NAME] = verdict
    except DeckError as error:
        run.errors[label, NAME] = str(error)
    run.spent[NAME] = run.spent.get(NAME, 0.0) + time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pulse_rails.decks.phases",
                                     description="the phases deck on a placed block")
    parser.add_argument("gds", nargs="?", default=str(BLOCK), help=f"default: {BLOCK.relative_to(ROOT)}")
    parser.add_argument("--top", help="cell to judge; default: the file's only top cell")
    parser.add_argument("--ports", help=f"the ports' phases; default: {PORTS} beside the GDS")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        layout, top = read(args.gds, args.top)
        ports = read_ports(args.ports or Path(args.gds).parent / PORTS)
    except DeckError as error:
        print(f"decks: {error}", file=sys.stderr)
        return 2
    run = Run(top.name)
    judge(run, top.name, layout, top, ports)
    run.seconds = time.monotonic() - start
    written = write(run, (NAME,), Path(args.out) / run.name, args.gds)
    print(summary(run, NAME), end="")
    print("wrote " + ", ".join(str(path) for path in written))
    print(f"decks: {run.name} judged in {run.seconds:.2f} s")
    return exit_status(run)


if __name__ == "__main__":
    sys.exit(main())

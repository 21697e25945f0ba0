"""ngspice sessions of the characteriser: one deck loops over many points with alter."""

import itertools
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from pulse_rails import logic, spice
from pulse_rails.spice import SpiceError

from .arcs import Edge, rails, switching

# Library thresholds, as shares of VDD
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# The top input slew lies past the slowest PFAL output from a 5 ns edge (the MUX2's 43 ns
# into 50 fF at the slow corner). An output that still leaves the index gets a lower
# max_capacitance from load_limit().
SLEWS_NS = (0.01, 0.1, 0.5, 1.5, 5.0, 50.0)
LOADS_FF = (1.0, 5.0, 10.0, 25.0, 50.0)
CENTRE = (SLEWS_NS[2], LOADS_FF[2])

START_NS = 0.1
PRESCAN_WINDOW_NS = 200.0
# Capacitance is charge over swing with a fast edge and light loads, as sign-off reads it.
PIN_SLEW_NS = 0.05
PIN_LOAD_FF = 1.0
PIN_WINDOW_NS = 60.0

# The solver settings that sign-off's own arcs runs use, so that both see the same circuit.
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"

RESULT_LINE = re.compile(r"^result (\S+) (.*)$")


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    slew_ns: float
    load_ff: float
    window_ns: float
    flip_ns: float = math.inf  # a quarter of the cell's output slew at the centre point

    @property
    def ramp_ns(self):
        return ramp_ns(self.slew_ns)

    @property
    def stop_ns(self):
        return START_NS + self.ramp_ns + self.window_ns

    @property
    def max_step_ns(self):
        """The input ramp, but no less than a thousandth of the run, nor more than
        a twentieth of it or flip_ns.

        A fast edge's ramp would otherwise hold the step through hundreds of ns of
        settling; ngspice still lands on the ramp's corners and follows the edge by its
        own error control. Under a slow edge a latch still flips at its own speed, and a
        step much longer than that flip can fail to converge.
        """
        return min(max(self.ramp_ns, self.stop_ns / 1000), self.stop_ns / 20, self.flip_ns)


@dataclass
class Outcome:
    figures: dict  # key: {name: value}
    seconds: float
    runs: int = 0
    folder: Path = field(default=None)


def ramp_ns(slew_ns):
    """Full swing of a straight ramp whose 20% to 80% time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def flip_ns(centre_slew_ns):
    """Longest step that still follows a latch flip, from the cell's output slew at the centre point."""
    if not centre_slew_ns > 0:
        raise SimulationError(f"centre slew {centre_slew_ns!r} ns is not positive")
    return centre_slew_ns / 4


def window_ns(slew_ns, load_ff, centre_delay_ns, centre_slew_ns):
    """Settling time after the input ramp, scaled from the cell's response at the centre point.

    Delay and output slew grow about linearly with load, so four times the centre's
    response, scaled up for heavier loads, covers the slowest point of the table.
    """
    if not centre_delay_ns > 0 or not centre_slew_ns > 0:
        raise SimulationError(f"centre response {centre_delay_ns!r} ns, {centre_slew_ns!r} ns is not positive")
    scale = max(1.0, load_ff / CENTRE[1])
    return 1.0 + ramp_ns(slew_ns) + 4 * (centre_delay_ns + centre_slew_ns) * scale


def pwl(values):
    return "[ " + " ".join(f"{value:.6g}" for value in values) + " ]"


def edge_pwl(low_to_high, vdd, ramp, stop):
    start, end = (0.0, vdd) if low_to_high else (vdd, 0.0)
    return pwl([0, start, START_NS * 1e-9, start, (START_NS + ramp) * 1e-9, end, stop * 1e-9, end])


def level_pwl(level, stop=1.0):
    return pwl([0, level, stop, level])


def name(rail):
    return rail.lower()


def _netlist_ports(cell, netlist):
    ports = spice.subckt_ports(Path(netlist).read_text(), cell.name)
    if [port.upper() for port in ports] != [port.upper() for port in cell.ports]:
        raise SimulationError(f"{netlist}: ports {' '.join(ports)} are not {' '.join(cell.ports)}")
    return ports


def _circuit(cell, corner, netlist, title):
    """Title, models, the cell with a source on every input rail, and a load on every output rail."""
    ports = _netlist_ports(cell, netlist)
    lines = [
        f"* {title}",
        f".include {Path(netlist).resolve()}",
        "",
        spice.header(corner).strip(),
        OPTIONS,
        "",
        f"Vpc pc 0 {corner.vdd:g}",
        f"Vvdd vdd 0 {corner.vdd:g}",
        "Vvss vss 0 0",
    ]
    lines += [f"V{name(rail)} {name(rail)} 0 pwl(0 0 1 0)" for rail in rails(cell.inputs)]
    lines += [f"C{name(rail)} {name(rail)} 0 {PIN_LOAD_FF:g}f" for rail in rails(cell.outputs)]
    lines += ["", f"Xdut {' '.join(name(port) for port in ports)} {cell.name}", ""]
    return lines


def _drive(cell, corner, edge, after, stop=1.0):
    """alter lines that hold every input at its level for one state of the edge."""
    state = dict(zip(cell.inputs, edge.state(cell, after)))
    lines = []
    for input_name in cell.inputs:
        for rail, value in ((input_name, state[input_name]), (f"{input_name}_N", 1 - state[input_name])):
            lines.append(f"alter @v{name(rail)}[pwl] = {level_pwl(value * corner.vdd, stop)}")
    return lines


def edge_measures(cell, corner, edge, point):
    """Control lines that run one input edge at one point and the names they print."""
    vdd = corner.vdd
    moved = switching(cell, edge)
    if not moved:
        raise SimulationError(f"{cell.name}: the edge of {edge.pair} with {edge.side} moves no output")

    lines = _drive(cell, corner, edge, after=False, stop=point.stop_ns * 1e-9)
    pair, complement = name(edge.pair), name(f"{edge.pair}_N")
    lines.append(f"alter @v{pair}[pwl] = {edge_pwl(edge.rising, vdd, point.ramp_ns, point.stop_ns)}")
    lines.append(f"alter @v{complement}[pwl] = {edge_pwl(not edge.rising, vdd, point.ramp_ns, point.stop_ns)}")
    lines += [f"alter c{name(rail)} = {point.load_ff:g}f" for rail in rails(cell.outputs)]
    lines.append(f"tran {point.stop_ns / 400:.6g}n {point.stop_ns:.6g}n 0 {point.max_step_ns:.6g}n")

    names = []
    direction = "rise" if edge.rising else "fall"
    for rail, rises in moved.items():
        way = "rise" if rises else "fall"
        low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
        first, second = (low, high) if rises else (high, low)
        lines += [
            f"meas tran d_{name(rail)} trig v({pair}) val={DELAY_LEVEL * vdd:g} {direction}=1 "
            f"targ v({name(rail)}) val={DELAY_LEVEL * vdd:g} {way}=last",
            f"meas tran s_{name(rail)} trig v({name(rail)}) val={first:g} {way}=last "
            f"targ v({name(rail)}) val={second:g} {way}=last",
        ]
        names += [f"d_{name(rail)}", f"s_{name(rail)}"]
    lines += [
        f"meas tran q_pc integ i(vpc) from=0 to={point.stop_ns:.6g}n",
        f"meas tran q_vdd integ i(vvdd) from=0 to={point.stop_ns:.6g}n",
    ]
    names += ["q_pc", "q_vdd"]
    return lines, names


def timing_deck(cell, corner, netlist, pair, side, points):
    """One session: both edges of the pair at every point. Returns (text, {key: names})."""
    lines = _circuit(cell, corner, netlist, f"pulse-rails characterisation: {cell.name}, {pair}, "
                                            f"{' '.join(f'{k}={v}' for k, v in side) or 'no side input'}, "
                                            f"{corner.name}")
    lines.append(".control")
    expected = {}
    for index, point in enumerate(points):
        for rising in (True, False):
            key = f"{index}{'r' if rising else 'f'}"
            measures, names = edge_measures(cell, corner, Edge(pair, rising, side), point)
            lines += [f"* point {index}: {point.slew_ns:g} ns, {point.load_ff:g} fF, {pair} "
                      f"{'rising' if rising else 'falling'}"]
            lines += measures
            lines.append(f'echo "result {key} ' + " ".join(f"{item}=$&{item}" for item in names) + '"')
            lines.append("destroy all")
            expected[key] = names
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", expected


def pins_deck(cell, corner, netlist, sides):
    """Leakage of every legal state, and the charge into each input rail on both edges.

    sides maps each input pair to the side states in which its capacitance is measured.
    """
    lines = _circuit(cell, corner, netlist, f"pulse-rails pin capacitance and leakage: {cell.name}, {corner.name}")
    lines.append(".control")
    expected = {}
    sources = ["pc", "vdd", "vss"] + [name(rail) for rail in rails(cell.inputs)]
    for state in logic.states(cell):
        key = "leak_" + "".join(str(bit) for bit in state)
        first = cell.inputs[0]
        side = tuple((other, value) for other, value in zip(cell.inputs, state) if other != first)
        lines += _drive(cell, corner, Edge(first, bool(state[0]), side), after=True)
        power = " + ".join(f"v({source})*i(v{source})" for source in sources)
        lines += ["op", f"let power = -({power})", f'echo "result {key} power=$&power"', "destroy all"]
        expected[key] = ["power"]

    point = Point(PIN_SLEW_NS, PIN_LOAD_FF, PIN_WINDOW_NS)
    for pair in cell.inputs:
        for (number, side), rising in itertools.product(enumerate(sides[pair]), (True, False)):
            key = f"pin_{name(pair)}_{'r' if rising else 'f'}_{number}"
            edge = Edge(pair, rising, side)
            lines += _drive(cell, corner, edge, after=False, stop=point.stop_ns * 1e-9)
            lines.append(f"alter @v{name(pair)}[pwl] = {edge_pwl(rising, corner.vdd, point.ramp_ns, point.stop_ns)}")
            lines.append(f"alter @v{name(pair)}_n[pwl] = "
                         f"{edge_pwl(not rising, corner.vdd, point.ramp_ns, point.stop_ns)}")
            lines.append(f"tran {point.stop_ns / 400:.6g}n {point.stop_ns:.6g}n 0 {point.max_step_ns:.6g}n")
            lines += [f"meas tran q_true integ i(v{name(pair)}) from=0 to={point.stop_ns:.6g}n",
                      f"meas tran q_complement integ i(v{name(pair)}_n) from=0 to={point.stop_ns:.6g}n",
                      f'echo "result {key} q_true=$&q_true q_complement=$&q_complement"', "destroy all"]
            expected[key] = ["q_true", "q_complement"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", expected


def parse_results(text, expected):
    """{key: {name: value}} from the deck's result lines; every expected figure must be there once."""
    found = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            continue
        key = match[1]
        if key not in expected:
            raise SimulationError(f"ngspice printed a result for {key}, which the deck does not run")
        if key in found:
            raise SimulationError(f"ngspice printed the result of {key} twice")
        values = {}
        for word in match[2].split():
            item, _, text_value = word.partition("=")
            try:
                value = float(text_value)
            except ValueError:
                raise SimulationError(f"{key}: {item} is not a number ({text_value!r})") from None
            if not math.isfinite(value):
                raise SimulationError(f"{key}: {item} is not finite ({text_value!r})")
            values[item] = value
        missing = [item for item in expected[key] if item not in values]
        if missing:
            raise SimulationError(f"{key}: ngspice printed no {', '.join(missing)}")
        found[key] = values
    absent = [key for key in expected if key not in found]
    if absent:
        raise SimulationError(f"ngspice printed no result for {', '.join(absent[:4])}"
                              + (f" and {len(absent) - 4} more" if len(absent) > 4 else ""))
    return found


def run_deck(folder, deck_text, expected):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "session.sp").write_text(deck_text)
    started = time.monotonic()
    try:
        output = spice.run(folder, "session.sp")
        figures = parse_results(output, expected)
    except (SpiceError, SimulationError) as error:
        raise SimulationError(f"{folder}: {error}") from None
    return Outcome(figures, time.monotonic() - started, len(expected), folder)

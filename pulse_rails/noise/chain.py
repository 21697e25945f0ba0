"""Chains of four gates on the power clocks against the same chain of kit cells on VDD."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from pulse_rails import spice
from pulse_rails.benches import fourphase
from pulse_rails.noise import analysis, raw
from pulse_rails.spice import SpiceError

STAGES = 4
PERIOD_PS = 20000
LOAD_FF = fourphase.LOAD_FF
# With a 10 ps step ngspice 45 stopped at 77.5 ns of the 100 ns period ("timestep too small", 1.25e-23 s
# short of a source breakpoint), and 5 ps failed the same way at 50 ns. 9 and 4.5 ps run at every period.
MAX_STEP_PS = 9
PERIODS = 5  # simulated; the last two make the steady-state window
WINDOW_PERIODS = 2  # alternating data repeats every two periods
CMOS_EDGE_PS = 100  # 64 ps from 10 to 90%, against 66 to 97 ps on the chain's own nodes at typical

CLOCKS = tuple(f"pc{stage}" for stage in range(STAGES))
ADIABATIC_SUPPLIES = (*CLOCKS, "vdd")
CMOS_SUPPLIES = ("vdd_cmos",)
DECK = "chain.sp"
RAW = "chain.raw"

MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b", re.IGNORECASE)


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class Design:
    """An adiabatic cell chained from data_out to data_in, and the kit's counterpart.

    Side inputs are held by ideal sources: a dual-rail one on the phase before each
    stage, a static one at a DC level. The counterpart may be a subcircuit that the
    deck defines from kit cells (definition), with the kit cells it uses in kit_cells."""

    name: str
    cell: str
    data_in: str
    data_out: str
    function: str  # what a stage does to the data: "invert" or "follow"
    sides: dict = field(default_factory=dict)
    reference: str = "sg13g2_inv_1"
    reference_in: str = "A"
    reference_out: str = "Y"
    reference_outputs: tuple = ("Y",)
    reference_sides: dict = field(default_factory=dict)
    definition: tuple = ()
    kit_cells: tuple = ("sg13g2_inv_1",)

    @property
    def reference_label(self):
        if self.definition:
            return "kit cells (" + ", ".join(self.kit_cells) + ")"
        return self.reference


# the kit cells that Yosys maps a one-bit adder onto (doc/cells.rst), wired as propagate, sum, generate and carry
KIT_ADDER = (
    ".subckt kit_fa A B CI S CO VDD VSS",
    "Xpropagate P A B VDD VSS sg13g2_xor2_1",
    "Xsum S P CI VDD VSS sg13g2_xor2_1",
    "Xgenerate G A B VDD VSS sg13g2_and2_1",
    "Xcarry CO P CI G VDD VSS sg13g2_a21o_1",
    ".ends kit_fa",
)

DESIGNS = {
    "inverter": Design("inverter", "pr_2n2n2p_inv_1", "A", "Y", "invert"),
    "mux2": Design("mux2", "pr_pfal_mux2_1", "A", "Y", "follow", sides={"S": 0, "B": 0},
                   reference="sg13g2_mux2_1", reference_in="A0", reference_out="X", reference_outputs=("X",),
                   reference_sides={"S": 0, "A1": 0}, kit_cells=("sg13g2_mux2_1",)),
    "adder": Design("adder", "pr_2n2n2p_fa_1", "CI", "CO", "follow", sides={"A": 1, "B": 0},
                    reference="kit_fa", reference_in="CI", reference_out="CO", reference_outputs=("S", "CO"),
                    reference_sides={"A": 1, "B": 0}, definition=KIT_ADDER, kit_cells=("sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21o_1")),
}


@dataclass
class Run:
    design: Design
    period_ps: float
    max_step_ps: float
    vdd: float
    window: tuple  # start and stop in s
    vectors: dict
    integrated: dict  # supply: J over the window, by scipy
    measured: dict  # supply: J over the window, by ngspice's .meas
    didt: dict  # supply: peak |di/dt| in A/s
    didt_times: dict  # supply: s

    def energy(self, supplies, source="integrated"):
        """Energy per period in J, the window's mean."""
        figures = getattr(self, source)
        return sum(figures[supply] for supply in supplies) / WINDOW_PERIODS

    @property
    def adiabatic_energy(self):
        return self.energy(ADIABATIC_SUPPLIES)

    @property
    def cmos_energy(self):
        return self.energy(CMOS_SUPPLIES)

    @property
    def ratio(self):
        return self.adiabatic_energy / self.cmos_energy

    @property
    def integration_errors(self):
        return {name: analysis.integration_error_pct(self.energy(supplies), self.energy(supplies, "measured"))
                for name, supplies in (("adiabatic", ADIABATIC_SUPPLIES), ("cmos", CMOS_SUPPLIES))}


# sources

def scaled(points, period_ps):
    """Four-phase bench points, drawn for its own period, stretched to another one."""
    return [(time * period_ps / fourphase.PERIOD_PS, volts) for time, volts in points]


def clock_source(stage, periods, vdd, period_ps):
    return scaled(fourphase.trapezoids(stage + 1, [1] * periods, vdd), period_ps)


def dual_rail_source(clock, levels, vdd, period_ps):
    """A rail that follows clock's trapezoid in each period whose level is 1."""
    return scaled(fourphase.trapezoids(clock, levels, vdd), period_ps)


def static_source(levels, vdd, period_ps, edge_ps=CMOS_EDGE_PS):
    """A static input that moves to levels[n] in the middle of period n, on a rounded edge."""
    points = [(0.0, vdd * levels[0])]
    for period, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        if before == after:
            continue
        start = (period + 0.5) * period_ps - edge_ps / 2
        points += [(start + position * edge_ps, vdd * (before + (after - before) * fourphase.ramp(position)))
                   for position in fourphase.ramp_points()]
    return points


def words(periods):
    return [period % 2 for period in range(periods)]


# deck

def rails(net):
    return (net, f"{net}_n")


def adiabatic_net(stage):
    return f"a{stage}"


def cmos_net(stage):
    return f"c{stage}"


def stop_ps(period_ps, periods=PERIODS):
    return round(periods * period_ps, 3)


def window(period_ps, periods=PERIODS):
    return (round((periods - WINDOW_PERIODS) * period_ps, 3) * 1e-12, stop_ps(period_ps, periods) * 1e-12)


def instance(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ChainError(f"{cell} has ports {' '.join(missing)} that the chain does not connect")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def probes():
    names = [f"v({supply})" for supply in (*ADIABATIC_SUPPLIES, *CMOS_SUPPLIES)]
    names += [f"i(v{supply})" for supply in (*ADIABATIC_SUPPLIES, *CMOS_SUPPLIES)]
    for stage in range(STAGES + 1):
        names += [f"v({rail})" for rail in rails(adiabatic_net(stage))]
        names.append(f"v({cmos_net(stage)})")
    return names


def deck(design, ports, vdd, header, netlists, period_ps=PERIOD_PS, max_step_ps=MAX_STEP_PS, periods=PERIODS):
    """The ngspice deck of both chains. ports gives each subcircuit's port order."""
    levels = words(periods + 1)
    start, stop = window(period_ps, periods)
    lines = [
        f"* supply-noise chains, {design.cell} against {design.reference}, period {period_ps / 1e3:g} ns",
        f".include {header}",
        *(f".include {netlist}" for netlist in netlists),
        *design.definition,
        "",
        "* supplies",
        *(f"Vpc{stage} pc{stage} 0 {fourphase.pwl(clock_source(stage, periods + 1, vdd, period_ps))}"
          for stage in range(STAGES)),
        f"Vvdd vdd 0 {vdd:g}",
        f"Vvdd_cmos vdd_cmos 0 {vdd:g}",
        "Vvss vss 0 0",
        "",
        "* adiabatic chain, its input on the phase before PC0",
    ]
    true_rail, complement = rails(adiabatic_net(0))
    lines += [f"V{true_rail} {true_rail} 0 {fourphase.pwl(dual_rail_source(0, levels, vdd, period_ps))}",
              f"V{complement} {complement} 0 "
              f"{fourphase.pwl(dual_rail_source(0, [1 - level for level in levels], vdd, period_ps))}"]
    for stage in range(STAGES):
        nets = {"PC": f"pc{stage}", "VDD": "vdd", "VSS": "vss"}
        for port, net in ((design.data_in, adiabatic_net(stage)), (design.data_out, adiabatic_net(stage + 1))):
            nets[port], nets[f"{port}_N"] = rails(net)
        for port, level in design.sides.items():
            side = f"s{stage}_{port.lower()}"
            nets[port], nets[f"{port}_N"] = rails(side)
            for rail, value in zip(rails(side), (level, 1 - level)):
                lines.append(f"V{rail} {rail} 0 {fourphase.pwl(dual_rail_source(stage, [value] * (periods + 1), vdd, period_ps))}")
        for port in ports[design.cell]:
            if port not in nets:
                nets[port] = f"x{stage}_{port.lower()}"
        lines.append(instance(f"Xa{stage}", design.cell, ports[design.cell], nets))
        lines += [f"Ca{stage}_{port.lower()} {nets[port]} 0 {LOAD_FF:g}f"
                  for port in ports[design.cell]
                  if port not in ("PC", "VDD", "VSS") and port.removesuffix("_N") not in (design.data_in, *design.sides)]

    lines += ["", "* static CMOS chain on its own VDD"]
    lines.append(f"Vc0 c0 0 {fourphase.pwl(static_source(levels, vdd, period_ps))}")
    for stage in range(STAGES):
        nets = {"VDD": "vdd_cmos", "VSS": "vss",
                design.reference_in: cmos_net(stage), design.reference_out: cmos_net(stage + 1)}
        for port, level in design.reference_sides.items():
            nets[port] = "vdd_cmos" if level else "vss"
        for port in ports[design.reference]:
            if port not in nets:
                nets[port] = f"y{stage}_{port.lower()}"
        lines.append(instance(f"Xc{stage}", design.reference, ports[design.reference], nets))
        lines += [f"Cc{stage}_{port.lower()} {nets[port]} 0 {LOAD_FF:g}f" for port in design.reference_outputs]

    lines += [""]
    lines += [f".meas tran {supply}_energy integ par('-v({supply})*i(v{supply})') from={start * 1e12:.3f}p to={stop * 1e12:.3f}p"
              for supply in (*ADIABATIC_SUPPLIES, *CMOS_SUPPLIES)]
    # ngspice -r would skip the .meas lines, so the raw file is written here, and the block ends
    # in quit because batch mode runs the circuit again after it otherwise
    lines += [
        "",
        ".control",
        f"tran {max_step_ps:g}p {stop_ps(period_ps, periods):.3f}p 0 {max_step_ps:g}p",
        f"write {RAW} {' '.join(probes())}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def port_orders(design, netlists):
    text = "\n".join(Path(netlist).read_text() for netlist in netlists)
    text += "\n" + "\n".join(design.definition)
    orders = {}
    for cell in (design.cell, design.reference):
        try:
            orders[cell] = spice.subckt_ports(text, cell)
        except SpiceError as error:
            raise ChainError(f"{error}: {cell}") from None
    return orders


def measures(output):
    """ngspice's measured energies by supply."""
    found = {}
    for line in output.splitlines():
        match = MEASURE_LINE.match(line)
        if match and match[1].lower().endswith("_energy"):
            found[match[1].lower().removesuffix("_energy")] = float(match[2])
    missing = [supply for supply in (*ADIABATIC_SUPPLIES, *CMOS_SUPPLIES) if supply not in found]
    if missing:
        raise ChainError(f"ngspice printed no energy measure for {', '.join(missing)}")
    return found


# data checks

def expected_level(design, stage, word):
    return word ^ ((stage + 1) % 2) if design.function == "invert" else word


def check_data(design, run, periods=PERIODS):
    """Each stage must hold the right word wherever the window sees it, on both chains."""
    times = run.vectors["time"]
    period = run.period_ps * 1e-12
    start, stop = run.window
    levels = words(periods + 1)
    problems = []
    for cycle in range(periods):
        for stage in range(STAGES):
            # adiabatic: middle of the stage's hold
            moment = (stage + 2.5) * period / 4 + cycle * period
            if start <= moment <= stop:
                true_rail, complement = (float(numpy.interp(moment, times, run.vectors[f"v({rail})"]))
                                         for rail in rails(adiabatic_net(stage + 1)))
                state = fourphase.rail_state(true_rail, complement, run.vdd)
                if state != str(expected_level(design, stage, levels[cycle])):
                    problems.append(f"stage {stage} of the adiabatic chain holds {state} at {moment * 1e9:.2f} ns "
                                    f"({true_rail:.3f} / {complement:.3f} V)")

            # static: just before the next input edge
            moment = (cycle + 1.45) * period
            if start <= moment <= stop:
                volts = float(numpy.interp(moment, times, run.vectors[f"v({cmos_net(stage + 1)})"]))
                want = expected_level(design, stage, levels[cycle])
                if abs(volts - want * run.vdd) > 0.1 * run.vdd:
                    problems.append(f"stage {stage} of the static chain is at {volts:.3f} V at "
                                    f"{moment * 1e9:.2f} ns, {want} expected")
    if problems:
        raise ChainError("the chains do not carry the data: " + "; ".join(problems[:4]))


# runs

def simulate(design, folder, header, netlists, period_ps=PERIOD_PS, max_step_ps=MAX_STEP_PS, periods=PERIODS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in [header, *netlists]:
        if not Path(path).is_file():
            raise ChainError(f"{path} is missing (signoff extract signoff/pulse_rails.toml writes the netlists)")
    vdd = spice.header_vdd(header)
    text = deck(design, port_orders(design, netlists), vdd, header, netlists, period_ps, max_step_ps, periods)
    (folder / DECK).write_text(text)
    (folder / RAW).unlink(missing_ok=True)
    output = spice.run(folder, DECK)
    return evaluate(design, folder / RAW, output, vdd, period_ps, max_step_ps, periods)


def evaluate(design, raw_path, output, vdd, period_ps, max_step_ps=MAX_STEP_PS, periods=PERIODS):
    try:
        vectors = raw.read(raw_path)
    except raw.RawError as error:
        raise ChainError(str(error)) from None
    missing = [name for name in probes() if name not in vectors]
    if missing:
        raise ChainError(f"{raw_path} has no {', '.join(missing)}")
    start, stop = window(period_ps, periods)
    if vectors["time"][-1] < stop * (1 - 1e-9):
        raise ChainError(f"the transient stopped at {vectors['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")

    integrated, didt, didt_times = {}, {}, {}
    for supply in (*ADIABATIC_SUPPLIES, *CMOS_SUPPLIES):
        volts, amps = vectors[f"v({supply})"], vectors[f"i(v{supply})"]
        integrated[supply] = analysis.supply_energy(vectors["time"], volts, amps, start, stop)
        didt[supply], didt_times[supply] = analysis.peak_didt(vectors["time"], amps, start, stop)
    run = Run(design, period_ps, max_step_ps, vdd, (start, stop), vectors, integrated, measures(output),
              didt, didt_times)
    check_data(design, run, periods)
    return run

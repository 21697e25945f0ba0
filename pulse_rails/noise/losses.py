"""Where a 2N-2N2P gate's energy goes, and hand estimates of both chains."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from pulse_rails import spice
from pulse_rails.noise import analysis
from pulse_rails.noise.chain import CLOCKS, PERIODS, STAGES, ChainError, adiabatic_net, rails

PROBE_VOLTS = 0.05  # drain-source voltage at which the on-resistance is read
KIT_LIBERTY = Path("libs.ref") / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_{corner}.lib"
RESISTANCE_DECK = "on_resistance.sp"


@dataclass(frozen=True)
class Split:
    stage: int
    energy: float  # J drawn from the stage's PC over one cycle
    capacitance: float  # F of the high rail, from the charge returned in recover
    residue_volts: float
    residue: float  # J left on the rail after recover and dumped by the tree
    evaluate_conduction: float  # J lost in the PMOS that charges the rail
    recover_conduction: float  # J lost in the same PMOS while it returns the charge
    crowbar: float  # J, the rest
    crowbar_charge: float  # C that PC delivers in evaluate beyond what the rail takes

    @property
    def conduction(self):
        return self.evaluate_conduction + self.recover_conduction


def stage_split(run, stage, cycle=PERIODS - 2):
    """Losses of one stage over one cycle of its clock, read from the raw vectors.

    The high rail's capacitance is the charge that PC takes back in recover over the rail's
    fall. PC's own coupling, mostly through the latch PMOS gates, adds to that charge, so the
    figure runs high by about that coupling. Conduction loss is that capacitance times the
    rail's slope times the drop across the PMOS, and the crowbar is what PC delivers beyond
    the residue and the conduction loss."""
    if not 0 <= stage < STAGES:
        raise ChainError(f"the chain has no stage {stage}")
    vectors, times = run.vectors, run.vectors["time"]
    quarter = run.period_ps * 1e-12 / 4
    start = (stage + 1) * quarter + cycle * run.period_ps * 1e-12
    if start < run.window[0] or start + 4 * quarter > run.window[1] * (1 + 1e-9):
        raise ChainError(f"cycle {cycle} of stage {stage} lies outside the window")
    phases = [start + index * quarter for index in range(5)]

    clock = CLOCKS[stage]
    clock_volts = vectors[f"v({clock})"]
    clock_amps = -vectors[f"i(v{clock})"]
    energy = analysis.window_integral(times, clock_volts * clock_amps, phases[0], phases[4])

    middle_of_hold = (phases[1] + phases[2]) / 2
    high = max((vectors[f"v({rail})"] for rail in rails(adiabatic_net(stage + 1))),
               key=lambda volts: numpy.interp(middle_of_hold, times, volts))
    held, residue_volts, initial = (float(numpy.interp(moment, times, high))
                                    for moment in (phases[2], phases[3], phases[0]))
    if held - residue_volts < 0.1 * run.vdd:
        raise ChainError(f"stage {stage} returns almost nothing in recover ({held:.3f} V to {residue_volts:.3f} V)")
    returned = -analysis.window_integral(times, clock_amps, phases[2], phases[3])
    capacitance = returned / (held - residue_volts)

    slope = numpy.gradient(high, times)
    evaluate = analysis.window_integral(times, (clock_volts - high) * capacitance * slope, phases[0], phases[1])
    recover = analysis.window_integral(times, (high - clock_volts) * capacitance * -slope, phases[2], phases[3])
    residue = 0.5 * capacitance * residue_volts ** 2
    delivered = analysis.window_integral(times, clock_amps, phases[0], phases[1])
    return Split(stage, energy, capacitance, residue_volts, residue, evaluate, recover,
                 energy - residue - evaluate - recover, delivered - capacitance * (held - initial))


def mean_split(splits):
    fields = ("energy", "capacitance", "residue_volts", "residue", "evaluate_conduction", "recover_conduction",
              "crowbar", "crowbar_charge")
    return Split(-1, *(float(numpy.mean([getattr(split, name) for split in splits])) for name in fields))


# hand estimates

def adiabatic_estimate(capacitance, residue_volts, resistance, vdd, ramp_s):
    """Residue plus charge and recovery through R over one ramp each, in J per gate and cycle.
    The ramp is the charging time of the thesis's equation 1.1, a quarter of the period here."""
    return 0.5 * capacitance * residue_volts ** 2 + 2 * resistance * capacitance / ramp_s * capacitance * vdd ** 2


def cmos_estimate(load, input_capacitance, vdd, stages=STAGES):
    """Each node of a chain with alternating data rises every other period and draws C V^2
    from VDD when it does. The last node carries the load alone."""
    nodes = [load + input_capacitance] * (stages - 1) + [load]
    return 0.5 * sum(nodes) * vdd ** 2


def resistance_deck(header, netlist, vdd, probe_volts=PROBE_VOLTS):
    """Y held low by its tree, so Y_N's PMOS is fully on with PC at VDD; Y_N is held just below PC."""
    return "\n".join([
        "* on-resistance of the latch PMOS of pr_2n2n2p_inv_1",
        f".include {header}",
        f".include {netlist}",
        f"Vpc pc 0 {vdd:g}",
        f"Vvdd vdd 0 {vdd:g}",
        "Vvss vss 0 0",
        f"Va a 0 {vdd:g}",
        "Va_n a_n 0 0",
        f"Vprobe y_n 0 {vdd - probe_volts:g}",
        "Xdut a a_n y y_n pc vdd vss pr_2n2n2p_inv_1",
        ".control",
        "op",
        "print i(vprobe)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def on_resistance(folder, header, netlist, probe_volts=PROBE_VOLTS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.header_vdd(header)
    (folder / RESISTANCE_DECK).write_text(resistance_deck(header, netlist, vdd, probe_volts))
    output = spice.run(folder, RESISTANCE_DECK)
    match = re.search(r"^\s*i\(vprobe\)\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    if not match:
        raise ChainError(f"ngspice printed no i(vprobe) (see {folder / 'ngspice.log'})")
    current = float(match[1])

    # the PMOS drives current into Y_N, which flows into the probe's plus node
    if current <= 0:
        raise ChainError(f"the latch PMOS drives {current:g} A into Y_N, so it is not on")
    return probe_volts / current


def kit_input_capacitance(cell, pin, corner_name, kit_root=None):
    """A pin's capacitance in F, from the kit's own Liberty of the corner."""
    root = Path(kit_root) if kit_root else spice.kit_root()
    path = root / str(KIT_LIBERTY).format(corner=corner_name)
    if not path.is_file():
        raise ChainError(f"the kit has no Liberty {path}")
    text = path.read_text()
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*(\w+)\s*\)', text)
    if not unit or unit[2].lower() not in ("pf", "ff"):
        raise ChainError(f"{path} states no capacitive_load_unit in pF or fF")
    scale = float(unit[1]) * (1e-12 if unit[2].lower() == "pf" else 1e-15)
    start = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text)
    if not start:
        raise ChainError(f"{path} has no cell {cell}")
    following = re.search(r'\bcell\s*\(', text[start.end():])
    body = text[start.end():start.end() + following.start()] if following else text[start.end():]
    found = re.search(rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)\s*\{{[^}}]*?\bcapacitance\s*:\s*([0-9.eE+-]+)', body)
    if not found:
        raise ChainError(f"{path} gives no capacitance for {cell} pin {pin}")
    return float(found[1]) * scale

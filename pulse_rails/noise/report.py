"""Supply-noise report: the chains at both corners, at 50 and 10 MHz, with losses and hand estimates."""

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pulse_rails import spice
from pulse_rails.noise import analysis, bench, chain, losses
from pulse_rails.noise.chain import ADIABATIC_SUPPLIES, ChainError
from pulse_rails.spice import EXTRACTED, ROOT, SpiceError

BUILD = ROOT / "build" / "noise" / "report"
REPORT = ROOT / "doc" / "reports" / "supply_noise.md"
GENERATOR = "pulse_rails/noise/report.py (make noise, python -m pulse_rails.noise)"

HAND_FACTOR = 1.5  # review R8
STRETCH_RATIO = 0.5
STEP_LIMIT_PCT = 5  # review R9
ENERGY_LIMIT_PCT = 1
PAPER = "Low-power Adiabatic Logic Circuit: Simulation and Energy Dissipation Comparison"

# the paper's Table 2.2, in pJ per cycle
PAPER_ENERGY = {"2n-2n2p quasi-adiabatic": 5.69, "2n2p-2n": 3.45, "ECRL": 3.61, "static CMOS": 3.33}

CASES = [
    ("inverter", 20000.0), ("inverter", 100000.0), ("mux2", 20000.0), ("adder", 20000.0),
]


@dataclass
class Result:
    design: str
    corner: str
    period_ps: float
    vdd: float
    adiabatic_energy: float
    cmos_energy: float
    errors: dict
    didt: dict
    half_didt: dict
    splits: list
    resistance: float | None
    input_capacitance: float | None
    seconds: float

    @property
    def megahertz(self):
        return 1e6 / self.period_ps

    @property
    def ratio(self):
        return self.adiabatic_energy / self.cmos_energy

    @property
    def changes(self):
        return analysis.step_changes_pct(self.didt, self.half_didt)

    @property
    def split(self):
        return losses.mean_split(self.splits)

    @property
    def hand(self):
        split = self.split
        return losses.adiabatic_estimate(split.capacitance, split.residue_volts, self.resistance, self.vdd,
                                         self.period_ps * 1e-12 / 4)

    @property
    def cmos_hand(self):
        return losses.cmos_estimate(chain.LOAD_FF * 1e-15, self.input_capacitance, self.vdd)


def run_case(design_name, corner_name, period_ps, base):
    started = time.monotonic()
    design = chain.DESIGNS[design_name]
    corner = spice.corner(corner_name)
    folder = Path(base) / f"{design.name}_{corner.name}_{1e6 / period_ps:g}MHz"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    netlists = [EXTRACTED / f"{name}.spice" for name in (design.cell, *design.kit_cells)]

    full, half = bench.run_pair(design, header, netlists, folder, period_ps)
    splits, resistance, capacitance = [], None, None
    if design.name == "inverter":
        splits = [losses.stage_split(full, stage) for stage in range(chain.STAGES)]
        resistance = losses.on_resistance(folder / "on_resistance", header, netlists[0])
        capacitance = losses.kit_input_capacitance(design.reference, design.reference_in, corner.name)
    return Result(design.name, corner.name, period_ps, full.vdd, full.adiabatic_energy, full.cmos_energy,
                  full.integration_errors, full.didt, half.didt, splits, resistance, capacitance,
                  time.monotonic() - started)


def run_all(cases, corners, base, jobs):
    work = [(design, corner.name, period) for design, period in cases for corner in corners]
    results, failures = [], []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_case, *item, base): item for item in work}
        for future, item in futures.items():
            try:
                results.append(future.result())
            except (ChainError, SpiceError, analysis.AnalysisError, OSError) as error:
                failures.append((item, str(error)))
    return results, failures


# writing

def number(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


def fixed(value, places=2):
    return f"{value:.{places}f}"


def energy_table(results):
    lines = [
        "| chain | corner | frequency (MHz) | adiabatic (fJ) | static CMOS (fJ) | ratio | scipy against .meas, worse chain (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        design = chain.DESIGNS[result.design]
        lines.append(f"| {design.cell} against {design.reference_label} | {result.corner} | {result.megahertz:g} | "
                     f"{fixed(result.adiabatic_energy * 1e15)} | {fixed(result.cmos_energy * 1e15)} | "
                     f"{fixed(result.ratio, 3)} | {fixed(max(result.errors.values()), 4)} |")
    return lines


def didt_table(results):
    supplies = [*ADIABATIC_SUPPLIES, "vdd_cmos"]
    names = ["PC0", "PC1", "PC2", "PC3", "VDD", "VDD of CMOS"]
    lines = [
        "| chain | corner | frequency (MHz) | " + " | ".join(names) + " | largest change at half step (%) |",
        "|---|---|---|" + "---|" * len(names) + "---|",
    ]
    for result in results:
        cells = " | ".join(fixed(result.didt[supply] / bench.MA_PER_NS, 4) for supply in supplies)
        lines.append(f"| {result.design} | {result.corner} | {result.megahertz:g} | {cells} | "
                     f"{fixed(analysis.worst(result.changes)[1], 3)} |")
    return lines


def loss_table(results):
    lines = [
        "| corner | frequency (MHz) | stage | energy (fJ) | C (fF) | residue (V) | residue (fJ) | "
        "conduction in evaluate (fJ) | conduction in recover (fJ) | crowbar (fJ) | crowbar charge (fC) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for split in [*result.splits, result.split]:
            stage = "mean" if split.stage < 0 else str(split.stage)
            lines.append(f"| {result.corner} | {result.megahertz:g} | {stage} | {fixed(split.energy * 1e15)} | "
                         f"{fixed(split.capacitance * 1e15)} | {fixed(split.residue_volts, 3)} | "
                         f"{fixed(split.residue * 1e15)} | {fixed(split.evaluate_conduction * 1e15)} | "
                         f"{fixed(split.recover_conduction * 1e15)} | {fixed(split.crowbar * 1e15)} | "
                         f"{fixed(split.crowbar_charge * 1e15)} |")
    return lines


def hand_table(results):
    lines = [
        "| corner | frequency (MHz) | R (kOhm) | simulated per gate (fJ) | hand estimate per gate (fJ) | "
        "simulated over hand | within 1.5 | CMOS simulated (fJ) | CMOS hand estimate (fJ) | CMOS simulated over hand |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        per_gate = result.split.energy
        over = per_gate / result.hand
        cmos_over = result.cmos_energy / result.cmos_hand
        lines.append(f"| {result.corner} | {result.megahertz:g} | {fixed(result.resistance / 1e3)} | "
                     f"{fixed(per_gate * 1e15)} | {fixed(result.hand * 1e15)} | {fixed(over)} | "
                     f"{'yes' if 1 / HAND_FACTOR <= over <= HAND_FACTOR else 'no'} | "
                     f"{fixed(result.cmos_energy * 1e15)} | {fixed(result.cmos_hand * 1e15)} | {fixed(cmos_over)} |")
    return lines


def stretch_sentence(inverters):
    at_fifty = [result for result in inverters if result.megahertz == 50]
    if not at_fifty:
        return "No inverter chain ran at 50 MHz."
    missed = [result for result in at_fifty if result.ratio > STRETCH_RATIO]
    if not missed:
        return "Both corners meet it."
    return ("It is missed at " + " and ".join(f"{result.corner} ({fixed(result.ratio, 3)})" for result in missed)
            + ".")


def didt_sentence(inverters):
    lines = []
    for result in inverters:
        if result.megahertz == 50:
            clock = max(result.didt[supply] for supply in chain.CLOCKS)
            lines.append(f"At {result.corner} and 50 MHz the static chain's VDD reaches "
                         f"{fixed(result.didt['vdd_cmos'] / clock, 0)} times the peak di/dt of the steepest "
                         "power clock.")
    return [" ".join(lines), ""] if lines else []


def write(results, failures, corners, path=REPORT):
    order = {(design, period): index for index, (design, period) in enumerate(CASES)}
    corner_order = {corner.name: index for index, corner in enumerate(corners)}
    results = sorted(results, key=lambda result: (order[(result.design, result.period_ps)],
                                                  corner_order[result.corner]))
    inverters = [result for result in results if result.design == "inverter"]
    worst_error = max((max(result.errors.values()) for result in results), default=float("nan"))
    worst_change = max((analysis.worst(result.changes)[1] for result in results), default=float("nan"))
    hand_ratios = [result.split.energy / result.hand for result in inverters]
    cmos_ratios = [result.cmos_energy / result.cmos_hand for result in inverters]
    reference = {(result.corner, result.megahertz): result for result in inverters}

    lines = [
        f"Generated by {GENERATOR}; do not edit.",
        "",
        "# Supply noise",
        "",
        "Each row is one ngspice session of two chains on the extracted netlists, run again at half the "
        f"maximum step for the di/dt check. The adiabatic chain has four gates on PC0 to PC3 with "
        f"{chain.LOAD_FF:g} fF on each output rail, and the static CMOS chain has four kit cells on their "
        f"own VDD with {chain.LOAD_FF:g} fF on each output. Both carry alternating data, and the energy is "
        f"the mean over the last {chain.WINDOW_PERIODS} of {chain.PERIODS} periods, summed over PC0 to PC3 "
        f"and VDD for the adiabatic chain and over VDD for the static one. The maximum step is "
        f"{chain.MAX_STEP_PS:g} ps and {chain.MAX_STEP_PS / 2:g} ps in the rerun. doc/noise.rst describes "
        "the chains and the method.",
        "",
        "## Energy per cycle",
        "",
        *energy_table(results),
        "",
        f"The integration by scipy and ngspice's `.meas` differ by at most {fixed(worst_error, 4)}%, against "
        f"the specification's {ENERGY_LIMIT_PCT}% (row energy_integration). The specification's stretch row "
        f"energy_ratio asks for {STRETCH_RATIO:g} or less from the inverter chains at 50 MHz and gates nothing. "
        + stretch_sentence(inverters),
        "",
        "## Peak di/dt",
        "",
        f"Each supply current is resampled on a {analysis.GRID_PS:g} ps grid and smoothed by a "
        f"{analysis.SMOOTHING_PS:g} ps moving average before it is differentiated, so every figure below "
        f"holds for a bandwidth of {fixed(analysis.bandwidth_ghz())} GHz (-3 dB). The figures are in mA/ns "
        "and are the largest magnitude in the window. The last column is the largest change of any of them "
        f"in the rerun at half the maximum step, which must stay below {STEP_LIMIT_PCT}% (review R9). "
        f"The largest change is {fixed(worst_change, 3)}%.",
        "",
        *didt_table(results),
        "",
        *didt_sentence(inverters),
        "## Where the inverter's energy goes",
        "",
        "Each stage's losses are read from the raw vectors over one cycle of its clock. C is the charge "
        "that PC takes back in recover divided by the fall of the high rail. That charge also holds what "
        "PC's own capacitance, mostly the gates of the latch PMOS, returns as PC falls, so C overstates "
        "the rail, and a negative crowbar below shows by how much at least. The residue is 0.5 C V^2 "
        "with V the high rail at the end of recover, which the tree dumps into VSS when the data flips. "
        "The conduction loss is C times the slope of the high rail times the drop across the latch "
        "PMOS that charges it (in evaluate) and discharges it (in recover). The crowbar is the rest of the energy that PC delivers, and its charge is what PC "
        "gives in evaluate beyond C times the rail's rise. The last stage has no fan-out, so its C is "
        "smaller.",
        "",
        *loss_table(inverters),
        "",
        "## Hand estimates",
        "",
        "The hand estimate of review R8 is the residue plus 2 (RC/t) C V^2 for one charge and one "
        "recovery. t is the time to charge of equation 1.1 of the thesis on adiabatic logic (section "
        "1.4.2), here the ramp of a quarter period, and C and the residue come from the mean row above. "
        "R is the on-resistance of "
        "the latch PMOS in the extracted inverter, from an operating point with PC at VDD, the PMOS gate "
        f"at VSS and {losses.PROBE_VOLTS * 1e3:g} mV across it. For the static chain, every node rises in "
        "every other period and draws C V^2 when it does, with C the 10 fF load plus the input "
        "capacitance of sg13g2_inv_1 in the kit's Liberty of the corner (the last node carries the load "
        "alone).",
        "",
        *hand_table(inverters),
        "",
    ]
    if inverters:
        met = all(1 / HAND_FACTOR <= ratio <= HAND_FACTOR for ratio in hand_ratios)
        lines += [
            (f"The adiabatic estimate lies within a factor of {HAND_FACTOR:g} of the simulation everywhere."
             if met else
             f"The simulated energy per gate is {fixed(min(hand_ratios))} to {fixed(max(hand_ratios))} times "
             f"the adiabatic estimate, so the estimate misses the factor of {HAND_FACTOR:g} that review R8 "
             "asks for. It leaves out the conduction loss in evaluate, which the loss table shows to be "
             "the largest term. The latch PMOS has its bulk on VDD and its source on PC, so it turns on "
             "only when PC is well past |Vtp| and then charges the rail far from adiabatically. "
             "signoff/pending keeps the row."),
            f"The static chain's simulated energy is {fixed(min(cmos_ratios))} to {fixed(max(cmos_ratios))} "
            "times its estimate, the rest being short-circuit current and the cells' own capacitance.",
            "",
        ]

    lines += [
        "## Other documents",
        "",
        f"The Japanese energy comparison ({PAPER}) runs inverters with {chain.LOAD_FF:g} fF loads on a "
        "trapezoidal power clock at 50 MHz and integrates V times I over every supply (section 2.1), "
        "as we do. Its Table 2.2 gives, in pJ per cycle, "
        + ", ".join(f"{energy:g} for {family}" for family, energy in PAPER_ENERGY.items())
        + ". Those figures come from a 0.18 um process at 1.8 V, so we report our ratio beside them and "
        "gate nothing on the comparison.",
    ]
    typical_fast = reference.get((corners[0].name, 50.0))
    typical_slow = reference.get((corners[0].name, 10.0))
    if typical_fast and typical_slow:
        lines += [
            "",
            f"The design review measured 2N-2N2P chains at 0.66 to 0.85 of the CMOS chain at 50 MHz and 0.49 "
            f"at 10 MHz (tt, ideal sources). Our inverter chain gives {fixed(typical_fast.ratio)} and "
            f"{fixed(typical_slow.ratio)} at {corners[0].name}.",
        ]

    if failures:
        lines += ["", "## Runs that failed", ""]
        lines += [f"- {design} at {corner}, {1e6 / period:g} MHz: {message}"
                  for (design, corner, period), message in failures]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=REPORT, help="report file (default: %(default)s)")
    parser.add_argument("--dir", type=Path, default=BUILD, help="work folder (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice sessions at once (default: %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        corners = spice.locked_corners()
    except SpiceError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    started = time.monotonic()
    results, failures = run_all(CASES, corners, arguments.dir.resolve(), arguments.jobs)
    write(results, failures, corners, arguments.out)
    for result in results:
        print(f"noise: {result.design} {result.corner} {result.megahertz:g} MHz: adiabatic "
              f"{result.adiabatic_energy * 1e15:.2f} fJ, CMOS {result.cmos_energy * 1e15:.2f} fJ, ratio "
              f"{result.ratio:.3f}, {result.seconds:.0f} s")
    for (design, corner, period), message in failures:
        print(f"noise: {design} {corner} {1e6 / period:g} MHz failed: {message}", file=sys.stderr)
    print(f"wrote {arguments.out} in {time.monotonic() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

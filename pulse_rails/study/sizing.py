"""Static-flip sizing of 2N-2N2P and PFAL trees with PC held at VDD."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from pulse_rails.layout.kit import LATCH_PMOS_LENGTH, LATCH_PMOS_WIDTH
from pulse_rails.spice import ERROR_LINE, KIT, MODELS, ROOT, SPICEINIT, Corner, locked_corners

BENCHES = ROOT / "benches" / "sizing"
BUILD = ROOT / "build" / "sizing"
REPORT = ROOT / "doc" / "reports" / "static_flip_sizing.md"
INVERTER = ROOT / "spice" / "pr_2n2n2p_inv_1.spice"
CORNER_LIBRARY = MODELS.name

WIDTHS = (0.15, 0.3, 0.5, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0)
LONG_PMOS_WIDTHS = (0.15, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0)
EDGE_NS = 1.0
SLOW_EDGE_NS = 5.0
HAND_EDGE_NS = 0.01
WINDOW_NS = 20.0
RAIL_FRACTION = 0.1
# The estimate only leaves time out, so the simulation can't be faster than it. Above
# 2.5 the left-out tail would be longer than the two estimated phases and a half
# together, and the estimate would no longer explain the flip. Either bound
# breaks when the simulated time is halved or doubled from the 1.87 of the run.
HAND_BAND = (1.0, 2.5)

FLIP_FIGURES = ("y_final", "y_n_final", "y_settle", "y_n_settle")
HAND_FIGURES = ("vdd", "i_fall", "i_rise", "c_fall", "c_rise", "t_fall", "t_rise")

class StudyError(Exception):
    pass


class SimulatorMissing(StudyError):
    pass


class SimulationError(StudyError):
    pass


CORNERS = locked_corners()


@dataclass(frozen=True)
class Variant:
    key: str
    family: str
    deck: str
    title: str
    sizes: tuple
    widths: tuple = WIDTHS
    extra: tuple = ()


def _latch(w_n, l_n, w_p=0.30, l_p=0.13, load=0):
    return (("w_latch_n", w_n), ("l_latch_n", l_n), ("w_latch_p", w_p), ("l_latch_p", l_p),
            ("c_load", load))


def _stack(height, w_latch):
    return Variant(f"2n2n2p_h{height}" + ("" if w_latch == 0.30 else "_w015"), "2N-2N2P",
                   "flip_2n2n2p_stack.sp", f"stack of {height}, latch {w_latch:.2f}/0.13",
                   (("height", height),) + _latch(w_latch, 0.13, w_latch))


def _long_pmos_stack(height, w_n):
    """A stack against the drawn cells' latch PMOS."""
    w_p, l_p = LATCH_PMOS_WIDTH / 1000, LATCH_PMOS_LENGTH / 1000
    return Variant(f"2n2n2p_h{height}_p{round(w_p * 100):03d}", "2N-2N2P", "flip_2n2n2p_stack.sp",
                   f"stack of {height}, latch NMOS {w_n:.2f}/0.13, PMOS {w_p:.2f}/{l_p:.2f}",
                   (("height", height),) + _latch(w_n, 0.13, w_p, l_p), widths=LONG_PMOS_WIDTHS)


def _mux2(key, w_n, l_n, w_p, l_p, load=0):
    title = f"MUX2, latch NMOS {w_n:.2f}/{l_n:.2f}, PMOS {w_p:.2f}/{l_p:.2f}"
    if load:
        title += f", {load:g} fF on each output"
    return Variant(key, "PFAL", "flip_pfal_mux2.sp", title, _latch(w_n, l_n, w_p, l_p, load))


VARIANTS = (
    Variant("inv_drawn", "2N-2N2P", "flip_inv.sp",
            "pr_2n2n2p_inv_1 as drawn (latch PMOS 0.80/0.30, the rest 0.30/0.13)", (), widths=(0.3,),
            extra=(INVERTER,)),
    _stack(1, 0.30),
    _stack(2, 0.30),
    _stack(3, 0.30),
    _stack(3, 0.15),
    _long_pmos_stack(1, 0.30),
    _long_pmos_stack(3, 0.15),
    _mux2("pfal_mux2_l013", 0.30, 0.13, 0.30, 0.13),
    _mux2("pfal_mux2_l050", 0.30, 0.50, 0.30, 0.13),
    _mux2("pfal_mux2_l060", 0.30, 0.60, 0.30, 0.13),
    _mux2("pfal_mux2_w015", 0.15, 0.13, 0.15, 0.13),
    _mux2("pfal_mux2_w015_l050", 0.15, 0.50, 0.15, 0.13),
    _mux2("pfal_mux2_w015_l060", 0.15, 0.60, 0.15, 0.13),
    _mux2("pfal_mux2_w015_l050_p030", 0.15, 0.50, 0.15, 0.30),
    _mux2("pfal_mux2_w015_l050_10f", 0.15, 0.50, 0.15, 0.13, 10),
    _mux2("pfal_mux2_w015_l060_10f", 0.15, 0.60, 0.15, 0.13, 10),
    _mux2("pfal_mux2_w015_l050_p030_10f", 0.15, 0.50, 0.15, 0.30, 10),
)


@dataclass(frozen=True)
class Point:
    label: str
    deck: str
    corner: Corner
    parameters: tuple
    figures: tuple
    extra: tuple = ()


@dataclass
class Outcome:
    variant: str
    corner: str
    width: float
    edge_ns: float
    high: float
    low: float
    settle_ns: float | None
    flips: bool


@dataclass
class Study:
    outcomes: list = field(default_factory=list)
    edge_checks: list = field(default_factory=list)
    hand: dict = field(default_factory=dict)
    simulator: str = ""


def _number_text(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


# ngspice output

def parse_figures(text, names, returncode=0):
    """Returns the named "name = number" figures, or raises SimulationError."""
    if returncode != 0:
        raise SimulationError(f"ngspice exited with status {returncode}: {_first_error(text)}")
    if not text or not text.strip():
        raise SimulationError("ngspice printed nothing")
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise SimulationError(f"ngspice reported an error: {line.strip()}")

    figures = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$", re.IGNORECASE | re.MULTILINE)
        values = set()
        for match in pattern.finditer(text):
            words = match.group(1).split()
            if not words:
                raise SimulationError(f"{name} is printed without a value")
            try:
                value = float(words[0])
            except ValueError:
                raise SimulationError(f"{name} is not a number: {words[0]!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"{name} is not finite: {words[0]!r}")
            values.add(value)
        if not values:
            raise SimulationError(f"ngspice printed no figure {name}")
        if len(values) > 1:
            raise SimulationError(f"{name} is printed with different values {sorted(values)}")
        figures[name] = values.pop()
    return figures


def _first_error(text):
    for line in (text or "").splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return "no error line printed"


# decisions

def flips(high, low, vdd):
    """The cell has flipped when the true output is above 0.9 VDD and the other below 0.1 VDD."""
    for name, value in (("high", high), ("low", low), ("vdd", vdd)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} level {value!r} is not a finite number")
    if vdd <= 0:
        raise ValueError(f"supply {vdd!r} is not positive")
    return high > (1 - RAIL_FRACTION) * vdd and low < RAIL_FRACTION * vdd


def smallest_flipping_width(outcomes):
    """Smallest swept width from which every wider point flips, or None."""
    if not outcomes:
        raise ValueError("no widths were swept")
    smallest = None
    for width in sorted(outcomes, reverse=True):
        if not outcomes[width]:
            break
        smallest = width
    return smallest


def width_for_every_corner(smallest):
    """Widest of the corners' smallest flipping widths, or None when a corner has none."""
    if not smallest:
        raise ValueError("no corners were swept")
    values = list(smallest.values())
    return None if None in values else max(values)


def monotonic(outcomes):
    """True when no swept width flips below one that does not."""
    seen_flip = False
    for width in sorted(outcomes):
        if outcomes[width]:
            seen_flip = True
        elif seen_flip:
            return False
    return True


def within_band(simulated, estimate, band=HAND_BAND):
    for name, value in (("simulated", simulated), ("estimate", estimate)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} time {value!r} is not a positive number")
    low, high = band
    return low <= simulated / estimate <= high


# runs

def kit_path(kit=KIT, pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    path = root / kit
    library = path / MODELS
    if not library.is_file():
        raise StudyError(f"kit {kit}: {library} is missing")
    if not (path / SPICEINIT).is_file():
        raise StudyError(f"kit {kit}: {path / SPICEINIT} is missing")
    return path


def find_simulator(command="ngspice"):
    path = shutil.which(command)
    if path is None:
        raise SimulatorMissing(f"{command} is not found, so the study cannot run")
    return path


def simulator_version(simulator):
    result = subprocess.run([simulator, "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        match = re.search(r"ngspice-\S+", line)
        if match:
            return match.group(0)
    raise SimulatorMissing(f"{simulator} -v printed no ngspice version")


def run_point(point, build, kit=KIT, simulator="ngspice", pdk_root=None):
    kit_root = kit_path(kit, pdk_root)
    executable = find_simulator(simulator)
    deck = BENCHES / point.deck
    if not deck.is_file():
        raise StudyError(f"{deck} is missing")

    folder = Path(build) / point.label
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(deck, folder / point.deck)
    for path in point.extra:
        shutil.copy(path, folder / Path(path).name)

    # The kit's .spiceinit loads the PSP model. One thread a run, so that the pool sets the load.
    init = (kit_root / SPICEINIT).read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    corner = point.corner
    lines = [
        "* generated by pulse_rails/study/sizing.py",
        f".lib {kit_root / MODELS} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    lines += [f".param {name}={value:g}" for name, value in point.parameters]
    (folder / "point.spice").write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, PDK=kit, PDK_ROOT=str(kit_root.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(
        [executable, "-b", point.deck], cwd=folder, env=environment,
        capture_output=True, text=True,
    )
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)
    try:
        return parse_figures(result.stdout + "\n" + result.stderr, point.figures, result.returncode)
    except SimulationError as error:
        raise SimulationError(f"{point.label}: {error} (see {folder})") from None


def flip_point(variant, corner, width, edge_ns):
    parameters = (("t_edge", edge_ns * 1e-9), ("t_window", WINDOW_NS * 1e-9),
                  ("rail_fraction", RAIL_FRACTION)) + variant.sizes
    label = f"{variant.key}_{corner.process}_e{_number_text(edge_ns)}"
    if variant.deck != "flip_inv.sp":
        parameters += (("w_tree", width),)
        label += f"_w{_number_text(width)}"
    return Point(label, variant.deck, corner, parameters, FLIP_FIGURES, variant.extra)


def judge(variant, corner, width, edge_ns, figures):
    high, low = figures["y_final"], figures["y_n_final"]
    flipped = flips(high, low, corner.vdd)
    settle = max(figures["y_settle"], figures["y_n_settle"]) * 1e9 if flipped else None
    return Outcome(variant.key, corner.name, width, edge_ns, high, low, settle, flipped)


def _run_all(points, jobs, build, kit, simulator):
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_point, point, build, kit, simulator) for point in points]
        return [future.result() for future in futures]


def _sweep(study, variant, corner):
    return {o.width: o.flips for o in study.outcomes
            if o.variant == variant.key and o.corner == corner.name}


def run_study(jobs=None, build=BUILD, kit=KIT, simulator="ngspice"):
    jobs = jobs or os.cpu_count() or 1
    kit_path(kit)
    study = Study(simulator=simulator_version(find_simulator(simulator)))

    # main sweep and hand check
    tasks = [(variant, corner, width, EDGE_NS)
             for variant in VARIANTS for corner in CORNERS for width in variant.widths]
    typical = CORNERS[0]
    drawn = next(variant for variant in VARIANTS if variant.key == "inv_drawn")
    hand_flip = flip_point(drawn, typical, 0.3, HAND_EDGE_NS)
    hand_bias = Point("inv_hand_check_tt", "inv_hand_check.sp", typical, (), HAND_FIGURES, (INVERTER,))
    points = [flip_point(*task) for task in tasks] + [hand_flip, hand_bias]
    results = _run_all(points, jobs, build, kit, simulator)
    for task, figures in zip(tasks, results):
        study.outcomes.append(judge(*task, figures))
    study.hand = hand_check(results[-2], results[-1])

    # Run the smallest flipping width and the width below it again with slow edges, because
    # a fast edge couples charge into the outputs and can flip a latch that DC cannot.
    checks = []
    for variant in VARIANTS:
        for corner in CORNERS:
            sweep = _sweep(study, variant, corner)
            ordered = sorted(sweep)
            smallest = smallest_flipping_width(sweep)
            if smallest is None:
                picks = ordered[-1:]
            else:
                index = ordered.index(smallest)
                picks = ordered[max(index - 1, 0):index + 1]
            checks += [(variant, corner, width, SLOW_EDGE_NS) for width in picks]
    results = _run_all([flip_point(*task) for task in checks], jobs, build, kit, simulator)
    for task, figures in zip(checks, results):
        study.edge_checks.append(judge(*task, figures))
    return study


def hand_check(flip_figures, bias):
    """Settle time of the drawn inverter at tt against C dV / I from the model."""
    vdd = bias["vdd"]
    if abs(vdd - CORNERS[0].vdd) > 1e-6:
        raise StudyError(f"hand check ran at {vdd} V, not at the typical corner's {CORNERS[0].vdd} V")
    if not flips(flip_figures["y_final"], flip_figures["y_n_final"], vdd):
        raise StudyError("the drawn inverter does not flip at tt, so there is no settle time to check")
    for name in ("i_fall", "i_rise", "c_fall", "c_rise", "t_fall", "t_rise"):
        if bias[name] <= 0:
            raise StudyError(f"hand check figure {name} = {bias[name]} is not positive")
    midpoint = bias["c_fall"] * vdd / 2 / bias["i_fall"] + bias["c_rise"] * 0.9 * vdd / bias["i_rise"]
    integrated = bias["t_fall"] + bias["t_rise"]
    simulated = flip_figures["y_settle"]
    return dict(bias, midpoint=midpoint, integrated=integrated, simulated=simulated,
                ratio=simulated / integrated, agrees=within_band(simulated, integrated))


# report

def _levels(outcome):
    if outcome is None:
        return ["", "", "", ""]
    settle = f"{outcome.settle_ns:.3g}" if outcome.flips else "none"
    return [f"{outcome.high:.3f}", f"{outcome.low:.3f}", settle, "yes" if outcome.flips else "no"]


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _width(value):
    return "none swept" if value is None else f"{value:g}"


def smallest_widths(study, variant):
    return {corner.name: smallest_flipping_width(_sweep(study, variant, corner)) for corner in CORNERS}


def render_report(study):
    typical, slow = CORNERS
    widths = ", ".join(f"{width:g}" for width in WIDTHS)
    lines = [
        "Generated by pulse_rails/study/sizing.py (python -m pulse_rails.study.sizing); do not edit.",
        "",
        "# Static flip sizing",
        "",
        f"Each flip point is one {study.simulator} transient of a schematic netlist, not an extracted one. "
        "The 2N-2N2P stacks and the PFAL MUX2 are written in the decks of benches/sizing, and the "
        "drawn inverter is read from its schematic in spice/. Devices are the kit's sg13_lv_nmos and "
        f"sg13_lv_pmos from {CORNER_LIBRARY}, section mos_tt at {typical.vdd:.2f} V and "
        f"{typical.temp:g} C ({typical.name}) and section mos_ss at {slow.vdd:.2f} V and "
        f"{slow.temp:g} C ({slow.name}). Every tree device has the swept width and a 0.13 um "
        f"length, and the widths are {widths} um. Outputs carry no load beyond the cell's own devices "
        "unless a variant names one.",
        "",
        "PC is held at VDD. The cell starts in the opposite state (.ic), the inputs switch with "
        f"{EDGE_NS:g} ns linear edges to the pattern that must flip it, and the levels are read "
        f"{WINDOW_NS:g} ns after the edge. A point flips when Y is above {1 - RAIL_FRACTION:g} VDD and "
        f"Y_N below {RAIL_FRACTION:g} VDD. The settle time runs from the middle of the input edge "
        "to the later of the two outputs reaching its 90% or 10% level. In a 2N-2N2P gate every "
        "device of the stack on Y_N switches on, so that the stack pulls Y_N down against the "
        "latch PMOS. In the MUX2, S = 1 and A = 0 stay put and B rises, so that the two-high path "
        "S.B alone pulls Y up from PC against the latch NMOS.",
        "",
        "## Smallest flipping width",
        "",
    ]
    rows = []
    for variant in VARIANTS:
        if variant.deck == "flip_inv.sp":
            continue
        smallest = smallest_widths(study, variant)
        both = width_for_every_corner(smallest)
        rows.append([variant.family, variant.title]
                    + [_width(smallest[c.name]) for c in CORNERS] + [_width(both)])
    lines += _table(["family", "variant", f"{typical.name} (um)", f"{slow.name} (um)",
                     "both corners (um)"], rows)
    lines += [
        "",
        "A width counts when it and every wider swept width flip. \"none swept\" means that even "
        f"{WIDTHS[-1]:g} um, the widest that the kit's model covers, does not flip.",
        "",
    ]

    for variant in VARIANTS:
        lines += [f"## {variant.family}: {variant.title}", ""]
        header = ["tree width (um)"]
        for corner in CORNERS:
            header += [f"{corner.process} Y (V)", f"{corner.process} Y_N (V)",
                       f"{corner.process} settle (ns)", f"{corner.process} flips"]
        rows = []
        for width in variant.widths:
            row = [f"{width:g}"]
            for corner in CORNERS:
                match = [o for o in study.outcomes if o.variant == variant.key
                         and o.corner == corner.name and o.width == width]
                row += _levels(match[0] if match else None)
            rows.append(row)
        lines += _table(header, rows)
        for corner in CORNERS:
            if not monotonic(_sweep(study, variant, corner)):
                lines += ["", f"At {corner.name} a narrower tree flips where a wider one does not."]
        lines.append("")

    lines += [
        "## Edge check",
        "",
        f"A fast input edge couples charge into the outputs through the tree devices' gate "
        f"capacitance and can flip a latch that the DC drive cannot. The smallest flipping width "
        f"of each variant and the swept width below it (or the widest width where none flips) "
        f"were run again with {SLOW_EDGE_NS:g} ns edges.",
        "",
    ]
    rows = []
    disagreements = 0
    for check in study.edge_checks:
        first = [o for o in study.outcomes if o.variant == check.variant
                 and o.corner == check.corner and o.width == check.width][0]
        same = first.flips == check.flips
        disagreements += not same
        rows.append([check.variant, check.corner, f"{check.width:g}",
                     "yes" if first.flips else "no", "yes" if check.flips else "no",
                     "agree" if same else "DIFFER"])
    lines += _table(["variant", "corner", "tree width (um)", f"flips, {EDGE_NS:g} ns edge",
                     f"flips, {SLOW_EDGE_NS:g} ns edge", "result"], rows)
    lines += ["", f"{disagreements} of {len(rows)} points differ between the two edges.", ""]

    hand = study.hand
    vdd = hand["vdd"]
    lines += [
        "## Hand check",
        "",
        f"The drawn inverter at tt is flipped once more with a {HAND_EDGE_NS * 1000:g} ps edge, so "
        "that its settle time is set by the cell and not by the input. We estimate it in two "
        "phases. First the tree on Y_N pulls Y_N from VDD to VDD/2 against the latch PMOS while "
        "Y is still at VSS, then the latch PMOS on Y charges Y from VSS to 0.9 VDD with Y_N at VSS. "
        "Each phase takes the integral of C dV / I over its swing, with C from a 1 MHz AC analysis of "
        "the cell with both outputs held at the middle of the phase and I from a DC sweep of the "
        "held output (benches/sizing/inv_hand_check.sp). The estimate leaves out the time in which "
        "Y_N falls on from VDD/2 while the PMOS on Y is only partly on, so it comes out short.",
        "",
    ]
    rows = [
        ["capacitance of Y_N, phase 1", f"{hand['c_fall'] * 1e15:.3f} fF"],
        ["capacitance of Y, phase 2", f"{hand['c_rise'] * 1e15:.3f} fF"],
        ["net current out of Y_N at 0.75 VDD", f"{hand['i_fall'] * 1e6:.1f} uA"],
        ["net current into Y at 0.45 VDD", f"{hand['i_rise'] * 1e6:.1f} uA"],
        ["phase 1, integral of C dV / I", f"{hand['t_fall'] * 1e12:.1f} ps"],
        ["phase 2, integral of C dV / I", f"{hand['t_rise'] * 1e12:.1f} ps"],
        ["estimate, sum of the phases", f"{hand['integrated'] * 1e12:.1f} ps"],
        ["same with each current taken at its phase's middle", f"{hand['midpoint'] * 1e12:.1f} ps"],
        ["simulated, input middle to Y at 0.9 VDD", f"{hand['simulated'] * 1e12:.1f} ps"],
        ["simulated over estimate", f"{hand['ratio']:.2f}"],
    ]
    lines += _table(["figure", "value"], rows)
    low, high = HAND_BAND
    verdict = "inside" if hand["agrees"] else "OUTSIDE"
    lines += [
        "",
        f"At VDD = {vdd:.2f} V the simulated time over the estimate is {verdict} the band of "
        f"{low:g} to {high:g}. The estimate only leaves time out, so the ratio can't fall below "
        f"{low:g}. Above {high:g} the left-out tail would be longer than the two estimated phases "
        "and a half together. Halving or doubling the simulated time takes the ratio out of the band.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="parallel ngspice runs (default: the number of cores)")
    parser.add_argument("--build", type=Path, default=BUILD, help="folder for the run folders")
    parser.add_argument("--report", type=Path, default=REPORT, help="Markdown report to write")
    parser.add_argument("--kit", default=KIT, help="kit name under PDK_ROOT")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        study = run_study(arguments.jobs, arguments.build, arguments.kit)
    except StudyError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(render_report(study))
    print(f"sizing: wrote {arguments.report}")
    if not study.hand["agrees"]:
        print(f"sizing: the hand check is outside the band {HAND_BAND}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

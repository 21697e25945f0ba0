"""Four-phase bench: a logic cell on PC1 in ngspice against its Verilog model."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy

from pulse_rails import spice
from pulse_rails.cells import BY_NAME
from pulse_rails.spice import EXTRACTED, ROOT, SpiceError

MODEL = ROOT / "verilog" / "pulse_rails.v"
BUILD = ROOT / "build" / "fourphase"

PERIOD_PS = 20000
QUARTER_PS = PERIOD_PS // 4
PHASES = ("evaluate", "hold", "recover", "wait")
CELL_CLOCK = 1
KNEE = 0.2  # share of each ramp that is rounded
KNEE_POINTS = 8
MAX_STEP_PS = 20
LOAD_FF = 10.0  # on each output rail, the study load of the energy comparison

# Evaluate is judged where PC has risen to 10% of VDD, because later an output
# follows PC while the model, whose PC stands for hold only, gives z. Recover is
# judged at its end, once PC is back at VSS: until then the high rail still gives
# charge back (at the slow corner it is above VDD/2 while PC is at 10%). Hold is
# judged at 90%, when the inputs have already gone null.
EDGE_LEVEL = 0.1
RECOVER_LEVEL = 0.0
HOLD_POSITION = 0.9
WAIT_POSITION = 0.5

SAMPLE_LINE = re.compile(r"^sample (\d+)((?: [01xz])+)$")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Sample:
    period: int
    phase: str
    time_ps: int


@dataclass(frozen=True)
class Judgement:
    sample: Sample
    output: str
    true_volts: float
    complement_volts: float
    analog: str
    model: str
    margin: float

    @property
    def agrees(self):
        return self.analog == self.model and self.analog != "error"


# input words

def de_bruijn(symbols, order):
    """Cyclic sequence over range(symbols) holding every word of length order once."""
    digits = [0] * symbols * order
    sequence = []

    def extend(position, period):
        if position > order:
            if order % period == 0:
                sequence.extend(digits[1:period + 1])
            return
        digits[position] = digits[position - period]
        extend(position + 1, period)
        for symbol in range(digits[position - period] + 1, symbols):
            digits[position] = symbol
            extend(position + 1, position)

    extend(1, 1)
    return sequence


def words(cell):
    """Input words in which every ordered pair of combinations appears, every triple for one input."""
    combinations = list(product((0, 1), repeat=len(cell.inputs)))
    order = 3 if len(cell.inputs) == 1 else 2
    cycle = de_bruijn(len(combinations), order)

    # The cycle is opened, so its wrap-around windows are repeated at the end
    sequence = cycle + cycle[:order - 1]
    return [dict(zip(cell.inputs, combinations[index])) for index in sequence]


# power clocks

def ramp(position):
    """Rising edge from 0 to 1 over one phase: a straight ramp with quadratic knees."""
    position = min(max(position, 0.0), 1.0)
    slope = 1 / (1 - KNEE)
    if position < KNEE:
        return slope * position ** 2 / (2 * KNEE)
    if position > 1 - KNEE:
        return 1 - slope * (1 - position) ** 2 / (2 * KNEE)
    return slope * (position - KNEE / 2)


def ramp_position(level):
    """Share of the phase at which the rising edge reaches level."""
    knee_level = KNEE / (2 * (1 - KNEE))
    if level <= knee_level:
        return math.sqrt(2 * KNEE * (1 - KNEE) * level)
    if level >= 1 - knee_level:
        return 1 - math.sqrt(2 * KNEE * (1 - KNEE) * (1 - level))
    return level * (1 - KNEE) + KNEE / 2


def phase_start(period, phase, clock=CELL_CLOCK):
    return clock * QUARTER_PS + period * PERIOD_PS + PHASES.index(phase) * QUARTER_PS


def samples(count):
    """The judged sample of every phase of the cell's clock, over count periods."""
    offsets = {
        "evaluate": round(ramp_position(EDGE_LEVEL) * QUARTER_PS),
        "hold": round(HOLD_POSITION * QUARTER_PS),
        "recover": round(ramp_position(1 - RECOVER_LEVEL) * QUARTER_PS),
        "wait": round(WAIT_POSITION * QUARTER_PS),
    }
    return [Sample(period, phase, phase_start(period, phase) + offsets[phase])
            for period in range(count) for phase in PHASES]


def stop_ps(count):
    return phase_start(count, "evaluate")


def ramp_points():
    """Positions along a ramp for the PWL: the knees finely, the straight part at its ends."""
    knee = [KNEE * step / KNEE_POINTS for step in range(KNEE_POINTS + 1)]
    positions = set(knee) | {1 - position for position in knee}

    # The sampled positions go in too, so the sources pass exactly through them
    for sample in samples(1):
        share = (sample.time_ps - phase_start(0, sample.phase)) / QUARTER_PS
        if sample.phase == "evaluate":
            positions.add(share)
        elif sample.phase == "recover":
            positions.add(1 - share)
    return sorted({round(position, 9) for position in positions})


def trapezoids(clock, levels, vdd):
    """PWL points (ps, V) of one trapezoid a period on the given clock, scaled by levels."""
    points = []
    for period, level in enumerate(levels):
        start = phase_start(period, "evaluate", clock)
        for position in ramp_points():
            points.append((start + position * QUARTER_PS, vdd * level * ramp(position)))
        for position in ramp_points():
            points.append((start + (2 + position) * QUARTER_PS, vdd * level * (1 - ramp(position))))
    if points[0][0] > 0:
        points.insert(0, (0.0, 0.0))
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.3f}p {volts:.6g}" for time, volts in points) + ")"


# ngspice

def rails(names):
    return [f"{name}{suffix}" for name in names for suffix in ("", "_N")]


def probes(cell):
    return rails(cell.outputs) + [f"pc{CELL_CLOCK}", f"pc{CELL_CLOCK - 1}"] + rails(cell.inputs)


def spice_deck(cell, word_list, vdd, header, netlists, load_ff=LOAD_FF):
    lines = [
        f"* four-phase bench, {cell.name} on PC{CELL_CLOCK}",
        f".include {header}",
        *(f".include {netlist}" for netlist in netlists),
        "",
        f"Vvdd vdd 0 {vdd:g}",
        "Vvss vss 0 0",
    ]
    for clock in range(4):
        lines.append(f"Vpc{clock} pc{clock} 0 {pwl(trapezoids(clock, [1] * len(word_list), vdd))}")

    # input neighbours on the clock before
    for name in cell.inputs:
        for rail, inverted in ((name, False), (f"{name}_N", True)):
            levels = [word[name] ^ inverted for word in word_list]
            lines.append(f"V{rail} {rail} 0 {pwl(trapezoids(CELL_CLOCK - 1, levels, vdd))}")

    nets = {"PC": f"pc{CELL_CLOCK}", "VDD": "vdd", "VSS": "vss"}
    lines += ["", f"Xdut {' '.join(nets.get(port, port) for port in cell.ports)} {cell.name}"]
    lines += [f"C{rail} {rail} 0 {load_ff:g}f" for rail in rails(cell.outputs)]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {MAX_STEP_PS}p {stop_ps(len(word_list))}p 0 {MAX_STEP_PS}p",
        f"wrdata rails.txt {' '.join(f'v({probe})' for probe in probes(cell))}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck):
    (folder / "fourphase.sp").write_text(deck)
    (folder / "rails.txt").unlink(missing_ok=True)
    spice.run(folder, "fourphase.sp")


def read_rails(path, names, stop):
    """Time in ps and each probe's voltage from ngspice's wrdata file."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    expected = ["time"] + [f"v({name})".lower() for name in names]
    if not lines or [word.lower() for word in lines[0].split()] != expected:
        raise BenchError(f"{path} does not start with the columns {' '.join(expected)}")
    try:
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(expected):
        raise BenchError(f"{path} holds no table of {len(expected)} columns")
    times = table[:, 0] * 1e12
    if times[-1] < stop - 1:
        raise BenchError(f"the transient stopped at {times[-1]:.0f} ps, before {stop} ps")
    return times, {name: table[:, column + 1] for column, name in enumerate(names)}


# Verilog model

def model_bench(cell, word_list, sample_list):
    inputs = rails(cell.inputs)
    outputs = rails(cell.outputs)
    null = " ".join(f"{rail} = 1'b0;" for rail in inputs)
    events = []
    for period, word in enumerate(word_list):
        evaluate = phase_start(period, "evaluate")
        valid = " ".join(f"{name} = 1'b{word[name]}; {name}_N = 1'b{1 - word[name]};" for name in cell.inputs)
        events += [(evaluate, valid), (evaluate + QUARTER_PS, f"{null} PC = 1'b1;"),
                   (evaluate + 2 * QUARTER_PS, "PC = 1'b0;")]
    formats = " ".join("%b" for _ in outputs)
    for index, sample in enumerate(sample_list):
        events.append((sample.time_ps, f'$strobe("sample %0d {formats}", {index}, {", ".join(outputs)});'))
    events.sort(key=lambda event: event[0])

    connections = ", ".join(f".{port}({port})" for port in inputs + outputs + ["PC"])
    lines = [
        "`timescale 1ps/1ps",
        "module fourphase_tb;",
        f"  reg PC, {', '.join(inputs)};",
        f"  wire {', '.join(outputs)};",
        f"  {cell.name} dut ({connections});",
        "",
        "  initial begin",
        f"    PC = 1'b0; {null}",
    ]
    now = 0
    for moment, statement in events:
        if moment > now:
            lines.append(f"    #{moment - now};")
            now = moment
        lines.append(f"    {statement}")
    lines += ["    #1 $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def parse_model(text, count, width):
    """Each sample's output bits from the model bench's lines "sample N b b ..."."""
    values = []
    for line in text.splitlines():
        if not line.startswith("sample"):
            continue
        match = SAMPLE_LINE.match(line.strip())
        if not match:
            raise BenchError(f"the model printed a garbled sample line: {line!r}")
        index, bits = int(match[1]), tuple(match[2].split())
        if index != len(values):
            raise BenchError(f"the model printed sample {index} where {len(values)} was due")
        if len(bits) != width:
            raise BenchError(f"model sample {index} has {len(bits)} values, expected {width}")
        values.append(bits)
    if len(values) != count:
        raise BenchError(f"the model gave {len(values)} samples, expected {count}")
    return values


def run_model(folder, model, cell, word_list, sample_list):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not Path(model).is_file():
        raise BenchError(f"the Verilog model {model} is missing")
    bench = folder / "fourphase_tb.v"
    binary = folder / "fourphase_tb.vvp"
    bench.write_text(model_bench(cell, word_list, sample_list))

    compiled = subprocess.run(["iverilog", "-g2001", "-o", str(binary), str(model), str(bench)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise BenchError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    return parse_model(ran.stdout, len(sample_list), 2 * len(cell.outputs))


# judging

def rail_state(true_volts, complement_volts, vdd):
    """Data when exactly one rail is above VDD/2, null when both are below."""
    high = (true_volts > vdd / 2, complement_volts > vdd / 2)
    return {(True, False): "1", (False, True): "0", (False, False): "null"}.get(high, "error")


def model_state(true_bit, complement_bit):
    return {("1", "0"): "1", ("0", "1"): "0", ("z", "z"): "null"}.get((true_bit, complement_bit), "error")


def margin(true_volts, complement_volts, expected, vdd):
    """Least distance of the two rails from VDD/2, negative for a rail on the side that
    the model's value does not expect. An error from the model has no right side."""
    half = vdd / 2
    sides = {
        "1": (true_volts - half, half - complement_volts),
        "0": (half - true_volts, complement_volts - half),
        "null": (half - true_volts, half - complement_volts),
    }
    return min(sides.get(expected, (-abs(true_volts - half), -abs(complement_volts - half))))


def judge(cell, sample_list, times, volts, model_values, vdd):
    judgements = []
    for sample, bits in zip(sample_list, model_values):
        for index, output in enumerate(cell.outputs):
            true_volts = float(numpy.interp(sample.time_ps, times, volts[output]))
            complement_volts = float(numpy.interp(sample.time_ps, times, volts[f"{output}_N"]))
            expected = model_state(bits[2 * index], bits[2 * index + 1])
            judgements.append(Judgement(sample, output, true_volts, complement_volts,
                                        rail_state(true_volts, complement_volts, vdd), expected,
                                        margin(true_volts, complement_volts, expected, vdd)))
    return judgements


def figures(judgements):
    if not judgements:
        raise BenchError("no sample was judged")
    return {
        "samples": len(judgements),
        "worst_margin_mv": min(judgement.margin for judgement in judgements) * 1e3,
        "disagreements": sum(not judgement.agrees for judgement in judgements),
    }


# runs

def run_cell(cell, folder, header, netlists, model, load_ff=LOAD_FF):
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.header_vdd(header)
    word_list = words(cell)
    sample_list = samples(len(word_list))

    run_ngspice(folder, spice_deck(cell, word_list, vdd, header, netlists, load_ff))
    times, volts = read_rails(folder / "rails.txt", probes(cell), stop_ps(len(word_list)))
    model_values = run_model(folder, model, cell, word_list, sample_list)
    return word_list, judge(cell, sample_list, times, volts, model_values, vdd)


def log_lines(cell, vdd, word_list, judgements, seconds, load_ff=LOAD_FF):
    inputs = "".join(cell.inputs)
    lines = [
        f"# {cell.name} on PC{CELL_CLOCK}, VDD {vdd:g} V, {load_ff:g} fF on each output rail, "
        f"{len(word_list)} words, {seconds:.1f} s",
        f"# period {inputs:>6} phase     time_ns output  V_true  V_comp  ngspice  model  margin_mv",
    ]
    for judgement in judgements:
        sample = judgement.sample
        word = "".join(str(word_list[sample.period][name]) for name in cell.inputs)
        lines.append(
            f"{sample.period:8d} {word:>6} {sample.phase:9s} {sample.time_ps / 1e3:7.3f} {judgement.output:6s} "
            f"{judgement.true_volts:7.4f} {judgement.complement_volts:7.4f} {judgement.analog:8s} "
            f"{judgement.model:6s} {judgement.margin * 1e3:9.1f}"
            + ("" if judgement.agrees else "  DISAGREES"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Four-phase bench of logic cells against the Verilog model.")
    parser.add_argument("--cell", nargs="+", required=True, help="logic cells of pulse_rails.cells")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    parser.add_argument("--model", type=Path, default=MODEL, help="Verilog model (default: the committed one)")
    parser.add_argument("--dir", type=Path, help="work folder outside signoff (default: build/fourphase/CORNER)")
    arguments = parser.parse_args(argv)

    try:
        unknown = [name for name in arguments.cell if name not in BY_NAME or not BY_NAME[name].has_logic]
        if unknown:
            raise BenchError(f"not logic cells of pulse_rails.cells: {', '.join(unknown)}")
        cells = [BY_NAME[name] for name in arguments.cell]

        if arguments.corner:
            corner = spice.corner(arguments.corner)
            base = (arguments.dir or BUILD / arguments.corner).resolve()
            base.mkdir(parents=True, exist_ok=True)
            header = base / "header.spice"
            header.write_text(spice.header(corner))
            netlists = [EXTRACTED / f"{cell.name}.spice" for cell in cells]
        elif os.environ.get("SIGNOFF_DIR"):
            base = Path(os.environ["SIGNOFF_DIR"]).resolve()
            missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
            if missing:
                raise BenchError(f"signoff set no {' or '.join(missing)}")
            header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlists = [Path(os.environ["SIGNOFF_NETLIST"]).resolve()]
        else:
            raise BenchError("give --corner when running outside signoff")
        for path in [header, *netlists]:
            if not path.is_file():
                raise BenchError(f"{path} is missing (signoff extract signoff/pulse_rails.toml writes the netlists)")

        log = []
        judgements = []
        for cell in cells:
            started = time.monotonic()
            word_list, judged = run_cell(cell, base / cell.name, header, netlists, arguments.model.resolve())
            log += log_lines(cell, spice.header_vdd(header), word_list, judged, time.monotonic() - started)
            judgements += judged
        results = figures(judgements)
    except (BenchError, SpiceError) as error:
        print(f"fourphase: {error}", file=sys.stderr)
        return 1

    (base / "fourphase.log").write_text("\n".join(log) + "\n")
    print(f"samples = {results['samples']}")
    print(f"worst_margin_mv = {results['worst_margin_mv']:.1f}")
    print(f"disagreements = {results['disagreements']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Structural Verilog of the block: a pipelined adder whose second operand a MUX2 selects."""

import argparse
import itertools
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from pulse_rails.cells import CELLS
from pulse_rails.logic import LogicError, evaluate
from pulse_rails.spice import ROOT

PHASES = 4
TOP = "pulse_rails_block"
OUTPUT = ROOT / "build" / "block"
BITS = 4
# Review T3: the select line feeds one MUX2 a bit, too much for one rail in four-phase operation.
SELECT_FANOUT = 2


class NetlistError(Exception):
    pass


def phase(depth):
    """Ports arrive at depth 0, one phase before the first gates, which sit on PC0."""
    return (depth - 1) % PHASES


@dataclass(frozen=True)
class Signal:
    true: str
    complement: str
    depth: int
    label: str

    def inverted(self):
        return Signal(self.complement, self.true, self.depth, self.label)

    @property
    def pair(self):
        return tuple(sorted((self.true, self.complement)))


@dataclass
class Instance:
    name: str
    cell: str
    depth: int
    pins: dict = field(default_factory=dict)

    @property
    def phase(self):
        return phase(self.depth)


TRIPLES = list(itertools.product((0, 1), repeat=3))
INVERTER = (1, 0)
# select, then the input taken at 0, then the one taken at 1
MUX = tuple(b if s else a for s, a, b in TRIPLES)
SUM = tuple(a ^ b ^ c for a, b, c in TRIPLES)
CARRY = tuple(int(a + b + c >= 2) for a, b, c in TRIPLES)


def truth_table(cell, output, order):
    values = []
    for bits in itertools.product((0, 1), repeat=len(order)):
        try:
            values.append(evaluate(cell.outputs[output], dict(zip(order, bits))))
        except LogicError as error:
            raise NetlistError(f"{cell.name}: {error}") from None
    return tuple(values)


def recognise(cell):
    """The cell's role in the datapath, with its pins in the role's order, or None."""
    outputs = list(cell.outputs)
    if len(cell.inputs) == 1 and len(outputs) == 1 and truth_table(cell, outputs[0], cell.inputs) == INVERTER:
        return "inverter", {"in": cell.inputs[0], "out": outputs[0]}
    for order in itertools.permutations(cell.inputs):
        if len(order) == 3 and len(outputs) == 1 and truth_table(cell, outputs[0], order) == MUX:
            return "mux", {"select": order[0], "low": order[1], "high": order[2], "out": outputs[0]}
        if len(order) == 3 and len(outputs) == 2:
            for total, carry in itertools.permutations(outputs):
                if truth_table(cell, total, order) == SUM and truth_table(cell, carry, order) == CARRY:
                    return "adder", {"a": order[0], "b": order[1], "carry_in": order[2], "sum": total, "carry": carry}
    return None


class Netlist:
    def __init__(self, cells=CELLS):
        self.cells = [cell for cell in cells if cell.has_logic]
        self.roles = {}
        for cell in self.cells:
            found = recognise(cell)
            if found and found[0] not in self.roles:
                self.roles[found[0]] = (cell, found[1])
        for role in ("inverter", "mux"):
            if role not in self.roles:
                raise NetlistError(f"the library has no {role} cell, which the datapath needs")
        self.instances = []
        self.inputs = {}
        self.outputs = {}
        self.delayed = {}
        self.names = set()

    def unique(self, name):
        if name in self.names:
            raise NetlistError(f"two instances are named {name}")
        self.names.add(name)
        return name

    def input(self, name):
        self.inputs[name] = 0
        return Signal(name, f"{name}_N", 0, name.lower())

    def instantiate(self, cell, name, depth, inputs):
        instance = Instance(self.unique(name), cell.name, depth)
        for pin, signal in inputs.items():
            instance.pins[pin], instance.pins[f"{pin}_N"] = signal.true, signal.complement
        outputs = {}
        for pin in cell.outputs:
            net = f"{name}_{pin}"
            instance.pins[pin], instance.pins[f"{pin}_N"] = net, f"{net}_N"
            outputs[pin] = Signal(net, f"{net}_N", depth, name if len(cell.outputs) == 1 else f"{name}_{pin.lower()}")
        self.instances.append(instance)
        return outputs

    def stage(self, signal, name, label=None):
        """One inverter, its outputs crossed, so that the signal arrives one phase later."""
        cell, pins = self.roles["inverter"]
        out = self.instantiate(cell, name, signal.depth + 1, {pins["in"]: signal})[pins["out"]]
        return Signal(out.complement, out.true, out.depth, label or signal.label)

    def at(self, signal, depth):
        """The signal delayed to the given depth; stages are shared between the gates that need them."""
        if depth < signal.depth:
            raise NetlistError(f"{signal.true} is made at depth {signal.depth}, after depth {depth} needs it")
        while signal.depth < depth:
            upright = signal.true == signal.pair[0]
            key = (signal.pair, signal.depth + 1)
            if key not in self.delayed:
                self.delayed[key] = self.stage(signal if upright else signal.inverted(), f"pad_{signal.label}_{signal.depth + 1}")
            signal = self.delayed[key] if upright else self.delayed[key].inverted()
        return signal

    def gate(self, role_or_cell, name, **inputs):
        """A gate one phase after its latest input, with every other input padded to the phase before it."""
        if isinstance(role_or_cell, str):
            cell, pins = self.roles[role_or_cell]
            inputs = {pins[key]: signal for key, signal in inputs.items()}
            rename = {key: pins[key] for key in pins if pins[key] in cell.outputs}
        else:
            cell, rename = role_or_cell, {pin: pin for pin in role_or_cell.outputs}
        depth = max(signal.depth for signal in inputs.values()) + 1
        outputs = self.instantiate(cell, name, depth, {pin: self.at(signal, depth - 1) for pin, signal in inputs.items()})
        return {key: outputs[pin] for key, pin in rename.items()}

    def output(self, name, signal, depth):
        signal = self.at(signal, depth)
        if signal.depth == 0:
            raise NetlistError(f"output {name} would be input {signal.true} itself")
        self.outputs[name] = (signal, depth)

    def nets(self):
        """Each wire's name, with the nets that drive output ports named after the ports."""
        names = {}
        for name, (signal, _) in self.outputs.items():
            for net, port in ((signal.true, name), (signal.complement, f"{name}_N")):
                if net in names:
                    raise NetlistError(f"{net} drives both {names[net]} and {port}")
                names[net] = port
        return names

    def used(self):
        return {instance.cell for instance in self.instances}


def datapath(cells=CELLS, bits=BITS):
    """Sum of A and the operand that SEL picks from B and C, plus CI, with the carry rippling up the pipeline."""
    net = Netlist(cells)
    a = [net.input(f"A{bit}") for bit in range(bits)]
    b = [net.input(f"B{bit}") for bit in range(bits)]
    c = [net.input(f"C{bit}") for bit in range(bits)]
    select = net.input("SEL")
    carry = net.input("CI")

    copies = [net.stage(select, f"select{index}", f"select{index}") for index in range(-(-bits // SELECT_FANOUT))]
    operand = [net.gate("mux", f"operand{bit}", select=copies[bit // SELECT_FANOUT], low=b[bit], high=c[bit])["out"]
               for bit in range(bits)]

    sums = []
    for bit in range(bits):
        if "adder" in net.roles:
            added = net.gate("adder", f"add{bit}", a=a[bit], b=operand[bit], carry_in=carry)
            total, carry = added["sum"], added["carry"]
        else:
            # The full adder from MUX2s: p = a ^ b, sum = p ^ c, carry = p ? c : a.
            p = net.gate("mux", f"propagate{bit}", select=a[bit], low=operand[bit], high=operand[bit].inverted())["out"]
            total = net.gate("mux", f"sum{bit}", select=p, low=carry, high=carry.inverted())["out"]
            carry = net.gate("mux", f"carry{bit}", select=p, low=a[bit], high=carry)["out"]
        sums.append(total)

    # Every other logic cell is driven from the inputs, so that a new cell joins the block.
    extra = []
    sources = itertools.cycle(a + operand + c)
    for cell in net.cells:
        if cell.name in net.used():
            continue
        short = cell.name.removeprefix("pr_").rsplit("_", 1)[0]
        outputs = net.gate(cell, short, **{pin: next(sources) for pin in cell.inputs})
        extra += [(f"{short.upper()}_{pin}", signal) for pin, signal in outputs.items()]

    last = max([carry.depth] + [signal.depth for signal in sums] + [signal.depth for _, signal in extra])
    for bit, total in enumerate(sums):
        net.output(f"S{bit}", total, last)
    net.output("CO", carry, last)
    for name, signal in extra:
        net.output(name, signal, last)
    missing = [cell.name for cell in net.cells if cell.name not in net.used()]
    if missing:
        raise NetlistError(f"the block leaves out {', '.join(missing)}")
    return net


def verilog(net, top=TOP):
    ports = [f"{name}{suffix}" for name in net.inputs for suffix in ("", "_N")]
    ports += [f"{name}{suffix}" for name in net.outputs for suffix in ("", "_N")]
    clocks = [f"PC{index}" for index in range(PHASES)]
    lines = ["// Generated by pulse_rails/block/netlist.py from pulse_rails/cells.py, do not edit.",
             f"module {top} ({', '.join(ports + clocks)});"]
    lines += [f"  input {name}, {name}_N;" for name in net.inputs]
    lines += [f"  output {name}, {name}_N;" for name in net.outputs]
    lines.append(f"  input {', '.join(clocks)};")
    names = net.nets()
    wires = sorted({names.get(pin, pin) for instance in net.instances for pin in instance.pins.values()} - set(ports))
    lines += [f"  wire {name};" for name in wires]
    for instance in net.instances:
        pins = [f".{pin}({names.get(wire, wire)})" for pin, wire in instance.pins.items()] + [f".PC(PC{instance.phase})"]
        lines.append(f"  {instance.cell} {instance.name} ({', '.join(pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def phases(net):
    ports = {name: phase(0) for name in net.inputs}
    ports |= {name: phase(depth) for name, (_, depth) in net.outputs.items()}
    return {
        "design": TOP,
        "phases": PHASES,
        "clocks": {f"PC{index}": index for index in range(PHASES)},
        "about": "each dual-rail port X (with X_N) holds its data while its phase's PC is high",
        "inputs": {name: ports[name] for name in net.inputs},
        "outputs": {name: ports[name] for name in net.outputs},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--bits", type=int, default=BITS)
    arguments = parser.parse_args(argv)
    try:
        net = datapath(bits=arguments.bits)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / f"{TOP}.v").write_text(verilog(net))
    (arguments.out / "phases.json").write_text(json.dumps(phases(net), indent=2) + "\n")
    counts = {}
    for instance in net.instances:
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    print(f"wrote {arguments.out / f'{TOP}.v'}: " + ", ".join(f"{count} {cell}" for cell, count in counts.items()))
    print(f"wrote {arguments.out / 'phases.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def simulate(net, values):
    """Static values of the outputs for input values {port: 0 or 1}, each pair checked to be complementary."""
    nets = {}
    for name in net.inputs:
        nets[name], nets[f"{name}_N"] = values[name], 1 - values[name]
    cells = {cell.name: cell for cell in net.cells}
    for instance in net.instances:
        cell = cells[instance.cell]
        given = {}
        for pin in cell.inputs:
            true, complement = nets[instance.pins[pin]], nets[instance.pins[f"{pin}_N"]]
            if true == complement:
                raise NetlistError(f"{instance.name}: {pin} and {pin}_N carry the same value")
            given[pin] = true
        for pin, expression in cell.outputs.items():
            value = evaluate(expression, given)
            nets[instance.pins[pin]], nets[instance.pins[f"{pin}_N"]] = value, 1 - value
    return {name: nets[signal.true] for name, (signal, _) in net.outputs.items()}

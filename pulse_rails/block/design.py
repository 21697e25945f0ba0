"""The block's netlist and the cells' abstracts, as the placement and its check read them."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class DesignError(Exception):
    pass


@dataclass
class Master:
    name: str
    use: str  # "CORE", "CORE WELLTAP", "CORE SPACER"
    width: int  # nm
    height: int
    inputs: tuple = ()
    outputs: tuple = ()

    @property
    def is_tap(self):
        return self.use.endswith("WELLTAP")

    @property
    def is_fill(self):
        return self.use.endswith("SPACER")


@dataclass
class Gate:
    name: str
    cell: str
    pins: dict = field(default_factory=dict)

    @property
    def clock(self):
        return self.pins.get("PC")


@dataclass
class Netlist:
    top: str
    inputs: list
    outputs: list
    gates: list

    @property
    def clocks(self):
        return [name for name in self.inputs if re.fullmatch(r"PC\d+", name)]

    @property
    def data_inputs(self):
        return [name for name in self.inputs if name not in self.clocks]

    def phase(self, gate, phases=4):
        """The index k of the PCk net on the gate's PC pin."""
        match = re.fullmatch(r"PC(\d+)", gate.clock or "")
        if not match or int(match[1]) >= phases:
            raise DesignError(f"{gate.name}: its PC pin is on {gate.clock or 'no net'}, not on PC0 to PC{phases - 1}")
        return int(match[1])


def um(text):
    return round(float(text) * 1000)


def read_lef(path):
    """{name: Master} of the macros in a LEF file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"cannot read {path}: {error.strerror}") from None
    masters = {}
    for match in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, re.M | re.S):
        name, body = match[1], match[2]
        use = re.search(r"^\s*CLASS ([^;]+?) ;", body, re.M)
        size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", body, re.M)
        if not use or not size:
            raise DesignError(f"{path}: macro {name} has no CLASS or SIZE")
        pins = re.findall(r"^\s*PIN (\S+)\n\s*DIRECTION (\w+) ;", body, re.M)
        masters[name] = Master(name, use[1], um(size[1]), um(size[2]),
                               tuple(pin for pin, way in pins if way == "INPUT" and pin != "PC"),
                               tuple(pin for pin, way in pins if way == "OUTPUT"))
    if not masters:
        raise DesignError(f"{path} holds no macro")
    return masters


INSTANCE = re.compile(r"^\s*(\w+) (\w+) \((.*)\);$")
CONNECTION = re.compile(r"\.(\w+)\((\w+)\)")


def read_netlist(path):
    """The structural Verilog that pulse_rails/block/netlist.py writes."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DesignError(f"cannot read {path}: {error.strerror}") from None
    top, inputs, outputs, gates, ended = None, [], [], [], False
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("//"):
            continue
        if match := re.fullmatch(r"module (\w+) \((.*)\);", line):
            top = match[1]
        elif match := re.fullmatch(r"\s*(input|output|wire) ([\w, ]+);", line):
            names = [name.strip() for name in match[2].split(",")]
            {"input": inputs, "output": outputs, "wire": []}[match[1]].extend(names)
        elif (match := INSTANCE.fullmatch(line)) and top:
            pins = dict(CONNECTION.findall(match[3]))
            if len(pins) != match[3].count("."):
                raise DesignError(f"{path}:{number}: cannot read the connections of {match[2]}")
            gates.append(Gate(match[2], match[1], pins))
        elif line.strip() == "endmodule":
            ended = True
        else:
            raise DesignError(f"{path}:{number}: cannot read {line.strip()!r}")
    if not top or not ended or not gates:
        raise DesignError(f"{path} is not a whole netlist of the block")
    return Netlist(top, inputs, outputs, gates)

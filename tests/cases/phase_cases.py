"""gdstk arrays of our cells for the phases deck, wired by this generator, with a PC ring of four nets, in nm.

Each gate has a column of its own and each row a channel below it. A wire leaves its source on
Metal2, runs along the channel below its reader's row on Metal3 and climbs to the reader's pin on
Metal2, so wires cross only on different metals.
"""

import json
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent.parent
GDS = ROOT / "build" / "gds"

BOUNDARY = (189, 4)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
LABEL = 25

HEIGHT = 7560
TRACK = 3780
RAIL = 220
JOG = 600  # pitch of the Metal3 jogs in a channel
SPACE = 1920  # between two columns
CLOCKS = ("PC0", "PC1", "PC2", "PC3")
# the ring's Metal4 straps, left of the array
STRAPS = {"PC0": -9600, "PC1": -8000, "PC2": -6400, "PC3": -4800, "VDD": -3200, "VSS": -1600}
STRAP = 1000

# The adder's input rails are long Metal1 strips that cross each other's columns, so each
# gets a Via1 of its own along its strip, clear of the output columns.
PIN_X = {"pr_2n2n2p_fa_1": {"CI": 3900, "CI_N": 4700, "A": 6100, "A_N": 6700, "B": 7500, "B_N": 8300}}


def cell_of(name):
    library = gdstk.read_gds(str(GDS / f"{name}.gds"))
    cells = [cell for cell in library.top_level() if cell.name == name]
    if not cells:
        raise FileNotFoundError(f"{GDS / name}.gds holds no cell {name}; make gds draws it")
    return cells[0]


def pins(cell):
    """{pin: (x, y)} in nm at the first Metal1 label of each pin, or the adder's own via places."""
    found = {}
    for label in cell.labels:
        if (label.layer, label.texttype) == (METAL1[0], LABEL) and label.text not in found:
            found[label.text] = tuple(round(value * 1000) for value in label.origin)
    for pin, x in PIN_X.get(cell.name, {}).items():
        found[pin] = (x, found[pin][1])
    return found


def width(cell):
    box = gdstk.Cell("box")
    box.add(*cell.get_polygons(layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    (left, _), (right, _) = box.bounding_box()
    return round((right - left) * 1000)


class Array:
    """Rows of gates, each row's PC track on one strap of the ring, and input ports at the bottom."""

    def __init__(self, name, clocks, inputs=None, labels=CLOCKS + ("VDD", "VSS")):
        self.name = name
        self.clocks = list(clocks)  # strap of each row, or None for a track on no strap
        self.inputs = dict(inputs or {})  # port: phase, as the ports file states it
        self.labels = labels
        self.shorts = []  # (row, strap) of an extra Via3
        self.gates = {}  # name: (cell, row, x)
        self.wires = []  # ((gate or None, pin or port), (gate, pin))
        self.masters = {}
        self.cursor = 0
        self.ports = {}
        for port in self.inputs:
            for rail in (port, f"{port}_N"):
                self.ports[rail] = self.cursor
                self.cursor += SPACE

    def gate(self, name, cell, row, renamed=None):
        """A gate of the library, or under another name a cell that the deck does not know."""
        if renamed:
            self.masters[renamed] = cell_of(cell).copy(renamed)
            cell = renamed
        if cell not in self.masters:
            self.masters[cell] = cell_of(cell)
        self.gates[name] = (cell, row, self.cursor)
        self.cursor += width(self.masters[cell]) + SPACE
        return name

    def wire(self, source, reader, pin):
        """source is (gate, pin) or a port's rail."""
        self.wires.append((source if isinstance(source, tuple) else (None, source), (reader, pin)))

    def pair(self, source, output, reader, signal, crossed=False):
        """Both rails of an output, or of an input port when source is None, to an input pair."""
        rails = [output, f"{output}_N"]
        if crossed:
            rails.reverse()
        for rail, pin in zip(rails, (signal, f"{signal}_N")):
            self.wire((source, rail) if source else rail, reader, pin)

    # geometry

    def point(self, gate, pin):
        cell, row, x = self.gates[gate]
        px, py = pins(self.masters[cell])[pin]
        return x + px, self.row_y[row] + py

    def layout(self):
        jogs = {row: [] for row in range(len(self.clocks))}
        for source, (reader, pin) in self.wires:
            jogs[self.gates[reader][1]].append((source, (reader, pin)))
        self.row_y, y = [], JOG
        for row in range(len(self.clocks)):
            y += (len(jogs[row]) + 1) * JOG
            self.row_y.append(y)
            y += HEIGHT + 2 * RAIL
        top, right = y, self.cursor + 1000

        cell = gdstk.Cell(self.name)
        shapes = []

        def rect(layer, x0, y0, x1, y1):
            shapes.append(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                          layer=layer[0], datatype=layer[1]))

        def cut(layer, x, y):
            rect(layer, x - 95, y - 95, x + 95, y + 95)

        def stack(x, y):
            """Via1 up to Via3 at a strap."""
            for via, metal in ((VIA1, METAL2), (VIA2, METAL3), (VIA3, None)):
                cut(via, x, y)
                if metal:
                    rect(metal, x - 200, y - 200, x + 200, y + 200)

        for strap, x in STRAPS.items():
            rect(METAL4, x - STRAP // 2, 0, x + STRAP // 2, top)
        for row, clock in enumerate(self.clocks):
            base = self.row_y[row]
            for name, (master, at, x) in self.gates.items():
                if at == row:
                    cell.add(gdstk.Reference(self.masters[master], (x / 1000, base / 1000)))
            left = STRAPS[clock] - STRAP if clock else -STRAP
            rect(METAL3, left, base + TRACK - 250, right, base + TRACK + 250)
            if clock:
                cut(VIA3, STRAPS[clock], base + TRACK)
            for shorted, strap in self.shorts:
                if shorted == row:
                    rect(METAL3, STRAPS[strap] - STRAP, base + TRACK - 250, right, base + TRACK + 250)
                    cut(VIA3, STRAPS[strap], base + TRACK)
            for supply, y in (("VSS", base), ("VDD", base + HEIGHT)):
                rect(METAL1, STRAPS[supply] - STRAP, y - RAIL, right, y + RAIL)
                stack(STRAPS[supply], y)

        for row, wires in jogs.items():
            for index, (source, (reader, pin)) in enumerate(wires):
                y = self.row_y[row] - (index + 1) * JOG
                gate, rail = source
                if gate is None:
                    x0, y0 = self.ports[rail], 0
                else:
                    x0, y0 = self.point(gate, rail)
                    if y0 >= y:
                        raise ValueError(f"{gate} must stand in a row below {reader}")
                    cut(VIA1, x0, y0)
                x1, y1 = self.point(reader, pin)
                cut(VIA1, x1, y1)
                rect(METAL2, x0 - 100, y0 - 100, x0 + 100, y + 100)
                rect(METAL2, x1 - 100, y - 100, x1 + 100, y1 + 100)
                cut(VIA2, x0, y)
                cut(VIA2, x1, y)
                rect(METAL3, min(x0, x1) - 100, y - 100, max(x0, x1) + 100, y + 100)
        for rail, x in self.ports.items():
            rect(METAL2, x - 100, 0, x + 100, JOG)

        cell.add(*shapes)
        texts = [(rail, METAL2, x, JOG // 2) for rail, x in self.ports.items()]
        texts += [(strap, METAL4, x, JOG) for strap, x in STRAPS.items() if strap in self.labels]
        return cell, texts

    def write(self, folder, nested=False):
        """The GDS and its ports file; nested puts the array in a cell of its own below the labelled top."""
        array, texts = self.layout()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(*self.masters.values())
        top = array
        if nested:
            array.name = f"{self.name}_core"
            top = gdstk.Cell(self.name)
            top.add(gdstk.Reference(array))
            library.add(array)
        for text, layer, x, y in texts:
            top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=LABEL))
        library.add(top)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.gds"
        library.write_gds(path)
        ports = folder / f"{self.name}.json"
        ports.write_text(json.dumps({"design": self.name, "phases": 4,
                                     "clocks": {clock: index for index, clock in enumerate(CLOCKS)},
                                     "inputs": self.inputs}, indent=2) + "\n")
        return path, ports


def before(clock):
    return (CLOCKS.index(clock) - 1) % 4


def chain(reader, driver, crossed=False, name=None):
    """Input port, an inverter on the driver's clock, and an inverter on the reader's clock that reads it."""
    case = Array(name or f"{driver.lower()}_to_{reader.lower()}", [driver, reader], {"A": before(driver)})
    first = case.gate("first", "pr_2n2n2p_inv_1", 0)
    second = case.gate("second", "pr_2n2n2p_inv_1", 1)
    case.pair(None, "A", first, "A")
    case.pair(first, "Y", second, "A", crossed)
    return case


def split(same_driver):
    """A reader whose A comes from one driver's Y, and A_N from Y of the same driver or from Y_N of another."""
    case = Array("pair_on_one_rail" if same_driver else "pair_from_two_drivers", ["PC0", "PC1"], {"A": 3})
    first = case.gate("first", "pr_2n2n2p_inv_1", 0)
    second = first if same_driver else case.gate("second", "pr_2n2n2p_inv_1", 0)
    reader = case.gate("reader", "pr_2n2n2p_inv_1", 1)
    for driver in dict.fromkeys((first, second)):
        case.pair(None, "A", driver, "A")
    case.wire((first, "Y"), reader, "A")
    case.wire((second, "Y" if same_driver else "Y_N"), reader, "A_N")
    return case


def adder_outputs(mixed):
    """An inverter reading the full adder's S pair, or S with the complement of CO."""
    case = Array("adder_s_with_co_n" if mixed else "adder_s_pair", ["PC0", "PC1"], {"A": 3, "B": 3, "CI": 3})
    adder = case.gate("adder", "pr_2n2n2p_fa_1", 0)
    reader = case.gate("reader", "pr_2n2n2p_inv_1", 1)
    for signal in ("A", "B", "CI"):
        case.pair(None, signal, adder, signal)
    case.wire((adder, "S"), reader, "A")
    case.wire((adder, "CO_N" if mixed else "S_N"), reader, "A_N")
    return case


def mux_reads(select, crossed=False):
    """A MUX2 on PC1 whose data come from two inverters on PC0 and whose select comes from the given source."""
    case = Array(f"mux_select_from_{select.lower()}" + ("_crossed" if crossed else ""), ["PC0", "PC1", "PC2"],
                 {"A": 3, "S": 0})
    data = [case.gate(f"data{index}", "pr_2n2n2p_inv_1", 0) for index in range(2)]
    mux = case.gate("mux", "pr_pfal_mux2_1", 1)
    for driver, pin in zip(data, ("A", "B")):
        case.pair(None, "A", driver, "A")
        case.pair(driver, "Y", mux, pin)
    if select == "PORT":
        case.pair(None, "S", mux, "S", crossed)
    else:
        case.pair(data[0], "Y", mux, "S", crossed)
    after = case.gate("after", "pr_2n2n2p_inv_1", 2)
    case.pair(mux, "Y", after, "A")
    return case


def through_foreign_cell():
    """A chain whose middle inverter is a copy under another name, as a hand-drawn level shifter would be."""
    case = Array("through_foreign_cell", ["PC0", "PC1", "PC2"], {"A": 3})
    first = case.gate("first", "pr_2n2n2p_inv_1", 0)
    shifter = case.gate("shifter", "pr_2n2n2p_inv_1", 1, renamed="nokit_shifter")
    last = case.gate("last", "pr_2n2n2p_inv_1", 2)
    case.pair(None, "A", first, "A")
    case.pair(first, "Y", shifter, "A")
    case.pair(shifter, "Y", last, "A")
    return case


def port_read(reader, stated):
    """An inverter on the reader's clock that reads input port A, which the ports file puts on stated."""
    case = Array(f"port_{stated.lower()}_read_on_{reader.lower()}", [reader], {"A": CLOCKS.index(stated)})
    gate = case.gate("gate", "pr_2n2n2p_inv_1", 0)
    case.pair(None, "A", gate, "A")
    return case


def clock_pin(kind):
    """The reader's row track on no strap, or on PC1 and a second strap."""
    case = chain("PC1", "PC0", name=f"clock_pin_{kind.lower()}")
    if kind == "none":
        case.clocks[1] = None
    else:
        case.shorts.append((1, kind))
    return case


def without_label(strap):
    case = chain("PC1", "PC0", name=f"without_{strap.lower()}_label")
    case.labels = tuple(label for label in case.labels if label != strap)
    return case


def empty(folder):
    """A GDS that holds no cell at all."""
    path = Path(folder) / "empty.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    gdstk.Library(unit=1e-6, precision=1e-9).write_gds(path)
    return path

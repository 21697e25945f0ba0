"""Gates of a placed block as KLayout extracts them from its GDS, each of our cells a subcircuit with its pins."""

from dataclasses import dataclass, field

import klayout.db as db

from .sg13g2 import BOUNDARY, METALS, DeckError

LABEL = 25


@dataclass
class Gate:
    number: int  # the subcircuit's id, unique in the top circuit
    cell: str
    box: db.DBox  # the cell's boundary in the top cell, um
    pins: dict = field(default_factory=dict)  # pin: net key, for every pin the extraction found wired

    @property
    def place(self):
        return f"{self.cell} at ({self.box.left:.2f}, {self.box.bottom:.2f})"


class Extraction:
    """Nets of the metals and vias, hierarchical, with the cells named in kept as subcircuits.

    Every other cell below top is flattened into its parent, so the kept cells of a nested
    block become subcircuits of the top circuit as well.
    """

    def __init__(self, layout, top, kept):
        self.layout, self.top = layout, top
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.metals, cuts = {}, {}

        def drawn(key, name=""):
            index = layout.find_layer(*key)
            return l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

        labels = {}
        for name, number, via, key in METALS:
            metal = drawn((number, 0)) + drawn((number, 22)) - drawn((number, 24))
            l2n.register(metal, name)
            self.metals[name] = metal
            if via is not None:
                cuts[via] = drawn(key, via)
            index = layout.find_layer(number, LABEL)
            if index is not None:
                labels[name] = (index, l2n.make_text_layer(index, f"{name}_label"))
        for (name, _, via, _), above in zip(METALS, METALS[1:] + [None]):
            metal = self.metals[name]
            l2n.connect(metal)
            if name in labels:
                l2n.connect(metal, labels[name][1])
            if via is not None:
                cut = cuts[via]
                l2n.connect(cut)
                l2n.connect(metal, cut)
                l2n.connect(cut, self.metals[above[0]])
        l2n.extract_netlist()

        netlist = l2n.netlist()
        self.circuit = netlist.circuit_by_name(top.name)
        if self.circuit is None:
            raise DeckError(f"{top.name}: the extraction gave no circuit")
        for circuit in list(netlist.each_circuit()):
            if circuit.name != top.name and circuit.name not in kept:
                netlist.flatten_circuit(circuit)
        # Nets are told apart by their cluster id, which flattening must leave unique.
        keys = [self.key(net) for net in self.circuit.each_net()]
        if len(set(keys)) != len(keys):
            raise DeckError(f"{top.name}: two nets of the flattened netlist share one id")

        self.labels, self.stray = {}, []
        for name, (index, _) in labels.items():
            for shape in top.shapes(index).each():
                if not shape.is_text():
                    continue
                point = db.Point(shape.text.x, shape.text.y)
                net = l2n.probe_net(self.metals[name], point)
                if net is None or net.circuit().name != top.name:
                    self.stray.append((shape.text.string, name, point))
                    continue
                self.labels.setdefault(self.key(net), set()).add(shape.text.string)

        self.gates = []
        for subcircuit in self.circuit.each_subcircuit():
            circuit = subcircuit.circuit_ref()
            cell = layout.cell(circuit.name)
            if cell is None:
                raise DeckError(f"{top.name}: the extraction gave a subcircuit {circuit.name} of no cell")
            index = layout.find_layer(*BOUNDARY)
            box = cell.dbbox_per_layer(index) if index is not None else db.DBox()
            if box.empty():
                box = cell.dbbox()
            gate = Gate(subcircuit.id(), circuit.name, box.transformed(subcircuit.trans))
            for pin in circuit.each_pin():
                net = subcircuit.net_for_pin(pin.id())
                if net is not None:
                    gate.pins[pin.name()] = self.key(net)
            self.gates.append(gate)

    @staticmethod
    def key(net):
        return net.cluster_id

    def names(self, key):
        return self.labels.get(key, set())

    def nets_named(self, label):
        return [key for key, names in self.labels.items() if label in names]

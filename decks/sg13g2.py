"""Connectivity and MOS devices of an SG13G2 layout, from the kit's layer map."""

import klayout.db as db

# (layer, datatype) of the kit's GDS layer map
ACTIV, ACTIV_FILLER = (1, 0), (1, 22)
GATPOLY, GATPOLY_FILLER = (5, 0), (5, 22)
CONT = (6, 0)
NSD, NSD_BLOCK = (7, 0), (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
THICKGATEOX = (44, 0)
PWELL_BLOCK = (46, 21)
BOUNDARY = (189, 4)

# metal by its GDS layer number, and the via above it
METALS = [
    ("Metal1", 8, "Via1", (19, 0)),
    ("Metal2", 10, "Via2", (29, 0)),
    ("Metal3", 30, "Via3", (49, 0)),
    ("Metal4", 50, "Via4", (66, 0)),
    ("Metal5", 67, "TopVia1", (125, 0)),
    ("TopMetal1", 126, "TopVia2", (133, 0)),
    ("TopMetal2", 134, None, None),
]

# Markers of devices other than the plain MOS: a gate under any of them is left
# to the kit's own LVS, so these decks cannot classify it.
DEVICE_MARKERS = {
    (1, 20): "Activ mask",
    (24, 0): "RES",
    (26, 0): "TRANS",
    (27, 0): "IND",
    (28, 0): "SalBlock",
    (33, 0): "EmWind",
    (40, 0): "Substrate",
    (99, 30): "ESD recognition",
    (99, 31): "diode recognition",
    (111, 0): "EXTBlock",
    (128, 0): "PolyRes",
    (156, 0): "EmWiHV",
}

# Layers that change how wells and substrate connect; neither deck models them.
UNSUPPORTED = {
    NBULAY: "nBuLay (isolated wells)",
    (36, 0): "MIM",
    (60, 0): "DigiSub",
    PWELL_BLOCK: "PWell block",
}

PMOS = ("sg13_lv_pmos", "sg13_hv_pmos")
NMOS = ("sg13_lv_nmos", "sg13_hv_nmos")


class DeckError(Exception):
    pass


class Extraction:
    """Flat nets of one cell with the labels on each, and its MOS devices."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.dbu = layout.dbu
        for key, name in UNSUPPORTED.items():
            found = self._region(key)
            if found is not None and not found.is_empty():
                raise DeckError(f"{top.name} holds {name} shapes on {key[0]}/{key[1]}, which these decks do not model")

        self.l2n = l2n = db.LayoutToNetlist(top.name, layout.dbu)
        self.layers = {}

        def drawn(*keys):
            region = db.Region()
            for key in keys:
                found = self._region(key)
                if found is not None:
                    region += found
            return region

        # front end
        activ = drawn(ACTIV, ACTIV_FILLER)
        gatpoly = drawn(GATPOLY, GATPOLY_FILLER)
        psd = drawn(PSD)
        nwell = drawn(NWELL).merged()
        markers = drawn(*DEVICE_MARKERS)
        chip = db.Region(top.bbox()).sized(1)
        pwell = chip - nwell

        nactiv = activ - (psd + drawn(NSD_BLOCK))
        pactiv = activ & psd
        gate = gatpoly & activ
        ngate = nactiv & gate
        pgate = pactiv & gate
        thick = drawn(THICKGATEOX)
        nmos_excluded = nwell + psd + markers + drawn(NSD)
        pmos_excluded = pwell + markers + drawn(NSD)
        gates = {
            "sg13_lv_nmos": (ngate - thick) - nmos_excluded,
            "sg13_hv_nmos": (ngate & thick) - nmos_excluded,
            "sg13_lv_pmos": (pgate - thick) - pmos_excluded,
            "sg13_hv_pmos": (pgate & thick) - pmos_excluded,
        }
        classified = db.Region()
        for region in gates.values():
            classified += region
        self.unclassified = (gate - classified).merged()

        nsd_fet = nactiv & (nactiv - nwell).interacting(ngate).not_interacting(markers) - ngate
        psd_fet = pactiv & (pactiv & nwell).interacting(pgate).not_interacting(markers) - pgate
        ntap = (nactiv & nwell) - gatpoly - markers
        ptap = (pactiv & pwell) - gatpoly - markers

        # Salicided Activ with no gate and no tie's well still joins whatever its
        # contacts land on, so a strip of it can strap a power clock to a rail.
        strap = activ - gatpoly - markers - (nsd_fet + psd_fet + ntap + ptap)

        # butted source and tie, as the kit joins them
        psd_ntap = (psd_fet.edges() & ntap.edges()).extended(0, 0, 1, 1, False)
        nsd_ptap = (nsd_fet.edges() & ptap.edges()).extended(0, 0, 1, 1, False)

        for name, region in (("nwell", nwell), ("pwell", pwell), ("ntap", ntap), ("ptap", ptap),
                             ("nsd_fet", nsd_fet), ("psd_fet", psd_fet), ("poly", gatpoly),
                             ("psd_ntap", psd_ntap), ("nsd_ptap", nsd_ptap), ("strap", strap),
                             ("cont", drawn(CONT))):
            self._register(name, region)
        for name, region in gates.items():
            self._register(name, region)

        for name, number, via, key in METALS:
            self._register(name, drawn((number, 0), (number, 22)) - drawn((number, 24)))
            if via is not None:
                self._register(via, drawn(key))

        # devices, which KLayout extracts before the connections are made
        layer = self.layers
        for kind in NMOS + PMOS:
            diffusion, well = ("nsd_fet", "pwell") if kind in NMOS else ("psd_fet", "nwell")
            extractor = db.DeviceExtractorMOS4Transistor(kind)
            l2n.extract_devices(extractor, {"SD": layer[diffusion], "G": layer[kind],
                                            "tG": layer["poly"], "W": layer[well]})

        # connectivity
        for conductor in ("nwell", "pwell", "ntap", "ptap", "nsd_fet", "psd_fet", "strap", "poly", "cont"):
            l2n.connect(layer[conductor])
        l2n.connect(layer["pwell"], layer["ptap"])
        l2n.connect(layer["nwell"], layer["ntap"])
        for diffusion in ("ntap", "ptap", "poly", "nsd_fet", "psd_fet", "strap"):
            l2n.connect(layer[diffusion], layer["cont"])
        l2n.connect(layer["nsd_fet"], layer["nsd_ptap"])
        l2n.connect(layer["nsd_ptap"], layer["ptap"])
        l2n.connect(layer["psd_fet"], layer["psd_ntap"])
        l2n.connect(layer["psd_ntap"], layer["ntap"])
        l2n.connect(layer["cont"], layer["Metal1"])
        for (name, _, via, _), above in zip(METALS, METALS[1:] + [None]):
            l2n.connect(layer[name])
            if via is not None:
                l2n.connect(layer[via])
                l2n.connect(layer[name], layer[via])
                l2n.connect(layer[via], layer[above[0]])

        # labels on metal, read as the kit's label datatype 25
        self.texts = []
        for name, number, _, _ in METALS:
            texts = self._texts((number, 25))
            if texts is not None:
                self.texts.append((name, texts))
        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise DeckError(f"{top.name}: the extraction gave no circuit")
        self._label_nets()

    def _region(self, key):
        index = self.layout.find_layer(*key)
        if index is None:
            return None
        return db.Region(db.RecursiveShapeIterator(self.layout, self.top, index))

    def _texts(self, key):
        index = self.layout.find_layer(*key)
        if index is None:
            return None
        return db.Texts(db.RecursiveShapeIterator(self.layout, self.top, index))

    def _register(self, name, region):
        self.l2n.register(region, name)
        self.layers[name] = region

    def _label_nets(self):
        """Every label attached to the net of the metal under it."""
        self.labels = {}
        self.stray = []
        for metal, texts in self.texts:
            for text in texts.each():
                point = db.Point(text.x, text.y)
                net = self.l2n.probe_net(self.layers[metal], point)
                if net is None:
                    self.stray.append((text.string, metal, point))
                    continue
                self.labels.setdefault(net.cluster_id, set()).add(text.string)

    def names(self, net):
        return self.labels.get(net.cluster_id, set()) if net is not None else set()

    def nets(self):
        return list(self.circuit.each_net())

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True)

    def devices(self, kinds):
        return [device for device in self.circuit.each_device() if device.device_class().name in kinds]


def boundary_edges(layout, top):
    """Top and bottom edges of every cell boundary below top, or of top's own when no child has one."""
    index = layout.find_layer(*BOUNDARY)
    if index is None:
        return db.Edges()
    own, placed = db.Edges(), db.Edges()
    iterator = db.RecursiveShapeIterator(layout, top, index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            polygon = shape.polygon.transformed(iterator.trans())
            box = polygon.bbox()
            edges = db.Edges([db.Edge(box.left, box.bottom, box.right, box.bottom),
                              db.Edge(box.left, box.top, box.right, box.top)])
            if iterator.cell().cell_index() == top.cell_index():
                own += edges
            else:
                placed += edges
        iterator.next()
    result = placed if not placed.is_empty() else own
    result.merged_semantics = False
    return result

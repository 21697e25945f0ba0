"""gdstk layouts just inside and just past the limits of the rails and bulks decks, in nm."""

from pathlib import Path

import gdstk

BOUNDARY = (189, 4)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
SALBLOCK, THICKGATEOX = (28, 0), (44, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

HEIGHT = 7560
RAIL = 220  # half the rail width
TRACK = 3780
M1_SPACE = 180  # M1.b


class Case:
    """A row cell frame: boundary, VDD and VSS rails on Metal1 and a PC track on Metal3."""

    def __init__(self, name, width=4800, track_label="PC", rail_labels=("VSS", "VDD"), boundary=True):
        self.name, self.width = name, width
        self.cell = gdstk.Cell(name)
        if boundary:
            self.rect(BOUNDARY, 0, 0, width, HEIGHT)
        for text, y in zip(rail_labels, (0, HEIGHT)):
            self.rect(METAL1, 0, y - RAIL, width, y + RAIL)
            if text:
                self.label(METAL1, text, width // 2, y)
        self.rect(METAL3, 0, TRACK - 250, width, TRACK + 250)
        if track_label:
            self.label(METAL3, track_label, width // 2, TRACK)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))

    def via1(self, x, y):
        self.rect(VIA1, x - 95, y - 95, x + 95, y + 95)

    def stack_to_track(self, x):
        """Via1, Metal2 and Via2 from a Metal1 piece at x up to the PC track."""
        self.via1(x, TRACK)
        self.rect(METAL1, x - 105, TRACK - 145, x + 105, TRACK + 145)
        self.rect(METAL2, x - 100, TRACK - 360, x + 100, TRACK + 360)
        self.rect(VIA2, x - 95, TRACK - 95, x + 95, TRACK + 95)

    def pc_piece(self, x, bottom, top=TRACK + 145):
        """A Metal1 piece of PC from the track down to bottom."""
        self.stack_to_track(x)
        self.rect(METAL1, x - 100, bottom, x + 100, top)

    def pmos(self, x, y=4930, thick=False):
        """One 0.30/0.13 um PMOS gate at x, its source and drain without contacts."""
        self.rect(ACTIV, x - 450, y, x + 450, y + 300)
        self.rect(PSD, x - 750, y - 300, x + 750, y + 600)
        self.rect(GATPOLY, x - 65, y - 180, x + 65, y + 480)
        if thick:
            self.rect(THICKGATEOX, x - 750, y - 300, x + 750, y + 600)

    def nmos(self, x, y=600):
        self.rect(ACTIV, x - 450, y, x + 450, y + 300)
        self.rect(GATPOLY, x - 65, y - 180, x + 65, y + 480)

    def tie(self, x, y):
        """N+ tie with a contact and its Metal1 pad."""
        self.rect(ACTIV, x - 150, y - 150, x + 150, y + 150)
        self.rect(CONT, x - 80, y - 80, x + 80, y + 80)
        self.rect(METAL1, x - 80, y - 130, x + 80, y + 130)

    def write(self, folder):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        path = Path(folder) / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)
        return path


# rails

def pc_above_vss(distance, name=None):
    """A PC piece whose lower edge is the given distance above the VSS rail (negative overlaps)."""
    case = Case(name or f"pc_above_vss_{distance}")
    case.pc_piece(2400, RAIL + distance)
    return case


def pc_beside_vdd(distance):
    """A PC piece ending the given distance below the VDD rail, from above the track."""
    case = Case(f"pc_below_vdd_{distance}")
    case.stack_to_track(2400)
    case.rect(METAL1, 2300, TRACK - 145, 2500, HEIGHT - RAIL - distance)
    return case


def pc_past_rail_end(offset):
    """A PC piece beyond the right end of VSS, its corner offset by the same x and y from the rail's."""
    case = Case(f"pc_past_rail_end_{offset}")
    case.stack_to_track(4300)
    right = case.width + offset + 200
    case.rect(METAL1, 4200, TRACK - 145, right, TRACK + 145)
    case.rect(METAL1, case.width + offset, RAIL + offset, right, TRACK)
    return case


def two_pc_pieces(first, second):
    """Two PC pieces above VSS, drawn in the given order of distances."""
    case = Case(f"two_pc_pieces_{first}_{second}")
    for x, distance in zip((1200, 3600), (first, second)):
        case.pc_piece(x, RAIL + distance)
    return case


def jumper(to_rail=True):
    """A PC piece well clear of VSS, and a Via1 and Metal2 jumper down from it.

    The jumper lands on the VSS rail, or on a Metal1 pad of signal A that sits M1.b above the rail.
    """
    case = Case("pc_jumper_to_rail" if to_rail else "pc_jumper_to_signal")
    case.pc_piece(2400, 1500)
    case.via1(2400, 1600)
    case.rect(METAL2, 2300, 0 if to_rail else RAIL + M1_SPACE + 50, 2500, 1705)
    if to_rail:
        case.via1(2400, 0)
    else:
        bottom = RAIL + M1_SPACE
        case.rect(METAL1, 2000, bottom, 2800, bottom + 400)
        case.label(METAL1, "A", 2200, bottom + 200)
        case.via1(2400, bottom + 200)
    return case


def diffusion_strap(kind, to_rail=True):
    """A PC piece joined by a gateless Activ strip, N+ in the substrate or P+ in a well.

    The strip's far contact lands on the VSS rail, or on a Metal1 pad of signal A that
    sits M1.b above the rail.
    """
    case = Case(f"pc_{kind}_strap_to_{'rail' if to_rail else 'signal'}")
    case.pc_piece(2400, 1500)
    bottom = RAIL + M1_SPACE
    if not to_rail:
        case.rect(METAL1, 2000, bottom, 2800, bottom + 400)
        case.label(METAL1, "A", 2200, bottom + 200)
    far = 0 if to_rail else bottom + 200
    case.rect(ACTIV, 2250, far - 150, 2550, 1800)
    if kind == "p":
        case.rect(PSD, 2100, far - 300, 2700, 1950)
        case.rect(NWELL, 1900, far - 500, 2900, 2150)
    for y in (far, 1650):
        case.rect(CONT, 2320, y - 80, 2480, y + 80)
    return case


def pc_tie_in_vdd_well():
    """An N+ tie on PC inside an NWell that a second tie holds on the VDD rail."""
    case = Case("pc_tie_in_vdd_well")
    case.rect(NWELL, 500, 4620, 4300, HEIGHT + 390)
    case.tie(1200, 5200)
    case.pc_piece(1200, 3700, 5330)
    case.tie(3600, HEIGHT)
    return case


def rails_without(what):
    """A clean PC piece in a frame that lacks its PC label, its rail labels or its boundary."""
    case = Case(
        f"rails_without_{what}",
        track_label=None if what == "pc_label" else "PC",
        rail_labels=(None, None) if what == "rail_labels" else ("VSS", "VDD"),
        boundary=what != "boundary",
    )
    case.pc_piece(2400, 1500)
    return case


# bulks

ISLAND = (500, 4620, 3300, 6600)


def island(tied_to, name=None):
    """A PMOS in its own NWell island, whose N+ tie goes to PC, VDD, a labelled net or nowhere."""
    case = Case(name or f"island_tied_to_{tied_to or 'nothing'}")
    case.rect(NWELL, *ISLAND)
    case.pmos(1500)
    if tied_to is None:
        return case
    case.tie(2800, 5080)
    if tied_to == "PC":
        case.pc_piece(2800, TRACK - 145, 5210)
    elif tied_to == "VDD":
        case.rect(METAL1, 2720, 4950, 2880, HEIGHT)
    elif tied_to == "PC+VDD":
        case.pc_piece(2800, TRACK - 145, 5210)
        case.rect(METAL1, 2720, 4950, 2880, HEIGHT)
    elif tied_to != "unlabelled":
        case.label(METAL1, tied_to, 2800, 5080)
    return case


def butted_tie_on_pc():
    """A PMOS whose source on PC butts an N+ tie, so the well sits on PC through the source."""
    case = Case("butted_tie_on_pc")
    case.rect(NWELL, *ISLAND)
    case.pmos(1500)
    # N+ tie continuing the source to the left, outside pSD
    case.rect(ACTIV, 750 - 300, 4930, 1050, 5230)
    case.rect(CONT, 1200 - 80, 5000, 1200 + 80, 5160)
    case.pc_piece(1200, TRACK - 145, 5210)
    return case


def hv_pmos_on_vdd():
    case = island("VDD", name="hv_pmos_on_vdd")
    case.rect(THICKGATEOX, 750, 4630, 2250, 5530)
    return case


def tapless(gap=None):
    """A PMOS cell with no tie. Its NWell runs NW.e past both sides, as the frame draws it, or
    stops the given gap short of where the taps' NWell ends inside it."""
    width = 2880
    case = Case("tapless" if gap is None else f"tapless_nwell_gap_{gap}", width=width)
    if gap is None:
        case.rect(NWELL, -240, 4620, width + 240, 7950)
    else:
        case.rect(NWELL, 240 + gap, 4620, width - 240 - gap, 7950)
    case.rect(PSD, 0, 4630, width, 7380)
    case.pmos(1440)
    return case


def unclassified(kind):
    """A gate that no plain sg13 MOS extraction takes."""
    case = Case(f"unclassified_{kind}")
    case.rect(NWELL, *ISLAND)
    case.tie(2800, 5080)
    case.rect(METAL1, 2720, 4950, 2880, HEIGHT)
    if kind == "pmos_outside_nwell":
        case.pmos(1500, y=1200)
    elif kind == "nmos_in_nwell":
        case.nmos(1500, y=5600)
    elif kind == "salblock":
        case.pmos(1500)
        case.rect(SALBLOCK, 1000, 4800, 2000, 5400)
    return case

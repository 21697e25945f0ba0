"""The row frame that every cell carries: rails, power-clock track, wells and implants."""

from dataclasses import dataclass

from .. import layers
from .draw import Canvas, LayoutError, snap_down, snap_up


@dataclass(frozen=True)
class Edges:
    """Heights in nm that the kit's rules fix, from the template's choices."""

    tie_half: int
    tie_psd: int
    nmos_bottom: int
    nmos_top: int
    nwell_bottom: int
    pmos_bottom: int
    pmos_top: int
    psd_bottom: int
    psd_top: int
    nwell_top: int
    nwell_side: int


def edges(r):
    row, grid = r.row, r.grid
    height, rail_half = row["height"], row["rail_width"] // 2

    # ties on the rails, as pr_tap_1 draws them
    tie_half = r["Cnt.a"] // 2 + r["Cnt.c"]
    tie_psd = max(tie_half + r["pSD.c1"], snap_up(-(-r["pSD.a"] // 2), grid))

    # PMOS side: well and implant follow from the NWell edge and the N+ tie under VDD
    nwell_bottom = row["nwell_bottom"]
    pmos_bottom = nwell_bottom + r["NW.c"]
    p_enclosure = max(r["pSD.c"], r["pSD.i"])
    psd_bottom = pmos_bottom - p_enclosure
    psd_top = height - tie_half - r["pSD.d1"]
    nwell_top = height + tie_half + r["NW.e"]
    pmos_top = min(
        psd_top - p_enclosure,
        height - rail_half - r["M1.b"] - r["M1.c1"] + r["Cnt.c"],
        height - tie_half - r["Act.b"],
    )

    # NMOS side: clear of the P+ tie's implant under VSS and of the NWell
    n_space = max(r["pSD.d"], r["pSD.j"])
    nmos_bottom = max(
        rail_half + r["M1.b"] + r["M1.c1"] - r["Cnt.c"],
        tie_psd + n_space,
        tie_half + r["Act.b"],
    )
    nmos_top = min(nwell_bottom - r["NW.d"], psd_bottom - n_space)

    result = Edges(
        tie_half=tie_half,
        tie_psd=tie_psd,
        nmos_bottom=snap_up(nmos_bottom, grid),
        nmos_top=snap_down(nmos_top, grid),
        nwell_bottom=nwell_bottom,
        pmos_bottom=snap_up(pmos_bottom, grid),
        pmos_top=snap_down(pmos_top, grid),
        psd_bottom=snap_down(psd_bottom, grid),
        psd_top=snap_down(psd_top, grid),
        nwell_top=snap_up(nwell_top, grid),
        nwell_side=r["NW.e"],
    )

    # The flipped row above mirrors our pSD about the VDD rail.
    gap = 2 * (height - result.psd_top)
    if gap < r["pSD.b"]:
        raise LayoutError(f"pSD of two rows sharing VDD is {gap} nm apart, under pSD.b ({r['pSD.b']} nm)")
    for zone, bottom, top in (("NMOS", result.nmos_bottom, result.nmos_top),
                              ("PMOS", result.pmos_bottom, result.pmos_top)):
        if top - bottom < 2 * tie_half:
            raise LayoutError(f"the {zone} zone ({bottom} to {top} nm) cannot hold a contacted device")
    return result


def site_count(r, length):
    return -(-length // r.row["site_width"])


def frame(r, name, sites):
    """A cell of the given number of sites with its rails, PC track, NWell and pSD drawn."""
    width, height = sites * r.row["site_width"], r.row["height"]
    edge = edges(r)
    canvas = Canvas(name, width, height, r.grid)
    canvas.rect(layers.BOUNDARY, 0, 0, width, height)

    # rails and power-clock track
    half_rail = r.row["rail_width"] // 2
    canvas.pin("Metal1", "VSS", 0, -half_rail, width, half_rail)
    canvas.pin("Metal1", "VDD", 0, height - half_rail, width, height + half_rail)
    half_track = r.row["pc_track_width"] // 2
    centre = r.row["pc_track_y"]
    canvas.pin("Metal3", "PC", 0, centre - half_track, width, centre + half_track)

    # The NWell runs past both sides so that a tap at a row's end still encloses its tie.
    canvas.rect(layers.NWELL, -edge.nwell_side, edge.nwell_bottom, width + edge.nwell_side, edge.nwell_top)
    canvas.rect(layers.PSD, 0, edge.psd_bottom, width, edge.psd_top)
    return canvas


def check_zones(r, canvas):
    """Every Activ of a logic cell lies inside the NMOS or the PMOS zone."""
    edge = edges(r)
    for layer, x0, y0, x1, y1 in canvas.shapes:
        if layer != layers.ACTIV:
            continue
        if not (edge.nmos_bottom <= y0 and y1 <= edge.nmos_top) and \
           not (edge.pmos_bottom <= y0 and y1 <= edge.pmos_top):
            raise LayoutError(
                f"{canvas.name}: Activ from y = {y0} to {y1} nm leaves the NMOS zone "
                f"({edge.nmos_bottom} to {edge.nmos_top}) and the PMOS zone ({edge.pmos_bottom} to {edge.pmos_top})"
            )


def side_margin(r):
    """Distance from a logic cell's side to its Activ, so that abutted Activ keeps its spacing."""
    return snap_up(r["Act.b"] // 2, r.grid)


def tap_pitch(r):
    """Largest distance between the left edges of two taps in a row.

    A tap's ties run its whole width, so no inset is taken off.
    """
    reach = 2 * min(r["LU.a"], r["LU.b"]) - r.row["tap_width"]
    return reach // r.row["site_width"] * r.row["site_width"]

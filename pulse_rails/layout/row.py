"""The row frame that every cell carries: rails, power-clock track, wells and implants."""

from .. import layers
from .draw import Canvas, snap_up


def site_count(r, length):
    return -(-length // r.row["site_width"])


def frame(r, name, sites):
    """A cell of the given number of sites with its rails, PC track, NWell and pSD drawn."""
    width, height = sites * r.row["site_width"], r.row["height"]
    canvas = Canvas(name, width, height)
    canvas.rect(layers.BOUNDARY, 0, 0, width, height)

    # rails and power-clock track
    half_rail = r.row["rail_width"] // 2
    canvas.pin("Metal1", "VSS", 0, -half_rail, width, half_rail)
    canvas.pin("Metal1", "VDD", 0, height - half_rail, width, height + half_rail)
    half_track = r.row["pc_track_width"] // 2
    centre = r.row["pc_track_y"]
    canvas.pin("Metal3", "PC", 0, centre - half_track, width, centre + half_track)

    # The NWell runs past both sides so that a tap at a row's end still encloses its tie.
    overhang = r["NW.e"]
    canvas.rect(layers.NWELL, -overhang, r.row["nwell_bottom"], width + overhang, r.row["nwell_top"])
    canvas.rect(layers.PSD, 0, r.row["psd_bottom"], width, r.row["psd_top"])
    return canvas


def side_margin(r):
    """Distance from a logic cell's side to its Activ, so that abutted Activ keeps its spacing."""
    return snap_up(r["Act.b"] // 2)


def tap_pitch(r):
    """Largest distance between the left edges of two taps in a row.

    A tap's ties run its whole width, so no inset is taken off.
    """
    reach = 2 * min(r["LU.a"], r["LU.b"]) - r.row["tap_width"]
    return reach // r.row["site_width"] * r.row["site_width"]

"""Layouts of the library's cells on the row template."""

import argparse
import math
from pathlib import Path

from .. import layers
from ..cells import BY_NAME, CELLS
from .adder import full_adder
from .draw import Rules, snap_down
from .kit import LATCH_PMOS_LENGTH, LATCH_PMOS_WIDTH, Kit
from .mux2 import pfal_mux2
from .row import check_zones, edges, frame, side_margin, site_count


def tie_strip(kit, canvas, y, width):
    """Activ across the whole cell along a rail, with contacts on the pin columns.

    Rails are shared with the flipped row, whose taps sit at other sites. Contacts on
    a fixed column grid land exactly on top of each other there instead of forming bars.
    """
    half = kit.diffusion_width // 2
    canvas.rect(layers.ACTIV, 0, y - half, width, y + half)
    column = kit.r.row["pin_x_offset"]
    while column < width:
        kit.contact_at(canvas, column, y)
        column += kit.r.row["pin_x_pitch"]


def tap(r, name):
    kit = Kit(r)
    canvas = frame(r, name, site_count(r, r.row["tap_width"]))
    tie_strip(kit, canvas, r.row["height"], canvas.width)
    tie_strip(kit, canvas, 0, canvas.width)
    half = edges(r).tie_psd
    # past the sides too, so that the tie at a row's end keeps its enclosure
    canvas.rect(layers.PSD, -r["pSD.c1"], -half, canvas.width + r["pSD.c1"], half)
    return canvas


def fill(r, name):
    return frame(r, name, BY_NAME[name].sites)


def inv_2n2n2p(r, name):
    """Cross-coupled latch with one tree device on each output.

    NMOS, left to right: VSS | A | Y | Y_N (latch) | VSS | Y (latch) | Y_N | A_N | VSS.
    PMOS above the latch gates: Y | Y_N | PC | Y | Y_N, sharing their poly, which widens
    to the PMOS length above the NMOS zone.
    """
    kit = Kit(r)
    row = r.row
    width_n, width_p = kit.diffusion_width, LATCH_PMOS_WIDTH
    pitch = kit.gate_pitch
    latch_reach = max(pitch // 2, kit.contact_reach(LATCH_PMOS_LENGTH))

    # columns
    left = 0
    columns = {"d0": left}
    columns["gA"] = left + pitch // 2
    columns["d1"] = left + pitch
    columns["g1"] = columns["d1"] + latch_reach
    columns["d2"] = columns["g1"] + kit.pad_gap // 2
    columns["g2"] = columns["g1"] + kit.pad_gap
    columns["d3"] = columns["g2"] + latch_reach
    columns["gA_N"] = columns["d3"] + pitch // 2
    columns["d4"] = columns["d3"] + pitch
    extension = kit.contact // 2 + r["Cnt.c"]
    length = columns["d4"] + 2 * extension
    sites = site_count(r, length + 2 * side_margin(r))
    shift = snap_down((sites * row["site_width"] - columns["d4"]) // 2, r.grid)
    x = {key: value + shift for key, value in columns.items()}
    canvas = frame(r, name, sites)

    # NMOS strip
    edge = edges(r)
    n_bottom, n_top = edge.nmos_bottom, edge.nmos_bottom + width_n
    n_mid = (n_bottom + n_top) // 2
    canvas.rect(layers.ACTIV, x["d0"] - extension, n_bottom, x["d4"] + extension, n_top)
    for key in ("d0", "d1", "d2", "d3", "d4"):
        kit.diffusion_contact(canvas, x[key], n_mid)

    # PMOS strip, two contacts on each node
    p_bottom, p_top = edge.pmos_bottom, edge.pmos_bottom + width_p
    p_low, p_high = p_bottom + width_n // 2, p_top - width_n // 2
    canvas.rect(layers.ACTIV, x["d1"] - extension, p_bottom, x["d3"] + extension, p_top)
    for key in ("d1", "d2", "d3"):
        kit.contact_pair(canvas, x[key], p_low, p_high)

    # gates
    endcap = r["Gat.c"]
    half_pad = kit.poly_pad // 2
    pin_y = n_top + 3 * kit.poly_pad
    cross_y = {"g2": pin_y + kit.poly_pad + r["Gat.b"] + half_pad, "g1": pin_y + 2 * (kit.poly_pad + r["Gat.b"]) + half_pad}
    for key in ("g1", "g2"):
        kit.stepped_gate(canvas, x[key], n_bottom - endcap, p_bottom - endcap, p_top + endcap, LATCH_PMOS_LENGTH)
        y = cross_y[key]
        canvas.rect(layers.GATPOLY, x[key] - r["Gat.a"] // 2 if key == "g1" else x[key] + r["Gat.a"] // 2,
                    y - half_pad, x["d2"] + (half_pad if key == "g1" else -half_pad), y + half_pad)
        kit.poly_contact(canvas, x["d2"], y)
    pins = {}
    for key, diffusion, port in (("gA", "d0", "A"), ("gA_N", "d4", "A_N")):
        column = kit.pin_column(x[diffusion])
        kit.gate(canvas, x[key], n_bottom - endcap, pin_y + half_pad)
        canvas.rect(layers.GATPOLY, x[key], pin_y - half_pad, column, pin_y + half_pad)
        canvas.rect(layers.GATPOLY, column - half_pad, pin_y - half_pad, column + half_pad, pin_y + half_pad)
        kit.contact_at(canvas, column, pin_y)
        pins[port] = (column - kit.pin_width // 2, pin_y - kit.pin_length, column + kit.pin_width // 2, pin_y + kit.pin_length)

    # supplies from the diffusion
    half = kit.line // 2
    for key in ("d0", "d2", "d4"):
        canvas.rect(layers.METAL1, x[key] - half, 0, x[key] + half, n_mid)
    track = row["pc_track_y"]
    canvas.rect(layers.METAL1, x["d2"] - half, track, x["d2"] + half, p_low)
    kit.via_stack_to_track(canvas, x["d2"], track)

    # outputs: one vertical strip per rail, widened over the pin column on its inner side,
    # since the outer one comes too close to the VSS contacts
    reach = kit.contact // 2 + kit.endcap
    for port, key, gate in (("Y", "d1", "g2"), ("Y_N", "d3", "g1")):
        column = kit.pin_column(x[key], math.ceil if port == "Y" else math.floor)
        x0 = min(x[key] - half, column - kit.pin_width // 2)
        x1 = max(x[key] + half, column + kit.pin_width // 2)
        y = cross_y[gate]
        far = x["d2"] + (reach if port == "Y" else -reach)
        canvas.pin("Metal1", port, x0, n_mid - reach, x1, p_high + reach)
        canvas.pin("Metal1", port, min(x0, far), y - half, max(x1, far), y + half)
    for port, box in pins.items():
        canvas.pin("Metal1", port, *box)
    check_zones(r, canvas)
    return canvas


DRAW = {"tap": tap, "fill": fill, "2n2n2p_inv": inv_2n2n2p, "pfal_mux2": pfal_mux2, "2n2n2p_fa": full_adder}


def layout(r, name):
    cell = BY_NAME[name]
    kind = cell.family if cell.family in ("tap", "fill") else f"{cell.family}_{name.split('_')[2]}"
    return DRAW[kind](r, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the library's cells")
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    r = Rules()
    for name in args.cells or [cell.name for cell in CELLS]:
        print(layout(r, name).write(Path(args.out)))


if __name__ == "__main__":
    main()

"""PFAL multiplexer pr_pfal_mux2_1 (Y = S ? B : A) on the row template."""

from .. import layers
from .draw import LayoutError
from .kit import Kit
from .row import check_zones, edges, frame, side_margin, site_count

# W and L in nm: the size that flips statically at both corners with the fewest
# four-phase disagreements (doc/reports/pfal_fourphase_sizing.md)
TREE_WIDTH = 3000
LATCH_NMOS = (150, 500)
LATCH_PMOS = (300, 130)


def narrow_width(r, width):
    """Activ width under a latch gate, which must still meet Act.a."""
    if width < r["Act.a"]:
        raise LayoutError(f"a {width} nm device is narrower than Act.a ({r['Act.a']} nm)")
    return width


def jog_pitch(r, length):
    """Contact centre to gate centre where the Activ narrows under a gate of this length.

    The contacted Activ stops Gat.d short of the poly and still encloses its contact by
    Cnt.c, which asks for more room than Cnt.f alone.
    """
    return length // 2 + max(r["Cnt.f"], r["Gat.d"] + r["Cnt.c"]) + r["Cnt.a"] // 2


def contact_column(r, low, high):
    """Centres of contacts stacked from low up to at most high, at the least contact pitch."""
    if high < low:
        raise LayoutError(f"no contact fits between {low} and {high} nm")
    pitch = r["Cnt.a"] + r["Cnt.b"]
    return list(range(low, high + 1, pitch))


def pfal_mux2(r, name):
    kit = Kit(r)
    row, edge, grid = r.row, edges(r), r.grid
    half_contact, endcap = kit.contact // 2, kit.endcap
    half_gate, half_pad, half_line = r["Gat.a"] // 2, kit.poly_pad // 2, kit.line // 2
    half_diffusion = kit.diffusion_width // 2
    narrow_n, length_n = narrow_width(r, LATCH_NMOS[0]), LATCH_NMOS[1]
    narrow_p, length_p = narrow_width(r, LATCH_PMOS[0]), LATCH_PMOS[1]

    # Columns of the left half, from the left end of the strip. The left tree is the
    # stick's mirror image, so the S gates lie inside the S_N gates and the select
    # lines above the PMOS can nest.
    to_gate = kit.gate_pitch // 2
    series = r["Gat.a"] + r["Gat.b"]
    x = {"Y_a": 0}
    x["A"] = x["Y_a"] + to_gate
    x["S_N"] = x["A"] + series
    x["PC"] = x["S_N"] + to_gate
    x["S"] = x["PC"] + to_gate
    x["B"] = x["S"] + series
    x["Y_b"] = x["B"] + to_gate
    x["L"] = x["Y_b"] + jog_pitch(r, length_n)
    x["VSS"] = x["L"] + jog_pitch(r, length_n)

    strip = 2 * (x["VSS"] + half_diffusion)
    sites = site_count(r, strip + 2 * side_margin(r))
    canvas = frame(r, name, sites)
    width = canvas.width
    if width % 2 or (width // 2) % grid:
        raise LayoutError(f"{name}: the centre of a {width} nm cell is off the {grid} nm grid")
    shift = width // 2 - x["VSS"]
    x = {key: value + shift for key, value in x.items()}

    def mirror(value):
        return width - value

    # NMOS strip: two trees 2 um wide, the latch NMOS narrow at the bottom between them
    tree_bottom = edge.nmos_bottom
    tree_top = tree_bottom + TREE_WIDTH
    low = tree_bottom + half_diffusion
    for left, right in ((x["Y_a"] - half_diffusion, x["Y_b"] + half_diffusion),
                        (mirror(x["Y_b"] + half_diffusion), mirror(x["Y_a"] - half_diffusion))):
        canvas.rect(layers.ACTIV, left, tree_bottom, right, tree_top)
    canvas.rect(layers.ACTIV, x["Y_b"], tree_bottom, mirror(x["Y_b"]), tree_bottom + narrow_n)
    canvas.rect(layers.ACTIV, x["VSS"] - half_diffusion, tree_bottom, x["VSS"] + half_diffusion,
                tree_bottom + kit.diffusion_width)

    # PMOS strip: Y | Y_N | PC | Y | Y_N, narrow under the gates
    p_bottom = edge.pmos_bottom
    p_mid = p_bottom + half_diffusion
    x["Y_p"] = x["L"] - jog_pitch(r, length_p)
    canvas.rect(layers.ACTIV, x["Y_p"], p_bottom, mirror(x["Y_p"]), p_bottom + narrow_p)
    for centre in (x["Y_p"], x["VSS"], mirror(x["Y_p"])):
        canvas.rect(layers.ACTIV, centre - half_diffusion, p_bottom, centre + half_diffusion,
                    p_bottom + kit.diffusion_width)
        kit.diffusion_contact(canvas, centre, p_mid)
    p_metal_top = p_mid + half_contact + endcap

    # latch gates: long over the NMOS, minimum width between, PMOS length over the PMOS
    gate_endcap = r["Gat.c"]
    n_poly_top = tree_bottom + narrow_n + gate_endcap
    p_poly_bottom = p_bottom - gate_endcap
    p_poly_top = p_bottom + narrow_p + gate_endcap
    for centre in (x["L"], mirror(x["L"])):
        kit.gate(canvas, centre, tree_bottom - gate_endcap, p_poly_top)
        kit.gate(canvas, centre, tree_bottom - gate_endcap, n_poly_top, length_n)
        kit.gate(canvas, centre, p_poly_bottom, p_poly_top, length_p)

    # heights of the gate pads over the trees and of the latch's cross-coupling
    pad_y = tree_top + max(r["Cnt.e"] + half_contact, r["Gat.d"] + half_pad)
    upper = pad_y - kit.pin_length - r["M1.b"] - half_line
    lower = upper - kit.poly_pad - r["Gat.b"]
    vss_metal_top = low + half_contact + endcap
    least = max(n_poly_top + r["Gat.b"] + half_pad,
                tree_bottom + kit.diffusion_width + r["Cnt.e"] + half_contact,
                vss_metal_top + r["M1.b"] + half_line)
    if lower < least:
        raise LayoutError(f"{name}: the latch's cross-coupling at {lower} nm would need {least} nm")

    # supplies
    kit.diffusion_contact(canvas, x["VSS"], low)
    canvas.rect(layers.METAL1, x["VSS"] - half_line, 0, x["VSS"] + half_line, low)
    track = row["pc_track_y"]
    canvas.rect(layers.METAL1, x["VSS"] - half_line, track, x["VSS"] + half_line, p_mid)
    kit.via_stack_to_track(canvas, x["VSS"], track)

    # both trees, drawn for the left and mirrored with the complementary data inputs
    pin_bottom = pad_y - kit.pin_length
    tree_contact_top = tree_top - r["Cnt.c"] - half_contact
    pins = {}
    for side, data in ((1, {"A": "A", "B": "B", "Y": "Y"}), (-1, {"A": "A_N", "B": "B_N", "Y": "Y_N"})):
        def at(key):
            return x[key] if side == 1 else mirror(x[key])

        # output columns joined along the bottom of the tree
        outer = contact_column(r, low, min(tree_contact_top, pin_bottom - r["M1.b"] - endcap - half_contact))
        inner = contact_column(r, low, min(tree_contact_top, upper - endcap))
        for key, centres in (("Y_a", outer), ("Y_b", inner)):
            for y in centres:
                kit.diffusion_contact(canvas, at(key), y)
            top = upper + half_line if key == "Y_b" else centres[-1] + half_contact + endcap
            canvas.rect(layers.METAL1, at(key) - half_contact, low - half_contact - endcap,
                        at(key) + half_contact, top)
        canvas.rect(layers.METAL1, at("Y_a") - side * (half_contact + endcap), low - half_contact,
                    at("Y_b") + side * half_contact, low + half_contact)

        # PC in the middle of the tree, contacted above the output's bottom wire
        bottom = low + half_contact + r["M1.b"] + endcap + half_contact
        centres = contact_column(r, bottom, tree_contact_top)
        for y in centres:
            kit.diffusion_contact(canvas, at("PC"), y)
        stack = kit.pin_column(at("PC"))
        canvas.rect(layers.METAL1, at("PC") - half_contact, centres[0] - half_contact - endcap,
                    at("PC") + half_contact, track)
        kit.via_stack_to_track(canvas, stack, track)

        # data gates, each with a pad and pin on the side away from the select poly beside it
        for key, neighbour in (("A", "S_N"), ("B", "S")):
            gate, rising = at(key), at(neighbour)
            away = 1 if gate > rising else -1
            column = kit.pin_column(gate)
            pad = rising + away * (half_gate + r["Gat.b"] + half_pad)
            if (column - pad) * away >= 0:
                pad = column
            kit.gate(canvas, gate, tree_bottom - gate_endcap, pad_y + half_pad)
            canvas.rect(layers.GATPOLY, min(pad - half_pad, gate - half_gate), pad_y - half_pad,
                        max(pad + half_pad, gate + half_gate), pad_y + half_pad)
            kit.contact_at(canvas, pad, pad_y)
            pins[data[key]] = (min(column - kit.pin_width // 2, pad - half_contact), pin_bottom,
                               max(column + kit.pin_width // 2, pad + half_contact), pad_y + kit.pin_length)

        # output wire from the inner column up to the latch PMOS drain
        column = kit.pin_column(at("Y_b"))
        pins[data["Y"]] = (column - kit.pin_width // 2, upper - half_line, column + kit.pin_width // 2, p_metal_top)
        canvas.rect(layers.METAL1, at("Y_b"), upper - half_line, column, upper + half_line)

    # cross-coupling: L on the left takes Y_N at the lower pad, its mirror takes Y at the upper one
    left, right = x["L"], mirror(x["L"])
    centre = x["VSS"]
    canvas.rect(layers.GATPOLY, left - half_gate, lower - half_pad, centre + half_pad, lower + half_pad)
    canvas.rect(layers.GATPOLY, centre - half_pad, upper - half_pad, right + half_gate, upper + half_pad)
    for y in (lower, upper):
        kit.contact_at(canvas, centre, y)
    canvas.rect(layers.METAL1, x["Y_b"] - half_contact, upper - half_line, centre + half_contact + endcap,
                upper + half_line)
    canvas.rect(layers.METAL1, centre - half_contact - endcap, lower - half_line, mirror(x["Y_b"]) + half_contact,
                lower + half_line)

    # select lines: S inside S_N, both above the latch PMOS
    s_y = max(p_poly_top + r["Gat.b"] + half_pad,
              p_metal_top + r["M1.b"] + kit.pin_length,
              p_bottom + kit.diffusion_width + r["Cnt.e"] + half_contact)
    s_n_y = s_y + kit.poly_pad + r["Gat.b"]
    rail_bottom = row["height"] - row["rail_width"] // 2
    if s_n_y + kit.pin_length > rail_bottom - r["M1.b"]:
        raise LayoutError(f"{name}: the S_N pin at {s_n_y} nm runs into the VDD rail")
    columns = range(row["pin_x_offset"], width, row["pin_x_pitch"])
    middle = sorted(sorted(columns, key=lambda column: abs(column - width // 2))[:2])
    for port, y, column in (("S", s_y, middle[0]), ("S_N", s_n_y, middle[1])):
        for gate in (x[port], mirror(x[port])):
            kit.gate(canvas, gate, tree_bottom - gate_endcap, y + half_gate)
        canvas.rect(layers.GATPOLY, x[port] - half_gate, y - half_gate, mirror(x[port]) + half_gate, y + half_gate)
        kit.poly_contact(canvas, column, y)
        pins[port] = (column - kit.pin_width // 2, y - kit.pin_length, column + kit.pin_width // 2, y + kit.pin_length)

    for port, box in pins.items():
        canvas.pin("Metal1", port, *box)
    check_zones(r, canvas)
    return canvas

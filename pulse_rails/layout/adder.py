"""The 2N-2N2P full adder: two latches on one PC and the four NMOS trees between them."""

from dataclasses import dataclass

from .. import layers
from .draw import LayoutError, snap_down
from .kit import LATCH_PMOS_LENGTH, LATCH_PMOS_WIDTH, Kit
from .row import check_zones, edges, frame, side_margin, site_count

# The three-high trees need 0.6 um to flip the latch with PC held at VDD (doc/template.rst).
TREE_WIDTH = 600


@dataclass(frozen=True)
class Geometry:
    """Pitches and heights in nm that the adder takes from the rules."""

    diffusion: int
    tree: int
    latch_width: int
    latch_p_width: int
    latch_reach: int
    pitch: int
    crossing_pitch: int
    break_pitch: int
    track: int
    pad_reach: int
    rail_pitch: int


def geometry(kit):
    r = kit.r
    reach = kit.contact // 2 + kit.endcap
    # the contacted ends of a narrow device keep Gat.d from its gate
    dog_bone_reach = r["Gat.a"] // 2 + r["Gat.d"] + kit.diffusion_width // 2
    return Geometry(
        diffusion=kit.diffusion_width,
        tree=max(TREE_WIDTH, kit.diffusion_width),
        latch_width=r["Act.a"],
        latch_p_width=max(LATCH_PMOS_WIDTH, r["Act.a"]),
        latch_reach=max(dog_bone_reach, kit.contact_reach(LATCH_PMOS_LENGTH)),
        pitch=kit.gate_pitch,
        # an M1 line crosses a device between its two contacts
        crossing_pitch=2 * (kit.line + r["M1.b"]),
        break_pitch=kit.diffusion_width + r["Act.b"],
        track=kit.line + r["M1.b"],
        pad_reach=reach,
        rail_pitch=kit.pin_width // 2 + r["M1.b"] + kit.line // 2,
    )


class Wiring:
    """Metal1 lines of one width that join at their corners."""

    def __init__(self, canvas, width):
        self.canvas, self.half = canvas, width // 2

    def path(self, *points):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"{self.canvas.name}: Metal1 from ({x0}, {y0}) to ({x1}, {y1}) is not straight")
            self.canvas.rect(layers.METAL1, min(x0, x1) - self.half, min(y0, y1) - self.half,
                             max(x0, x1) + self.half, max(y0, y1) + self.half)


def strip(kit, canvas, y_bottom, height, contacts, contacted=None, contact_y=None):
    """NMOS strip from the first to the last contact; contacted picks the contacts drawn.

    The contacts sit in the middle of the strip unless contact_y puts them lower, where
    a row's wiring lands on them.
    """
    reach = kit.contact // 2 + kit.r["Cnt.c"]
    y = y_bottom + height // 2 if contact_y is None else contact_y
    if y - reach < y_bottom or y + reach > y_bottom + height:
        raise LayoutError(f"{canvas.name}: a contact at {y} nm leaves the strip from {y_bottom} to {y_bottom + height} nm")
    canvas.rect(layers.ACTIV, contacts[0] - reach, y_bottom, contacts[-1] + reach, y_bottom + height)
    for x in contacts if contacted is None else contacted:
        kit.diffusion_contact(canvas, x, y)


def landing(kit, canvas, x, y):
    """Metal1 on a contact with its end caps along y."""
    half = kit.contact // 2
    canvas.rect(layers.METAL1, x - half, y - half - kit.endcap, x + half, y + half + kit.endcap)


def latch_strip(kit, canvas, y_bottom, contacts, width):
    """Strip of three contacts with two devices of the given width.

    A narrow strip widens to a contacted diffusion at each contact. A wide one has a
    second contact on each node at its top, joined to the first in Metal1.
    """
    half = kit.diffusion_width // 2
    reach = kit.contact // 2 + kit.r["Cnt.c"]
    canvas.rect(layers.ACTIV, contacts[0] - reach, y_bottom, contacts[-1] + reach, y_bottom + width)
    for x in contacts:
        canvas.rect(layers.ACTIV, x - reach, y_bottom, x + reach, y_bottom + kit.diffusion_width)
        if width > kit.diffusion_width:
            kit.contact_pair(canvas, x, y_bottom + half, y_bottom + width - half)
        else:
            kit.diffusion_contact(canvas, x, y_bottom + half)


def full_adder(r, name):
    """Sum latch, sum trees, carry trees and carry latch, left to right.

    Each latch stands like the inverter's, NMOS at the bottom and PMOS on top with
    shared poly. The sum trees lie in two rows whose poly lines are shared (S over
    S_N), the carry trees in two rows under their A, B, A_N and B_N lines. Every
    input gate is contacted on a rail above the trees.
    """
    kit = Kit(r)
    g = geometry(kit)
    edge = edges(r)
    row = r.row
    line = kit.line
    half_pad = kit.poly_pad // 2
    endcap = r["Gat.c"]

    # heights; lines that run beside a supply rail keep M1.e from it
    n_bottom = edge.nmos_bottom
    n_mid = n_bottom + g.diffusion // 2
    p_bottom = edge.pmos_bottom
    p_mid = p_bottom + g.diffusion // 2
    rail_half = row["rail_width"] // 2
    clear = r["M1.b"] + line // 2  # from a Metal1 edge to the centre of the next line
    rails = [row["height"] - rail_half - r["M1.e"] - line // 2 - k * g.rail_pitch for k in range(6)][::-1]
    top_second = rails[0] - g.rail_pitch
    top_first = top_second - g.track
    upper_mid = min(top_first - clear - g.pad_reach, edge.nmos_top - g.tree // 2)
    below_second = rail_half + r["M1.e"] + line // 2
    below_first = below_second + g.track
    lower_mid = below_first + line // 2 + r["M1.b"] + g.pad_reach
    lower_bottom = lower_mid - g.tree // 2
    gap_low = lower_mid + g.pad_reach + clear
    gap_high = upper_mid - g.pad_reach - clear
    carry_low = n_mid + g.pad_reach + clear

    # columns of the sum latch
    x = {}
    x["s_d1"] = 0
    x["s_g1"] = x["s_d1"] + g.latch_reach
    x["s_d2"] = x["s_g1"] + kit.pad_gap // 2
    x["s_g2"] = x["s_d2"] + kit.pad_gap // 2
    x["s_d3"] = x["s_g2"] + g.latch_reach
    stub = g.track  # from a strip to the contact of the stub under it

    # sum trees: contacts p0 to p9, S tree above, S_N tree below
    first = x["s_d3"] + stub + half_pad + r["Gat.b"] + r["Gat.a"] // 2 - g.crossing_pitch // 2
    # The lower row reaches down level with the latch's contact pads, so it keeps Act.b from them.
    strip_reach = kit.contact // 2 + r["Cnt.c"]
    first = max(first, x["s_d3"] + 2 * strip_reach + r["Act.b"])
    steps = [g.crossing_pitch, g.pitch, g.pitch, g.pitch, g.break_pitch, g.pitch, g.pitch, g.pitch, g.crossing_pitch]
    p = [first]
    for step in steps:
        p.append(p[-1] + step)
    sum_gates = [(p[k] + p[k + 1]) // 2 for k in (0, 1, 2, 3, 5, 6, 7, 8)]
    sum_inputs = ["B_N", "CI_N", "CI", "B_N", "B", "A", "A_N", "B"]

    # carry trees: contacts q0 to q7
    q = [p[9] + g.break_pitch + k * g.pitch for k in range(8)]
    carry_upper_gates = {(q[k] + q[k + 1]) // 2: name for k, name in enumerate(["CI", "A", "B", "B_N", "A_N"])}
    carry_lower_gates = {(q[k] + q[k + 1]) // 2: name for k, name in ((1, "A"), (2, "B"), (3, "B_N"), (4, "A_N"),
                                                                    (6, "CI_N"))}

    # carry latch
    stub_left = q[6] + g.pitch // 2 + r["Gat.a"] // 2 + r["Gat.b"] + half_pad + stub
    x["c_d1"] = max(q[7] + g.break_pitch, stub_left)
    x["c_g1"] = x["c_d1"] + g.latch_reach
    x["c_d2"] = x["c_g1"] + kit.pad_gap // 2
    x["c_g2"] = x["c_d2"] + kit.pad_gap // 2
    x["c_d3"] = x["c_g2"] + g.latch_reach

    reach = kit.contact // 2 + r["Cnt.c"]
    margin = side_margin(r)
    span = x["c_d3"] + reach - (x["s_d1"] - reach)
    sites = site_count(r, span + 2 * margin)
    shift = snap_down((sites * row["site_width"] - span) // 2, r.grid) + reach
    x = {key: value + shift for key, value in x.items()}
    p = [value + shift for value in p]
    q = [value + shift for value in q]
    sum_gates = [value + shift for value in sum_gates]
    carry_upper_gates = {key + shift: value for key, value in carry_upper_gates.items()}
    carry_lower_gates = {key + shift: value for key, value in carry_lower_gates.items()}
    canvas = frame(r, name, sites)
    wires = Wiring(canvas, line)

    # latches, each like the inverter's: NMOS and PMOS on shared poly, PC stack in the middle,
    # cross contacts at the inverter's heights
    cross = {"g2": n_bottom + g.diffusion + 3 * kit.poly_pad + kit.poly_pad + r["Gat.b"] + half_pad}
    cross["g1"] = cross["g2"] + kit.poly_pad + r["Gat.b"]
    track = row["pc_track_y"]
    for side in ("s", "c"):
        d1, g1, d2, g2, d3 = (x[f"{side}_{key}"] for key in ("d1", "g1", "d2", "g2", "d3"))
        latch_strip(kit, canvas, n_bottom, [d1, d2, d3], g.latch_width)
        latch_strip(kit, canvas, p_bottom, [d1, d2, d3], g.latch_p_width)
        for gate in (g1, g2):
            kit.stepped_gate(canvas, gate, n_bottom - endcap, p_bottom - endcap,
                             p_bottom + max(g.latch_p_width, g.diffusion) + endcap, LATCH_PMOS_LENGTH)
        canvas.rect(layers.GATPOLY, g1 - r["Gat.a"] // 2, cross["g1"] - half_pad, d2 + half_pad, cross["g1"] + half_pad)
        kit.poly_contact(canvas, d2, cross["g1"])
        canvas.rect(layers.GATPOLY, d2 - half_pad, cross["g2"] - half_pad, g2 + r["Gat.a"] // 2, cross["g2"] + half_pad)
        kit.poly_contact(canvas, d2, cross["g2"])
        wires.path((d2, 0), (d2, n_mid))
        wires.path((d2, track), (d2, p_mid))
        kit.via_stack_to_track(canvas, d2, track)
        wires.path((d1, n_mid), (d1, p_mid))
        wires.path((d3, n_mid), (d3, p_mid))
        wires.path((d1, cross["g2"]), (d2 + g.pad_reach - line // 2, cross["g2"]))
        wires.path((d3, cross["g1"]), (d2 - g.pad_reach + line // 2, cross["g1"]))

    # Each latch takes its far rail through a poly stub under its near strip.
    s_stub = (x["s_d3"] + stub, gap_low + g.track)
    canvas.rect(layers.GATPOLY, x["s_g2"] - r["Gat.a"] // 2, s_stub[1] - half_pad, s_stub[0] + half_pad,
                s_stub[1] + half_pad)
    kit.poly_contact(canvas, *s_stub)
    landing(kit, canvas, *s_stub)
    c_stub = (x["c_d1"] - stub, carry_low + 2 * g.track)
    canvas.rect(layers.GATPOLY, c_stub[0] - half_pad, c_stub[1] - half_pad, x["c_g1"] + r["Gat.a"] // 2,
                c_stub[1] + half_pad)
    kit.poly_contact(canvas, *c_stub)

    # sum trees on contacts p0 to p9
    #   upper  n3 [B_N] n2 [CI_N] S   [CI] n1 [B_N] n4 | n2 [B] n4 [A] VSS [A_N] n3 [B] n1
    #   lower  n7 [B_N] n5 [CI_N] S_N [CI] n6 [B_N] n8 | n6 [B] n7 [A] VSS [A_N] n8 [B] n5
    for y_bottom in (upper_mid - g.tree // 2, lower_bottom):
        strip(kit, canvas, y_bottom, g.tree, p[:5])
        strip(kit, canvas, y_bottom, g.tree, p[5:])
    cross_upper = sum_gates[7]  # VSS of the S tree crosses its last device
    cross_lower = sum_gates[0]  # S_N crosses the first device of its tree

    # S tree, above the upper row
    wires.path((p[2], upper_mid), (p[2], top_first), (x["s_d3"], top_first))
    wires.path((p[4], upper_mid), (p[4], top_first), (p[6], top_first), (p[6], upper_mid))
    wires.path((p[3], upper_mid), (p[3], top_second), (p[9], top_second), (p[9], upper_mid))
    wires.path((p[7], upper_mid), (p[7], top_first), (cross_upper, top_first), (cross_upper, gap_high))
    # S tree, below the upper row
    wires.path((p[1], upper_mid), (p[1], gap_high), (p[5], gap_high), (p[5], upper_mid))
    wires.path((p[0], upper_mid), (p[0], gap_high - g.track), (p[8], gap_high - g.track), (p[8], upper_mid))
    # S_N tree, above the lower row
    wires.path((p[4], lower_mid), (p[4], gap_low), (p[8], gap_low), (p[8], lower_mid))
    wires.path((p[1], lower_mid), (p[1], gap_low + g.track), (p[9], gap_low + g.track), (p[9], lower_mid))
    # S_N tree, below the lower row
    wires.path((p[0], lower_mid), (p[0], below_second), (p[6], below_second), (p[6], lower_mid))
    wires.path((p[3], lower_mid), (p[3], below_first), (p[5], below_first), (p[5], lower_mid))
    wires.path((p[2], lower_mid), (p[2], below_first), (cross_lower, below_first), (cross_lower, s_stub[1]),
               (s_stub[0], s_stub[1]))
    wires.path((p[7], lower_mid), (p[7], 0))

    # carry trees on contacts q0 to q7
    #   upper  m2 [CI] CO_N [A] x [B] VSS [B_N] x [A_N] CO
    #   lower           VSS [A] m2 [B] VSS [B_N] m4 [A_N] VSS | m4 [CI_N] CO
    carry_upper = ["m2", "CO_N", None, "VSS", None, "CO"]
    strip(kit, canvas, upper_mid - g.tree // 2, g.tree, q[:6],
          contacted=[q[k] for k, net in enumerate(carry_upper) if net])
    strip(kit, canvas, n_bottom, g.tree, q[1:6], contact_y=n_mid)
    strip(kit, canvas, n_bottom, g.tree, q[6:], contact_y=n_mid)
    carry_drop = q[0] - g.track
    carry_m2 = carry_low + 5 * g.track
    carry_vss = carry_m2 - g.track
    wires.path((cross_upper, gap_high), (carry_drop, gap_high), (carry_drop, carry_vss), (q[1], carry_vss),
               (q[1], 0))
    wires.path((q[0], upper_mid), (q[0], carry_m2), (q[2], carry_m2), (q[2], n_mid))
    wires.path((q[3], upper_mid), (q[3], 0))
    wires.path((q[5], 0), (q[5], n_mid))
    wires.path((q[4], n_mid), (q[4], carry_low), (q[6], carry_low), (q[6], n_mid))
    wires.path((q[5], upper_mid), (q[5], c_stub[1]), (c_stub[0], c_stub[1]))
    wires.path((q[7], n_mid), (q[7], c_stub[1]))
    canvas.rect(layers.METAL1, q[7] - line // 2, c_stub[1] - g.pad_reach, c_stub[0] + line // 2, c_stub[1] + g.pad_reach)
    wires.path((q[1], upper_mid), (q[1], top_first), (x["c_d1"], top_first))

    # input lines, each contacted on its rail
    rail_of = dict(zip(["CI", "CI_N", "A", "A_N", "B", "B_N"], rails))
    columns = {}
    for gate, net in zip(sum_gates, sum_inputs):
        kit.gate(canvas, gate, lower_bottom - endcap, rail_of[net] + half_pad)
        columns.setdefault(net, []).append(gate)
    for gate, net in carry_upper_gates.items():
        bottom = n_bottom if gate in carry_lower_gates else upper_mid - g.tree // 2
        kit.gate(canvas, gate, bottom - endcap, rail_of[net] + half_pad)
        columns.setdefault(net, []).append(gate)
    for gate, net in carry_lower_gates.items():
        if gate not in carry_upper_gates:
            kit.gate(canvas, gate, n_bottom - endcap, rail_of[net] + half_pad)
            columns.setdefault(net, []).append(gate)
    pitch, offset = row["pin_x_pitch"], row["pin_x_offset"]
    previous = None
    for net, y in sorted(rail_of.items(), key=lambda item: item[1]):
        gates = columns[net]
        for gate in gates:
            canvas.rect(layers.GATPOLY, gate - half_pad, y - half_pad, gate + half_pad, y + half_pad)
            kit.contact_at(canvas, gate, y)
        ends = min(gates) - g.pad_reach + line // 2, max(gates) + g.pad_reach - line // 2
        wires.path((ends[0], y), (ends[1], y))
        # Pads on neighbouring rails stand on different columns, since two of them would be too close.
        inside = range(offset + -(-(min(gates) - offset) // pitch) * pitch, max(gates) + 1, pitch)
        centre = (min(gates) + max(gates)) // 2
        column = min((value for value in inside if value != previous), key=lambda value: abs(value - centre))
        previous = column
        canvas.pin("Metal1", net, column - kit.pin_length // 2, y - kit.pin_width // 2,
                   column + kit.pin_length // 2, y + kit.pin_width // 2)

    # output pins on the outer side of each latch strip, between its two cross contacts
    pin_y = (cross["g1"] + cross["g2"]) // 2 - kit.pin_length // 2
    for net, key, outward in (("S_N", "s_d1", -1), ("S", "s_d3", 1), ("CO_N", "c_d1", -1), ("CO", "c_d3", 1)):
        column = offset + ((x[key] - offset) // pitch + (outward > 0)) * pitch
        x0 = min(x[key] - line // 2, column - kit.pin_width // 2)
        x1 = max(x[key] + line // 2, column + kit.pin_width // 2)
        canvas.pin("Metal1", net, x0, pin_y, x1, pin_y + kit.pin_length)

    check_zones(r, canvas)
    return canvas

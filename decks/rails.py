"""No power-clock net may touch a Metal1 rail."""

import klayout.db as db

from .sg13g2 import DeckError
from .verdict import Finding, Verdict, power_clocks

SUPPLIES = ("VDD", "VSS")

# reach of the search for the closest power-clock Metal1, which is only reported
SEARCH_UM = 10.0


def rails_of(extraction, edges, supplies):
    """{net: Metal1 on a cell's top or bottom edge} for nets with a supply or power-clock label."""
    found = {}
    for net in extraction.nets():
        names = extraction.names(net)
        if not names & set(supplies) and not power_clocks(names):
            continue
        on_edge = extraction.shapes(net, "Metal1").interacting(edges)
        if not on_edge.is_empty():
            found[net.cluster_id] = (net, on_edge)
    return found


def check(extraction, edges, spacing_um, supplies=SUPPLIES, expect_pc=True):
    """Rails by shape and by connection; spacing_um is the kit's Metal1 space (M1.b)."""
    name = extraction.top.name
    verdict = Verdict("rails", name)
    clocks = [net for net in extraction.nets() if power_clocks(extraction.names(net))]
    if not clocks:
        if expect_pc:
            raise DeckError(f"{name}: no net carries a power-clock label (PC, PC0 to PC3)")
        verdict.nothing = "no power-clock net"
        return verdict
    if edges.is_empty():
        raise DeckError(f"{name}: no cell boundary on 189/4, so no rail can be found")

    found = rails_of(extraction, edges, supplies)
    if not found:
        raise DeckError(f"{name}: no Metal1 with a {' or '.join(supplies)} label on the top or bottom edge of a cell")

    # a rail in one net with a power clock
    rails = db.Region()
    for net, shapes in found.values():
        names = extraction.names(net)
        clock = power_clocks(names)
        if clock:
            verdict.findings.append(Finding(
                "rail_on_power_clock",
                f"the Metal1 rail of net {', '.join(sorted(names))} carries the power clock {', '.join(clock)}",
                [polygon.to_dtype(extraction.dbu) for polygon in shapes.each()],
            ))
        else:
            rails += shapes

    # power-clock Metal1 near a rail
    spacing = round(spacing_um / extraction.dbu)
    search = round(SEARCH_UM / extraction.dbu)
    closest = None
    for net in clocks:
        if net.cluster_id in found:
            continue
        metal = extraction.shapes(net, "Metal1")
        if metal.is_empty() or rails.is_empty():
            continue
        pairs = metal.separation_check(rails, search)
        near = []
        for pair in pairs.each():
            distance = pair.distance()
            closest = distance if closest is None else min(closest, distance)
            if distance < spacing:
                near.append(pair)
        if near:
            nearest = min(pair.distance() for pair in near)
            verdict.findings.append(Finding(
                "power_clock_at_rail",
                f"Metal1 of {', '.join(power_clocks(extraction.names(net)))} comes within {nearest * extraction.dbu * 1000:.0f} nm "
                f"of a rail, under the Metal1 space of {spacing_um * 1000:.0f} nm",
                [pair.to_dtype(extraction.dbu) for pair in near],
            ))

    clock_names = sorted({name for net in clocks for name in power_clocks(extraction.names(net))})
    verdict.judged = f"{len(found)} rail net(s), power clock {', '.join(clock_names)}"
    verdict.figures["closest_um"] = None if closest is None else round(closest * extraction.dbu, 4)
    return verdict

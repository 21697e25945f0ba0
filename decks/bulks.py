"""Every PMOS bulk must sit on a DC net."""

import klayout.db as db

from .sg13g2 import PMOS, DeckError
from .verdict import Finding, Verdict, power_clocks

DC = ("VDD",)

# PMOS named in one finding's message; the report database marks them all
LISTED = 4


def check(extraction, dc=DC, expect_pc=True):
    name = extraction.top.name
    verdict = Verdict("bulks", name)
    if not extraction.unclassified.is_empty():
        first = extraction.unclassified[0].bbox().center().to_dtype(extraction.dbu)
        raise DeckError(
            f"{name}: {extraction.unclassified.count()} gate area(s) are no plain sg13 MOS device "
            f"(first at {first.x:.3f}, {first.y:.3f} um), so the deck cannot classify them"
        )
    has_clock = any(power_clocks(extraction.names(net)) for net in extraction.nets())
    if expect_pc and not has_clock:
        raise DeckError(f"{name}: no net carries a power-clock label (PC, PC0 to PC3)")
    devices = extraction.devices(PMOS)
    if not devices:
        verdict.nothing = "no PMOS"
        return verdict

    # PMOS grouped by the net of their bulk
    wells = {}
    for device in devices:
        bulk = device.net_for_terminal(device.device_class().terminal_id("B"))
        if bulk is None:
            place = device.trans.disp
            raise DeckError(f"{name}: the PMOS at {place.x:.3f}, {place.y:.3f} um has no bulk net")
        wells.setdefault(bulk.cluster_id, (bulk, []))[1].append(device)

    on_dc = 0
    for bulk, members in wells.values():
        names = extraction.names(bulk)
        clock = power_clocks(names)
        ties = extraction.shapes(bulk, "ntap")
        where = ", ".join(f"{device.device_class().name} at {device.trans.disp.x:.3f}, {device.trans.disp.y:.3f}"
                          for device in members[:LISTED])
        if len(members) > LISTED:
            where += f" and {len(members) - LISTED} more"
        if clock:
            category, message = "bulk_on_power_clock", f"bulk on {', '.join(sorted(names))}, which carries the power clock"
        elif ties.is_empty():
            category, message = "floating_well", "NWell reaches no tie"
        elif names & set(dc):
            on_dc += len(members)
            continue
        elif not names:
            category, message = "bulk_unlabelled", "NWell is tied to a net with no label"
        else:
            category, message = "bulk_off_dc", f"bulk on {', '.join(sorted(names))}, no DC net ({', '.join(dc)})"
        markers = [polygon.to_dtype(extraction.dbu) for polygon in extraction.shapes(bulk, "nwell").each()]
        markers += [db.DBox(device.trans.disp.x - 0.05, device.trans.disp.y - 0.05,
                            device.trans.disp.x + 0.05, device.trans.disp.y + 0.05) for device in members]
        verdict.findings.append(Finding(category, f"{len(members)} PMOS gate(s) ({where} um): {message}", markers))

    verdict.judged = f"{len(devices)} PMOS gate(s) in {len(wells)} well net(s), {on_dc} on {', '.join(dc)}"
    verdict.figures["pmos"] = len(devices)
    verdict.figures["pmos_on_dc"] = on_dc
    return verdict

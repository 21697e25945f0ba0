"""Placed rows written as DEF in OpenROAD's form, for the placement check's tests."""

SITE = 480
HEIGHT = 7560
ORIGIN = (13440, 15120)
WIDTHS = {"pr_tap_1": 2, "pr_fill_1": 1, "pr_fill_2": 2, "pr_fill_4": 4, "pr_2n2n2p_inv_1": 7, "pr_pfal_mux2_1": 12}


def row_cells(index, sites, taps, gates=()):
    """(name, cell, site) of a row with taps and gates at the given sites and fill in every gap."""
    cells = [(f"tap_{index}_{number}", "pr_tap_1", site) for number, site in enumerate(taps)]
    cells += list(gates)
    cells.sort(key=lambda cell: cell[2])
    filled, cursor = [], 0
    for cell in cells + [("end", "", sites)]:
        while cursor < cell[2]:
            size = next(size for size in (4, 2, 1) if size <= cell[2] - cursor)
            filled.append((f"fill_{index}_{len(filled)}", f"pr_fill_{size}", cursor))
            cursor += size
        if cell[1]:
            filled.append(cell)
            cursor = cell[2] + WIDTHS[cell[1]]
    return filled


def def_text(rows, sites, clocks=None):
    """DEF of rows [[(name, cell, site), ...], ...]; each PC pin on its row's net unless clocks says otherwise."""
    clocks = clocks or {}
    x0, y0 = ORIGIN
    lines = ["VERSION 5.8 ;", "DIVIDERCHAR \"/\" ;", "BUSBITCHARS \"[]\" ;", "DESIGN case ;",
             "UNITS DISTANCE MICRONS 1000 ;",
             f"DIEAREA ( 0 0 ) ( {2 * x0 + sites * SITE} {2 * y0 + len(rows) * HEIGHT} ) ;"]
    for index in range(len(rows)):
        orient = "N" if index % 2 == 0 else "FS"
        lines.append(f"ROW ROW_{index} PulseSite {x0} {y0 + index * HEIGHT} {orient} DO {sites} BY 1 STEP {SITE} 0 ;")
    placed = [(name, cell, site, index) for index, row in enumerate(rows) for name, cell, site in row]
    lines.append(f"COMPONENTS {len(placed)} ;")
    for name, cell, site, index in placed:
        orient = "N" if index % 2 == 0 else "FS"
        lines.append(f"    - {name} {cell} + FIXED ( {x0 + site * SITE} {y0 + index * HEIGHT} ) {orient} ;")
    lines.append("END COMPONENTS")
    nets = {}
    for name, _, _, index in placed:
        nets.setdefault(clocks.get(name, f"PC{index % 4}"), []).append(name)
    lines.append(f"SPECIALNETS {len(nets)} ;")
    for net, names in sorted(nets.items()):
        lines.append(f"    - {net} ( PIN {net} ) " + " ".join(f"( {name} PC )" for name in names) + " + USE POWER ;")
    lines += ["END SPECIALNETS", "END DESIGN"]
    return "\n".join(lines) + "\n"

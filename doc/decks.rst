Adiabatic rule decks
====================

The kit's DRC and LVS decks judge a cell as static CMOS, so they cannot tell
that the power clock has been strapped to a supply or that a PMOS bulk follows
the power clock. Two of our four adiabatic rules read nothing but the layout's
connectivity, and the rails and bulks decks check them. They are KLayout
Python scripts in decks/ (decks/rails.py and decks/bulks.py, sharing the
extraction in decks/sg13g2.py), and pulse_rails/decks/ runs them on a GDS, on
every library cell between two taps and on every cell of the kit's
sg13g2_stdcell. The balance and phases decks are not written yet.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - deck
     - rule
     - finding
   * - rails
     - No power-clock net touches a Metal1 rail.
     - A rail in one net with a power-clock label, or power-clock Metal1
       closer to a rail than the kit's Metal1 space M1.b (0.18 um).
   * - bulks
     - Every PMOS bulk sits on a DC net.
     - A PMOS whose well net carries a power-clock label, reaches no N+ tie,
       or carries no DC label.

A power-clock label is ``PC``, as our cells put it on the Metal3 track, or
``PC0`` to ``PC3`` in a block. The DC nets are ``VDD`` and any net named with
``--dc``. A rail is the Metal1 on the top or bottom edge of a cell's boundary
(189/4) whose net carries ``VDD``, ``VSS``, a ``--dc`` name or a power-clock
label.

Extraction
----------

Both decks run on one flat extraction by KLayout's LayoutToNetlist. The layers
and their derivation are the kit's, as its LVS deck
(libs.tech/klayout/tech/lvs) defines them, and the scripts take none of its
code. Activ splits into N+ and P+ by pSD. A gate is GatPoly over Activ, and it
is an ``sg13_lv_nmos`` or ``sg13_lv_pmos`` (``sg13_hv_*`` under ThickGateOx)
when it lies in the substrate or in NWell and under none of the kit's device
markers. N+ Activ in NWell is a well tie, and P+ Activ in the substrate a
substrate tie. The substrate is the layout's extent less NWell, so it is one
net. Source and drain connect through Cont to Metal1, and Metal1 to TopMetal2
connect through Via1 to TopVia2. A tie that butts a source or drain joins it,
as the kit's salicide rule does. Activ with no gate on it that is not a tie
(N+ in the substrate, P+ in NWell) is still a salicided conductor, so its
contacts join whatever they land on. The fourth review found a power clock
strapped to VSS that way which the deck had passed; the ``diffusion_strap``
cases now cover N+ and P+ strips to the rail and to a signal pad.

Labels are read from the kit's label datatype 25 of each metal (8/25 for
Metal1, 30/25 for Metal3). The deck probes the net under each label, so a net
can carry several names, and a label that lies on no metal is listed as a note
in the summary.

Rails
-----

The rails deck first finds every net that carries a power-clock label. It then
takes the edges of each cell boundary in the layout, and the Metal1 of a
supply or power-clock net that touches such an edge is a rail. A rail whose
net carries a power-clock label is a ``rail_on_power_clock`` finding. This
covers a strap on Metal1, a jumper through Via1 and Metal2, a strip of Activ
with no gate, a tie into a well or substrate that a rail also ties, and any
other path of conductors.

Metal1 of a power-clock net that is not itself a rail must keep at least M1.b
from every rail. A piece that comes closer is a ``power_clock_at_rail``
finding. Note that two separate Metal1 nets can never touch, because touching
shapes form one net, so this check stands in for "touches" on the drawn
Metal1. The limit is read from the rule table (rules/sg13g2_rules.csv) and the
distance is Euclidean. The summary also gives the smallest distance from any
such Metal1 to a rail. In pr_2n2n2p_inv_1 it is 2.13 um, from the top of the PC
strap at the PMOS source (5.21 um) to the bottom of the VDD rail (7.34 um).

Bulks
-----

The bulks deck groups the extracted PMOS by the net of their bulk terminal,
which is their NWell. A gate that is neither NMOS nor PMOS by the kit's
derivation (P+ over substrate, N+ in NWell, or a gate under a marker such as
SalBlock or PolyRes) stops the deck with an error, because it cannot be
classified.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - category
     - well net
   * - ``bulk_on_power_clock``
     - carries a power-clock label, whatever else it carries
   * - ``floating_well``
     - holds no N+ tie
   * - ``bulk_unlabelled``
     - holds a tie, but the tie's wiring carries no label
   * - ``bulk_off_dc``
     - carries labels, but no DC net among them

A well net that carries a DC label and no power-clock label passes. Our logic
cells have no ties, and their NWell reaches VDD only through the taps of the
row. The runner therefore judges each library cell between two pr_tap_1,
abutted at the widths of their boundaries, as sign-off's DRC places a row
cell. A logic cell judged alone fails with ``floating_well``, which is the
intended result.

Running the decks
-----------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - command
     - judges
   * - ``python -m pulse_rails.decks rails GDS --top CELL``
     - one cell with the rails deck
   * - ``python -m pulse_rails.decks bulks GDS --top CELL --tap TAP.gds``
     - one cell between two taps (``--tap-cell`` names the tap, pr_tap_1 by
       default) with the bulks deck
   * - ``python -m pulse_rails.decks library``
     - every library cell in build/gds between two taps, with both decks
   * - ``python -m pulse_rails.decks kit``
     - every cell of the kit's sg13g2_stdcell GDS, with both decks
   * - ``make decks``
     - the library and the kit's cells, failing when doc/reports/kit_decks.md
       is out of date; a stage of ``make test``
   * - ``make decks-block``
     - the routed block (``BLOCK_GDS``, build/block/block.gds by default),
       which must exist

``--dc NAME`` adds a DC net, and ``--pc-optional`` turns a layout with no
power-clock label into "nothing to judge" instead of an error. Without
``--top`` the file must hold exactly one top cell. Each run writes a KLayout
report database and a text summary for each deck to
build/decks/RUN/DECK.lyrdb and DECK.txt, where RUN is the judged cell (or
``library`` or ``kit``). The lyrdb can be opened over the layout in KLayout's
marker browser.

The exit status is 0 when every deck passed or had nothing to judge, 1 on a
finding and 2 when a deck could not judge its input. A missing or unreadable
GDS, a missing top cell, a missing power-clock label, a layout without
boundaries or without labelled rails, and a gate that cannot be classified are
all errors. The kit run exits 0 on findings, because kit cells are reported
rather than gated, and 2 on an error.

On one's own GDS, note that the labels must be on the kit's label datatype and
the rails must lie on the edges of a 189/4 boundary. Layouts with nBuLay,
MIM, DigiSub or PWell block shapes are refused, because the decks do not
model isolated wells or those devices.

What the decks cannot see
-------------------------

The rails deck judges Metal1 near a rail and connectivity, nothing else. It
does not see a power-clock wire that couples to a rail across a layer, a
power clock that runs close to a supply strap that is not on a cell edge, or
a short through a device channel or a resistor. Wide-metal spacing is left to
the kit's DRC. A power-clock net that carries no label is invisible, which is
why a missing label stops the deck.

The bulks deck judges each well's net, not its resistance. It does not check
the distance from a PMOS to its tie, which the kit's latch-up rules LU.a and
LU.b cover, and it passes a well that carries a DC label along with a signal,
since that short is LVS's to find. A label on NWell itself (31/25) is not read,
so a well counts as tied only through a real N+ tie.

Both decks use a flat extraction. They read labels of subcells as well, so a
block's nets also carry the names of the cell pins that they touch.

Cases
-----

tests/cases/deck_cases.py draws each case in gdstk, and tests/test_decks.py
runs the decks on them. The frame is a 4.80 um cell with the template's rails
and PC track.

.. list-table::
   :header-rows: 1
   :widths: 12 64 24

   * - deck
     - case
     - result
   * - rails
     - PC Metal1 0.18 um (M1.b) above VSS, and below VDD
     - pass
   * - rails
     - PC Metal1 0.175 um (one grid step closer) above VSS, and below VDD
     - ``power_clock_at_rail``
   * - rails
     - PC Metal1 touching VSS, and overlapping it by 0.05 um
     - ``rail_on_power_clock``
   * - rails
     - PC Metal1 past the end of VSS, corner to corner 0.184 um away, and
       0.177 um away
     - pass, ``power_clock_at_rail``
   * - rails
     - PC reaching VSS through a Via1 and Metal2 jumper
     - ``rail_on_power_clock``
   * - rails
     - the same jumper landing on a signal pad M1.b above VSS
     - pass
   * - rails
     - PC reaching VSS through a gateless N+ strip, and a P+ strip in NWell
     - ``rail_on_power_clock``
   * - rails
     - the same strips landing on a signal pad M1.b above VSS
     - pass
   * - rails
     - a PC tie in an NWell that a VDD tie also holds
     - ``rail_on_power_clock``
   * - rails
     - two PC pieces 0.30 and 0.50 um above VSS, in both orders
     - pass, closest 0.30 um
   * - bulks
     - NWell island tied to PC, to PC and VDD, or butted to a PC source
     - ``bulk_on_power_clock``
   * - bulks
     - NWell island tied to VDD, and a thick-oxide PMOS in it
     - pass
   * - bulks
     - NWell island with no tie
     - ``floating_well``
   * - bulks
     - NWell island tied to an unlabelled pad, or to signal A
     - ``bulk_unlabelled``, ``bulk_off_dc``
   * - bulks
     - NWell island tied to VDDA, without and with ``--dc VDDA``
     - ``bulk_off_dc``, pass
   * - bulks
     - a tapless PMOS cell alone
     - ``floating_well``
   * - bulks
     - the tapless cell between two taps, with its NWell past its sides or
       just meeting the taps' NWell
     - pass
   * - bulks
     - the tapless cell between two taps, its NWell 5 nm short of the taps'
     - ``floating_well``
   * - bulks
     - P+ gate outside NWell, N+ gate in NWell, PMOS under SalBlock
     - error
   * - both
     - missing GDS, garbled GDS, missing top cell, no PC label
     - error
   * - rails
     - no boundary, or no labelled rail
     - error

Every case gives the result in the table. The library's cells between taps and
two rows of the inverter between taps, flipped about their shared VDD rail,
pass both decks.

Planted faults
--------------

Two faults of signoff/pulse_rails.toml are patches of the cell generator
(tests/faults), applied by sign-off's faults check to a copy whose GDS is then
redrawn.

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - fault
     - change
     - caught by
   * - ``pc_strapped_to_vdd``
     - the inverter's Metal1 strap from the PC via stack runs on to the VDD
       rail
     - rails (``rail_on_power_clock``)
   * - ``pmos_bulk_on_pc``
     - the inverter's latch PMOS sit in an NWell island of their own, clear
       of the taps, with an N+ tie on the PC strap
     - bulks (``bulk_on_power_clock``)

The strap also puts the common well on PC, so the bulks deck finds it too. The
island touches no rail, and the rails deck passes it.

The kit's cells
---------------

doc/reports/kit_decks.md, written by ``make kit-decks-report``, gives both
decks' result for each of the 84 cells of sg13g2_stdcell, each judged alone
from the kit's GDS. No kit cell carries a power-clock label, so the rails deck
has nothing to judge in any of them. Every PMOS bulk of the 79 cells that have
PMOS sits on VDD through the cell's own ties, and the fill cells and
sg13g2_antennanp have no PMOS. Neither deck has a finding on a kit cell. The
number of PMOS gates extracted from each cell equals the PMOS fingers (m times
ng) of the kit's CDL netlist, which a test checks.

Both decks over the 84 cells take 0.4 s in one session
(``python -m pulse_rails.decks kit``), almost all of it in the extraction, and
over the six library cells between taps 0.02 s.

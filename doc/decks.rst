Adiabatic rule decks
====================

The kit's DRC and LVS decks judge a cell as static CMOS, so they cannot tell
that the power clock has been strapped to a supply or that a PMOS bulk follows
the power clock. Two of our four adiabatic rules read nothing but the layout's
connectivity, and the rails and bulks decks check them. They are KLayout
Python scripts in decks/ (decks/rails.py and decks/bulks.py, sharing the
extraction in decks/sg13g2.py), and pulse_rails/decks/ runs them on a GDS, on
every library cell between two taps and on every cell of the kit's
sg13g2_stdcell. The phases deck judges a placed block rather than a cell and
has a section of its own at the end, and the balance deck is not written yet.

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

Phases
------

A gate of a four-phase block evaluates while the gate of the phase before
holds its outputs. A rail from any other phase is ramping or null at that
time, and neither DRC, LVS nor static timing sees it. The phases deck checks
on a placed block that every gate takes its inputs from the phase before its
own, which is the fourth adiabatic rule.

decks/phases.py extracts the block's GDS hierarchically with KLayout's
LayoutToNetlist. It connects Metal1 to TopMetal2 through their vias, with the
metals derived as in the other decks, and extracts no device. Each instance of
a cell of pulse_rails/cells.py stays a subcircuit whose pins carry the cell's
own labels (A, A_N, Y, PC and so on). Every other cell, such as a router's
via or a sub-block, is flattened into its parent, so the gates of a nested
block are found as well. A net of the top circuit takes its names from the
top cell's labels on the kit's label datatype, so the ring gives PC0 to PC3,
VDD and VSS, and the pins give the block's ports.

pulse_rails/decks/phases.py then builds a networkx graph whose nodes are the
gates and the input ports, with an edge from each driver to each gate that
reads one of its rails. A gate's phase is the power clock on its PC pin. The
phase of an input port comes from build/block/phases.json, which the block's
netlist generator writes beside the netlist that the placement reads
(doc/block.rst). For a gate on PCp the deck finds the following.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - category
     - finding
   * - ``input_pair``
     - The two rails of an input come from different drivers, from one
       output and a net that is not its complement, or from no driver.
   * - ``wrong_phase``
     - The pair comes from a gate of any phase but (p - 1) mod 4.
   * - ``port_phase``
     - The pair comes from an input port that holds its data in another
       phase than (p - 1) mod 4.
   * - ``clock_pin``
     - The PC pin is on no net, on a net with no power-clock label, or on a
       net that also carries VDD, VSS or a second power clock.

Crossed rails from one driver (A from Y_N, A_N from Y) are a legal inversion
and pass. A gate with a ``clock_pin`` finding has no phase, so its own inputs
and the gates that read it are judged for their pairs only.

Running the phases deck
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - command
     - judges
   * - ``python -m pulse_rails.decks.phases``
     - the routed block, build/block/block.gds with build/block/phases.json
   * - ``python -m pulse_rails.decks.phases GDS --ports FILE``
     - one's own block, whose ports file is phases.json beside the GDS
       when ``--ports`` is not given
   * - ``make decks-block``
     - the rails, bulks and phases decks on the routed block, a stage of
       ``make test``

The deck writes build/decks/TOP/phases.lyrdb and phases.txt, where TOP is the
block's top cell. Each finding marks the gate's boundary, and a
``wrong_phase`` finding marks its driver too. The exit status is 0 on a pass,
1 on a finding and 2 when the deck cannot judge its input, as with the other
decks. A missing or unreadable GDS or ports file, a GDS with no cell, more than
one top cell without ``--top``, a power clock of the ports file with no label
on metal in the top cell, an input port of the file without its two labels,
and a block with no gate of the library are all errors.

On one's own block, the gates must be instances of the library's cells, in
the top cell or in cells below it. The top cell must carry a label of each
power clock and of both rails of each input port on the metal of its net, on
the kit's label datatype. The ports file is JSON that gives the number of
phases, each power clock with its phase, and each input port with the phase
in which it holds its data, as build/block/phases.json shows.

What the phases deck cannot see
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck follows phases only through the library's logic cells. A gate fed
through a hand-drawn level shifter, or through any cell that is not in the
cell list, reads a net that no gate drives. The deck reports it as an
``input_pair`` finding, but it cannot tell in which phase the shifter holds
its output, so such a path must be judged by simulation. The deck reads
connectivity and not timing, so a power clock that arrives late at a row or a
rail that settles slowly is not seen. The output ports are not judged,
although the ports file gives their phase. Because no device is extracted, a
pin whose pieces are joined only through diffusion or poly would be two nets,
and our cells draw every pin whole on Metal1.

Cases and the block
~~~~~~~~~~~~~~~~~~~

tests/cases/phase_cases.py places our cells from build/gds in gdstk arrays,
one column for each gate, with the four PC straps, VDD and VSS on Metal4 at
the left. Each row's PC track runs on Metal3 to the strap of its power clock.
The generator wires each connection on Metal2 from its source to a channel
below the reader's row, along the channel on Metal3 and on Metal2 up to the
reader's pin. tests/test_phases.py runs the deck on them.

.. list-table::
   :header-rows: 1
   :widths: 76 24

   * - case
     - result
   * - an input port, an inverter on the driver's clock and an inverter that
       reads it: PC0 read on PC1, and PC3 read on PC0
     - pass
   * - the same chain with PC1 (same phase), PC3 (two back) and PC2 (three
       back) read on PC1
     - ``wrong_phase``
   * - the chain inside a sub-cell, PC0 and PC1 read on PC1
     - pass, ``wrong_phase``
   * - A from Y_N and A_N from Y of one inverter
     - pass
   * - A from Y of one inverter and A_N from Y_N of another
     - ``input_pair``
   * - A and A_N both from Y of one inverter
     - ``input_pair``
   * - an inverter reading the full adder's S and S_N, and its S and CO_N
     - pass, ``input_pair``
   * - a MUX2 with data from two inverters and its select from one of them,
       or from an input port with crossed rails
     - pass
   * - a chain whose middle inverter is a copy under another name, as a
       hand-drawn level shifter would be
     - ``input_pair``
   * - an input port stated on PC3 read on PC0, PC1 and PC3
     - pass, ``port_phase``, ``port_phase``
   * - the reader's PC track on no strap, or on PC1 and also VDD, VSS or PC0
     - ``clock_pin``
   * - no PC2 label, a GDS with no cell, a garbled GDS, a missing GDS, a
       missing or garbled ports file, a port of the file not in the layout
     - error

Every case gives the result in the table. On the routed block the deck
passes 46 gates, 20 on PC0, 13 on PC1, 7 on PC2 and 6 on PC3, with 62 input
pairs and 14 input ports. It judges the block in 0.03 to 0.04 s, almost all
of it in the extraction (``python -m pulse_rails.decks.phases``, three runs
on this machine). As a cross-check, a test matches each extracted gate to the
DEF component at the same place. The phase of all 46 gates equals the PC net
that the generator gave them, and the 62 drivers that the deck finds equal
those of the generator's netlist.

The ``wrong_phase`` fault of signoff/pulse_rails.toml pads the A input of add3
one stage short in the netlist generator, so add3 on PC1 reads A3 from an
inverter on PC3, two phases back. The gate stays in the row of its phase, so
the placement check passes it, and the routed check's LVS matches all 406
devices of that block. The phases deck reports one ``wrong_phase`` finding.

A kit cell holds no gate of the library and no power-clock label, so the
phases deck has nothing to judge in any of the 84 cells of sg13g2_stdcell,
which a test checks.

Row template
============

Every row cell in pulse-rails has the same height, rails, wells, implants and
power-clock track, so that any cell can abut any other and rows can be
flipped to share their rails. A few numbers are our own choices and live in
rules/template.csv. Every other edge is computed from those choices and the
kit's rules in ``edges()`` of pulse_rails/layout/row.py, so a change in the
rule table moves the edges it fixes. Rule names are the kit's, as the rule
table carries them, and every length is in um.

Choices
-------

.. list-table:: rules/template.csv
   :header-rows: 1
   :widths: 18 8 74

   * - Item
     - Value
     - Reason
   * - site_width
     - 0.48
     - The Metal2 pitch of the kit's technology LEF, so that each pin column
       can sit under a Metal2 track.
   * - height
     - 7.56
     - Eighteen Metal1 pitches, the height of two kit rows. A 3.78 um row
       has room neither for single-finger 2 um PFAL trees next to a PMOS
       zone nor for the full adder's horizontal wiring (see "Stick
       diagrams").
   * - rail_width
     - 0.44
     - VDD and VSS on Metal1, centred on the top and bottom cell edges as in
       the kit's cells, and shared with the flipped row above or below.
   * - pc_track_y
     - 3.78
     - Centre of the Metal3 power-clock track. At mid-height a flip maps the
       track onto itself, and it stays 3.78 um from both edges, so two rows
       never share it.
   * - pc_track_width
     - 0.50
     - Carries the charging current of a long row with a small drop (see
       "Power-clock track").
   * - nwell_bottom
     - 4.62
     - The one edge between the NMOS and the PMOS zone. It sits high in the
       row because the trees are NMOS and the latch PMOS are small.
   * - pin_x_offset
     - 0.24
     - The first pin column, half a site from the left edge.
   * - pin_x_pitch
     - 0.48
     - One pin column for each site, on the Metal2 pitch.
   * - tap_width
     - 0.96
     - Two sites, enough for an N+ tie under VDD and a P+ tie under VSS
       with contacts to both rails.

Edges from the rules
--------------------

The ties of pr_tap_1 lie on the rails, and their contacted Activ is
Cnt.a + 2 Cnt.c = 0.30 um tall, so half a tie is t = 0.15 um. The P+ tie's
pSD reaches s = max(t + pSD.c1, pSD.a / 2) = 0.18 um from the VSS rail's
centre. H is the height, r half the rail width and e = max(pSD.c, pSD.i) the
pSD enclosure of a PMOS gate. The NMOS and PMOS zones are the bands in which
a logic cell may draw Activ, and ``check_zones()`` fails a cell whose Activ
leaves them.

.. list-table:: Edges computed by edges()
   :header-rows: 1
   :widths: 18 52 12

   * - Edge
     - Formula
     - Value
   * - nmos_bottom
     - max(r + M1.b + M1.c1 - Cnt.c, s + max(pSD.d, pSD.j), t + Act.b)
     - 0.48
   * - nmos_top
     - min(nwell_bottom - NW.d, psd_bottom - max(pSD.d, pSD.j))
     - 4.31
   * - pmos_bottom
     - nwell_bottom + NW.c
     - 4.93
   * - pmos_top
     - min(psd_top - e, H - r - M1.b - M1.c1 + Cnt.c, H - t - Act.b)
     - 7.08
   * - psd_bottom
     - pmos_bottom - e
     - 4.63
   * - psd_top
     - H - t - pSD.d1
     - 7.38
   * - nwell_top
     - H + t + NW.e
     - 7.95
   * - NWell past each side
     - NW.e
     - 0.24

Three terms bind today. pSD.j keeps the lowest NMOS gate 0.30 um from the P+
tie's pSD under VSS, NW.d keeps NMOS Activ off the NWell, and pSD.i makes
the pSD enclosure of a PMOS gate 0.30 um rather than pSD.c. The M1.b term
leaves the Metal1 over the lowest diffusion contact M1.b from the rail. The
test file tests/test_layout.py changes each of NW.c, NW.d, NW.e, pSD.c,
pSD.d1 and M1.b in a copy of the rule table and checks every edge and the
drawn shapes of pr_tap_1 and pr_2n2n2p_inv_1 against a hand calculation.

The pSD of the flipped row above starts as far above the VDD rail's centre
as ours stops below it, so the two leave 2 (t + pSD.d1) = 0.36 um between
them, and ``edges()`` fails when that is under pSD.b (0.31).

Cross-section of a row
----------------------

The drawing below is a plan view across one cell. y runs up the page, and
every feature spans the full cell width. The ties exist only in pr_tap_1,
since logic cells reach VDD and VSS through the taps.

::

     y (um)
      7.95   - - - - - - - - - - - - - - - - - -   NWell top
      7.56   ===================================   VDD rail, Metal1 (7.34 to 7.78)
                   N+ tie (7.41 to 7.71)
      7.38   . . . . . . . . . . . . . . . . . .   pSD top
      7.08   +---------------------------------+   PMOS zone top
             |            PMOS zone            |
      4.93   +---------------------------------+   PMOS zone bottom
      4.63   . . . . . . . . . . . . . . . . . .   pSD bottom
      4.62   - - - - - - - - - - - - - - - - - -   NWell bottom
      4.31   +---------------------------------+   NMOS zone top
             |                                 |
      3.78   ###################################   PC track, Metal3 (3.53 to 4.03)
             |            NMOS zone            |
      0.48   +---------------------------------+   NMOS zone bottom
      0.00   ===================================   VSS rail, Metal1 (-0.22 to 0.22)
                   P+ tie (-0.15 to 0.15), pSD to 0.18

Note that the N+ tie under VDD has no slack. Its 0.30 um of Activ fits
exactly between pSD.d1 below and NW.e above, from 7.41 to 7.71 um. The P+ tie
under VSS is easy, because the nearest N+ Activ is the NMOS zone at 0.48 um.

The row above is flipped, so its NWell (7.17 to 10.50 um in our coordinates)
overlaps ours, and its pSD starts at 7.74 um. The top row of a block has no
row above it, so its NWell reaches 0.39 um past the core edge.

A zone is room that a cell may use, not where it must put its devices. The
inverter's devices sit at the bottom of each zone (NMOS 0.48 to 0.78 um,
PMOS 4.93 to 5.73 um). Its gate contacts lie in the NMOS zone above the
NMOS Activ, at y = 1.68 um for A and A_N and at 2.31 and 2.79 um for the
cross-coupled gates, and keep well over Cnt.e from any Activ. The A and A_N
pins span 1.39 to 1.97 um, and the Y and Y_N strips run from the NMOS drains
up to the upper PMOS drain contacts (0.50 to 5.71 um). The Via1 and Via2 stack that brings
PC down from the track to the PMOS sources stands at the track's height.

Power-clock track
-----------------

Abutted cells join their Metal3 strips into one track a row, and the ring
straps each track at both row ends. We size the track for the current that
the row draws while PC ramps, and we assume 5 fF of switched capacitance per
um of row. That is what a 2 um wide cell driving the 10 fF study load would
draw, and real gates are wider with lighter fan-out.

.. list-table:: Track sizing for a 200 um row at T = 20 ns
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - switched capacitance
     - 5 fF/um x 200 um = 1.0 pF
   * - current during a 1.2 V ramp of T/4 = 5 ns
     - 1.0 pF x 1.2 V / 5 ns = 0.24 mA (1.2 uA per um of row)
   * - Metal3 current limit above 0.3 um width
     - 2 mA/um, so 1.0 mA for the 0.50 um track
   * - track resistance at 0.103 ohm per square
     - 400 squares, 41.2 ohm
   * - drop at mid-row, fed from both ends (I x R / 8)
     - 0.24 mA x 41.2 ohm / 8 = 1.24 mV
   * - drop at the far end, fed from one end (I x R / 2)
     - 4.9 mV

The current limit is the electromigration figure of the kit's process
specification (section "Maximum Current Densities", 11 years at 105 C), and
the technology LEF carries the same 2 mA/um. It is a DC limit. The PC
current flows in during evaluate and back out during recover, so comparing
the ramp current with it is conservative. At 1.2 uA per um, a track fed from
one end would reach 1.0 mA only at about 830 um of row.

The sheet resistance is the technology LEF's value, which is the top of the
range in the process specification (typical 0.088 ohm per square), so 1.24
mV is a worst case. That is 0.1% of the swing. A cell in the middle of the
row sees the two halves in parallel, about 10 ohm, in series with channels
of several hundred ohms or more, so the track adds little to the adiabatic
loss.

The track's own load can be estimated from the technology LEF's Metal3
figures: 0.50 um x 1.2e-5 pF/um2 of area plus 2 x 4.48e-5 pF/um of edge
gives 0.096 fF per um of row. The tie bench of ``signoff run`` measures
0.13 fF/um on the extracted fill and tap cells, which also counts the
coupling to the rails and the via stack, against its 0.25 fF/um row.

At 0.50 um the track is wide metal for Mn.e, which asks for 0.24 um of space
beside a run longer than 1 um. It therefore also blocks the Metal3 routing
tracks at 3.36 and 4.20 um, and 15 of the 18 Metal3 tracks of a row are left
for signals. The track centre is nine Metal3 pitches up, so it stays on the
kit's 0.42 um Metal3 grid whenever the row origin does.

Tap pitch
---------

pr_tap_1 holds both ties, and LU.a and LU.b are both 20 um in the kit's
deck. So every P+ Activ in the NWell must lie within 20 um of an N+ tie, and
every N+ Activ in the substrate within 20 um of a P+ tie. Taps are placed at
both ends of every row, and consecutive taps (left edge to left edge) are at
most

::

    P = 2 x min(LU.a, LU.b) - w - i

apart, where w is the tap's width and i is the inset of its ties from the
tap's edge. The ties of pr_tap_1 run its whole width (i = 0), with their
contacts on the pin columns so that the taps of a flipped row, which share
the rail, put their contacts exactly on ours. With w = 0.96 um, P is 39.04 um,
and we round it down to 81 sites (38.88 um). ``tap_pitch()`` in
pulse_rails/layout/row.py computes it from the rule table, and a test checks
it against this hand calculation. This leaves 79 sites of logic between taps.
For example, a row of 400 sites gets taps at sites 0, 81, 162, 243 and 324,
and one on its last two sites.

The formula errs on the safe side. With taps 38.88 um apart the farthest
Activ is (38.88 - 0.96) / 2 = 18.96 um along the row from the nearer tie.
Adding the 4.16 um from the P+ tie to the top of the NMOS zone gives 19.41 um
in a straight line, and the 2.48 um from the N+ tie to the bottom of the
PMOS zone gives 19.12 um. Both are under 20 um. The kit's LU.a check grows
the tie's reach inside the NWell only, which works here because the fixed
NWell edges make the well continuous from tap to tap.

Pin columns
-----------

Signal pins are Metal1 shapes centred on pin columns at x = 0.24 + k x 0.48
um from the cell's left edge, one column per site (k = 0 to n - 1 in a cell
of n sites). Because every cell is a whole number of sites wide, a cell
mirrored about the y axis keeps its pins on the same columns, and no pin ever
lies on a cell edge where it could touch a neighbour's.

Each column lies under a Metal2 track when the block's Metal2 tracks have an
offset of 0.24 um and a pitch of 0.48 um from the row origin. Note that the
kit's technology LEF, and the track file that goes with its own cells, put
Metal2 at offset 0. The block's floorplan must therefore set its own Metal2
tracks. A pin pad must hold a Via1 (0.19 um) with its Metal1 enclosure
(0.01 um at the sides, 0.05 um at the ends), so pads are about 0.21 um wide,
and pads on neighbouring columns keep 0.27 um of space, above M1.b (0.18).

Stick diagrams
--------------

The height was chosen against the two densest central cells. The PFAL MUX2
has the widest devices and the 2N-2N2P full adder has the most wiring. The
sticks below are plans for the generators, not drawn layout. In a strip,
``[G]`` is a poly column with gate G, the names between are diffusion nodes,
and ``x`` is an internal node with no contact. Widths are estimated at a
contacted gate pitch of 0.52 um. The rules give 0.51 um (Gat.a 0.13 plus
twice Cnt.f 0.11 plus Cnt.a 0.16), and series devices with an uncontacted
node between them can close up to 0.31 um (Gat.a plus Gat.b).

PFAL MUX2
~~~~~~~~~

pr_pfal_mux2_1 gives Y = S ? B : A. Its latch is two cross-coupled inverters
with their PMOS sources on PC, and its NMOS trees pull the outputs up from
PC: S.B or S_N.A for Y, and S.B_N or S_N.A_N for Y_N (thesis on adiabatic
logic for low-power integrated circuits, section 2.2.5). The whole NMOS zone
is one strip, and each output's tree is one stretch of it with PC in the
middle and the output at both ends.

::

    column    1     2     3     4     5     6     7     8     9     10
    PMOS                              Y_N   Y
    NMOS      B     S     S_N   A     Y_N   Y     B_N   S     S_N   A_N

    NMOS  Y [B] x [S] PC [S_N] x [A] Y [Y_N] VSS [Y] Y_N [B_N] x [S] PC [S_N] x [A_N] Y_N
    PMOS                             Y [Y_N] PC  [Y] Y_N

The eight tree devices were planned at 2.0/0.13 um, the width that the
static flip needs at the slow corner, and are drawn at 3.0/0.13 um (see the
last section). They fit the NMOS zone (0.48 to
4.31 um) as single fingers, with room above them for the gate contacts. The
two latch NMOS share the
output contacts of the trees and one VSS contact between them. They are
0.15 um wide with a 0.50 um channel, so the strip narrows there. The latch
PMOS (0.30/0.13 um) sit above them in the same poly columns.

Eight columns at 0.52 um, two long-channel columns at 0.88 um, 0.30 um for
the end contacts and 0.21 um of Activ space shared with the neighbours come
to 6.43 um, so the MUX2 takes 14 sites (6.72 um). Closing up the series
devices around the four ``x`` nodes would bring it to 12 sites. The drawn
cell does that and takes 12 sites, with its left tree in the mirror order of
the stick (doc/cells.rst). S and S_N
each drive 4 um of tree gate and the data inputs 2 um each. Scaled from the
design review's 18 to 24 fF for 12 um of gate on S, that is about 6 to 8 fF
on S and S_N and 3 to 4 fF on A, A_N, B and B_N. The cell table will give the
characterised values.

In a 3.78 um row with the same formulas, a 2 um NMOS from 0.48 um reaches
2.48 um. NW.d and NW.c (0.31 each) then put the lowest PMOS Activ at 3.10 um,
and the pSD enclosure under the N+ tie stops it at 3.30 um. That is 0.20 um,
less than a contacted diffusion, so there is no room for the latch PMOS, and
the trees would have to fold into 1 um fingers, with 16 tree columns instead
of 8.

2N-2N2P full adder
~~~~~~~~~~~~~~~~~~

pr_2n2n2p_fa_1 is two 2N-2N2P gates on one PC, one for the sum and one for
the carry, as in the thesis (section 5.3). Each output's tree pulls it to VSS
when the output must be 0. The sum trees are three high, with CI next to the
output, B in the middle and A next to VSS, and the two B branches of each
tree share their lower nodes as in the thesis (n3 and n4 under S, n7 and n8
under S_N). The tree on CO_N is A.B + CI.(A + B), that is maj(A, B, CI), and
the tree on CO is the same function of the complements. The plan had tree
devices of 0.30/0.13 um and latch devices of 0.15/0.13 um. The drawn adder has
0.60 um trees and 0.80/0.30 um latch PMOS (see "Static-flip sizing").

At 0.30 um two rows of devices fit in the NMOS zone, an upper row at the top
of the zone and a lower row at its bottom, with the lower row's gate contacts
between them. A column whose two rows have the same gate has one poly line,
contacted between the rows. Elsewhere the poly is split. Each sum tree takes an
Euler path through six of its eight devices, and its other two (both B_N)
sit as single devices in the lower row below a latch, wired back to their
nodes in Metal1.

::

    column  1     2     3     4     5     6     7     8     9     10    11    12    13    14    15
    PMOS    S_N   S                                         CO_N  CO
    upper   S_N   S     A_N   B     CI    CI_N  B     A     CO_N  CO    CI    A     B     A     B
    lower   B_N   B_N   A     B     CI    CI_N  B     A_N   B_N   B_N   CI_N  A_N   B_N   A_N   B_N

.. list-table:: Full adder strips
   :header-rows: 1
   :widths: 10 30 30 30

   * - Columns
     - PMOS
     - Upper row
     - Lower row
   * - 1 to 2
     - ``S [S_N] PC [S] S_N``
     - ``S [S_N] VSS [S] S_N``
     - ``n5 [B_N] n7`` and ``n6 [B_N] n8``
   * - 3 to 8
     -
     - ``VSS [A_N] n3 [B] n1 [CI] S [CI_N] n2 [B] n4 [A] VSS``
     - ``VSS [A] n7 [B] n6 [CI] S_N [CI_N] n5 [B] n8 [A_N] VSS``
   * - 9 to 10
     - ``CO [CO_N] PC [CO] CO_N``
     - ``CO [CO_N] VSS [CO] CO_N``
     - ``n1 [B_N] n4`` and ``n2 [B_N] n3``
   * - 11 to 15
     -
     - ``m2 [CI] CO_N [A] m1 [B] VSS [A] m2 [B] VSS``
     - ``m4 [CI_N] CO [A_N] m3 [B_N] VSS [A_N] m4 [B_N] VSS``

That is 15 poly columns, four of them shared between the rows (B, CI, CI_N,
B in columns 4 to 7). The upper row is four strips with 15 gates, which
comes to 9.84 um with their end contacts and Activ spaces. The single devices
in the lower row need about 0.30 um more than the latch above them at each
of the two places, so we plan on 22 sites (10.56 um).

The wiring is what sets the height. All six input rails (A, A_N, B, B_N, CI
and CI_N) run along most of the cell, because every one of them drives gates
in both the sum and the carry trees. Around the sum trees they are joined by
the sum outputs on their way to the latch and by the tree nodes that reach
the single devices, so ten to twelve horizontal Metal1 runs cross the
busiest columns. Counting Metal1 tracks on the kit's 0.42 um grid that clear
a 0.44 um rail by M1.b, a 3.78 um row has six (0.84 to 2.94 um), or nine at
the minimum pitch of 0.34 um. That is not enough even for the input rails
plus the outputs. A 7.56 um row has fifteen (0.84 to 6.72 um), and the ones
above the trees and over the PMOS zone, which holds only four small latch
PMOS, are nearly free. So the template takes the height of two kit rows.

The drawn pr_2n2n2p_fa_1 keeps this height but not these sticks. It contacts
every input above the trees, puts the latches at the ends and is 29 sites
wide (doc/cells.rst).

Static-flip sizing
------------------

Every cell must flip with PC held at VDD. The plan asks for it at the slow
corner (1.08 V, 125 C), and sign-off's logic check holds PC at VDD at the
typical corner too, so a size must hold at both. In ECRL and 2N-2N2P the
conducting tree pulls its output down against a latch PMOS that is fully on,
so a narrow tree wins. In PFAL the tree has to pull its output up through an
NMOS, which loses a threshold, against the latch NMOS, so the latch is made
weak instead of the trees wide.

The sizes below come from ``python -m pulse_rails.study.sizing``, whose
report is doc/reports/static_flip_sizing.md. That study ran ngspice on
schematic netlists (no layout parasitics) at both locked corners, with 1 ns
input edges and the levels read 20 ns later.

.. list-table:: Sizing rule of each family
   :header-rows: 1
   :widths: 14 30 30 26

   * - Family
     - Tree devices (W/L, um)
     - Latch devices (W/L, um)
     - Smallest tree that flips at both corners
   * - 2N-2N2P, one high (INV, BUF)
     - 0.30/0.13
     - PMOS 0.80/0.30, NMOS 0.30/0.13
     - 0.15 um
   * - 2N-2N2P, three high (full adder)
     - 0.60/0.13
     - PMOS 0.80/0.30, NMOS 0.15/0.13
     - 0.50 um, and 0.60 um on slow silicon at 25 C
   * - ECRL
     - 0.30/0.13
     - PMOS 0.80/0.30
     - not run yet
   * - PFAL (MUX2, two high)
     - 3.0/0.13
     - NMOS 0.15/0.50, PMOS 0.30/0.13
     - 3 um, chosen with the four-phase bench (see below)

Note that a long latch NMOS alone is not enough for PFAL. With latch NMOS
0.15/0.50 or 0.15/0.60 and latch PMOS 0.15/0.13, 2 um trees flip at the slow
corner but not at the typical one, where Y stops near 0.52 V, and 3 um trees
are needed. Lengthening the latch PMOS to 0.30 um lets 2 um trees flip at
both corners, so PFAL cells take that latch. A 0.15 um latch device is
narrower than a contacted diffusion (0.30 um), so its Activ narrows under
the gate.

PFAL flips are slow. With latch PMOS 0.15/0.30 um and 2 um trees the study's
MUX2 settles in 2.74 ns at the typical corner and 5.66 ns at the slow one,
and in 6.0 and 13.1 ns with 10 fF on each output, a large share of the 20 ns
reference period.

That weak latch PMOS also returns its charge slowly in four-phase operation,
and the drawn MUX2 with it left 0.612 V on a rail after recover at the slow
corner, above VDD/2 (doc/fourphase.rst). ``make pfal-sizing`` (python -m
pulse_rails.study.pfal_fourphase) runs 128 sizes of the MUX2's schematic
through both the static flip and the four-phase bench with 10 fF on each
output, and writes doc/reports/pfal_fourphase_sizing.md. No size passes both,
because a PMOS strong enough to return the charge also keeps the trees from
flipping the latch. The MUX2 takes the size with the fewest four-phase
disagreements that flips at both corners: trees 3.0/0.13 um, latch NMOS
0.15/0.50 um and latch PMOS 0.30/0.13 um. Its schematic settles in 3.54 ns at
the typical corner and 8.2 ns at the slow one, agrees in four-phase
operation at the typical corner and disagrees in 15 samples at the slow one.
A wider latch PMOS (0.40 um) no longer flips at the slow corner with 3 um
trees, and wider trees do not fit the NMOS zone as one finger.

The latch PMOS of 2N-2N2P (and ECRL) cells sets the rail that was high after
recover, which stops where the PMOS turns off. Its source is on the falling
PC and its bulk on VDD, so its threshold carries a large body effect, and
below about 0.6 um of width the narrow channel raises it further. It also
rises as the temperature falls. With a 0.30/0.13 um PMOS the extracted
inverter and adder stopped that rail at about 0.57 V on slow silicon at 1.08 V
and 25 C, above VDD/2 (0.540 V), so their outputs were not null after
recover. 2N-2N2P trees pull down to VSS, so they can win against a stronger
PMOS by growing. The drawn cells take a 0.80/0.30 um latch PMOS. Its width
brings the threshold down, and its long channel keeps it weak in strong
inversion, so the inverter's 0.30 um tree still flips it and the adder's
three-high stack needs 0.50 um at both locked corners. The adder's trees are
0.60 um, because with 0.50 um its schematic did not flip on slow silicon at
25 C (the runs are listed in doc/design_review.rst). The
extracted cells then agree with their models in four-phase operation at every
crossing of supply, temperature and transistor corner (doc/fourphase.rst)
and flip at every one of them, the adder in 1.64 ns at slow_1p08V_25C.

The study ran every variant's smallest flipping width and the width below it
again with 5 ns input edges, and none of the 62 points changed its outcome,
so 1 ns edges do not flip a latch that slow edges would not.

The static-flip bench (pulse_rails/benches/static_flip.py) holds these sizes
on the extracted netlists at every corner under sign-off. It steps each logic
cell's input pairs through every flip of every output in both directions,
each step held 20 ns after a 1 ns edge. The rows static_flip_settle (at most
10 ns) and static_flip_level (within 10% of VDD) judge the worst step. The
drawn inverter settles in 0.645 ns at the typical corner and 0.849 ns at the
slow one, about 1.1 times the study's schematic figures.

Tapless cells in sign-off
-------------------------

Logic cells have no ties, so on their own their NWell floats and their
substrate is tied to nothing. signoff/pulse_rails.toml names pr_tap_1 as the
library's tap (``tap = "pr_tap_1"``), and ``signoff run`` then reads a
tapless cell as follows. The run behind this section is ``signoff run
signoff/pulse_rails.toml`` on the commit that added it.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Check
     - What it did with the tapless cells
   * - drc
     - Each row cell was laid in a row between two pr_tap_1, so the kit's
       latch-up rules saw real ties. Tap and fill cells, which have no gate,
       were flanked by the inverter.
   * - abutment
     - Rows of every pair and flip, with pr_tap_1 inserted along them, shared
       their rails with flipped rows above and below. No violation.
   * - lvs
     - Magic extracted the inverter with its NWell touching nothing else in
       the cell. Because a tap is named, the check took each PMOS body as
       VDD and each NMOS body as VSS, the supplies that the row's taps give
       them, and the inverter matched its schematic (bulks on VDD and VSS).
       The tap's own ties to the wells are not judged in its cell; the
       check leaves them to the routed block.
   * - logic
     - PC is a bias port held at the corner's VDD (``bias = {PC = "vdd"}``),
       which the Verilog model sees as 1, and the input pair is legal only
       when its rails differ (``legal = "A ^ A_N"``). The inverter agreed
       with its model at both corners.

PC is not a supply name, so unlike the rails it must be one connected piece
in each cell, which the Metal3 track is. Its Via1 and Via2 stack down to the
PMOS sources lies inside the cell.

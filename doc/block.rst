Block
=====

The block is a small pipelined datapath that uses every row cell of the
library, so that sign-off's routed check sees each cell placed, routed and
tied to the wells in a real layout. It adds the 4-bit word A to the word that
a MUX2 picks from B and C, with a carry in, and gives the sum S and the carry
out CO. ``make block`` builds it from source into build/block on every run of
``make`` (``python -m pulse_rails.block.flow``), and the routed entry of
signoff/pulse_rails.toml reads its database and GDS. Each step also runs on
its own as ``python -m pulse_rails.block.STEP``, with STEP one of netlist,
place, check and stream.

.. image:: pictures/block.png

The picture is drawn by KLayout from build/block/block.gds (``make
pictures``, pulse_rails/views/pictures.py): cell outlines black, NWell grey,
Activ green, Metal1 blue, Metal2 olive, Metal3 orange, Metal4 magenta and
Metal5 teal. The inputs enter at the bottom edge and the outputs leave at the
top, and each row holds one step of the pipeline.

Datapath
--------

pulse_rails/block/netlist.py writes the structural Verilog from the cell
list in pulse_rails/cells.py. It finds each cell's role from the truth table
of its Verilog function, not from its name, so a cell joins the block as
soon as it is in the list.

.. list-table:: Gates of the datapath
   :header-rows: 1
   :widths: 25 30 45

   * - gate
     - cell
     - function
   * - select0, select1
     - inverter
     - SEL, one copy for every two bits
   * - operand0 to operand3
     - MUX2
     - SEL ? C : B
   * - add0 to add3
     - full adder
     - S and the carry out of A, the operand and the carry in
   * - propagate, sum and carry of each bit
     - MUX2
     - p = A ^ operand, S = p ^ carry in, carry out = p ? carry in : A,
       in place of add0 to add3 when the list holds no full adder
   * - pad_*
     - inverter
     - one phase of delay (see below)

The select line feeds one MUX2 S pin a bit, and four of them are more than
an inverter may drive in four-phase operation (review T3). The generator
therefore gives SEL one inverter for every two bits. Without a full adder
in the cell list, each bit's adder would be built from three MUX2. A
dual-rail signal is inverted by crossing its rails, so XOR and the majority
each take one MUX2. Any other logic cell in the list is driven from the input
words and given output ports of its own, so that it is placed and routed with
the rest. ``netlist.simulate`` evaluates the netlist in static mode, and a
test checks the sum for every input of a 3-bit block in both forms.

Phases
------

A gate evaluates while the gate before it holds, so every gate must take its
inputs from the phase before its own. The generator gives each gate the
depth one more than its deepest input, with the input ports at depth 0, and
puts a gate of depth d on PC((d - 1) mod 4). An input that arrives earlier
is delayed by one inverter for each missing phase. Because the inverter's
outputs are crossed at its load, each stage is a one-phase buffer, and a
path can be padded by an odd number of phases as well as an even one. A stage
is shared by every gate that needs that signal at that depth.

The ports are dual-rail, since the input and output converters are not drawn
yet. Every input holds its data while PC3 is high and every output while
the phase of the last gate is high, so a word enters and leaves the block in
one phase. The generator writes the ports' phases to build/block/phases.json,
which the phases deck reads (doc/decks.rst).

.. list-table:: Ports
   :header-rows: 1
   :widths: 40 20 40

   * - ports, each with its complement X_N
     - phase
     - edge
   * - A0 to A3, B0 to B3, C0 to C3, SEL, CI
     - PC3
     - bottom, Metal2
   * - S0 to S3, CO
     - PC1
     - top, Metal2
   * - PC0 to PC3, VDD, VSS
     -
     - the ring, Metal4 and Metal5

Placement
---------

Our own script, pulse_rails/block/place.py, places every cell, and OpenROAD
only records the result (block/place.tcl). Row r carries PC(r mod 4), and
rows flip alternately so that neighbours share their rails. Each row first
gets pr_tap_1 at sites 0, 81, 162 and so on and on its last two sites, at the
tap pitch of doc/template.rst. Each gate then goes into the row of its depth
less one, which carries its phase, so the pipeline steps run up the block in
the order of the data flow. Within a row the gates are ordered by the mean
position of the pins that drive them and kept as near that position as the
taps allow. Fill closes every gap, widest cell first, and one wider fill is
split where a fill cell would otherwise be missing from the block. No tool
moves a cell afterwards, since tapcell and detailed placement are not run
(review R5).

All rows have one width, the smallest that is at least the fullest row's
gates over 0.6 and four pin columns for each port pair, at which no regular
tap overlaps the one at the row's end and every row's gates fit between its
taps. The input pairs are spread along the bottom edge in bit order, and each
output pair stands above the gate that drives it, each pair on two
neighbouring Metal2 columns. The core origin is a multiple of 7.56 um in y
and 0.48 um in x, and the Metal2 tracks start 0.24 um from it with a pitch of
0.48 um, so every pin column lies under a track.

Before routing, block/place.tcl runs ``check_placement``, which stops the
flow on any finding, and pulse_rails/block/check.py reads the placed DEF
back. It fails the placement when a cell is off the sites or the rows, two
cells overlap, a gap is left, a row does not start and end with a tap, two
taps are more than the tap pitch apart, a gate stands in a row that does not
carry the PC net of its netlist, or the database puts a cell's PC pin on
another net than its row's. The PC nets come from the netlist, and only the
taps and fill take theirs from their row.

Power grid and routing
----------------------

block/route.tcl builds the grid with OpenROAD's pdngen and routes the
signals. VDD and VSS follow the Metal1 rails. Each PC net gets a Metal3
stripe over the tracks of its rows, which lies exactly on the cells' own
track, and every rail and stripe reaches a ring of all six nets on Metal4 and
Metal5 around the core. The ring's wires are 1.0 um wide and 0.6 um apart,
1.0 um from the core. Vias connect Metal1 and Metal3 to Metal4 only where a
net meets its own ring. ``check_power_grid`` must find every shape of VDD,
VSS and PC0 to PC3 connected.

The PC nets arrive from the Verilog as signal nets. block/place.tcl makes
them special nets with special pins, so the global and the detailed router
leave them alone. Signals are routed on Metal2 to Metal5, and the flow fails
unless the detailed router ends with no violation. KLayout then streams
build/block/block.gds from the routed DEF, with each cell's layout read from
build/gds (pulse_rails/block/stream.py).

Figures
-------

The figures come from ``taskset -c 0,1 .venv/bin/python -m
pulse_rails.block.flow`` on two cores of this machine (OpenROAD with two
threads), which build/block/figures.json records. ``make block`` prints the
same lines. The utilisation counts gates and taps over the core area.

.. list-table:: The block as built
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - cells
     - 4 pr_2n2n2p_fa_1, 4 pr_pfal_mux2_1, 38 pr_2n2n2p_inv_1, 24 pr_tap_1,
       121 pr_fill_4, 30 pr_fill_2, 28 pr_fill_1
   * - rows
     - 6 of 175 sites
   * - core
     - 84 x 45.36 um, 3810.24 um2
   * - utilisation
     - 45.5%
   * - wire length
     - 1868 um, with 323 vias
   * - place, route and stream time
     - 0.6 s, 12.0 s and under 0.1 s

.. list-table:: Gates by row
   :header-rows: 1
   :widths: 15 15 70

   * - row
     - PC
     - gates
   * - 0
     - PC0
     - 15 inverters
   * - 1
     - PC1
     - 4 MUX2, 5 inverters
   * - 2
     - PC2
     - add0, 6 inverters
   * - 3
     - PC3
     - add1, 5 inverters
   * - 4
     - PC0
     - add2, 4 inverters
   * - 5
     - PC1
     - add3, 3 inverters

Sign-off
--------

``signoff run signoff/pulse_rails.toml`` passes the routed check on the
block. The block's GDS holds every row cell as now drawn, the kit's KLayout
deck finds no violation with the latch-up rules on, and LVS matches all 412
devices, with every PMOS body on VDD and every NMOS body on VSS through the
taps. The check leaves out timing, antennas and density.

Two planted faults guard the placement. ``gate_one_row_up`` puts the
netlist's last gate one row above its phase's row in a copy of the placement
script. OpenROAD's check_placement finds it legal, and our placement check
stops the flow. ``taps_past_latchup_reach`` doubles the tap pitch in a copy,
so our own check, which reads the same pitch, lets the taps through. The
kit's LU.a and LU.b rules then fail in the routed check (review R6).

Cells
=====

Every cell is one row high (7.56 um) and a whole number of 0.48 um sites wide. Dual-rail signals come in pairs ``X`` and ``X_N``. Every cell also has ``PC`` (the Metal3 power-clock track), ``VDD`` and ``VSS`` (the Metal1 rails), and a logic cell's NWell and substrate reach VDD and VSS only through ``pr_tap_1``.

.. list-table::
   :header-rows: 1

   * - cell
     - function while PC is high
     - signal ports
     - sites
     - area (um2)
   * - pr_tap_1
     - ties NWell to VDD and the substrate to VSS
     - none
     - 2
     - 7.258
   * - pr_fill_1
     - rails, NWell, pSD and PC track only
     - none
     - 1
     - 3.629
   * - pr_fill_2
     - rails, NWell, pSD and PC track only
     - none
     - 2
     - 7.258
   * - pr_fill_4
     - rails, NWell, pSD and PC track only
     - none
     - 4
     - 14.515
   * - pr_2n2n2p_inv_1
     - Y = !A
     - A A_N Y Y_N
     - 7
     - 25.402
   * - pr_pfal_mux2_1
     - Y = S ? B : A
     - A A_N B B_N S S_N Y Y_N
     - 12
     - 43.546
   * - pr_2n2n2p_fa_1
     - S = A ^ B ^ CI, CO = maj(A, B, CI)
     - A A_N B B_N CI CI_N S S_N CO CO_N
     - 29
     - 105.24

The areas are the ``CELL.area_um2`` figures of ``signoff run signoff/pulse_rails.toml`` on the commit that last redrew each cell. Pin capacitances, delays and energies are in the Liberty files, and doc/characterisation.rst explains how they are made.

2N-2N2P inverter
----------------

.. image:: pictures/pr_2n2n2p_inv_1.png

The plan views in doc/pictures come from ``make pictures`` (pulse_rails/views/pictures.py), which has KLayout draw each cell's GDS: Activ green, poly red, Metal1 blue, Metal3 orange, NWell grey and pSD brown.

The inverter is the circuit of the thesis on adiabatic logic for low-power integrated circuits (section 2.2.4). Two PMOS with their sources on PC and two NMOS to VSS form a cross-coupled latch, and one tree device on each output pulls it to VSS.

.. list-table::
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - bulk
     - W/L (um)
   * - XP1
     - Y
     - Y_N
     - PC
     - VDD
     - 0.80/0.30
   * - XP2
     - Y_N
     - Y
     - PC
     - VDD
     - 0.80/0.30
   * - XN1
     - Y
     - Y_N
     - VSS
     - VSS
     - 0.30/0.13
   * - XN2
     - Y_N
     - Y
     - VSS
     - VSS
     - 0.30/0.13
   * - XN3 (tree)
     - Y
     - A
     - VSS
     - VSS
     - 0.30/0.13
   * - XN4 (tree)
     - Y_N
     - A_N
     - VSS
     - VSS
     - 0.30/0.13

The NMOS are 0.30 um wide, the narrowest Activ that takes a contact with its enclosure, so no diffusion needs a dog-bone. The latch PMOS are 0.80/0.30 um. A narrower PMOS has a higher threshold, and with its bulk on VDD it then stops the rail that was high above VDD/2 after recover on slow silicon at 1.08 V and 25 C (doc/fourphase.rst). The long channel keeps the wide PMOS weak enough for the tree to flip the latch with PC held at VDD.

The NMOS row runs VSS, A, Y, latch gate, VSS, latch gate, Y_N, A_N, VSS from left to right, and the two PMOS sit above the latch gates and share their poly, which widens from 0.13 to 0.30 um at 0.18 um below the PMOS Activ. Each PMOS node has two contacts, one at each edge of the 0.80 um strip. The contacts beside a 0.30 um gate stand 0.34 um from its centre, so the latch columns are wider than the tree columns and the cell takes 7 sites. The latch gates cross over to the opposite output through poly contacts above the NMOS row (y = 2.31 and 2.79 um), and the source between them is widened so that both contacts keep their poly spacing. Y and Y_N take their pins on the pin columns inside the latch, because the outer columns come too close to the VSS contacts. PC reaches the PMOS sources through a Via1 and Via2 stack at mid-height.

In four-phase operation an output must not carry more than the largest load
at which both rails are back below VDD/2 after recover at every corner, with
15 mV to spare for the spread of the kit's mismatch models.
doc/reports/fourphase_load.md (``make fourphase-load``) gives that load at
each crossing of typical, slow and fast transistors with the supplies and
temperatures below, and slow silicon at 1.08 V and 25 C sets it. Static mode
has no such limit inside the Liberty tables.

The library's corners span 1.08 to 1.2 V and 25 to 125 C, and the cells fail
at -40 C. On slow silicon at 1.08 V and -40 C the MUX2 holds the wrong value
in 32 of its 65 hold samples in four-phase operation with 10 fF on each
output, and the full adder no longer flips in static mode. The inverter and
the adder still bring both rails below VDD/2 after recover there, with 23.7
and 15.4 mV to spare. These figures come from ``fourphase.run_cell`` and
``static_flip.run_cell`` on the extracted netlists with the kit's models at
-40 C.

.. list-table:: Pins of pr_2n2n2p_inv_1, capacitance from the committed Liberty (make lib)
   :header-rows: 1

   * - pin
     - direction
     - capacitance, typical (fF)
     - capacitance, slow (fF)
   * - A, A_N
     - input
     - 0.858
     - 0.833
   * - Y, Y_N
     - output, at most 17.8 fF in four-phase operation, 50 fF in static mode
     -
     -
   * - PC
     - power clock (Liberty primary_power)
     -
     -

The Verilog model evaluates whenever both rails of every input pair differ, whatever PC is, keeps its value while a pair is null, and drives its outputs only while PC is 1 (high impedance otherwise). PC at 1 stands for the cell's hold phase. With PC tied to 1 and legal inputs it is the static function that sign-off checks.

PFAL multiplexer
----------------

.. image:: pictures/pr_pfal_mux2_1.png

pr_pfal_mux2_1 is the PFAL gate of the thesis (section 2.2.5). Its latch is two cross-coupled inverters with the PMOS sources on PC and the NMOS sources on VSS. The two NMOS trees pull the outputs up from PC, Y through S and then B or through S_N and then A, and Y_N through S and then B_N or through S_N and then A_N. The sizes are the ones of doc/template.rst, chosen by the static flip and the four-phase bench together, and spice/pr_pfal_mux2_1.spice holds the circuit.

.. list-table::
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - bulk
     - W/L (um)
   * - XP1
     - Y
     - Y_N
     - PC
     - VDD
     - 0.30/0.13
   * - XP2
     - Y_N
     - Y
     - PC
     - VDD
     - 0.30/0.13
   * - XN1
     - Y
     - Y_N
     - VSS
     - VSS
     - 0.15/0.50
   * - XN2
     - Y_N
     - Y
     - VSS
     - VSS
     - 0.15/0.50
   * - XN3, XN4 (tree)
     - PC to T1 to Y
     - S, B
     -
     - VSS
     - 3.0/0.13
   * - XN5, XN6 (tree)
     - PC to T2 to Y
     - S_N, A
     -
     - VSS
     - 3.0/0.13
   * - XN7, XN8 (tree)
     - PC to F1 to Y_N
     - S, B_N
     -
     - VSS
     - 3.0/0.13
   * - XN9, XN10 (tree)
     - PC to F2 to Y_N
     - S_N, A_N
     -
     - VSS
     - 3.0/0.13

The layout follows the stick diagram of doc/template.rst with one change. Both trees and the latch NMOS share one strip at the bottom of the NMOS zone, which runs Y, A, S_N, PC, S, B, Y, latch, VSS, latch, Y_N, B_N, S, PC, S_N, A_N, Y_N from left to right. The left tree is drawn in the mirror order of the stick, so the cell is symmetric about its centre and the two S gates lie inside the two S_N gates. Every tree device is a single 3 um finger, and the uncontacted nodes between series gates close up to 0.31 um.

The latch NMOS are 0.15 um wide, so the strip narrows to a 0.15 um band along its bottom edge under their 0.50 um gates. The contacted Activ beside a narrow gate must stop Gat.d (0.07 um) short of the poly and still enclose its contact by Cnt.c, which puts those contacts 0.47 um from the gate centre where a full-width device needs 0.255 um. The latch PMOS sit above in the same poly columns at the full contacted width. The cross-coupling contacts lie between the latch gates above the VSS contact, at y = 1.67 um for Y_N and 2.15 um for Y.

PC comes down from the track through three Via1 and Via2 stacks, one for each tree's middle column and one for the PMOS sources. Each tree's PC contacts fill only the upper part of their column, and the wire that joins the tree's two output columns runs underneath them. S and S_N leave the trees as poly columns that rise past the PMOS and meet above it in two nested poly lines (S at y = 5.68 um, S_N at 6.16 um), which pass under every Metal1 wire of the cell. Each signal pin is a Metal1 pad for a Via1 on its own pin column, A, B, B_N and A_N at y = 2.70 um just above the trees, Y and Y_N on vertical strips from the latch up to the PMOS drains, and S and S_N on the two middle columns above the PMOS.

The strip is 5.46 um long between the outer Activ edges, and with half of Act.b at each side the cell takes 12 sites. The fault ``mux2_select_data_swapped`` (tests/faults/mux2_select_data_swapped.patch) swaps the S and B pins in a copy of the generator, and sign-off's lvs check finds the B port on one gate too many and the S port on one too few.

.. list-table:: Pins of pr_pfal_mux2_1, from the committed Liberty (make lib)
   :header-rows: 1

   * - pin
     - direction
     - capacitance, typical (fF)
     - capacitance, slow (fF)
   * - A, A_N
     - input
     - 4.150, 4.150
     - 3.975, 3.975
   * - B, B_N
     - input
     - 4.196, 4.196
     - 4.021, 4.021
   * - S
     - input
     - 6.015
     - 5.963
   * - S_N
     - input
     - 6.232
     - 6.180
   * - Y, Y_N
     - output, in static mode at most 50 fF (typical) and 20.8 fF (slow)
     -
     -
   * - PC
     - power clock (Liberty primary_power)
     -
     -

The MUX2 fails the four-phase bench even with 1 fF on each output at the slow corner and at the crossings slow_1p08V_25C, slow_1p20V_25C and typ_1p08V_25C, so it has no four-phase load limit yet (doc/fourphase.rst). A data input drives one 3 um gate and a select input two. In the extracted netlist (build/extracted/pr_pfal_mux2_1.spice, from ``signoff extract``) the wiring capacitors on each net add up to 1.17 fF on S and 1.39 fF on S_N, whose poly runs around the outside of S's, and to 2.04 and 2.03 fF on Y and Y_N. A data pin's charge depends on the other inputs by more than a factor of two, and the Liberty gives the largest over every state of the other inputs (doc/characterisation.rst).

The table sets the MUX2 beside the kit's static CMOS multiplexer. Our delays are those of static mode, with PC held at VDD (doc/characterisation.rst).

.. list-table:: pr_pfal_mux2_1 and sg13g2_mux2_1 at the typical corner
   :header-rows: 1

   * - figure
     - pr_pfal_mux2_1
     - sg13g2_mux2_1
   * - area (um2)
     - 43.546 (12 sites)
     - 18.144
   * - data input capacitance (fF)
     - A 4.150, B 4.196
     - A0 2.781, A1 2.885
   * - select input capacitance (fF)
     - S 6.015, S_N 6.232
     - S 5.050
   * - data to output rising delay (ns)
     - 6.689 (A to Y, 0.1 ns, 25 fF)
     - 0.183 (A0 to X, 0.0966 ns, 23.4 fF)
   * - leakage (pW)
     - 372
     - 246

Our figures come from lib/pulse_rails_typ_1p20V_25C.lib and the area from ``CELL.area_um2`` of ``signoff run signoff/pulse_rails.toml``, both on the commit that resized the cell. The kit's come from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, at the grid point nearest ours. At the centre of our tables (0.5 ns and 10 fF) Y rises 3.98 ns after A at the typical corner and 11.0 ns after it at the slow one.

2N-2N2P full adder
------------------

.. image:: pictures/pr_2n2n2p_fa_1.png

The full adder is two 2N-2N2P gates on one PC, the sum and the carry of the thesis on adiabatic logic for low-power integrated circuits (section 5.3). Each gate has a latch like the inverter's and NMOS trees that pull an output to VSS when it must be 0. The sum trees are three high, with CI at the output, B in the middle and A at VSS, and the two B branches of each sum tree share their lower nodes. spice/pr_2n2n2p_fa_1.spice gives the nodes of every device.

.. list-table::
   :header-rows: 1

   * - devices
     - part
     - gates
     - W/L (um)
   * - XP1 to XP4
     - latch PMOS of S and CO, sources on PC, bulks on VDD
     - S, S_N, CO, CO_N
     - 0.80/0.30
   * - XN1 to XN4
     - latch NMOS of S and CO
     - S, S_N, CO, CO_N
     - 0.15/0.13
   * - XN5 to XN12
     - tree on S, to VSS when A ^ B ^ CI is 0
     - A, A_N, B, B_N, CI, CI_N
     - 0.60/0.13
   * - XN13 to XN20
     - tree on S_N, to VSS when A ^ B ^ CI is 1
     - A, A_N, B, B_N, CI, CI_N
     - 0.60/0.13
   * - XN21 to XN25
     - tree on CO_N, A.B + CI.(A + B)
     - A, B, CI
     - 0.60/0.13
   * - XN26 to XN30
     - tree on CO, the same of the complements
     - A_N, B_N, CI_N
     - 0.60/0.13

The sum latch stands at the left end of the cell and the carry latch at the right end. Each is drawn like the inverter's latch, with the NMOS at the bottom, the 0.80/0.30 um PMOS on top on the same poly and the PC stack between them, but its NMOS Activ narrows to 0.15 um under the gates and its contacts keep Gat.d from them. The tree on S lies in a row from 3.71 to 4.31 um and the tree on S_N in a row from 0.95 to 1.55 um, and each of their eight poly lines is a gate in both rows. The carry trees lie on the right, where the A and B devices of each carry output's A.B path stand over the A and B devices of its CI branch on shared poly lines. Every input gate is contacted on one of six Metal1 rails above the trees, from 5.215 to 7.04 um, and the input pins are pads on these rails.

A sum tree whose output must reach its latch and whose VSS must reach the rail cannot be wired in one layer. Each sum tree therefore has wiring on both sides of its row, and one Metal1 line of each crosses a device of its own tree, whose contacts stand 0.68 um apart for it. Each latch takes the rail on its far side through a poly stub under the near one.

The cell is 29 sites wide, seven more than the plan in doc/template.rst. The plan contacts the lower row's gates on rails between the two rows, where they would cross the VSS of the upper row and the wires from the sum trees to their single devices, and Metal2 is kept for the PC stack. The drawn cell puts the rails above the trees instead, which needs every lower gate under an upper gate of the same input, and moves the latches to the ends.

.. list-table:: Pins of pr_2n2n2p_fa_1, capacitance from the committed Liberty (make lib)
   :header-rows: 1

   * - pin
     - direction
     - capacitance, typical (fF)
     - capacitance, slow (fF)
   * - A, A_N
     - input
     - 6.804, 6.976
     - 6.616, 6.787
   * - B, B_N
     - input
     - 9.119, 9.903
     - 8.901, 9.683
   * - CI, CI_N
     - input
     - 5.603, 6.289
     - 5.498, 6.182
   * - S, S_N
     - output, at most 50 fF in static mode, 16.3 fF in four-phase operation
     -
     -
   * - CO, CO_N
     - output, at most 50 fF in static mode, 16.3 fF in four-phase operation
     -
     -
   * - PC
     - power clock (Liberty primary_power)
     -
     -

The static-mode limits are the typical Liberty's ``max_capacitance``, and the four-phase limit is the least over every crossing in doc/reports/fourphase_load.md (``make fourphase-load``), 16.31 fF at slow_1p08V_25C.

.. list-table:: Results of pr_2n2n2p_fa_1
   :header-rows: 1

   * - figure
     - typical
     - slow
     - source
   * - delay from A to S, rise and fall (ns)
     - 1.116, 0.583
     - 1.951, 1.065
     - committed Liberty, 0.5 ns input slew and 10 fF
   * - delay from A to CO, rise and fall (ns)
     - 0.756, 0.411
     - 1.101, 0.525
     - committed Liberty, 0.5 ns input slew and 10 fF
   * - longest static flip (ns)
     - 0.889
     - 1.329
     - static-flip bench
   * - four-phase samples that disagree with the model
     - 0 of 520
     - 0 of 520
     - four-phase bench, 10 fF on each output rail
   * - worst four-phase margin (mV)
     - 98.0
     - 80.6
     - four-phase bench, 10 fF on each output rail

The bench figures are those of ``.venv/bin/python -m pulse_rails.benches.static_flip --cell pr_2n2n2p_fa_1 --corner CORNER`` and ``.venv/bin/python -m pulse_rails.benches.fourphase --cell pr_2n2n2p_fa_1 --corner CORNER`` on the extracted netlist, which ``signoff run`` repeats. The adder has the inverter's 0.80/0.30 um latch PMOS, for the same reason. Against it the three-high stack flips the latch with PC held at VDD from 0.5 um at both locked corners (doc/reports/static_flip_sizing.md), and the trees are 0.6 um so that it also flips on slow silicon at 25 C, in 1.64 ns at slow_1p08V_25C. At that crossing the adder agrees with its model in four-phase operation with 37.5 mV to spare (doc/fourphase.rst).

Yosys maps a one-bit full adder (``assign {co, s} = a + b + ci``) onto two sg13g2_xor2_1, one sg13g2_and2_1 and one sg13g2_a21o_1 of the kit, with ``read_verilog``, ``synth``, ``abc -liberty`` and ``stat -liberty`` on the kit's sg13g2_stdcell_typ_1p20V_25C.lib. The kit's input loads below are the ``capacitance`` of the pins that each input drives in that mapping, from the same Liberty. Our loads are those of both rails of a pair at the typical corner, since the two rails switch together.

.. list-table:: pr_2n2n2p_fa_1 against the kit cells of a one-bit full adder
   :header-rows: 1

   * - figure
     - pr_2n2n2p_fa_1
     - kit cells
   * - area (um2)
     - 105.24
     - 50.80
   * - load on A (fF)
     - 13.78
     - 8.29 (xor2 A, and2 A)
   * - load on B (fF)
     - 19.02
     - 8.46 (a21o A1, xor2 A)
   * - load on CI (fF)
     - 11.89
     - 7.67 (and2 B, xor2 B)

The adder takes about twice the area of the kit's mapping, and its B pair loads its driver more than twice as much, because each B rail drives six gates, against four for each A rail and three for each CI rail.

Cells not drawn yet
-------------------

The rest of the plan's cells stand on the pending list until they are drawn:
pr_tie_1, pr_cmos2dr_1, pr_dr2cmos_1,
pr_2n2n2p_buf_1, pr_ecrl_inv_1, pr_pfal_nand2_1, pr_pfal_nor2_1 and
pr_pfal_xor2_1.

pr_cmos2dr_1 takes a static CMOS input, which never goes null, and every cell
flips with PC at VDD. Its A must therefore be stable from the start of its
PC's rise to the end of its PC's fall, not only while PC rises. A change
inside that window would flip Y and Y_N in the middle of hold, while the next
phase evaluates from them. The cell's Verilog model and its four-phase bench
will carry this rule, and the bench will move A just outside both ends of the
window.

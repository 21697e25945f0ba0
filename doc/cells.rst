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
     - 6
     - 21.773
   * - pr_pfal_mux2_1
     - Y = S ? B : A
     - A A_N B B_N S S_N Y Y_N
     - 12
     - 43.546

The areas are the ``CELL.area_um2`` figures of ``signoff run signoff/pulse_rails.toml`` on the commit that added this table. Pin capacitances, delays and energies are in the Liberty files, and doc/characterisation.rst explains how they are made.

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

Every device is 0.30 um wide, the narrowest Activ that takes a contact with its enclosure, so no diffusion needs a dog-bone. The NMOS row runs VSS, A, Y, latch gate, VSS, latch gate, Y_N, A_N, VSS from left to right, and the two PMOS sit above the latch gates and share their poly. The latch gates cross over to the opposite output through poly contacts above the NMOS row (y = 2.31 and 2.79 um), and the source between them is widened so that both contacts keep their poly spacing. PC reaches the PMOS sources through a Via1 and Via2 stack at mid-height.

In four-phase operation an output must not carry more than the largest load
at which both rails are back below VDD/2 after recover at every corner
(doc/reports/fourphase_load.md, from ``make fourphase-load``). Static mode has
no such limit inside the Liberty tables.

.. list-table:: Pins of pr_2n2n2p_inv_1, capacitance from the committed Liberty (make lib)
   :header-rows: 1

   * - pin
     - direction
     - capacitance, typical (fF)
     - capacitance, slow (fF)
   * - A, A_N
     - input
     - 0.913
     - 0.888
   * - Y, Y_N
     - output, at most 16 fF in four-phase operation, 50 fF in static mode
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
     - 1.739, 1.739
     - 1.705, 1.704
   * - B, B_N
     - input
     - 1.693, 1.693
     - 1.659, 1.658
   * - S
     - input
     - 5.334
     - 5.285
   * - S_N
     - input
     - 5.554
     - 5.499
   * - Y, Y_N
     - output, in static mode at most 50 fF (typical) and 20.8 fF (slow)
     -
     -
   * - PC
     - power clock (Liberty primary_power)
     -
     -

The MUX2 fails the four-phase bench at the slow corner even with 1 fF on each output, so it has no four-phase load limit yet (doc/fourphase.rst). A data input drives one 3 um gate and a select input two. In the extracted netlist (build/extracted/pr_pfal_mux2_1.spice, from ``signoff extract``) the wiring capacitors on each net add up to 1.17 fF on S and 1.39 fF on S_N, whose poly runs around the outside of S's, and to 2.04 and 2.03 fF on Y and Y_N. A data pin's charge depends on the other inputs, and the Liberty gives it in the side state that the characteriser measures (signoff/pending).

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
     - A 1.739, B 1.693
     - A0 2.781, A1 2.885
   * - select input capacitance (fF)
     - S 5.334, S_N 5.554
     - S 5.050
   * - data to output rising delay (ns)
     - 6.689 (A to Y, 0.1 ns, 25 fF)
     - 0.183 (A0 to X, 0.0966 ns, 23.4 fF)
   * - leakage (pW)
     - 372
     - 246

Our figures come from lib/pulse_rails_typ_1p20V_25C.lib and the area from ``CELL.area_um2`` of ``signoff run signoff/pulse_rails.toml``, both on the commit that resized the cell. The kit's come from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, at the grid point nearest ours. At the centre of our tables (0.5 ns and 10 fF) Y rises 3.98 ns after A at the typical corner and 11.0 ns after it at the slow one.

Cells not drawn yet
-------------------

The rest of the plan's cells stand on the pending list until they are drawn:
pr_2n2n2p_fa_1, pr_tie_1, pr_cmos2dr_1, pr_dr2cmos_1,
pr_2n2n2p_buf_1, pr_ecrl_inv_1, pr_pfal_nand2_1, pr_pfal_nor2_1 and
pr_pfal_xor2_1.

pr_cmos2dr_1 takes a static CMOS input, which never goes null, and every cell
flips with PC at VDD. Its A must therefore be stable from the start of its
PC's rise to the end of its PC's fall, not only while PC rises. A change
inside that window would flip Y and Y_N in the middle of hold, while the next
phase evaluates from them. The cell's Verilog model and its four-phase bench
will carry this rule, and the bench will move A just outside both ends of the
window.

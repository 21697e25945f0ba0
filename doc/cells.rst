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

The areas are the ``CELL.area_um2`` figures of ``signoff run signoff/pulse_rails.toml`` on the commit that added this table. Pin capacitances, delays and energies are in the Liberty files, and doc/characterisation.rst explains how they are made.

2N-2N2P inverter
----------------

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

Cells not drawn yet
-------------------

The rest of the plan's cells stand on the pending list until they are drawn:
pr_pfal_mux2_1, pr_2n2n2p_fa_1, pr_tie_1, pr_cmos2dr_1, pr_dr2cmos_1,
pr_2n2n2p_buf_1, pr_ecrl_inv_1, pr_pfal_nand2_1, pr_pfal_nor2_1 and
pr_pfal_xor2_1.

pr_cmos2dr_1 takes a static CMOS input, which never goes null, and every cell
flips with PC at VDD. Its A must therefore be stable from the start of its
PC's rise to the end of its PC's fall, not only while PC rises. A change
inside that window would flip Y and Y_N in the middle of hold, while the next
phase evaluates from them. The cell's Verilog model and its four-phase bench
will carry this rule, and the bench will move A just outside both ends of the
window.

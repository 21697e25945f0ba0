Characterisation
================

We characterise every logic cell ourselves, with ngspice on the netlist that
``signoff extract`` writes (build/extracted/CELL.spice), at each locked
corner. The result is a whole Liberty library for each corner,
lib/pulse_rails_typ_1p20V_25C.lib and lib/pulse_rails_slow_1p08V_125C.lib.
``make lib`` runs it (``python -m pulse_rails.characterise``), and ``make
update-views`` copies the fresh files over the committed ones. Sign-off's
``rebuilt`` check compares the two.

Static mode
-----------

The cells are characterised in static mode. PC is held at VDD, and both
rails of an input pair switch together. At the two locked corners, where
sign-off judges static mode, a cell then works as differential cascode logic
from DC supplies. That does not hold everywhere. The MUX2 does not flip at
all in static mode on slow silicon at 25 C (slow_1p08V_25C and
slow_1p20V_25C), on typical silicon at 1.08 V and 25 C, or on typical
silicon at -40 C, and keeps its power-up state through every input word. The
full adder does not flip on slow silicon at 1.08 V and -40 C. These come
from the static-flip bench on the extracted netlists, with ``--corner`` at
the crossings and through ``static_flip.run_cell`` at -40 C. Liberty then gives each output's static function
and data arcs only. There are no PC arcs, because the outputs are not high
impedance while PC is low (review finding R1). The four-phase bench
(doc/fourphase.rst) judges the behaviour around the power clock instead.

.. list-table:: Liberty pins of a logic cell
   :header-rows: 1

   * - pin
     - Liberty
     - why
   * - PC
     - ``pg_pin``, primary_power
     - Every output charges from PC. In static mode it is a DC supply at VDD.
   * - VDD
     - ``pg_pin``, nwell
     - In a logic cell VDD only biases the PMOS bulks, through the taps.
   * - VSS
     - ``pg_pin``, primary_ground
     - NMOS sources and substrate.
   * - A, A_N, ...
     - input, with rise and fall capacitance
     - Arcs run from both rails, so timing sees a path through each net.
   * - Y, Y_N, ...
     - output, with the static function of each rail
     - ``Y_N`` gets ``!(function)``. Liberty has no ``?:``, so such a function
       is written as its minterms.

Method
------

Each table is 6 by 5: input slew 0.01, 0.1, 0.5, 1.5, 5 and 50 ns (20% to
80%) against 1, 5, 10, 25 and 50 fF. The load goes on both rails of every output
pair, as sign-off's ``arcs`` check loads them. Delays are taken from 50% of
the input to 50% of the output, and slews from 20% to 80%. The input is a
straight ramp whose full swing lasts slew / 0.6, and the complement rail
ramps the other way at the same time. Every run starts from the DC state
before its edge.

One ngspice session runs a whole table set. It holds the cell, a source on
each input rail and a capacitor on each output rail, and its control block
loops over the 30 points with ``alter`` on the sources and loads. Each point
runs the true rail rising and then falling, so a session holds 60
transients, and every transient measures all the rails that the edge moves.
The sessions use one thread each and are spread over a pool as large as the
machine's core count. The solver settings are those of sign-off's own arcs
runs (gear, reltol 1e-3), so that both see the same circuit.

The window after the input edge is scaled from the cell's response at the
centre point (0.5 ns, 10 fF): 1 ns plus the ramp plus four times the centre
delay and slew, scaled up with load above 10 fF. The maximum step follows the
input ramp, but never drops below a thousandth of the run nor rises above a
twentieth of it or a quarter of the centre output slew. ngspice lands on the
ramp's corners and follows a fast edge by its own error control, so the floor
only stops a 17 ps ramp from holding the step through hundreds of ns of
settling. With the ramp alone as the maximum, the MUX2's table sets took 0.3
to 0.6 s a run, and the floor made them four to five times faster while every
table entry of both cells moved by 0.24% at most. The quarter of the centre
slew keeps the step shorter than the latch's own flip under a slow edge.
Without it the MUX2 with a 50 ns edge and 1 fF took 10.5 ns steps at the
typical corner and ngspice stopped with "timestep too small" on Y. A measure
that finds no crossing in its window fails the session and so the whole run.

The 50 ns point was added with the MUX2, whose outputs at the slow corner take
6.1 ns from a 10 ps edge into 1 fF, already past the old top of 5 ns, and 43
ns from a 5 ns edge into 50 fF. The index must cover the transitions that
the cells' outputs give, so that a driven gate is never looked up beyond its
table. Each output's ``max_capacitance`` is the load at which its slowest
transition reaches the top of the index (``load_limit()`` in
pulse_rails/characterise/liberty.py). That is 20.8 fF for the MUX2's outputs at
the slow corner and 50 fF everywhere else (lib/pulse_rails_slow_1p08V_125C.lib
from ``make lib``).

A pair whose other inputs can hold several states that move an output (the
MUX2's select, for example) gets a table set for every such side state. A
Liberty arc carries no ``when``, so each point of its delay tables takes the
side state with the longest delay there, with that state's energy, and each
point of its transition tables takes the side state with the slowest edge
there. The two need not be the same state. In the MUX2, Y after A rises at
0.5 ns and 1 fF (typical) is latest in one state but has its slowest edge,
16% slower, in another, and a gate that the MUX2 drives must be timed with
that slower edge. One side state for the whole table is not enough. In the
MUX2 the output whose tree has the idle data device switched on carries that
device's inner node, so B falling with A = 1 moves Y 7% later than with A = 0,
while B rising is slower with A = 0. A pre-scan at the centre point still runs every side state
first, to scale each table set's windows.

A cell with two output pairs runs the table set for every side state. An
edge of one of the full adder's inputs moves both pairs in some side states
and only the sum in others, so the share of energy that a rail takes differs
between them by up to a factor of two. Such a cell writes one
``internal_power`` group for each side state, with its ``when``, while its
delay arcs keep the slowest side state.

The energy of an edge is the charge drawn from PC and VDD times VDD, less
leakage over the run and less CV\ :sup:`2` for each rail that rises into its
load. The rest is shared evenly among the rails that the edge moves, as
``rise_power`` and ``fall_power`` of arcs from the true input rail. The
complement rail carries no ``internal_power``, because it switches in the
same event and would be counted twice.

Input capacitance is the charge that each input source delivers over a run
with a 50 ps edge and 1 fF on each output, divided by VDD. It is measured in
every state of the other inputs, and the pin takes the largest, because a
Liberty pin has no ``when`` and its driver must be timed with the heaviest
load. At the typical corner the MUX2's A takes 5.08 fC on a rising edge with
S = 1 and 2.31 fC with S = 0 (the pins session of ``make lib``), so the
lighter state alone would understate its load by more than half. Leakage is the DC
power of every source in each legal input state, and ``cell_leakage_power``
is their mean.

The Verilog models take their ``specify`` delays from the typical Liberty,
at the centre point of each table (0.5 ns and 10 fF), so every delay lies
inside its table's range.

pr_2n2n2p_inv_1
---------------

The figures come from the committed Liberty files, which ``make lib`` wrote
on the commit that gave the inverter its 0.80/0.30 um latch PMOS. Delays and slews are for arcs from A, at
two points of each table.

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - Y rise delay, 0.1 ns and 5 fF (ns)
     - 0.407
     - 0.694
   * - Y fall delay, 0.1 ns and 5 fF (ns)
     - 0.158
     - 0.269
   * - Y rise delay, 0.5 ns and 10 fF (ns)
     - 0.782
     - 1.175
   * - Y fall delay, 0.5 ns and 10 fF (ns)
     - 0.446
     - 0.596
   * - Y rise slew, 0.5 ns and 10 fF (ns)
     - 0.225
     - 0.352
   * - Y fall slew, 0.5 ns and 10 fF (ns)
     - 0.391
     - 0.660
   * - input capacitance of A and A_N (fF)
     - 0.858
     - 0.833
   * - leakage (pW)
     - 55.4
     - 318.6
   * - energy of Y rising and Y_N falling, 0.1 ns and 5 fF (fJ)
     - 31.1
     - 27.9

An output rises later than it falls, because the latch PMOS can pull one rail
up only once the tree has pulled the other one down. Y_N has the same figures
within 0.1%. Sign-off's ``arcs`` check simulated each table again at its own
points in ``signoff run signoff/pulse_rails.toml`` and passed all 46 items of
the inverter, and tests/test_characterise.py checks one delay and one edge
energy against a second ngspice run set up apart from the characteriser.

Time and budget
---------------

``make lib`` prints its time as a CI stage. On the commit that merged the full
adder it took 74 s on this machine's 8 workers for the three logic cells at
both corners. A table set of 60 transients took 2.9 s for the inverter, 4.6 s
on average for the MUX2 and 13.8 s for the adder at the typical corner, and
2.3, 5.1 and 12.8 s at the slow one (build/lib/times.json).

The budget of the plan is 15 minutes on 2 cores for every planned cell at
both corners. pulse_rails/characterise/budget.py counts the runs of each
planned cell from its input pairs, side states and legal states. ``python -m
pulse_rails.characterise.budget --calibrate`` takes the time per table run
of every characterised cell from the last ``make lib`` (the slower corner of
each) and writes pulse_rails/characterise/calibration.csv. A cell that is not
drawn yet is projected from the slowest time per transistor of its family,
times its own transistor count, so PFAL cells scale from the MUX2 and
2N-2N2P cells from the inverter and the adder. The calibration ran with 8
workers sharing the machine, which makes each run slower than on an idle
core.

.. list-table:: Planned cells, runs a corner and time per run
   :header-rows: 1

   * - cell
     - transistors
     - runs
     - ms a run
   * - pr_2n2n2p_inv_1 (drawn), pr_2n2n2p_buf_1
     - 6
     - 66
     - 48
   * - pr_ecrl_inv_1
     - 4
     - 66
     - 32
   * - pr_pfal_nand2_1, pr_pfal_nor2_1
     - 8
     - 132
     - 57
   * - pr_pfal_xor2_1
     - 12
     - 256
     - 85
   * - pr_pfal_mux2_1 (drawn)
     - 12
     - 386
     - 85
   * - pr_2n2n2p_fa_1 (drawn)
     - 34
     - 758
     - 230
   * - pr_tie_1
     - 4
     - 1
     - 32
   * - pr_cmos2dr_1
     - 8
     - 66
     - 65
   * - pr_dr2cmos_1
     - 10
     - 126
     - 81

All of them together project to 4.7 minutes on 2 cores, and
tests/test_characterise.py fails when the projection passes 15 minutes.

Four-phase bench
================

The four-phase bench runs a logic cell from its extracted netlist in ngspice
with the power clock that it will see in a block, and compares both output
rails with the cell's Verilog model at one sample in every phase. It is the
``fourphase`` bench of signoff/pulse_rails.toml, and the specification row
``fourphase_agreement`` holds its count of disagreements at zero at every
corner. The code is pulse_rails/benches/fourphase.py.

Timeline
--------

Four trapezoidal power clocks PC0 to PC3 have a period T of 20 ns and are
shifted by T/4, so each phase lasts 5 ns. Every ramp takes a whole phase. It
is straight in the middle, and its first and last 20% are rounded into
quadratic knees so that the source has no step in slope. The cell under test
sits on PC1.

Its inputs come from ideal neighbours on PC0. A true input rail follows PC0
while its bit is 1 and stays at 0 V otherwise, and the complement does the
opposite. A pair is therefore valid while PC0 is high and null (both rails
low) while PC0 is low. Each output rail carries 10 fF (``LOAD_FF``), the study
load of the Japanese energy comparison, and the first line of the log states
it.

The Verilog model (verilog/pulse_rails.v, the file that ``[library] verilog``
names) runs in Icarus on the same timeline. Its PC is 1 only during PC1's
hold, and its input pairs are valid only during PC0's hold, which is PC1's
evaluate. The model must give data in hold and z (null) in the other three
phases. For word n the phases of PC1 are, in ns from 20n:

.. list-table::
   :header-rows: 1

   * - PC1 phase
     - time (ns)
     - PC0 phase
     - inputs in ngspice
     - model PC
     - model inputs
     - expected
   * - evaluate
     - 5 to 10
     - hold
     - word n
     - 0
     - word n
     - null
   * - hold
     - 10 to 15
     - recover
     - falling to null
     - 1
     - null
     - data
   * - recover
     - 15 to 20
     - wait
     - null
     - 0
     - null
     - null
   * - wait
     - 20 to 25
     - evaluate
     - rising to word n+1
     - 0
     - null
     - null

The words are a de Bruijn sequence over the cell's input combinations, so
that every transition and every repeat appears. One input pair gets order 3
and the inverter runs 0001011100 (A in ten periods, a 205 ns transient). Cells
with more pairs get order 2, which gives 17 words for two pairs.

Sample points
-------------

Both output rails are written out at every ngspice step, and one sample in
each phase of PC1 is judged. For the first period the samples fall at:

.. list-table::
   :header-rows: 1

   * - phase
     - sample
     - time (ns)
     - why there
   * - evaluate
     - PC1 has risen to 10% of VDD
     - 5.894
     - Later in evaluate the output that is going high follows PC1 past
       VDD/2, while the model, whose PC stands for hold, still gives z.
   * - hold
     - 90% of the phase
     - 14.500
     - PC0 is at 3% of VDD, so the inputs are already null and the latch
       alone keeps the data (review finding R2).
   * - recover
     - its end, PC1 back at 0 V
     - 20.000
     - Until PC1 is down, the PMOS of the high output still gives charge
       back. At the slow corner the rail is 0.5 mV above VDD/2 while PC1
       passes 10% of VDD (see "Residue and load").
   * - wait
     - middle of the phase
     - 22.500
     - Both outputs are low, and the next word is halfway up on the inputs.

The evaluate point follows from the knee. Inside it PC/VDD = x^2 / (2k (1 - k))
for a share x of the ramp and a knee of k = 0.2, so PC reaches 10% at
x = sqrt(0.032) = 0.179, which is 894 ps into evaluate. The sources carry a
point at exactly that time.

A pair of rails is data when exactly one rail is above VDD/2, null when both
are below, and an error otherwise. A model pair other than 10, 01 or zz is an
error too, and an error never agrees. The bench prints three figures and
writes everything else to fourphase.log in its work folder.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``samples``
     - judged samples, one for each output pair in each phase of each word
   * - ``worst_margin_mv``
     - smallest distance of a judged rail from VDD/2, negative where the rail
       is on the side that the model's value does not expect
   * - ``disagreements``
     - judged samples where ngspice and the model differ

The bench exits with a message on stderr, and prints no figure, when ngspice,
iverilog or vvp fails, the transient stops early, the model prints the wrong
number of samples or no sample is judged.

Running it
----------

Under sign-off the bench reads ``$SIGNOFF_HEADER`` (the corner's models and
``.param vdd``) and ``$SIGNOFF_NETLIST`` and works in ``$SIGNOFF_DIR``:

::

    signoff sim signoff/pulse_rails.toml fourphase

Standalone it takes a corner of signoff/pulse_rails.limits.toml and the
netlists in build/extracted/, which ``signoff extract
signoff/pulse_rails.toml`` writes:

::

    .venv/bin/python -m pulse_rails.benches.fourphase --cell pr_2n2n2p_inv_1 --corner typ_1p20V_25C

It works in build/fourphase/CORNER/ unless ``--dir`` names another folder,
and ``--model`` swaps in another Verilog file. Each cell gets a subfolder with
its deck, the kit's .spiceinit with ``set num_threads=1``, rails.txt and the
Icarus bench.

Results
-------

The tables give V(Y) / V(Y_N) in volts at each judged sample of
pr_2n2n2p_inv_1 with 10 fF on each rail. They come from the fourphase.log of
the standalone command above at each corner.

Typical corner (typ_1p20V_25C, VDD/2 = 0.600 V):

====  =  =================  =================  =================  =================
word  A  evaluate           hold               recover            wait
====  =  =================  =================  =================  =================
0     0  0.0063 / 0.0002    1.2000 / -0.0001   0.5242 / -0.0023   0.4932 / 0.0020
1     0  0.4743 / 0.0002    1.2000 / -0.0001   0.5242 / -0.0023   0.4932 / 0.0020
2     0  0.4743 / 0.0002    1.2000 / -0.0001   0.5242 / -0.0023   0.4214 / -0.0047
3     1  0.0002 / -0.0298   -0.0001 / 1.2000   -0.0023 / 0.5241   -0.0047 / 0.4214
4     0  -0.0299 / 0.0002   1.2000 / -0.0001   0.5242 / -0.0023   0.4214 / -0.0047
5     1  0.0002 / -0.0298   -0.0001 / 1.2000   -0.0023 / 0.5241   0.0020 / 0.4932
6     1  0.0002 / 0.4744    -0.0001 / 1.2000   -0.0023 / 0.5241   0.0020 / 0.4932
7     1  0.0002 / 0.4744    -0.0001 / 1.2000   -0.0023 / 0.5241   -0.0047 / 0.4214
8     0  -0.0299 / 0.0002   1.2000 / -0.0001   0.5242 / -0.0023   0.4932 / 0.0020
9     0  0.4743 / 0.0002    1.2000 / -0.0001   0.5242 / -0.0023   0.4905 / -0.0007
====  =  =================  =================  =================  =================

Slow corner (slow_1p08V_125C, VDD/2 = 0.540 V):

====  =  =================  =================  =================  =================
word  A  evaluate           hold               recover            wait
====  =  =================  =================  =================  =================
0     0  0.0396 / 0.0002    1.0799 / -0.0001   0.5123 / -0.0033   0.4782 / 0.0029
1     0  0.4561 / 0.0002    1.0799 / -0.0001   0.5123 / -0.0033   0.4782 / 0.0029
2     0  0.4561 / 0.0002    1.0799 / -0.0001   0.5123 / -0.0033   0.4520 / -0.0021
3     1  0.0002 / -0.0290   -0.0001 / 1.0799   -0.0033 / 0.5121   -0.0021 / 0.4520
4     0  -0.0291 / 0.0002   1.0799 / -0.0001   0.5123 / -0.0033   0.4520 / -0.0021
5     1  0.0002 / -0.0290   -0.0001 / 1.0799   -0.0033 / 0.5121   0.0029 / 0.4782
6     1  0.0002 / 0.4562    -0.0001 / 1.0799   -0.0033 / 0.5121   0.0029 / 0.4782
7     1  0.0002 / 0.4562    -0.0001 / 1.0799   -0.0033 / 0.5121   -0.0021 / 0.4520
8     0  -0.0291 / 0.0002   1.0799 / -0.0001   0.5123 / -0.0033   0.4782 / 0.0029
9     0  0.4561 / 0.0002    1.0799 / -0.0001   0.5123 / -0.0033   0.4755 / -0.0013
====  =  =================  =================  =================  =================

The rail that was high keeps a residue after recover, because its PMOS turns
off at about ``|Vtp|`` while PC goes on down. When the next word repeats, the
residue lasts through wait into the next evaluate (0.474 V at typical, 0.456 V
at slow). When the word flips, the new input's tree discharges it during wait.

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - worst_margin_mv
     - disagreements
     - wall time (s)
   * - typ_1p20V_25C
     - 40
     - 75.8
     - 0
     - 2.0
   * - slow_1p08V_125C
     - 40
     - 27.7
     - 0
     - 1.8

Every sample agrees at both corners, and the tightest is the recover sample,
where the residue is 0.524 V at typical and 0.512 V at slow. ``signoff sim
signoff/pulse_rails.toml fourphase`` gives the same figures.

The fault ``verilog_combinational`` (tests/faults/verilog_combinational.patch)
makes the model's outputs follow the inputs during hold. With null inputs it
then gives Y = 1 in every hold, so it disagrees in the hold samples of the
four words with A = 1. The bench counts exactly those 4 disagreements, which
tests/test_fourphase.py compares with the same count by hand.

Residue and load
----------------

The residue grows with the load on the rail, so the null margin at the end of
recover shrinks as the load goes up. The architecture's 0.35 V comes from PC
stepped to 0 V and a long wait. In four-phase operation at 50 MHz we see
0.52 V at the typical corner with 10 fF. The table gives the worst null
margin of the inverter in mV for other loads on each rail. It was made with
the bench's ``LOAD_FF`` set to each value, reading the rails once where PC1
has fallen to 10% of VDD in recover and once at the end of recover.

.. list-table::
   :header-rows: 1

   * - corner, sample
     - 1 fF
     - 5 fF
     - 9 fF
     - 10 fF
     - 12 fF
     - 16 fF
     - 20 fF
     - 30 fF
     - 40 fF
   * - typical, PC at 10%
     - 118.7
     - 76.9
     - 52.6
     - 47.7
     - 38.5
     - 22.7
     - 9.1
     - -19.3
     - -42.8
   * - typical, PC at 0
     - 142.0
     - 102.6
     - 80.3
     - 75.8
     - 67.5
     - 53.2
     - 41.0
     - 15.6
     - -5.5
   * - slow, PC at 10%
     - 80.0
     - 32.5
     - 5.1
     - -0.5
     - -10.7
     - -28.4
     - -43.5
     - -74.7
     - -100.1
   * - slow, PC at 0
     - 104.5
     - 58.7
     - 32.9
     - 27.7
     - 18.2
     - 1.9
     - -12.0
     - -40.7
     - -64.1

The recover sample was first placed where PC1 has fallen to 10% of VDD. At
the slow corner with 10 fF that reads 0.5405 V, 0.5 mV above VDD/2, in all ten
words, because the PMOS is still returning charge there. We judge recover at
its end instead, and tests/test_fourphase.py keeps the 10% case as an
expected failure. Even the very end of recover fails at the slow corner from
about 17 fF on each rail, while the characterisation loads go to 50 fF. The
statement that both outputs are below VDD/2 during wait therefore holds only
up to a load. ``make fourphase-load`` (python -m pulse_rails.study.fourphase_load)
finds that load for every logic cell by bisecting the bench's load at each
corner, and writes doc/reports/fourphase_load.md. For the inverter it found
36.98 fF at the typical corner and 16.31 fF at the slow one, so the cell
table limits the load on each output rail in four-phase operation to 16 fF.

PFAL multiplexer
----------------

pr_pfal_mux2_1 does not pass the bench at the slow corner. ``signoff run
signoff/pulse_rails.toml`` counts no disagreement at the typical corner
(worst margin 33.9 mV) and 5 at the slow one (-7.6 mV), over 65 words of its
three pairs. Every hold, recover and wait sample agrees. The 5 are evaluate
samples of words whose data flips, where PC1 has risen to 10% of VDD and the
new high rail follows it at 0.10 V, while the old high rail still holds
0.546 to 0.548 V. Nothing discharges that rail until the new one rises past
the latch NMOS threshold.

The PFAL latch returns its charge through the PMOS alone, since the trees are
off once the inputs are null, and the 2 um trees rising in wait couple onto
the floating rail. The MUX2 was first drawn with the static-flip study's sizes
(trees 2.0/0.13 um, latch PMOS 0.15/0.30 um) and then disagreed in 66 samples
at the typical corner and 127 at the slow one, with 0.602 V and 0.612 V left
after recover. ``make pfal-sizing`` (python -m pulse_rails.study.pfal_fourphase)
ran 128 sizes of the schematic netlist through the static flip and this
bench (doc/reports/pfal_fourphase_sizing.md). None passes both corners,
because a latch PMOS strong enough to return the charge keeps the trees from
flipping the latch in static mode. The cell now has the size with the fewest
disagreements that still flips within 10 ns at both corners: trees 3.0/0.13
um, latch NMOS 0.15/0.50 um and latch PMOS 0.30/0.13 um.

``make fourphase-load`` (doc/reports/fourphase_load.md) puts the MUX2's
limit at 33.92 fF at the typical corner, and at the slow corner it fails even
with 1 fF. The row fourphase_agreement therefore fails at the slow corner and
stands on the pending list, with review finding T1, until the latch gets a
way to discharge its outputs in wait.

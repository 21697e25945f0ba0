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
0     0  0.0080 / 0.0004    1.2000 / -0.0001   0.4785 / -0.0101   0.4557 / 0.0013
1     0  0.4442 / 0.0004    1.2000 / -0.0001   0.4785 / -0.0101   0.4557 / 0.0013
2     0  0.4442 / 0.0004    1.2000 / -0.0001   0.4785 / -0.0101   0.3913 / -0.0094
3     1  0.0004 / -0.0414   -0.0001 / 1.2000   -0.0100 / 0.4784   -0.0094 / 0.3913
4     0  -0.0415 / 0.0004   1.2000 / -0.0001   0.4785 / -0.0101   0.3913 / -0.0094
5     1  0.0004 / -0.0414   -0.0001 / 1.2000   -0.0100 / 0.4784   0.0013 / 0.4557
6     1  0.0004 / 0.4442    -0.0001 / 1.2000   -0.0100 / 0.4784   0.0013 / 0.4557
7     1  0.0004 / 0.4442    -0.0001 / 1.2000   -0.0100 / 0.4784   -0.0094 / 0.3913
8     0  -0.0415 / 0.0004   1.2000 / -0.0001   0.4785 / -0.0101   0.4557 / 0.0013
9     0  0.4442 / 0.0004    1.2000 / -0.0001   0.4785 / -0.0101   0.4531 / -0.0034
====  =  =================  =================  =================  =================

Slow corner (slow_1p08V_125C, VDD/2 = 0.540 V):

====  =  =================  =================  =================  =================
word  A  evaluate           hold               recover            wait
====  =  =================  =================  =================  =================
0     0  0.0760 / 0.0006    1.0800 / -0.0001   0.4486 / -0.0167   0.4188 / -0.0022
1     0  0.4039 / 0.0005    1.0800 / -0.0001   0.4486 / -0.0167   0.4188 / -0.0022
2     0  0.4039 / 0.0005    1.0800 / -0.0001   0.4486 / -0.0167   0.3954 / -0.0111
3     1  0.0005 / -0.0435   -0.0001 / 1.0800   -0.0165 / 0.4485   -0.0111 / 0.3954
4     0  -0.0435 / 0.0006   1.0800 / -0.0001   0.4486 / -0.0167   0.3954 / -0.0111
5     1  0.0005 / -0.0435   -0.0001 / 1.0800   -0.0165 / 0.4485   -0.0022 / 0.4188
6     1  0.0005 / 0.4040    -0.0001 / 1.0800   -0.0165 / 0.4485   -0.0022 / 0.4188
7     1  0.0005 / 0.4040    -0.0001 / 1.0800   -0.0165 / 0.4485   -0.0111 / 0.3954
8     0  -0.0435 / 0.0006   1.0800 / -0.0001   0.4486 / -0.0167   0.4188 / -0.0022
9     0  0.4039 / 0.0005    1.0800 / -0.0001   0.4486 / -0.0167   0.4160 / -0.0097
====  =  =================  =================  =================  =================

The rail that was high keeps a residue after recover, because its PMOS turns
off at about ``|Vtp|`` while PC goes on down. When the next word repeats, the
residue lasts through wait into the next evaluate (0.444 V at typical, 0.404 V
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
     - 121.5
     - 0
     - 2.8
   * - slow_1p08V_125C
     - 40
     - 91.4
     - 0
     - 2.2

Every sample agrees at both corners, and the tightest is the recover sample,
where the residue is 0.479 V at typical and 0.449 V at slow. ``signoff run
signoff/pulse_rails.toml`` runs the same bench at both corners.

The fault ``verilog_combinational`` (tests/faults/verilog_combinational.patch)
makes the model's outputs follow the inputs during hold. With null inputs it
then gives Y = 1 in every hold, so it disagrees in the hold samples of the
four words with A = 1. The bench counts exactly those 4 disagreements, which
tests/test_fourphase.py compares with the same count by hand.

Every crossing
--------------

Sign-off runs the bench at the two locked corners. The library's corners
are wider: typical, slow and fast transistors, each at 1.08 and 1.2 V and at
25 and 125 C. ``spice.crossings()`` gives those twelve, named like the locked
ones (slow_1p08V_25C, for example), and the bench's ``--corner`` takes any of
them. tests/test_fourphase_crossings.py runs the bench on the extracted
netlist of every logic cell at every crossing with 10 fF on each output rail,
and each cell must agree everywhere. The MUX2's crossings that fail are listed
misses there (see below).

The residue is set by the latch PMOS. Its threshold rises as the temperature
falls, and the body effect of its bulk on VDD raises it further, so slow
silicon at 1.08 V and 25 C is the tightest crossing and not the locked slow
corner at 125 C. A 0.30/0.13 um latch PMOS stopped the rail at about 0.57 V
there, above VDD/2 (0.540 V). The 2N-2N2P cells therefore take a 0.80/0.30 um
latch PMOS, whose wider channel lowers its threshold (doc/template.rst). The
table gives the worst margin of each cell from the test's run at each
crossing.

.. list-table:: Worst margin in mV with 10 fF on each output rail
   :header-rows: 1

   * - crossing
     - pr_2n2n2p_inv_1
     - pr_2n2n2p_fa_1
     - pr_pfal_mux2_1
   * - typ_1p08V_25C
     - 80.6
     - 64.4
     - -4.7 (5 disagree)
   * - typ_1p08V_125C
     - 127.7
     - 112.7
     - 55.6
   * - typ_1p20V_25C
     - 121.5
     - 98.0
     - 33.9
   * - typ_1p20V_125C
     - 167.8
     - 148.1
     - 94.0
   * - slow_1p08V_25C
     - 45.7
     - 37.5
     - -63.9 (162 disagree)
   * - slow_1p08V_125C
     - 91.4
     - 80.6
     - -7.6 (5 disagree)
   * - slow_1p20V_25C
     - 85.7
     - 67.3
     - -24.9 (11 disagree)
   * - slow_1p20V_125C
     - 130.8
     - 111.4
     - 29.9
   * - fast_1p08V_25C
     - 119.8
     - 99.6
     - 55.3
   * - fast_1p08V_125C
     - 167.7
     - 154.1
     - 121.7
   * - fast_1p20V_25C
     - 161.4
     - 137.7
     - 95.1
   * - fast_1p20V_125C
     - 208.4
     - 192.3
     - 161.1

The run behind this table took 224 s on 8 cores, most of it in the 65-word
runs of the adder and the MUX2.

Residue and load
----------------

The residue grows with the load on the rail, so the null margin at the end of
recover shrinks as the load goes up. The architecture's 0.35 V comes from PC
stepped to 0 V and a long wait. In four-phase operation at 50 MHz we see
0.48 V at the typical corner with 10 fF. The table gives the worst null
margin of the inverter in mV for other loads on each rail. It was made with
``fourphase.run_cell`` at each load, reading the rails once where PC1 has
fallen to 10% of VDD in recover (``RECOVER_LEVEL = 0.1``) and once at the end
of recover.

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
   * - typ_1p20V_25C, PC at 10%
     - 167.9
     - 125.6
     - 101.0
     - 96.0
     - 86.8
     - 70.9
     - 57.2
     - 28.7
     - 5.1
   * - typ_1p20V_25C, PC at 0
     - 186.6
     - 149.1
     - 126.1
     - 121.5
     - 113.2
     - 98.8
     - 86.6
     - 61.3
     - 40.4
   * - slow_1p08V_125C, PC at 10%
     - 149.3
     - 97.7
     - 68.3
     - 62.4
     - 51.5
     - 33.0
     - 17.1
     - -15.4
     - -41.9
   * - slow_1p08V_125C, PC at 0
     - 178.9
     - 125.8
     - 97.1
     - 91.4
     - 81.2
     - 63.7
     - 49.0
     - 19.0
     - -5.4
   * - slow_1p08V_25C, PC at 10%
     - 106.7
     - 55.3
     - 28.6
     - 23.4
     - 14.0
     - -2.0
     - -15.4
     - -42.9
     - -65.2
   * - slow_1p08V_25C, PC at 0
     - 113.4
     - 77.0
     - 50.7
     - 45.7
     - 36.7
     - 21.7
     - 9.3
     - -15.7
     - -35.9

The bench judges recover at its end, once PC1 is back at VSS, because until
then the PMOS of the high rail is still returning charge. With 10 fF the
rails are below VDD/2 already where PC1 passes 10% of VDD, and
tests/test_fourphase.py runs that sample at the slow corner too. Even the end
of recover fails at slow_1p08V_25C from about 24 fF on each rail, while the
characterisation loads go to 50 fF. The statement that both outputs are
below VDD/2 during wait therefore holds only up to a load. ``make
fourphase-load`` (python -m pulse_rails.study.fourphase_load) finds that load
for every logic cell by bisecting the bench's load at every crossing, and
writes doc/reports/fourphase_load.md. A load passes there only when every
sample agrees and the worst one keeps 15 mV from VDD/2. At the bare edge
(0.6 mV) the kit's mismatch models made 14 of 21 seeds of the inverter
disagree, and 15 mV is about three times the spread of the worst margin
that they gave (doc/design_review.rst, V2). The inverter holds 17.84 fF and
the adder 16.31 fF, both set by slow_1p08V_25C, so the cell table limits the
load on each output rail in four-phase operation to 17.8 fF for the inverter
and 16.3 fF for the adder.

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

The same happens at three crossings at 25 C that sign-off does not run,
slow_1p08V_25C, slow_1p20V_25C and typ_1p08V_25C (see "Every crossing"). The
data in hold is right at every crossing, and only the null after recover
fails. ``make fourphase-load`` (doc/reports/fourphase_load.md) puts the
MUX2's limit at 33.92 fF at the typical corner, and at those four crossings
it fails even with 1 fF. The row fourphase_agreement therefore fails at the
slow corner and stands on the pending list, with review finding T1, until
the latch gets a way to discharge its outputs in wait.

Design review
=============

Before any design work the plan was handed to reviewers who had no part in
writing it and who were given only the requirements and the plan. They tried
to break it by working concrete cases through it, with the kit's models in
ngspice and with OpenROAD where a case needed them, and they reported only
faults that a case could show. Findings that two reviewers reached separately
are merged. The plan was then changed, and the table below keeps each finding
with its fix and with the test or run that covers it.

A severity of high means that the plan as written could not meet a
requirement or its own acceptance. Medium means that a figure or limit could
not be met as stated, although the library would still work.

The figures in the failing cases of this first review are the reviewers'
own. They ran them on this machine while reading the plan, and they are
written up in the review of the first plan (Design review of the first
plan). No run of this project made them, and each row says so. Where a run
of the project has since measured the same thing, the row names that run
beside the reviewers' figure.

Several covering tests belong to parts of the library that are not built yet.
Each of those stands on the pending list (signoff/pending) until its part
lands, and the last column names the part that will build it.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - pr_2n2n2p_inv_1 at tt with 10 fF per rail and PC held at 0 V
       (A = 1, both outputs starting at 1.2 V). The tree clamps Y to 0 V
       within 25 ps, and Y_N drains into PC down to 0.354 V and then floats.
       The outputs are never high impedance, so a three-state Liberty model
       (``three_state : "!PC"``) fails the logic check on one rail or the
       other, the PC enable arc comes out near -4 ns, and no driver-off
       capacitance can be measured. These are the reviewers' figures. No
       run of this project has measured them yet.
     - high
     - Sign-off sees every logic cell in static mode. PC is a bias port at
       VDD, Liberty holds dual-rail functions and data arcs only, and there
       are no PC arcs. The Verilog model still takes PC and drives its
       outputs only while PC is high. Behaviour around the power clock is
       judged by our own four-phase bench on the extracted netlist, where a
       null pair (both rails below VDD/2) stands for the model's z.
     - ``signoff run --only logic,liberty,arcs`` on every logic cell at both
       corners, which passes for pr_2n2n2p_inv_1 on our own Liberty
       (doc/characterisation.rst), and the four-phase bench as the
       ``fourphase`` [[bench]], which holds the row fourphase_agreement at
       both corners (doc/fourphase.rst).
   * - R2
     - pr_2n2n2p_inv_1 at tt in four-phase operation. A stays at 1.2 V
       through evaluate and falls to 0.024 V during hold while A_N stays at
       0. The latch keeps Y = 0 and Y_N = 1.2 V, but a combinational model
       switches Y to 1 as A crosses 0.6 V and so races the next stage's
       evaluate in a block simulation. Sign-off never applies the null pair
       because of ``legal = "A ^ A_N"``. The voltages are the reviewers'.
     - high
     - The Verilog model is a latch. It keeps its value while any input
       pair is null and leaves its outputs at z while PC is low (see S1 for
       when it stores). The four-phase bench drives null inputs in every
       hold and compares ngspice with the model there.
     - The null-during-hold case of tests/test_verilog.py. On the circuit,
       the four-phase bench judges every hold after the inputs have gone
       null, and the [[fault]] verilog_combinational (a combinational model)
       is caught by it, with the 4 disagreements that a hand count
       predicts.
   * - R3
     - PFAL MUX2 at the slow corner (1.08 V, 125 C) with PC held at 1.08 V
       and 0.15/0.13 um latch devices. With S = 1 and B rising, Y stays
       between 0.10 and 0.45 V for tree widths from 0.15 to 4 um and flips
       only at 6 um. Eight 6 um devices would make the MUX2 about 20 um wide
       and put 18 to 24 fF on S. The full adder's three-high stack already
       flips at 0.30 um, so the MUX2 is the harder cell. These are the
       reviewers' figures. Our sizing study (``make sizing``, report in
       doc/reports/static_flip_sizing.md) ran the same MUX2 on schematic
       netlists and found Y between 0.096 and 0.445 V at the slow corner for
       trees of 0.15 to 4 um, with the first flip at 6 um at both corners.
       Its three-high stack flips at 0.30 um against a 0.15/0.13 latch.
     - high
     - PFAL latch NMOS get a long channel (0.5 to 0.6 um). Our sizing study
       found that this lets 2 um trees flip at the slow corner but not at the
       typical one, so PFAL latch PMOS get a 0.30 um channel as well, with
       which 2 um trees flip at both corners, also with 10 fF on each output.
       The row template is fixed against stick diagrams of the MUX2 and the
       full adder, each family's sizing is written down (Row template,
       section "Static-flip sizing"), and the energy study gains a PFAL row.
     - The static-flip sizing study on schematic netlists at both corners
       (``python -m pulse_rails.study.sizing``, report in
       doc/reports/static_flip_sizing.md). On the extracted netlists, the
       ``static_flip`` [[bench]] at both corners, which holds the inverter
       today, and the sign-off logic check of pr_pfal_mux2_1, which comes
       with that cell (pending).
   * - R4
     - Seven-by-seven tables over every arc, side state and PC arc of
       fifteen cells come to about 8,000 transients a corner. ngspice needs
       0.2 to 0.3 s to start with the PSP models, 0.17 to 0.35 s a point for
       an inverter and about 2 s a point for a 36-device netlist. Three
       corners take 36 to 93 minutes on 2 cores, and sign-off, place and
       route and the kit-cell decks add more than 40 minutes to CI. The
       times are the reviewers'. The project's own calibration comes with
       the characteriser.
     - high
     - No PC arcs (R1), 5 by 5 tables, one ngspice session a table looping
       with ``alter``, the slowest side state chosen by a pre-scan at the
       centre point, a maximum step tied to the input slew, and only the
       typical and slow corners until measured times allow fast. The kit
       cells go through the decks in one KLayout session and the frequency
       sweep runs outside the gating run. CI prints the time of every stage.
     - The stage times that CI prints, and tests/test_characterise.py,
       which multiplies the run count of every planned cell by a time per
       run calibrated on this machine and fails above 15 minutes on 2 cores
       (2.0 minutes projected, doc/characterisation.rst).
   * - R5
     - Two packed rows are placed, then OpenROAD runs
       ``tapcell -distance 19``. Seven of twelve taps land on gates and
       check_placement stops with DPL-0033, after which detailed_placement
       moves eight gates to other rows. Because row r carries PC(r mod 4), a
       moved gate's Metal3 pin joins another phase's track while the
       database keeps the old net. The routed LVS then shorts PC0 to PC1 and
       the phases deck reports the planted wrong-phase fault, made by the
       flow itself. This is the reviewers' OpenROAD run.
     - high
     - Our placement script places pr_tap_1 first, at both row ends and at
       the template's pitch, and reserves those sites. It then puts each
       gate on legal sites of a row of its own phase and never moves a gate
       between rows. Before routing it asserts that every gate's row
       carries the gate's phase and that check_placement is clean.
     - The placement check that the block flow runs before routing
       (doc/block.rst). Its tests in tests/test_block.py move one gate one
       row up and one row down, in rows written by the test and in
       OpenROAD's placement of the block, and put a gate's PC pin on another
       row's net in the database, and each must fail. The fault
       ``gate_one_row_up`` plants a gate one row up in a copy of the
       placement script, which check_placement lets through and our check
       refuses. Sign-off's routed check passes on the block.
   * - R6
     - LU.a and LU.b are both 20 um. OpenROAD's tapcell places the first tap
       at its offset and staggers alternate rows at twice the distance, so
       in a block of 50 um rows the first 19 um of every row lie 39 um from
       a substrate tie, and rows 1, 3 and 5 get no tap. The kit's latch-up
       rules then fail in the routed DRC and the untied wells fail LVS. This
       is the reviewers' OpenROAD run.
     - high
     - Taps go at both row ends and at most every 2 x min(LU.a, LU.b) less
       the tap's width and its tie's inset, which is 38.88 um (Row
       template, section "Tap pitch"). Our placement script places them
       (R5).
     - The routed block through the kit's DRC with the latch-up rules
       switched on, which finds no violation. The placement check's tests
       pass taps 81 sites apart and fail them 82 sites apart, and fail a row
       without a tap at either end. The fault ``taps_past_latchup_reach``
       doubles the pitch in a copy, which our own check lets through, and
       the kit's LU.a and LU.b rules fail in the routed check. That fault
       stands in for the planned gdstk case with one tap taken out.
   * - R7
     - An output net of a cell is about 1 fF, so 5% is 0.05 fF, roughly half
       a micron of Metal2. In the block the router takes Y and Y_N of MUX2
       bit 0 along different tracks to different fan-outs (the NAND2 flag),
       which adds a micron or more to one rail and a mismatch of 10% or
       more. These are the reviewers' estimates, not an extraction.
     - medium
     - The balance rule is judged on cells, between taps and in abutment
       arrays. On the routed block every pair's mismatch is reported as a
       figure and gates nothing, because the router cannot match pairs. This
       holds until a matched-pair routing step exists.
     - Balance cases at 4.9% and 5.1% with the larger capacitance on each
       rail in turn, and the block report listing every pair. Built by the
       balance deck of the decks (pending).
   * - R8
     - The sg13g2_inv_1 chain with 10 fF a stage and alternating data draws
       43.9 fJ a period at 50 MHz (40 fJ by hand). With the PMOS bulk on
       VDD, ``|Vtp|`` is 0.517 V, so the recovery residue alone is 1.67 fJ a
       gate, three quarters of the 2.2 fJ that one fifth of the CMOS chain
       would allow. 2N-2N2P chains at tt draw 0.66 to 0.85 of the CMOS chain
       at 50 MHz (from minimum to static-flip sizing) and 0.49 at 10 MHz.
       These are the reviewers' ngspice runs. The project's chain bench is
       not built yet.
     - medium
     - None for the circuit, because the residue follows from the bulk tie
       that the requirements fix. The ratio is reported as a goal without a
       bound and never gated, at 10 and 50 MHz with the CMOS chain on the
       same alternating data, and the residue, the adiabatic loss and the
       crowbar loss are given apart.
     - A hand estimate (residue plus 2 RC/T x CV^2) against the simulated
       energy per gate, within a factor of 1.5. The supply-noise study
       (doc/noise.rst) misses it: the chain's inverters draw 3.24 to 3.66
       times the estimate, because the latch PMOS turns on late in evaluate
       and the estimate has no term for that loss. The comparison stays in
       tests/test_noise.py as an expected failure, and the miss stands in
       signoff/pending as study:energy_hand_estimate.
   * - R9
     - The same chain at 50 MHz run with a 20 ps and a 2 ps step. Peak di/dt
       on PC0 goes from 1.2e5 to 7.8e5 A/s and on the CMOS chain's VDD from
       1.2e8 to 8.7e8 A/s, while both runs resampled on a 10 ps grid give
       5.3e4 and 9.3e6 A/s. The peak sits on the ideal corners of the
       trapezoid. Energy is not affected (scipy and ``.meas`` agree within
       0.03%). These are the reviewers' runs.
     - medium
     - di/dt is taken over a stated bandwidth (resampled to a 10 ps grid
       and smoothed over 50 ps) and printed beside that bandwidth. The
       sources get rounded corners or a source resistance.
     - The chain bench rerun at half its maximum step, where every peak
       di/dt must move by less than 5%, judged by the spec row
       didt_half_step (0.265% at typical and 0.158% at slow in the chain
       bench of ``signoff run``).

Second review
-------------

The amended plan was read again by reviewers who had no part in it. Both
cases below follow from the plan's own timing and circuits, and nothing was
simulated for them.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Take T = 20 ns, so PC0 holds from 5 to 10 ns and PC1 from 10 to
       15 ns. If the model's PC is 1 only during hold and the model
       evaluates only while PC is 1 and its inputs are valid, gate 1 sees
       valid data from 5 to 10 ns while its own PC is 0, and a chain never
       carries data. If PC instead counts as 1 above VDD/2, gate 0 drives
       from 2.5 to 12.5 ns, half a phase either side of its hold.
     - high
     - The model's PC stands for the hold phase. The model stores the
       function of its inputs whenever every input pair is valid, whatever
       PC is, keeps the stored value on a null pair, and PC gates only the
       outputs (z while PC is 0).
     - The chained two-inverter Icarus test in tests/test_verilog.py, and a
       deliberate-bug patch in tests/faults/ that swaps in a combinational
       model, which the test must catch.
   * - S2
     - pr_cmos2dr_1 takes a static CMOS input, which never goes null.
       Because every cell flips with PC at VDD, a change of A after PC's
       rise flips the output in the middle of hold, or during recover.
     - high
     - A must be stable from the start of PC's rise to the end of its fall.
       The cell table and the Verilog model state this rule, and the
       four-phase bench changes A just outside both ends of that window.
     - The four-phase bench on pr_cmos2dr_1. The cell comes with the input
       and output cells and is not built yet (pending).

Third review
------------

Once the template computed its edges from the rules and the characteriser
and the four-phase and static-flip benches existed, a reviewer who had no
part in them read the requirements, the plan and this work, and ran cases
through the project's own code on this machine. The MUX2 and the full adder
were not drawn yet, so the reviewer wrote schematic netlists with the sizes
of doc/template.rst and ran them through ``fourphase.run_cell``,
``static_flip.run_cell`` and the characteriser. Schematic netlists have no
layout parasitics, so the extracted cells will be somewhat worse.

.. list-table:: Findings of the third review
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The PFAL MUX2 (trees 2.0/0.13, latch NMOS 0.15/0.50, PMOS 0.15/0.30)
       in the four-phase bench with 10 fF a rail. At typical 70 of 260
       samples disagree, at slow 132 (a recover residue of 0.612 V against
       VDD/2 = 0.54 V). At slow it fails even unloaded, because the residue
       climbs from 0.517 to 0.577 V in wait while the new inputs switch on
       the 2 um tree gates. Hold is right in every run.
     - high
     - Partly fixed. ``make pfal-sizing`` ran 128 sizes through both the
       static flip and the bench, and none passes both, because a PMOS that
       returns the charge also keeps the trees from flipping the latch. The
       MUX2 now has the best of them (trees 3.0/0.13, latch PMOS 0.30/0.13),
       which passes at typical and disagrees in 5 evaluate samples at slow
       (-7.6 mV). A way to discharge the outputs in wait (an NMOS to VSS
       gated by the clock two phases on, for example) needs a second clock
       pin and is not built.
     - The four-phase bench on the extracted pr_pfal_mux2_1, whose failure
       stands in signoff/pending with this reason.
   * - T2
     - The 2N-2N2P full adder (trees 0.30/0.13, latch 0.15/0.13) at slow
       with 10 fF a rail leaves 0.5458 V after recover against 0.540 V, so
       every recover sample disagrees. It passes at 8 fF and at typical.
     - high
     - Fixed. The adder as first drawn kept 0.552 V on both outputs and
       disagreed in 130 of 520 samples. Its latch PMOS is now 0.30/0.13 um and
       its trees 0.50/0.13 um, the size at which the sizing study found the
       three-high stack flips that latch. The extracted adder agrees at both
       corners (22.8 mV at slow) and flips in 1.16 ns at slow.
     - The four-phase and static-flip benches on the extracted
       pr_2n2n2p_fa_1, and its load limit from ``make fourphase-load``.
   * - T3
     - Liberty input capacitance is taken with PC at VDD, but in four-phase
       operation an input rises while its cell's PC is at 0 V. The MUX2's
       S at slow takes 6.32 fF that way against 3.37 fF with PC at VDD, so
       the block's select line, which feeds four MUX2, carries about 25 fF
       a rail, past the inverter's four-phase load limit of 16 fF.
     - medium
     - Not fixed yet. The four-phase load study will measure each input's
       charge with PC at 0 V, and the cell table will state the fan-out
       that the load limit allows. The block gives its select line one
       inverter for every two MUX2 (doc/block.rst).
     - A pending row until the study measures it.
   * - T4
     - The static_flip_settle row limits an unloaded settle to 10 ns, but
       its wording promised a 10 ns static step for every gate in a block.
       The MUX2 at slow settles in 5.6 ns unloaded and 13.2 ns with 10 fF.
     - medium
     - The row's wording now says what it judges, the settle with no load
       beyond the cell's own wiring. Under load the Liberty delays give the
       settle. The limit is unchanged.
     - The static_flip bench, and the Liberty tables that arcs checks.
   * - T5
     - The MUX2's output transition at slow runs from 3.9 to 40.6 ns over
       the table, while the input-slew index stops at 5 ns, so a gate that
       it drives is looked up beyond its table.
     - medium
     - Each output's ``max_capacitance`` is the load at which its slowest
       transition reaches the top of the input-slew index at that corner,
       and each output gets that top as ``max_transition``. The drawn MUX2
       is slower than 5 ns even into 1 fF at the slow corner, so the index
       got a sixth row at 50 ns (doc/characterisation.rst), and the MUX2's
       outputs are limited to 20.8 fF there (the figure first
       written here, 31.9 fF, was stale, as the fourth review found).
     - The load-limit tests of tests/test_characterise.py, and liberty.
   * - T6
     - The budget model projects 69 ms a run for the MUX2, but its sessions
       took 0.23 to 0.53 s a run, because its windows follow its slow
       response (88 to 456 ns) while the step stays tied to the input ramp.
       All PFAL cells at that rate make at least 4.3 minutes, still under 15.
     - medium
     - The budget now takes each drawn cell's own time per run from the
       characteriser's sessions, and projects a cell not yet drawn from the
       slowest time per transistor of its family. The maximum step got a
       floor of a thousandth of the run, which made the MUX2's sessions four
       to five times faster and moved no table entry by more than 0.24%. The
       projection is 10.2 minutes (doc/characterisation.rst).
     - tests/test_characterise.py against pulse_rails/characterise/calibration.csv.
   * - T7
     - doc/template.rst gave the MUX2's latch PMOS as 0.15/0.13 um, and the
       tap-pitch check still used the old NMOS zone top (19.17 um).
     - low
     - Both corrected (0.15/0.30 um, and 19.41 um, still under 20 um).
     - doc/template.rst.
   * - T8
     - ``Cell.ports`` always adds a complement and PC, and the Liberty
       writer writes combinational arcs only, so neither can hold
       pr_cmos2dr_1 (A, Y, Y_N) or the sequential pr_dr2cmos_1 (A, A_N, Q,
       no PC), which the budget already counts.
     - low
     - Not fixed yet. Those cells bring explicit single-rail ports, an
       optional PC and latch arcs with them.
     - Their pending rows.

Fourth review
-------------

With the MUX2, the full adder, the routed block and the rails and bulks decks
in place, a reviewer who had no part in them read the work and ran cases on a
clone of it: a flat Magic extraction of the routed block with coupling, the
extracted cells with that routing as load, sums over the extracted netlists,
the characteriser's own session logs and gdstk cases for the decks. The
figures below are the reviewer's runs.

.. list-table:: Findings of the fourth review
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The placement orders a row by the mean position of each gate's
       drivers, and both select inverters hang on the one SEL pin, so
       select1 sits at x = 17.28 um while its two MUX2 sit at 46.56 and
       59.04 um. Its Y_N runs 42 um of Metal3 beside its own Y, 12.85 fF of
       routing in all, and with two extracted MUX2 as load the inverter
       leaves 0.546 V after recover at slow (VDD/2 is 0.540 V). 4 of 40
       samples disagree, worst -6.3 mV.
     - medium
     - Not fixed yet. Each select copy must sit beside the MUX2s that it
       drives, and every four-phase driver of the routed block must be
       judged with its routing against the slow load limit.
     - Its pending row, block:fourphase_loads.
   * - U2
     - The extracted full adder carries 1.996 fF of wiring on S against
       2.341 fF on S_N (17.3%), and 2.134 fF on CO against 1.965 fF on
       CO_N (8.6%), past the 5% balance rule. CO also has 0.55 um2 of drain
       diffusion against 0.40 um2 on CO_N.
     - high
     - Not fixed yet. The adder is being redrawn with mirrored sum trees
       and carry drains.
     - Its pending row, cell:pr_2n2n2p_fa_1_balance, and deck:balance.
   * - U3
     - Each point of a transition table took the slew of the side state
       with the longest delay, so 58 of 360 MUX2 entries at typical and 18
       at slow lay more than 5% under the slowest edge, and 6 of 720 of the
       adder's at each corner. The worst was the MUX2's Y after A rises at
       0.5 ns and 1 fF (typical), 2.974 ns against 3.464 ns.
     - medium
     - Fixed. Each point now takes the slowest edge of any side state
       apart from the delay (``worst_points()`` in
       pulse_rails/characterise/__main__.py). ``make lib`` raised exactly
       those entries (at most 16.5%) and lowered none. ``max_capacitance``
       is unchanged.
     - The slew and delay picks in both orders in
       tests/test_characterise.py, and arcs.
   * - U4
     - The rails deck passed a PC Metal1 piece joined to the VSS rail by a
       strip of N+ Activ with no gate, because it treated Activ as a
       conductor only beside a gate or as a tie.
     - low
     - Fixed. Gateless Activ that is not a tie is a conductor through its
       contacts (doc/decks.rst).
     - The ``diffusion_strap`` cases of tests/test_decks.py, N+ and P+, to
       the rail and to a signal pad.
   * - U5
     - doc/characterisation.rst and row T5 gave the MUX2's slow output
       limit as 31.9 fF against 20.8 fF in Liberty, and the pending row on
       pin capacitance quoted figures of an older sign-off run.
     - low
     - Fixed. Both now give the figures of the current Liberty and
       sign-off report.
     - doc/characterisation.rst, signoff/pending.

The reviewer also ran cases that found no fault. A tenth of the
characteriser's maximum step moved no table entry by more than 2.11%. The
adder's carry into the next adder and the pad inverter into an adder's B,
both with their block routing, agree at slow with 16.2 mV and 23.9 mV to
spare. The MUX2's routed output loads stay under 20.8 fF, and the rails and
bulks decks pass on the routed block.

Full adiabatic model in sign-off
--------------------------------

The plan asked to try a full adiabatic model in sign-off on one cell, and to
keep it only if sign-off's checks pass on it with nothing eased. It was tried
on pr_2n2n2p_inv_1 with sign-off's own keys: PC as a driven input instead of
a bias, ``legal = "(A ^ A_N) | !(A | A_N)"`` so that the null pair is legal,
``step_ns = 5``, and 24 vectors in four-phase order (wait, evaluate, hold
with null inputs, recover), once with ``start`` and once with ``precharge =
"!PC"``. ``signoff run signoff/pulse_rails.toml --only logic`` failed at both
corners, with 12 of 24 steps different on each output at typical and 9 of 24
at slow. Every failing step had PC low, where the model gives z and sign-off
expects the outputs to follow a pull to either rail. They don't, because the
conducting tree or the latch holds them (R1). Every evaluate and hold step
agreed, including each hold with null inputs. The check passed only with the
PC-low steps marked as not judged, which eases it, so static mode stays and
the four-phase bench judges the behaviour around the power clock.

The four-phase bench itself first judged recover where PC had fallen to 10%
of VDD. At the slow corner with 10 fF the inverter's high rail was still
0.5 mV above VDD/2 there, because its PMOS still returns charge. Recover is
judged at its end instead. With the 0.80/0.30 um latch PMOS of the next
section the 10% sample agrees as well, and tests/test_fourphase.py runs it
(doc/fourphase.rst).

Slow silicon at 25 C
--------------------

The library's corners are the crossings of 1.08 and 1.2 V and 25 and 125 C
with typical, slow and fast transistors, and sign-off runs the four-phase
bench only at the two locked corners. Run at every crossing
(tests/test_fourphase_crossings.py), the bench found the fault V1. A
reviewer who had no part in the repair then read it and ran cases on it, and
the rows after V1 are that reviewer's.

.. list-table:: Findings at the crossings and of the review of the repair
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The extracted pr_2n2n2p_inv_1 and pr_2n2n2p_fa_1 in the four-phase
       bench at slow_1p08V_25C with 10 fF a rail. 20 of 40 and 271 of 520
       samples disagree (worst -30.7 and -34.7 mV). The rail that was high
       stops at 0.571 V after recover against VDD/2 = 0.540 V and stays
       above it through most of wait. Every hold sample agrees. The locked
       slow corner at 125 C stops the same rail at 0.512 V.
     - high
     - Fixed. The latch PMOS, with its source on the falling PC and its
       bulk on VDD, stops the rail at its threshold, which the narrow
       0.30 um channel raises and which rises as the temperature falls.
       Every 2N-2N2P latch PMOS is now 0.80/0.30 um, and the adder's trees
       are 0.60 um so that its three-high stack still flips that latch with
       PC at VDD on slow silicon at 25 C. The extracted cells agree at
       every crossing (45.7 and 37.5 mV at slow_1p08V_25C) and flip at
       every crossing. Their four-phase load limits are 17.84 and 16.31 fF
       (see V2).
     - tests/test_fourphase_crossings.py, doc/reports/fourphase_load.md and
       the static-flip bench with ``--corner`` at each crossing.
   * - V2
     - The four-phase load limits first derived after V1, 23.20 fF for the
       inverter and 21.67 fF for the adder, were the edge of the bisection
       on the nominal models, with 0.6 and 0.7 mV left. With the kit's
       mismatch models (mos_ss_mismatch) at slow_1p08V_25C the extracted
       inverter with 23.2 fF on each rail disagrees in 14 of 21 seeds
       (worst -8.9 mV), and the adder with 21.67 fF in 8 of 8 (-7.8 mV).
       At 18 fF and 17 fF every seed agrees (20 and 9 seeds, least 6.8 and
       8.7 mV).
     - medium
     - Fixed. ``make fourphase-load`` passes a load only when the worst
       margin keeps 15 mV, about three times the 4.3 mV spread of the
       worst margin over those seeds. The limits are now 17.84 fF and
       16.31 fF, both at slow_1p08V_25C. No run of the project itself
       draws mismatch samples at the limit.
     - The margin cases of tests/test_fourphase_load.py and
       doc/reports/fourphase_load.md.
   * - V3
     - The pending row block:fourphase_loads added the Liberty input
       capacitance of two MUX2 select pins to the 12.85 fF of routing of
       review U1 (about 25 fF) and called the repaired inverter overloaded.
       With the routing and two extracted MUX2 as real load the inverter
       agrees at slow_1p08V_25C with 9.6 mV to spare, and at
       slow_1p08V_125C with 45.2 mV. Nine mismatch seeds all agree, the
       least with 0.5 mV.
     - low
     - The row now gives these figures. The select inverter still keeps less
       than the 15 mV of the load limits, and no check of the block judges
       a driver's routed load.
     - signoff/pending, block:fourphase_loads.

The sizes were chosen from schematic runs of ``fourphase.run_cell`` and
``static_flip.run_cell`` at slow_1p08V_25C with 10 fF a rail, on copies of
spice/pr_2n2n2p_inv_1.spice and spice/pr_2n2n2p_fa_1.spice with the sizes
below. The inverter's latch NMOS and tree stayed 0.30/0.13 um and the
adder's latch NMOS 0.15/0.13 um. A settle time means the latch flipped with
PC at VDD.

.. list-table:: Attempts at slow_1p08V_25C, schematic netlists
   :header-rows: 1

   * - cell
     - latch PMOS (um)
     - trees (um)
     - worst four-phase margin (mV)
     - static flip
   * - inverter
     - 0.30/0.13
     - 0.30
     - -29.8 (16 disagree)
     - 0.58 ns
   * - inverter
     - 0.30/0.20, 0.30/0.30, 0.30/0.50
     - 0.30
     - -18.0, -19.9, -38.3
     - not run
   * - inverter
     - 0.60/0.13
     - 0.30
     - 15.0
     - 1.28 ns
   * - inverter
     - 0.80/0.13
     - 0.30
     - 31.6
     - no flip
   * - inverter
     - 1.00/0.13
     - 0.60
     - 43.4
     - 0.69 ns
   * - inverter
     - 0.60/0.20, 0.60/0.30, 0.60/0.50
     - 0.30
     - 27.1, 26.2, 10.9
     - not run, 0.70 ns, not run
   * - inverter
     - 1.00/0.20, 1.00/0.30, 1.00/0.50
     - 0.30
     - 57.7, 58.1, 44.6
     - not run
   * - inverter
     - 0.80/0.30 (drawn)
     - 0.30
     - 43.8
     - 0.82 ns
   * - adder
     - 0.30/0.13
     - 0.50
     - -30.9 (273 disagree)
     - 0.87 ns
   * - adder
     - 0.60/0.13, 1.00/0.13
     - 0.80, 1.20
     - 9.4, 15.6
     - 1.16 ns, 1.43 ns
   * - adder
     - 0.80/0.30
     - 0.50
     - 43.6
     - no flip (flips at both locked corners)
   * - adder
     - 0.80/0.30 (drawn)
     - 0.60
     - 39.2
     - 1.41 ns

Width alone was enough for the inverter, but the adder then needed trees up
to 1.2 um to flip the stronger PMOS and kept less than 16 mV. At 0.60 and
1.00 um of width a 0.30 um channel gave 11 and 14 mV more than 0.13 um, and
it keeps the PMOS weak in strong inversion, so the trees stay narrow. The repair cost the
inverter one site (7) and the adder one (29). The inverter chain's energy at
50 MHz and typical moved from 36.34 to 36.30 fJ (doc/reports/supply_noise.md).
The adder's wiring is less balanced than before, 24.7% between S and S_N
against 17.3%, which stands with U2 in signoff/pending. The loss split of the
noise study now reads the PMOS gate coupling to PC as rail capacitance and
gives a negative crowbar, which has a pending row of its own
(study:loss_split).

The reviewer also ran cases that found no fault, all on the extracted
netlists at slow_1p08V_25C unless named. Eight inverters in a chain on PC0 to
PC3 agree in all 320 samples (45.1 mV), and with fan-out 2 and 10 fF of wire
a stage they agree at every other crossing. Four adders in ripple carry agree
in all 512 samples (36.9 mV). Resistance in series with each power clock
costs margin slowly (50 ohm 39.8 mV, 1 kohm 14.7 mV), against the 41 ohm of
a 200 um track. The skewed corners at 1.08 V and 25 C keep 42.5 mV or more,
and slow silicon keeps 36.4 mV at 0 C and 23.7 mV (inverter) and 15.4 mV
(adder) at -40 C. The adder's static flip needs more than 0.50 um of tree
on slow silicon at 25 C (0.55 um flips in 3.35 ns), and 91 mismatch seeds of
the drawn 0.60 um trees all flip, in 1.54 to 3.93 ns. The inverter's output
pair stays balanced, 1.765 against 1.769 fF.

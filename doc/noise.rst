Supply noise
============

The chain bench runs four extracted pr_2n2n2p_inv_1 on PC0 to PC3 and four
extracted sg13g2_inv_1 on their own VDD in one ngspice session, and reports
the energy per cycle and the peak di/dt of every supply. It is the ``chain``
bench of signoff/pulse_rails.toml and runs at each locked corner. The
specification's rows ``energy_integration`` and ``energy_ratio`` and our own
row ``didt_half_step`` read its figures. The code is in pulse_rails/noise/.

Chains
------

Stage k of the adiabatic chain sits on PCk and takes its input pair from
stage k-1, so each stage evaluates while the one before holds. The first
stage's pair comes from ideal sources that follow a trapezoid on the phase
before PC0, like the neighbours of the four-phase bench (doc/fourphase.rst).
The static chain is driven by an ideal source that moves in the middle of
each period on a rounded 100 ps edge (64 ps from 10 to 90%, a little faster
than the 66 to 97 ps of the chain's own nodes at the typical corner). Every
output rail of both chains carries 10 fF, the load of the Japanese energy
comparison, and the data alternate, so every node flips in every period.

.. list-table::
   :header-rows: 1

   * - supply
     - source
     - feeds
     - counted in
   * - PC0 to PC3
     - ``Vpc0`` to ``Vpc3``
     - the latch of stage 0 to 3
     - adiabatic chain
   * - VDD
     - ``Vvdd``, DC
     - the PMOS bulks of the adiabatic chain
     - adiabatic chain
   * - VDD of the static chain
     - ``Vvdd_cmos``, DC
     - the four sg13g2_inv_1
     - static chain
   * - VSS
     - ``Vvss``, 0 V
     - both chains
     - neither (it delivers no energy)

The power clocks are the four-phase bench's own trapezoids (T/4 ramps whose
first and last 20% are rounded into quadratic knees), stretched from its 20 ns
period to the chain's. The reference period is 20 ns (50 MHz). The input
sources are not supplies, so the charge that they put on the first stage's
gates is not counted in either chain.

sg13g2_inv_1 is the kit's cell, extracted by ``signoff extract`` like our own.
Under sign-off the bench's ``cell`` list names it, and ``make extract``
writes it into build/extracted/ for the standalone runs, together with the kit
cells of the MUX2 and adder chains below.

Energy per cycle
----------------

Five periods are simulated, and the window is the last two, because
alternating data repeat every two periods. The energy of a supply is the
integral of -v(s) i(Vs) over the window (ngspice counts a source's current
from its plus node through the source), and the energy per cycle is the sum
over the chain's supplies divided by two. The transient has a maximum step of
9 ps.

The energy is computed twice. ngspice measures each supply with ``.meas tran
... integ par('-v(pc0)*i(vpc0)')`` over the window, and pulse_rails/noise/raw.py
reads the raw file, which the deck writes from its control block, and
integrates the same product with ``scipy.integrate.trapezoid``. Note that
``ngspice -r`` would skip every ``.meas`` line, and that the control block must
end in ``quit`` because batch mode runs the circuit a second time otherwise.
``integration_error_pct`` is the difference of the two chain totals in % of
the measured one, for the worse of the two chains.

A 10 ps maximum step stopped ngspice 45 with "timestep too small" at 77.5 ns
of a 100 ns period, 1.25e-23 s short of a source breakpoint, and a 5 ps step
did the same at 50 ns. A 9 ps step runs through at every frequency of the
sweep at both corners, and 4.5 ps at 50 and 10 MHz at both corners, so the
bench uses those.

The bench fails, and prints no figure, when ngspice fails, the raw file is
missing or garbled, a measure is missing, or a stage holds the wrong word.
Each stage of the adiabatic chain is read in the middle of its hold and must
give data of the right sense, and each node of the static chain must be
within 10% of its rail just before the next input edge.

Peak di/dt
----------

With ideal trapezoid corners the peak power-clock di/dt follows ngspice's time
step (review R9), so the figure is defined over a stated bandwidth. Each
supply current is resampled on a 10 ps grid, smoothed by a 50 ps moving
average (five samples) and then differentiated, and the largest magnitude in
the window is the peak. The moving average passes 9.02 GHz at -3 dB, and the
bench prints that figure beside the di/dt figures.

The bench then runs the whole session again at half the maximum step (4.5 ps)
and prints the largest change of any supply's peak di/dt. Our row
``didt_half_step`` holds it below 5%.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``adiabatic_energy_fj``, ``cmos_energy_fj``
     - energy per cycle of each chain by scipy
   * - ``adiabatic_energy_meas_fj``, ``cmos_energy_meas_fj``
     - the same by ngspice's ``.meas``
   * - ``energy_ratio``
     - adiabatic over static, by scipy
   * - ``adiabatic_integration_error_pct``, ``cmos_integration_error_pct``, ``integration_error_pct``
     - scipy against ``.meas`` for each chain, and the worse of the two
   * - ``didt_pc0_ma_per_ns`` to ``didt_pc3_ma_per_ns``, ``didt_vdd_ma_per_ns``
     - peak di/dt of the adiabatic chain's supplies
   * - ``cmos_didt_vdd_ma_per_ns``
     - peak di/dt of the static chain's VDD
   * - ``didt_bandwidth_ghz``
     - -3 dB bandwidth of the di/dt figures
   * - ``didt_half_step_change_pct``
     - largest change of a peak di/dt at half the maximum step

The log chain.log in the work folder gives every supply's energies, di/dt,
the time of its peak and the half-step figures.

Where the energy goes
---------------------

pulse_rails/noise/losses.py splits each stage's energy over one cycle of its
clock into three parts, from the raw vectors alone:

- The residue is 0.5 C V^2, with V the high rail at the end of recover and C
  the charge that PC takes back in recover divided by the fall of that rail.
  Nothing but the latch PMOS conducts in recover, because the inputs are
  null, but PC's own capacitance also gives back charge as PC falls. The
  0.80/0.30 um latch PMOS couples enough of it that C overstates the rail and
  the crowbar, which is the rest, turns negative in
  doc/reports/supply_noise.md. The tree dumps the residue into VSS when the
  data flips.
- The conduction loss is C times the slope of the high rail times the drop
  across the latch PMOS between PC and the rail, in evaluate and in recover.
  It contains the adiabatic RC loss.
- The crowbar is the rest of the energy that PC delivers. As a check, the
  charge that PC gives in evaluate beyond C times the rise of the rail is
  reported beside it.

Conduction in evaluate turns out to be the largest part. In the typical run
at 50 MHz the rising rail of stage 1 is still below 10 mV when PC passes
0.60 V, and 0.22 V behind PC when PC reaches 0.90 V. The latch PMOS has its
bulk on VDD and its source on PC, so its threshold is highest just when it
must start to conduct, and it then charges the rail far from adiabatically.

Hand estimates
--------------

Review R8 asks for the energy per gate within a factor of 1.5 of a hand
estimate: the residue plus 2 (RC/t) C V^2 for one charge and one recovery. t
is the time to charge, as in equation 1.1 of the thesis on adiabatic logic
(section 1.4.2), which is the ramp of T/4 here. C and the residue come from
the split, and R is the on-resistance of the latch PMOS, from an operating
point of the extracted inverter with PC at VDD, Y held low by its tree and
50 mV across the PMOS. The estimate misses the factor of 1.5 by a wide
margin at both corners and both frequencies, because it has no term for the
late turn-on. tests/test_noise.py keeps the comparison as an expected
failure and signoff/pending keeps a row.

The static chain is checked the same way. Every node rises in every other
period and draws C V^2 from VDD when it does, with C the 10 fF load plus the
input capacitance of sg13g2_inv_1 from the kit's Liberty of the corner. Its
simulated energy lies within the factor of 1.5 of that estimate, and a test
holds it there.

MUX2 and adder chains
---------------------

The report adds two more pairs of chains in the same session layout, at
50 MHz only, because the adder's pair takes 3 to 4 minutes with its
half-step rerun.

.. list-table::
   :header-rows: 1

   * - chain
     - data path
     - held inputs
     - static counterpart
   * - pr_pfal_mux2_1
     - A to Y
     - S = 0 and B = 0, dual-rail on the phase before each stage
     - sg13g2_mux2_1, A0 to X with S and A1 at VSS
   * - pr_2n2n2p_fa_1
     - CI to CO
     - A = 1 and B = 0, so CO follows CI and S is its complement
     - two sg13g2_xor2_1, an sg13g2_and2_1 and an sg13g2_a21o_1, with the same inputs

Both outputs of the adder carry 10 fF on each rail in both chains. The
held inputs come from ideal sources, so their charge is counted in neither
chain.

Running it
----------

Under sign-off the bench reads ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``
and works in ``$SIGNOFF_DIR``:

::

    signoff sim signoff/pulse_rails.toml chain

Standalone it takes a corner of signoff/pulse_rails.limits.toml and the
netlists in build/extracted/, and works in build/noise/bench/CORNER/:

::

    .venv/bin/python -m pulse_rails.noise.bench --corner typ_1p20V_25C

``make noise`` (python -m pulse_rails.noise) runs the inverter chains at both
corners at 50 and 10 MHz and the MUX2 and adder chains at 50 MHz, each with
its half-step rerun, and writes doc/reports/supply_noise.md with the
energies, the ratios, the di/dt, the split and the hand estimates. It runs
two ngspice sessions at a time (``--jobs``) and took 6 to 7 minutes here.
``make noise-sweep`` (python -m pulse_rails.noise.sweep) runs the inverter
chains at both corners from 10 to 250 MHz at the 9 ps step alone, and writes
doc/reports/supply_noise_sweep.md and its plot
doc/reports/supply_noise_sweep.png. Neither target is part of ``make test``.

Comparison with other documents
-------------------------------

The Japanese energy comparison (Low-power Adiabatic Logic Circuit: Simulation
and Energy Dissipation Comparison) sets the 10 fF load, the trapezoidal power
clock, the 50 MHz and the sum of V times I over every supply in section 2.1,
and gives the energy per cycle of each family in Table 2.2. Its figures come
from a 0.18 um process at 1.8 V, so the report sets our ratios beside them
and nothing is gated on the comparison. The specification's ``energy_ratio``
row asks for 0.5 as a stretch goal, which gates nothing.

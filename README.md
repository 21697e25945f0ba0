# pulse-rails

pulse-rails is a dual-rail, power-clocked (adiabatic) standard-cell library for IHP SG13G2, together with the decks that show such a library is clean before it is placed beside an LNA. Every cell is drawn by our own gdstk generators from a rule table read out of the kit's DRC deck, and every cell is judged by the machine's sign-off command.

The cells follow the ECRL, 2N-2N2P and PFAL families of the thesis on adiabatic logic for low-power integrated circuits. Each gate computes a function and its complement with two NMOS trees and holds the result in a latch. The power clock (PC) is the only supply that charges an output. VDD must be up before any power clock rises above it, or rise together with them, because the latch PMOS have their sources on PC inside the NWell on VDD. Rows are 7.56 um high on a 0.48 um site, with VDD and VSS on Metal1 at the edges and the power clock on a Metal3 track at mid-height. doc/template.rst gives the numbers.

## Use

On a fresh machine two commands do all the set-up and the work:

```
make        # draw the cells, extract them, characterise them and build every view under build/
make test   # pytest, the adiabatic decks, then signoff run on what make built
```

`make` and `make test` expect a Python 3.11 virtual environment in `.venv` with the packages of pyproject.toml. `.ci/run` creates it (`python3 -m venv .venv && .venv/bin/pip install -e .`), then runs both commands and prints the open items and the time of each stage.

`make` runs `signoff extract` for the netlists in build/extracted and our own characteriser for the Liberty files in build/lib (doc/characterisation.rst), then writes the LEF and the Verilog, whose delays come from the typical Liberty. Last it builds the block (`make block`), a small datapath with every row cell that is placed by our own script, routed by OpenROAD and streamed by KLayout into build/block, and prints its figures and the time of each step (doc/block.rst).

The phases deck (`python -m pulse_rails.decks.phases`) checks that every gate of the routed block takes its inputs from the phase before its own, and `make test` runs it with the other decks on the block (doc/decks.rst).

Other targets: `make update-views` copies the views just built over the committed ones in lef/, lib/ and verilog/, `make rules` reads the kit's deck again into rules/sg13g2_rules.csv, `make decks` runs the rails and bulks decks on every cell between two taps and on the kit's cells (doc/decks.rst), `make sizing` reruns the static-flip sizing study (about a minute on 8 cores), `make fourphase-load` finds the largest output load in four-phase operation, `make noise` runs the supply-noise chains against the kit's inverter into doc/reports/supply_noise.md (doc/noise.rst) and `make noise-sweep` sweeps them from 10 to 250 MHz, `make pictures` draws the cells' plan views and the block into doc/pictures, and `make pending` prints the open items. `python -m pulse_rails.characterise.budget` projects the characterisation time of every planned cell, and with `--calibrate` first times table sessions on the machine.

## Sign-off

The library is signed off by `signoff`, a tool that the project needs and that comes with the machine (`signoff help`). signoff/pulse_rails.toml configures it, and signoff/pulse_rails.limits.toml is an equal copy of the locked specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason. That file also lists every cell, deck, fault and study of the requirements that is not built yet, so no release can be made while it holds a row.

The library's corners span 1.08 to 1.2 V and 25 to 125 C, with typical, slow and fast transistors at each. Sign-off runs the two locked corners, and tests/test_fourphase_crossings.py runs the four-phase bench at all twelve crossings (doc/fourphase.rst). The cells fail at -40 C. On slow silicon at 1.08 V and -40 C the MUX2 computes wrong values in four-phase operation, in 32 of its 65 hold samples with 10 fF on each output, and the full adder no longer flips in static mode. The inverter and the adder still bring both rails below VDD/2 after recover there.

Logic cells are judged in static mode. PC is a bias port held at VDD, each dual-rail input pair switches together, and the cell must then behave as its static function. Behaviour around the power clock is judged by our own four-phase bench (doc/fourphase.rst), and the static-flip bench holds every cell's flip with PC at VDD. Both run under `signoff run` as [[bench]] entries at each locked corner. So does the chain bench of the supply-noise study (doc/noise.rst), which sets four 2N-2N2P inverters on PC0 to PC3 against four sg13g2_inv_1.

## Tools and packages

The machine provides KLayout, Magic, Netgen, ngspice 45, Icarus Verilog, OpenROAD and the IHP kit in `$PDK_ROOT/ihp-sg13g2`. Python packages come from PyPI: klayout, gdstk, numpy, scipy, networkx and pytest, all as the requirements name them. matplotlib, also from PyPI, draws the plot of the supply-noise sweep. klayout-pex, which the balance deck will use, installs only on Python 3.12 and will get its own virtual environment when that deck is built.

## Layout of the repository

| folder | contents |
|---|---|
| rules/ | rule-table extractor, the generated rule table, the row template |
| pulse_rails/layout/ | gdstk generators of the cells |
| pulse_rails/views/ | LEF and Verilog writers |
| pulse_rails/characterise/ | our own ngspice characteriser, Liberty writer and budget |
| pulse_rails/benches/ | four-phase and static-flip benches, run by signoff as commands |
| pulse_rails/noise/ | supply-noise chain bench, run by signoff as a command, with its report and frequency sweep |
| pulse_rails/block/ | the block's netlist generator, placement and its check, flow and GDS stream |
| block/ | OpenROAD scripts of the block's floorplan, power grid and routing |
| spice/ | schematics, written apart from the layout |
| lef/, lib/, verilog/ | committed views, generated |
| benches/ | ngspice benches run by signoff |
| decks/, pulse_rails/decks/ | the adiabatic rule decks (KLayout) and their runner |
| signoff/ | sign-off configuration, locked limits copy, open items |
| tests/ | pytest suites, with cases/ (our own inputs) and faults/ (deliberate-bug patches) |
| doc/ | template, design review, reports |

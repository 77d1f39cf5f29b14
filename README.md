# elvane

elvane is a library of full-custom slices for the IHP SG13G2 process. Each slice is placed and routed by
our own generator: two CP-SAT models (OR-Tools) place the transistors in a pitch-matched row and route
them on poly and Metal1 under the kit's rule values, with a vertical Metal2 strap between two Via1
landings where poly and Metal1 leave no room, and klayout.db writes the GDS. The kit's own decks,
extraction and models then judge every slice through `signoff`.

## Commands

    make          # build the slices and the rings and run both sign-offs
    make test     # unit tests, then signoff run on signoff/slices.toml and signoff/rings.toml; fails when any fails

Other targets: `make cells` (GDS, LEF and reports in build/), `make lef` (copies the rebuilt LEF over the
committed ones), `make lib` (characterises the extracted slices at tt, ss and ff into build/lib and
build/verilog), `make views` (copies those over the committed Liberty and Verilog files), `make docs`
(doc/cells.md), `make block` (the routed block in build/block), `make study` (doc/quantizer.md), `make compare`
(doc/kit_comparison.md), `make budget` (each slice's generation time on one core against its budget) and
`make pictures` (a PNG of each slice in build/png/), `make rings` (the ring oscillators in build/rings),
`make signoff-rings` and `make ring-page RUN=checkout` (doc/rings.md from the sign-off of the rings in
that checkout). `make study`, `make compare` and `make ring-page` run outside CI.

The slices are the entries of cells/cells.toml. Make takes their names from build/cells.mk, which
`python -m elvane cell-list` writes, so a cell that elvane cannot build (a name other than `elv_` and
lower-case letters, digits and underscores, an unknown key or a missing cells/NAME.spice) stops make
before anything is built.

Every view, page and result file is written beside its target under a temporary name and renamed over
it once complete, and a GDS is read back first. Before any view of a slice is written, its drawn shapes
must connect every net of its solution and join no two, and its GDS, LEF and report are then replaced
together. A command given bad input ends with a non-zero status and one line on stderr that starts
with `elvane:` and names the file or item at fault, and the files it would have written are left as
they were. Bad input includes a schematic under the kit's least gate length or width, an inner net
that one terminal alone uses, a port named twice, an unknown key in the cell table or in any JSON
file that elvane wrote, a result file with a value of the wrong type, NaN, infinity, a short table
row or a negative delay, a file that is not UTF-8, and a missing kit. An enable arc may hold a
negative delay, because at a slow input and a light load the output crosses half the supply before
TE_B does (down to -0.43 ns in elv_einvn_1 at ff, in the Liberty that `make lib` wrote at commit
e9a7fab). The Makefile deletes the target of a rule that fails.

## Characterisation

`make lib` runs `signoff extract` and simulates the extracted netlists in ngspice with the kit's models,
one thread for each run and as many runs at once as there are cores. Each arc and side state is one
ngspice process that sweeps the kit's 7 by 7 index of input slew and load (TIMING_DELAY_7x7ds1 of the
kit's typical Liberty) with alterparam, for a straight input ramp, and stops each point once the output
has settled. Delays are timed at half the supply and transitions from 20 to 80 %. A table whose arc
has several side states holds the slowest of them at each point. Three-state outputs get enable and
disable arcs, and an enabled output starts at its level before the edge. Pin capacitance is charge over
swing, taken in every state of the other inputs, and the Liberty gives the largest, the rising and the
falling edge each on its own; a three-state output's is taken in every state that turns its driver off.
Leakage is given for every input state. The Verilog models take their specify delays from the typical
tables at 0.0966 ns and 0.0234 pF.

The time step of a point is at most 2.5 ps under 0.01 pF of load, where the output's edges are
fastest, and at most 10 ps above it. The bound is set by halving it: halving both steps must move no
delay or transition by more than a tenth of the error that the specification allows a re-simulation
(5 % or 2 ps), and no energy of an arc, rise plus fall, by more than a tenth of its factor of 1.35.
test_halving_the_time_step_moves_no_value_at_the_two_lightest_loads holds every arc of the five
slices to this at tt, at 0.001 and 0.0234 pF. The runs that chose the steps, every table at the three
corners at steps from 20 down to 1.25 ps, are given in the message of commit e9a7fab; there halving
moved no delay or transition by more than 0.094 of the allowed error, and no arc's energy by more
than 1.8 %.

Two tests re-simulate the committed figures with decks of their own (tests/cases): every enable edge
of the two drivers at the slowest slew and the lightest load with a 0.5 ps step, at each corner,
within 5 % of the Liberty's figure or 2 ps, and the capacitance of every input of the five slices in
every state of the other inputs, whose largest must be the Liberty's within 5 %.

| corner | models | supply (V) | temperature (C) | Liberty file |
|---|---|---|---|---|
| tt | mos_tt | 1.20 | 25 | lib/elvane_typ_1p20V_25C.lib |
| ss | mos_ss | 1.08 | 125 | lib/elvane_slow_1p08V_125C.lib |
| ff | mos_ff | 1.32 | -40 | lib/elvane_fast_1p32V_m40C.lib |

The bus drivers (elv_einvn_1 and elv_ebufn_1) are also simulated at the max_load of their entry in
cells/cells.toml (0.6 pF), because the routed block's bus carries more than the index's last load.
Their tables have 8 loads and templates of their own (delay_7x8_600ff and energy_7x8_600ff). Run side
by side at commit e9a7fab (`python -m elvane characterise -j 2 elv_einvn_1 elv_ebufn_1`, two cores
each), the two drivers took 175.2 s of ngspice CPU time over the three corners, against 163.5 s with
max_load left out of their entries, so the extra load costs 7 % more. Every output's
max_capacitance is the last load of its tables, so that a timer repairs a larger load instead of
extrapolating.

Each slice takes the cell_footprint of its kit neighbour from the kit's Liberty of the same corner,
which lets the block's resizer swap it for a kit cell of another drive. The Liberty writer refuses a
neighbour whose pins or functions differ. elv_muxi2_1 has no such neighbour and gives its own footprint
(muxi2), which no kit cell may use.

### Disable arcs

A disable arc describes the driver turning off. During its run the output is held at half the supply
by a source, so the current through that source is the driver's own. The arc is timed from the enable
input crossing half the supply to the last time that the driver's current falls through 10 % of its
value before the edge, and its transition is given as that delay, as the kit does. Because the output
is held, the load plays no part: each slew is simulated at one load, and its value fills the row.

The run goes on for 2 ns after the enable ramp. The characteriser fails if the output was not driven
to its level before the edge, or if the driver still carries more than 1 % of its current before the
edge at the end. Holding the output between the rails means that neither stack may conduct, so this is
the check that a disabled output floats.

### Switching energy

The energy of an edge is taken over the run of its point, from before the input edge until the output
has settled (95 % of its swing, and never before the input ramp has ended). Over that window we take
the charge that VDD gives and the charge that VSS takes, each less the leakage of the state before the
edge over the same time. Their sum, less the charge that the load took or gave (C times the output's
move within the window), times half the supply, is the energy of the edge. The load's share is its own
charge in the same window, so it does not depend on how near its rail the output is when the run stops.

We take the mean of the rails because a rising input pushes part of its gate charge back into VDD. By
VDD alone, less C V^2 on a rising output, a falling output comes out below zero. For elv_inv_1 at tt,
0.174 ns and 0.3 pF, a second deck run 20 ns past the edge gives the falling output -0.00018 pJ by VDD
alone and 0.00201 pJ by the mean of the rails, against 0.00192 pJ in the Liberty of commit e9a7fab. A
rise and a fall add up to the same energy either way (VDD's charge over the pair, less C V^2). The
characteriser fails on an energy below zero.

## Tools

The project needs, on PATH:

- `signoff`, the project's sign-off command. It runs the kit's DRC and LVS, extraction, abutment, the
  LEF and logic checks and the faults. Only a run whose last line is `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.
- KLayout, Magic, Netgen and ngspice, which `signoff` drives.
- Python 3.11 with venv. `make` installs OR-Tools 9.15.6755 and KLayout 0.30.12 (the Python module) into
  .venv, pinned so that every machine writes the same GDS and LEF.

The kit is read from `$PDK_ROOT/ihp-sg13g2` (0.3.0) at run time: rule values from
sg13g2_tech_default.json, layers from the kit's KLayout layer table, and the row site, the Metal1 pitch
and the Via1 definitions from the kit's LEF. The rule file has no Metal2 endcap enclosure of Via1
(M2.c1), so it is read from the Via1 layer of the technology LEF.

## Slices

| slice | function | kit neighbour |
|---|---|---|
| elv_inv_1 | Y = !A | sg13g2_inv_1 |
| elv_einvn_1 | Z = !A while TE_B is low, else floating | sg13g2_einvn_2 |
| elv_ebufn_1 | Z = A while TE_B is low, else floating | sg13g2_ebufn_2 |
| elv_mux2_1 | X = S ? A1 : A0 | sg13g2_mux2_1 |
| elv_muxi2_1 | Y = !(S ? A1 : A0) | sg13g2_mux2_1 |

The kit has no sg13g2_einvn_1, so sg13g2_einvn_2 is the reference for the tri-state inverter.
Each LEF gives antenna data as the kit's LEF does: ANTENNAGATEAREA on every input pin, the drawn
GatPoly over Activ on its net, and ANTENNADIFFAREA on every output pin, the drawn Activ beside the
gates that its contacts join to that net.

A pin in the LEF is all of its net's metal: the Metal1, and any Metal2 strap of the net with the Via1
at each end, in one PORT as the kit writes it. OBS covers the Metal1 and Metal2 of the other nets with
the fewest rectangles, which a CP-SAT set cover proves least. A Metal1 rectangle may reach past the
metal into empty space, which gives the block's router a simpler obstruction, but only where it blocks
no Via1 on a pin that is legal now, comes no nearer a pin than the metal does and keeps 0.325 um from
the cell's sides. The Via1 sites are every point of the 5 nm grid on a signal pin, and every place
inside a rail, with the router's pad upright and across. Metal2 rectangles keep to the straps, so
that the block keeps its Metal2 tracks over the cell.

The block's Metal2 tracks have a pitch of 0.42 um and the site is 0.48 um wide, so a slice meets
them at seven offsets. The routing model adds a cost for each offset at which a track crosses the
strip of an input pin but the net's Metal1 has no Via1 site clear of the other nets' Metal2.
`python -m elvane.access lef/NAME.lef` counts, from the LEF, the usable tracks over each input pin at
each offset.

Sizes, widths and solver results are in doc/cells.md, and the findings of the design review in
doc/design_review.rst.

## Quantizer study

Each slice's data input drives an inverter, so each slice also serves as a one-bit quantizer. The
benches in benches/ (written by `make benches` from elvane/quantizer.py) find both switching points
with a slow sweep, then measure the decided states and the decision times after steps of 20, 100
and 300 mV past each threshold into 10 fF, all in one ngspice run. From the up sweep they also print
the gain at the switching point (the steepest slope, with its sign) and the transition width (the input
span between the two points of unit gain), which have no spec limit. `signoff run` holds them to the
spec rows of signoff/slices.limits.toml at tt, ss and ff on the extracted slices. `make study` runs
the same benches on the kit neighbours with our own runner and writes doc/quantizer.md from the last
sign-off, with a transfer curve and the decision steps of each slice in build/quantizer/png/.

## Comparison with the kit

`make compare` extracts the kit neighbours with `signoff extract`, takes each one's function from the
kit's Liberty and its schematic from the kit's CDL, and runs our characteriser on them at tt, ss and ff
(354 s of ngspice CPU time at e9a7fab) into build/compare/char. It then writes doc/kit_comparison.md
from those runs, build/char and the kit's Liberty files. Both sides of every ratio come from the same
characteriser on netlists extracted the same way, because the kit's Liberty does not agree with its own
extracted netlists. The page also gives each figure at equal input capacitance, and sets the kit's
Liberty beside the simulation of its extracted cells as a second source. A unit test holds the page's
middle point for elv_inv_1 against sg13g2_inv_1 at tt to a second simulation of both extracted netlists,
within 2 %.

In the run of e9a7fab the median delay ratio at tt (elvane over kit, the median over each slice's arcs)
was 1.024 for elv_inv_1, 0.992 for elv_einvn_1, 1.079 for elv_ebufn_1, 0.998 for elv_mux2_1 and 0.947
for elv_muxi2_1. At the middle point the kit's Liberty gives sg13g2_inv_1 a fall delay 1.137 times
that of its extracted netlist, and leakage 1.377 times, so the same ratios read from the two Liberty
files would favour our slices by about that much.

## Routed block

block/chain.py writes block/chain.v, a structural netlist of a 32-bit shift register with a tri-state
bus. Each bit has an elv_mux2_1 that loads `din` or takes the bit before, in front of the kit's
sg13g2_dfrbp_1, and an elv_muxi2_1 that picks the complement output of the bit or of the next one.
That value drives a shared bus through an elv_einvn_1 and an elv_ebufn_1 of its own. A one-hot
decode of `sel` (elv_inv_1, sg13g2_nor3_1 and sg13g2_nand2_1) enables exactly one of the 64 drivers,
and an elv_inv_1 reads the bus out. `make block` takes the netlist through the flow in $FLOW_HOME
(platform ihp-sg13g2) with block/config.mk, which hands it in through SYNTH_NETLIST_FILES so that
Yosys never reads the bus, adds our LEF, Liberty and GDS, and writes build/block. The floorplan would
remove the bus drivers as dead logic, so they are held with set_dont_touch through the floorplan
only. signoff/slices.toml names the routed database and GDS as its [routed] block.

The flow times the block with the typical Liberty against a 10 ns clock, with 2 ns of input and output
delay. Its worst setup path, from the flow's final report, moved as follows when the disable arcs were
timed to the driver turning off. Both runs used the same slices and netlist, but the flow places and
buffers afresh, so the instances on the path differ.

| Liberty | start | end | slack (ns) | arc that sets it |
|---|---|---|---|---|
| commit 2e1cac5 | sel[0] | bus_out | +0.719 | bus_buf_23 (elv_ebufn_1), TE_B rising to Z, a disable arc: 4.42 ns at 0.41 pF |
| commit 102b2c4 | view | bus_out | +3.072 | bus_buf_28 (elv_ebufn_1), A rising to Z: 1.40 ns at 0.42 pF |
| CI run of commit 2511429 | sel[1] | bus_out | +3.43 | bus_inv_21 (elv_einvn_1), TE_B falling to Z rising, an enable arc: 1.30 ns at 0.42 pF |
| commit 29a6616, `make test` | sel[0] | bus_out | +3.46 | bus_buf_28 (elv_ebufn_1), TE_B falling to Z rising, an enable arc: 1.27 ns at 0.42 pF |
| commit e9a7fab, `make block` | view | bus_out | +3.47 | bus_buf_10 (elv_ebufn_1), A rising to Z: 1.34 ns at 0.42 pF |

The third row is the block of the CI run named in doc/ci_budget.md, with the abstracts of the pin-access
changes. Before the change the disable arc set the worst path. The bus carries 0.41 pF, past the last load of
the index (0.3 pF), so the timer extrapolated the pull's R C beyond the table. After it, the path goes
through the data input of a bus driver, behind the input buffer of `view`, which drives 32 select pins
(0.80 ns).

The fourth row is the first block timed with the bus drivers characterised to 0.6 pF, so the bus (0.42 pF)
lies inside their tables and under their max_capacitance. The flow's final report of that run gives no
max capacitance, slew or fanout violation. Note that our Liberty states no max_transition, so the slew
check covers the kit's pins only, and the bus reaches the input of bus_read (elv_inv_1) with a 1.85 ns
slew. The resizer ran with the slices' footprints and kept every slice of the netlist.

The last row is the first block timed with each pin's capacitance taken in its largest state, which
raised S of elv_mux2_1 from 3.93 to 5.74 fF at tt. Its final report again gives no max capacitance,
slew or fanout violation, the bus reaches bus_read with a 1.86 ns slew, and every slice of the netlist
was kept.

## Ring oscillators

The shuttle's ring oscillators time the slices after layout. Each ring is an sg13g2_nand2_1 enable
gate (EN) and a chain of stages, and its output, the ring node, clocks a divide-by-64 ripple chain of
sg13g2_dfrbp_1 through an sg13g2_buf_1. Each divider stage is clocked by the Q of the one before, so
the chain counts down from its reset state (RESET_B low) and rolls under on the first clock edge. An
sg13g2_buf_2 drives the divided output DIV. Inputs that a ring ties go through sg13g2_tielo and
sg13g2_tiehi, and the tri-state stages stay enabled. The enable gate is the one inversion of the buffer
and transmission-gate mux rings.

| ring | stages | loop through | tied | kit ring beside it |
|---|---|---|---|---|
| elv_ring_inv | 22 elv_inv_1 | A | | elv_ring_kit_inv (sg13g2_inv_1) |
| elv_ring_einvn | 14 elv_einvn_1 | A | TE_B low | elv_ring_kit_einvn (sg13g2_einvn_2) |
| elv_ring_ebufn | 8 elv_ebufn_1 | A | TE_B low | elv_ring_kit_ebufn (sg13g2_ebufn_2) |
| elv_ring_mux2 | 6 elv_mux2_1 | S | A0 low, A1 high | elv_ring_kit_mux2 (sg13g2_mux2_1) |
| elv_ring_muxi2 | 8 elv_muxi2_1 | S | A0 low, A1 high | none; set beside elv_ring_kit_mux2 by stage delay |

The stage counts are chosen to hold every ring between 200 MHz and 1 GHz at tt. rings/ring.py keeps one list of
instances for each ring and writes from it the structural Verilog for the flow, the SPICE schematic
for sign-off (the slices' schematics and the kit's CDL as subcircuits), a black-box Verilog model and
the testbench. It refuses a loop with an even number of inversions.

`make rings` runs the flow in $FLOW_HOME once for each ring with rings/config.mk. Left alone, the flow
changed a probe's ring: timing-driven placement removed its output buffer and port buffering added two.
So rings/hold.tcl holds every instance and signal net with set_dont_touch from before the
floorplan, and rings/release.tcl frees the instances for power hookup only, which skips held instances.
Port buffering, tie splitting and the repair steps are switched off. The platform's power grid does not
fit a core this small, so rings/pdn.tcl draws Metal1 rails and a Metal4/Metal5 ring around the core.
Fill uses sg13g2_fill_1 and sg13g2_fill_2 only, because the kit's decap cells hold transistors that
the schematic lacks. After the flow, rings/ring_nodes.py finds the pins that drive the ring node and
the first divider stage in the database, and ring.py labels both nets on that metal in the top cell.
A unit test holds each ring's final netlist, fill aside, to the written one.

Each testbench (benches/ring_NAME.sp) holds the ring with EN low and RESET_B low, raises EN at 1 ns,
and reads v(ring) over three periods after the first. It prints the level at which the enable gate
held the ring node, the frequency, the first divider stage's period over the ring period, the edges
of DIV, the swing at the ring node and the supply current. It then resets the divider again and prints
the ring's own current over one more period. The run's length and time step follow each ring's
expected period at the corner, which the deck picks by its supply, and leave room for a ring 1.35
times slower. Besides the locked rows, signoff/rings.toml holds the held level to 0.95 of the supply
and the edges of DIV to one. The step is a 140th of the period (10 ps at tt), which read the frequency of the extracted
elv_ring_inv at tt 0.6 % low against a 2 ps step. `make signoff-rings` runs `signoff run signoff/rings.toml`, where each ring is a block (row =
false) with wire resistance (parasitics = "rc") and its testbench in place of the logic check, at tt
and ss. doc/rings.md gives the figures of a named CI run.

## Layout

| path | holds |
|---|---|
| benches/ | the quantizer and ring testbenches, generated |
| block/ | the routed block: netlist generator, netlist and flow configuration |
| cells/ | hand-written schematics and the cell table (function, kit neighbour) |
| elvane/ | the generator |
| lef/, verilog/, lib/ | committed views, generated (LEF by `make cells`, Liberty and Verilog by `make lib`) |
| rings/ | the ring oscillators: instance lists, flow configuration, labelling and the page generator |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, test inputs (cases/), files taken from elsewhere (fixtures/) and fault patches (faults/) |

Design review
=============

The plan was reviewed before any layout was drawn, and a second time later from the plan and the
specification alone. Each row gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. Where the part is not built yet, the row names its entry in
signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Stage budgets of 55 minutes on 8 cores grow past 60 minutes on the 2 cores of CI.
     - high
     - Budgets in core-minutes, 100 in all; each stage is measured on two cores.
     - doc/ci_budget.md (the run of .ci/run on two cores, with the slices, their characterisation
       and their sign-off).
   * - R2
     - A ring testbench that waits for the divided output runs about 11 minutes a ring.
     - high
     - Read the ring node over about ten periods and preset the divider one count before roll-over.
     - benches/ring_*.sp in ``signoff run signoff/rings.toml`` at tt and ss. The preset became a
       RESET_B pulse (R18), and three periods are read after the first, which is within 0.1 % of the
       later ones. doc/ci_budget.md gives the testbenches' time.
   * - R3
     - The chip top has no fast-corner Liberty of our cells for hold.
     - high
     - A fast-corner Liberty in the first release.
     - lib/elvane_fast_1p32V_m40C.lib holds tables characterised at ff, which pass liberty, arcs and
       logic in ``signoff run signoff/slices.toml``.
   * - R4
     - Two tri-state drivers on one net stop Yosys in the flow's check.
     - high
     - The routed block is a structural netlist given through SYNTH_NETLIST_FILES.
     - block/chain.v, given to the flow through SYNTH_NETLIST_FILES (block/config.mk), drives a
       shared bus from two tri-state slices, and the routed check of
       ``signoff run signoff/slices.toml`` passes on it in CI.
   * - R5
     - A contact-to-gate spacing loosened in placement alone leaves no contact site, so every slice
       fails to build instead of failing DRC.
     - medium
     - One function (``elvane.constraints.contact_to_gate``) sets the gate pitch in placement and the
       contact positions and poly clearances in routing.
     - The ``contact_gate_spacing`` fault in signoff/slices.toml: the patched copy builds and fails drc.
   * - R6
     - GDS timestamps and equal-cost mirror placements change the files from machine to machine.
     - medium
     - No timestamps, dates or absolute paths; pinned OR-Tools and KLayout; a last objective term; one
       worker, fixed seeds and deterministic-time limits. Sets are sorted before they reach a model.
     - tests/test_generator.py (two processes with different hash seeds write the same GDS and LEF) and
       the rebuilt check on lef/.
   * - R7
     - A tri-state ring stopped through TE_B floats near mid-rail and draws 10.7 uA.
     - medium
     - TE_B is tied low inside the rings, which stop only through their enable gate.
     - tests/test_rings.py (every tied pin goes to a kit tie cell), and the spec rows of the four
       tri-state rings in ``signoff run signoff/rings.toml`` at tt and ss.
   * - R8
     - A decision-time step set from the typical switching point lands on the wrong side at ss.
     - medium
     - One testbench a slice finds both switching points and sets its steps with alter in the same run.
     - benches/quantizer_*.sp, run by ``signoff run signoff/slices.toml`` at tt, ss and ff, where
       every spec row passes; doc/quantizer.md.
   * - R9
     - One contacted pitch for every gap makes elv_muxi2_1 wider than the kit's mux.
     - medium
     - Contacted and uncontacted gaps take their own pitches from the rules (0.51 and 0.31 um).
     - tests/test_constraints.py. elv_muxi2_1 is built at 5.76 um, 1.20 times the area of
       sg13g2_mux2_1 (doc/cells.md), so the two pitches did not bring it to the kit mux's width.
   * - R10
     - The 1.41 sizing cannot match the kit inverter's rising delay at equal area.
     - medium
     - Delay, area and power are reported as ratios to the kit neighbour, with no pass bar.
     - doc/kit_comparison.md, from ``make compare`` at e9a7fab. At equal area (ratio 1.000),
       elv_inv_1's rising delay at tt is 1.043 times sg13g2_inv_1's at the middle point (1.034 to
       1.144 over the index), on both cells' extracted netlists.
   * - R11
     - The hand relation for the decision time is off by up to 2 at 20 mV.
     - medium
     - The hand check is made at 100 mV only, within 35 %.
     - tests/test_quantizer.py (elv_inv_1 at tt, each direction); doc/quantizer.md.

Second review
-------------

Both cases concern parts that are not built yet. Each was simulated on schematic netlists at tt with
the decks in sim/review (results in sim/review/results.md).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A slave latch that closes its loop through the loaded Q loses a captured 1 when the clock falls
       before Q crosses the threshold. At the quoted 0.9 ns clock-to-Q (246 fF) the 1 survived with a
       0.7 ns pulse, but from 290 fF on it was lost; an internal loop held it down to a 97.5 ps pulse.
     - high
     - Close the slave loop on an internal inverter, drive Q from its own output inverter, and give
       minimum clock pulse widths in the Liberty at all three corners.
     - sim/review/flipflop_q_loop.sp and flipflop_inner_loop.sp; the flip-flop waits on
       ``elvane:elv_dfxtp_1``.
   * - 2
     - A setup search that only checks the captured value reports a point where clock-to-Q has grown to
       2.1 times its early-data value (capture down to -29.1 ps against 29.8 ps at the 10 % limit).
     - medium
     - A point passes only with the right value captured and clock-to-Q at most 10 % above its
       early-data value; the passing end of the last bisection interval is reported.
     - sim/review/setup_pushout.sp; the search waits on ``elvane:setup_hold_search``.

Routing reach
-------------

Findings of the review of the Metal2 straps, the placement density limit, the cell budget and the
flip-flop's construction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Five multi-device slices whose routable candidate runs 28 deterministic units at about 7 s each
       need at least 16 core-minutes against the 8 planned, before any unroutable candidate is
       counted.
     - high
     - Stage limits are counts. Routing looks for a first routing for at most 30 units, then polishes
       it one net and one pair of nets at a time with the others held (0.5 units each), then runs
       2 units over the whole model for the bound; placement stages after the width stop at 5.
       FEASIBLE results are kept with their gap. Placement puts as many dual pairs in columns of their
       own as the netlist has disjoint duals (an NMOS and a PMOS on one gate net whose sides face the
       same nets, VSS against VDD, or nodes of their own rows), and offers no cut that more nets pass
       than its rows carry. A first stage that ends UNKNOWN ends its candidate and is reported as no
       proof.
     - tests/test_route.py (the order of the stages and what each keeps), tests/test_place.py (the
       density limit, the column gates and the dual columns, each just inside and just past),
       tests/test_generator.py
       (a second run of elv_einvn_1 routes the same layout); ``make budget`` and doc/ci_budget.md for
       the measured time of each slice, with any slice over 2 core-minutes in ``elvane:ci_budget:cells``.
   * - R13
     - A strap 0.36 um in x from a pin leaves the block's router no Via1 on it, so the pin has no
       access point and the routed block fails.
     - high
     - The routing model keeps, for every pin, one Via1 site of 0.21 by 0.29 um of Metal1 whose centre
       is at least 0.41 um in x from every strap that overlaps it in y. The distance is the router's
       Metal2 pad, the Metal2 spacing and the strap, read from the kit's rules and technology LEF.
     - tests/test_constraints.py (a strap at 0.41 um leaves the site free, one at 0.405 um blocks it);
       tests/test_generator.py (every pin of every built slice keeps such a site against its LEF
       OBS). The router's own access is proved only by the routed block, ``slices:routed``.
   * - R15
     - A poly jumper beside a full-width finger pair leaves 0.435 um between its contact pads, where a
       crossing Metal1 wire needs 0.52 um, so placement would spread gaps that routing cannot use.
     - medium
     - No poly jumpers. Poly carries gate nets only, and a diffusion net crosses on a Metal2 strap.
     - tests/test_route.py (no poly candidate carries a diffusion net, and straps are offered to it).
   * - R14
     - Two latches solved one after the other leave no terminal at the seam for the clock, the inverted
       clock and the master output, so they cannot be joined after routing; a fallback started by a
       time-out would build a different cell on a slower machine.
     - high
     - Each latch model gets fixed seam terminals on named gap rows, and the fallback is started by a
       solver status at the whole cell's deterministic limit, with the construction recorded in
       doc/cells.md.
     - Not built: ``elvane:elv_dfxtp_1``.

Third review
------------

Findings of the review of the plan for pin access, written views, the energy and disable-arc
definitions, the comparison with the kit, the rings, the search for sequential cells and the CI budget.
The severities are our own reading of each failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - A latch run through the generator found its one routable placement as candidate 32, at
       6.24 um, after 24 narrower placements had each been proved unroutable. Even with the routing
       model built once for each width, those proofs cost about 408 s, 3.4 times the budget of a
       slice, before the routable candidate's own stages.
     - high
     - An entry in cells/cells.toml may name a cell's construction and the width at which its search
       starts. ``make search`` proves the narrower widths unroutable outside CI and records the
       commit, the candidates and the proofs in doc/cells.md, and CI builds the same layout from the
       schematic and the entry. The latch may take 2 core-minutes and the flip-flop 4.
     - Not built: ``elvane:elv_dlhq_1`` and ``elvane:elv_dfxtp_1``.
   * - R17
     - CI at bb4826a used 40 core-minutes in 24.9 minutes of wall time, 0.80 of two cores, so the
       100 core-minutes of the first budget would take about 62 minutes.
     - high
     - Each stage has a budget in wall minutes on two cores beside its core-minutes, and the whole is
       held to 50 minutes. The comparison with the kit runs outside CI as ``make compare``.
     - doc/ci_budget.md, from the CI run that it names. ``make compare`` at e9a7fab took 354 s of
       ngspice CPU time for the kit neighbours (doc/kit_comparison.md).
   * - R18
     - A ring's divider built from elv_dfxtp_1 cannot be preset with .ic, because Q lies outside the
       loop and the inner nodes have no names in the extracted netlist. From an arbitrary count only
       10 of 32 start states toggle the divided output within ten ring periods.
     - high
     - The divider is a count-down ripple chain of sg13g2_dfrbp_1. Its reset state is one count before
       roll-under, and the testbench pulses RESET_B while the ring is disabled.
     - tests/test_rings.py (the divider's depth and clocking), and the first-stage and output-edge rows
       of all nine rings in ``signoff run signoff/rings.toml`` at tt and ss.
   * - R19
     - A cells configuration without a routed block fails the sign-off, so a rings configuration
       written that way would fail from the day it lands, and landing the rings before the flip-flop
       would rebuild all nine rings when their dividers changed.
     - medium
     - The rings' configuration lists blocks only, so it needs no routed block, and the dividers keep
       the kit's flip-flop, so the flip-flop rebuilds no ring.
     - signoff/rings.toml, whose run in CI finds the routed, abutment, liberty and arcs checks not
       applicable and passes the others.
   * - R20
     - A tri-state buffer ring with one extra inverting stage has two inversions with its enable gate,
       so it settles and never oscillates.
     - high
     - Neither buffer ring has an extra stage, since the enable gate is the one inversion. Every kit
       reference ring has exactly the stages of the ring that it is compared with, and the ring
       generator refuses a loop with an even number of inversions.
     - tests/test_rings.py (an even loop is refused, and each kit ring has the stages of its
       neighbour), and the ebufn rings' spec rows in ``signoff run signoff/rings.toml`` at tt and ss.

Review of the rings
-------------------

Findings of a review of the rings as built, from the requirements and a description of the
testbench. The reviewer simulated variants of the testbench as it stood between commits cf56458 and
3706409 (three periods read, a step of a 140th of the period, the divider reset again 5.5 expected
periods after the enable) on copies of the extracted netlists of elv_ring_inv and elv_ring_mux2 with
ngspice, outside the sign-off. R28 was partly reasoned out, as the table says. The severities are our own reading
of each failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The testbench timed the divider's second reset and the end of the run from the ring's expected
       frequency with 10 % to spare. With the slow models at 1.2 V and 125 C, which the deck takes for
       the typical corner, elv_ring_inv ran at 575.8 MHz and every row failed for want of a measure,
       although the frequency met its limits.
     - high
     - The run leaves room for a ring 1.35 times slower than expected at each corner. A ring slower
       still fails loudly, and its expected frequency must then be set again in rings/ring.py.
     - tests/test_rings.py (the timeline of every ring at both corners). The foreign corner itself is
       not run in CI.
   * - R22
     - Nothing checked that the enable gate holds the ring. With EN high from the start, every row
       passed with the same figures.
     - medium
     - The testbench prints the lowest level of the ring node while EN is low, and each ring has a
       row of its own that holds it to 0.95 of the supply.
     - The rows ``*_disabled_frac`` of signoff/rings.toml. The testbench that added them, run outside
       CI with EN tied high, read 0.0006 on elv_ring_inv at tt. No [[fault]] entry plants it.
   * - R23
     - doc/rings.md came from a sign-off run of earlier testbenches than the committed ones, and
       named a commit without rings.
     - medium
     - page.py refuses a report.json whose input hashes differ from the testbenches of the checkout,
       and the page is written from the CI run that it names.
     - tests/test_rings.py (a report made with another testbench) and doc/rings.md.
   * - R24
     - The ring's own current still holds the clock buffer and the first flip-flop's clock inverters,
       41.8 fJ a cycle in both rings with the buffer's input held low, while the hand figure of the
       energy test left them out.
       Both sides of the test divided by the same stage count.
     - medium
     - The hand figure adds the clock buffer's nets and the flip-flop's two clock nets, with gates at
       their oxide capacitance, and the test counts the stages from the extracted netlist. The page
       says what the ring's current holds.
     - tests/test_rings.py (the energy of elv_ring_inv at tt within 0.75 to 1.33 of C V^2).
   * - R25
     - The rings use more than their 18 core-minutes in CI.
     - medium
     - The enable fault runs the typical row alone. The rest stands as measured.
     - doc/ci_budget.md and the row ``elvane:ci_budget:rings`` in signoff/pending.
   * - R26
     - The time step, a 140th of the period, reads the frequency 0.6 % low against 2 ps at tt and ss.
     - low
     - None. The bias is common to our rings and the kit rings, and doc/rings.md states it.
     - doc/rings.md (Accuracy).
   * - R27
     - The extracted wire resistance has no temperature coefficient, so the ss runs take it at room
       temperature. A scale of 1.38, assumed rather than read from the kit, took elv_ring_inv at ss
       0.35 % lower.
     - low
     - None. doc/rings.md states the omission.
     - doc/rings.md (Accuracy).
   * - R28
     - The locked row on the divided output's edges has no maximum, so an output taken from the first
       stage would pass (reasoned). The locked swing row is read at the enable gate's output, which
       overshoots the rails, so it cannot see a weak stage.
     - low
     - Each ring has a row of its own that allows one edge at most. The swing row is left as locked.
       The reviewer measured the mux2 ring's inner nodes at 1.04 to 1.06 of the supply.
     - The rows ``*_one_output_edge`` of signoff/rings.toml.

Liberty against a finer simulation
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - A ramp/5 step read enable delays 2.3 ps short (2.5 ns, 1 fF); S of elv_mux2_1 took its least
       state.
     - high
     - Steps of 2.5 and 10 ps, bounded by halving; each pin's largest state.
     - tests/test_characterise.py, three tests from e9a7fab.

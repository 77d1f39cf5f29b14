# CI budget

CI must finish within 60 minutes on a 2-core machine. Each stage has a budget in wall minutes on two
cores beside the core-minutes that it may use, and the whole is held to 50 minutes to leave room for
a slower machine. The figures below come from one run of `.ci/run` on a fresh clone of commit
b3dfc70, with an empty HOME and the work pinned to two cores (`taskset -c 0,1`). `.ci/run` builds two
targets at a time (`make -j2`), the characteriser runs two ngspice processes at once, the flows run
on one thread each for the rings and two for the block, and both sign-offs run with `-j 2`. The run
ended rc 0 in 43.8 minutes, with SIGNOFF PASS for the slices and for the rings.

| stage | command | budget, wall minutes on two cores | budget, core-minutes | measured wall (min) | measured core-minutes | |
|---|---|---|---|---|---|---|
| installation and unit tests | make venv, pytest | 5 | 6 | 1.3, and 5.6 beside the flows | not measured | over |
| generate slices | make cells | 6 | 12, at most 2 a slice | 6.7 | 11.1 | over |
| characterise, three corners | make lib | 7 | 14 | 5.4 | 10.3 | within |
| routed block | make block | 4 | 6 | 7.3, beside the ring flows | 8.1 | over |
| sign-off of the slices, with faults and benches | signoff run -j 2 signoff/slices.toml | 9 | 16 | 6.3 | not measured | within |
| rings: nine flow runs, their checks and testbenches | make rings, signoff run -j 2 signoff/rings.toml | 10 | 18 | 12.8 beside the tests and the block, and 9.1 | about 17.5 and at most 18.2 | over |
| chip top | make chip, signoff run signoff/chip.toml | 9 | 12 | not built | | |
| all | .ci/run | 50 | 84 | 43.8 | 79.0 | within |

The wall time of each stage is read from the times at which its files were written, counted from
the start of the run: .venv/installed at 79 s, the last GDS at 481 s, build/char/stamp at 801 s, the
first ring flow's log at 922 s, the block's first log at 1285 s, the last ring GDS at 1690 s, the
block's final database at 1720 s, the slices' sign-off report at 2100 s and the rings' at 2648 s.
`make test` waits for the Liberty (GNU make's .WAIT) and then runs the unit tests, the ring flows and
the block two at a time, so the flows share the cores with the tests, which use one, and then with
the block. pytest reported 337 s. The core-minutes of the slices are the sum of their CPU times
below, those of the characterisation the ngspice CPU time that `make lib` printed (615.6 s), and
those of the block the sum of the CPU times in its flow's logs (487 s). The run as a whole took 79.0
CPU-minutes by `time`.

The CI run of commit 29a6616, on cores 0 and 1 of a faster machine, ended rc 0 in 25.6 minutes and
44.5 CPU-minutes by `time`, with SIGNOFF PASS for the slices and for the rings. The slices took 253.6
CPU-s (elv_muxi2_1 the most, 95.5 s), the characterisation 279.6 s of ngspice CPU time, the block's
flow 263.9 s and the nine ring flows 252.3 s by their logs, and pytest reported 407 s. The last GDS
was written at 180 s, the Liberty at 328 s, the block's final database at 818 s, the last ring GDS at
825 s and the two sign-off reports at 1200 s and 1534 s. The machine made the difference, not the
code. The generator of b3dfc70, run on that machine four slices at a time before the run, took 97.1 s
for elv_muxi2_1 and 56.6 s for elv_mux2_1, against 245.9 s and 157.0 s in the CI run of b3dfc70, so
the budget rows of signoff/pending keep the figures of b3dfc70. During the first ten minutes of the
run another `make test` used six other cores of the machine, and a second CI run used two others from
minute 13.

The CI run of commit 1f9ddbf, on cores 0 and 1 of a machine that ran the generator about as fast
(elv_muxi2_1 in 98.0 s against 95.5 s in the run of 29a6616), ended rc 0 in 31.4 minutes and 55.2
CPU-minutes by `time` (user and system), with SIGNOFF PASS for the slices and for the rings. Its
characteriser steps at most 2.5 ps under 0.01 pF of load and 10 ps above, and measures each pin in
every state of the other inputs, so the characterisation took 484.5 s of ngspice CPU time (8.1
core-minutes, 243.8 s wall), against 279.6 s in the run of 29a6616, and pytest, with the tests that
re-simulate the Liberty, reported 591 s against 407 s. The slices took 278.4 CPU-s, the block's flow
246.5 s and the nine ring flows 287.7 s by their logs. Counted from the start of the run, the last GDS
was written at 200 s, the Liberty at 452 s, the block's final database at 958 s and the two sign-off
reports at 1546 s and 1885 s. During its first six minutes a sign-off of the slices ran on six other
cores of the machine.

The nine ring flows logged 655 CPU-s in their steps. In the CI run of c4834c4, the same flows logged
655 s, of which detailed routing took 238 s, global routing 226 s (most of it pin access), CTS 53 s
with no clock to build, the GDS merge 37 s and the final report 23 s. The steps do not log the
flow's own make, Yosys canonicalisation and the start of each OpenROAD run. Outside CI, the same nine
flows took 1134 CPU-s by `time` against 707 s in their logs, about 1.6 times as much, hence about
17.5 core-minutes here. In the rings' sign-off, the 18 testbench runs took 786 s by their own times,
two at a time. pex took 139 s, lvs 85 s and drc 40 s by their own times, and the enable fault, which
reruns one flow and one testbench, 122 s.

The CI run of c4834c4, before `make test` waited for the Liberty, took 52.6 minutes. There the ring
flows shared the cores with the characterisation, which ended 20.6 minutes into the run instead of
13.4, and pytest then ran with one core idle. During its first 25 minutes another CI run and our own
probes ran on other cores of the machine.

In the CI run of commit 2511429, the machine ran more slowly than on the day of bb4826a, at the same
code. The generator of commit bb4826a, run on a third core of the same machine during that run, took
139.3 s for elv_einvn_1 against 78.7 s in the CI run of bb4826a, 1.77 times as long. Divided by that
factor, that run would have taken 22.5 minutes of wall time, the slices 7.4 core-minutes and the
block 7.0, which still does not fit its 6.

## Slices

Each slice is solved by one process on one core. `make budget` printed, from the build reports of the
CI runs of b3dfc70, c4834c4 and 2511429:

| slice | candidates tried | CPU (s), b3dfc70 | CPU (s), c4834c4 | CPU (s), 2511429 | budget (s) | |
|---|---|---|---|---|---|---|
| elv_inv_1 | 1 | 5.8 | 3.6 | 5.0 | 120 | within |
| elv_einvn_1 | 2 | 118.6 | 102.9 | 137.8 | 120 | within |
| elv_ebufn_1 | 2 | 138.4 | 130.0 | 158.4 | 120 | over |
| elv_mux2_1 | 3 | 157.0 | 131.6 | 183.8 | 120 | over |
| elv_muxi2_1 | 1 | 245.9 | 205.4 | 298.9 | 120 | over |
| library | | 665.7 | 573.5 | 783.9 | 720 | within |

The slices are the same in all three runs, and the machine was slower on the day of 2511429. In the run of
2511429 only elv_muxi2_1 was over its budget once the speed of the machine was taken out (298.9 s over
1.77 is about 169 s). elv_mux2_1 spends a good part of its time proving two 3.84 um placements
unroutable before its first 4.32 um placement routes. The row `elvane:ci_budget:cells` in
signoff/pending holds the slices open with these figures.

We profiled it again outside CI, at commits 2e1cac5 and 35a1f1b, one solve on each of two cores at the
same time while the machine's other cores ran other work, so the seconds are longer than in CI. Both
give the same placement and routing.

| step | units at 35a1f1b | CPU (s) at 2e1cac5 | CPU (s) at 35a1f1b |
|---|---|---|---|
| placement, seven stages | 25.2 | 77.0 | 78.0 |
| routing model, built in Python | | 16.0 | 16.3 |
| first routing | 8.7 | 59.5 | 59.1 |
| polish | 15.1 | 108.2 | 106.0 |
| one stage over the whole model | 2.2 | 31.9 | 16.9 |
| the slice | | 293.1 | 276.8 |

- Loading the whole model is not what makes the polish slow. At commit 833e3b5 a polish held to 0 units
  took 19.7 s for its 45 neighbourhoods, about 0.44 s each. The rest is search, at about 5 s a unit, in
  the 26 neighbourhoods that run to their 0.5-unit limit.
- A trial on top of commit 2e1cac5, not committed, cut each neighbourhood's model down to the nets of the
  group, with the other nets fixed and propagated in Python. It proved 51 of 54 neighbourhoods optimal in
  5.3 units instead of 15.3, but building the models took as long as the search that they saved, and the
  routing cost came out 204 higher, so the polish does not use them.
- At commit 833e3b5, presolve of the whole model took 22 of the 26 s of the last stage and left it 0.2
  units of search. That stage now runs without presolve. It keeps the layout of every slice but elv_inv_1, which takes another
  routing of the same cost, and its bound is weaker (599770 against 788002 for elv_muxi2_1).
- The wiring stage, both row orders and the spread stage of the placement each run to their 5-unit
  limits, and placement is now the largest step after the polish.

The CPU time of one slice moves with the load on the machine, at the same deterministic work and the
same layout. elv_muxi2_1 took 120.2, 162.5, 175.3, 147.8, 185.9 and 152.1 s in the CI runs of commits
6569cd3, 7d5e009, b4dd22d, 0f2a12e, 1a7c955 and 2505b5d, and 184.4 s in that of bb4826a.

## Routed block

The flow does not fit its 6 core-minutes. In the CI run of 2511429 it took 740 core-s, of which the
global route step took 241 s and the detailed route step 468 s, and most of both is pin access. The
flow's logs warn of no pin without an access point (DRT-0073). In the CI run of bb4826a, with the abstracts before the changes
below, it had taken 573 core-s on the faster machine of that day, which by the factor above would be
about 1010 core-s on this one. The row `elvane:ci_budget:block` in signoff/pending holds it open.

### Pin access

The slices' abstracts made pin access cost far more than the kit's. Each LEF now writes a strap on a
pin's own net as part of that pin, with its Via1, and gives each OBS the fewest rectangles that cover
the metal of the other nets. A Metal1 rectangle reaches past the metal only where it blocks no Via1
that the router could place on a pin today, so no pin loses access. The routing model also pays for
each offset of the Metal2 tracks at which a track crosses the strip of an input pin but the net has
no Via1 site clear of the other nets' straps. The project README gives the rules of both, under
Slices.

We measured pin access alone with block/probe/pin_access.tcl, which places 64 instances of one master,
eight abutted in each of eight rows (R0 and MX), so that all seven track offsets occur, gives each pin
a net of its own and runs `pin_access` on one thread:

```
FLOW_HOME=/opt/orfs/flow PROBE_MASTER=elv_mux2_1 PROBE_LEFS=lef/elv_mux2_1.lef \
    openroad -exit -no_init block/probe/pin_access.tcl
```

These runs, and the block runs below, were made outside CI on two cores of a shared machine with
other solvers running beside them. There the flow of commit 2e1cac5, whose slices are those of
bb4826a, took 824 core-s against 573 s in CI, so the figures compare with each other and not with
the table at the top. Commit e434ae0 counted the track cost at every offset, including those at
which no track crosses the pin, and 5388eb9 counts it only where a track crosses the pin's strip.
The first lengthened the input of elv_inv_1 and gave it a strap to reach more offsets, so it was
replaced.

| abstract | elv_mux2_1 (s) | elv_ebufn_1 (s) | elv_muxi2_1 (s) |
|---|---|---|---|
| 2e1cac5, as committed | 396 | 125 | |
| 2e1cac5 routing, the strap on X in the pin of X, OBS as before | 289 | | |
| 2e1cac5 routing, and Metal1 OBS as the fewest rectangles that block no legal Via1 | 103 | | |
| e434ae0, as committed | 75 | 113 | 93 |
| 5388eb9, as committed | 116 to 134 | 89 | 110 |
| the kit's sg13g2_mux2_1 | 25 to 29 | | |

Two runs of the same abstract differed by up to 16 % with the load on the machine. Without any
Metal1 OBS (an abstract that hides metal, so a diagnosis only) the probe took 44 s for elv_mux2_1
and 27 s for elv_ebufn_1. It takes 157 s for the kit's sg13g2_dfrbp_1, of which the block has 32.
The Metal1 OBS of elv_ebufn_1 at e434ae0 cost 96 s instead of 113 s when written as non-overlapping
rectangles of the same area, so the router pays for overlaps, but the fewest rectangles overlap.
Choosing, among the fewest, those of least area gave 110 s and was not kept. The routing of a slice
moves these figures as much as its abstract does.

The flow of the block, with its CPU time summed from its logs:

| commit | flow (core-s) | global route step | detailed route step | pins without access point |
|---|---|---|---|---|
| 2e1cac5 | 824 | 305 | 496 | 0 |
| e434ae0 | 674 | 254 | 390 | 0 |
| 5388eb9 | 588 | 237 | 324 | 0 |

Pin access in the global route step took 300, 249 and 232 CPU-s. With the slices of both changes
merged, the flow took 740 core-s in the CI run of 2511429 (first section), so the block still does
not fit its 6 core-minutes. In the probe, the kit's flip-flop now costs more than any of
our slices.

For each input pin, `python -m elvane.access` counts the offsets, of seven, at which at least one
Metal2 track over the pin is usable:

| slice | pin | 2e1cac5 | 5388eb9 |
|---|---|---|---|
| elv_inv_1 | A | 4 | 4 |
| elv_einvn_1 | A, TE_B | 3, 4 | 4, 5 |
| elv_ebufn_1 | A, TE_B | 4, 4 | 4, 4 |
| elv_mux2_1 | A0, A1, S | 6, 3, 7 | 6, 3, 7 |
| elv_muxi2_1 | A0, A1, S | 4, 5, 4 | 4, 5, 3 |

S of elv_mux2_1 keeps one usable track at each offset, now of three or four tracks over it instead of
five or six. A1 has none at four offsets in either routing, since the straps of A1N and X stand less
than 0.41 um, centre to centre, from every track over its Metal1 at those offsets.

No slice got wider, and no slice's switching nets got longer. The wire lengths (nm) from the build
reports of 2e1cac5 and 5388eb9:

| slice | switching nets | input nets |
|---|---|---|
| elv_inv_1 | 1840, 1840 | A 1630, 1630 |
| elv_einvn_1 | 11210, 11125 | A 3005, 2785; TE_B 3925, 4395 |
| elv_ebufn_1 | 20680, 20575 | A 2340, 2380; TE_B 3500, 3500 |
| elv_mux2_1 | 21915, 20415 | A0 2425, 2425; A1 2210, 2340; S 5875, 5610 |
| elv_muxi2_1 | 24065, 23895 | A0 2870, 2870; A1 2870, 2870; S 4520, 4700 |

The Liberty files of commit 2511429 were characterised from the merged layouts.

The track cost makes the routing model about 12 % larger in constraints (151943 to 170818 for
elv_mux2_1). Solved side by side on this machine with the model of e434ae0, which has the same size,
elv_mux2_1 took 159.1 s at 2e1cac5 and 179.8 s, and elv_muxi2_1 248.5 s and 252.6 s. In the CI run
of 2511429, elv_mux2_1 took 183.8 s, about 104 s at the speed of the CI run of bb4826a.

## Faults

Each fault rebuilds only the slice that it targets. The spacing fault solves and draws elv_inv_1
again, the enable fault and the layout fault of the mux only redraw elv_einvn_1 and elv_mux2_1 from
their solutions, and the schematic fault of the mux solves elv_mux2_1 again.

# CI budget

CI must finish within 60 minutes on a 2-core machine, and the plan gives each stage a budget in
core-minutes. The figures below come from one run of `.ci/run` on a fresh clone of commit 2505b5d, with
an empty HOME and the work pinned to two cores (`taskset -c 0,1`), while the machine ran no other
solver. `.ci/run` builds two targets at a time (`make -j2`), the characteriser runs two ngspice
processes at once, and the sign-off runs with `-j 2`.

| step | command | measured | budget (core-minutes) |
|---|---|---|---|
| the whole of CI | `.ci/run` | 872 s wall, rc 0 | 100 |
| generate slices | `make -j2 cells` | 396.1 core-s (6.6 core-minutes), the sum of the slices below | 12, and 2 for any one slice |
| characterise, three corners | `make lib` | 472.1 core-s of ngspice (7.9 core-minutes), 239.7 s wall | 15 |
| unit tests | `pytest -q` | 184 s wall, as pytest reports it; two of its tests solve a slice again (elv_einvn_1, and elv_mux2_1 with S and A0 swapped) | 6 with the environment |
| sign-off of the slices, with faults | `signoff run -j 2 signoff/slices.toml` | its longest checks: faults 112 s, arcs 54 s, logic 41 s, abutment 36 s, drc 19 s | 25 |

The characterisation time is the CPU time of the ngspice processes as `make lib` printed it. The
environment and the sign-off were not timed on their own in this run; their share is what is left of
the whole run after generation, characterisation and the unit tests. The faults check takes longest,
because the schematic fault of elv_mux2_1 solves that slice again from the patched schematic.

Each slice is solved by one process on one core. `make budget` printed, from the build reports of the
same run:

| slice | candidates tried | CPU (s) | budget (s) | |
|---|---|---|---|---|
| elv_inv_1 | 1 | 3 | 120 | within |
| elv_einvn_1 | 2 | 71 | 120 | within |
| elv_ebufn_1 | 2 | 78.6 | 120 | within |
| elv_mux2_1 | 3 | 91.4 | 120 | within |
| elv_muxi2_1 | 1 | 152.1 | 120 | over |
| library | | 396.1 | 720 | within |

The library fits its 12 core-minutes, and every slice but elv_muxi2_1 fits the 2 core-minutes of a
slice. elv_mux2_1 spends about 50 s proving two 3.84 um placements unroutable before its first
4.32 um placement routes. elv_muxi2_1 does not fit: its one candidate spends about 9 units finding a
first routing and about 15 units in its polish neighbourhoods, each of which loads the whole model of
64 thousand variables again. A profile of one solve outside CI put 134 of its 155 s in the CP-SAT
solves and about 20 s in building the models in Python. The row `elvane:ci_budget:cells` in
signoff/pending holds it open with these figures.

The CPU time of one slice moves with the load on the machine, at the same deterministic work and the
same layout. elv_muxi2_1 took 120.2, 162.5, 175.3, 147.8 and 185.9 s in the CI runs of commits
6569cd3, 7d5e009, b4dd22d, 0f2a12e and 1a7c955, and 152.1 s in that of 2505b5d.

Each fault rebuilds only the slice that it targets. The spacing fault solves and draws elv_inv_1
again, the enable fault and the layout fault of the mux only redraw elv_einvn_1 and elv_mux2_1 from
their solutions, and the schematic fault of the mux solves elv_mux2_1 again.

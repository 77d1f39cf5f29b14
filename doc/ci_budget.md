# CI budget

CI must finish within 60 minutes on a 2-core machine, and the plan gives each stage a budget in
core-minutes. The figures below come from one run of `.ci/run` on a fresh clone of commit 1a7c955, with
an empty HOME and the work pinned to two cores (`taskset -c 0,1`), while the machine ran no other
solver. `.ci/run` builds the slices two at a time (`make -j2`) and signs off with `-j 2`.

| step | command | measured | budget (core-minutes) |
|---|---|---|---|
| the whole of CI | `.ci/run` | 678 s wall, rc 0 | 100 |
| generate slices | `make -j2 cells` | 484.2 core-s (8.1 core-minutes), the sum of the slices below | 12, and 2 for any one slice |
| unit tests | `pytest -q` | 179 s wall, as pytest reports it; two of its tests solve a slice again (elv_einvn_1, and elv_mux2_1 with S and A0 swapped) | 6 with the environment |
| sign-off of the slices, with faults | `signoff run -j 2 signoff/slices.toml` | its longest checks: faults 138 s, logic 31 s, abutment 29 s, drc 20 s | 25 |

The environment and the sign-off were not timed on their own in this run; their share is what is left
of the whole run after generation and the unit tests. The faults check takes longest, because the
schematic fault of elv_mux2_1 solves that slice again from the patched schematic.

Each slice is solved by one process on one core. `make budget` printed, from the build reports of the
same run:

| slice | candidates tried | CPU (s) | budget (s) | |
|---|---|---|---|---|
| elv_inv_1 | 1 | 3.4 | 120 | within |
| elv_einvn_1 | 2 | 84 | 120 | within |
| elv_ebufn_1 | 2 | 99.4 | 120 | within |
| elv_mux2_1 | 3 | 111.5 | 120 | within |
| elv_muxi2_1 | 1 | 185.9 | 120 | over |
| library | | 484.2 | 720 | within |

The library fits its 12 core-minutes, and every slice but elv_muxi2_1 fits the 2 core-minutes of a
slice. elv_mux2_1 spends about 50 s proving two 3.84 um placements unroutable before its first
4.32 um placement routes. elv_muxi2_1 does not fit: its one candidate spends about 9 units finding a
first routing and about 15 units in its polish neighbourhoods, each of which loads the whole model of
64 thousand variables again. The row `elvane:ci_budget:cells` in signoff/pending holds it open with
these figures.

The CPU time of one slice moves with the load on the machine, at the same deterministic work and the
same layout. elv_muxi2_1 took 120.2, 162.5, 175.3 and 147.8 s in the CI runs of commits 6569cd3,
7d5e009, b4dd22d and 0f2a12e, and 185.9 s in that of 1a7c955, where it shared the two cores with
elv_mux2_1. elv_mux2_1 took 87.7 s in a run of `make -j5 cells` outside CI on this 8-core machine,
against 111.5 s here.

Each fault rebuilds only the slice that it targets. The spacing fault solves and draws elv_inv_1
again, the enable fault and the layout fault of the mux only redraw elv_einvn_1 and elv_mux2_1 from
their solutions, and the schematic fault of the mux solves elv_mux2_1 again.

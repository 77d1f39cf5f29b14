# CI budget

CI must finish within 60 minutes on a 2-core machine, and the plan gives each stage a budget in
core-minutes. The figures below come from one run of `.ci/run` on a fresh clone of commit 0f2a12e, with
an empty HOME and the work pinned to two cores (`taskset -c 0,1`), while the machine ran no other
solver. `.ci/run` builds the slices two at a time (`make -j2`) and signs off with `-j 2`.

| step | command | measured | budget (core-minutes) |
|---|---|---|---|
| the whole of CI | `.ci/run` | 423 s wall, rc 0 | 100 |
| generate slices | `make -j2 cells` | 333.4 core-s (5.6 core-minutes), the sum of the slices below | 12, and 2 for any one slice |
| unit tests | `pytest -q` | 94 s wall, as pytest reports it; one of its tests solves elv_einvn_1 again | 6 with the environment |
| sign-off of the slices, with faults | `signoff run -j 2 signoff/slices.toml` | its longest checks: faults 30 s, logic 31 s, drc 22 s | 25 |

The environment and the sign-off were not timed on their own in this run; their share is what is left
of the whole run after generation and the unit tests.

Each slice is solved by one process on one core. `make budget` printed, from the build reports of the
same run:

| slice | candidates tried | CPU (s) | budget (s) | |
|---|---|---|---|---|
| elv_inv_1 | 1 | 3.6 | 120 | within |
| elv_einvn_1 | 2 | 84 | 120 | within |
| elv_ebufn_1 | 2 | 98 | 120 | within |
| elv_muxi2_1 | 1 | 147.8 | 120 | over |
| library | | 333.4 | 720 | within |

The library fits its 12 core-minutes, and elv_inv_1, elv_einvn_1 and elv_ebufn_1 fit the 2
core-minutes of a slice. elv_muxi2_1 does not: its one candidate spends 8.7 units finding a first
routing and 15.3 units in 54 polish neighbourhoods, each of which loads the whole model of 64 thousand
variables again. The row `elvane:ci_budget:cells` in signoff/pending holds it open with these figures.

The CPU time of one slice moves with the load on the machine, at the same deterministic work and the
same layout. In two runs of `make -j4 cells` outside CI, with the four slices solved at once on this
8-core machine and the limits of commit 6569cd3, elv_muxi2_1 took 166 and 132.7 s, elv_ebufn_1 85 and
71.4 s and elv_einvn_1 73 and 59.6 s. The CI runs of commits 6569cd3, 7d5e009 and b4dd22d, at the same limits, measured elv_muxi2_1 at
120.2, 162.5 and 175.3 s.

The two faults rebuild only the slice that each targets: the spacing fault solves and draws elv_inv_1
again, and the enable fault only redraws elv_einvn_1 from its solution.

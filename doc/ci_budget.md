# CI budget

CI must finish within 60 minutes on a 2-core machine, and the plan gives each stage a budget in
core-minutes. The figures below come from one run of `.ci/run` on a fresh clone of commit 76eb353, with
an empty HOME and the work pinned to two cores (`taskset -c 0,1`), on a machine that ran nothing else
heavy at the time. `.ci/run` builds the slices two at a time (`make -j2`) and signs off with `-j 2`.

| step | command | measured | budget (core-minutes) |
|---|---|---|---|
| the whole of CI | `.ci/run` | 457 s wall, rc 0 | 100 |
| generate slices | `make -j2 cells` | 375 core-s (6.3 core-minutes), the sum of the slices below | 12, and 2 for any one slice |
| unit tests | `pytest -q` | 130 s wall, as pytest reports it; one of its tests solves elv_einvn_1 again | 6 with the environment |
| sign-off of the slices, with faults | `signoff run -j 2 signoff/slices.toml` | its longest checks: faults 25 s, abutment 25 s, logic 28 s | 25 |

The environment and the sign-off were not timed on their own in this run; their share is what is left
of the whole run after generation and the unit tests.

Each slice is solved by one process on one core. `make budget` printed, from the build reports of the
same run:

| slice | candidates tried | CPU (s) | budget (s) | |
|---|---|---|---|---|
| elv_inv_1 | 1 | 3 | 120 | within |
| elv_einvn_1 | 2 | 105 | 120 | within |
| elv_ebufn_1 | 2 | 127 | 120 | over |
| elv_muxi2_1 | 1 | 140 | 120 | over |
| library | | 375 | 720 | within |

The library fits its 12 core-minutes, and elv_inv_1 and elv_einvn_1 fit the 2 core-minutes of a slice.
elv_ebufn_1 and elv_muxi2_1 do not: the row `elvane:ci_budget:cells` in signoff/pending holds them open
with these figures. In both, the quick routing stage ends UNKNOWN on the kept candidate, the first stage
finds a routing in 4.5 and 8.7 units, and the wire stage then runs to its 10 units. A deterministic unit
cost about 5 s of CPU time in these two models. A profile of `build.solve("elv_ebufn_1")` at the same
limits, made outside CI before commit 95b041a, put 100 of its 120 s in CP-SAT and 19 s in building the
two routing models.

The two faults rebuild only the slice that each targets: the spacing fault solves and draws elv_inv_1
again, and the enable fault only redraws elv_einvn_1 from its solution.

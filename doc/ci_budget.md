# CI budget

CI must finish within 60 minutes on a 2-core machine, and the plan gives each stage a budget in
core-minutes. Every figure below was measured on this machine on a fresh clone of commit 3008b1b with an
empty HOME, by the commands in the second column run one after the other with the work pinned to two
cores (`taskset -c 2,3`). Generation runs the slices two at a time (`make -j2`), and the sign-off uses
`-j 2`.

| step | command | wall time (s) | core-minutes used | budget (core-minutes) |
|---|---|---|---|---|
| Python environment | `make venv` | 19 | 0.3 | 6 with the unit tests |
| generate slices | `make -j2 cells` | 148 | 4.6 | 12, and 2 for any one slice |
| unit tests | `pytest -q` | 23 | 0.4 | 6 with the environment |
| sign-off of the slices, with faults | `signoff run -j 2 signoff/slices.toml` | 40 | at most 1.3 | 25 |

Each slice is solved by one process on one core. Its CPU time, from the build report of the same run:

| slice | CPU time (s) | budget (s) |
|---|---|---|
| elv_inv_1 | 3 | 120 |
| elv_einvn_1 | 146 | 120 |
| elv_ebufn_1 | 125 | 120 |

The library fits its 12 core-minutes, but elv_einvn_1 and elv_ebufn_1 are over the 2 core-minutes of
a slice. Both prove two placements at the least width unroutable before the third routes, and the
routed candidate then runs its wire, contacts and tie-break stages to their deterministic-time limits.
The row `elvane:ci_budget:cells` in signoff/pending holds these figures open.

The two faults now rebuild only the slice that each targets, so together they took 21 s of the
sign-off: the spacing fault solves and draws elv_inv_1 again, and the enable fault only redraws
elv_einvn_1 from its solution.

The whole of `.ci/run` at commit 3008b1b, on a clean clone with two cores (`taskset -c 0,1`) and an
empty HOME, took 214 s and passed. It ran at the same time as the step-by-step run above, on other
cores of the same machine.

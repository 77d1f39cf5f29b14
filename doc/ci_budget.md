# CI budget

CI must finish within 60 minutes on a 2-core machine, and the plan gives each stage a budget in
core-minutes. Every figure below was measured on this machine with the work pinned to two cores
(`taskset -c 0,1`), on a fresh clone of commit af56847 with an empty HOME, one step after the other, by
the commands in the second column. Later commits up to 7aa0c64 left the layouts and the LEF unchanged. Generation runs both slices at once (`make -j2`), and the sign-off uses `-j 2`.

| step | command | wall time (s) | core-minutes used | budget (core-minutes) |
|---|---|---|---|---|
| Python environment | `make venv` | 27 | 0.5 | about 10 with the unit tests |
| generate slices | `make -j2 cells` | 197 | 3.4 | 2 |
| unit tests | `pytest -q` | 14 | 0.2 | about 10 with the environment |
| sign-off of the slices, with faults | `signoff run -j 2 signoff/slices.toml` | 377 | at most 12.6 | 25 |

Generation is over its budget. elv_inv_1 takes seconds, and elv_einvn_1 takes all of the 197 s on one
core: its two placements at 3.36 um are proved unroutable first, and the routing model of the 3.84 um
placement then runs its wire, contacts and tie-break stages to their deterministic-time limits. The
core-minutes count elv_einvn_1's one core for the whole time and the short inverter run on the other.
The row `elvane:ci_budget:cells` in signoff/pending holds this figure open.

The sign-off spent 330 s on its two faults, because the spacing fault places and routes both slices
again in a copy of the project, and the copy installs its own Python environment. Within the same run,
drc took 30 s, abutment 45 s and logic 33 s, side by side.

The whole of `.ci/run` at commit 7aa0c64, on a clean clone with two cores and an empty HOME, took
10 min 42 s and passed.

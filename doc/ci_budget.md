# CI budget

CI must finish within 60 minutes on a 2-core machine, and the plan gives each stage a budget in
core-minutes. Every figure below was measured on this machine with the work pinned to two cores
(`taskset -c 0,1`), on a fresh clone with an empty HOME, one step after the other, by the commands in
the first column. Generation runs both slices at once (`make -j2`), and the sign-off uses `-j 2`.

| step | command | wall time (s) | budget (core-minutes) |
|---|---|---|---|
| Python environment | `make venv` | 24 | (installation, about 10 in all with the unit tests) |
| generate slices | `make -j2 cells` | 149 | 2 |
| unit tests | `pytest -q` | 8 | (see above) |
| sign-off of the slices, with faults | `signoff run -j 2 signoff/slices.toml` | 195 | 25 |

The whole of `.ci/run` took 5 min 31 s on two cores in a separate run.

Generation took 149 s of wall time on two cores. Almost all of it is elv_einvn_1, whose placement
candidates are tried one after the other on one core while elv_inv_1 finishes in seconds, so the
stage used about 2.5 core-minutes against its budget of 2. The sign-off spent 171 s on its two faults,
because the spacing fault places and routes both slices again in a copy of the project.

Within the sign-off, drc took 23 s, abutment 17 s and logic 19 s, running side by side.

# CI time

The wall and CPU time of every CI stage are recorded here. Time is recorded and never gated, so a slow stage does not fail CI. The budget is counted in core-minutes for a 2-core machine. `.ci/run` prints the times of its own stages at the end of every run and writes them to `build/ci/stages.txt`.

The figures below come from commit 6cf904b on an 8-core machine. The whole runs are `bash .ci/run` in a fresh clone with an empty HOME, once as it is and once under `taskset -c 0,1`. The stages of `make test` were timed one by one with `/usr/bin/time make TARGET` in the same clone after CI had built its `.venv`. CPU is user plus system time.

| stage | command | wall s | CPU s | wall s, 2 cores | CPU s, 2 cores |
|---|---|---|---|---|---|
| install | `.ci/run` stage install (venv and pip) | 37 | 36 | 35 | 34 |
| build netlists and layouts | `make all` | 8.7 | 8.7 | 9.0 | 9.0 |
| pytest | `make pytest` (46 tests) | 12.1 | 12.1 | 12.7 | 12.7 |
| signoff run | `make signoff` (DRC, LVS, extraction of six cells) | 7.0 | 13.2 | 8.9 | 12.6 |
| make test | `.ci/run` stage make test | 28 | 34 | 31 | 34 |
| whole run | `bash .ci/run` | 65 | 70 | 66 | 68 |

Every stage is far inside its line of the budget in the architecture, because this release has no device sweeps, no benches and no faults.

## Does signoff spread its runs over the cores

Partly. The six cells' DRC, LVS and extraction took 13.2 s of CPU in 7.0 s of wall time on 8 cores and 12.6 s in 8.9 s on two, so signoff runs some of its tools side by side. This release has no bench, so the measurement with the first bench, which the budget needs, has not been made yet.

# CI time

The wall and CPU time of every CI stage are recorded here. Time is recorded and never gated, so a slow stage does not fail CI. The budget is counted in core-minutes for a 2-core machine. `.ci/run` prints the times of its own stages at the end of every run and writes them to `build/ci/stages.txt`.

The figures below come from commit 63d59bb on an 8-core machine. The whole runs are `bash .ci/run` in a fresh clone beside the shared folder with an empty HOME, once as it is and once under `taskset -c 0,1`. The parts of `make test` were then timed one by one with `/usr/bin/time` in the same clone, `make all` and `make pytest` as they are and `signoff run signoff/frontend12.toml` on its own (the make target `signoff` rebuilds the cells first). CPU is user plus system time.

| stage | command | wall s | CPU s | wall s, 2 cores | CPU s, 2 cores |
|---|---|---|---|---|---|
| install | `.ci/run` stage install (Debian check, venv, pip) | 37 | 35 | 36 | 35 |
| build netlists and layouts | `make all` | 8.8 | 8.8 | 9.1 | 9.1 |
| pytest | `make pytest` (48 tests, one ngspice run) | 19.0 | 18.9 | 21.7 | 21.6 |
| signoff run | `signoff run signoff/frontend12.toml` (DRC, LVS, extraction and rebuilt views of six cells) | 6.6 | 12.3 | 8.3 | 12.0 |
| make test | `.ci/run` stage make test | 39 | 44 | 39 | 43 |
| whole run | `bash .ci/run` | 76 | 79 | 75 | 78 |

Every stage is far inside its line of the budget in the architecture, because this release has no device sweeps, no benches and no faults.

## Does signoff spread its runs over the cores

Partly. The six cells' checks took 12.3 s of CPU in 6.6 s of wall time on 8 cores and 12.0 s in 8.3 s on two, so signoff runs some of its tools side by side. This release has no bench, so the measurement with the first bench, which the budget needs, has not been made yet.

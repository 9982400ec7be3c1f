# CI time

The wall and CPU time of every CI stage are recorded here. Time is recorded and never gated, so a slow stage does not fail CI. The budget is counted in core-minutes for a 2-core machine. `.ci/run` prints the times of its own stages at the end of every run and writes them to `build/ci/stages.txt`.

The figures below come from commit a9f9f8a on an 8-core machine. The whole runs are `bash .ci/run` in a fresh clone beside the shared folder with an empty HOME, once as it is and once under `taskset -c 0,1`. The parts of `make test` were then timed one by one with `/usr/bin/time` in the same clones, each part as a make target except `signoff run signoff/frontend12.toml`, which was run on its own because the make target `signoff` rebuilds the cells first. CPU is user plus system time.

| stage | command | wall s | CPU s | wall s, 2 cores | CPU s, 2 cores |
|---|---|---|---|---|---|
| install | `.ci/run` stage install (Debian check, venv, pip) | 20 | 20 | 22 | 21 |
| device sweeps, cold cache | `make devices` after `rm -rf build/devices` (70 tables, 14 ngspice runs) | 6.3 | 30.1 | 13.8 | 25.8 |
| device sweeps, warm cache | `make devices` again (70 tables read back) | 1.0 | 1.7 | 0.9 | 1.0 |
| build netlists and layouts | `make all` with a warm device cache | 8.2 | 10.6 | 7.8 | 8.1 |
| pytest | `make pytest` (172 tests, 2 of them listed misses, 14 ngspice runs) | 19.4 | 20.8 | 16.9 | 17.6 |
| signoff run | `signoff run signoff/frontend12.toml` (DRC, LVS, extraction and rebuilt views of seven cells) | 4.8 | 9.7 | 5.6 | 9.0 |
| make test | `.ci/run` stage make test (cold device cache) | 36 | 66 | 48 | 64 |
| whole run | `bash .ci/run` | 56 | 86 | 70 | 85 |

The device sweeps, sizing, netlists and layout have 8 core-minutes in the budget of the architecture, and this release spends about 0.7 of them (sweeps, netlists and layouts together). The pytest line has 10 and spends about 0.3. The runner puts one ngspice run on each core, one thread a run, so the cold sweeps take about half the wall time on 8 cores that they take on two.

## Does signoff spread its runs over the cores

Partly. The seven cells' checks took 9.7 s of CPU in 4.8 s of wall time on 8 cores and 9.0 s in 5.6 s on two, so signoff runs some of its tools side by side. This release has no bench, so the measurement with the first bench, which the budget needs, has not been made yet.

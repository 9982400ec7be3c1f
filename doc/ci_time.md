# CI time

The wall and CPU time of every CI stage are recorded here. Time is recorded and never gated, so a slow stage does not fail CI. The budget is counted in core-minutes for a 2-core machine. `.ci/run` prints the times of its own stages at the end of every run and writes them to `build/ci/stages.txt`.

The figures below come from commit 42872bb on an 8-core machine. The whole runs are `bash .ci/run` in a fresh clone beside the shared folder with an empty HOME, once as it is and once under `taskset -c 0,1`. The parts of `make test` were then timed one by one with `/usr/bin/time` in the second clone, each part as a make target under `taskset -c 0-7` and under `taskset -c 0,1`, except `signoff run signoff/frontend12.toml`, which was run on its own because the make target `signoff` rebuilds the cells first. CPU is user plus system time.

| stage | command | wall s | CPU s | wall s, 2 cores | CPU s, 2 cores |
|---|---|---|---|---|---|
| install | `.ci/run` stage install (Debian check, venv, pip) | 21 | 21 | 27 | 26 |
| device sweeps, cold cache | `make devices` after `rm -rf build/devices build/sizing` (70 tables, 14 ngspice runs) | 5.9 | 30.1 | 14.5 | 26.7 |
| device sweeps, warm cache | `make devices` again (70 tables read back) | 1.4 | 3.0 | 1.3 | 1.5 |
| sizing | `make sizing` (the device tables read back twice, the MiM data of 7 corners built once, `frontend12` and `frontend10` sized) | 11.7 | 17.6 | 13.2 | 14.6 |
| build sizing, netlists and layouts | `make all` with warm device and MiM caches | 20.7 | 28.4 | 18.9 | 20.0 |
| pytest | `make pytest` (511 tests, 4 of them listed misses) | 48.2 | 50.1 | 42.8 | 43.9 |
| signoff run | `signoff run signoff/frontend12.toml` (DRC, LVS, extraction and rebuilt views of seven cells) | 5.5 | 11.7 | 5.4 | 8.2 |
| area comparison | `make area` (predicted cell areas against signoff's) | 1.0 | 2.6 | 0.8 | 1.0 |
| make test | `.ci/run` stage make test (cold device cache) | 77 | 120 | 86 | 103 |
| whole run | `bash .ci/run` | 99 | 141 | 113 | 129 |

The device sweeps, sizing, netlists and layout have 8 core-minutes in the budget of the architecture, and this release spends about 0.9 of them (cold sweeps, sizing, netlists and layouts together). The pytest line has 10 and spends about 0.8. The pytest time grew from 22 s to about 45 s of CPU with this release, mostly from the sizing tests, which size `frontend12`, `frontend10` and an infeasible case from the cached device data, and from the MiM decks and Magic extractions of the new tests. The runner puts one ngspice run on each core, one thread a run, so the cold sweeps take less than half the wall time on 8 cores that they take on two.

A last `bash .ci/run` in a fresh clone at commit 83ed420, which added one sizing test and this record to 42872bb, was green in 95 s of wall time and 136 s of CPU on 8 cores (install 23 s, make test 72 s). The run at commit 42235b0, which added only that sentence, was green in 104 s of wall time and 145 s of CPU on 8 cores (install 25 s, make test 79 s).

The earlier record, from commit 0a196ec before the sizing, had a whole run of 53 s (8 cores) and 61 s (2 cores).

## Does signoff spread its runs over the cores

Partly. The seven cells' checks took 10.7 s of CPU in 4.9 s of wall time on 8 cores and 9.0 s in 5.8 s on two, so signoff runs some of its tools side by side. This release has no bench, so the measurement with the first bench, which the budget needs, has not been made yet.

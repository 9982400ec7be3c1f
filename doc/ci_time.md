# CI time

The wall and CPU time of every CI stage are recorded here. Time is recorded and never gated, so a slow stage does not fail CI. The budget is counted in core-minutes for a 2-core machine. `.ci/run` prints the times of its own stages at the end of every run and writes them to `build/ci/stages.txt`.

The figures below come from commit 6a3fc4e on an 8-core machine. The whole runs are `bash .ci/run` in a fresh clone beside the shared folder with an empty HOME, once as it is and once under `taskset -c 0,1`. The parts of `make test` were then timed one by one with `/usr/bin/time` in the second clone, each part as a make target under `taskset -c 0-7` and under `taskset -c 0,1`, except `signoff run signoff/frontend12.toml`, which was run on its own because the make target `signoff` rebuilds the cells first. CPU is user plus system time.

| stage | command | wall s | CPU s | wall s, 2 cores | CPU s, 2 cores |
|---|---|---|---|---|---|
| install | `.ci/run` stage install (Debian check, venv, pip) | 21 | 20 | 19 | 19 |
| device sweeps, cold cache | `make devices` after `rm -rf build/devices build/sizing` (77 tables, 14 ngspice runs) | 5.9 | 27.2 | 13.2 | 24.5 |
| device sweeps, warm cache | `make devices` again (77 tables read back) | 1.3 | 1.3 | 1.3 | 1.3 |
| sizing | `make sizing` (the MiM data of 7 corners built once, `frontend12` and `frontend10` sized) | 87.5 | 186.5 | 110.5 | 156.4 |
| build sizing, netlists and layouts | `make all` with warm device and MiM caches, which sizes both designs again | 107.0 | 225.3 | 116.5 | 161.6 |
| pytest | `make pytest` (983 tests, 4 of them listed misses) | 219.0 | 344.4 | 240.3 | 299.0 |
| signoff run | `signoff run signoff/frontend12.toml` (DRC, LVS, extraction and rebuilt views of seven cells) | 4.1 | 8.8 | 5.0 | 7.7 |
| area comparison | `make area` (predicted cell areas against signoff's) | 0.7 | 0.7 | 0.7 | 0.7 |
| make test | `.ci/run` stage make test (cold device cache) | 317 | 567 | 393 | 516 |
| whole run | `bash .ci/run` | 338 | 587 | 412 | 535 |

The device sweeps, sizing, netlists and layout have 8 core-minutes in the budget of the architecture, and this release spends about 3.1 of them on two cores (cold sweeps, then sizing, netlists and layouts together). The pytest line has 10 and spends about 5.0 on two cores. The sizing became the largest stage with this release. Each design takes a few hundred transients of one side of the block in the searches of the switches, which fork one worker a core, and pytest sizes `frontend12` once more for its tests, sizes `frontend10`, and sizes the input gate in two copies of the source for the `best_case_ron` test. On 8 cores the searches spend more CPU than on two for the same work. Each parallel step forks up to seven workers there instead of two, and the likely cost is the start of every forked worker, which copies the memory pages that it touches. This was not measured apart.

A last `bash .ci/run` in a fresh clone at commit 8093297, which added only this record to 6a3fc4e, was green in 365 s of wall time and 628 s of CPU on 8 cores (install 20 s, make test 345 s).

Before BLAS was held to one thread (commit 0003301), the sizing spent 307 s of CPU on 8 cores and 188 s on two, and a whole run took 415 s of wall time and 1005 s of CPU on 8 cores (at commit ce945ad) and 511 s and 699 s on two. The earlier record, from commit 42872bb before the switches were sized, had a whole run of 99 s (8 cores) and 113 s (2 cores).

## Does signoff spread its runs over the cores

Partly. The seven cells' checks took 10.7 s of CPU in 4.9 s of wall time on 8 cores and 9.0 s in 5.8 s on two, so signoff runs some of its tools side by side. This release has no bench, so the measurement with the first bench, which the budget needs, has not been made yet.

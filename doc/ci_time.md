# CI time

The wall and CPU time of every CI stage are recorded here. Time is recorded and never gated, so a slow stage does not fail CI. The budget is counted in core-minutes for a 2-core machine. `.ci/run` prints the times of its own stages at the end of every run and writes them to `build/ci/stages.txt`.

The figures below come from commit 0a196ec on an 8-core machine. The whole runs are `bash .ci/run` in a fresh clone beside the shared folder with an empty HOME, once as it is and once under `taskset -c 0,1`. The parts of `make test` were then timed one by one with `/usr/bin/time` in the same clones, each part as a make target except `signoff run signoff/frontend12.toml`, which was run on its own because the make target `signoff` rebuilds the cells first. CPU is user plus system time.

| stage | command | wall s | CPU s | wall s, 2 cores | CPU s, 2 cores |
|---|---|---|---|---|---|
| install | `.ci/run` stage install (Debian check, venv, pip) | 21 | 21 | 20 | 19 |
| device sweeps, cold cache | `make devices` after `rm -rf build/devices` (70 tables, 14 ngspice runs) | 5.8 | 30.1 | 13.4 | 24.8 |
| device sweeps, warm cache | `make devices` again (70 tables read back) | 1.0 | 1.8 | 1.1 | 1.2 |
| build netlists and layouts | `make all` with a warm device cache | 9.1 | 11.4 | 9.0 | 9.4 |
| pytest | `make pytest` (175 tests, 2 of them listed misses, 15 ngspice runs) | 20.6 | 22.1 | 20.8 | 21.7 |
| signoff run | `signoff run signoff/frontend12.toml` (DRC, LVS, extraction and rebuilt views of seven cells) | 4.9 | 10.7 | 5.8 | 9.0 |
| make test | `.ci/run` stage make test (cold device cache) | 32 | 59 | 41 | 56 |
| whole run | `bash .ci/run` | 53 | 80 | 61 | 74 |

The device sweeps, sizing, netlists and layout have 8 core-minutes in the budget of the architecture, and this release spends about 0.6 of them (cold sweeps, netlists and layouts together). The pytest line has 10 and spends about 0.4. The runner puts one ngspice run on each core, one thread a run, so the cold sweeps take less than half the wall time on 8 cores that they take on two.

A last `bash .ci/run` in a fresh clone at commit a159169, which changed only this document, was green in 71 s of wall time and 103 s of CPU on 8 cores (install 28 s, make test 43 s), slower than the table because the machine was busier.

## Does signoff spread its runs over the cores

Partly. The seven cells' checks took 10.7 s of CPU in 4.9 s of wall time on 8 cores and 9.0 s in 5.8 s on two, so signoff runs some of its tools side by side. This release has no bench, so the measurement with the first bench, which the budget needs, has not been made yet.

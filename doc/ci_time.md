# CI time

The wall and CPU time of every CI stage are recorded here. Time is recorded and never gated, so a slow stage does not fail CI. The budget is counted in core-minutes for a 2-core machine. `.ci/run` prints the times of its own stages at the end of every run and writes them to `build/ci/stages.txt`.

## Whole runs

The figures below come from `bash .ci/run` in a fresh clone beside the shared folder with an empty HOME on an 8-core machine, at commits 007f5d8, f3509f5 and e53a103. The parts of `make test` are read from the file times of the run, pytest's own time and the check times in signoff's report. CPU is user plus system time.

| stage | command | wall s, 007f5d8 | wall s, f3509f5 | wall s, e53a103 |
|---|---|---|---|---|
| install | `.ci/run` stage install (Debian check, venv, pip) | 52 | 43 | 30 |
| build | `make all`: device sweeps (cold cache), sizing of both designs, netlists, benches, layouts | about 270 | about 250 | about 260 |
| pytest | `make pytest` (1236 tests at f3509f5, 1293 at e53a103, 5 and 6 of them listed misses) | 965 | 1359, beside signoff | 1260, beside signoff |
| signoff | `signoff run signoff/frontend12.toml -D form=short` | about 1580 | about 2200, beside pytest | about 1480, beside pytest |
| signoff: spec | the short `settling` and `hold` benches at seven corners on the schematic | 634 | 986 | 505 |
| signoff: faults | `m1_quarter_width` and `best_case_ron`, each rebuilt in a copy and judged on the settling row at seven corners | 942 | 1212 | 973 |
| signoff: drc, lvs, pex, rebuilt | seven library cells, the committed netlists and benches | 15 | 19 | 12 |
| make test | `.ci/run` stage make test | 2819 (13579 CPU s) | 2451 (15081 CPU s) | 1741 (11309 CPU s) |
| whole run | `bash .ci/run` | 2871 (13631 CPU s) | 2494 (15123 CPU s) | 1771 (11338 CPU s) |

At e53a103 the sizing also simulates the phase generator's reset stage at every corner (seven small decks of a few seconds), and pytest runs the first-guess test of `frontend10` (about 3 minutes on two cores), the model-set comparison and four more settling decks on the schematic (the top-plate peak at ss_cold, tt, ff_cold and ff_hot). The whole run took 30 minutes on 8 cores and 189 CPU-minutes, still more than the 120 core-minutes of the two-core budget.

The run at 86ae551, which adds transient tests and this record to e53a103, took 1839 s (install 29 s, make test 1810 s, 199 CPU-minutes), with pytest at 1320 s (1302 tests), the spec check at 546 s and the faults at 1024 s.

The run at c727a55, which adds only the line above to 86ae551, took 2075 s (install 33 s, make test 2042 s, 224 CPU-minutes), with pytest at 1457 s, the spec check at 567 s and the faults at 1215 s.

At 007f5d8 `make test` ran pytest and then signoff. From f3509f5 it runs them side by side, since pytest is mostly one process long and signoff spreads its benches over the cores, and pytest's settling sweep has three sampling edges instead of five. The whole run went from 48 to 42 minutes on 8 cores, while each part took longer for sharing the cores.

The whole run takes 227 to 252 CPU-minutes, against the 120 core-minutes of the architecture's budget for two cores. Most of it is ngspice: the spec check and the faults kept the 8 cores busy for 26 of the 48 minutes at 007f5d8, about 200 core-minutes. On two cores the run would take about two hours, which is a listed miss.

## Benches

The `settling` and `hold` benches run on the schematic of `frontend12`, whose 622 instances at e53a103 are written with `m` for the fingers (260 in each bank, 14 in each array, 78 in the phase generator, 606 before the input gate got a driver chain a half). ngspice takes about 20 ms a time point on it at one thread. Most of the time points follow the ringing of the bond wires after each edge: a 250 ns settling run at tt takes about 5500 points, 57 a nanosecond for 50 ns after the start of track and 45 a nanosecond for 30 ns after the sampling edge, and about one a nanosecond in between (`pawsizer.schematic` at commit 829e969, `tran` with a 1 ns step). A 0.1 ns print step, which ngspice also takes as its longest step, cost 60 percent more on the whole bench and moved no figure by more than 4 mV of top-plate peak.

| bench, form | runs a corner | CPU s a corner, schematic | source |
|---|---|---|---|
| `settling`, six runs (both full scales and the gate's peak) | 6 of 250 to 450 ns | about 540 | `signoff run signoff/frontend12.toml -D form=short -v` at aa4b9e5, 8 runs side by side |
| `hold`, both signs | 4 of 370 to 1165 ns | about 600 | the same run |
| `settling`, short form of this release (+full scale and the gate's peak) | 4 | about 360 | two thirds of the six runs |
| `hold`, short form of this release (+full scale) | 2 | about 300 | half of both signs |

Before the layout exists, each bench was timed at tt on the schematic with every finger and every unit a device of its own (`build/netlist_fingers/frontend12.spice`, 1318 transistors and 320 MiM units), as the extraction will give it, under `taskset -c 0,1` with the two runs side by side and `signoff run` on the other cores: the six-run settling bench took 1554 s and the four-run hold bench 1664 s (a deck of each bench rendered by `pawsizer.schematic` on that netlist, at commit 829e969). The same figures came out of both netlists to the printed digit. The netlist of one device a finger cost 2.9 times the schematic at tt, so the short settling form will take about 17 core-minutes a corner on it.

The whole `signoff run -D form=short -v` at aa4b9e5, with the six-run settling and four-run hold benches at seven corners and both faults, took 44.4 minutes of wall time and 213 CPU-minutes on 8 cores. The spec check took 21 minutes, and each fault rebuilt its copy (device tables where the patch touches the device code, then the sizing, the netlists and the benches) and ran the settling row at seven corners on four cores.

### The short forms

The short forms leave out the mirror image of a case. The block is symmetric, so -full scale is +full scale with the two sides exchanged. At aa4b9e5 the settling errors of the two full-scale steps differed by at most 0.0039 LSB over the seven corners (tt), with equal top-plate peaks to the printed digit, and the hold leaks of the two signs by at most 0.0057 LSB (tt_cold). A tenth of each row's margin is about 0.048 LSB. The long track of the short settling form is 400 ns against 1 us, and the sweep at ss_cold already reads 0.06 LSB at 170 ns. The short hold form takes its attenuation from the +full-scale sample alone, which adds the held offset, under 0.1 percent of full scale.

## Earlier records

The record of commit 6a3fc4e, before the top cell and its benches: a whole run of 338 s on 8 cores and 412 s under `taskset -c 0,1`, with the sizing (87.5 s on 8 cores) as the largest stage and pytest at 219 s. Before BLAS was held to one thread (commit 0003301), the sizing spent 307 s of CPU on 8 cores and 188 s on two. The earlier record, from commit 42872bb before the switches were sized, had a whole run of 99 s (8 cores) and 113 s (2 cores).

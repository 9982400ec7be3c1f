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

`bash .ci/run` on a clean clone of edb7c9f, with the pedestal and THD benches, failed after 3787 s (install 30 s, `make test` 3757 s and 376 CPU-minutes). One test failed, the comparison of the two THD forms (listed in the document "Listed misses"), and signoff ended `SIGNOFF OPEN` with its spec check at 1964 s and the faults at 1519 s. The build took about 9 minutes, of which the 10-bit study was the last 4, and two to four ngspice runs of other work shared the machine during the last 20 minutes. From the next commit signoff starts as soon as the netlists, benches and layouts are built, beside the 10-bit study and then pytest.

`bash .ci/run` on a clean clone of cfe07a1, where signoff starts as soon as the netlists, benches and layouts are built, passed in 3734 s, 62.2 minutes (install 44 s, `make test` 3690 s and 382 CPU-minutes), with nothing else on the machine. signoff started 3.5 minutes into `make test`, its spec check took 2052 s beside the 10-bit study and pytest (1446 passed, 7 expected failures, 2027 s), and the faults took 1431 s after it, of which the `best_case_ron` copy spent about 4 minutes rebuilding its device tables and sizing and the rest on the settling row at seven corners on two cores. The run is over the 60-minute limit by about 2 minutes, which is a listed miss. The spec check and the faults run one after the other, and the faults leave two of the eight cores idle.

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

### The pedestal and THD benches

The `pedestal`, `thd` and `thd490` benches joined at 6628ad4. `signoff run signoff/frontend12.toml -D form=short -v` at 6628ad4, on 8 cores with the Sparse solver, took 67.9 minutes of wall time and 367 CPU-minutes (a pytest run of the THD forms took two of the cores for 24 of those minutes): the spec check 2108 s and the faults 1964 s. signoff spreads the bench runs over the cores, eight at a time in the spec check, and runs the three faults side by side on two cores each. The time of each run is the time from its deck to its log in signoff's run folders, with eight runs side by side:

| bench, short form | runs | s a run, schematic, 8 side by side |
|---|---|---|
| `settling` | 7 corners | 404 (4 transients) |
| `hold` | 7 corners | 297 (2 transients) |
| `pedestal` | 7 corners and 40 samples | 271 at the corners, 207 for the samples |
| `thd` | 7 corners | 71 |
| `thd490` | 7 corners | 81 |

Alone on one core, the short pedestal at tt took 123 s (8172 time points), the short thd at ss_cold 59 s with a 10 ns step (3609 points) against 356 s with a 1 ns step (36013 points), which moved its figure by 0.0004 dB, and the full thd at ss_cold 1227 s (60233 points). The full thd form with a 10 ns step took 26663 points and moved its figure by 0.74 dB, so the full forms keep the 1 ns step.

From 540e006 every bench deck asks for the KLU solver (`.options klu`). The short pedestal at tt, run twice side by side on the same machine, took 134 s of CPU with KLU against 214 s with Sparse, and its figures moved by a few uV of top-plate voltage, which is the transient's own resolution.

### One device a finger

Every bench in both forms was timed at tt on `build/netlist_fingers/frontend12.spice` (1308 transistors and 320 MiM units, as the extraction will give it) with `pawsizer bench` at 540e006 (KLU). Two sets ran at once. Set A ran the ten runs six side by side on cores 2 to 7 (`taskset -c 2-7 pawsizer bench specs/frontend12.toml --netlist build/netlist_fingers/frontend12.spice --jobs 6`). Set B ran on cores 0 and 1 (`taskset -c 0,1 ... --jobs 2`), first the five short forms and then the full `settling`, `hold` and `pedestal`.

| bench | form | s, set A (6 cores) | s, set B (`taskset -c 0,1`) |
|---|---|---|---|
| `settling` | short | 865 | 781 |
| `settling` | full | 1255 | 1151 |
| `hold` | short | 488 | 542 |
| `hold` | full | 1022 | 992 |
| `pedestal` | short | 286 | 333 |
| `pedestal` | full | 663 | 488 |
| `thd` | short | 101 | 101 |
| `thd` | full | 2195 | not run |
| `thd490` | short | 104 | 101 |
| `thd490` | full | 2185 | not run |

Set A took 2195 s of wall time (36.6 minutes, 147 CPU-minutes), set by the full THD forms. Set B's five short forms took 976 s of wall time on two cores and its three full forms 1481 s. The two full THD forms were not run on two cores, because each takes about as long there as in set A (one thread a run) and the pair would have held both cores for that long; on two cores they run side by side in the time of the longer one. Every run is one ngspice thread, so a run takes about the same time on two cores as on eight, and two cores run the sum of the runs in half of it.

### The budget, cut again

At 1628 devices the short forms cost 3 to 12 times the architecture's lines for them. The table takes the runs of `signoff run -D form=short` and of the pytest comparisons at tt on the netlist of one device a finger (set B, KLU), as the extracted block will run them.

| CI line | runs | core-minutes at 1628 devices | budget, core-minutes |
|---|---|---|---|
| device sweeps, sizing, netlists, layout | | 30 (measured on 8 cores at e53a103) | 8 |
| pytest with the THD form comparison | | not separated; the full `thd` form alone took 23 on the schematic | 15 |
| DRC, LVS, extraction | | 1 (library cells only) | 6 |
| THD short forms | 14 | 24 | 8 |
| pedestal short form | 47 | 261 | 35 |
| settling and hold short forms | 7 and 7 | 154 | 25 |
| faults: settling twice at 7 corners, pedestal at 7 corners | 14 and 7 | 221 | 18 |
| studies | | not built | 5 |
| total | | over 710 | 120 |

The four bench lines (THD, pedestal, settling and hold, and the faults) hold 660 of those core-minutes against 86, so with the present short forms they fit their lines at about 1628 x 86 / 660 = 210 single-finger devices. That is the device ceiling of the block, about the 200 devices that the architecture's table assumed, and the switches alone take about 130 of it at one finger each. Of the 1308 transistors, 712 are switch fingers and 596 are drivers, gate logic and the phase generator. The sizing and the layout must therefore widen the fingers and cut the drivers by a factor of about 8 before the bench lines fit, or the short forms must be cut where their figures allow. Until then CI runs on the schematic with `m` for the fingers (622 instances), where a run costs about a third of the figures above, and fits 60 minutes on 8 cores only. This is a listed miss.

## Earlier records

The record of commit 6a3fc4e, before the top cell and its benches: a whole run of 338 s on 8 cores and 412 s under `taskset -c 0,1`, with the sizing (87.5 s on 8 cores) as the largest stage and pytest at 219 s. Before BLAS was held to one thread (commit 0003301), the sizing spent 307 s of CPU on 8 cores and 188 s on two. The earlier record, from commit 42872bb before the switches were sized, had a whole run of 99 s (8 cores) and 113 s (2 cores).

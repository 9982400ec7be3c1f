# CI time

The wall and CPU time of every CI stage are recorded here. Time is recorded and never gated, so a slow stage does not fail CI. The budget is counted in core-minutes for a 2-core machine: CI must end within 60 minutes under `taskset -c 0,1`, and a run over 120 minutes does not land. `.ci/run` prints the times of its own stages at the end of every run and writes them to `build/ci/stages.txt`, and `make test` prints the time at which each of its parts ends.

## Budget

The lines are the architecture's. Each bench line is the sum of its runs' CPU time, each run timed alone on one core beside one other run, at the decks' own settings (the deck runs of the convergence table below, `pawsizer convergence` on the netlists and benches of 2c45c20, which bc7ba09 keeps). The other lines were timed under `taskset -c 0,1` on a clean clone of bc7ba09, one make target at a time (`/usr/bin/time taskset -c 0,1 make TARGET`), and the signoff checks come from the report of the CI run below.

| CI budget | runs | budget, core-minutes | measured, core-minutes | source |
|---|---|---|---|---|
| device sweeps, sizing of `frontend12`, netlists, benches, layout | | 10 | 4.0 | `make netlists benches layouts`: 166 s wall, 239 CPU-s |
| pytest, with the THD form comparison on the reduced instance | | 12 | 14.9 | `make pytest`: 458 s wall, 605 CPU-s; `make pytest-signoff`: 158 s wall, 291 CPU-s |
| signoff: DRC, LVS, extraction | | 6 | 0.4 | 12 s, 5 s and 5 s in signoff's report |
| signoff: settling and hold at seven corners | 14 | 14 | 8.7 | 206 and 315 CPU-s |
| signoff: msb and bridge at seven corners, noise at three | 17 | 10 | not built | |
| signoff: pedestal at seven corners and 40 mismatch samples | 47 | 30 | 38.7 | 424 CPU-s at the corners, 40 samples of 47.5 CPU-s at tt |
| signoff: thd and thd490 at seven corners | 14 | 7 | 6.9 | 197 and 218 CPU-s |
| signoff: faults (three built, five planned) | 21 bench runs | 27 | 17.9 | two sizings of about 120 CPU-s, the settling row twice and the pedestal row once at seven corners |
| studies: the 10-bit sizing (the studies themselves are not built) | | 4 | 2.5 | `make study`: 107 s wall, 149 CPU-s |
| total | | 120 | 103 | `make test` in the CI run below took 6194 CPU-s, 103 core-minutes |

The pedestal line is 8.7 core-minutes over its budget, and it is the only bench line that does not fit. pytest is 2.9 core-minutes over its line, of which the tests that read signoff's figures take 4.9 (the reduced-instance THD comparison runs its two decks among them). Every short form is at its cheapest converged setting, and the rest of the run makes up for it, so the whole run fits. The msb, bridge and noise benches and the layout of the top cell are still to come, with 10 core-minutes of budget for the first three and none spare for the extracted block's larger cost a run.

## Whole runs

`taskset -c 0,1 bash .ci/run` on a clean clone of e09fb4b beside the shared folder, with an empty HOME and nothing else on the machine, passed in 3238 s, 54.0 minutes (6223 CPU-s, 104 core-minutes). e09fb4b changes only the README from 5e4145f. pytest: 1692 passed and 4 expected failures, then 9 passed and 1 expected failure of the tests that read signoff's figures. signoff: `SIGNOFF OPEN`, with the three faults caught and drc, lvs and pex passing on the seven library cells.

| stage | wall s | CPU s | from |
|---|---|---|---|
| tools | 0 | 0 | `.ci/run` |
| install | 30 | 28 | `.ci/run` |
| build: device sweeps (cold), sizing of `frontend12`, netlists, benches, layouts, extraction | about 137 | | `make test` less its later stages |
| signoff, beside the study, pytest and the tests of its figures | 3069 | | `make test` prints |
| signoff: spec check | 2363 | | signoff's report |
| signoff: faults | 705 | | signoff's report |
| signoff: drc, lvs, pex | 21 | | signoff's report |
| study: sizing of `frontend10`, beside signoff | 146 | | `make test` prints |
| pytest, beside signoff | 1106 | | `make test` prints |
| wait for signoff's spec figures | 1116 | | `make test` prints |
| pytest of signoff's figures, beside the faults | 227 | | `make test` prints |
| make test | 3208 | 6195 | `.ci/run` |
| whole run | 3238 | 6223 | `.ci/run` |

The same command on a clean clone of 5e4145f, with the machine otherwise idle, passed in 3139 s, 52.3 minutes (5951 CPU-s), with pytest 1042 s, the spec check 2244 s and the faults 712 s.

`taskset -c 0,1 bash .ci/run` on a clean clone of bc7ba09 beside the shared folder, with an empty HOME and nothing else on the machine, passed in 3445 s, 57.4 minutes (6223 CPU-s, 104 core-minutes). pytest: 1599 passed and 4 expected failures, then 8 passed and 1 expected failure of the tests that read signoff's figures. signoff: `SIGNOFF OPEN`, with the three faults caught.

| stage | wall s | CPU s | from |
|---|---|---|---|
| tools | 0 | 0 | `.ci/run` |
| install | 29 | 28 | `.ci/run` |
| build: device sweeps (cold), sizing of `frontend12`, netlists, benches, layouts | 157 | | `make test` prints |
| signoff, beside the study and then pytest | 3137 | | `make test` prints |
| signoff: spec check | 2299 | | signoff's report |
| signoff: faults | 837 | | signoff's report |
| signoff: drc, lvs, pex | 22 | | signoff's report |
| study: sizing of `frontend10`, beside signoff | 154 | | `make test` prints |
| pytest, beside signoff (1599 passed, 4 expected failures) | 1014 | | `make test` prints |
| pytest of signoff's figures (8 passed, 1 expected failure) | 119 | | `make test` prints |
| area and pending | 3 | | `make test` prints |
| make test | 3416 | 6194 | `.ci/run` |
| whole run | 3445 | 6223 | `.ci/run` |

Each signoff run took, from its deck to its log (mean wall s a run): settling 37.6, hold 41.2, thd 32.0, thd490 31.5, the pedestal 109.3 at the corners and 69.8 for the samples, where the first 19 minutes shared the two cores with the study and pytest. The faults ran `m1_quarter_width` and `best_case_ron` side by side and then `bottom_plate_order` on one core, leaving the other idle for about 6 minutes (mean 42.6, 28.5 and 99.6 s a run).

`taskset -c 0,1 bash .ci/run` on a clean clone of b361fc7 beside the shared folder, with an empty HOME and nothing else on the machine, passed in 3470 s, 57.8 minutes (6605 CPU-s, 110 core-minutes). signoff ran the order fault beside each sizing fault in turn, and the tests of signoff's figures started as soon as the spec check had written them. pytest: 1692 passed and 4 expected failures, then 9 passed and 1 expected failure of the tests that read signoff's figures. signoff: `SIGNOFF OPEN`, with the three faults caught and lvs and pex passing on the merged netlists of the seven library cells.

| stage | wall s | CPU s | from |
|---|---|---|---|
| tools | 0 | 0 | `.ci/run` |
| install | 30 | 30 | `.ci/run` |
| build: device sweeps (cold), sizing of `frontend12`, netlists, benches, layouts, extraction | 142 | | `make test` prints |
| signoff, beside the study, pytest and the tests of its figures | 3296 | | `make test` prints |
| signoff: spec check | 2399 | | signoff's report and file times |
| signoff: faults | 897 | | signoff's report |
| study: sizing of `frontend10`, beside signoff | 168 | | `make test` prints |
| pytest, beside signoff | 983 | | `make test` prints |
| wait for signoff's spec figures | 1251 | | `make test` prints |
| pytest of signoff's figures, beside the faults | 334 | | `make test` prints |
| area and pending | 2 | | `make test` prints |
| make test | 3440 | 6575 | `.ci/run` |
| whole run | 3470 | 6605 | `.ci/run` |

`taskset -c 0,1 bash .ci/run` on a clean clone of 950224b, which adds `mult`, the merged extraction and its tests, passed in 3673 s, 61.2 minutes (6657 CPU-s), over the limit, with the machine otherwise idle. The build took 193 s with the install, the study 155 s, pytest 995 s (1692 passed, 4 expected failures), signoff 3348 s (spec check 2365 s, faults 981 s) and the tests of signoff's figures about 130 s after it. In the faults the two sizing faults ran side by side, each sizing its copy and drawing and extracting its cells again (about 4 minutes), and the order fault ran its seven pedestal runs after them on one core while the other stood idle. The next commit lists the order fault first, so that it runs beside the two sizing faults in turn, and starts the tests of signoff's figures as soon as the spec check has written them, beside the faults.

`taskset -c 0,1 bash .ci/run` on a clean clone of 0988c76, which adds only records to bc7ba09, passed in 3562 s, 59.4 minutes (6405 CPU-s), while `make convergence`, `make mc` and `make test` of other trees ran on the other six cores. The build took 157 s, the study 184 s, pytest 936 s (1599 passed, 4 expected failures), signoff 3199 s (spec check 2264 s, faults 933 s, drc, lvs and pex 30 s) and the tests of signoff's figures 142 s. It took two minutes longer than bc7ba09's run of the same work. The other runs on the machine are the likely cause, which was not measured, so a timed run keeps the machine otherwise idle.

The run before bc7ba09's, on a clean clone of 2c45c20 (the same benches and tests), failed after 3349 s (55.8 minutes, 6065 CPU-s) in the tests of signoff's figures, which did not read the two values that the `top_peak` row gives a corner in `values.csv`. Its spec check took 2209 s and its faults 796 s.

## Convergence

A bench figure counts only where the transient has converged on it. Every bench deck sets its relative tolerance, its largest time step (also its print step) and its integration method, from `pawsizer.benches.ACCURACY`. `make convergence` runs each short form at the seven corners at that setting, picks tt and the worst corner of each judged figure, runs those again at ten times tighter `reltol` and half the step with the same method, measures both runs with the post scripts of `signoff/frontend12.toml`, and holds each pair within a tenth of the distance from the reference figure to the row's limit (for a stretch row that the figure misses, a tenth of the distance all the same). It then pairs the THD forms of the reduced instance that pytest runs, at tt and ss_cold. The table below was printed by `pawsizer convergence specs/frontend12.toml --form short --jobs 2` under `taskset -c 0,1`, on the schematic of 2c45c20, whose netlists and benches bc7ba09 keeps, with other runs on the remaining cores. The CPU time is that of each ngspice run alone, read by `wait4`. `tests/test_convergence.py` holds every committed deck of the forms that CI runs to the setting in this table.

| instance | bench | form | corner | figure | row | reltol | step | method | deck | reference | difference | a tenth of the margin | CPU s, deck | CPU s, reference | |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| frontend12 | `settling` | short | ss_cold | `error_lsb` | settling | 0.001 | 2 ns | gear | 0.0306716 | 0.0344343 | 0.00376 | 0.0466 | 28 | 213 | passes |
| frontend12 | `settling` | short | ss_cold | `top_peak_high_v` | top_peak | 0.001 | 2 ns | gear | 1.86029 | 1.85781 | 0.00249 | 0.0242 | 28 | 213 | passes |
| frontend12 | `settling` | short | ss_cold | `top_peak_low_v` | top_peak | 0.001 | 2 ns | gear | 0.459751 | 0.458178 | 0.00157 | 0.0758 | 28 | 213 | passes |
| frontend12 | `settling` | short | ss_hot | `error_lsb` | settling | 0.001 | 2 ns | gear | 0.00425259 | 0.00421698 | 3.56e-05 | 0.0496 | 25 | 202 | passes |
| frontend12 | `settling` | short | ss_hot | `top_peak_high_v` | top_peak | 0.001 | 2 ns | gear | 1.59756 | 1.59925 | 0.00169 | 0.0501 | 25 | 202 | passes |
| frontend12 | `settling` | short | ss_hot | `top_peak_low_v` | top_peak | 0.001 | 2 ns | gear | 0.436953 | 0.436702 | 0.000252 | 0.0737 | 25 | 202 | passes |
| frontend12 | `settling` | short | tt | `error_lsb` | settling | 0.001 | 2 ns | gear | 0.0176595 | 0.0180169 | 0.000357 | 0.0482 | 30 | 180 | passes |
| frontend12 | `settling` | short | tt | `top_peak_high_v` | top_peak | 0.001 | 2 ns | gear | 1.5945 | 1.59482 | 0.000324 | 0.0505 | 30 | 180 | passes |
| frontend12 | `settling` | short | tt | `top_peak_low_v` | top_peak | 0.001 | 2 ns | gear | 0.487669 | 0.48559 | 0.00208 | 0.0786 | 30 | 180 | passes |
| frontend12 | `settling` | short | tt_cold | `error_lsb` | settling | 0.001 | 2 ns | gear | 0.0489743 | 0.0502954 | 0.00132 | 0.045 | 36 | 202 | passes |
| frontend12 | `settling` | short | tt_cold | `top_peak_high_v` | top_peak | 0.001 | 2 ns | gear | 1.63802 | 1.6385 | 0.000474 | 0.0462 | 36 | 202 | passes |
| frontend12 | `settling` | short | tt_cold | `top_peak_low_v` | top_peak | 0.001 | 2 ns | gear | 0.502146 | 0.501389 | 0.000757 | 0.0801 | 36 | 202 | passes |
| frontend12 | `hold` | short | ff_hot | `lost_lsb` | hold_leak | 0.001 | 2 ns | gear | 0.00418004 | 0.00418917 | 9.13e-06 | 0.0496 | 44 | 237 | passes |
| frontend12 | `hold` | short | tt | `lost_lsb` | hold_leak | 0.001 | 2 ns | gear | 0.00114953 | 0.00114898 | 5.46e-07 | 0.0499 | 41 | 249 | passes |
| frontend12 | `pedestal` | short | ff_cold | `span_mv` | pedestal | 0.001 | 2 ns | gear | 0.157197 | 0.174311 | 0.0171 | 0.0606 | 82 | 231 | passes |
| frontend12 | `pedestal` | short | tt | `span_mv` | pedestal | 0.001 | 2 ns | gear | 0.0566021 | 0.063211 | 0.00661 | 0.0717 | 47 | 201 | passes |
| frontend12 | `thd` | short | ss_cold | `thd_dbc` | thd | 0.001 | 10 ns | trap | -72.936 | -72.9348 | 0.00124 | 0.293 | 30 | 57 | passes |
| frontend12 | `thd` | short | tt | `thd_dbc` | thd | 0.001 | 10 ns | trap | -98.1962 | -98.1832 | 0.013 | 2.82 | 22 | 42 | passes |
| frontend12 | `thd490` | short | ss_cold | `thd_dbc` | thd_490k (stretch) | 0.001 | 10 ns | trap | -59.4295 | -59.4298 | 0.00031 | 1.06 | 30 | 63 | passes |
| frontend12 | `thd490` | short | tt | `thd_dbc` | thd_490k (stretch) | 0.001 | 10 ns | trap | -84.3312 | -84.3232 | 0.00794 | 1.43 | 34 | 60 | passes |

| instance | bench | form | corner | figure | row | reltol | step | method | deck | reference | difference | a tenth of the margin | CPU s, deck | CPU s, reference | |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| reduced | `thd` | full | ss_cold | `thd_dbc` | thd | 0.001 | 1 ns | gear | -72.5232 | -72.4964 | 0.0267 | 0.25 | 138 | 400 | passes |
| reduced | `thd` | full | tt | `thd_dbc` | thd | 0.001 | 1 ns | gear | -91.8034 | -91.0085 | 0.795 | 2.1 | 121 | 287 | passes |
| reduced | `thd` | short | ss_cold | `thd_dbc` | thd | 0.001 | 20 ns | trap | -72.7062 | -72.7069 | 0.0007 | 0.271 | 4 | 9 | passes |
| reduced | `thd` | short | tt | `thd_dbc` | thd | 0.001 | 20 ns | trap | -98.0783 | -98.0827 | 0.0044 | 2.81 | 4 | 7 | passes |

Every pair passes. The worst corners are those of the deck runs at their own setting: ss_cold, tt_cold and ss_hot for the settling figures, ff_hot for the hold leak, ff_cold for the pedestal and ss_cold for both THD forms. The rows of the reduced instance come from `pawsizer convergence specs/frontend12.toml --reduced`, its full form from a second run after it took the gear method: with the trapezoidal rule its pair at tt read -97.17 dBc against -90.95 dBc at the reference, 6.2 dB apart against 2.1 dB, while its pair at ss_cold passed (-72.494 against -72.498 dBc).

The settings were chosen from the runs below, at tt unless named, each deck beside one other run on two cores. The gear method damps the package's 8 GHz ringing in fewer time points than the trapezoidal rule, and it keeps the charge on the floating top plates where the trapezoidal rule loses it. The trapezoidal pedestal lost that charge at any longer step, while the gear pedestal read the same span at 1 ns and 2 ns. At 5 ns the gear settling deck missed the lowest top plate by 0.095 V against its 0.079 V bound, so the gear decks take 2 ns. The short THD forms hold the track with no edge, where the gear method only costs more, so they keep the trapezoidal rule and the 10 ns step of the last release.

| bench | setting | figure | reference setting | reference | CPU s, deck |
|---|---|---|---|---|---|
| `settling` | trap, 1e-3, 1 ns | 0.0116 LSB | trap, 1e-4, 0.5 ns | 0.0183 LSB | 122 |
| `settling` | gear, 1e-3, 1 ns | 0.0177 LSB | gear, 1e-4, 0.5 ns | 0.0180 LSB | 46 |
| `settling` | gear, 1e-3, 2 ns | 0.0177 LSB | gear, 1e-4, 1 ns | 0.0180 LSB | 28 to 31 |
| `settling` | gear, 1e-3, 5 ns | 0.0399 LSB, lowest top plate 0.581 V | gear, 1e-4, 2.5 ns | 0.0180 LSB, 0.486 V | 25 |
| `hold` | gear, 1e-3, 1 ns | 0.00180 LSB | gear, 1e-4, 0.5 ns | 0.00180 LSB | 47 |
| `hold` | gear, 1e-3, 5 ns | 0.00173 LSB | gear, 1e-4, 2.5 ns | 0.00180 LSB | 46 |
| `pedestal` | trap, 1e-3, 1 ns | 0.0079 mV | trap, 1e-4, 0.5 ns | 0.0642 mV | 63 to 85 |
| `pedestal` | trap, 1e-3, 2 ns | 0.162 mV | trap, 1e-4, 1 ns | 0.0642 mV | 85 |
| `pedestal` | trap, 1e-3, 5 ns | 2.25 mV | trap, 1e-4, 2.5 ns | 0.0642 mV | 90 |
| `pedestal` | gear, 1e-3, 1 ns | 0.0566 mV | gear, 1e-4, 0.5 ns | 0.0632 mV | 54 to 58 |
| `pedestal` | gear, 1e-3, 2 ns | 0.0566 mV | gear, 1e-4, 1 ns | 0.0632 mV | 35 |
| `pedestal` | gear, 1e-3, 5 ns | 0.110 mV | gear, 1e-4, 2.5 ns | 0.0632 mV | 31 |
| `thd`, ss_cold | gear, 1e-3, 10 ns | -72.935 dBc | gear, 1e-4, 5 ns | -72.935 dBc | 33 |

The hold rows above come from the hold bench in one transient, which was tried and dropped (see "Cost of the benches"), so the table of the block holds the settings of the two-run hold bench that the decks run.

`taskset -c 2,3 make convergence` on a clean clone of bc7ba09, beside the CI run of 0988c76 on cores 0 and 1, printed every figure of both tables to the digits shown, passed all 24 pairs, and passed the two accuracy tests (the pedestal pair against its record, and the settling reference in the same transient against the two runs it replaced).

### The full THD form

The full `thd` form is not run in CI. At ss_cold on the schematic, alone beside three other runs:

| setting | `thd_dbc` | CPU s |
|---|---|---|
| trap, 1e-3, 1 ns | -72.563 dBc | 556 |
| trap, 1e-4, 1 ns | -72.759 dBc | 2060 |
| trap, 1e-4, 0.5 ns | -72.761 dBc | 2348 |
| trap, 1e-5, 0.5 ns | -72.755 dBc | 4693 |
| gear, 1e-3, 1 ns | -72.769 dBc | 596 |
| gear, 1e-4, 0.5 ns | -72.761 dBc | 1430 |

Both pairs of the default tolerance pass a tenth of the margin (0.28 dB): the trapezoidal one by 0.198 dB and the gear one by 0.008 dB. The full THD forms take the gear method, whose cost is within the spread of these timings and whose figure is 0.008 dB from its reference rather than 0.198 dB, so a re-size cannot push the pair past its bound. The timed run at that setting took 596 CPU-s, so both full THD forms set `minutes = 30`. The converged figure, -72.76 dBc, lies 0.17 dB from the short form's -72.936 dBc, inside a tenth of the short form's margin (0.29 dB). The spread of -72.56 to -73.03 dBc that earlier releases saw came from the trapezoidal rule at the default tolerance with two solvers.

## Cost of the benches

### Steps of this release

Each step below was measured at tt on the schematic, each run beside one other on two cores, with the decks committed at ce6b9b4 rendered against the same schematic and models as this tree's.

| bench, short form | CPU s at ce6b9b4 | CPU s now | what changed |
|---|---|---|---|
| `settling` | 159 (four transients, trapezoidal, 1 ns) | 31 | the reference read in the same transient (122 CPU-s with the trapezoidal rule and 1 ns), then the gear method with a 2 ns step |
| `hold` | 98 | 43 | the gear method with a 2 ns step |
| `pedestal` | 76 | 54 | the gear method with a 2 ns step |
| `thd`, `thd490` | 22 to 36 | 22 to 36 | none |

The settling bench now tracks each case for 200 ns from the opposite full scale, samples, and lets `test_hold` keep M1 and M1L open while `sample` recloses M2/M3. The reclose's reset gives the held value, and the reconnected bottom plates return the top plates to vcm but for the settling error and the level's pedestal, which is the figure. `tests/test_settling_reference.py` (run by `make convergence`) compares it with the two runs it replaced at ss_cold and tt. With the gear method and a 2 ns step the one transient read 0.0307 LSB at ss_cold and 0.0177 LSB at tt, and the two runs read 0 LSB at both to the printed digit (under 1.3e-4 LSB), so the one-transient figure is the peak level's differential pedestal, 0.03 LSB, within a tenth of the margin (0.05 LSB) of the two runs. The bench also prints the last time in each track that the charge-weighted top-node quantity is 0.5 LSB from its sampled value (`settled_<case>`), which gives the engine comparison its time without a sweep of the sampling edge: 130.1 ns for the +full-scale step at ss_cold, against 130.9 ns from the sweep of three sampling edges at efcda8e.

The hold bench was also tried in one transient (the early reclose, M2/M3 opened again, the conversion and the late reclose) and dropped. The late reclose's reset holds the top plates at the full excursion for up to 50 ns before the late reading, while the early reading follows its own reset, so that reset's leak counted once instead of cancelling between the two runs: with R13's ten short PMOS fingers in M1 it read 2.22 LSB at ff_hot against the engine's 0.83 LSB and the two runs' 0.88 LSB.

The other steps:

| step | before | after |
|---|---|---|
| pytest's engine comparisons read signoff's `spec/values.csv` and run logs of the same `make test` | nine settling decks at ss_cold, two hold decks and four peak decks of the full block, the short pedestal and THD decks, and the full `thd` form (about 10 CPU-minutes at ss_cold) | four phase-order decks, the hold deck with R13's M1, the pedestal of the order fault, and the reduced instance's two THD forms (about 140 CPU-s) |
| the THD form comparison on the reduced instance (196 instances) | the full `thd` form of the block, 556 to 596 CPU-s at ss_cold | 136 CPU-s for the full form and 4 CPU-s for the short one |
| the device cache keyed by the code that makes the tables | the `best_case_ron` copy swept all 77 tables again (58 s on one core) | it sweeps none |
| the sizing's own integrations: table lookups built once a circuit, and the reset-stage delays kept in `build/delays/` | 178 and 235 CPU-s for one sizing of `frontend12`, two runs side by side | 105 and 134 CPU-s |
| a current sizing is kept (a key of its code, inputs and device tables in the sizing JSON) | every `make views` of a fault copy sized `frontend12` again | the `bottom_plate_order` copy keeps it in 3.4 CPU-s |
| pytest's `frontend12` fixture and `test_frontend10_is_sized` rebuild the sizing object from the kept JSON | 128 and 117 CPU-s | 5 and 5.5 CPU-s |

### Earlier bench records

The `settling` and `hold` benches run on the schematic of `frontend12`, whose 622 instances at e53a103 are written with `m` for the fingers (260 in each bank, 14 in each array, 78 in the phase generator, 606 before the input gate got a driver chain a half). ngspice takes about 20 ms a time point on it at one thread. Most of the time points follow the ringing of the bond wires after each edge: a 250 ns settling run at tt takes about 5500 points, 57 a nanosecond for 50 ns after the start of track and 45 a nanosecond for 30 ns after the sampling edge, and about one a nanosecond in between (`pawsizer.schematic` at commit 829e969, `tran` with a 1 ns step). A 0.1 ns print step, which ngspice also takes as its longest step, cost 60 percent more on the whole bench and moved no figure by more than 4 mV of top-plate peak.

| bench, form | runs a corner | CPU s a corner, schematic | source |
|---|---|---|---|
| `settling`, six runs (both full scales and the gate's peak) | 6 of 250 to 450 ns | about 540 | `signoff run signoff/frontend12.toml -D form=short -v` at aa4b9e5, 8 runs side by side |
| `hold`, both signs | 4 of 370 to 1165 ns | about 600 | the same run |
| `settling`, short form of this release (+full scale and the gate's peak) | 4 | about 360 | two thirds of the six runs |
| `hold`, short form of this release (+full scale) | 2 | about 300 | half of both signs |

Before the layout exists, each bench was timed at tt on the schematic with every finger and every unit a device of its own (`build/netlist_fingers/frontend12.spice`, 1318 transistors and 320 MiM units), as the extraction will give it, under `taskset -c 0,1` with the two runs side by side and `signoff run` on the other cores: the six-run settling bench took 1554 s and the four-run hold bench 1664 s (a deck of each bench rendered by `pawsizer.schematic` on that netlist, at commit 829e969). The same figures came out of both netlists to the printed digit. The netlist of one device a finger cost 2.9 times the schematic at tt, so the short settling form will take about 17 core-minutes a corner on it.

The whole `signoff run -D form=short -v` at aa4b9e5, with the six-run settling and four-run hold benches at seven corners and both faults, took 44.4 minutes of wall time and 213 CPU-minutes on 8 cores. The spec check took 21 minutes, and each fault rebuilt its copy (device tables where the patch touches the device code, then the sizing, the netlists and the benches) and ran the settling row at seven corners on four cores.

#### The short forms

The short forms leave out the mirror image of a case. The block is symmetric, so -full scale is +full scale with the two sides exchanged. At aa4b9e5 the settling errors of the two full-scale steps differed by at most 0.0039 LSB over the seven corners (tt), with equal top-plate peaks to the printed digit, and the hold leaks of the two signs by at most 0.0057 LSB (tt_cold). A tenth of each row's margin is about 0.048 LSB. The long track of the short settling form is 400 ns against 1 us, and the sweep at ss_cold already reads 0.06 LSB at 170 ns. The short hold form takes its attenuation from the +full-scale sample alone, which adds the held offset, under 0.1 percent of full scale.

#### The pedestal and THD benches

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

#### One device a finger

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

#### The budget at 540e006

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

### Runs on 8 cores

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

### Before the top cell


The record of commit 6a3fc4e, before the top cell and its benches: a whole run of 338 s on 8 cores and 412 s under `taskset -c 0,1`, with the sizing (87.5 s on 8 cores) as the largest stage and pytest at 219 s. Before BLAS was held to one thread (commit 0003301), the sizing spent 307 s of CPU on 8 cores and 188 s on two. The earlier record, from commit 42872bb before the switches were sized, had a whole run of 99 s (8 cores) and 113 s (2 cores).

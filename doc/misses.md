# Listed misses

A miss is a case that the project has written and that fails, or a weakness that a probe or reasoning has found, which stays listed here until it is mended. A failing case stays in the test suite, marked as an expected failure that names this list, so it does not fail CI and reports as soon as it passes.

| miss | found by | where it stands |
|---|---|---|
| The on-resistance table stops at 1 Tohm a finger where the switch is off. At ss_cold the NMOS finger of M1 (1.5 um) reaches that value from 1.38 V upward, while an operating point of the netlisted `m1gate` with its NMOS alone on reads 2.0 Tohm a finger at 1.5 V. With 1 mV across, the channel current (5 fA) is far below the junction leakage at each end (about 11.5 pA), and the table clips the channel current at abstol (1 fA). | `tests/test_devices_hand.py::test_ron_of_netlisted_switch[m1gate-1.5]`, which fails (table 1.25e11 ohm, ngspice 1.99e11 ohm for 8 fingers) | Open. No sizing path reads a switch where it is off, and both values mean an open switch. |
| The injected charge of the 1.5 um NMOS finger at tt and 0 V is -1.53 fC, which is 1.56 times the hand value W L Cox (Vgs - Vt)/2 = -0.98 fC (Vt = 0.749 V from an operating point), just past the 1.5 bound. The hand value leaves out the overlap feedthrough, which is a larger share where Vt is high. The PMOS finger passes at 1.27 times. | `tests/test_devices_hand.py::test_injected_charge[n-nfet_w1p5_l0p15--1]` | Open for the device test. On the whole block the pedestal bench's common-mode step at tt, -4.00 mV, is within 35 percent of the hand value of eq. 5.6 and 5.7 that counts the overlap feedthrough from the model's `cgdo` (-3.36 mV, `tests/test_pedestal_thd_benches.py::test_pedestal_against_hand_value` at 6628ad4). |
| M1 leaks charge from the held top plate in a full-scale hold at ff_hot (design review R13) | the probe `ngspice -b doc/review/m1_leak.sp`, which reads 65 nA on `topn` through the PMOS half of an off transmission-gate M1 of 10 x 1.5 um at L = 0.15 um, about eight times the 0.5 LSB budget over 80 ns | Mended. The sizing integrates the off-current tables along a full-scale conversion and bounds M1 by the `hold_leak` row, `tests/test_switches.py::test_r13_ten_short_pmos_fingers_lose_the_charge` shows ten such fingers above 0.5 LSB at ff_hot and the sized M1 below it, and the `hold` bench judges the row at every corner on the schematic. `tests/test_schematic_benches.py::test_hold_leak_of_r13_m1_is_caught` runs the hold bench at ff_hot with those ten fingers in M1 and M1L. |
| The schematic netlists give no source and drain area or perimeter, so a simulation of a schematic has almost no junction capacitance. The device tables and the extracted netlists have it. | reading the device decks against `netlist/*.spice` | Open. The `settling` and `hold` benches run on the schematic of `frontend12`, which has the same gap, while the engine counts the bottom-plate junctions and those of M1 and M1L. The comparisons of the benches with the engine in `tests/test_schematic_benches.py` carry it. |
| The switch states of `group_slice` are simulated on the schematic at tt only | reading `tests/test_group_slice_states.py` | Open for `group_slice`. The `settling` and `hold` benches run the switches of the top cell at the seven corners on its schematic, and the extracted netlist comes with the layout of the top cell. |
| The thesis prints the second coupling capacitor of its five-segment array as 321.4 fF (section 5.4.2), while its own Appendix F equations give 9/28 pF = 321.43 fF. The bridge solver reproduces 321.43 fF, which is 0.029 fF from the printed value, past the 0.01 fF tolerance of the test. Cc1 and Cc3 agree within it. | `tests/test_bridge.py::test_appendix_f[1]`, which fails; a second test puts the solved values into the Appendix F equations and passes | Open. The printed value is rounded to 0.1 fF, so the tolerance of the case is tighter than the fixture. |
| Magic extracts a capacitance between the top and bottom plates of the unit MiM beside the MiM device itself (1.52 fF at 4 x 4 um, about 4.7 percent of the unit), mostly the met4-over-met3 overlap that the device already holds. The extracted netlists therefore count part of every unit's plate capacitance twice. | the extraction comparison of `tests/test_parasitics.py`, which prints it | Open, no failing case yet. It scales every unit alike, so the weights keep their ratios, but the extracted noise comparison of the noise bench must take it into account. |
| The top-node parasitic of the sizing holds the MiM plate edges and the junctions of the sized M1 and M1L, but not the met4 straps that will join the top plates over the array. | reading `pawsizer.sizing.array.parasitics` | Open until the array layout exists, whose extraction gives the strap capacitance. |
| The engine's pedestal model holds only M1's channel charge and feedthrough at the top plate's voltage at the sampling edge, which is vcm at every DC level, so its predicted span is near zero. The share of the channel charge that stays on the top plate depends on how well M2/M3 hold the bottom plates during M1's edge, and at ss_cold the input gate's time constant at 1.0 V (about 1.6 kohm on the 64-unit group, a few ns) is far longer than the 100 ps edge, while at 0.1 V it is shorter. That split is signal dependent and is not modelled. | reasoning on the pedestal model of `pawsizer.sizing.pedestal` and the sized input gate | Open in the engine. The short pedestal bench reads a span of 0.0097 mV at tt and 0.0025 mV at ss_cold on the schematic (`pawsizer.schematic` runs at 6628ad4), about a hundredth of the 0.78 mV row, so the split does not bind yet. The extraction may move it. |
| The settling and MSB-step models hold `vcm` as an ideal source and integrate one side at a time. The `vcm` pin's package model is left out, because in the differential steps the two sides draw nearly opposite currents from it, which is exact only for a symmetric pair of kicks. | reading `pawsizer.sizing.block` | Open. The `settling` bench drives `vcm` through its package, and `tests/test_schematic_benches.py::test_settling_against_engine_as_times` shows the difference as a time. The msb bench is not built yet. |
| The thesis prints eq. 5.11 with the channel term +(V_H - V_T) W L Cox / C_s, which is -2 times what eq. 5.6 gives at V_IN = 0, and eq. 5.9 with a gain of (1 - eps) where the sign of eq. 5.5 gives (1 + eps). `pawsizer.sizing.pedestal.offset` follows eq. 5.6 and 5.7. | `tests/test_pedestal.py::test_printed_offset_is_both_steps_at_zero_input`, which fails against the printed form | Open. The case stays as the record of the printed form. |
| In the split array a full-scale input (each input at its reference) does not give all ones. The MSB groups' weights sum exactly to the attenuation, so after the MSB cycles both top plates are equal and the tie is decided as 0, which gives 1...1 0 1...1 (code 4063 for 12 bits with m = 6). The array's code range is slightly larger than the input range. | `tests/test_leak.py`, which pins the code of a 4-bit, m = 2 case at 1101 | Open. The `hold` bench sets these codes (111111101111 for +full scale and 000000001111 for -full scale), from `pawsizer.benches.codes`. |
| The block-area prediction keeps the switches, drivers and phase generator at their 2500 um2 budget line. Drawn as one `group_slice` a group, as the cells draw them today, the switches and drivers of both sides of `frontend12` take about 6550 um2 (the line "switches and drivers ... drawn as one group_slice a group" of the report "frontend12 sizing"), which would put the block near 16000 um2, over the 15000 um2 area row. Most of it is the seven drivers, the gaps and the routing of each slice, since the small groups are at the width floor. | the switch-bank estimate of `pawsizer.sizing.engine.slice_bank` | Open. The switch bank of the top cell must be packed more densely than the slices (shared drivers, groups side by side in one row), and the area row judges the drawn block. |
| The `top_peak` row was missed on the schematic: the settling bench read 2.319 V at ss_cold and 2.145 V at tt_cold against at most 2.1 V (`signoff run signoff/frontend12.toml -D form=short` at aa4b9e5), while the engine predicted 1.856 V at ss_cold. The engine took the peak from its output points, which missed a peak of 2.40 V a fraction of a nanosecond after M2/M3 closed, and the input gate closed within about 0.1 ns, so the input's bond wire rang the bottom plates about 0.5 V past the input. | the `settling` bench in `signoff run` | Mended. The engine takes the top node's extremes at every turn of the integration, closes M2/M3 over the edge of their drivers and takes the generator's reset of each corner, and `tests/test_schematic_benches.py::test_top_peak_against_engine` holds it within 50 mV of the bench at ss_cold and tt. The input gate's drivers turn it on through a few fingers of the minimum inverter's device (`[drivers] turn_on`), and M1, M1L and the reset were sized again, so the row passes on the schematic at the seven corners. |
| The engine sized one reset length, 20 ns, at every corner, while the starved delay stage of the phase generator gave 21.4 ns at ss_cold and 20.5 ns at ff_hot on the schematic, and was drawn from fixed values, not from the sized reset. | reading `pawsizer.frontend` against `pawsizer.sizing.switches` | Mended. `pawsizer.sizing.delays` simulates the reset stage at every corner for capacitors from 0.5 to 12 um long, the sizing sets the capacitor for its reset at tt and integrates each corner with that corner's reset, and `tests/test_schematic_benches.py::test_phase_order` holds the generator's reset within 5 percent of the sizing's at ss_cold, ss_hot, ff_cold and ff_hot. |
| At the sized M1 the hold bench reads 0.0026 LSB at ff_hot for a +full-scale sample against the engine's 0.0037 LSB, 31 percent under it and outside the 30 percent target (M1 14 + 4 fingers, efcda8e). The difference between the two runs is about 1.3 uV on the top plates, near what the transient resolves over a microsecond. With the KLU solver of the benches (540e006) the same run reads 0.0013 LSB, which shows how far the solver alone moves a difference of that size. With R13's ten L = 0.15 um PMOS fingers the two agree (bench 0.876 LSB, engine 0.832 LSB). | `tests/test_schematic_benches.py::test_hold_leak_against_engine`, which fails | Mended. The two runs of the hold bench were not converged at the default setting. With the gear method and a 2 ns step the bench reads 0.00418 LSB at ff_hot, within 9e-6 LSB of its reference at ten times tighter `reltol` and half the step (document "CI time", section "Convergence"), against the engine's 0.0037 LSB, so `tests/test_schematic_benches.py::test_hold_leak_against_engine` reads signoff's run of the same job and passes without the expected-failure mark. |
| With `--unmet`, the sizing of `frontend10` under the `best_case_ron` patch keeps an M1 of 400 + 200 fingers, the closest on its grid, whose junctions leave no bridge that solves the LSB array, so that sizing stops. The fault's build therefore sizes `frontend12` alone (`make views`). | the build log of the `best_case_ron` fault in `signoff run` at aa4b9e5 | Open. An unmet search should keep the closest count that the rest of the sizing can use. |
| The bench runs cost more than the budget lines of the architecture. On the schematic of one device a finger (1628 devices) the short forms that `signoff run` judges, with the faults, come to about 660 core-minutes against the 86 of their lines (the document "CI time", section "The budget, cut again"), and the device ceiling that fits them is about 210 single-finger devices. On the schematic with `m` for the fingers, where CI runs them until the layout exists, `signoff run -D form=short` took 68 minutes and 367 CPU-minutes on 8 cores with the Sparse solver at 6628ad4, before the benches asked for KLU. With the pedestal and THD benches, `.ci/run` on a clean clone of cfe07a1 took 62.2 minutes on 8 cores (382 CPU-minutes), over the 60-minute limit, and it does not fit 2 cores. | the document "CI time" | Narrowed. With every short form at its cheapest converged setting (gear or trapezoidal with KLU, 2 to 20 ns steps, the settling reference in the same transient), `taskset -c 0,1 bash .ci/run` on a clean clone of bc7ba09 passed in 57.4 minutes and 104 core-minutes, inside the limit, and 0988c76 in 59.4 minutes. 950224b, which adds the merged extraction and its tests, took 61.2 minutes, over the limit, and b361fc7, which runs the longest fault first and the tests of signoff's figures beside the faults, passed in 57.8 minutes, 5e4145f in 52.3 minutes and e09fb4b in 54.0 minutes (document "CI time", section "Whole runs"). The margin is two to eight minutes. Still open: the pedestal line takes 38.7 core-minutes against its 30 and pytest 14.9 against its 12 (document "CI time", section "Budget"), the msb, bridge and noise benches and the extracted top cell are not built and have 10 core-minutes between them, and the one-device-a-finger schematic still costs about 2.9 times the schematic a run. |
| The switch sizing depended on its first guess. It sized the input gate once, with the M4, M5 and M6 of `START` loading the bottom plates, so a first guess of 32 M5 fingers instead of 16 gave the MSB M2 of `frontend10` 13 NMOS fingers instead of 12. The sizing of `frontend12` did not move. | a mutant that the random fault draw of issue 18 (seed 20261220) left alive, one of three that the issue names of its four survivors | Mended. The input gate, hold gate and DAC switches are sized in turn until no count moves, which gives `frontend10` 11 + 6 input gate fingers from either guess and keeps `frontend12` at 70 + 35. `tests/test_first_guess.py::test_frontend10_switches_do_not_depend_on_the_first_guess` fails on the old sizing (12 against 13 fingers). With the mended sizing the mutant gives the same devices, so no test can tell it apart. |
| No test placed a node between 1 nV and 2 nV below the first point of a drain-current table, so a lower tolerance of 2 nV instead of 1 nV in the table check of `Switch.current` and `Circuit.simulate` passed. | a mutant of the same draw, named in the issue | Mended. `tests/test_transient.py::test_a_node_just_below_the_first_table_point_fails` places a node 1.5 nV below the table and expects `OutsideTables` from both, and fails with either half of the mutant. A node 0.5 nV below still runs. |
| No test checks the device plots, so a changed figure size or line width of the off-current plot in `pawsizer.devices.plots` passes. | a mutant of the same draw, named in the issue | Open and not tested. The plots are drawn by `make plots` for the documents, and no sizing or bench reads them. |
| The engine holds `vcm` ideal, so it leaves out the ringing of the `vcm` pin's bond wire after the reset kick. Where M1 is strong the peak of the +full-scale step is that kick, and the settling bench reads 1.610 V at ff_hot against the engine's 1.556 V, and 1.595 V at tt_hot against 1.566 V, on the schematic of efcda8e. At ss_cold, where the peak follows the input kick, they agree within 6 mV. | the settling bench against the engine at the seven corners | Open. `tests/test_schematic_benches.py::test_reset_kick_peak_against_engine` holds the ff_hot case as an expected failure. The row keeps more than 20 percent of its margin at those corners. |
| The THD post script refuses a record only when the spare bins (neither DC, the fundamental nor harmonics 2 to 9) hold -60 dBc or more of the fundamental. A record that is slightly off coherence leaks less than that into the spare bins and about as much into the harmonic bins, which could move a figure near the -70 dBc row by a dB or more while it passes. | reasoning on `pawsizer.measure.thd` | Open. The benches set the tone as an exact bin of the record, so the post script sees no such record today; a tighter bound would refuse a design whose harmonics above the 9th reach -60 dBc. |
| The short pedestal form spends 290 ns a level, not the 250 ns of the architecture, because every reclose runs the phase generator's reset (up to 50 ns at ss_hot) before M2/M3 close, and the reading waits for it. | timing the bench against the architecture's table | Open. The reset of the reclose also gives the held value from which the bench takes its attenuation. |
| The full `thd` form is not converged at ngspice's default tolerances. At ss_cold on the schematic it read -73.03 dBc with the Sparse solver (6628ad4), -72.56 dBc with KLU and -72.77 dBc with KLU and the gear method (540e006), while the short form read -72.94 dBc with either solver and with a 1 ns or a 10 ns step. The spread, 0.47 dB, is more than a tenth of the margin (0.26 to 0.30 dB), so the comparison of the two forms cannot decide. The held samples come from charge redistribution after three switching edges a conversion, where the local error of each step (reltol 1e-3 of about 1 V) stays in the held charge, while the short form reads a smooth track. | `tests/test_thd_forms.py::test_short_form_stands_in_for_the_full_one`, which failed in `.ci/run` at edb7c9f (0.373 dB against 0.256 dB) and is now an expected failure | Mended. The full `thd` form at ss_cold read -72.563 dBc with the trapezoidal rule at the default tolerance and -72.761 dBc at reltol 1e-4 with half the step, and -72.769 dBc with the gear method, whose reference also reads -72.761 dBc, so the full THD forms take the gear method (document "CI time", section "The full THD form"). The short form stands 0.17 dB from it, inside a tenth of the margin. The test on every landing compares the two forms on the reduced instance of design review R31 (`tests/test_thd_forms.py`), which passes. |
| A random draw of twelve mutants of `pawsizer.measure` (seed 20261221, run against the measure tests) left two alive that changed only the text of an error message. The draw's record names neither mutant's file or line, so no case was written for them. Most tests of `pawsizer.measure` match an error by its type, and many by a word of its text, so a message garbled elsewhere than in those words would pass. | the mutant draw named in issue 28 | Open. A third survivor of the draw, an attenuation of exactly zero accepted by `pawsizer.measure.hold`, is mended: `tests/test_measure_hold.py::test_one_sign_of_zero_attenuation_is_refused` fails under it. |
| The model part of the device cache key hashes every file that the kit's library section includes, but not the section's own lines, such as a `.param` line written in the section itself. An edit there would leave the device tables current. | reading `pawsizer.devices.kit.models_digest` while the key was cut to the code that makes the tables | Open. The kit's library under `$PDK_ROOT` is not edited by the project, and a new kit version changes the included files too. |
| The settling figure read in one transient is the settling error plus the differential pedestal of the case's level, since the reconnected top plates carry both. With the converged decks it reads 0.0307 LSB at ss_cold and 0.0177 LSB at tt, where the two runs that it replaced read under 1.3e-4 LSB, so the figure is the +0.2 V level's pedestal. A design whose pedestal at full scale or at the gate's peak comes near 0.5 LSB would fail the settling row for its pedestal. | reasoning on the reclose, and `tests/test_settling_reference.py` | Open. The pedestal row bounds the pedestal's span at 0.78 mV, and the settling row keeps more than 85 percent of its margin at every corner on the schematic. |
| The settling bench's time to 0.5 LSB (`settled_<case>`) weights the top-node quantity with the capacitances of the sizing at tt, at every corner and on the extracted block alike. A weight that is off by a share moves the error read from it by about that share. | reasoning on the settling template | Open. The time is compared with the engine only at ss_cold, where it read 130.1 ns against 130.9 ns from the earlier sweep of sampling edges. |
| The reduced instance of the THD form comparison keeps the input gate's soft turn-on devices as sized for the input gates of every MSB group of the block, so its one gate (70 + 35 fingers) turns on about twice as fast as `[drivers] turn_on` intends. M1's NMOS and PMOS junctions are scaled together, because the sizing stores only their sum. | reasoning on `pawsizer.reduced` | Open. The comparison is of the track phase and the held samples, not of the turn-on edge, and the junctions are under 0.01 percent of the top node. |
| The sizing key holds more than the sizing reads: the templates of the cell netlists and the whole of `signoff/frontend12.toml`, so an edit there sizes again for nothing. A kept sizing JSON keeps the command and commit of the run that wrote it, so a report written from it by `make docs` can name `make design`. The fault tests copy `build/devices` into their copies but not `build/delays`, so each copy runs the reset-stage decks again (about 25 CPU-s). | the sizing key and its tests | Open. None of them reuses a stale sizing. |
| Some readers of the device tables still live in files that the cache key holds (`Curve.at` and the field lookup of `DeviceData` in `tables.py`, `MimData.capacitance` in `mim.py`), so an edit of them sweeps the tables again although the tables do not change. | keying the device cache by the code that makes the tables | Open. It costs a sweep, never a stale table. |
| A spec fault's copy is not shown to extract a netlist other than the clean one (design review R30). The sizing faults now build with `make views layouts extract`, and in signoff's fault run of `make test` on the tree that added the merge, the copies extracted `m1gate` with 4 fingers (`m1_quarter_width`) and 12 (`best_case_ron`) against the clean 18 (build logs of each fault in signoff's run folder), but the spec items that the faults fail are judged on the schematic of `frontend12`, which has no layout to extract. | the issue of the merged extraction | Open until the top cell is laid out. The test then applies each spec fault to a copy, runs its build and compares the copy's merged `frontend12` with the clean one. |
| `group_slice` is drawn with its ports numbered `top bot trk z up dn vin vcm vrefp vrefm vdd vss`, while its schematic begins `vin vcm`. `make extract` numbers the ports in the schematic's order before it writes the netlist, so signoff's match is not affected, but a LEF or symbol taken from the drawn cell would carry the drawn order. | reading Magic's port indices during the extraction work | Open. The layout generator should number the ports in the schematic's order. |

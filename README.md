# pawsizer

pawsizer sizes the sampling front end of a charge-redistribution SAR ADC from a specification file, writes its netlists and its layout, and hands the block to `signoff` for DRC, LVS, extraction and simulation over corners. The first block is `frontend12`, the 12-bit, 1 MS/s differential front end at 1.8 V on SKY130. It contains two capacitor DACs with their bottom-plate sampling switches, the DAC reference switches, the switch drivers and a sampling-phase generator. Every row is met at a supply of 1.8 V, the only supply that the sizing and the corners use. No supply tolerance is designed for. At 1.62 V and ss, -40 C, M1 no longer conducts at vcm and the acquisition fails the settling row.

This release contains the skeleton of the tool, the first cells of the block, the device data of the kit's switches at every corner, the sizing engine, which sizes the capacitor array, every switch, the reset, the drivers and the area and predicts the figure of every row at every corner, the schematic of the whole top cell with its phase generator, and the `settling`, `hold`, `pedestal`, `thd` and `thd490` benches, which `signoff` runs on that schematic at every corner and the pedestal over 40 mismatch samples. The layout of the top cell, the `noise`, `msb` and `bridge` benches and the views come in later releases, and every item that is not built yet is listed on `signoff/pending`.

## Install

You need a Debian machine with `make` and Python 3.11 or later with its `venv` module (`apt-get install make python3-venv`). The project also needs tools that it does not ship, which you install yourself:

- magic, netgen, ngspice and klayout on your `PATH`
- the SKY130 PDK under `$PDK_ROOT`
- the `signoff` command on your `PATH`

Nothing else needs setting up. The first `make` creates a virtual environment in `.venv` and installs pawsizer with numpy, scipy, jinja2, matplotlib and pytest into it.

## Commands

You need two commands, both run from the repository root.

| command | what it does |
|---|---|
| `make` | characterises the switches at every corner into `build/devices/`, sizes `frontend12` and the 10-bit study into `build/sizing/`, and builds every netlist, bench, layout and extraction from source into `build/` |
| `make test` | the same build, with `signoff run signoff/frontend12.toml -D form=short` started as soon as the netlists, benches, layouts and their extractions are built, beside the 10-bit study and then pytest, each printing its output when it ends. The tests that compare the engine with the benches, which read signoff's figures and run logs of that run (`pytest -m signoff`), start once signoff's spec check has written them and run beside its faults. Then come the comparison of the predicted cell areas with signoff's, and `signoff/pending` at the end |

`make signoff-full` runs signoff on the full forms of the benches, as a release does, and then compares the full `thd` form at ss_cold with the short form of the last short run on the same build (`pytest -m release`). `make signoff` runs signoff on the form that `FORM` names (full by default) without that comparison, and `make signoff FORM=short` on the short forms. `make convergence` runs the convergence pairs of the benches outside CI (see "Benches").

CI runs `bash .ci/run` on a fresh clone. It installs the Debian packages that are missing, runs `make test` with an empty home folder and prints the time of every stage and the open items.

## Sign-off

The block is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that some items fail and that every failing item is listed on `signoff/pending` with its reason. Any other last line means the run itself went wrong.

The limits are locked. `signoff/frontend12.limits.toml` is a copy of the locked limits file and is never edited. `signoff/frontend12.toml` includes it and adds the project's own rows, the cells, the benches and the planted faults. The configuration is named `frontend12-$form`, where `form` (`full` unless `-D form=short` is given) chooses the bench decks, so a pending row can name one form, such as `frontend12-full:spec:settling`.

Three planted faults are listed in the configuration, each a patch under `tests/faults/` that signoff applies to a copy of the project: `m1_quarter_width` and `best_case_ron` must fail the settling row, and `bottom_plate_order`, which opens M2/M3 before M1, must fail the pedestal row. Each is judged on the schematic at the seven corners.

## Cells

Every switch uses L = 0.15 um, except the PMOS half of M1 at L = 0.5 um, and is drawn as fingers of one fixed width per device class. Every capacitor is a `sky130_fd_pr__cap_mim_m3_1`. Every cell takes its sizes from the sizing: `unitcap` the unit, `tgate` the input gate M2/M3 of the MSB group, `m1gate` M1 (and M1L), `pswitch` and `nswitch` M5 and M6 of the MSB group, `inverter` the minimum inverter, and `group_slice` the group of two units with its scaled switches.

| cell | contents | ports |
|---|---|---|
| `unitcap` | one `sky130_fd_pr__cap_mim_m3_1` drawn from its layers (met3, capm, via3, met4) | `top bot` |
| `tgate` | transmission gate, NMOS and PMOS fingers with their own gate pins | `a b gn gp vdd vss` |
| `m1gate` | M1, the top-plate switch to `vcm`: NMOS fingers at L = 0.15 um and PMOS fingers at L = 0.5 um, with their own gate pins | `a b gn gp vdd vss` |
| `nswitch` | NMOS switch (M6) | `a b g vss` |
| `pswitch` | PMOS switch (M5) | `a b g vdd` |
| `inverter` | driver stage | `in out vdd vss` |
| `group_slice` | one DAC group on one side (thesis Figure 5.17): the M2/M3 input gate, M4 to `vcm`, M5 to `vrefp`, M6 to `vrefm`, their drivers and two unit capacitors | `vin vcm vrefp vrefm top bot trk z up dn vdd vss` |
| `frontend12` | the block: two `cdac`, two `bank` and `phases`, as a schematic (its layout comes later) | `vinp vinn vcm vrefp vrefm topp topn sample test_hold z0..z11 u0..u11 d0..d11 vdd vss` |

`frontend12` holds three subcircuits of its own, each a cell that the layout will draw. `cdac` is one side's capacitor array: the MSB groups on the top plate, the LSB groups and the termination unit on the LSB node, and the bridge. `bank` is one side's switches: M1 and M1L, and M2/M3, M4, M5 and M6 of every group, with their drivers. One tapered chain drives M1 and M1L, with its complementary gate net taken from the stage before the last, and each group has its own chains for M4, M5 and M6. The NMOS and the PMOS halves of the MSB input gates have a chain each, whose last stage turns its half off at full strength and on through a few fingers of the minimum inverter's device alone. The input gate therefore turns on over a few nanoseconds, so that the input pin's bond wire does not ring the bottom plates past the input and kick the top plate above the `top_peak` bound (`[drivers] turn_on`, the shortest 10-90 % edge at any corner), while the sampling edge stays fast. M4 of an MSB group is on during `phi_reset`, or when `zk` is high and `phi_track` is low. The block does not mask M5 and M6. From the rise of `sample` until a group's bit cycle, the SAR logic must hold that group's `uk` and `dk` low and its `zk` high (an MSB group's `zk` is ignored during track). A code left on `uk` or `dk` during track joins the input to a reference and spoils the sample. `phases` makes the phases from `sample` and `test_hold`:

| phase | high | drives |
|---|---|---|
| `phi_top` | while `sample` is high and `test_hold` is low | M1 and M1L |
| `phi_reset` | from the rise of `sample` until a starved delay stage switches, whose capacitor the sizing sets for the reset at tt (the sizing report lists the reset at every corner) | M4 of every MSB group |
| `phi_bottom` | from a gap of about 1 ns after `phi_reset` falls until a gap after `sample` falls | M2/M3 of every MSB group |
| `phi_track` | from the rise of `sample` until a gap after `phi_bottom` falls | holds M4 of the MSB groups off |

At the switch gates of the schematic, M2/M3 close 0.9 ns (ss_cold) and 0.7 ns (ff_hot) after M4 of the last MSB group opens, and open 425 ps and 390 ps after M1 (`tests/test_schematic_benches.py::test_phase_order`, at commit 829e969).

The N side's bank takes `dk` on its `up` inputs and `uk` on its `dn` inputs, so that `uk` moves the P side to `vrefp` and the N side to `vrefm`. The bottom-plate nets (`botp_k`, `botn_k`), the LSB nodes (`lsbp`, `lsbn`) and the phases are nets of the top cell, so that a bench can probe them under a layout fault. `make netlists` also writes `build/netlist_fingers/frontend12.spice`, the same schematic with every finger and every unit a device of its own, as the extraction will give it, to time the benches.

The kit's models scale the mismatch of a device by its `mult` parameter, never by `m`, so every kit device that the project writes with `m` above one also carries `mult` equal to `m`, in the schematic, the schematic of one device a finger and the merged extraction. `pawsizer netlist`, `pawsizer benches` and `pawsizer extract` check every file they write and stop on a device that lacks it.

The device names M1 to M6 follow the reference thesis, *Applying the "Split-ADC" Architecture to a 16 bit, 1MS/s differential Successive Approximation Analog-to-Digital Converter* (C. K. Y. Chan, M.S. thesis, Worcester Polytechnic Institute, 2008).

## Specification file

`specs/frontend12.toml` holds the design inputs of the block, and `specs/frontend10.toml` those of the 10-bit, 2 MS/s study. Every value with a dimension carries its unit (`"1.8 V"`, `"100 ps"`, `"0.2 pF"`, `"9500 um2"`), and a missing or unknown key, a unit that does not parse, a negative time or a reference outside the supply stops every command with the key and the file.

| key or table | contents |
|---|---|
| `name`, `kit` | the block's name and the kit (`sky130`) |
| `limits` | the limits file, whose rows are the limits and whose corners are the sizing corners |
| `own` | a file with the project's own rows (`hold_leak`, `top_peak`), which bind like the limits |
| `[converter]` | resolution and sample rate |
| `[supply]`, `[levels]` | VDD, vcm, vrefp and vrefm |
| `[phases]` | track, the reset's shortest and longest length, hold, the MSB cycle and the other bit cycles |
| `[tones]` | the THD tones: differential peak-to-peak amplitude, record length, start-up samples and the tone bins |
| `[package.PIN]` | source resistance, bond-wire resistance and inductance, and pin capacitance of every analog pin |
| `[margins]` | the part of a limit that the sizing keeps free (noise, settling, hold leak, THD, MSB step) |
| `[settling]` | `peak`, the differential input at which the input gate's on-resistance peaks (ss at -40 C), the second step of the settling model |
| `[fingers]` | the finger of every drawn device class (M1 and its PMOS half, M2, M3, M4, M5, M6), which the device data sweep and the sizing counts |
| `[capacitor]` | the smallest MiM side, the kit's MiM mismatch coefficient, the sigma target of one unit and the largest bridge error in LSB |
| `[drivers]` | the minimum inverter, the fan-out of the tapered drivers and the shortest turn-on edge of the input gate |
| `[area]` | the area budget: arrays with dummies, switch bank, guard ring and margin |
| `[options]` | `split`, the split front end of the study |
| `[devices]` | the edge rate and hold capacitor of the charge-injection sweep, and extra device classes |

The corners are never listed there. They come from the limits file, `signoff/frontend12.limits.toml`, so the device data and the sizing use the seven corners that signoff judges.

## Device data

`make devices`, which `make` runs, calls `pawsizer devices specs/frontend12.toml`. It sweeps one finger of every device class that the layout draws, at its own width and length and at the 0.42 um floor, at every corner, and keeps the tables in `build/devices/`. A second run reads them back unless the kit's model files, the sweeps, ngspice or the code that makes the tables have changed, and code that only reads them, such as the on-resistance accessor, is not part of that check. The sweeps, the cache and the plots are described in the document "Device data" in `doc/`, and `make plots` redraws the plots. The sizing below also measures the MiM capacitance at every corner with ngspice and keeps it beside the tables.

## Sizing

`pawsizer size specs/frontend12.toml` reads the specification, the device data and the MiM data, and sizes the design. It chooses the split point m and the unit MiM of least array area that meets the noise row at its hot corners with the noise margin, the MiM's smallest side and the matching target. It then solves the bridge with the parasitic of the LSB node, computes the weights with a capacitor-network solver, sizes the switches from the dynamics and a tapered driver for every switch gate, and predicts the area from the layout generator's pitch functions. The switches are sized in this order: M2/M3 from the THD of the tracking model with the input gate's on-resistance curve, M4 from the larger of the hold settling and the return of the MSB step, M5 and M6 from a time-domain model of the MSB step through the reference pin's package, and M1 with the reset length from the acquisition, integrated with the drain-current tables from the worst previous state to the full scale and to the gate's peak level, with the top-plate peak and the hold leak as constraints. The reset of each corner comes from a simulation of the phase generator's reset stage at that corner, and the input gate closes over the edge that its soft drivers give at that corner. It then predicts the figure of every row at every corner. The document "Sizing engine" in `doc/` describes the models, the targets and what the models leave out. It prints its progress and writes `build/sizing/frontend12.json` and `doc/sizing/frontend12.md`, which list every result with its binding constraint and margin. A specification that cannot be met stops with the constraint that failed and its numbers, for example `arrays area: 1.05e+04 um2 against at most 9500 um2`. With `--unmet` the sizing goes on past an unmet row, keeps the M1 that comes closest where none meets its rows, prints every unmet row, and writes the sizing all the same. The planted faults build with it (`make views SIZE_FLAGS=--unmet`), so that a faulted design reaches the benches instead of stopping the build.

`make` runs the sizing of both designs after the device data and before the netlists and layouts, which take every size from `build/sizing/frontend12.json`. It writes its reports under `build/sizing/`, and `make docs` rewrites the committed ones in `doc/sizing/`. The sizing of one design takes about a minute on 8 cores, because the searches integrate the acquisition and the DAC steps many times. Add `--jobs N` to set the worker count. The JSON holds a key over the source files and templates that the sizing runs, the specification with its limits and own-rows files, the stored device and MiM tables, `--unmet` and the versions of Python, NumPy, SciPy and Jinja2, and `pawsizer size` keeps the JSON and writes the report from it while that key is unchanged. Delete `build/sizing/NAME.json` to size again anyway.

## Benches

The benches are plain ngspice decks rendered from Jinja2 templates into `benches/full/` and `benches/short/`. Each drives every analog pin through the package model of the specification file, feeds the block from `{vdd}`, and prints its figures as `name = value`. `signoff` supplies the models of each corner and the netlist of `frontend12`, and a `post` command of `pawsizer.measure` turns the printed voltages into the figures of the rows.

| bench | what it runs | figures |
|---|---|---|
| `settling` | from the opposite full scale (every bottom plate on the opposite reference), a track of 200 ns to +full scale, to -full scale and to +0.2 V differential, where the input gate's on-resistance peaks; after the sampling edge `test_hold` keeps M1 and M1L open while `sample` rises again, whose reset gives the held value and whose input gate reconnects the bottom plates to the same input | `error_lsb`: the differential top-plate voltage after the reconnection, which a settled sample returns to vcm, referred to the input by the attenuation of the held values, the largest of the three cases (it holds the settling error and the level's pedestal); `top_peak_v`: the highest and the lowest top plate during track, printed under one name; it also prints the higher top plate as `phi_reset` falls (`top_reset_<case>`) and the last time in the track that the charge-weighted top-node quantity is 0.5 LSB from its sampled value (`settled_<case>`) |
| `hold` | a full-scale sample of each sign, its hold phase and the bit cycles with the codes that the SAR logic sets, then `test_hold` recloses M2/M3 with M1 open; a second run recloses right after the sampling edge | `lost_lsb`: the difference of the two runs' differential top-plate voltages, referred to the input, the larger of the two signs |
| `pedestal` | each level is tracked for 200 ns and sampled; then `test_hold` keeps M1 and M1L open while `sample` rises again, whose reset puts the MSB bottom plates on vcm (the held value) and whose input gate reconnects them to the same input (the pedestal) | `span_mv`: the differential top-plate voltage after the reconnection, referred to the input by the attenuation of the two full-scale levels, max minus min over the levels; `offset_mv`: the common-mode step of the top plates, M1's own injection; `phase_delay_ns`: from the fall of `phi_top` to that of `phi_bottom` at the first sampling edge |
| `thd`, `thd490` | a 1.4 Vpp differential sine at 3/32 and 15/32 of the 1 MHz sample rate, 32 coherent samples after 4 samples of start-up | `thd_dbc`: harmonics 2 to 9 against the fundamental, from the FFT of the 32 samples (`pawsizer.measure.thd`), with each harmonic as `hK_dbc` |

The short forms are what CI runs:

| bench | full form | short form |
|---|---|---|
| `settling` | both full scales and the gate's peak | +full scale and the gate's peak |
| `hold` | both signs | +full scale |
| `pedestal` | eleven levels: -1.6 V to +1.6 V differential in steps of 0.4 V, and +/-0.2 V | five levels: both full scales, +/-0.2 V and zero |
| `thd`, `thd490` | 36 conversions, each tracked for 200 ns and held on vcm, the bit cycles held; the held differential top plate is read 45 ns after each sampling edge | the track phase held (M1, M1L and the input gates on, no edge); the charge-weighted top-node quantity of each side, the sum over the MSB groups of (C_k/C_msb)(v_bot_k - v_top) with the bridge and parasitic terms, is read at the 32 sampling instants |

The pedestal and THD benches drive the inputs without the bond wire's inductance, which rings only while the input gates are open and multiplies the time points. Each level of the pedestal bench takes 290 ns: the track, 10 ns to the reclose and 80 ns for the reclose, whose reset is up to 50 ns long at ss_hot.

`make mc SAMPLES=N` runs the pedestal bench with N mismatch samples at tt through `signoff sim` (the form that `FORM` names, full by default) and prints the mean, the sigma, the range of `span_mv` and the worst sample with its seed (`pawsizer.measure.spread`).

The 40 samples of the short form at tt on the schematic read a `span_mv` of 0.0556 mV mean and 0.0057 mV sigma (0.0467 to 0.0700 mV) while the netlists gave `m` alone, in signoff's run of the CI job at bc7ba09. With `mult` equal to `m`, `make mc SAMPLES=40 FORM=short` on the tree of the commit that added `mult` read 0.0561 mV mean and 0.0024 mV sigma (0.0512 to 0.0613 mV, worst at seed 39), against 0.0566 mV without mismatch. Each MiM group, M1 and M2/M3 had drawn the mismatch of a single finger before, which made the sigma 2.4 times as large.

Every deck sets its relative tolerance and its largest time step, which is also its print step (`pawsizer.benches.ACCURACY`). A figure counts only where it has converged: `make convergence` runs every bench of the short forms (`CONVERGENCE_FORMS="short full"` adds the full ones) at the seven corners at the deck's own setting, and at tt and the worst corner of each judged figure once more at ten times tighter `reltol` and half the step with the same method, measures both runs with the post scripts of `signoff/frontend12.toml`, and holds each pair within a tenth of its row's margin. It then pairs the THD forms of the reduced instance that pytest compares (`pawsizer.reduced`) at tt and ss_cold. It writes the tables of pairs, with the CPU time of every run, to `build/convergence/table.md` and `reduced.md`, and ends with the tests that need them (`pytest -m accuracy`). The table of the committed decks is kept in the document "CI time", and a test holds every committed deck to the setting recorded there.

`pawsizer.schematic` runs the same decks on the schematic with pawsizer's own ngspice runner, at any corner of the limits file. The tests use it only for runs that signoff does not make (the phase order, the hold bench with R13's M1, the pedestal under the order fault, the reduced THD instance and the convergence pairs), and read every other bench figure from signoff's run. From the command line, `pawsizer bench specs/frontend12.toml pedestal thd --corner ss_cold --form short --jobs 2` runs the named benches (all of them by default, in both forms unless `--form` is given) and prints the time of each run; `--netlist build/netlist_fingers/frontend12.spice` runs them on the schematic of one device a finger.

## Outputs

| path | contents | committed |
|---|---|---|
| `netlist/*.spice` | one SPICE netlist per cell, whose first line names the generator that wrote it | yes |
| `benches/FORM/*.sp` | the bench decks of each form, whose first lines name the bench and the generator | yes |
| `build/netlist_fingers/` | the top cell with one device a finger | no |
| `build/gds/` | the GDS of every cell | no |
| `build/mag/` | the Magic view of every cell | no |
| `build/extract/` | Magic's extraction of every cell, one device a finger, with its run folders | no |
| `build/merged/` | the extraction with parallel fingers merged, which signoff matches and simulates | no |
| `build/devices/` | the device tables, one file per corner and device class, the MiM data of every corner, and the ngspice run folders | no |
| `build/sizing/*.json` | the sizing of each design, which the generators read | no |
| `build/delays/` | the reset stage's delay at every corner, which the sizing keeps for its next run | no |
| `build/convergence/` | the convergence pairs of `make convergence` and their tables | no |
| `doc/sizing/*.md` | the sizing reports, each naming the command and commit that wrote it | yes |
| `doc/devices/*.png` | the plots of on-resistance and off current, each captioned with the command and commit that drew it | yes |
| `build/signoff/` | the reports and run folders of `signoff` | no |

`signoff` checks the committed netlists and benches against the ones that `make` has just built. When you change a generator, a template or a size, run `make views`, which copies the rebuilt netlists into `netlist/` and the benches into `benches/`, and commit them. Never commit anything under `build/`.

## Repository layout

| folder | contents |
|---|---|
| `specs/` | the specification files `frontend12.toml` and `frontend10.toml`, and the limits of the 10-bit study |
| `src/pawsizer/` | the Python package: specification reader, cell parameters, netlist, bench and layout generators, the ngspice runner, the device data, the sizing engine and the measurements |
| `netlist/` | the generated SPICE netlists |
| `benches/` | the generated bench decks, by form |
| `signoff/` | the signoff configuration, the locked limits copy and `pending` |
| `tests/` | the pytest tests |
| `tests/cases/` | input files that the tests read |
| `tests/fixtures/` | reference data that the tests compare against |
| `tests/faults/` | the planted faults that signoff must catch |
| `doc/` | the design review table (`design_review.rst`), the CI time record (`ci_time.md`), the layout notes, the device data and its plots, the sizing engine and its reports, and the listed misses |
| `.ci/` | the CI script `run` |

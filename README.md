# pawsizer

pawsizer sizes the sampling front end of a charge-redistribution SAR ADC from a specification file, writes its netlists and its layout, and hands the block to `signoff` for DRC, LVS, extraction and simulation over corners. The first block is `frontend12`, the 12-bit, 1 MS/s differential front end at 1.8 V on SKY130. It contains two capacitor DACs with their bottom-plate sampling switches, the DAC reference switches, the switch drivers and a sampling-phase generator.

This release contains the skeleton of the tool, the first cells of the block and the device data of the kit's switches at every corner. The sizing engine, the full array, the benches and the views come in later releases, and every item that is not built yet is listed on `signoff/pending`.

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
| `make` | builds every netlist and every layout from source into `build/`, and characterises the switches at every corner into `build/devices/` |
| `make test` | the same build, then pytest, then `signoff run signoff/frontend12.toml`, and prints `signoff/pending` at the end |

CI runs `bash .ci/run` on a fresh clone. It installs the Debian packages that are missing, runs `make test` with an empty home folder and prints the time of every stage and the open items.

## Sign-off

The block is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that some items fail and that every failing item is listed on `signoff/pending` with its reason. Any other last line means the run itself went wrong.

The limits are locked. `signoff/frontend12.limits.toml` is a copy of the locked limits file and is never edited. `signoff/frontend12.toml` includes it and lists the cells.

## Cells

Every switch uses L = 0.15 um, except the PMOS half of M1 at L = 0.5 um, and is drawn as fingers of one fixed width per device class. Every capacitor is a `sky130_fd_pr__cap_mim_m3_1`. The first-cut widths live in `specs/first_cut.toml`. They are hand estimates, which the sizing engine will replace.

| cell | contents | ports |
|---|---|---|
| `unitcap` | one `sky130_fd_pr__cap_mim_m3_1` drawn from its layers (met3, capm, via3, met4) | `top bot` |
| `tgate` | transmission gate, NMOS and PMOS fingers with their own gate pins | `a b gn gp vdd vss` |
| `m1gate` | M1, the top-plate switch to `vcm`: NMOS fingers at L = 0.15 um and PMOS fingers at L = 0.5 um, with their own gate pins | `a b gn gp vdd vss` |
| `nswitch` | NMOS switch (M6) | `a b g vss` |
| `pswitch` | PMOS switch (M5) | `a b g vdd` |
| `inverter` | driver stage | `in out vdd vss` |
| `group_slice` | one DAC group on one side (thesis Figure 5.17): the M2/M3 input gate, M4 to `vcm`, M5 to `vrefp`, M6 to `vrefm`, their drivers and two unit capacitors | `vin vcm vrefp vrefm top bot trk z up dn vdd vss` |

The device names M1 to M6 follow the reference thesis, *Applying the "Split-ADC" Architecture to a 16 bit, 1MS/s differential Successive Approximation Analog-to-Digital Converter* (C. K. Y. Chan, M.S. thesis, Worcester Polytechnic Institute, 2008).

## Specification and device data

`specs/frontend12.toml` holds the design inputs of the block: the supply, vcm and the references, the edge rate and hold capacitor of the charge-injection sweep, and the names of its limits file and its cell sizes. Every value carries its unit (`"1.8 V"`, `"100 ps"`). The corners are never listed there. They come from the limits file, `signoff/frontend12.limits.toml`, so the device data and the sizing use the seven corners that signoff judges.

`make devices`, which `make` runs, calls `pawsizer devices specs/frontend12.toml`. It sweeps one finger of every device class that the layout draws, at its own width and length and at the 0.42 um floor, at every corner, and keeps the tables in `build/devices/`. A second run reads them back unless the kit's model files, the device code, the sweeps or ngspice have changed. The sweeps, the cache and the plots are described in the document "Device data" in `doc/`, and `make plots` redraws the plots.

## Outputs

| path | contents | committed |
|---|---|---|
| `netlist/*.spice` | one SPICE netlist per cell, whose first line names the generator that wrote it | yes |
| `build/gds/` | the GDS of every cell | no |
| `build/mag/` | the Magic view of every cell | no |
| `build/devices/` | the device tables, one file per corner and device class, and the ngspice run folders | no |
| `doc/devices/*.png` | the plots of on-resistance and off current, each captioned with the command and commit that drew it | yes |
| `build/signoff/` | the reports and run folders of `signoff` | no |

`signoff` checks the committed netlists against the ones that `make` has just built. When you change a generator or a size, run `make views`, which copies the rebuilt netlists into `netlist/`, and commit them. Never commit anything under `build/`.

## Repository layout

| folder | contents |
|---|---|
| `specs/` | the specification file `frontend12.toml`, and `first_cut.toml` with the first-cut cell sizes |
| `src/pawsizer/` | the Python package: specification reader, cell parameters, netlist and layout generators, the ngspice runner and the device data |
| `netlist/` | the generated SPICE netlists |
| `signoff/` | the signoff configuration, the locked limits copy and `pending` |
| `tests/` | the pytest tests |
| `tests/cases/` | input files that the tests read |
| `tests/fixtures/` | reference data that the tests compare against |
| `tests/faults/` | the planted faults that signoff must catch |
| `doc/` | the design review table (`design_review.rst`), the CI time record (`ci_time.md`), the layout notes, the device data and its plots, and the listed misses |
| `.ci/` | the CI script `run` |

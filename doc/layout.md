# Layout

Every cell is drawn by `pawsizer.layout` as a Magic Tcl script from the sizes in the sizing (`build/sizing/frontend12.json`, listed in the report "frontend12 sizing"), and batch Magic runs the script with the kit's rc file in a folder of its own under `build/layout/`. Each run writes `build/gds/CELL.gds` and `build/mag/CELL.mag`, which `signoff` checks for DRC, LVS and extraction. The same sizes feed the Jinja2 schematics in `netlist/`, so the two views cannot drift apart. You build both with `make`.

## Switches and drivers

Every switch is a finger array with one finger width and one gate length per device class (design review R2). The gate length is 0.15 um except in the PMOS half of M1, which is drawn at 0.5 um to keep its leak in a full-scale hold under 1 pA a finger (design review R13). A device of W = 8 um in the netlist is, for example, `W=2 m=4`, four fingers of 2 um, and the layout has exactly four gates over one diffusion. LVS merges the parallel fingers and compares the total.

The arrays are painted from Magic's layers with the contact spacings of the kit's device generator at L = 0.15 um. The generator itself is not used for the transistors, because at L = 0.15 um it alternates the gate contacts between the top and the bottom of the fingers, so that neither the source nor the drain can leave the device on metal1 without crossing a gate pad.

Each gate keeps 0.165 um from the centre of the contact column on either side, so the finger pitch grows with the gate length:

    pitch = 2 x 0.165 um + L

The pitch is 0.48 um at L = 0.15 um, as in the generator, and 0.83 um at L = 0.5 um. The diffusion between two gates is 0.33 um wide at every length, and Magic gives half of it to each of the two fingers. An inner source or drain side is therefore extracted with an area of W x 0.33 um / 2 and a perimeter of W + 0.33 um (0.33 um2 and 2.33 um at W = 2 um), which `pawsizer.layout.mos.interior_diffusion_um` returns.

The painted array has these parts:

| part | layer | placed |
|---|---|---|
| gate strip | poly with a contact over every finger, local interconnect | above the diffusion |
| gate pad | metal1 | over column 0, which carries a source and stops at the diffusion |
| source bus | metal1, even columns | below the diffusion |
| drain bus | metal1, odd columns | above the gate strip |
| tap row and rail | p-tap to `vss` or n-tap to `vdd`, metal1 | below the source bus |
| well | nwell around the PMOS and its tap | PMOS only |

A cell with both device types places the NMOS at the bottom and mirrors the PMOS above it, so the two drain buses meet in the middle and the rails lie at the bottom (`vss`) and the top (`vdd`). The cells are listed below.

| cell | devices | ports |
|---|---|---|
| `tgate` | NMOS and PMOS, sources joined on the right | `a b gn gp vdd vss` |
| `m1gate` | M1, NMOS at L = 0.15 um and PMOS at L = 0.5 um, drawn as `tgate` | `a b gn gp vdd vss` |
| `nswitch` | NMOS (M6) | `a b g vss` |
| `pswitch` | PMOS (M5) | `a b g vdd` |
| `inverter` | NMOS and PMOS, sources on the rails | `in out vdd vss` |

## Group slice

`group_slice` is one DAC group on one side, as in the thesis's DAC cell of segment 1 (Figure 5.17), with the thesis's device names. Its switches and drivers stand in a row of columns, each an NMOS array under a mirrored PMOS array, all with the same rails. From left to right:

| column | devices | gate driven from |
|---|---|---|
| B1, B2 | two inverters | `trk` |
| M23 | input gate, M2 (NMOS) and M3 (PMOS), `vin` to `bot` | B2 (M2) and B1 (M3) |
| B3, B4 | two inverters | `z` |
| M4 | hold gate, `vcm` to `bot` | B4 (NMOS) and B3 (PMOS) |
| B5 | inverter | `up` |
| B6, B7 | two inverters | `dn` |
| M56 | M6 (NMOS, `vrefm` to `bot`) under M5 (PMOS, `vrefp` to `bot`) | B7 (M6) and B5 (M5) |

A driver output reaches the next column on metal1 and crosses a column on metal2. The drains of M23, M4 and M56 rise through via stacks to a met3 bus, which ends 1.34 um short of the capacitors (Magic's capm.11 counts a joined met3 bus as unrelated metal) and drops to a met2 strip that joins the bottom-plate pads of the two unit capacitors. Their top plates join on metal4, where `top` is labelled. One nwell covers the PMOS band of every column.

## Sizes from the sizing

Every cell takes its devices from the sizing of `frontend12`. The finger of each device class is fixed in the specification file under `[fingers]`, and the sizing chooses the finger counts.

| cell | devices |
|---|---|
| `unitcap` | the unit MiM |
| `tgate` | M2 and M3 of the MSB group |
| `m1gate` | M1, whose NMOS half is at L = 0.15 um and PMOS half at L = 0.5 um, drawn alike for M1L |
| `pswitch`, `nswitch` | M5 and M6 of the MSB group |
| `inverter` | the minimum inverter of the drivers |
| `group_slice` | the group of two units of the MSB array, with its own scaled M2/M3, M4, M5 and M6 and the minimum inverter as every driver |

The switches of a small group fall to one finger at the 0.42 um floor. In `group_slice` a PMOS gate feed is landed above or below the metal2 band, whichever side is free, and the row grows when a landing would come within 0.2 um of the NMOS gate jog or the shared nwell within 0.34 um of an NMOS diffusion. The area model of the sizing calls the same row-height function.

## Extraction

`make extract` extracts every library cell from its GDS and writes the netlist that `signoff` matches and simulates, named by `extracted` in `signoff/frontend12.toml`. It draws the layouts first. You can run the step alone with `pawsizer extract`, and `--cell` limits it to one cell.

Batch Magic reads `build/gds/CELL.gds` with the kit's rc file in a run folder of its own under `build/extract/run/`, numbers the ports in the order of the schematic in `netlist/`, and extracts the cell flat with capacitance only. These settings are used:

    extract do local
    extract do capacitance
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice merge none
    ext2spice cthresh 0

Every finger and every MiM unit is a device of its own in this netlist, which is kept as `build/extract/CELL.spice`. The step fails when the ports of the extracted subcircuit differ from the schematic's in name or order.

`pawsizer.layout.merge` then merges the parallel MOS fingers into `build/merged/CELL.spice`. Fingers merge when model, W, L, gate, bulk and the unordered pair of drain and source nets agree. Each finger is turned to the drain and source of the first finger of its group, so that its drain area and perimeter go with the drain net and its source area and perimeter with the source net. The merged instance has `m` and `mult` equal to the finger count and carries the mean of each junction area and perimeter, so that `m` times the mean is the sum. MiM units, parasitic capacitors and comments are written unchanged. A netlist that is missing or empty, a line that cannot be read, a device of an unknown model and a device without `w` or `l` stop the step.

Magic's own merge is not used, because it writes the junctions of one finger times the count (design review R29).

| cell | instances from Magic | merged |
|---|---|---|
| `unitcap` | 1 | 1 |
| `tgate` | 105 | 2 |
| `m1gate` | 18 | 2 |
| `nswitch` | 1 | 1 |
| `pswitch` | 3 | 1 |
| `inverter` | 2 | 2 |
| `group_slice` | 25 | 22 |

The merged netlists pass signoff's lvs and pex checks with the same wiring capacitance as signoff's own extraction (95.95 fF in `tgate`, 50.87 fF in `group_slice`). `tests/test_merge.py` builds `tgate`, `m1gate` and `group_slice` from the sizing and checks that every net's summed junction area and perimeter equal the unmerged extraction's within 1e-9 and that every port's capacitance at tt agrees within 1 percent. The capacitance is read from an AC run at 10 MHz with each port driven in turn, the supplies at 1.8 V and 0, the analog ports at 0.9 V and every switch off.

The merged netlist must simulate as signoff's own extraction does. `tests/test_extraction_equivalence.py` runs the settling of the bottom plate of `group_slice` through M2/M3 at ss_cold on both (the input at the positive full scale, the plate from `vrefm`, the top plate held at `vcm`), finds the time at which signoff's extraction settles to the settling row's 0.5 LSB, and reads the merged netlist's error at that time. The difference must stay within a tenth of the margin of the block's settling row at ss_cold in the same CI run, and the reference run at ten times tighter `reltol` and half the step must agree to the same bound.

| netlist | instances | CPU s | settled to 0.5 LSB after the edge | error at that time |
|---|---|---|---|---|
| signoff's extraction (`signoff extract`) | 25 | 0.59 | 0.6283 ns | -0.5000 LSB |
| the same, reltol 1e-4 and a 1 ps step | 25 | | | -0.5016 LSB |
| merged (`make extract`) | 22 | 0.52 | 0.6283 ns | -0.5000 LSB |

The bound was 0.0469 LSB, from the block's 0.0307 LSB at ss_cold in signoff's run of the CI job at bc7ba09. These figures come from the test's fixture run by hand on the working tree that added the merge, with that figure in place of the current run's, since no signoff run of that tree had finished yet. CI runs the test after signoff on every landing.

The faults that change the sizing also change the drawn cells, so their build ends with `make layouts extract`, and signoff never matches a clean extraction against a faulted schematic (design review R30). The step costs about 4 CPU seconds for the seven cells.

## Unit capacitor

The unit capacitor `unitcap` is a `sky130_fd_pr__cap_mim_m3_1` drawn from its layers by `pawsizer.layout.mim`, so that units of different DAC groups can sit at the tightest pitch the kit allows. The capm rectangle (w by l) sits on a met3 bottom plate that encloses it by 0.14 um. Magic's `mimcc` is painted over the capm less 0.08 um on every side, and Magic cuts it into a grid of 0.2 um via3 at 0.4 um pitch (81 cuts in a 4 x 4 um unit), which keeps the top-plate resistance low. Metal4 covers the whole capm and is the top plate that the array joins.

The bottom plate is reached from below. A met3 tab leaves the plate on the right side at mid-height and carries one via2, 0.1 um clear of the capm in Magic's units, and a met2 landing pad of 0.28 x 0.37 um for the met2 column track. The tab is the only reason that the pitch differs between x and y.

| port | layer | net |
|---|---|---|
| `top` | metal4 | top plate (capm), listed first as LVS expects for a MiM |
| `bot` | metal2 | bottom plate (met3) through the via2 |

The functions that other code calls are listed below. Lengths are in nm and every unit is a `Mim` from `pawsizer.cells` (w and l from 2 to 30 um on the 5 nm grid, anything else raises `ParameterError`).

| function | returns |
|---|---|
| `unit_pitch_nm(mim)` | pitch (x, y) of units whose bottom plates are all separate, used by the engine's area model |
| `draw_unit(tcl, mim, x, y)` | paints one unit with its footprint's lower left corner at (x, y) and returns the rectangles `top` (metal4), `bot` (met2 pad) and `footprint` |
| `unitcap_tcl(mim)` | the Magic script of the standalone cell `unitcap` |
| `generator_footprint_nm(mim)` | the kit generator's footprint, w + 3.06 um by l + 1.6 um |

### Rules that set the pitch

Every neighbour is assumed to belong to another DAC group, so its bottom plate is a separate met3 shape. Magic's deck measures capm.11 from a capm to any met3 that does not enclose it, including a neighbour's plate and tab. The KLayout deck checks the plates with capm.2b instead and needs only its met3 spacing (at most 0.4 um, m3.3cd) between a tab and the next plate, so Magic's deck sets the pitch in x. Magic draws a via as the cut plus its metal enclosure, so its values for via2 and mimcc are the kit's values less via2.4 (0.04 um) or via3.4 (0.06 um).

| rule | deck | kit value | value in Magic | sets |
|---|---|---|---|---|
| capm.3, met3 enclosure of capm | both | 0.14 um | 0.14 um | plate edge |
| capm.8, via2 to capm | Magic | 0.14 um | 0.10 um | tab |
| via2.1a, via2 size | both | 0.2 um | 0.28 um | tab |
| met3.4, met3 enclosure of via2 | both | 0.065 um | 0.025 um | tab |
| capm.11, capm to other met3 | Magic | 1.34 um | 1.34 um | spacing in x and y |
| capm.2b, between bottom plates (capm grown by capm.3) | KLayout | 1.2 um | | spacing in y |
| capm.4, capm enclosure of via3 | both | 0.14 um | 0.08 um | contact grid only |

The footprint of one unit is (w + 0.545 um) by (l + 0.28 um), and every footprint keeps 1.2 um (capm.11 less capm.3, equal to capm.2b) from the next, so the pitch is

    pitch_x = 0.14 + w + (0.10 + 0.28 + 0.025) + 1.2 = w + 1.745 um
    pitch_y = 0.14 + l + 0.14 + 1.2                  = l + 1.48 um

With the tab beside the plate, this is the tightest legal pitch on the 5 nm grid. A 3 x 3 array at this pitch has no Magic DRC errors, and the same array 5 nm tighter in either direction has errors.

| unit (um) | drawn footprint (um) | pitch (um) | pitch area (um2) | generator footprint (um) | generator area (um2) | saving |
|---|---|---|---|---|---|---|
| 4 x 4 | 4.545 x 4.28 | 5.745 x 5.48 | 31.48 | 7.06 x 5.6 | 39.54 | 20.4 % |
| 6 x 5 | 6.545 x 5.28 | 7.745 x 6.48 | 50.19 | 9.06 x 6.6 | 59.80 | 16.1 % |

The saving compares the drawn pitch, spacing included, with the generator's footprint without any spacing.

### Checking the unit

The unit tests build `unitcap` and 3 x 3 arrays of units in batch Magic and need `PDK_ROOT` and `magic` on the path. Without them the tests fail and name what is missing.

    pytest tests/test_mim.py -v

Sign-off DRC, LVS and extraction were run on a 4 x 4 um `unitcap`, built with `build_cell(unitcap_tcl(Mim.from_um(4, 4)), "build")` into `build/gds/unitcap.gds`, with a scratch configuration `build/scratch/unitcap.toml`:

    include = "signoff/frontend12.limits.toml"
    name = "frontend12-unitcap"
    [library]
    cells = ["unitcap"]
    layout = "build/gds/{cell}.gds"
    schematic = "build/scratch/{cell}.spice"
    parasitics = "c"

The schematic `build/scratch/unitcap.spice` holds one `XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4` in `.subckt unitcap top bot`. The command was

    signoff run build/scratch/unitcap.toml --only drc,lvs,pex -v

| check | result |
|---|---|
| drc | pass, no violation in the KLayout deck or Magic's full rules |
| lvs | pass, 1 device and 2 ports match |
| pex | pass, 3.10 fF of wiring capacitance |
| area | 19.45 um2 (the drawn footprint) |

The same `signoff run ... --only drc -v` on the 3 x 3 arrays of 4 x 4 um and 6 x 5 um units at the pitch above passed with no violation.

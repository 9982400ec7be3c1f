# Device data

The sizing engine never takes a switch's on-resistance, leakage or capacitance from a formula. It reads tables that ngspice made from one finger of `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8` in the kit's continuous models, and it scales them by finger count only. The kit's width bins move the threshold, so a value per um taken at one width is wrong at another by up to five times near threshold (design review R2). Every finger is therefore swept at the width and length that the layout draws.

You build the tables with

    pawsizer devices specs/frontend12.toml

which `make` runs as `make devices`. It reads the finger of every device class from the specification, takes the corners from the limits file, and prints what it took from the cache and what it ran:

    devices: 11 classes at 7 corners, ngspice-45
    devices: tt: 0 from the cache, 11 missing, 0 stale
    ...
    devices: running 14 decks on 8 workers
    devices: tt_static: done in 2.0 s
    ...
    devices: 77 tables, 77 built, in 5.7 s

## Device classes

A device class is one finger of one kind, width and gate length. The classes are the fingers that the specification gives each drawn role under `[fingers]`, the minimum inverter of the drivers under `[drivers]`, the 0.42 um floor at every drawn kind and length, and the extra fingers that the specification lists under `[devices]`. The sizing gives each device a number of these fingers, or one finger at the floor. The extra finger of `frontend12` is the PMOS half of M1 at L = 0.15 um, which design review R13 rejects for its off current. It is swept so that the tables show why.

| class | drawn as |
|---|---|
| `nfet_w0p42_l0p15` | driver NMOS (`inverter_n`), floor |
| `nfet_w1_l0p15` | M4 NMOS (`m4_n`), M6 (`m6`, also `nswitch`) |
| `nfet_w1p5_l0p15` | M1 and M1L, NMOS half (`m1_n`) |
| `nfet_w2_l0p15` | M2 (`m2`, also the NMOS of `tgate`) |
| `pfet_w0p42_l0p15` | floor |
| `pfet_w0p84_l0p15` | driver PMOS (`inverter_p`) |
| `pfet_w1p5_l0p15` | not drawn (extra) |
| `pfet_w2_l0p15` | M4 PMOS (`m4_p`), M5 (`m5`, also `pswitch`) |
| `pfet_w4_l0p15` | M3 (`m3`, also the PMOS of `tgate`) |
| `pfet_w0p42_l0p5` | floor |
| `pfet_w1p5_l0p5` | M1 and M1L, PMOS half (`m1_p`) |

Every finger carries the source and drain diffusion of an inner finger of the drawn array, as Magic extracts it: each side has an area of 0.165 um times W and a perimeter of W + 0.33 um, at both gate lengths. The bulk is tied to its rail (NMOS to ground, PMOS to `vdd`).

## Tables

Each corner's classes are swept in two decks, which run side by side on the machine's cores with one thread each. The levels come from the specification file (vcm 0.9 V, vrefp 1.7 V, vrefm 0.1 V, VDD 1.8 V).

| table | sweep | value |
|---|---|---|
| `ron` | channel voltage 0 to VDD in 10 mV steps, gate fully on, 1 mV across | on-resistance (ohm) |
| `drain` | one terminal on vcm, vrefp or vrefm, the other swept 1.6 V either side in 10 mV steps and in 1 mV steps within 50 mV of the level, gate fully on | current into the swept terminal (A) |
| `drive` | source on its rail (NMOS on ground, PMOS on VDD), gate fully on, drain swept 0 to VDD in 10 mV steps | current that the finger pulls its drain towards its rail with, as an inverter's output device (A) |
| `off` | one terminal on vcm, the other swept from -0.3 V to VDD + 0.3 V in 10 mV steps, gate at its off rail | current into the swept terminal (A) |
| `gate_on`, `gate_off` | source and drain together at 0 to VDD in 0.1 V steps, gate on or off, 1 MHz small signal | gate capacitance (F) |
| `drain_off` | drain and source at 0 to VDD in 0.1 V steps, gate off, small signal on the drain | drain capacitance, junction and overlap (F) |
| `junction` | as `drain_off`, read in the bulk | drain junction capacitance (F) |
| `charge` | source held at 0 to VDD in 0.1 V steps, the gate ramps from on to off in 100 ps, drain on a 1 pF hold capacitor | charge left on the hold capacitor (C) |

The on-resistance is 1 mV over the mean of the currents at the two ends of the channel, so the junction leakage of the two sides cancels. Where the device is off, the current falls below the simulator's resolution (abstol 1 fA) and the table holds 1 Tohm. The drain-current tables describe large-signal motion, such as the kick at the start of track and the DAC step, and the small-signal tail of M1, M1L and M4 reads its conductance from the vcm table within 50 mV of vcm, where the source stays on vcm (design review R16). An NMOS leaves negative charge on the hold capacitor and a PMOS positive charge. The charge table holds the channel charge and the overlap feedthrough of one finger at the stated edge, and a switch of many fingers into a smaller capacitor splits its charge differently, which the pedestal bench measures.

## On-resistance accessor

Sizing reads on-resistance through one function, `pawsizer.devices.on_resistance`. It takes the one-finger tables of the devices in parallel with their finger counts, clips them to a channel range, and returns the largest value over that range, or the clipped curve. A range outside a table, an empty list, a table that is not an on-resistance and a garbled table are errors.

    from pawsizer.devices import on_resistance
    gate = [(data.role("ss_cold", "m2").ron, 4), (data.role("ss_cold", "m3").ron, 6)]
    worst = on_resistance(gate, 0.1, 1.7)

## MiM capacitance

The sizing needs the capacitance of `sky130_fd_pr__cap_mim_m3_1` at every corner. `pawsizer.devices.mim` runs one ngspice deck a corner with four capacitors (5 x 5, 10 x 10, 20 x 5 and 30 x 30 um), measures each by an AC analysis at 1 MHz, and fits C = a w l + e (w + l) + c, which is exact for the kit's model, a (w + dw)(l + dw). A fit whose largest residual exceeds 0.1 percent is an error. The results are cached in `build/devices/CORNER/mim.json` under a key like the tables' key.

The table below was read from the cache after `pawsizer size specs/frontend12.toml` at commit 1a246d4. The last column is the sized unit of 3.065 x 3.065 um. The hot and cold corners of one process agree, because the model has no temperature term.

| corner | a (fF/um2) | e (fF/um) | c (fF) | unit (fF) |
|---|---|---|---|---|
| tt | 2.000 | 0.3000 | 0.0450 | 20.67 |
| ss_cold, ss_hot | 2.230 | 0.5463 | 0.1339 | 24.43 |
| ff_cold, ff_hot | 1.780 | 0.0979 | 0.0054 | 17.33 |

## Cache

Each table is kept in `build/devices/CORNER/CLASS.json`, and the run folders of the decks in `build/devices/run/`. A table is read back only when its whole key is unchanged. The key holds:

- the corner (process, temperature, supply, passive models)
- the device model, finger width and length, and the diffusion
- every step and range of the sweeps, the levels, the edge and the hold capacitor
- a hash of the code that makes the tables (the sweeps and their deck templates, the runner, the parsing of the results, the device classes and the selection of the kit's model cards), but not of the code that only reads them, such as the on-resistance accessor
- a hash of every model file that the kit's library section includes, followed through nested includes
- the ngspice version

The hashes are taken over file contents, so an edited model file rebuilds the tables, while a file whose time stamp alone has changed does not. A cache file that does not parse or lacks a field stops the run with its name. Delete the file, or `build/devices`, to rebuild it.

The corner's models are the kit's section for the process, with the passive models of the corner swapped in, as signoff loads them: ss corners take the high resistor and capacitor models, ff corners the low ones.

## Plots

`make plots` runs `pawsizer devices specs/frontend12.toml --plots doc/devices` and redraws the two plots below. Each one names, under its axes, the command and the commit that drew it. The plots and the figures quoted in this section come from that command at commit 2e7d643.

![On-resistance of the tgate fingers at every corner](devices/on_resistance.png)

The transmission gate is weakest near 1.0 V at ss_cold, where one 2 um NMOS finger and one 4 um PMOS finger reach about 72 kohm together. This is the level that the settling and pedestal benches must include (design review R6 and R15).

![Off current of the M1 classes at ff_hot](devices/off_current_ff_hot.png)

At ff_hot with one terminal on vcm and the held terminal at 1.7 V, the PMOS finger at L = 0.15 um leaks 6.4 nA, while the drawn PMOS half at L = 0.5 um passes about 2 pA, which is its junction leakage to the well. Above VDD the held terminal drives the source of either PMOS finger above its gate, so both begin to conduct.

## Model sets

The kit ships its transistors in two model sets. The continuous set is the combined library, `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, whose parameters vary smoothly with width and length. The binned set is the ngspice library, `$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice`, which selects one model card for each range of width and length. Every figure of this project is taken with the continuous set:

| figures | model set |
|---|---|
| device tables and MiM capacitance (`pawsizer devices`, `build/devices/`) | continuous |
| sizing and its predicted figures (`pawsizer size`, `doc/sizing/`) | continuous |
| benches on the schematic (`pawsizer.schematic`) and under `signoff` | continuous |
| the comparison plot of this section | continuous and binned |

The only binned figures are those of the comparison below. The binned set reads a higher on-resistance near threshold at ss and -40 C, where the input gate is weakest. You compare them at the sized finger counts with

    .venv/bin/python -m pawsizer.devices.modelsets specs/frontend12.toml --sizing build/sizing/frontend12.json --out doc/devices

It reads the finger counts of M2 and M3 of the MSB group (`groups[0]`) and of both halves of M1 from the sizing file, so you run it again after every sizing. It writes one deck a set into `build/modelsets/ss_cold/continuous/` and `build/modelsets/ss_cold/binned/`, sweeps the on-resistance as the `ron` table does, prints the values at 1.0 V and the peak of each pair, and redraws `doc/devices/model_sets_ss_cold.png`. Every finger carries the diffusion of its device class. Both decks take the corner's resistor and capacitor files (high at ss_cold), which do not touch the transistors.

![On-resistance of the input gate and of M1 at ss_cold in both model sets](devices/model_sets_ss_cold.png)

The figure is redrawn by that command. The values below were read by it with the sizing of commit efcda8e (M2 70 x 2 um, M3 35 x 4 um, M1 14 x 1.5 um NMOS and 4 x 1.5 um PMOS at L = 0.5 um).

| device at 1.0 V, ss_cold | continuous (kohm) | binned (kohm) | binned / continuous |
|---|---|---|---|
| M2, 70 NMOS fingers | 3.79 | 4.92 | 1.30 |
| M3, 35 PMOS fingers | 2.66 | 7.64 | 2.87 |
| input gate, M2 and M3 in parallel | 1.56 | 2.99 | 1.91 |
| M1, NMOS half | 29.0 | 54.1 | 1.86 |
| M1, PMOS half | 3692 | 7781 | 2.11 |
| M1, both halves in parallel | 28.8 | 53.7 | 1.86 |

One 4 um PMOS finger reads 93 kohm in the continuous set and 267 kohm in the binned set. The input gate peaks at 1.56 kohm at 1.00 V in the continuous set and at 3.19 kohm at 1.01 V in the binned set, and M1 peaks at 1.09 V and 1.08 V with 266 and 457 kohm.

An outside bench of commit 189202d ran the same sizing with the binned set and read a THD of -67.6 dBc and a settling error of 1.94 LSB at ss_cold. These are figures of that bench, not of this project, and no table, sizing or bench of the project uses the binned set.

Note that ngspice warns, as it loads the binned set, that an `m=` on a `.subckt` line overrides the multiplier. The warning comes from the subcircuits of the 20 V devices and leaves the `m=` of the 1.8 V devices in effect.

## Checks

The tables are compared with direct simulations and hand calculations in `tests/test_devices_hand.py`. The runner, the accessor, the cache and the specification reader have their own tests. Two cases fail and are listed misses: the on-resistance of the NMOS of `m1gate` at 1.5 V, where the switch is off and the table stops at 1 Tohm a finger, and the NMOS injected charge, which is 1.56 times the channel-charge hand value.

| check | compared with | tolerance |
|---|---|---|
| on-resistance of the netlisted `tgate` and of the NMOS of `m1gate` at ss_cold | an ngspice operating point of the instance, 1 mV across | 5 percent |
| gate capacitance of every drawn class at tt | Cox W L | 0.8 to 1.5 times |
| injected charge of a 1.5 um NMOS and PMOS finger at tt | W L Cox (Vgs - Vt)/2, Vt from an operating point, with its sign | 0.8 to 1.5 times |
| one point of a drain-current table and of the off-current table | a direct operating point | 1 and 2 percent |
| junction and drain capacitance of an NMOS and a PMOS finger at tt, 0.9 V | the current of a 10 mV/ns drain ramp in a transient, over the slope | 3 percent |
| R13 at ff_hot | 2 to 20 nA for the L = 0.15 um PMOS finger, 100 times less at L = 0.5 um | |
| R16 at ss_cold | 10.0, 27.0 and 91.7 kohm from the review | 5 percent |
| on-resistance of M2, M3 and both halves of M1 at the sized finger counts, continuous set, ss_cold, 1.0 V (`tests/test_modelsets.py`) | the `ron` table over the finger count | 5 percent |

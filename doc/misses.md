# Listed misses

A miss is a case that the project has written and that fails, or a weakness that a probe or reasoning has found, which stays listed here until it is mended. A failing case stays in the test suite, marked as an expected failure that names this list, so it does not fail CI and reports as soon as it passes.

| miss | found by | where it stands |
|---|---|---|
| The on-resistance table stops at 1 Tohm a finger where the switch is off. At ss_cold the NMOS finger of M1 (1.5 um) reaches that value from 1.38 V upward, while an operating point of the netlisted `m1gate` with its NMOS alone on reads 2.0 Tohm a finger at 1.5 V. With 1 mV across, the channel current (5 fA) is far below the junction leakage at each end (about 11.5 pA), and the table clips the channel current at abstol (1 fA). | `tests/test_devices_hand.py::test_ron_of_netlisted_switch[m1gate-1.5]`, which fails (table 1.25e11 ohm, ngspice 1.99e11 ohm for 8 fingers) | Open. No sizing path reads a switch where it is off, and both values mean an open switch. |
| The injected charge of the 1.5 um NMOS finger at tt and 0 V is -1.53 fC, which is 1.56 times the hand value W L Cox (Vgs - Vt)/2 = -0.98 fC (Vt = 0.749 V from an operating point), just past the 1.5 bound. The hand value leaves out the overlap feedthrough, which is a larger share where Vt is high. The PMOS finger passes at 1.27 times. | `tests/test_devices_hand.py::test_injected_charge[n-nfet_w1p5_l0p15--1]` | Open. The pedestal bench compares M1's channel charge with its own hand value when the benches are built. |
| M1 leaks charge from the held top plate in a full-scale hold at ff_hot (design review R13) | the probe `ngspice -b doc/review/m1_leak.sp`, which reads 65 nA on `topn` through the PMOS half of an off transmission-gate M1 of 10 x 1.5 um at L = 0.15 um, about eight times the 0.5 LSB budget over 80 ns | Device data built: the off-current tables at every corner show 6.4 nA for one such finger and about 2 pA for the L = 0.5 um finger that `m1gate` now draws. The sizing against the leak and the full-scale hold bench belong to the pending rows `engine:sizing` and `benches:templates`. |
| The schematic netlists give no source and drain area or perimeter, so a simulation of a schematic has almost no junction capacitance. The device tables and the extracted netlists have it. | reading the device decks against `netlist/*.spice` | Open. The schematic benches come with `benches:templates`, and the netlists must carry the inner-finger diffusion before their figures are compared with the engine. |
| The switch states of `group_slice` are simulated on the schematic at tt only | reading `tests/test_group_slice_states.py` | The corners and the extracted netlist come with the benches, which `signoff` runs over the seven corners. |
| The thesis prints the second coupling capacitor of its five-segment array as 321.4 fF (section 5.4.2), while its own Appendix F equations give 9/28 pF = 321.43 fF. The bridge solver reproduces 321.43 fF, which is 0.029 fF from the printed value, past the 0.01 fF tolerance of the test. Cc1 and Cc3 agree within it. | `tests/test_bridge.py::test_appendix_f[1]`, which fails; a second test puts the solved values into the Appendix F equations and passes | Open. The printed value is rounded to 0.1 fF, so the tolerance of the case is tighter than the fixture. |
| `group_slice` cannot be drawn when M5's finger is much wider than the driver's PMOS finger: the gate landing of M5 becomes an empty box and the generator stops with a `LayoutError`. | a probe of the area model with a driver PMOS of 2 x 1.68 um and an M5 of 3 x 2.5 um, kept as `tests/test_cells.py::test_group_slice_with_a_wide_m5`, which fails | Open. The first-cut widths draw, and the case must pass before part 2 of the sizing feeds its widths to the generator. |
| Magic extracts a capacitance between the top and bottom plates of the unit MiM beside the MiM device itself (1.52 fF at 4 x 4 um, about 4.7 percent of the unit), mostly the met4-over-met3 overlap that the device already holds. The extracted netlists therefore count part of every unit's plate capacitance twice. | the extraction comparison of `tests/test_parasitics.py`, which prints it | Open, no failing case yet. It scales every unit alike, so the weights keep their ratios, but the extracted noise comparison of the noise bench must take it into account. |
| The top-node parasitic of the sizing holds the MiM plate edges and the junctions of the first-cut M1 and M1L, but not the met4 straps that will join the top plates over the array. | reading `pawsizer.sizing.array.parasitics` | Open until the array layout exists, whose extraction gives the strap capacitance. |

# Listed misses

A miss is a case that the project has written and that fails, or a weakness that a probe or reasoning has found, which stays listed here until it is mended. No case of the test suite fails in this release.

| miss | found by | where it stands |
|---|---|---|
| M1 leaks charge from the held top plate in a full-scale hold at ff_hot (second review, case 1) | the probe `ngspice -b doc/review/m1_leak.sp`, which reads 65 nA on `topn` through the PMOS half of an off transmission-gate M1 of 10 x 1.5 um, about eight times the 0.5 LSB budget over 80 ns | Open. The off-current data, the sizing against it and the full-scale hold bench belong to the pending rows `engine:devices`, `engine:sizing` and `benches:templates`. |
| The switch states of `group_slice` are simulated on the schematic at tt only | reading `tests/test_group_slice_states.py` | The corners and the extracted netlist come with the benches, which `signoff` runs over the seven corners. |

# Sizing engine

The engine sizes the capacitor array first, from the noise row, the MiM rules and the matching target, and then every switch from the dynamics of the block. It never simulates the whole block. Each switch model integrates one side of the front end as a switched-capacitor circuit, with the kit's device tables for every switch, the capacitances of the sized array and the package model of the pin in use. The reports in `doc/sizing/` list what it chose and what it predicts for every row at every corner.

## Order of the sizing

| step | devices | set by | model |
|---|---|---|---|
| 1 | unit MiM, split point, bridge | noise at the hot corners, MiM side, matching | sqrt(2kT C_T)/C_msb, bridge solver |
| 2 | M2/M3 of the MSB group | `thd` row at every corner, then a settling bound | tracking THD with the gate's on-resistance curve |
| 3 | M4 of the MSB group | hold settling and the return of the MSB step | switched-capacitor transients |
| 4 | M5, M6 of the MSB group | `msb_settling` row | MSB step through the reference pin |
| 5 | M1 and M1L, reset length | `settling`, `top_peak` and `hold_leak` rows | acquisition from the worst previous state, leak along a full-scale conversion |
| 6 | array again | the junctions of the sized M1 | step 1, then steps 2 to 5 again only if a row fails on the new array |

Steps 2 to 4 repeat in turn until no count moves, because the drains of M4, M5 and M6 load the bottom plates that the input gate drives and the input gate's drains load the hold and the MSB step. The sizing therefore does not depend on the first guess of these counts. A sizing whose counts still move after three rounds stops with the last counts.

Every other group takes the MSB group's devices scaled by its capacitance, in whole fingers, down to one finger at the 0.42 um floor. The LSB groups stay on `vcm` during track and have no input gate. M1L is drawn like M1.

Each search runs at the corner where the trial design is worst, finds the least finger count that meets its target there, then checks every corner and searches again at one that fails. The searches use the forked workers that `--jobs` sets. A specification that cannot be met stops with the row, the corner and the numbers. With `--unmet` it prints each unmet row instead and writes the sizing, and an M1 search that nothing meets keeps the count of least score on a doubling grid from 1 to 400 fingers. The planted faults build that way, so that a faulted design reaches the benches.

## Targets

The targets keep the part of each limit that the specification's `[margins]` give free. With the margins of `specs/frontend12.toml`, the settling and MSB step are sized to 0.4 LSB, the hold leak to 0.4 LSB and THD to -73.1 dBc. The top-plate peak is kept within 80 percent of the headroom from `vcm` to its bounds, from -0.06 V to 1.86 V. The hold phase is sized to the MSB step's target. Within the MSB step, the return through M4 alone, with an ideal step on the MSB bottom plate, gets half of the target, and M5 and M6 each get half of it a side with the whole model.

## Models

The acquisition starts with every bottom plate of one side on the opposite reference and the top and LSB nodes on `vcm`. The reset turns on M4 of every group with M1 and M1L, then M2/M3 of the MSB groups track the input through its pin's package until the end of track. Two steps are integrated, to the full scale and to the level of the input gate's peak on-resistance (`[settling] peak`, +0.2 V differential). The large motion uses the drain-current tables, where the current between two nodes is the difference of the table at their voltages, which is exact when one node is on the table's level. Once every node is within 25 mV of its final voltage, the rest of the track is a linear decay with the least chord conductance of each switch over a 50 mV window (design review R16). The held charge of the top and LSB nodes is referred to the input by the attenuation, and the figure is the difference of the two sides.

The reset of each corner is the phase generator's own. Its reset stage, a PMOS of L = 9 um starving an inverter that charges a MOS capacitor, is simulated at every corner with capacitors from 0.5 to 12 um long, and the sizing chooses the reset at tt. The capacitor length that gives that reset sets the reset at the other corners, from 27.4 ns at ff_cold to 46.5 ns at ss_hot for a 35 ns reset at tt. A reset is only taken when it stays within 10 to 50 ns at every corner.

M2/M3 do not close at once. The last stage of each input-gate driver turns its half of the gate on through a few fingers of the minimum inverter's device, as many as keep the gate's 10-90 % edge at least `[drivers] turn_on` long at every corner. The edge is the gate capacitance of all the MSB input gates (the larger of on and off from the device tables) over the `drive` table of those fingers, and each half's conductance grows linearly from none over its edge. The top-plate extremes are taken at every turn of the top node in the integration, not only at its output points, because the peak lasts a fraction of a nanosecond.

The hold and the MSB step start from the held state. In the hold every M4 returns its bottom plates to `vcm` while the top plate floats. In the MSB step the MSB group switches to a reference through its pin's package while every other group returns through its M4. The error is read 40 ns after the edge against the charge-conserving final value.

The tracking THD integrates each MSB group as an RC low-pass with the gate's on-resistance curve over the tone's swing, for both sides in antiphase, and takes harmonics 2 to 9 of the charge-weighted differential signal (thesis section 5.2.4). The hold leak follows both sides' top and LSB nodes through the hold and the bit cycles of a full-scale conversion, with the codes that the SAR logic would set, and integrates the off-current tables of M1 and M1L along that path.

## Limits of the models

The models integrate one side at a time and hold `vcm` as an ideal source, so the ringing of the `vcm` pin after the reset kick is left out. The pedestal model holds M1's channel charge and feedthrough at the top plate's voltage at the sampling edge, which is `vcm` at every DC level, so it does not see a signal-dependent split of that charge. The block area keeps the switch bank at its budget line, and the report prints an estimate of the bank drawn as one group slice a group beside it. These are listed in the document "Listed misses" until the benches measure them.

The settling and hold benches measure two of them on the schematic of the top cell. The top-plate peak of the +full-scale step agrees with the settling bench within 50 mV at ss_cold and tt, the corners of `tests/test_schematic_benches.py::test_top_peak_against_engine` (1.852 V against 1.858 V at ss_cold and 1.595 V against 1.595 V at tt, at efcda8e). Before the acquisition model took the reset of each corner, the soft turn-on and the peaks between output points, it predicted 1.856 V at ss_cold for an M1 and a reset at which the bench read 2.319 V (`signoff run` at aa4b9e5). The engine's integration of that design held a peak of 2.40 V a fraction of a nanosecond after M2/M3 closed, between two output points (a probe of 78cfb31), and the bench's input gate closed within about 0.1 ns, so the bond wire rang the bottom plates about 0.5 V past the input. The hold leak model agrees with the bench where the leak is large (0.832 against 0.876 LSB for R13's M1 at ff_hot), and reads 1.44 times the bench at the sized M1, where both are under 0.01 LSB. The settling times to 0.5 LSB at ss_cold, compared in `tests/test_schematic_benches.py::test_settling_against_engine_as_times`, are 148.7 ns from the engine against 130.9 ns on the bench for the worse case, within the 30 percent target.

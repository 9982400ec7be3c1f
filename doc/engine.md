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

Every other group takes the MSB group's devices scaled by its capacitance, in whole fingers, down to one finger at the 0.42 um floor. The LSB groups stay on `vcm` during track and have no input gate. M1L is drawn like M1.

Each search runs at the corner where the trial design is worst, finds the least finger count that meets its target there, then checks every corner and searches again at one that fails. The searches use the forked workers that `--jobs` sets. A specification that cannot be met stops with the row, the corner and the numbers. With `--unmet` it prints each unmet row instead and writes the sizing, and an M1 search that nothing meets keeps the count of least score on a doubling grid from 1 to 400 fingers. The planted faults build that way, so that a faulted design reaches the benches.

## Targets

The targets keep the part of each limit that the specification's `[margins]` give free. With the margins of `specs/frontend12.toml`, the settling and MSB step are sized to 0.4 LSB, the hold leak to 0.4 LSB and THD to -73.1 dBc. The top-plate peak is kept within 80 percent of the headroom from `vcm` to its bounds, from -0.06 V to 1.86 V. The hold phase is sized to the MSB step's target. Within the MSB step, the return through M4 alone, with an ideal step on the MSB bottom plate, gets half of the target, and M5 and M6 each get half of it a side with the whole model.

## Models

The acquisition starts with every bottom plate of one side on the opposite reference and the top and LSB nodes on `vcm`. The reset turns on M4 of every group with M1 and M1L, then M2/M3 of the MSB groups track the input through its pin's package until the end of track. Two steps are integrated, to the full scale and to the level of the input gate's peak on-resistance (`[settling] peak`, +0.2 V differential). The large motion uses the drain-current tables, where the current between two nodes is the difference of the table at their voltages, which is exact when one node is on the table's level. Once every node is within 25 mV of its final voltage, the rest of the track is a linear decay with the least chord conductance of each switch over a 50 mV window (design review R16). The held charge of the top and LSB nodes is referred to the input by the attenuation, and the figure is the difference of the two sides.

The hold and the MSB step start from the held state. In the hold every M4 returns its bottom plates to `vcm` while the top plate floats. In the MSB step the MSB group switches to a reference through its pin's package while every other group returns through its M4. The error is read 40 ns after the edge against the charge-conserving final value.

The tracking THD integrates each MSB group as an RC low-pass with the gate's on-resistance curve over the tone's swing, for both sides in antiphase, and takes harmonics 2 to 9 of the charge-weighted differential signal (thesis section 5.2.4). The hold leak follows both sides' top and LSB nodes through the hold and the bit cycles of a full-scale conversion, with the codes that the SAR logic would set, and integrates the off-current tables of M1 and M1L along that path.

## Limits of the models

The models integrate one side at a time and hold `vcm` as an ideal source. The pedestal model holds M1's channel charge and feedthrough at the top plate's voltage at the sampling edge, which is `vcm` at every DC level, so it does not see a signal-dependent split of that charge. The block area keeps the switch bank at its budget line, and the report prints an estimate of the bank drawn as one group slice a group beside it. These are listed in the document "Listed misses" until the benches measure them.

The settling and hold benches now measure two of them on the schematic of the top cell. The settling model's time to 0.5 LSB at ss_cold is 172.7 ns against the bench's 147.2 ns, within the 30 percent target, but the model misses the top-plate peak of the bench by about 0.46 V at ss_cold (1.856 V against 2.319 V), because it does not follow the ringing of the input's bond wire after M2/M3 close. The hold leak model agrees with the bench where the leak is large (0.837 against 0.899 LSB for R13's M1 at ff_hot), and reads about twice the bench at the sized M1, where both are under 0.01 LSB.

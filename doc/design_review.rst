Design review
=============

This is the project's own record of the faults found in "Design review of the architecture", with the test or run that must cover each one and where it stands in this release.

This release contains the skeleton, the first cells, the device data, the sizing engine (capacitor array, switches, reset, drivers, area and the predicted figure of every row), the schematic of the top cell with its phase generator, and the ``settling``, ``hold``, ``pedestal``, ``thd`` and ``thd490`` benches in a short and a full form, which ``signoff`` runs on that schematic at the seven corners, with the pedestal over 40 mismatch samples. The ``noise``, ``msb`` and ``bridge`` benches and the layout belong to a later part of the work. The status column names the rows of ``signoff/pending`` under which each fault stays open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 24 24 18 10

   * - id
     - fault
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R1
     - M1 slews and the top plate is kicked above VDD
     - high
     - At ss_cold with about 2.35 pF a side, a full-scale step from 0.1 V to 1.7 V kicks the top plate to about 2.4 V, where an NMOS M1 on vcm carries only 1 to 4 uA/um. The 6.9 um M1 of the linear RC budget leaves 320 mV (about 410 LSB) at 200 ns, while 15 um is needed.
     - M1 and M1L become transmission gates on vcm. The engine sizes M1 by integrating the kick and the discharge with drain-current tables from the worst previous state, and the top-plate peak must stay inside -0.3 V to VDD + 0.3 V at every corner.
     - Engine side in this release: ``pawsizer.sizing.settling`` integrates the reset kick, the input kick and the discharge through M2/M3 and M1 with the drain-current tables from the worst previous state, then the small-signal tail, and the sizing chooses M1 and the reset length from it with the top-plate peak as a constraint. ``tests/test_settling.py::test_r1_m1_width`` reproduces the review's case at ss_cold (an NMOS-only M1, 2.35 pF, a 1.5 V kick and no reset: 6.9 um leaves 115 mV at 200 ns, 15 um leaves 0.0097 mV), and ``tests/test_switches.py::test_every_row_is_predicted_at_its_corners`` requires the sized design, with its reset, to meet the settling and ``top_peak`` rows at every corner. Bench side in this release: the ``settling`` bench steps ``frontend12`` from the opposite full scale through the whole package model and prints ``top_peak_v`` and ``error_lsb``, which ``signoff`` judges on the schematic at the seven corners. ``tests/test_schematic_benches.py::test_settling_against_engine_as_times`` compares the bench's time to reach 0.5 LSB at ss_cold with the engine's, from sampling edges at 100 to 140 ns: 130.9 ns on the bench against 148.7 ns from the engine for the worse case, the +full-scale step, within the 30 percent target (at efcda8e). The bench reads at most 0.061 LSB at 200 ns over the seven corners (tt_cold). The top-plate peak: the acquisition model takes the top node's extremes at every turn of its integration, closes M2/M3 over the edge that their soft drivers give (``[drivers] turn_on``) and takes the phase generator's reset of each corner from a simulation of its reset stage. ``tests/test_schematic_benches.py::test_top_peak_against_engine`` now covers R1's peak: it runs the ``settling`` bench's +full-scale step at ss_cold, tt and ff_cold and holds the engine's peak within 50 mV of the bench's at ss_cold and tt (1.852 V against 1.858 V at ss_cold, 1.595 V against 1.595 V at tt, at efcda8e). With M1 and M1L at 14 + 4 fingers and a 35 ns reset at tt, ``signoff run signoff/frontend12.toml -D form=short`` at efcda8e reads at most 1.858 V at ss_cold and at least 0.436 V at ss_hot on the schematic, inside -0.3 V to 2.1 V at the seven corners.
     - engine and bench side in this release; ``top_peak`` met on the schematic at the seven corners
   * - R2
     - On-resistance per um taken from a 1 um device is 2.6 to 4.7 times off
     - high
     - For nfet_01v8 at L = 0.15 um, ss_cold and 0.9 V on the channel, the on-resistance is 266, 56.2, 23.9 and 19.3 kohm um at W = 0.42, 1, 5 and 100 um. A switch at the 0.42 um floor is then 4.7 times weaker than assumed, and ``m1_quarter_width`` lands in a bin 7.9 times weaker instead of 4.
     - Every switch is drawn as fingers of one fixed width per device class. The device data are swept at that finger width and at the 0.42 um floor, the engine scales by finger count only, and the cache is keyed by the finger width.
     - Layout half: every switch is drawn as fingers of one fixed width per device class, and ``tests/test_cells.py`` checks the finger count and width in the Tcl and the schematic. Device-data half: ``pawsizer.devices`` sweeps one finger of every drawn class and of the 0.42 um floor at every corner. ``tests/test_devices_hand.py::test_ron_of_netlisted_switch`` compares the tabulated on-resistance, scaled by finger count, with an ngspice operating point at ss_cold, within 5 percent, of every netlisted switch cell, which now holds a sized device: ``tgate`` (M2/M3 of the MSB group), the NMOS of ``m1gate`` (M1), ``nswitch`` (M6) and ``pswitch`` (M5). M4 is compared only inside ``group_slice`` by the state test, not against its tables.
     - in this release, except M4
   * - R3
     - ``best_case_ron`` cannot fail settling, and a stale cache hides the patch
     - high
     - THD sets the transmission gate at about 100/300 um at ss_cold. Swapping its worst on-resistance (0.97 kohm) for its best (7 ohm) frees under 10 percent of the 11 kohm budget, so with a 20 percent margin the faulted copy still settles to 0.0013 LSB and the fault entry fails on a healthy design. The cache key also had no code hash, so a patch in the device code never ran.
     - Every sizing path reads on-resistance through one accessor, and the fault patches it to return the minimum as a flat curve. The cache key holds the source hash of the device code, every included model file, the ngspice version and the finger width.
     - Cache part in this release: the key of every cache file holds the corner, the device, the finger width and length, the sweep, the source hash of the code that makes the tables, the hash of every model file that the kit's library section includes (followed through nested includes) and the ngspice version. ``tests/test_device_cache.py`` shows that editing an included model file, editing the device code or a new ngspice version rebuilds the tables, that a current cache runs no deck, and that a garbled cache file stops the run with its name. Every sizing path reads on-resistance through ``pawsizer.devices.on_resistance``, whose tests are in ``tests/test_device_tables.py``: the THD model takes its curve over the tone's swing, and the input gate's settling bound its worst value over the input range, while the large-signal integrations read the drain-current tables. ``tests/test_fault_best_case_ron.py`` applies ``tests/faults/best_case_ron.patch`` to a copy of the source, shows that the copy sweeps no device table again, sizes the input gate in it (1 + 1 fingers against 70 + 35 in a clean copy) and predicts 31.85 LSB at ss_cold for the step to the gate's peak, against 0.0042 LSB in the clean copy. The patch now changes ``pawsizer.devices.resistance``, and the cache key holds only the code that makes the tables (``pawsizer.devices.cache.CODE_FILES``), so the fault's copy reads the tables of the clean build (design review R27). The ``[[fault]]`` entry ``best_case_ron`` of ``signoff/frontend12.toml`` plants the patch in a copy of the project, rebuilds it with ``make views SIZE_FLAGS=--unmet`` (the patched sizing misses its own rows, so it writes its closest design instead of stopping) and must fail ``spec:settling/schematic``.
     - in this release
   * - R4
     - The noise bench reads one group's voltage, not the sampled charge
     - high
     - Each MSB group's bottom plate is a node of its own. A two-group ``.noise`` deck at 125 C (1 pF + 1 pF) reads 74.1 uV across one group against 52.4 uV charge-weighted, and ``frontend12`` at its minimum size reads 113 uV from the MSB group alone, which fails the 80 uV row.
     - Per side, a noiseless source forms the input-referred charge from every group's bottom-plate voltage, weighted by C_k/C_msb, plus the bridge and parasitic terms. The figure is the difference of the two sides, and the engine predicts sqrt(2kT C_T)/C_msb.
     - Engine side in this release: the engine sizes the sampling capacitance from sqrt(2kT C_T)/C_msb with C_T the whole top-node capacitance from the capacitor-network solver, at the noise row's hot corners, and the low-capacitor corner ff_hot binds. ``tests/test_sizing.py`` compares it with hand calculations (``test_noise_by_hand`` for 1 pF at 125 C, ``test_noise_of_the_review_case`` for 1 pF + 1 pF, ``test_noise_counts_the_whole_top_node``, and ``test_noise_at_the_hot_corners_by_hand`` for the sized ``frontend12`` at ff_hot). Bench side not built yet: the pytest that runs the two-group deck through ``pawsizer.measure`` and requires 52.4 uV +/- 2 percent (with the per-group reading as a case that must fail), and the extracted noise at ff_hot against the formula, come with the benches.
     - engine side in this release, bench side open (benches:templates)
   * - R5
     - Benches read nets that a layout fault makes unreadable
     - high
     - signoff can probe only nets labelled in the top cell. The benches read internal bottom plates and gate nets, so under ``m1_quarter_width``, ``best_case_ron`` and ``bottom_plate_order`` ngspice prints "no such vector" and exits 0, signoff voids the run, and a void run catches nothing.
     - The settling figure is read at the ports and referred to the input by the attenuation measured in the same bench. Every group's bottom-plate net and the phase nets ``phi_top`` and ``phi_bottom`` are labelled in the top cell.
     - Bench side in this release: the ``settling`` and ``hold`` benches read only the ports ``topp`` and ``topn``, and set the labelled nets ``lsbp`` and ``lsbn`` only in their initial conditions. The settling figure is referred to the input by the attenuation of the bench's own long tracks. The top cell keeps every bottom-plate net, the LSB nodes and the phase nets as nets of its own, for the labels of the layout. The runs of ``m1_quarter_width`` and ``best_case_ron`` with ``-v`` show the settling item failing, not a void run. The labels themselves come with the layout.
     - bench side in this release, labels open (layout:array, fault:bottom_plate_order)
   * - R6
     - The pedestal bench cannot reconnect the bottom plates, and its levels miss the gate's peak
     - high
     - M1 and M2/M3 both take their gates from ``sample``, so no port state recloses M2/M3 while M1 stays open. The nine levels put each side at 0.9 V or 1.1 V, while the gate's on-resistance peaks near 1.0 V at ss_cold (920 ohm against 190 and 224 ohm).
     - The phase generator gets a ``test_hold`` input that keeps M1 and M1L open while ``sample`` recloses M2/M3, and it is low in use and in every other bench. The bench uses at least eleven levels, including +/-0.2 V differential.
     - The phase generator has ``test_hold``, and the ``pedestal`` bench recloses M2/M3 on the same input with M1 and M1L open after each sampling edge: eleven levels in the full form (-1.6 V to +1.6 V differential in steps of 0.4 V, and +/-0.2 V, which is the input gate's peak of ``[settling] peak``), five in the short form. ``tests/test_pedestal_thd_benches.py::test_pedestal_against_hand_value`` runs the short form at tt on the schematic and holds the top plates' common-mode step (-4.00 mV) within 35 percent of the hand value of eq. 5.6 and 5.7 from M1's model parameters (-3.36 mV: -0.12 mV of channel charge and -3.49 mV of feedthrough from the NMOS half, +0.25 mV of feedthrough from the PMOS half), at 6628ad4; the span is 0.0097 mV. ``tests/test_pedestal_thd_benches.py::test_bottom_plate_order_fails_the_pedestal`` applies the fault to a copy and reads a 55.7 mV span at tt, with ``phi_bottom`` 0.35 ns before ``phi_top``. The ``[[fault]]`` entry ``bottom_plate_order`` fails ``spec:pedestal/schematic`` in ``signoff run``.
     - in this release
   * - R7
     - A damping bound of zeta 0.7 cannot be met, and the DAC switches were sized from a state they never see
     - high
     - With the package model (0.4 ohm, 2 nH, 0.2 pF at the pin) and about 0.5 pF of switched load, the best zeta over every switch resistance is 0.44 (at 102 ohm), so a bound of 0.7 stops the engine. M5's on-resistance was taken at 0.9 V with 1 mV across it, which makes M5 about 370 times too wide.
     - No zeta bound. M5 and M6 are sized by a time-domain model of the MSB step (pin capacitance, bond wire, the switch's drain-current table at its reference, the array's series capacitance, the bottom-plate junctions), from the error and overshoot at 40 ns.
     - Engine side in this release: ``pawsizer.sizing.msb`` integrates the MSB step through the reference pin's package model with the drain-current table of M5 or M6 at its reference, the array's series capacitance, the bottom-plate junctions and every other group's M4, and M5 and M6 are the least finger counts that leave the top plate within their share of 0.5 LSB at 40 ns, with no damping bound. ``tests/test_damping.py::test_best_damping_with_half_a_picofarad`` finds the best zeta at 0.439 (at 102 ohm) with 0.5 pF on the package model, ``tests/test_msb.py`` compares the step with hand RC values of a small array, and the engine completes on ``specs/frontend12.toml`` (``tests/test_switches.py``). Bench side not built yet: the ``msb`` bench against the engine's prediction.
     - engine side in this release, bench side open (benches:templates)
   * - R8
     - M4 carries the MSB step's return current but was sized from hold alone
     - medium
     - When the MSB group switches, the top plate moves by about 0.4 V and kicks the bottom plates of every other group, which return to vcm through their M4 into about 0.59 pF. At ss_cold a 10 um NMOS M4 takes 45 to 60 ns, against 26 ns from the linear estimate.
     - M4 is a transmission gate, sized from the larger of the hold settling and the MSB step's return, in the same time-domain model as R7.
     - Engine side in this release: M4 is the larger of the count that settles the hold phase and the count that returns the other groups within half the MSB step's budget when the MSB bottom plate steps at once (``ideal=True`` of ``pawsizer.sizing.msb.dac_step``). For ``frontend12`` the return binds at ss_cold. ``tests/test_msb.py::test_ideal_step_with_weak_m4_follows_its_return`` compares the return with a hand RC value, and ``tests/test_msb.py::test_ideal_step_with_strong_m4_is_tiny`` shows that only the return is left. Bench side not built yet: the ``msb`` bench at ss_cold.
     - engine side in this release, bench side open (benches:templates). ``group_slice`` draws M4 as a transmission gate.
   * - R9
     - The array does not fit its area line with the kit generator's MiM pitch
     - medium
     - Magic's generator draws a cap_mim_m3_1 in w + 3.06 um by l + 1.6 um. With the correct noise figure, the two arrays with one dummy ring need 9,800 um2 at zero noise margin and 10,900 um2 at 20 percent, over the 10,000 um2 line that must also hold the routing.
     - The layout generator draws the unit MiM from its layers at the tightest legal pitch, and the engine's area model is the generator's own pitch function.
     - The unit MiM is drawn from its layers, and ``tests/test_mim.py`` checks the pitch against a hand calculation from the kit's rules. The engine's area model (``pawsizer.sizing.area`` and ``pawsizer.layout.floorplan``) is built from the generator's own pitch functions and predicts 8460 um2 for the sized arrays with their dummy ring against the 9500 um2 line. Until the array exists, ``make test`` runs ``pawsizer area``, which compares the predicted area of ``unitcap`` and ``group_slice`` (drawn with the sized unit) with the ``area_um2`` that signoff reports and fails past 5 percent, and ``tests/test_floorplan.py`` compares the model of ``group_slice`` with the bounding box of what the generator paints. ``tests/test_sizing.py::test_area_of_a_small_array_by_hand`` compares the array model with a hand calculation. The test of a generated array against its bounding box and the signoff area row come with the array.
     - area model in this release, array open (layout:array)
   * - R10
     - CI fits 60 minutes only on 8 cores, and the studies were not budgeted
     - high
     - The plan runs 78 benches on the extracted netlist and 3 faults that each rebuild and re-extract the layout, plus studies that were left out of the table. Its 25 plus 10 minutes on 8 cores is about 280 core-minutes, or about 155 minutes on 2 cores.
     - The budget is counted in core-minutes for a 2-core machine, at most 90 for all simulation and extraction. Extraction uses ``parasitics = "c"``, THD benches take 32 coherent samples after 4 start-up samples, and the studies run at tt and two extremes.
     - ``doc/ci_time.md``, read at every review. ``.ci/run`` prints the wall and CPU time of every stage and writes them to ``build/ci/stages.txt``, and ``doc/ci_time.md`` has a row for every stage. The budget part: ``doc/ci_time.md`` holds the time of every bench in both forms on the schematic of one device a finger at tt, side by side on 8 cores and under ``taskset -c 0,1``, and the budget table cut again from those times, with the device ceiling that it sets. The whole run does not fit 120 core-minutes, and ``.ci/run`` took 62.2 minutes on 8 cores at cfe07a1, over its 60 minutes, which the record states.
     - stage and bench record in this release; the two-core budget is missed (listed in ``doc/misses.md``), and the studies are open (study:frontend10, study:width_trend, study:split_noise)
   * - R11
     - A corner list in the specification file could size without -40 C
     - medium
     - A sizing corner list kept apart from the locked seven, and lacking -40 C, sizes the gate 26 dB short of the THD row at ss_cold.
     - The engine takes its corners from the limits file that the specification names, never from a list of its own.
     - ``tests/test_spec.py::test_corners_are_the_limits_files`` shows that the specification's corners are exactly the limits file's, -40 C included, and ``tests/test_sizing.py::test_corners_are_the_limits_files`` that the engine sizes the array at exactly those corners. The specification file has no corner list of its own, and an unknown key such as one is an error.
     - in this release
   * - R12
     - One missing MiM unit is below LVS's 1 percent tolerance in a group of 100 units or more
     - medium
     - LVS merges parallel MiMs and allows 1 percent, so a unit missing from a group of 100 units or more passes.
     - The ``missing_mim_unit`` patch removes one unit from a group of fewer than 100 units, such as the group of two units.
     - Not built yet. The ``[[fault]]`` run comes with the array and the fault.
     - open (layout:array, fault:missing_mim_unit)

Second review
-------------

The second review's case 1 became R13 in "Design review of the architecture", and the review of its fix added R14 to R16. One probe was run for R13 before the device data existed. The deck ``doc/review/m1_leak.sp`` holds an off transmission-gate M1 of 10 fingers of 1.5 um per half on each side at ff_hot, with ``topp`` at 0.1 V, ``topn`` at 1.7 V and ``vcm`` at 0.9 V. ``ngspice -b doc/review/m1_leak.sp`` at commit 4070dac printed 0.16 nA on ``topp`` and 65 nA on ``topn``, which is the PMOS half at L = 0.15 um. The device data of this release show the same finger (6.4 nA at 1.7 V, ``pawsizer devices specs/frontend12.toml``), so M1's PMOS half is now drawn at L = 0.5 um.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 24 24 18 10

   * - id
     - fault
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R13
     - Charge leaks through the open M1 in a full-scale hold, and the kick outruns every switch
     - high
     - At ff_hot, after sampling vinp = 1.7 V and vinn = 0.1 V, topn sits near 1.7 V and the PMOS half of M1 has 0.1 V of gate-source voltage the wrong way. One 1.5 um finger at L = 0.15 um leaks 6.5 nA, and 0.5 LSB of a 1.7 pF side is 0.66 fC, so one finger over 80 ns spends the budget.
     - M1 and M1L are an NMOS at L = 0.15 um with a PMOS half at L = 0.5 um. Off-current tables join the device data and the engine integrates the charge lost through the bit cycles. Track begins with a reset, and the rows ``hold_leak`` and ``top_peak`` are judged at every corner.
     - Device data in this release: the cell ``m1gate`` draws the two halves and passes drc, lvs and pex in ``signoff run``. The off-current tables of M1's classes are swept at every corner, and ``tests/test_devices_hand.py`` requires that at ff_hot the 1.5 um PMOS finger at L = 0.15 um leaks 2 to 20 nA with 1.7 V on one side and vcm on the other, that the L = 0.5 um finger leaks at least 100 times less, and that one point of the table agrees with a direct operating point. Engine side in this release: ``pawsizer.sizing.leak`` follows the top plate and the LSB node of both sides through the hold and the bit cycles of a full-scale conversion and integrates the off-current tables of M1 and M1L along it, and the sizing bounds M1 by the ``hold_leak`` row. ``tests/test_leak.py::test_flat_current_by_hand`` checks the integral for one constant table point against current times time over capacitance, and ``tests/test_switches.py::test_r13_ten_short_pmos_fingers_lose_the_charge`` predicts more than 0.5 LSB at ff_hot for ten 1.5 um PMOS fingers at L = 0.15 um and less for the sized M1. The settling model also carries the reset and predicts the ``top_peak`` row at every corner. Bench side in this release: the phase generator resets the MSB bottom plates to vcm with ``phi_reset`` before M2/M3 close, the ``hold`` bench judges ``hold_leak`` and the ``settling`` bench ``top_peak`` at the seven corners on the schematic, and ``tests/test_schematic_benches.py::test_hold_leak_against_engine`` compares the hold bench at ff_hot, read from signoff's run of the same job, with the engine's leak. With the bench's converged setting (gear, 2 ns) the bench reads 0.00418 LSB at ff_hot against the engine's 0.0037 LSB (``pawsizer convergence`` at the commit of issue 28), within the 30 percent target, so the comparison is no longer a listed miss; at the default setting of earlier releases it read 0.0013 to 0.0026 LSB, which was the transient's own error.
     - in this release, with ``top_peak`` missed on the schematic (pending ``frontend12:spec:top_peak/schematic``)
   * - R14
     - The hold bench's reference run contained the hold phase
     - high
     - At ff_hot the 40 ns hold holds the largest excursion (vcm +/- 0.75 V). A reference run that recloses after the hold cancels the hold phase's loss, and the bench reads about 0.0002 LSB for a design that fails.
     - The reference run recloses right after the sampling edge, before the hold phase. Both runs keep the reset.
     - Engine side in this release: the leak integral starts at the sampling edge and counts the hold phase, and the ten-finger case of R13 predicts more than 0.5 LSB at ff_hot (``tests/test_switches.py::test_r13_ten_short_pmos_fingers_lose_the_charge``). Bench side in this release: the reference run of the ``hold`` bench recloses M2/M3 15 ns after the sampling edge, before the first bit cycle moves any bottom plate, and both runs read the top plates 150 ns after their own reclosing edge. ``tests/test_schematic_benches.py::test_hold_leak_of_r13_m1_is_caught`` runs the bench at ff_hot with M1 and M1L given ten 1.5 um PMOS fingers at L = 0.15 um and requires more than 0.5 LSB. It reads 0.876 LSB, and the engine predicts 0.832 LSB for the same M1 (at efcda8e).
     - in this release
   * - R15
     - best_case_ron no longer reliably fails settling once track starts from a reset
     - high
     - At ss_cold every settling step starts at vcm and ends at 0.1 V or 1.7 V, where the gate is strongest, so a gate at the width floor settles there by 190 ns and leaves 67 mV only at 1.0 V.
     - The settling bench and the engine's settling model add the step to the level of the input gate's peak on-resistance (about 1.0 V a side at ss_cold).
     - Engine side in this release: the settling model steps each side to the full scale and to the level given by ``[settling] peak`` of the specification (+0.2 V differential, 1.0 V and 0.8 V a side), with M2/M3 of every group in the model. ``tests/test_fault_best_case_ron.py::test_best_case_ron_fails_settling_at_the_gate_peak`` shows that the patched copy predicts 41.6 LSB at ss_cold for that step. Bench side in this release: the ``settling`` bench steps to +0.2 V differential (1.0 V and 0.8 V a side) from -full scale, besides the two full-scale steps, and the ``best_case_ron`` fault run must fail ``spec:settling/schematic``.
     - in this release
   * - R16
     - M1's tail resistance was read where both terminals move
     - medium
     - At ss_cold the channel sweep of one 1.5 um NMOS finger reads 10.0, 27.0 and 91.7 kohm at 0.85, 0.9 and 0.95 V, and the worst of vcm +/- 50 mV (91.7 kohm) never occurs in the tail, where the source stays on vcm.
     - The tail conductance comes from the vcm drain-current table with the other terminal within vcm +/- 50 mV.
     - Device data in this release: the drain-current tables step 1 mV within 50 mV of each fixed level, and ``tests/test_devices_hand.py`` reads the three channel-sweep values above within 5 percent and checks that the drain-current table's conductance near vcm is far above the channel sweep's worst. Engine side in this release: the tail of the settling model takes the least chord conductance of the drain-current table with the other terminal within 50 mV of the final voltage, and ``tests/test_settling.py::test_r16_settle_time_against_ngspice`` compares the predicted time for 10 fingers on 2.35 pF from 2.4 V to reach 0.5 LSB (158.2 ns) with one ngspice transient of that M1 and capacitor (139.4 ns), within 30 percent.
     - in this release

Reviews of the layout plan and of the bench forms
-------------------------------------------------

The layout plan's review found R17 to R21, and the review of the short and full bench forms found R22 to R26.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 24 24 18 10

   * - id
     - fault
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R17
     - The LSB island couples into the top-plate mesh in parallel with the bridge
     - high
     - 1.3 to 3.1 fF between the LSB island and the top-plate met4 lies in parallel with the 22 fF bridge, where one fF moves the LSB sub-array by about 1.4 LSB.
     - A ``vss`` met4 shield around the island, the LSB node out on met2, the bridge solved again from the extraction, and the ``bridge_error`` row.
     - Not built yet: the array layout and the ``bridge`` bench.
     - open (layout:array, benches:templates)
   * - R18
     - One switch row per half is nearly twice as wide as its array
     - high
     - 213 NMOS fingers a half take about 112 um against a half-array width of 52.4 um.
     - The bank is folded into rows no wider than its array, and the area model predicts the bounding box.
     - Not built yet: the bank layout.
     - open (frontend12:spec:area)
   * - R19
     - The bridge does not fit a unit slot
     - medium
     - A 3.17 um bridge in a 3.065 um unit slot breaks capm.11 on both sides.
     - The bridge's row and column are widened by the difference.
     - Not built yet: the array layout.
     - open (layout:array)
   * - R20
     - The bench runs on the extracted block did not fit the CI budget
     - high
     - One bank half of 812 single-finger devices costs 21 ms a time point, so the THD and pedestal lines come to 140 to 260 core-minutes against 58.
     - THD benches hold the bit cycles, pedestal levels are short, wider fingers cut the device count, and the budget is cut again from timed runs.
     - The full THD forms hold the bit cycles (every group on vcm from 5 ns after the sampling edge to the next track). The time of every bench in both forms on the one-finger-a-device schematic is in ``doc/ci_time.md``. The extracted block comes with the layout.
     - bench record in this release; extraction open (frontend12:spec:area)
   * - R21
     - The ``bank`` cell had no schematic to compare with
     - medium
     - LVS of ``bank`` cannot run without a schematic subcircuit.
     - ``pawsizer.netlist`` renders ``cdac``, ``bank`` and ``phases`` with the pins of their layout cells.
     - The schematic of ``frontend12`` instantiates ``cdac``, ``bank`` and ``phases`` as subcircuits. LVS comes with their layouts.
     - schematic in this release; layout open (layout:array)
   * - R22
     - The short forms did not fit the budget at the measured cost a device
     - high
     - At 128 devices the pedestal's 47 runs of five 350 ns levels take 89 core-minutes against 40.
     - The THD and pedestal benches drive the inputs without the bond wire's inductance, pedestal levels are short, the device count is a constraint with a ceiling from the measured budget, and every bench is timed on a one-finger-a-device schematic.
     - The ``pedestal``, ``thd`` and ``thd490`` benches in both forms drive ``vinp`` and ``vinn`` through the package's resistance and pin capacitance alone (``tests/test_benches_render.py::test_package_model``). A pedestal level takes 290 ns, because the reclose runs the generator's reset, up to 50 ns at ss_hot, before M2/M3 close. The times on ``build/netlist_fingers/frontend12.spice`` at tt, on 8 cores and under ``taskset -c 0,1``, the device ceiling and the budget cut from them are in ``doc/ci_time.md``.
     - in this release; the budget is missed on two cores
   * - R23
     - Every full THD run times out at release
     - high
     - The full THD form with the input bond wire needs 449782 time points, 41 minutes at 128 devices.
     - The full THD forms drive the inputs without the bond wire's inductance, and each full-form bench sets ``minutes`` from a timed run.
     - The full ``thd`` form at ss_cold on the schematic took 1227 s alone on one core (60233 time points, at 6628ad4), and ``thd`` and ``thd490`` set ``minutes = 90``. A coarser 10 ns step cut it to 26663 points but moved the figure by 0.74 dB, so the full form keeps the 1 ns step. On the schematic of one device a finger, with KLU, the full ``thd`` and ``thd490`` forms took 2195 and 2185 s at tt, under the 90 minutes.
     - in this release; ``minutes`` is set again from the extracted block
   * - R24
     - A short-form pass hides a full-form miss
     - high
     - A re-size reads -70.3 dBc in the short form and -69.8 dBc in the full one, so CI drops the row that the release then fails.
     - The configuration is named ``frontend12-$form``, so a pending row can name the full form alone.
     - ``signoff/frontend12.toml`` has ``name = "frontend12-$form"`` with ``form = "full"`` by default, and every bench's deck is ``benches/$form/NAME.sp``. A row of the full form alone has not been needed yet, because both THD forms pass at ss_cold; the run that shows CI keeping such a row is open until the full forms run at seven corners (``make signoff-full``).
     - open until the full forms run at seven corners
   * - R25
     - A release run without ``-D`` judges the short forms
     - medium
     - With ``short`` as the default, ``signoff run --release`` signs off five pedestal levels and the held track.
     - ``full`` is the default, and CI passes ``-D form=short``.
     - ``[vars] form = "full"`` in ``signoff/frontend12.toml``; ``make test`` runs ``make judge FORM=short``, which passes ``-D form=short``, and ``make signoff-full`` passes ``-D form=full`` (read in ``Makefile`` and ``.ci/run``).
     - in this release
   * - R26
     - The short-form stand-in is checked once, with a loose bound
     - medium
     - At -73.94 dBc a tenth of the margin is 0.39 dB, not 0.5 dB, and a check run once never sees a later re-size.
     - A test on every landing compares the two THD forms at ss_cold on the schematic and fails above a tenth of the margin measured in that run.
     - Replaced by the test of R31 on a reduced instance, which runs in every ``make test``. On the whole block the full ``thd`` form at ss_cold reads -72.769 dBc at its converged setting (gear, reltol 1e-3, 1 ns; its reference at 1e-4 and 0.5 ns reads -72.761 dBc) against the short form's -72.936 dBc, 0.17 dB apart against 0.29 dB. At the trapezoidal default of earlier releases it read -72.563 dBc (KLU) and -73.03 dBc (Sparse), which is why the earlier test could not decide. The whole-block comparison belongs to ``make signoff-full``.
     - replaced by R31

Review of the sign-off cost and accuracy
----------------------------------------

The review of the sign-off cost and accuracy found R27 to R31.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 24 24 18 10

   * - id
     - fault
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R27
     - The revised budget held half of what its runs cost
     - high
     - At the measured cost a run, the bench lines came to 155 core-minutes against 85, and the whole run to about 216 against 120.
     - The budget is built from measured CPU, the settling bench reads its reference in the same transient, pytest reads signoff's figures, the device cache is keyed by the code that makes the tables, and a CI time over the limit is a listed miss.
     - The settling bench reads its reference in the same transient (``test_hold`` recloses M2/M3 with M1 open after the sampling edge), and ``tests/test_settling_reference.py`` (run by ``make convergence``) compares it with the two runs it replaced at ss_cold and tt. The engine-against-bench tests read ``spec/values.csv`` and the run logs of signoff's run in the same ``make test`` (``tests/signoff_run.py``, ``pytest -m signoff``). The device cache key holds only the code that makes the tables, so the ``best_case_ron`` copy sweeps no table, and a current sizing is kept, so the ``bottom_plate_order`` copy sizes nothing. The budget lines, measured under ``taskset -c 0,1`` on a clean clone, are in ``doc/ci_time.md``.
     - in this release
   * - R28
     - The accuracy rule costs five to twelve times a bench
     - high
     - The short pedestal's reference took 289 CPU-s against 56, the full THD form missed the rule at the default tolerance, and the default pedestal reading passed it while 87 percent low.
     - The pairs run outside CI from one make target, the chosen setting's cost is charged to its line, a full form that needs a tighter setting sets ``minutes`` from a timed run, and a comparison with a hand value uses a converged figure.
     - ``make convergence`` runs every short form at the seven corners and its references at tt and each figure's worst corner, and the reduced instance's THD forms; the table, with the CPU time of every run, is in ``doc/ci_time.md`` and ``tests/test_convergence.py`` holds every committed deck to it. The gear method with a 2 ns step passed every pair of the settling, hold and pedestal benches at about a third of the trapezoidal rule's cost, and it reads the pedestal at tt as 0.057 mV against 0.063 mV at its reference (0.008 mV with the trapezoidal default). The full ``thd`` form at ss_cold at its converged setting (gear, 1 ns) took 596 CPU-s, so both full THD forms set ``minutes = 30``.
     - in this release
   * - R29
     - Magic's merge writes one finger's junctions times the count
     - high
     - Four fingers merged by ``ext2spice merge`` give their outer node 3.0 um2 of junction instead of 2.25 um2.
     - Magic extracts without merging, and pawsizer merges, summing every finger's junctions.
     - ``make extract`` extracts every library cell with batch Magic, one device a finger (``ext2spice merge none``), and ``pawsizer.layout.merge`` merges the parallel fingers with ``m`` and ``mult`` equal to their count and the mean of their junctions. signoff's lvs and pex pass on the merged netlists, which ``library.extracted`` names. ``tests/test_merge.py`` holds every net's summed junction area and perimeter to the unmerged extraction's within 1e-9 and every port's capacitance within 1 percent on ``tgate``, ``m1gate`` and ``group_slice``, and ``tests/test_extraction_equivalence.py`` compares the settling of ``group_slice`` at ss_cold on the merged netlist and on signoff's own extraction.
     - in this release
   * - R30
     - The fault copies judged a stale extraction
     - high
     - ``extracted`` names a file under ``build/`` that a fault's copy inherits, so the copy's match fails and its item is voided.
     - The extraction is a make target that depends on the GDS and ends every fault build that changes the layout.
     - The faults that change the sizing (``m1_quarter_width``, ``best_case_ron``) build with ``make views layouts extract``, so their copies are drawn and extracted again. The test that each spec fault's copy extracts a netlist other than the clean one waits for the layout of the top cell, and is a listed miss until then.
     - partly, in this release
   * - R31
     - The reduced-instance THD comparison was looser than the block's rule
     - medium
     - The reduced instance's own margin allows 0.41 dB where the block's allows 0.29 dB, and its M1 time constant was about half the block's.
     - The bound is a tenth of the block's THD margin from the block's short form in the same run, only 93.75 kHz is compared, and M1 and its driver are scaled so that M1's time constant equals the block's.
     - ``pawsizer.reduced`` draws the 64-unit MSB group a side with its input gate, M4, M5 and M6, the bridge and the termination unit, and the phase generator from the block's generator, with M1 and M1L scaled by the top-node ratio (0.504 at tt, 7 + 2 fingers, 1.009 times the block's time constant). ``tests/test_thd_forms.py::test_short_form_stands_in_for_the_full_one`` runs both forms at ss_cold after signoff in every ``make test`` and holds their difference to a tenth of the least margin of the block's ``thd`` row over the seven corners in the same run; ``tests/test_reduced.py`` tests the instance.
     - in this release

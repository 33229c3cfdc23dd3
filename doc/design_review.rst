DITAN plan review
=================

The plan was reviewed on paper before design work, by readers who had only the specification and the plan. A second reading later added two cases. Each fault below was fixed in the plan or the design, and no limit was eased. The last column names the bench or run that covers the case, and says when that run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Asleep at ff_hot with the clock running, always-clocked flops and a leaking CS pMOS reach 4.4 to 6.5 uA against 5 uA.
     - serious
     - One clock gate ahead of every flop, all flops cleared while en is low, a series sleep switch in each CS load branch.
     - ``sleep`` bench at every corner, both supplies, clock running. Exists.
   * - 2
     - A counter that is not cleared while asleep gives an early ready, with no start or fast pulse, on every wake after the first.
     - serious
     - The counter and synchroniser are cleared asynchronously while en or rst_n is low.
     - Second wake in the ``wake`` bench, and the ``sequencer`` bench cases "wake after a completed sleep" and "en dropped at every count". The planted fault ``tests/faults/sequencer_stale_count.patch`` (counter cleared by rst_n alone) fails ``sequencer_bench``.
   * - 3
     - Small-signal benches that contain the sequencer solve an undefined operating point.
     - serious
     - Small-signal benches run ``ditan_analog`` with each control net held at its rail through 1 kohm.
     - Bench structure, and the ``gain_asleep`` bench with its own row ``sleep_gain`` (gain with bias_en held low must stay under -20 dB). Exists.
   * - 4
     - A start-up that never turns off moves the reference by 18% and still passes rows measured against the circuit's own final value.
     - serious
     - The start-up is its own leaf; settle time is measured against the same bias without its start-up, solved from a nodeset.
     - ``startup`` bench at every corner. Exists.
   * - 5
     - At ss_cold with the 1 nF at 0 V, X recovers about 0.4 us after the bias, so ready comes with the CG gain 30% low.
     - serious
     - bias_en follows en at once, the CG nMOS gate stays high asleep, fast-charge switches on every coupling capacitor.
     - ``wake`` bench with the 1 nF at 0 V and at vdd, at every corner. Exists.
   * - 6
     - The CG gates do not fit between the rails at ss, -40 C and 1.62 V.
     - serious
     - CG nMOS in an isolated p-well tied to X, pMOS well tied to X, wide CG devices, a vb_cgp sink that works down to 0.1 V.
     - ``headroom`` bench at every corner (stretch row). Exists.
   * - 7
     - The CS to CG gain ratio is not set by like parts: body effect, gate divider and source impedance give 1.7 dB of imbalance before mismatch.
     - serious
     - Bodies tied to X, coupling MIMs at least ten times the CS gate capacitance, CS replicas with matched Vds, ratio set at tt from a bench.
     - ``balance`` bench, 30 mismatch samples at every corner. Exists.
   * - 8
     - Gain about 4 dB below the budget once ro and a follower with its body at vss are counted.
     - serious
     - Followers with their bodies tied to their sources, core gain recounted with ro.
     - ``gain`` bench at every corner and the function rows of the ``wake`` bench. Exist.
   * - 9
     - NF of 4.7 to 5.1 dB at ss_hot once 378 K, the followers, the real capacitance at X and flicker noise are counted.
     - serious
     - CS devices chosen from ``.noise`` at 100 MHz, a budget at 378 K.
     - ``noise`` bench at every corner. Exists.
   * - 10
     - A wake deck of 900 transistors over 2 us takes about 7.5 CPU-minutes a corner, so CI reaches 30 to 55 minutes.
     - serious
     - The wake deck ends shortly after ready, CPU time is reported for each bench.
     - The CI run's own timing in the README. Exists.
   * - 11
     - The logic raised ready at 20 counted cycles against 18 in the budget.
     - minor
     - Ready at 18 counted cycles after the synchroniser. The output-level repair (R5) later moved ready to 20 counted cycles after start, about 921 ns after en, inside the 1000 ns limit.
     - ``wake`` bench (ready_ns, row wake_time) at every corner, and the ``sequencer`` bench, which checks ready against the RTL's parameters.
   * - 12
     - S11 near -10 dB rather than -12 dB with about 2 pF at X.
     - minor
     - Budget restated, CG gm may be split toward the nMOS.
     - ``match`` bench at every corner. Exists.
   * - 13
     - A standard-Vt transmission gate at 1.62 V stops about 0.1 V short near mid-rail.
     - minor
     - Fast-charge switches sized to pass mid-rail at 1.62 V (LVT devices in the core).
     - ``wake`` bench at ss_cold. Exists.
   * - 14
     - About 37 pF of MIM does not fit 0.03 mm2.
     - minor
     - Area budget restated at 0.05 mm2.
     - The drawn core, 37,680 um2 (goal in ``signoff/ditan_core.toml``).
   * - 15
     - A low pulse on en shorter than a clock cycle, or of two cycles, leaves the count at 18, so ready rises again at once with the bias still off.
     - serious
     - The synchroniser, the counter and every output flop are cleared asynchronously while en or rst_n is low, and the clock gate follows en.
     - ``sequencer`` bench cases "short en gaps" (6 ns low right after a clock edge, just before one and across one, at several counts) and "en gap of two cycles", each followed by a full sequence from zero.
   * - 16
     - At ss, -40 C, 1.62 V with low resistors the constant-gm current rises about 1.35 times, and the CG gate generators run out of room.
     - serious
     - The CG pair is budgeted at that crossing, and headroom, gain and balance are run there before the core is drawn.
     - The crossings run (``make crossings``, table in the design notes) and the headroom rows of ``signoff/ditan_crossings.toml``.

The first circuit was then read again with short runs of its own benches and of independent decks at the locked corners and the crossings, and the revised plan went through one more reading. The cases below come from that pass. R1 to R8 are the repairs carried into the corners step. The numbered findings of that pass appear as R1 (findings 11 and 16), R2 (12), R3 (13), N1 (14 and 18), N2 (15) and R8 (17), and its minor findings as R4 to R7, M1 to M3 and S1 and S2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Awake at ss_cold, en low for 5 ns empties kick in 2 ns while the start-up's arm node cannot re-arm, so the reference stays off, ready rises on schedule and the gain at ready is -14 dB. Without the start pulse a 2 or 5 ns gap leaves the reference stuck for over 4 us. A start-up that leans on the start pulse only hides the stuck state.
     - serious
     - ditan_startup senses the reference and injects whenever it is below a threshold while bias_en is high. The start pulse stays a second kick.
     - ``startup`` bench with en gaps of 2, 5 and 40 ns, with and without the start pulse, and the ``wake`` bench's wake after a 5 ns gap, at every corner.
   * - R2
     - The power bench printed a figure with ready held low, because a failed measure left t_ready undefined and the test on it was false.
     - serious
     - Every measure starts from a value that no real run gives, and no figure is printed unless ready rose before the window, both currents were measured and X sits mid-rail.
     - Known-answer cases ``power_ready_low``, ``power_not_ready`` and ``power_asleep`` in ``tests/cases/``.
   * - R3
     - bias_en at vccd drives the bias's kick MIM and the sleep-switch gates, so vccd ripple reaches out_p - out_n at -28 dB at 25 MHz.
     - serious
     - Every control net is re-buffered on vdd inside ditan_analog.
     - ``supply`` bench and its own row at every corner.
   * - R4
     - The wells tied to X and to out load those nets with junction capacitance that the netlist did not carry.
     - minor
     - Well junctions in the schematics, from the kit's parasitic diode models or sized from the wells. The drawn core carries them from extraction instead.
     - ``match`` and ``noise`` benches at every corner, on the extracted core.
   * - R5
     - At ready the output DC levels were up to 108 mV (common mode) and 39 mV (differential) from their settled values at ss, -40 C, 1.98 V, because the follower gates relax through 150 kohm and 2 pF after fast ends.
     - minor
     - X discharged in parallel with the CG pMOS and the CS gate holds released early, while the follower gates stay held, so X and the CS gates settle before the follower gates are let go.
     - ``wake`` bench, own rows ``ready_common_mode`` (20 mV) and ``ready_differential`` (10 mV), at every corner, and the crossing rows with vdd and vccd apart. Met after an X pull-down and CS gate holds on an 11-cycle start pulse, with fast to count 19 and ready at 20 (design notes, Output levels at ready).
   * - R6
     - The noise and gain sweeps ended at 841 and 849 MHz, short of the band edge.
     - minor
     - Linear sweeps with both band edges on the grid.
     - ``gain`` and ``noise`` measures, and their known-answer cases.
   * - R7
     - Waking from X at vdd at ff_hot, the CS nMOS gate-drain voltage reached 2.08 V, over what the 1.8 V devices take.
     - minor
     - Follower gates and vb_sf rest at vdd asleep, the CS gates are clamped to their rails asleep, the top line's sleep pull-up is wider, and the start-up's mid-node is held by a MIM. The largest MOS voltage fell from 2.74 V to 2.37 V, but 83 devices still pass 1.98 V for a few ns at the enable edges.
     - ``make device-voltages`` at ff_hot, outside CI, recorded in the design notes. Listed as pending.
   * - R8
     - With the clock gate enabled by en alone, rst_n low with en high would clock every flop asleep, about 8 uA at ff_hot.
     - serious
     - The clock gate follows bias_en, which is en and rst_n.
     - ``sleep`` bench, which counts rst_n low with en high in the same row as en low, at every corner, and the ``sequencer`` bench case "rst_n low with en high", whose gated-clock monitor fails any gated edge asleep.
   * - N1
     - The noise figure was over its limit hot before any layout (5.35 dB at ss_hot, 5.33 dB at ff, 105 C, 1.62 V with low resistors), and raising the load resistors alone reaches only about 4.8 dB.
     - serious
     - More of the CS gm in a shorter CS nMOS, a shorter CG nMOS, higher R_CG bounded by the CG pMOS headroom, and a small X. The schematic is aimed at 4.6 dB with the well junctions in.
     - ``noise`` bench at every corner, and the crossing row at ff, 105 C, 1.62 V with low resistors.
   * - N2
     - Active power was 22.4 mW at tt with low resistors, because every current scales as 1/R_B.
     - serious
     - The follower tails take a current that does not follow 1/R_B.
     - Crossing row ``active_power_low_resistors`` at tt with low resistors.

The same reading listed cases for the sequencer's own benches. Each is a case of the ``sequencer`` bench or the ``sequencer_reset`` test, which run the RTL in Icarus with the kit's functional clock-gating cell.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - start, fast and ready came from the first synchroniser stage, so a clear released near a clock edge could start the sequence from a metastable flop.
     - minor
     - Every later state is taken from the second stage. ready now rises one cycle later, at about 841 ns.
     - ``sequencer`` case "output timing" (start three gated edges after en, widths and ready against the parameters) and the ``wake`` bench's ready_ns.
   * - S2
     - The clock gate was a latch and an AND gate, which no flow times as a clock gate, and it was enabled by bias_en alone, so every flop kept toggling after ready while the LNA receives.
     - minor
     - One sky130_fd_sc_hd__dlclkp_1 feeds every flop, with GATE = bias_en and not ready.
     - The gated-clock monitor of the ``sequencer`` bench in every case ("normal wake", "clock held after ready"), and the ``sequencer_flow`` bench, where the GATE pin gets a clock-gating check.
   * - S3
     - Reset at time zero or mid-sequence, and rst_n changing together with en, were never run.
     - minor
     - The flops clear asynchronously while en or rst_n is low, and every output is also gated with bias_en.
     - ``sequencer`` cases "reset at time zero", "reset mid-sequence", "reset after ready" and "rst_n and en together".
   * - S4
     - An output left unknown after reset would reach the analog blocks as a mid-rail level.
     - serious
     - Outputs gated with bias_en, flops with asynchronous clears.
     - ``sequencer_reset`` test: no X or Z output on any cycle from the release of reset, with en low and with en high at reset, on the RTL and on the gate netlist.
   * - S5
     - With en, or en and rst_n, low from their declarations, the RTL clears saw no edge and stayed unknown.
     - minor
     - The clear is driven from always_comb.
     - ``sequencer_reset`` instances "declared_low" and "en_declared_low".

The minor findings of the same pass that name no repair number:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The follower tail kept 44 mV of Vds - Vdsat at ff_hot, and the follower-level source 2 mV at ss, -40 C, 1.62 V with low resistors.
     - minor
     - A wider tail (design notes, Buffer) and an LVT foot diode in the level replica (design notes, Corners step).
     - ``headroom`` bench at every corner (stretch row, 75.7 mV worst) and the crossing row ``headroom_low_supply_low_resistors`` (50.8 mV).
   * - M2
     - The crossing list lacked ff with high resistors and vdd apart from vccd.
     - minor
     - Both added to the crossings.
     - ``make crossings`` (table in the design notes) and the crossing rows with vdd and vccd apart in ``signoff/ditan_crossings.toml``.
   * - M3
     - Asleep, out_p and out_n float.
     - minor
     - Kept floating: a pull-down added 3 uA of follower leakage at ff_hot (design notes, Corners step). The outputs settle where the follower and tail leakages meet, and the wake bench starts from that state.
     - ``sleep`` bench at every corner, and the ``wake`` bench's output levels at ready.

The built design was read again with independent decks and hand calculation, on the core drawn with 10 um fingers. The serious cases of that reading are numbered as in the review (19 to 23, 28 and 29), and its minor ones that touch the core follow as M4 to M6. The figures in the last column come from the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - No run carries gate resistance: the kit's MOS cards have none and the extraction is C-only. The drawn 10 um fingers contacted at one end put 45 to 53 ohm on the CS nMOS gate, and NF at ss_hot reads 5.58 dB with it against 4.79 dB in sign-off.
     - serious
     - Every signal-path device of the core redrawn with 2 or 2.5 um fingers contacted at both ends (1.85 ohm on the CS nMOS, 1.72 ohm on the CS pMOS, 2.97 and 2.63 ohm on the CG devices, with their gate wiring).
     - ``gate_noise`` bench and its own rows ``noise_figure_gate_resistance`` (every locked corner) and ``gate_resistance_budget``, the crossing rows at ff, 105 C, 1.62 V, low resistors and at both skewed hot corners, and the layout fault ``tests/faults/cs_nmos_one_end.patch``. The RC cross-check in the design notes (Noise with every effect counted) also found 0.3 to 0.4 dB from the source and input wiring, which no row counts yet and ``signoff/pending`` lists.
   * - 20
     - At ff_hot the CS nMOS landing puts 1.73 mA through each via2 and via3 cut (0.48 mA rated at 90 C), its metal2 spine carries 3.5 mA/um and the metal1 rails, fed from one end, 3.9 mA/um.
     - serious
     - Every landing, strap, track and rail sized from its ff_hot current against the tech LEF's 90 C rating times 0.55, rails strapped in metal3 with pins along them.
     - ``em`` bench at ff_hot and its own row ``current_density`` (worst ratio 1.31 over 567 drawn elements), with the path table in the design notes.
   * - 21
     - The outputs are 8.8 to 14 degrees from antiphase, because the CG drains lag behind their larger loads.
     - serious
     - CG drain wiring kept off rf_in and the CS drains (62 and 76 fF, from 94 and 112 fF), then a 0.15 pF nMOS capacitor on the CS nMOS drain.
     - ``balance`` bench and its own row ``phase_error`` over 30 samples at every corner, with the band's worst printed beside it. Not met: 5.72 degrees at ss_hot, because a larger trim puts the noise figure with gate resistance over 5 dB. Three recorded attempts in the design notes (Phase balance), listed in ``signoff/pending``.
   * - 23
     - At 1.62 V and 105 C the skewed processes leave little room: NF 4.91 dB at sf with high resistors, S11 -7.41 dB at fs with high resistors, and a second mismatch draw reached 1.27 dB of imbalance at fs with low resistors.
     - serious
     - sf and fs at 1.62 V, hot and cold, with both resistor corners, added to the crossings; the cases within 0.3 dB of a limit became rows.
     - ``make crossings`` (skewed table in the design notes) and the rows ``noise_figure_skewed``, ``noise_figure_gate_resistance_skewed``, ``input_match_skewed`` and ``imbalance_skewed`` (30 samples) in ``signoff/ditan_crossings.toml``, and ``make mismatch`` at fs, 105 C, 1.62 V, low resistors.
   * - 28
     - A gate-resistance bench could pass a failing part: the finger formula alone misses the gate wiring, a device that is not matched keeps 0 ohm, and a 2 + 3 ohm budget on the CS pair reads over the 4.8 dB aim.
     - serious
     - The bench reads the gate wiring from the drawn record, fails when the fingers it finds differ from the record's count or size, and checks each device against a 2 ohm (CS) or 5 ohm (CG) budget.
     - Tests of ``scripts/gate_noise.py`` (one finger, one end against both, the contact term, a device not found, a count mismatch, a garbled record), the RC cross-check in the design notes (gate nets within 0.008 dB), and the ``gate_resistance_budget`` row with its layout fault.
   * - 29
     - A series resistor into the CS-side summing MIMs acts only against the follower gate's 0.1 to 0.15 pF, so it would need 650 ohm or more to fix the phase and would add about 2.4 to F - 1.
     - serious
     - Not used. The phase is trimmed by capacitance on the CS nMOS drain, after the CG drain wiring was cut.
     - The phase study in the design notes, and the ``noise_figure_gate_resistance`` and ``phase_error`` rows.
   * - M4
     - The CS replicas in the bias use single 4 and 5.4 um fingers against the core's 10 um ones, so narrow-width effects move the current ratio.
     - minor
     - Every CS and CG replica drawn in the core's finger width (2 and 2.5 um). The replica divider at half its current and a fourteenth R_CS unit on the nMOS side hold the imbalance over the corners (design notes, Bias for the redrawn core).
     - ``imbalance`` row over 30 samples at every corner and ``imbalance_skewed`` at the skewed crossings.
   * - M5
     - Opposite-phase drain tracks run side by side (15 to 17 fF between d_cgn and d_csn, and between d_cgp and d_csp).
     - minor
     - A vss track between each pair: 2.5 and 5.7 fF remain.
     - Extracted capacitance in the design notes (Core layout), and the ``balance`` and ``noise`` benches.
   * - M6
     - vdd and vss reach the core only at the left end of its rails (2.4 to 7.8 ohm to the devices).
     - minor
     - Rails strapped in metal3, with pins at both ends and at the middle of every device that takes branch current.
     - ``em`` bench (supply rail elements at 3.27 or more of their rating). The RC cross-check found that a single pin taken as the port still leaves 3 ohm from the CS nMOS to it, which ``signoff/pending`` lists.

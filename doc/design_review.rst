Design review
=============

The plan was reviewed before design work by reviewers who took no part in it. A second reading of the plan later added four cases. Each finding below was worked through the plan, and the fix went into the architecture, the benches or the logic. No requirement was eased.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a mirror load on the pfet_01v8_lvt pair, the pair leaves saturation at a 0.25 V input at ff_hot whenever the tail keeps its headroom at a 0.75 V input at ss_cold and 1.62 V.
     - serious
     - The pair is folded into NMOS common-gate loads with the folding nodes near 0.2 V, and runs in weak inversion.
     - ``inl`` at every corner, with the pair and tail saturation margins printed at both ends of the sweep.
   * - 2
     - Seven off switches and the precharge switch all push leakage into ``muxo``. At 1 nA each the output moves by 100 uV, with the sign reversed in the opposite arrangement.
     - serious
     - Off leakage is budgeted at 0.1 nA per switch at ff_hot over eight paths, and INL is swept with the other inputs at each end.
     - ``chanoffset`` at ff_hot, which also prints the off current of one switch; ``inl``.
   * - 3
     - With a synchronous ``pd`` and the clock stopped, the switches and enables stay on in power-down and the macro draws about 200 uA. The sequencer's own current was not counted.
     - serious
     - ``pd`` clears the switch and enable registers asynchronously, and the sequencer gates its own clock with sky130_fd_sc_hd__dlclkp. The routed sequencer, on the kit's cell models and its own supply source, is part of ``powerdown_ua``.
     - ``supply`` at ff_hot, which also prints the highest switch drive in power-down; ``timing`` (power-down with no clock edge).
   * - 4
     - An offset sigma of 1.6 mV with 1.2 mV systematic sits exactly on the 6 mV limit, so half of all 30-sample estimates would fail.
     - serious
     - Sigma of 1.2 mV or less and systematic 0.6 mV or less, about 200 um2 per pair device.
     - ``offset``, 30 mismatch samples at tt.
   * - 5
     - The pair's gate capacitance sits on ``muxo`` until the buffer follows, so ``muxo`` is 1.1 to 1.5 pF rather than 0.4 pF and settling at ss_cold reaches 190 to 250 ns.
     - serious
     - ``muxo`` is budgeted at 1.5 pF and the input network at 30 ns. The buffer gets 15 MHz of bandwidth at ss_cold rather than a smaller pair.
     - ``settle`` at every corner.
   * - 6
     - The 2 pF capacitor and the 10 kOhm source add 53 uV and 45 uV to the buffer's 120 uV at ff_hot, so about 1% of changes would spread three codes over 2 LSB.
     - serious
     - 100 uV rms for all sources together and 70 uV for the buffer, with about 2.5 pF of compensation.
     - ``noise`` with the project's row ``noise`` (an estimate from .noise). The circuit still misses it (161.4 uV at ff_hot with the buffer and bias extracted, in the ``.ci/run`` on commit c148733), so the row stands on the pending list.
   * - 7
     - The loop gain is taken around a DC point that can land in the beta multiplier's zero-current state.
     - minor
     - The stability bench prints the bias current of its operating point and no margin below 1 uA.
     - ``stability``.
   * - 8
     - ``en_buf`` rose 1.5 us after ``en_bias`` while the start-up row allows 2 us.
     - minor
     - The bias wait is 32 cycles (2 us).
     - ``wakeup`` at every corner; ``timing``.
   * - 9
     - The channel-offset spread was taken within one input level. All eight channels are the same subcircuit, so the spread is zero at each level whatever the leakage, while a channel at 0.25 V and one at 0.75 V can differ by far more than 0.24 mV.
     - serious
     - ``spread_mv`` is the largest difference of ``out - in`` over all sixteen readings, both levels together. The spread at each level is printed beside it.
     - ``chanoffset`` at ff_hot; ``tests/test_posts.py``.
   * - 10
     - ``pd`` falling next to a rising clock edge releases the asynchronous clears inside the flops' recovery window, and the clock gate's enable can cut a runt pulse. The state machine can then start in an illegal state or skip a wait.
     - serious
     - The clears stay asynchronous, but the state machine is held in its reset state until the release has passed a two-flop synchroniser that ``pd`` clears and the gated clock drives. Wake-up grows by two cycles (125 ns).
     - ``timing`` releases ``pd`` 0.1 ns before an edge. RTL simulation shows no recovery violation, so the gate-level case waits for the sequencer's flow.
   * - 11
     - ``ready`` was registered, so after ``sel`` moves away from the connected channel it is still high at the next edge, and the ADC converts the old channel as the new one.
     - serious
     - ``ready`` is low combinationally whenever ``sel`` differs from the connected channel.
     - ``timing`` checks ``ready`` 1 ns after ``sel`` changes.
   * - 12
     - Power-down current was measured only with the clock stopped, though the clock may keep running and the clock gate's own clock inverters, and any buffer ahead of it, toggle at 16 MHz.
     - serious
     - ``supply`` measures power-down with the clock stopped and running and reports the larger. The clock gate must sit directly at the ``clk`` pin, ahead of any buffer, which the sequencer's flow must keep.
     - ``supply`` at ff_hot with the routed sequencer (0.192 uA with the clock running, ``signoff sim`` of 2026-12-25); ``flow`` checks that only the clock gate loads ``clk``, within 20 um of the pin.

Review of the first landed circuit
----------------------------------

The first circuit was reviewed by reading its netlists and benches and by simulation at the three corners, at crossings of the supply, temperature, process and passive ranges, and with 30 to 100 mismatch samples. Every binding row held on the schematic wherever it was run. The findings below are faults of the design or of its benches that no row caught. Three findings (21, 22 and 24) came from a later reading of the amended plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - After wake-up every switch is open, so the pair's gate capacitance bootstraps ``muxo`` to the supply once ``en_buf`` rises. The buffer saturates at 1.53 V and settles 826 ns after connect at ss_cold, while ``ready`` rises at 250 ns. The first conversion after wake-up is 0.78 V off.
     - serious
     - ``pre`` is held from the falling edge after ``en_buf`` rises until n + 1.5 of the first change, so ``muxo`` never floats with the buffer on.
     - ``ready_error_mv`` in ``wakeup`` and ``settle`` under the project's rows ``ready_error_wakeup`` and ``ready_error_change`` (0.24 mV, every corner); ``timing`` checks the new ``pre``.
   * - 14
     - The start-up time could not fail. On a ramp the current was up before the window opened, and on enable the last sample under 95% was taken, so an overshoot to 164 to 278% was missed. A cell with its start-up gate tied off read 0 us.
     - serious
     - Time runs from ``en_bias`` or from the supply reaching its final value until the current stays within 5% of its final value and above 1 uA. A dead cell reads the whole window. The load is the buffer's reference branch, with 10 ms ramp and brown-out cases.
     - ``startup`` at every corner on the extracted bias cell, with the planted fault ``fault_startup_gate`` failing ``startup_current`` in CI (the dead cell reads the whole 20 us window; figures in the design notes).
   * - 15
     - Opening the precharge switch leaves ``muxo`` at 0.44 to 0.46 V, and opening a channel switch kicks it by 82 mV, so the steps are 305 mV up and 192 mV down instead of 250 mV.
     - serious
     - The charge injection is mended at the switches, and ``muxo - vpre`` just before connect is measured.
     - ``settle.precharge_error_mv`` under the project's row ``precharge_error`` (10 mV, every corner).
   * - 16
     - With body effect the channel switch's pfet never conducts over the input range at ss_cold, so the nfet alone gives 1.72 kOhm at 0.75 V, 5.9 kOhm at 0.80 V and 30 kOhm at 0.85 V. The top of the range sits on the knee.
     - serious
     - A low-threshold nfet carries the signal and the pfet is kept small, within the off-leakage budget.
     - ``switch`` prints the on-resistance at 0.25, 0.75 and 0.80 V and the off current, under the project's rows ``switch_headroom`` (the ratio at ss_cold), ``switch_off`` (the off current at ff_hot) and ``switch_ron``.
   * - 17
     - The pulse test is noiseless, and three conversions 1 us apart are almost independent. At 165 uV about 1 change in 80 spreads its codes over 2 LSB at ff_hot.
     - serious
     - The noise bench prints that probability. The noise row stays pending after three recorded attempts, and the channel model carries the noise as a seeded source sized from .noise.
     - ``noise`` with the project's row (100 uV), pending, and its ``spread_probability``; ``make model-pulse`` counts the spread over 2,000 changes of the model: 9, 0 and 34 changes at tt, ss_cold and ff_hot (1 in 222 and 1 in 59), against 1 in 247, 2459 and 64 from the bench's probability.
   * - 18
     - The bench's sampling switch injects charge that steps ``hold`` by -13 mV at 0.25 V and -7 mV at 0.75 V. Codes of -28 and 1008 would clip in a real ADC and hide a downward settling error.
     - minor
     - The pulse bench samples bottom-plate, as the ADC does, and prints the analog spread of ``hold`` beside the code spread.
     - ``pulse.hold_spread_lsb`` under the project's row ``hold_spread`` (0.25 LSB, every corner).
   * - 19
     - The pad's series resistor is one square of 2.85 um poly, which carries 5 to 7 mA/um in a 2 kV HBM strike.
     - minor
     - About 500 Ohm of res_high_po at 5.73 um width, and the chip's vdd to vss clamp is named in the integration notes.
     - ``switch``, ``settle`` and ``pulse`` simulate the new resistor. No strike is simulated.
   * - 20
     - Offset was judged at tt only, though the poly folding sinks do not track the bias and the systematic offset runs from -1.43 mV to +0.52 mV over the crossings.
     - minor
     - A row of the project's on offset at ss_cold and ff_hot with 30 samples.
     - ``offset`` with 30 samples at ss_cold and ff_hot under the project's row ``offset_extremes`` (6 mV), and 100 samples at tt and ff_hot in ``make mismatch`` (design notes).
   * - 21
     - With circuit faults patching both views of a drawn block, the centroid fault would match in LVS and become an offset fault instead.
     - minor
     - The layout fault patches the buffer's layout script alone. The compensation capacitor is an array of unit capacitors at the cell's edge, so its fault changes only a count.
     - ``fault_centroid`` fails lvs of the buffer in ``signoff/buffer.toml``. ``fault_compensation`` patches the schematic and the layout script alike (16 units in place of 4), so LVS matches and ``model_settling_time`` fails (358 to 623 ns, ``.ci/run`` of 2026-12-25).
   * - 22
     - Timing start-up from the supply passing 1.62 V measures the cell's supply dependence. A cell 6% lower at 1.62 V than at 1.98 V would read 0.3 ms on a 10 ms ramp.
     - minor
     - Time from the supply reaching its final value, and print the current as the supply passes 1.62 V.
     - ``startup`` with the 10 ms ramp case.
   * - 23
     - ``sel`` changes again one cycle into a change. The first request's channel still closes at n + 2 and stays on for five cycles, so an abandoned source is connected for 313 ns and the newest request waits seven more cycles.
     - minor
     - At the connect edge the sequencer closes the switch of the request standing at that edge, since ``muxo`` is already precharged. A request after connect starts a new change at the next rising edge, also while the channel settles.
     - ``sequencer.failures`` under ``logic_bench``, with the cases ``request_during_break``, ``request_during_precharge``, ``request_on_connect_edge``, ``request_after_connect_edge``, ``request_while_settling``, ``request_withdrawn`` and ``request_during_wakeup`` of ``tests/sequencer_bench.sv`` and its random run. The RTL before the fix fails 7952 checks there.
   * - 24
     - A ``pd`` pulse shorter than a cycle, or ``pd`` with the clock stopped before the next edge, clears the outputs. A state register that survived would reload ``sw``, ``en_buf`` and ``ready`` for one cycle at the first edge after wake-up, with the output far off.
     - minor
     - ``pd`` clears the state, the counters and the connected channel with the outputs, and every wake-up precharges and connects the requested channel even when ``sel`` has not changed.
     - ``logic_bench`` with the cases ``pd_clock_stopped``, ``pd_clock_stopped_high``, ``pd_before_next_edge``, ``pd_short_pulse``, ``pd_mid_change``, ``wake_same_channel``, ``pd_next_to_edge`` and ``reset_mid_change``; ``logic_reset`` checks every output for unknowns after reset and power-down.

Review of the drawn core and of the amended plan
------------------------------------------------

The drawn core was reviewed with the buffer and the bias cell extracted, by simulating cases that no bench ran, and the amendments for the buffer's rework were then read by a reviewer who had no part in them. Rows 25 to 27 concern a channel driven beyond a rail, rows 28 to 30 the wake-up timing, row 31 the time that CI takes and row 32 the channel model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - A channel at vdd + 0.3 V through 10 kOhm is connected for 5 us, then the sequencer changes to a channel at 0.25 V. ``muxo`` follows the pin above the supply, the pair is cut off and the output sits at the rail. When the pair turns back on, its tail falls about 0.9 V and kicks the filtered bias lines, which recover over about 0.4 us. Settling takes 180, 161 and 220 ns and the first conversion is 0.19 to 0.22 mV low (extracted buffer).
     - serious
     - ``MCLAMP`` beside the input device takes over from it above ``vclamp`` (1.00 to 1.26 V, a mirrored bias current in a poly resistor), so the loop stays linear, the output rests at 1.15 to 1.49 V and the tail, ``stage1`` and the bias lines stay near their operating points. ``MCLST`` keeps ``stage1`` within a threshold of the output for inputs below ground.
     - ``overload`` at every corner under the project's rows ``overload_settling`` (250 ns) and ``overload_ready_error`` (0.24 mV): 113.4, 113.7 and 104.2 ns and 0.105, 0.161 and 0.075 mV at tt, ss_cold and ff_hot, buffer and bias extracted, within 8% of an ordinary change's settling. A channel below -0.1 V cannot be connected in ngspice, so the bottom change starts from 0.05 V (design notes).
   * - 26
     - After an overloaded channel the output must come back 1.1 to 1.5 V while ``pre`` is high, at 6.4 to 19 V/us, which takes 60 to 170 ns against 62.5 ns of precharge. The pair then drags the floating ``muxo`` 22 to 115 mV from ``vpre`` before connect.
     - serious
     - Partly mended: the clamp bounds the excursion to 1.15 to 1.49 V. The output is still moving when ``pre`` falls, because the buffer slews about 9 V/us down and, into the sampling capacitor, 7 V/us up at ss_cold. A slew boost from a comparator pair on the inputs met the row at tt and ff_hot on the extracted buffer but not at ss_cold, where its rising side does not act, and slowed settling after an overload by 29% there, so it was not kept. Meeting the row needs about 12.5 V/us, that is, more current in the folds and the output stage.
     - ``overload.precharge_error_mv`` under the project's row ``overload_precharge_error`` (10 mV), missed at -27.6, 40.9 and -18.3 mV (tt, ss_cold, ff_hot, extracted) and on the pending list, with four attempts in the design notes.
   * - 27
     - An off channel at -0.3 V through 10 kOhm moves the output of a channel converting 0.5 V by -10.3 mV at ff_hot, because the off nfet_01v8_lvt's source falls below its grounded gate.
     - serious
     - The channel switch is two transmission gates in series. While off, a follower holds their middle node a threshold below ``vdd``, so the muxo-side gate stays reverse biased with its pin 0.3 V beyond either rail, and a dummy on ``muxo`` takes back the charge of the muxo-side nfet as it opens.
     - ``overload.shift_mv`` under the project's row ``overload_shift`` (0.24 mV, every corner): at most 0.00039 mV (ff_hot, top rail) at both rails and every corner, buffer and bias extracted; ``switch`` rows for on-resistance (1576 Ohm at ss_cold), headroom (1.65) and off current (0.013 nA at ff_hot).
   * - 28
     - Wake-up took 4.37 to 4.42 us against 5 us, all of it fixed waits: 32 cycles for the bias, which starts in 0.42 us at worst, and 32 for the buffer's filtered bias lines. A clock 12% slow would take 4.9 us.
     - minor
     - The waits are twice the measured starts in whole cycles: 14 cycles for the bias (0.422 us at ss_cold, extracted) and 25 for the buffer (its slowest line, ``vcn`` at ss_cold, starts at 0.780 us on the extracted buffer with a 12-cycle fast start). Wake-up is 2.82 to 2.84 us at 16 MHz, and a clock 5% slow would stretch it to 2.99 us.
     - ``wakeup`` at every corner under ``wakeup`` (5 us) and ``ready_error_wakeup`` (0.24 mV): 2.843 us and 0.026 mV at worst, buffer and bias extracted. ``wakeup`` prints each line's start. ``timing`` checks the waits of the timing table.
   * - 29
     - Only ``vbp`` sat behind the filter resistor. ``vcn`` and ``vcp`` on their 1.8 pF capacitors, fed by 2.2 and 5 uA, need 0.7 to 0.85 us after ``vbp`` has moved, so a bypass of the resistor alone would leave about 4.1 us of wake-up.
     - serious
     - Every line starts fast while the sequencer's ``fast`` is high (12 cycles from ``en_buf``): ``RF`` is shorted, low-threshold devices gated by ``vcn`` pull ``vbp`` and ``vcp`` down until ``vcn`` rises, and switched copies run the ``vcn`` branch at five times and the ``vcp`` branch at twice its current with the same operating point. With ``fast`` low every new device is off, and in power-down nothing of them conducts.
     - ``wakeup`` prints each line's slewing, start and distance from its final value as the buffer's wait ends (``vbp_error_mv``, ``vcn_error_mv``, ``vcp_error_mv``): at most 0.167, 0.382 and 1.62 mV at the three corners (extracted), within the bands of 2, 4 and 20 mV that move the output by a tenth of 0.24 mV.
   * - 30
     - The wait counter was sized from ``BIAS_WAIT`` alone, so with a bias wait of 16 and a buffer wait of 48 the compare value 47 was truncated to 15 and the buffer got 16 cycles. The self-checking bench ran with equal waits only.
     - serious
     - The counter is sized from the longest wait, and a wait that does not fit it, or a fast window longer than the buffer wait, stops the elaboration.
     - ``logic_bench``: ``make sequencer-bench`` runs the self-checking bench with the shipped waits and again with a bias wait of 5, a buffer wait of 40 and a window of 33 cycles, and both runs count in ``sequencer.failures``. With the old counter the second run fails 91568 comparisons. ``tests/test_sequencer.py`` checks the refusal at elaboration.
   * - 31
     - CI spent 86% of its time in gate-level runs. In the clean-clone run (1755 s of wall time), ``gatewake`` took 23 to 27 minutes a corner, its three wake-ups in one run, and ``supply`` 12 to 13. On a 2-core machine the run would approach two hours once the macro is extracted.
     - minor
     - ``gatewake`` simulates each wake-up in a run of its own (``at = {pd_offset_ps = [-10, 0, 10]}``) and stops a cycle after ``ready`` rises, and ``supply`` simulates each window for 16 cycles. ``make pulse`` builds only what the pulse bench needs, without the sequencer's flow.
     - The ``.ci/run`` of 2026-12-25 on commit c148733 took 1505 s. Its longest runs were ``supply`` at ff_hot (10.1 minutes) and a ``gatewake`` wake-up at ss_cold (7.2 minutes), so every run is within 15 minutes (design notes, "CI time"). Partly mended: ``gatewake``'s three runs at one corner still add up to 19 to 21 minutes of simulation, against 23 to 27 before, so the gain is mostly in wall time on many cores.
   * - 32
     - The channel model agreed with the transistors within 9.2% at ff_hot against the locked 10%. With the series channel switch and the clamped buffer it missed by 24.5% at ss_cold and 31.1% at ff_hot, settling early, because the switch gave each side 3 to 5 times the charge that the model took at connect and the model's pair had no lag of its common source and no recovery of its bias line.
     - serious
     - The switch model gives each side the charge measured as a switch closes with both sides held. The follower is fitted on its 20 mV step and its 0.25 V steps from the precharge level together, with slewing. The pair's common source is a node with its measured capacitance, and the tail current follows the bias line's recovery from the tail's swing, both measured in the buffer's block run. No parameter is set by hand.
     - ``model`` under ``model_settling`` (10%): 7.0, 6.7 and 2.9% at tt, ss_cold and ff_hot, buffer and bias extracted, short of the 5% aimed at on the way down at tt and ss_cold; ``tests/test_channel.py`` checks the compiled model against the fitted functions.
   * - 33
     - The datasheet named no sampling network for the noise figure and gave the channel offset's conditions as no run had them.
     - minor
     - Both conditions now state the bench: bottom-plate sampler; each level against the opposite end.
     - ``noise``, ``chanoffset``.

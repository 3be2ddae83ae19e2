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
     - ``pd`` clears the switch and enable registers asynchronously, and the sequencer gates its own clock with sky130_fd_sc_hd__dlclkp. The synthesised sequencer joins ``powerdown_ua`` once the flow exists.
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
     - ``noise`` with the project's row ``noise`` (an estimate from .noise). The schematic still misses it (165.3 uV at ff_hot), so the row stands on the pending list.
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
     - ``supply`` at ff_hot. The RTL sequencer draws no current in ngspice, so the synthesised netlist's share stays open until the flow exists.

bruinputmux datasheet
=====================

bruinputmux is an eight-channel analog input multiplexer with a unity-gain buffer, a hard macro for the 10-bit SAR ADC of a SKY130 sensor chip. It selects one of eight inputs in the 0.25 to 0.75 V range, each driven from up to 10 kOhm, and drives the ADC's 2 pF sampling capacitor. After a full-range channel change the output is within 0.24 mV (half an LSB) of its final value 250 ns after the new channel connects, so the first conversion after a change is already good and successive codes stay within 1 LSB.

Every channel change is break-before-make. The old switch opens, the shared node ``muxo`` is precharged to the 0.5 V level at ``vpre`` for one clock cycle, and only then the new switch closes. Every change therefore starts from mid-range, the step that the buffer must settle is half the input range, and nothing of the previous channel is left on ``muxo`` or in the buffer.

Block diagram
-------------

::

    in[k] --- pad_esd ---+--- tgate[k] ---+                    +----------+
    (x8)   (diodes, R_S) |                +------ muxo ------->| +        |
                                          |               +--->| - buffer |---+--- out --> ADC (2 pF)
                    vpre --- precharge ---+               |    +----------+   |
                                                          +-------------------+
    bias (beta multiplier, start-up) ---------> ibias
    sequencer (clk, rst_n, pd, sel[2:0]) -----> sw[7:0], pre, en_bias, en_buf, fast, ready

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Contents
   * - ``bruinputmux_pad_esd``
     - diode_pd2nw_05v5 to ``vdd`` and diode_pw2nd_05v5 to ``vss`` at the pin, a 500 Ohm res_high_po series resistor 5.73 um wide, secondary diodes of a tenth of the primary size
   * - ``bruinputmux_tgate``
     - channel switch: an nfet_01v8_lvt of 12/0.3 carries the signal, with a 1/0.3 pfet and the inverter that drives it
   * - ``bruinputmux_precharge``
     - the switch from ``vpre`` to ``muxo``, with its charge-injection compensation
   * - ``bruinputmux_buffer``
     - two-stage Miller op-amp as a follower: pfet_01v8_lvt input pair in a two-dimensional common centroid, folded into res_high_po sinks and NMOS cascodes, PMOS cascode mirror, NMOS common-source output stage, 2.45 pF of MIM compensation in four units with a 4.5 kOhm nulling resistor
   * - ``bruinputmux_bias``
     - self-biased beta multiplier with res_high_po, a start-up circuit that turns itself off, power-down
   * - sequencer
     - SystemVerilog, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow: wake-up order, break-before-make changes, power-down with its own clock gate

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Description
   * - ``in0`` to ``in7``
     - analog input
     - channel inputs, 0.25 to 0.75 V, from a source of up to 10 kOhm
   * - ``vpre``
     - analog input
     - precharge level, 0.5 V
   * - ``out``
     - analog output
     - buffer output, loaded by the ADC's 2 pF sampling capacitor
   * - ``clk``
     - input
     - 16 MHz clock, which may stop or keep running in power-down
   * - ``rst_n``
     - input
     - asynchronous reset, active low, released synchronously to ``clk``
   * - ``pd``
     - input
     - power-down request, active high, asynchronous
   * - ``sel[2:0]``
     - input
     - channel request, sampled on the rising edge of ``clk``
   * - ``ready``
     - output
     - high once the connected channel equals ``sel`` and has settled to 0.24 mV
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V

Absolute maximum ratings
------------------------

The ratings are the conditions that were simulated. Nothing beyond them was simulated, and no ESD strike was.

.. list-table::
   :header-rows: 1
   :widths: 35 15 15 35

   * - Parameter
     - Min
     - Max
     - Conditions
   * - ``vdd`` to ``vss``
     - 0
     - 1.98
     - V
   * - ``in0`` to ``in7``, connected channel
     - vss - 0.3
     - vdd + 0.3
     - V, from a source of 10 kOhm or more; below 0.05 V the connected case was not simulated (below)
   * - ``in0`` to ``in7``, off channel
     - vss - 0.3
     - vdd + 0.3
     - V, from a source of 10 kOhm or more
   * - ``vpre``, ``clk``, ``rst_n``, ``pd``, ``sel[2:0]``
     - vss
     - vdd
     - V
   * - Operating temperature
     - -40
     - 85
     - C

A connected channel below ground was not simulated, because ngspice stops once the kit's pin diode passes 0.1 V of forward bias (``doc/design_notes.rst``). The buffer alone recovers from a -0.3 V input (design notes).

Operation
---------

Channel change
~~~~~~~~~~~~~~

A change starts at the rising edge n of ``clk`` at which ``sel`` differs from the connected channel.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Time
     - Event
   * - as ``sel`` changes
     - ``ready`` falls, combinationally
   * - n
     - the old switch opens
   * - n + 0.5 cycle
     - ``pre`` rises and ``muxo`` is driven to ``vpre``
   * - n + 1.5 cycles
     - ``pre`` falls
   * - n + 2 cycles
     - the switch of the request standing at this edge closes (connect)
   * - n + 6 cycles
     - ``ready`` rises, 250 ns after connect

A request that arrives before connect replaces the pending one at the connect edge, because ``muxo`` is already precharged. A request after connect, also while the channel settles, starts a new change at the next rising edge. Convert only while ``ready`` is high.

.. image:: plots/timing.png

The figure shows a change from channel 0 at 0.25 V to channel 1 at 0.75 V at tt (``settle`` bench, buffer and bias extracted, other cells schematic). ``muxo`` dips as the old switch opens, is held at ``vpre`` by the precharge, and steps by 250 mV at connect.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

``pd`` high, or ``rst_n`` low, opens every switch and clears ``pre``, ``fast``, ``en_buf``, ``en_bias`` and ``ready`` at once, with no clock edge. It also clears the sequencer's state and its record of the connected channel, and the sequencer then stops its own clock with an integrated clock gate (sky130_fd_sc_hd__dlclkp) that sits at the ``clk`` pin. After ``pd`` falls, the release passes a two-flop synchroniser, ``en_bias`` rises, and 14 cycles later ``en_buf`` and ``fast`` rise. For the 12 cycles that ``fast`` is high, the buffer's filtered bias lines (``vbp``, ``vcn`` and ``vcp``) are driven by extra branches that end at the lines' own operating points. From the next falling edge ``pre`` holds ``muxo`` at ``vpre``, because a floating ``muxo`` would be pulled to a rail by the input pair's gate capacitance. The sequencer waits 25 cycles from ``en_buf`` and then connects the requested channel as in a change, even when ``sel`` has not changed since power-down.

.. image:: plots/wake_sequence.png

The figure shows a wake-up at tt with channel 0 at 0.75 V (``wakeup`` bench, buffer and bias extracted, other cells schematic).

Overload
~~~~~~~~

An input may be driven anywhere within the absolute maximum ratings, connected or not. While a connected channel is above about 1 V, an input clamp in the buffer takes over from the pair, so the loop stays closed, the output rests 0.15 to 0.23 V above the clamp level (1.33, 1.15 and 1.49 V at tt, ss_cold and ff_hot) and the bias lines stay at their operating points. An off channel beyond either rail is held off by the channel switch, whose middle node is kept a threshold below ``vdd``, so it does not reach ``muxo`` or move the channel being converted.

The ``overload`` bench connects a channel at vdd + 0.3 V through 10 kOhm for 5 us and then changes to a channel at 0.25 V. A second macro on the same controls changes from a channel at 0.05 V to one at 0.75 V, and it has an off channel at -0.3 V throughout. Settling and the error as ``ready`` rises are measured as after an ordinary change. The figures come from the ``.ci/run`` of the electrical characteristics below (buffer and bias extracted, other cells schematic).

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit (project)
   * - Settling to 0.24 mV from connect, top / bottom change, ns
     - 113.4 / 107.4
     - 99.9 / 113.7
     - 104.2 / 94.9
     - 250 max
   * - Output error as ``ready`` rises, top / bottom change, mV
     - 0.105 / 0.047
     - 0.161 / 0.059
     - 0.075 / 0.040
     - 0.24 max
   * - ``muxo - vpre`` just before connect, top / bottom change, mV
     - -27.6 / 8.1
     - -29.9 / 40.9
     - -18.3 / 2.9
     - -10 to 10, missed
   * - Shift of the converting channel, an off channel at vdd + 0.3 V / -0.3 V, mV
     - 0.000012 / 0
     - 0.000014 / 0
     - -0.00039 / 0
     - -0.24 to 0.24

The change that follows an overload settles within 8% of an ordinary change (105.8, 115.1 and 97.8 ns), and its first conversion is within 0.161 mV. The output is still returning from the clamped level, or rising from 0.05 V, when ``pre`` falls, so ``muxo`` starts that change up to 41 mV from ``vpre`` (ss_cold), beyond the 10 mV that an ordinary change keeps. The row is open (``signoff/pending``). A channel connected below 0.05 V was not simulated (absolute maximum ratings).

Electrical characteristics
--------------------------

Every figure below comes from the ``.ci/run`` of 2026-12-25 on a clean clone of commit c148733 (25 minutes, ``SIGNOFF OPEN`` with the noise row and the precharge error after an overload open), unless its source names another run. "Extracted" means the buffer and the bias cell as extracted layouts (capacitance only) with the pads, channel switches and precharge switch as schematics, since those three cells are not drawn yet. "Schematic" means every cell as a schematic. The sequencer is the RTL in ngspice's d_cosim, except in the ``supply`` and ``gatewake`` benches, which simulate the routed netlist on the kit's standard-cell models. Corners: tt is 1.8 V, 27 C, typical models and passives; ss_cold is 1.62 V, -40 C, slow models, high passives; ff_hot is 1.98 V, 85 C, fast models, low passives. Min and max are over the corners at which the row is simulated, and a blank means that no run gives the figure.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 8 16

   * - Parameter
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source
   * - Input range
     -
     - 0.25
     -
     - 0.75
     - V
     - specification
   * - Source impedance
     - settling within 250 ns
     -
     -
     - 10
     - kOhm
     - specification; ``settle`` at 20 kOhm gives 151.1 ns (below)
   * - Settling to 0.24 mV from connect
     - 0.25 to 0.75 V and back, 10 kOhm, 2 pF
     - 97.8
     - 105.8
     - 115.1
     - ns
     - ``settle``, extracted; limit 250 ns
   * - Output error as ``ready`` rises after a change
     - as above
     - 0.031
     - 0.034
     - 0.044
     - mV
     - ``settle``, extracted; limit 0.24 mV
   * - ``muxo - vpre`` just before connect
     - as above
     - -3.48
     - -1.70
     - 0.80
     - mV
     - ``settle``, extracted; limit 10 mV
   * - Settling to 0.24 mV after an overloaded channel
     - from vdd + 0.3 V for 5 us, or from 0.05 V, then a full-range change
     - 104.2
     - 113.4
     - 113.7
     - ns
     - ``overload``, extracted; limit 250 ns (project)
   * - Output error as ``ready`` rises after an overloaded channel
     - as above
     - 0.075
     - 0.105
     - 0.161
     - mV
     - ``overload``, extracted; limit 0.24 mV (project)
   * - ``muxo - vpre`` before the connect that follows an overload
     - as above
     - -27.6
     - -27.6
     - 40.9
     - mV
     - ``overload``, extracted; limit 10 mV either way (project), missed
   * - Shift of a converting channel with an off channel beyond a rail
     - off channel at vdd + 0.3 V or -0.3 V through 10 kOhm
     - -0.00039
     - 0.000012
     - 0.000014
     - mV
     - ``overload``, extracted; limit 0.24 mV either way (project)
   * - Pulse test: spread of three codes after a full-range change
     - 8 changes, bottom-plate sampler, ideal 10-bit quantiser
     - 0
     - 0
     - 0
     - LSB
     - ``pulse``, extracted; limit 1 LSB
   * - Spread of the held samples within one change
     - as above
     - 0.046
     - 0.065
     - 0.109
     - LSB
     - ``pulse``, extracted; limit 0.25 LSB
   * - Buffer offset, \|mean\| + 3 sigma
     - 30 mismatch samples
     - 4.28
     - 4.86
     - 5.58
     - mV
     - ``offset``, extracted; limit 6 mV
   * - Channel-to-channel offset
     - each channel at 0.25 V and at 0.75 V from 10 kOhm, the other seven at the opposite end; spread of out - in over the sixteen readings
     -
     -
     - 0.045
     - mV
     - ``chanoffset`` at ff_hot, extracted; limit 0.24 mV
   * - Endpoint INL
     - 0.25 to 0.75 V
     - 0.0048
     - 0.0048
     - 0.0082
     - mV
     - ``inl``, extracted; limit 0.49 mV
   * - Output noise on 2 pF
     - all sources, 1 kHz to 1 GHz, across 2 pF of a bottom-plate sampler (bottom switch nfet 2/0.15 closed while tracking); a top-plate sampler sees more
     - 108.6
     - 135.3
     - 161.4
     - uV rms
     - ``noise`` (.noise), extracted; limit 100 uV, missed
   * - Wake-up to 0.24 mV
     - from ``pd`` falling
     - 2.824
     - 2.835
     - 2.843
     - us
     - ``wakeup``, extracted; limit 5 us, 3 us aimed at
   * - Output error as ``ready`` rises after wake-up
     -
     - 0.019
     - 0.019
     - 0.026
     - mV
     - ``wakeup``, extracted; limit 0.24 mV
   * - Active current, macro and sequencer
     - 16 MHz clock, channel connected
     -
     - 211.3
     - 272.2
     - uA
     - ``supply`` at tt and ff_hot, extracted, routed sequencer; limit 260 uA at tt, no limit at ff_hot
   * - Power-down current, macro and sequencer
     - larger of clock running and stopped
     -
     - 0.127
     - 0.195
     - uA
     - ``supply`` at tt and ff_hot, extracted, routed sequencer; limit 1 uA at ff_hot
   * - Buffer phase margin
     - follower, 2 pF
     - 64.4
     - 70.1
     - 75.1
     - deg
     - ``stability``, extracted; limit 60 degrees
   * - Buffer unity-gain frequency
     - loop crossing, 2 pF
     - 17.1
     - 19.6
     - 22.2
     - MHz
     - ``stability``, extracted
   * - Buffer open-loop gain
     -
     - 85.6
     - 88.1
     - 89.7
     - dB
     - ``stability``, extracted
   * - Bias start-up time
     - worst of enable, 100 us and 10 ms supply ramps and brown-out
     - 0.167
     - 0.208
     - 0.422
     - us
     - ``startup``, extracted; limit 2 us
   * - Bias current after start-up
     -
     - 8.72
     - 10.55
     - 12.66
     - uA
     - ``startup``, extracted; limit 1 uA min
   * - Channel switch on-resistance
     - largest over 0.25 to 0.80 V
     - 421
     - 553
     - 1576
     - Ohm
     - ``switch``, schematic; limit 2000 Ohm
   * - Channel switch off current
     - 
     -
     -
     - 0.013
     - nA
     - ``switch`` at ff_hot, schematic; limit 0.1 nA
   * - Input capacitance at the pin
     - pin and switch side at 0.5 V, switch open
     - 0.563
     - 0.612
     - 0.650
     - pF
     - ``switch``, schematic
   * - Supply ``vdd``
     -
     - 1.62
     - 1.8
     - 1.98
     - V
     - specification
   * - Clock
     -
     -
     - 16
     -
     - MHz
     - specification

Typical curves
--------------

The curves are drawn by ``doc/plots/datasheet.py`` from the runs of ``make datasheet`` (``signoff sim`` of the ``settle``, ``inl``, ``pulse`` and ``wakeup`` benches at the three corners, of ``settle`` at tt with the source resistance set to 1 Ohm, 10 kOhm and 20 kOhm, and of the ``fft`` bench at the three corners, into ``build/datasheet``). The circuit curves are extracted (buffer and bias cell) with the other cells as schematics. The spectrum is the model's.

.. figure:: plots/settling.png

   Settling after connect, both ways, at the three corners: distance of ``out`` from its value 2 us later. The dashed line is 0.24 mV and the dotted line 250 ns. Settling times 105.8 and 83.1 ns at tt, 115.1 and 107.2 ns at ss_cold, 93.8 and 97.8 ns at ff_hot (up and down).

.. figure:: plots/settling_source.png

   Settling at tt against the source resistance of the input, up (0.25 to 0.75 V) and down: 98.1 ns from 1 Ohm (drawn as 0 kOhm), 105.8 ns from 10 kOhm and 151.1 ns from 20 kOhm, the worse way each. From 1 Ohm the output approaches its final value from one side. From 10 kOhm its error crosses zero near 52 ns on the way up and then stays within about 1 mV, and from 20 kOhm the error crosses zero near 80 ns and its tail leaves the band near 150 ns. The limit of 250 ns holds at all three.

.. figure:: plots/inl.png

   INL of ``out`` against the input over 0.25 to 0.75 V, after an endpoint fit, with the seven other inputs at 0.25 V (solid) and at 0.75 V (dashed). The limit is 0.49 mV, 1 LSB; the largest figure is 0.0082 mV at ss_cold.

.. figure:: plots/pulse.png

   Pulse test: for each full-range change of the ``pulse`` bench, the three held samples less the first, in LSB, at the three corners. The dashed lines are the project's 0.25 LSB limit on this spread. All codes of each change are equal at every corner.

.. figure:: plots/wakeup.png

   Wake-up from power-down at the three corners: ``out`` and ``ready`` against the time from ``pd`` falling. ``en_buf`` and ``fast`` rise about 1.05 us after ``pd`` falls. While the buffer's filtered bias lines start, its output swings towards the supply (to about 1.54 V at ss_cold) while ``pre`` holds ``muxo`` at ``vpre``, then it follows 0.5 V. The requested channel connects near 2.73 us, ``out`` is within 0.24 mV of its final value by 2.82 to 2.84 us and ``ready`` rises about 2.98 us after ``pd`` falls. The dotted line is the 5 us limit, and ``ready`` is low throughout the swing.

.. figure:: plots/spectrum.png

   Spectrum of the model's output sampled at 1 MS/s and quantised to 10 bits, a 99.85 kHz sine of 0.25 V less 3 LSB about 0.5 V, with the buffer's estimated noise, 4096 points, no window. SINAD 58.97, 59.99 and 58.25 dB at tt, ss_cold and ff_hot.

Channel model
-------------

``model/channel.va`` is a behavioural model of one channel for system simulation, compiled by OpenVAF (``make model`` writes ``build/channel.osdi`` for ngspice). It has three modules: ``channel_pad`` (the source resistance into the pin capacitance, the pad's series resistor and the switch-side capacitance), ``channel_switch`` (a conductance that follows a smooth function of its control voltage, giving each side the charge measured as a switch closes) and ``channel_buffer`` (a follower with a slewing first stage, unity-gain frequency, a zero and two further poles, open-loop gain, offset, output resistance into 2 pF, input and gate capacitances, the input pair's common source with its own capacitance and the bias line's slow recovery, and a noise input). ``doc/design_notes.rst`` gives its equations in words and its parameters at the three corners.

The ``model`` bench sets every parameter from block runs of the switch and the buffer at its corner (extracted buffer and bias, schematic pad and switch), then runs the model and the transistors through the same full-range change.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Model settling, worse way, ns
     - 109.1
     - 114.2
     - 96.0
     - ``model``, limit 250 ns
   * - Model against transistors, settling error, %
     - 7.0
     - 6.7
     - 2.9
     - ``model``, limit 10%
   * - First-stage unity-gain frequency (fitted), MHz
     - 17.52
     - 13.88
     - 22.92
     - ``model``
   * - SINAD, 99.85 kHz, 1 MS/s, 10-bit, dB
     - 58.97
     - 59.99
     - 58.25
     - ``fft``, stretch row 59 dB
   * - SFDR, dB
     - 82.2
     - 84.5
     - 82.5
     - ``fft``
   * - ENOB, bits
     - 9.50
     - 9.67
     - 9.38
     - ``fft``
   * - Changes whose three codes spread over 2 LSB or more, per change
     - 3.72e-3
     - 3.65e-4
     - 1.44e-2
     - ``noise`` (from .noise)
   * - Same, counted in 2,000 random changes of the model
     - 8
     - 0
     - 35
     - ``make model-pulse``

The model's noise is an estimate: ngspice's devices make no noise in a transient run, so the model adds the ``noise`` bench's .noise figure at its corner as a seeded Gaussian level at the buffer's input. The transistor pulse bench is noiseless and keeps every change within 1 LSB. With the estimated noise, about 1 change in 270 at tt and 1 in 69 at ff_hot spreads its three codes over 2 LSB, because the noise (135 and 161 uV rms across 2 pF of a bottom-plate sampler, whose bottom switch, nfet 2/0.15, stays closed while tracking) is above the 100 uV row (open, see below). A top-plate sampler sees more noise, and more changes spread over 2 LSB.

Sequencer implementation
------------------------

The sequencer (``rtl/sequencer.sv`` and ``rtl/clock_gate.sv``) goes through the stock OpenROAD flow on sky130_fd_sc_hd (``flow/config.mk``, ``flow/constraint.sdc``, ``flow/run``), timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate. The integrated clock gate is fixed next to the ``clk`` pin, and a check in the flow stops it if any cell sits between the pin and the gate.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - slow
     - fast
     - Source
   * - Setup slack, ns
     - 16.43
     - 17.88
     - ``flow``, limit 0 min
   * - Hold slack, ns
     - 0.682
     - 0.208
     - ``flow``, limit 0 min
   * - Detailed-route DRC errors and antenna violations
     - 0 and 0
     -
     - ``flow``, limit 0
   * - Sequencer current, active at 16 MHz, uA
     - 11.5 (tt)
     - 14.0 (ff_hot)
     - ``supply``, routed netlist on the kit's cell models
   * - Sequencer current in power-down, clock running / stopped, uA
     - 0.120 / 0.0022 (tt)
     - 0.185 / 0.022 (ff_hot)
     - ``supply``, routed netlist

The ``supply`` and ``gatewake`` benches simulate the routed netlist (``build/routed``, with its clock tree and hold buffers, no wire parasitics) on the kit's standard-cell SPICE models, each on its own ``vdd_logic`` source. ``gatewake`` releases ``pd`` 10 ps before, at, and 10 ps after a rising clock edge and checks that each wake-up runs the timing table, with 0 failed wake-ups at the three corners. With the clock running in power-down, the sequencer's current is its clock gate's input switching; the gate holds every flop's clock still.

Integration notes
-----------------

- The pads' diodes steer a strike into ``vdd`` or ``vss``, so the chip must clamp ``vdd`` to ``vss`` close to the macro. On SKY130 that is the clamp of the power pads (``sky130_ef_io__vccd_lvc_clamped_pad`` and ``sky130_ef_io__vssd_lvc_clamped_pad``) on the supply that feeds the macro. No strike has been simulated.
- ``vpre`` must be a quiet 0.5 V reference. The benches drive it from 0.5 V through 1 kOhm with 10 pF at the pin, and the precharge error is given for that source.
- ``clk`` is 16 MHz. The timing table counts cycles, so a slower clock lengthens every wait. ``clk`` may stop in power-down.
- ``rst_n`` acts as power-down. ``pd`` may change at any time relative to ``clk``.
- The benches sample ``out`` with a bottom-plate sampler on 2 pF on the ADC's own supply. A top-plate sampler injects charge into ``out`` that depends on the input.
- The sources that drive the inputs must hold their level through a change. At connect the pin capacitance (0.56 to 0.65 pF with the switch side, ``switch`` bench) shares its charge with ``muxo``, and the source restores it; the settling times above include that for a 10 kOhm source.

Layout
------

The buffer and the bias cell are drawn by short Magic Tcl scripts in ``layout/`` (``make layout``), and every bench of the macro simulates them as extracted layouts (capacitance only). The pads, the channel switches, the precharge switch and the macro's top level are not drawn, so their wiring and junction capacitances are estimates in the schematics.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Cell
     - Area
     - Drawn
   * - ``bruinputmux_buffer``
     - 43343 um2
     - input pair as a two-dimensional common centroid (ABBA over BAAB) with dummies in one n-well, the input clamp beside it in the same well; folding sinks, cascodes and mirrors interdigitated with dummies; the fast-start branches in a row of their own; compensation capacitor as four unit MIM capacitors along the top edge
   * - ``bruinputmux_bias``
     - 6674 um2
     - beta multiplier in rows, each mirror interdigitated with dummies at both ends
   * - sequencer
     - 80 by 80 um, 1688 um2 of cells
     - placed and routed by the stock OpenROAD flow (``flow/run``), not yet joined to the macro

.. figure:: plots/bruinputmux_buffer.png

   ``bruinputmux_buffer``, drawn by ``layout/buffer.tcl``.

.. figure:: plots/bruinputmux_bias.png

   ``bruinputmux_bias``, drawn by ``layout/bias.tcl``.

What was not simulated
----------------------

- No ESD strike, latch-up or supply-noise run. The pads' diodes and resistor are sized by hand (``doc/design_notes.rst``).
- The pads, channel switches, precharge switch and top level are schematics with estimated wire loads, not extracted layouts. The routed sequencer is simulated without its wire parasitics.
- Mismatch: 30 offset samples in CI at each corner; 100 offset samples at tt and ff_hot and 10 samples of the channel offset and of the pulse test at tt in ``make mismatch``, outside CI. No mismatch in the settling or noise runs.
- The crossing corners (``make crossings``) were run for each block's shortest bench, outside CI, before the buffer's clamps and fast start and the series channel switch, and not for the pulse test, the gate-level benches or the ``overload`` bench. ``make mismatch`` was also last run before them.
- Noise in transient: ngspice's devices are silent in a transient run, so the pulse test is noiseless. The noise figures come from .noise, and their effect on the codes from the model's estimate above.
- The output noise row (100 uV) is missed at every corner and stays open after three recorded attempts. The precharge error after an overload (10 mV) is missed at every corner and stays open after four.
- A connected channel below 0.05 V, because ngspice stops once the pin diode passes 0.1 V of forward bias. The buffer alone was simulated recovering from a -0.3 V input (design notes).
- The model was not run with mismatch or at the crossing corners.

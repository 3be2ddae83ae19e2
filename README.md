bruinputmux
===========

bruinputmux is an eight-channel analog input multiplexer for a 10-bit SAR ADC on SKY130. Each input reaches a shared node (`muxo`) through an ESD pad with dual diodes, a 500 Ohm res_high_po series resistor and secondary clamps, and a channel switch of two transmission gates in series, low-threshold nfets with small pfets, whose middle node is held a threshold below `vdd` while the switch is off, so that a pin 0.3 V beyond either rail stays off `muxo`. A two-stage Miller op-amp, connected as a unity-gain follower, drives the ADC's 2 pF sampling capacitor: a pfet_01v8_lvt input pair folded into poly-resistor sinks and NMOS cascodes, then a common-source output stage. An input clamp beside the pair keeps the loop closed while a connected channel is above the range, and a fast start brings its filtered bias lines up at wake-up. A beta-multiplier reference with a start-up circuit biases it. A SystemVerilog sequencer makes every channel change break-before-make and precharges `muxo` to 0.5 V for one clock cycle before the new switch closes, so each change starts from mid-range and nothing of the previous channel is left on `muxo`. It also sequences wake-up and power-down.

```
 in[k] --- pad_esd ---+--- tgate[k] ---+                    +----------+
 (x8)   (diodes, R_S) |                +------ muxo ------->| +        |
                                       |               +--->| - buffer |---+--- out --> ADC (2 pF)
                 vpre --- precharge ---+               |    +----------+   |
                                                       +-------------------+
 bias (beta multiplier, start-up) ---------> ibias
 sequencer (clk, rst_n, pd, sel[2:0]) -----> sw[7:0], pre, en_bias, en_buf, fast, ready
```

Results
-------

Every figure below comes from the `.ci/run` of 2026-12-25 on a clean clone of commit c148733 (`signoff run` on each configuration in `signoff/`, 1505 s). The buffer and the bias cell are simulated as extracted layouts (capacitance only) in every bench; the pads, channel switches and precharge switch are schematics. The sequencer is RTL in d_cosim, except in `supply` and `gatewake`, which simulate its routed netlist on the kit's standard-cell models. The model rows come from the Verilog-A channel model, whose parameters the `model` and `fft` benches set from block runs at each corner. `doc/datasheet.rst` gives the same figures as minimum, typical and maximum. Limits are the specification's, except the rows marked "project", which are the project's own.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| pulse test, code spread after a full-range change | 1 LSB max | 0 | 0 | 0 | met |
| held samples' analog spread within one change (project) | 0.25 LSB max | 0.065 | 0.109 | 0.046 | met |
| settling to 0.24 mV from connect | 250 ns max | 105.8 | 115.1 | 97.8 | met |
| output error as `ready` rises after a change (project) | 0.24 mV max | 0.034 | 0.044 | 0.031 | met |
| `muxo - vpre` just before connect (project) | 10 mV max | -1.70 | -3.48 | 0.80 | met |
| settling after an overloaded channel (project) | 250 ns max | 113.4 | 113.7 | 104.2 | met |
| output error as `ready` rises after an overloaded channel (project) | 0.24 mV max | 0.105 | 0.161 | 0.075 | met |
| `muxo - vpre` before the connect that follows an overload (project) | 10 mV max | -27.6 | 40.9 | -18.3 | missed, pending |
| shift of a converting channel, an off channel at vdd + 0.3 V or -0.3 V (project) | 0.24 mV max | 0.000012 | 0.000014 | -0.00039 | met |
| buffer offset, \|mean\| + 3 sigma, 30 samples | 6 mV max | 4.86 | | | met |
| buffer offset at the extreme corners, 30 samples (project) | 6 mV max | | 4.28 | 5.58 | met |
| channel-to-channel offset: spread of out - in, each channel at 0.25 and 0.75 V, the others at the opposite end | 0.24 mV max | | | 0.045 | met |
| endpoint INL | 0.49 mV max | 0.0048 | 0.0082 | 0.0070 | met |
| wake-up to 0.24 mV (3 us aimed at) | 5 us max | 2.835 | 2.843 | 2.824 | met, within the aim |
| output error as `ready` rises after wake-up (project) | 0.24 mV max | 0.019 | 0.026 | 0.020 | met |
| active current, macro and sequencer | 260 uA max | 211.3 | | | met |
| power-down current, macro and sequencer, larger of clock running and stopped | 1 uA max | | | 0.195 | met |
| buffer phase margin with 2 pF (also in `signoff/buffer.toml`) | 60 deg min | 70.1 | 75.1 | 64.4 | met |
| bias start-up time, worst of enable, 100 us and 10 ms ramps and brown-out | 2 us max | 0.208 | 0.422 | 0.167 | met |
| bias current after start-up (also in `signoff/bias.toml`) | 1 uA min | 10.55 | 8.72 | 12.66 | met |
| channel switch on-resistance, largest over 0.25 to 0.80 V (project) | 2000 Ohm max | 553 | 1576 | 421 | met |
| channel switch on-resistance, 0.80 V over 0.75 V (project) | 2 max | | 1.65 | | met |
| channel switch off current (project) | 0.1 nA max | | | 0.013 | met |
| sequencer timing table, failed checks (project) | 0 | 0 | | | met |
| sequencer self-checking bench, failed comparisons | 0 | 0 | | | met |
| sequencer reset test, unknown outputs | 0 | 0 | | | met |
| sequencer flow, setup slack (worse of the slow and fast Liberty corners) | 0 ns min | 16.44 | | | met |
| sequencer flow, hold slack (worse of slow and fast) | 0 ns min | 0.196 | | | met |
| sequencer flow, detailed-route DRC errors and antenna violations | 0 | 0 | | | met |
| routed sequencer on the kit's cells, failed wake-ups with `pd` at -10, 0, +10 ps of a clock edge (project) | 0 | 0 | 0 | 0 | met |
| model against transistors, settling error | 10% max | 7.0 | 6.7 | 2.9 | met |
| model settling time (project) | 250 ns max | 109.1 | 114.2 | 96.0 | met |
| output noise across 2 pF of a bottom-plate sampler; a top-plate sampler sees more (project, .noise estimate) | 100 uV max | 135.3 | 108.6 | 161.4 | missed, pending |
| endpoint INL, stretch | 0.24 mV max | 0.0048 | 0.0082 | 0.0070 | met, gates nothing |
| model SINAD, 99.85 kHz at 1 MS/s, 10 bits, with the estimated noise, stretch | 59 dB min | 58.97 | 59.99 | 58.25 | missed at tt and ff_hot, gates nothing |

Corners: tt is 1.8 V, 27 C; ss_cold is 1.62 V, -40 C with high passives; ff_hot is 1.98 V, 85 C with low passives. Figures left empty were not simulated at that corner, because the row is defined at fewer corners. The overload rows take the worse of two changes: from a channel at vdd + 0.3 V, connected for 5 us, to one at 0.25 V, and from a channel at 0.05 V to one at 0.75 V with an off channel at -0.3 V (`overload` bench). `signoff/buffer.toml` and `signoff/bias.toml` end SIGNOFF PASS: DRC clean and LVS matched for both cells, and the planted fault `tests/faults/centroid.patch` (one finger of the input pair wired across the centroid) fails LVS of the buffer. The main configuration ends SIGNOFF OPEN, with the noise row and the precharge error after an overload open in `signoff/pending`, and catches its three planted faults: `tests/faults/startup_gate.patch` by `startup_current` (0.0000067 uA at ss_cold), `tests/faults/precharge_overlap.patch` (`pre` and the new switch on in the same half cycle) by `logic_bench` (4338 failed comparisons) and `tests/faults/compensation.patch` (four times the compensation capacitor, in the schematic and the layout script) by `model_settling_time` (359 to 620 ns).

Other figures of the same run: buffer unity-gain frequency 19.6, 17.1 and 22.2 MHz and open-loop gain 88.1, 89.7 and 85.6 dB (tt, ss_cold, ff_hot); input pair 197 mV above saturation at a 0.25 V input at ff_hot; tail 134 mV above saturation at a 0.75 V input at ss_cold; offset mean -0.66 mV and sigma 1.40 mV at tt over 30 samples; settling after an overload 113.4, 99.9 and 104.2 ns from the top rail and 107.4, 113.7 and 94.9 ns from 0.05 V, with `muxo - vpre` of -27.6, -29.9 and -18.3 mV and of 8.1, 40.9 and 2.9 mV; active current 272.2 uA at ff_hot (260.5 uA the macro, 11.7 uA the sequencer; no row at ff_hot); the sequencer's current in power-down 0.123 uA at tt and 0.189 uA at ff_hot with the clock running, which the clock gate's input draws; pin capacitance 0.56 to 0.65 pF and `muxo` capacitance 0.42 to 0.43 pF; bias current as the supply passes 1.62 V 8.72 to 12.60 uA over the three corners and the ramp and brown-out cases. Model: first-stage unity-gain frequency fitted to 17.52, 13.88 and 22.92 MHz; SFDR 82.2, 84.5 and 82.5 dB and ENOB 9.50, 9.67 and 9.38; the `noise` bench's probability, with its bottom-plate sampler, that three conversions spread over 2 LSB or more, 1 change in 269, 2739 and 69. Flow: setup slack 16.44 ns (slow) and 17.89 ns (fast), hold slack 0.652 and 0.196 ns, 79 s of wall time.

Timing
------

A channel change starts at the rising edge n of `clk` at which `sel` differs from the connected channel.

| Time | Event |
|---|---|
| as `sel` changes | `ready` falls, combinationally |
| n | the old switch opens |
| n + 0.5 cycle | `pre` rises and `muxo` is driven to `vpre` |
| n + 1.5 cycles | `pre` falls |
| n + 2 cycles | the new switch closes (connect) |
| n + 6 cycles | `ready` rises, 250 ns after connect |

A request that arrives before connect replaces the pending one, and the channel requested at the connecting edge is the one that closes, because `muxo` is precharged whichever channel follows. A request that arrives after connect starts a new change at the next rising edge.

`pd` high (or `rst_n` low) opens every switch, clears `pre`, `fast`, `en_buf`, `en_bias` and `ready` asynchronously, and stops the sequencer's clock at its clock gate. After `pd` falls, the release passes a two-flop synchroniser, `en_bias` rises, and 14 cycles later `en_buf` and `fast` rise together. While `fast` is high (12 cycles, 0.75 us) the buffer starts its filtered bias lines with extra current. From the first falling clock edge after `en_buf` rises, `pre` holds `muxo` at `vpre`, so that `muxo` never floats while the buffer is on. The sequencer waits 25 cycles from `en_buf`, twice the slowest line's start, and then the requested channel is connected as in a change: `pre` falls at n + 1.5 and the switch closes at n + 2. At 16 MHz the output is within 0.24 mV 2.82 to 2.84 us after `pd` falls, within the 3 us aimed at (the wake-up row above).

Ports
-----

| Pin | Direction | Description |
|---|---|---|
| `in0` to `in7` | analog input | 0.25 to 0.75 V, from up to 10 kOhm |
| `vpre` | analog input | precharge level, 0.5 V |
| `out` | analog output | buffer output into the ADC's 2 pF sampling capacitor |
| `clk` | input | 16 MHz, may stop or run in power-down |
| `rst_n` | input | reset, active low, released synchronously |
| `pd` | input | power-down, active high, any timing |
| `sel[2:0]` | input | channel request, sampled on the rising edge of `clk` |
| `ready` | output | high once the connected channel equals `sel` and has settled |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

Integration notes
-----------------

- The pads' diodes steer a strike into `vdd` or `vss`; the chip must clamp `vdd` to `vss` nearby. On SKY130 that is the power pads' own clamp: `sky130_ef_io__vccd_lvc_clamped_pad` and `sky130_ef_io__vssd_lvc_clamped_pad` of the kit's I/O library, on the supply that feeds this macro. No strike is simulated here.
- The series resistor of each pad is a res_high_po_5p73 of 7.5 um, about 500 Ohm at 5.73 um width.
- `vpre` is a quiet 0.5 V reference. The benches drive it from 0.5 V through 1 kOhm, with 10 pF at the pin.
- The ADC samples on its own supply in the benches; the sampler is bottom-plate, as the ADC's.
- Convert only while `ready` is high. `ready` falls as soon as `sel` moves.

Layout
------

The buffer and the bias cell are drawn by short Magic Tcl scripts in `layout/` (`make layout`); the channel, pad and precharge cells and the macro's top level are not drawn yet. The sequencer is placed and routed by the stock OpenROAD flow on a die of 80 by 80 um (`make synth` into `build/routed`, and `flow/run` for the `flow` bench), not yet joined to the macro. Every bench of the macro simulates the extracted buffer and bias cell (capacitance only), with the other cells as schematics.

| Cell | Area | Drawn |
|---|---|---|
| `bruinputmux_buffer` | 43343 um2 | input pair as a two-dimensional common centroid (ABBA over BAAB) with dummies in one n-well, the input clamp beside it in the same well; folding sinks, cascodes and mirrors interdigitated with dummies; the fast-start branches in a row of their own; compensation capacitor as four unit MIM capacitors along the top edge, the bias lines' MIM capacitors in a column at the right edge |
| `bruinputmux_bias` | 6674 um2 | beta multiplier in rows, each mirror interdigitated with dummies at both ends |

![buffer layout](doc/plots/bruinputmux_buffer.png)

![bias layout](doc/plots/bruinputmux_bias.png)

Files
-----

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `bruinputmux_pad_esd`, `bruinputmux_tgate`, `bruinputmux_precharge`, `bruinputmux_buffer`, `bruinputmux_bias` |
| `spice/` | hand-written levels: `bruinputmux_channel`, `bruinputmux_mux`, `bruinputmux` (the analog macro) |
| `layout/` | Magic Tcl scripts of the drawn cells, and their shared drawing primitives (paint, vias, taps, device placement, buses) in `layout/common/draw.tcl` |
| `rtl/` | sequencer, clock gate and the d_cosim wrapper |
| `flow/` | the sequencer's stock-flow configuration, constraints and clock-gate placement and check, `flow/run`, and `flow/spice_netlist.py`, which turns the routed netlist into a subcircuit of the kit's cells |
| `benches/` | ngspice decks, one per row of the specification |
| `model/` | the Verilog-A channel model (`channel.va`, compiled by OpenVAF into `build/channel.osdi`) and the block decks from which the `model` and `fft` benches set its parameters |
| `analysis/` | measurements run after the decks (quantiser, code spread, settling, INL, offsets, start-up, FFT, noise spread probability) and the model's command benches |
| `tests/` | tests of the measurements and scripts, the sequencer's directed test, self-checking bench with its reference model, and reset test; `tests/faults/` holds the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `sweeps/` | configurations of the crossing and mismatch sweeps, kept out of CI |
| `doc/` | datasheet (`doc/datasheet.rst`), design review table, design notes, and the plots with the scripts that draw them (`doc/plots/`) |

Running
-------

The machine needs ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout, OpenVAF, Yosys, OpenROAD with its stock flow in `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Two commands set up everything from a fresh clone:

```
make pulse    # builds netlists, layouts, the sequencer and the Python venv, runs the pulse test at tt and prints its codes
make test     # builds the same and runs the tests of the measurements and the sequencer
```

`make all` also compiles the channel model and runs the sequencer through the stock flow (about a minute).

`.ci/run` installs the packages that it uses, builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints the pending list. The run of 2026-12-25 on a clean clone of commit c148733 with an empty HOME took 1505 s (25 minutes) of wall time on the 8-core build machine. The longest single runs were `supply` at ff_hot (10.1 minutes) and the gate-level wake-ups of `gatewake` (at most 7.2 minutes each, nine runs), and the spec check of the main configuration took 18 minutes. It ended SIGNOFF PASS on `signoff/bias.toml` and `signoff/buffer.toml` and SIGNOFF OPEN on `signoff/bruinputmux.toml`. The latest whole run, of 2026-12-25 on a clean clone of commit d981bb5 (c148733 with the channel fits and the overload post refactored, and documents), took 1859 s with an empty HOME, ended the same way, gave every figure of the results table above as printed there, and caught every planted fault.

Sweeps too long for CI are make targets, and their results, misses too, are in `doc/design_notes.rst`:

```
make crossings SWEEP_JOBS=4   # each block's shortest bench at the crossings of supply, temperature, process and passives
make mismatch SWEEP_JOBS=4    # 100 offset samples at tt and ff_hot, 10 samples of chanoffset and pulse at tt
make model-params             # the model bench at tt, ss_cold and ff_hot into build/model
make model-linearity          # DNL and INL of the model's codes over the input range
make model-pulse              # 2,000 changes of the model with its noise, share of codes spread over 2 LSB
make sequencer-bench          # the sequencer's self-checking bench and reset test alone
make datasheet SWEEP_JOBS=4   # the datasheet's runs into build/datasheet, and its curves and layout pictures
```

The last crossing run, with the buffer and bias extracted but before the buffer's clamps and fast start and the series channel switch, met every row at ss and ff at 1.62 V and 85 C, ss at -40 C with low passives, ff at 1.98 V and 85 C with high passives, and sf and fs at both temperature ends. Its first pass missed the phase margin at ss, -40 C, low passives (59.8 degrees), which a larger nulling resistor mended (64.0 degrees). The closest figures are the precharge error at ff, 1.98 V, 85 C, high passives (9.76 mV against 10 mV) and the switch's on-resistance ratio at fs, -40 C (1.75 against 2). Over 100 mismatch samples the offset is 4.14 mV at tt and 4.82 mV at ff_hot (\|mean\| + 3 sigma, 6 mV max); two of ten pulse-test samples at tt spread their codes by 1 LSB, on the limit. The tables are in `doc/design_notes.rst`.

Open items
----------

`signoff/pending` holds two items, each missed after recorded attempts (`doc/design_notes.rst`). The output noise row, the project's own, is missed at every corner (135.3, 108.6 and 161.4 uV against 100 uV, three attempts), across 2 pF of a bottom-plate sampler whose bottom switch (nfet 2/0.15) stays closed while tracking; a top-plate sampler sees more. With that noise the model spreads the three codes of about 1 change in 270 at tt and 1 in 69 at ff_hot over 2 LSB, while the noiseless transistor pulse test keeps every change within 1 LSB; the model's SINAD stretch row is missed at tt and ff_hot for the same reason. The project's row on `muxo - vpre` before the connect that follows an overloaded channel is missed at every corner (-27.6, 40.9 and -18.3 mV against 10 mV, four attempts), because the output is still returning from the clamped level, or rising from a channel at 0.05 V, when `pre` falls. That change still settles within 114 ns and its first conversion is within 0.161 mV. The channel, pad and precharge cells and the macro's top level are not drawn yet, so they are simulated as schematics with estimated wire loads, and the routed sequencer is simulated without its wire parasitics. A channel connected below 0.05 V is not simulated, because ngspice stops once the pin diode passes 0.1 V of forward bias. No ESD strike is simulated.

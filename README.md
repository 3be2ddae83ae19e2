bruinputmux
===========

bruinputmux is an eight-channel analog input multiplexer for a 10-bit SAR ADC on SKY130. Each input reaches a shared node (`muxo`) through an ESD pad with dual diodes, a res_high_po series resistor and secondary clamps, and a transmission gate. A two-stage Miller op-amp with a pfet_01v8_lvt input pair, connected as a unity-gain follower, drives the ADC's 2 pF sampling capacitor. A beta-multiplier reference biases it. A SystemVerilog sequencer makes every channel change break-before-make and precharges `muxo` to 0.5 V for one clock cycle before the new switch closes, so each change starts from mid-range and nothing of the previous channel is left on `muxo`. It also sequences wake-up and power-down.

```
 in[k] --- pad_esd ---+--- tgate[k] ---+                    +----------+
 (x8)   (diodes, R_S) |                +------ muxo ------->| +        |
                                       |               +--->| - buffer |---+--- out --> ADC (2 pF)
                       vpre --- tgate -+               |    +----------+   |
                                                       +-------------------+
 bias (beta multiplier, start-up) ---------> ibias
 sequencer (clk, rst_n, pd, sel[2:0]) -----> sw[7:0], pre, en_bias, en_buf, ready
```

Results
-------

Every figure below comes from the schematic netlists, simulated by `signoff run signoff/bruinputmux.toml` in the `.ci/run` of 2026-12-24 on a clean clone. Limits are the specification's, except the noise row, which is the project's own.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| pulse test, code spread after a full-range change | 1 LSB max | 0 | 0 | 0 | met |
| settling to 0.24 mV from connect | 250 ns max | 94.3 | 112.3 | 79.9 | met |
| buffer offset, \|mean\| + 3 sigma, 30 samples | 6 mV max | 3.55 | | | met |
| channel-to-channel offset | 0.24 mV max | | | 0.019 | met |
| endpoint INL | 0.49 mV max | 0.0019 | 0.0064 | 0.0105 | met |
| wake-up to 0.24 mV | 5 us max | 3.69 | 4.12 | 3.39 | met |
| active current | 260 uA max | 196.2 | | | met |
| power-down current, larger of clock running and stopped | 1 uA max | | | 0.0057 | met |
| buffer phase margin with 2 pF | 60 deg min | 75.4 | 81.6 | 67.8 | met |
| bias start-up time | 2 us max | 0.028 | 0.059 | 0.018 | met |
| bias current after start-up | 1 uA min | 10.1 | 8.3 | 12.2 | met |
| output noise on 2 pF (project's row, .noise estimate) | 100 uV max | 137.2 | 108.8 | 165.3 | missed, pending |
| sequencer timing table, failed checks | 0 | 0 | | | met |

Other figures of the same runs: buffer unity-gain frequency 19.8, 16.6 and 23.4 MHz and open-loop gain 88.3, 89.9 and 85.8 dB (tt, ss_cold, ff_hot); input pair 198 mV above saturation at a 0.25 V input at ff_hot; tail 134 mV above saturation at a 0.75 V input at ss_cold; off current of one channel switch 0.0035 nA at ff_hot; offset mean -0.55 mV and sigma 1.0 mV at tt. Figures left empty were not simulated at that corner, because the row is defined at fewer corners. The model, the sequencer's self-checking bench, its reset test and its flow are not built yet, and no layout is drawn, so no figure is extracted.

The pulse-test codes at tt are constant within each change: 1008, 1008, 1008 after each change to a channel at 0.75 V, and -28, -28, -28 after each change to a channel at 0.25 V. Their distance from the ideal codes (1024 and 0) was not split up by a run. The follower's own error (`out - in`) is about -1.1 mV at ff_hot in `chanoffset`, so most of the distance arises at the bench's sampling switch and capacitor. None of it depends on the previous channel, so the spread stays at 0 LSB.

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

`pd` high (or `rst_n` low) opens every switch, clears `pre`, `en_buf`, `en_bias` and `ready` asynchronously, and stops the sequencer's clock at its clock gate. After `pd` falls, the release passes a two-flop synchroniser, `en_bias` rises, 32 cycles later `en_buf` rises, and 16 cycles after that the requested channel is precharged and connected as above. At 16 MHz the output is within 0.24 mV about 3.4 us after `pd` falls.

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

Files
-----

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `pad_esd`, `tgate`, `buffer`, `bias` |
| `spice/` | hand-written levels: `channel`, `mux`, `bruinputmux` (the analog macro) |
| `rtl/` | sequencer, clock gate and the d_cosim wrapper |
| `benches/` | ngspice decks, one per row of the specification |
| `analysis/` | measurements run after the decks (quantiser, code spread, settling, INL, offsets) |
| `tests/` | tests of the measurements and of the sequencer's timing |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |

Running
-------

The machine needs ngspice, xschem, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Two commands set up everything from a fresh clone:

```
make pulse    # builds netlists, the sequencer and the Python venv, runs the pulse test at tt and prints its codes
make test     # builds the same and runs the tests of the measurements and the sequencer
```

`.ci/run` installs the packages that it uses, builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints the pending list. That run took 79 s of wall time on the 8-core build machine, and ended SIGNOFF OPEN.

Open items
----------

`signoff/pending` lists every row that is not met yet, with its figure, and every part of the specification that is not built yet: the buffer and bias layouts, the Verilog-A channel model with its SINAD bench, the sequencer's self-checking bench, reset test and synthesis flow, the datasheet and the four planted faults. Until the sequencer is synthesised, `powerdown_ua` counts the analog macro alone, because the RTL in d_cosim draws no current.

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

Every figure below comes from schematic netlists (no layout is drawn yet), simulated with `signoff sim signoff/bruinputmux.toml BENCH --corner CORNER`. Limits are the specification's, except the noise row, which is the project's own.

RESULTS_TABLE

The pulse-test codes at tt are constant within each change (1009, 1009, 1009 after a change to 0.75 V and -33, -33, -33 after a change to 0.25 V). The distance from the ideal codes (1024 and 0) is the charge injection of the ADC's own sampling switch in the bench, which depends on the level but not on the history, so the spread stays at 0 LSB.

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

`.ci/run` installs the packages that it uses, builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints the pending list. CI_TIME

Open items
----------

`signoff/pending` lists every row that is not met yet, with its figure, and every part of the specification that is not built yet: the buffer and bias layouts, the Verilog-A channel model with its SINAD bench, the sequencer's self-checking bench, reset test and synthesis flow, the datasheet and the four planted faults. Until the sequencer is synthesised, `powerdown_ua` counts the analog macro alone, because the RTL in d_cosim draws no current.

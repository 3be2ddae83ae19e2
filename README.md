bruinputmux
===========

bruinputmux is an eight-channel analog input multiplexer for a 10-bit SAR ADC on SKY130. Each input reaches a shared node (`muxo`) through an ESD pad with dual diodes, a 500 Ohm res_high_po series resistor and secondary clamps, and a channel switch whose signal path is a low-threshold nfet. A two-stage Miller op-amp, connected as a unity-gain follower, drives the ADC's 2 pF sampling capacitor: a pfet_01v8_lvt input pair folded into poly-resistor sinks and NMOS cascodes, then a common-source output stage. A beta-multiplier reference with a start-up circuit biases it. A SystemVerilog sequencer makes every channel change break-before-make and precharges `muxo` to 0.5 V for one clock cycle before the new switch closes, so each change starts from mid-range and nothing of the previous channel is left on `muxo`. It also sequences wake-up and power-down.

```
 in[k] --- pad_esd ---+--- tgate[k] ---+                    +----------+
 (x8)   (diodes, R_S) |                +------ muxo ------->| +        |
                                       |               +--->| - buffer |---+--- out --> ADC (2 pF)
                 vpre --- precharge ---+               |    +----------+   |
                                                       +-------------------+
 bias (beta multiplier, start-up) ---------> ibias
 sequencer (clk, rst_n, pd, sel[2:0]) -----> sw[7:0], pre, en_bias, en_buf, ready
```

Results
-------

RESULTS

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

`pd` high (or `rst_n` low) opens every switch, clears `pre`, `en_buf`, `en_bias` and `ready` asynchronously, and stops the sequencer's clock at its clock gate. After `pd` falls, the release passes a two-flop synchroniser, `en_bias` rises, and 32 cycles (2 us) later `en_buf` rises. From the first falling clock edge after that, `pre` holds `muxo` at `vpre`, so that `muxo` never floats while the buffer is on. The buffer's filtered bias lines need about 2 us to settle, so the sequencer waits 32 more cycles, and then the requested channel is connected as in a change: `pre` falls at n + 1.5 and the switch closes at n + 2. At 16 MHz the output is within 0.24 mV WAKEUP after `pd` falls.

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

The buffer and the bias cell are drawn by short Magic Tcl scripts in `layout/` (`make layout`); the channel, pad and precharge cells and the macro's top level are not drawn yet. Every bench of the macro simulates the extracted buffer and bias cell (capacitance only), with the other cells as schematics.

| Cell | Area | Drawn |
|---|---|---|
| `bruinputmux_buffer` | 34704 um2 | input pair as a two-dimensional common centroid (ABBA over BAAB) with dummies in one n-well; folding sinks, cascodes and mirrors interdigitated with dummies; compensation capacitor as four unit MIM capacitors along the top edge |
| `bruinputmux_bias` | 6674 um2 | beta multiplier in rows, each mirror interdigitated with dummies at both ends |

![buffer layout](doc/plots/bruinputmux_buffer.png)

![bias layout](doc/plots/bruinputmux_bias.png)

Files
-----

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `bruinputmux_pad_esd`, `bruinputmux_tgate`, `bruinputmux_precharge`, `bruinputmux_buffer`, `bruinputmux_bias` |
| `spice/` | hand-written levels: `bruinputmux_channel`, `bruinputmux_mux`, `bruinputmux` (the analog macro) |
| `layout/` | Magic Tcl scripts of the drawn cells |
| `rtl/` | sequencer, clock gate and the d_cosim wrapper |
| `benches/` | ngspice decks, one per row of the specification |
| `analysis/` | measurements run after the decks (quantiser, code spread, settling, INL, offsets, start-up) |
| `tests/` | tests of the measurements and of the sequencer's timing; `tests/faults/` holds the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `sweeps/` | configurations of the crossing and mismatch sweeps, kept out of CI |
| `doc/` | design review table, design notes, layout pictures and the script that draws them |

Running
-------

The machine needs ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Two commands set up everything from a fresh clone:

```
make pulse    # builds netlists, layouts, the sequencer and the Python venv, runs the pulse test at tt and prints its codes
make test     # builds the same and runs the tests of the measurements and the sequencer
```

`.ci/run` installs the packages that it uses, builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints the pending list. CIRUN

Sweeps too long for CI are make targets, and their results, misses too, are in `doc/design_notes.rst`:

```
make crossings SWEEP_JOBS=4   # each block's shortest bench at the crossings of supply, temperature, process and passives
make mismatch SWEEP_JOBS=4    # 100 offset samples at tt and ff_hot, 10 samples of chanoffset and pulse at tt
```

CROSSINGS

Open items
----------

OPEN

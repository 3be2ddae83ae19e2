Design notes
============

Each entry is a failure met while designing, with its cause and fix. Figures are from schematic simulations with ``signoff sim`` unless a note says otherwise. The last section records the sweeps that run outside CI.

Bias reference
--------------

Start-up stuck at ss_cold
   The output read 0.24 uA with both the PMOS and NMOS gate nodes of the beta multiplier near 0.47 V. The start-up device ran from the PMOS gate node into the NMOS gate node, held the two together, and the device that turns the start-up off never got enough gate drive. The start-up device now pulls the PMOS gate node to ground through a device gated by ``en``.

Reference started with the start-up disabled
   With the start-up device's gate tied to its source, the reference at ff_hot still started about 8 us after ``en`` rose, and also during the supply ramp. At low current the loop gain is above one, so leakage and the step of the header onto the PMOS gate node were enough. A weak pull-down (0.42/8) now holds the NMOS gate node low while the start-up is armed. With it, the disabled start-up leaves the output at 0.3 nA or less at all three corners.

Weak pull-down held the real start-up
   With the pull-down at 0.42/4 and the PMOS pair at 4/4, the cell drew 14 uA at ss_cold with no output. The pull-down went to L = 8 and the PMOS pair to 16/2. A 0.42/20 device fails the kit model's parameter check at ss (Pclm not positive), so that size is avoided.

Output spread too wide over corners
   A plain beta multiplier (width ratio 4, both nfet_01v8, L = 1) gave 6.3 to 13.9 uA over the three corners. The wide device is now an nfet_01v8_lvt with a width ratio of 2 and L = 2, which gives 8.3 to 12.2 uA.

Supply currents read wrong
   Currents read at single time points were off by tens of percent because of numerical ringing of the trapezoidal method. The start-up bench uses Gear integration and reads currents as averages over a short window.

Pad and switch
--------------

Diodes without capacitance
   With ``area`` and ``perim`` given in square metres and metres, the pad diodes showed about 4e-21 F and did not conduct forward. The kit's diode models take area and perimeter unscaled, in square micrometres and micrometres, and carry the scale in ``cj`` and ``cjsw``. The schematic now gives them in micrometres.

False pin current
   The pad drew 17 uA at a 0.75 V input and 1 uA at 0.25 V, none of it reaching ``vdd``, which made a 150 mV error across the 10 kOhm source. The kit sets ``rs_int`` to 600e-12 (981e-12 for pw2nd), so the series resistance of these diodes is about 3e-12 Ohm. The matrix is then ill-conditioned and the current is solver noise (5 uA with KLU, 17 uA with Sparse). Every pad diode now gets ``rs_int=0``, as the kit's own ESD diode wrappers do, and the pin current at 0.75 V is 0.2 pA at tt.

Switch resistance did not follow the PMOS width
   At ss_cold the channel switch measured 9 kOhm with a 4 um nfet, and widening the pfet changed nothing. With body effect the pfet's threshold is about -1.16 V at tt, so it is off over the whole 0.25 to 0.75 V range at every corner and only the nfet conducts. The nfet went to 18 um (1.72 kOhm at ss_cold and 0.75 V), and the pfet stays at half that width to keep ``muxo`` small.

Switch on the knee at the top of the range
   With an 18 um nfet_01v8 carrying the signal, the channel switch measured 1.72 kOhm at 0.75 V, 5.9 kOhm at 0.80 V and 30 kOhm at 0.85 V at ss_cold, so the top of the input range sat on the knee of the on-resistance. The signal now goes through an nfet_01v8_lvt of 12/0.3 in two fingers, and the pfet is cut to 1/0.3. At ss_cold the switch measures 123, 518 and 855 Ohm at 0.25, 0.75 and 0.80 V (ratio 1.65), and its off current at ff_hot stays far below 0.1 nA (``signoff sim signoff/bruinputmux.toml switch --corner tt,ss_cold,ff_hot``, schematic).

Off current reads lower hot than at room temperature
   ``switch.ioff_na`` reads 1.3 pA at tt and 0.86 pA at ff_hot. The current into an off switch's terminal is the nfet's junction leakage to the substrate less the pfet's from its n-well, each 1 to 6 pA, and the two nearly cancel. The nfet's channel current rises from 2 fA at tt to 0.19 pA at ff_hot and is not what sets the figure. The net current is what loads ``muxo``, so the bench keeps it, two decades under the 0.1 nA limit.

Pad resistor too narrow for a strike
   The pad's series resistor was one square of 2.85 um poly, which would carry 5 to 7 mA per um in a 2 kV HBM strike. It is now a res_high_po_5p73 of length 7.5 um, about 500 Ohm.

Buffer
------

Slew rate short at ss_cold
   A half-range step slewed at 5.5 V/us at ss_cold, against a budget of 7 V/us. Slewing is set by the tail current into the compensation capacitor. The tail went to 32.5 uA, which gave 7.07 V/us or more.

Second stage over its budget
   The output stage's current source drew 127 uA, which left no room in the buffer's 150 uA. It was resized to 40/0.5 (68 uA at tt).

Offset bench read a false input current
   At ngspice's default ``reltol`` the bias read 9.16 uA instead of 10.97 uA, and 18 nA appeared to flow into the buffer's input. Both are errors of the solver's tolerance, not of the circuit. The offset bench now sets ``.options reltol=1e-5``.

NMOS folding sinks dominated the noise
   The first buffer gave 245.6 uV rms at ``hold`` at tt in the ``noise`` bench, against the project's row of 100 uV. The two NMOS folding sinks alone gave 120 and 95 uV. Their gm was 1.75 times the pair's, and in this kit nfet_01v8 shows about twice the textbook thermal noise (gamma of 1.7 to 2.2 from L = 0.5 to L = 8), while the PMOS devices sit near 0.6 to 0.9. The sinks are now res_high_po resistors of 4.7 kOhm, whose noise conductance is about 0.43 times the pair's gm.

Narrow sink resistors spoiled the offset
   With 0.69 um wide sink resistors the offset sigma was 1.66 mV, because resistors of about 6 um2 mismatch badly. At 2.85/40 (114 um2) it is about 1.0 mV.

Falling slew short after the output grew
   With the larger compensation capacitor and 0.8 pF on ``out``, the falling slew at ss_cold read 6.99 V/us, because the mirror of W/L = 1 ran out of headroom at 1.62 V. The mirror went to W/L = 2 and the output current source to 48/0.5, which gives 8.1 V/us rising and 8.2 V/us falling (30 to 70% of a 0.5 V step, in a transient deck that is not committed). The mirror node moved to 0.86 V against 0.68 V on ``stage1``, so the systematic offset is now -0.445 mV at tt, close to its budget of 0.6 mV.

A smaller nulling resistor cost the phase margin
   Lowering RZ to cut its noise, with the second pole left where it was, dropped the phase margin to 33 to 55 degrees. RZ stayed at about 3.6 kOhm, until the extracted buffer needed more (see "Phase margin missed at ss, -40 C, low passives").

Noise row still missed
   Three attempts were made at the noise row, each simulated on the schematic at tt. The figures of the third design at all three corners come from ``signoff run`` in CI; the others come from copies of the noise bench's run deck.

   #. An RC filter (about 45 kOhm and 3.2 pF) on the bias gate line and a capacitor on the NMOS cascode gate line: 245.6 to 212.5 uV. The bias cell, the reference mirror and the cascode bias stopped contributing, but the NMOS sinks (115 and 102 uV) and the output stage (RZ 76 uV, MDRV 59 uV) remained.
   #. Poly-resistor folding sinks: 212.5 to 146 uV. The remainder is the output stage of the Miller amplifier (RZ 73 uV, MDRV 57 uV, MLOAD 32 uV). Between the loop's unity-gain frequency and gm of MDRV over the load, the loop no longer suppresses their noise, and that band does not narrow with more gm in MDRV.
   #. Indirect compensation through the cascode into the folding node or the mirror top: 275 to 545 uV, with a resonance at 60 to 140 MHz and the cascode's noise no longer suppressed at high frequency. Miller compensation came back with 0.8 pF on ``out``, 2.45 pF of compensation, six times the reference current in the tail and larger cascodes: 137.2 uV at tt, 108.8 uV at ss_cold and 165.3 uV at ff_hot. RZ (67 uV) and MDRV (52 uV) still dominate, and the 10 kOhm source alone gives 49 to 57 uV. The macro now draws 196 uA at tt, of which about 163 uA is the buffer's, above its budget of 150 uA but within the specification's 260 uA.

   The row stays on the pending list. Meeting the buffer's share of 70 uV will need indirect compensation without the resonance, or a larger output capacitance paid for in current.

Offset over 30 mismatch samples
   The ``offset`` bench at tt (``signoff sim``, schematic, 30 samples) gives a mean of -0.548 mV and a sigma of 0.999 mV, so \|mean\| + 3 sigma is 3.55 mV against 6 mV.

   At the extreme corners (``signoff sim signoff/bruinputmux.toml offset --corner ss_cold,ff_hot --samples 30``, schematic) the mean is +0.287 mV with a sigma of 1.147 mV at ss_cold and -1.116 mV with a sigma of 1.094 mV at ff_hot, so \|mean\| + 3 sigma is 3.73 mV and 4.40 mV. The project's row ``offset_extremes`` holds these corners to the same 6 mV.

   With the buffer extracted and its clamps and fast start, the ``.ci/run`` of 2026-12-25 on commit c148733 gives means of -0.664, 0.051 and -1.378 mV and sigmas of 1.399, 1.410 and 1.402 mV at tt, ss_cold and ff_hot, so \|mean\| + 3 sigma is 4.86, 4.28 and 5.58 mV. The sigma was 1.07 mV at tt in the run on commit 92703f5, before the clamps. Which device adds the spread was not isolated; the clamp devices are off at a 0.5 V input, so their leakage is the first suspect.

Precharge and wake-up
---------------------

First conversion after wake-up far off
   With every switch open after wake-up, the pair's gate capacitance bootstrapped ``muxo`` to the supply once ``en_buf`` rose. At ss_cold the buffer saturated at 1.53 V and settled 826 ns after connect, while ``ready`` rose at 250 ns, so the first conversion was 0.78 V off. ``pre`` is now held from the first falling edge with the buffer on until the first connect. ``wakeup`` and ``settle`` print ``ready_error_mv``, the output's distance from its final value as ``ready`` rises.

Buffer not settled after a 1 us wait
   With ``pre`` held and the buffer wait at 16 cycles, ``wakeup`` still read ``ready_error_mv`` of 780.6 mV at ss_cold (``signoff sim signoff/bruinputmux.toml wakeup --corner ss_cold``, schematic). The buffer's RC-filtered bias lines need about 2 us after ``en_buf`` at that corner. The wait is now 32 cycles, which gives 0.027 mV at ss_cold and a wake-up time of 4.40 us against 5 us.

Precharge left ``muxo`` off 0.5 V
   Opening the precharge switch left ``muxo`` at 0.44 to 0.46 V by connect, and opening a channel switch kicked it by up to 82 mV, because the pass devices' channel charge landed on ``muxo``. The steps were then 305 mV up and 192 mV down instead of 250 mV. The precharge switch is now its own cell, ``bruinputmux_precharge``: an nfet of 2/0.15 with a dummy of half its width on the ``muxo`` side, driven in antiphase, which takes back the charge released as the switch opens. The smaller low-threshold channel switch injects less as well. ``settle.precharge_error_mv`` (``muxo - vpre`` just before connect) reads 1.99, 4.31 and 0.73 mV at tt, ss_cold and ff_hot on the schematic.

Benches
-------

Noise bench gave no figure
   The ``noise`` bench stopped with "no such plot named noise2" and an operating-point message that pointed at convergence. The input source named in the ``noise`` line had no AC value, so ngspice aborted the analysis. The source now carries ``ac 1``.

Loop gain read differently in a copied deck
   A stability deck run outside ``signoff`` read 76.0 degrees of phase margin where the bench read 74.65 degrees, because it lacked the start-up settings of ``signoff``'s runs (``ngbehavior=hsa``). Decks copied for diagnosis now start from the bench's own ``run.sp``.

Bench sampler moved the codes out of range
   The pulse bench's sampling switch stepped ``hold`` by -13 mV at 0.25 V and -7 mV at 0.75 V, which gave codes of -28 and 1008 at tt. A real ADC clips at code 0 and would hide a downward settling error. The bench now samples bottom-plate, as the ADC does, and prints ``hold_spread_lsb``, the analog spread of ``hold`` within one change. It reads 0.031, 0.070 and 0.012 LSB at tt, ss_cold and ff_hot on the schematic.

INL bench lost its saturation margins on the extracted buffer
   With the extracted buffer, ``inl`` stopped at every corner with "no such vector @m.xdut.xbuf.xminp...": the bench read ``vds`` and ``vdsat`` of the pair and tail devices by name, and the extracted netlist keeps the net names but numbers its devices. The bench now copies the terminal voltages of one pair finger on each side and of one tail finger, through voltage-controlled sources that draw nothing from the circuit, onto a lone kit device of the drawn finger's size, and reads that device. On the schematic at tt the copy of the pair gives the same ``vds`` and ``vdsat`` as the pair itself (0.4908 V and 0.0707 V at a 0.25 V input), and the tail's copy 0.130 V of ``vdsat`` against 0.124 V for the schematic's single 24-finger device; the copy has the size of one drawn finger, as the extracted netlist does, and the cause of the 6 mV difference was not split up by a run. ``signoff sim signoff/bruinputmux.toml inl --corner tt`` on the extracted buffer gives a pair margin of 424 mV at a 0.25 V input and a tail margin of 490 mV at 0.75 V.

CI time
~~~~~~~

The ``.ci/run`` of 2026-12-25 on a clean clone of commit c148733 took 1505 s on the 8-core build machine, with an empty HOME. The spec check of the main configuration took 1078 s and its three planted faults 310 s, and the build, ``make test`` and the other checks and configurations the remaining 2 minutes. The table gives each bench's runs in the spec check, from the time its deck was written to the time of its last output in ``build/signoff/bruinputmux/spec``, with up to eight runs at once.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run, minutes
     - All runs, minutes
   * - ``gatewake``
     - 9
     - 7.2
     - 59.6
   * - ``supply``
     - 2
     - 10.1
     - 19.7
   * - ``overload``
     - 3
     - 4.9
     - 14.0
   * - ``model``
     - 3
     - 4.6
     - 12.5
   * - ``fft``
     - 3
     - 3.8
     - 9.6
   * - ``pulse``
     - 3
     - 1.4
     - 4.1
   * - ``settle``, ``inl``, ``offset`` (90 samples)
     - 96
     - 1.2
     - 9.5
   * - every other bench
     - 19
     - 1.5
     - 5.1

``gatewake`` ran 6.0 to 7.2 minutes a wake-up, 19 to 21 minutes for the three wake-ups of one corner, against 23 to 27 minutes for the single run of three wake-ups before. Most of the gain is in wall time on many cores: on 2 cores the nine runs still take about 30 minutes. In the run on commit d55aa63, with the same circuits and benches, the same runs took 7.7 to 11.0 minutes a wake-up and 12.7 minutes for ``supply`` at ff_hot, and the whole run 1827 s. The cause of the difference was not looked into.

Bias start-up and layout
------------------------

The ``startup`` bench loads the bias cell with the buffer's reference diode (``XMREF``, 20/1 in four fingers) and runs four cases in one 10 ms transient: ``en_bias`` rising after 10 ms of power-down, supply ramps over 100 us and 10 ms with ``en_bias`` tied to the supply, and a brown-out in which the supply falls to 0.8 V for 10 us. ``analysis/startup.py`` times each case from ``en_bias`` rising or from the supply reaching its final value, until the output current stays within 5% of its final value and above 1 uA. The final value is the mean over the last microsecond of a 20 us window, and a cell that never starts reads the whole window. It also prints the output current as the supply passes 1.62 V (at ss_cold, as it reaches 1.62 V).

``layout/bias.tcl`` draws ``bruinputmux_bias`` in rows, from the bottom: the poly resistor, the NMOS output mirror, the low-threshold device of the beta multiplier, the small NMOS devices (enable, clamps, start-up), the PMOS mirror in its own well, and the PMOS devices on ``vdd`` with the MIM capacitor beside them. Each mirror is interdigitated with a dummy at both ends of its row. Nets run between the rows on metal3 spines at the left edge, where the ports are labelled. The cell is 6674 um2. ``signoff run signoff/bias.toml`` passes DRC and LVS and gives a bias current of 8.72 uA (ss_cold) to 12.66 uA (ff_hot) after every start-up case on the extracted cell (capacitance only). Every bench of the macro now simulates this extracted cell.

Start-up time could not fail
   The first bench opened its ramp window at 95 us, after the current was already up, so the ramp case read 0 by construction. In the enable case it took the last sample under 95% of the final current, so an overshoot to well above the final value went unseen, and with the start-up device's gate tied off the two cases read 0 and 0.0011 us. The bench now works as described above. Timing from the supply passing 1.62 V was rejected too, because a cell that started long before but whose current rises with the supply would read part of the ramp.

Planted start-up fault
   ``tests/faults/startup_gate.patch`` ties the gate of the start-up device ``MS`` to its source. The figures below are from ``patch -p1 < tests/faults/startup_gate.patch``, ``make netlists`` and ``signoff sim signoff/bruinputmux.toml startup --corner tt,ss_cold,ff_hot -j 2`` on the schematic, with the patch reverted afterwards.

   .. list-table::
      :header-rows: 1

      * - Case
        - tt
        - ss_cold
        - ff_hot
      * - ``en_bias`` rising, start_us / bias_ua
        - 20 / 7.7e-6
        - 20 / 1.0e-6
        - 20 / 2.7e-4
      * - 100 us ramp
        - 20 / 6.4e-5
        - 20 / 4.7e-5
        - 20 / 3.0e-4
      * - 10 ms ramp
        - 20 / 1.1e-5
        - 20 / 4.3e-6
        - 0 / 12.64
      * - brown-out
        - 20 / 7.7e-6
        - 20 / 1.1e-6
        - 20 / 2.9e-4

   Without the patch the same command gives start_us of 0.174, 0.287 and 0.146 us (tt, ss_cold, ff_hot) after ``en_bias``, 0 in the three supply cases because the cell is up before the supply settles, and bias_ua of 10.54, 8.73 and 12.64 uA. On the 10 ms ramp at ff_hot the faulted cell still starts from junction leakage, so the weak pull-down ``MK`` does not hold it down when the supply rises slowly. The other cases keep ``startup_current`` failed at every corner.

Buffer layout
-------------

``layout/buffer.tcl`` draws ``bruinputmux_buffer`` in rows, from the bottom: the bias filter resistor; the two poly folding sinks, each split into two series halves and interdigitated with the halves of the nulling resistor; the NMOS cascodes in a one-dimensional common centroid with dummies (T D A B B A T B A A B D T); the NMOS bias mirror with the output driver, the enable inverter and the clamps; the PMOS bias mirror; the output load and the power-down clamps; the low-threshold cascode mirror; and the input pair. The pair is drawn as rows ABBA over BAAB in groups of six fingers (24 fingers of 12.5 um at L = 0.8 um per side), with dummies at both ends, in one n-well that is tied to the tail. Each row has metal2 buses, and nets run between the rows on metal3 spines at the left edge, where the ports are labelled. The MIM capacitors (output load, cascode gate filters, bias filter) stand in a column at the right edge, and the compensation capacitor is a row of four units of 17.4 by 17.4 um along the top edge, so that a change of its size changes only the count of units. The schematic was split into the drawn fingers and units (``RSP1``/``RSP2``, ``RSN1``/``RSN2``, ``CC1`` to ``CC4``, ``CF1`` to ``CF4``) and lost its estimated wire loads. The cell is 34704 um2.

``signoff run signoff/buffer.toml`` passes DRC and LVS. With the first nulling resistor it gave a phase margin of 61.2 to 73.2 degrees over tt, ss_cold and ff_hot on the extracted cell (capacitance only), the least at ff_hot; with the present one (below) the ``.ci/run`` of 2026-12-25 on a clean clone gives 71.4, 76.5 and 65.5 degrees at tt, ss_cold and ff_hot. The planted fault ``tests/faults/centroid.patch`` moves one finger of each side of the pair across the centroid in the layout script alone, and that run reports it as a mismatch of the pair's widths in LVS (``XMINP`` W=300 in the schematic against W=287.5 in the layout, and ``XMINN`` W=312.5).

With the extracted buffer (first nulling resistor) and bias, ``signoff sim signoff/bruinputmux.toml stability settle offset wakeup pulse --corner tt -j 3`` gives, at tt: phase margin 67.8 degrees at 17.1 MHz, settling 93.5 ns, ready error 0.038 mV after a change and 0.024 mV after wake-up, precharge error 1.50 mV, wake-up 4.38 us, code spread 0 LSB, hold spread 0.076 LSB, and an offset of \|mean\| + 3 sigma of 3.78 mV over 30 samples. The other cells of the macro are schematics in that run.

Extracted wiring cost phase margin
   The extracted buffer has about 7 degrees less phase margin than its schematic at every corner (67.8 against 75.4 degrees at tt), and 61.2 degrees at ff_hot against the limit of 60. The extracted netlist puts 150 to 160 fF of wire capacitance on each folding node and on the node between the nulling resistor and the compensation capacitor, and 280 fF on ``out``, where the schematic's estimated wire loads were 10 to 20 fF a node. Which of them costs the most was not split up by a run. The row was met, with little margin at ff_hot, and the crossings were simulated again on the extracted cell to look for a corner that falls under it.

Phase margin missed at ss, -40 C, low passives
   ``make crossings`` on the extracted buffer gave 59.8 degrees at ss_cold_lowrc, the only miss. Low passives shrink the compensation capacitor, which raises the unity-gain frequency to 22.5 MHz, and the nulling resistor, which moves the zero above it. Two fixes were simulated with ``signoff sim``, each at one corner at a time on the extracted buffer:

   #. A fifth compensation unit (3.1 pF): 69.7 degrees at ss_cold_lowrc and 70.8 at ff_hot, but the output still slewed when ``pre`` fell, and its motion, coupled into the floating ``muxo`` through the pair's gate capacitance, raised the precharge error at ss_cold from 2.83 to 11.45 mV against the 10 mV row. Rejected.
   #. The nulling resistor from L = 6.5 to 8.5 um (3.59 to 4.53 kOhm at tt), which moves the zero down: 63.97 degrees at ss_cold_lowrc and 65.5 at ff_hot, with settling at ss_cold 104.4 ns and the precharge error 6.09 mV there. L = 10.5 um gave 64.04 degrees, no better, with the unity-gain frequency pushed to 29.8 MHz. The resistor stays at 8.5 um; it lies in the row of sink resistors, which are 19.36 um long, so the row did not grow. The noise at tt reads 136.7 uV (``signoff sim signoff/bruinputmux.toml noise --corner tt``, extracted buffer).

   The precharge error depends on how far the output has settled when ``pre`` falls, so any slower buffer pays there first; ff_hot_highrc now reads 9.76 mV.

Crossings and mismatch
----------------------

The crossings run each block's shortest bench once at the corners below, from ``sweeps/crossings.toml``, which is kept out of ``signoff/`` so that CI does not run it. The table comes from ``make crossings SWEEP_JOBS=4`` with the buffer and the bias cell extracted (capacitance only) and the pad, switch and precharge cells as schematics, and ``build/crossings/spec/table.md``. The offset row takes 30 mismatch samples at each corner and gives the larger of \|mean - 3 sigma\| and \|mean + 3 sigma\|; the precharge error is the larger of the two changes in magnitude, with its sign. The first run on the extracted buffer missed the phase margin at ss_cold_lowrc (59.8 degrees against 60) and could not read the INL bench; both were mended (notes below), and the table is from the run after the fixes, in which every row held at every crossing, so no case was added to the locked corners. The closest are the precharge error at ff_hot_highrc (9.76 mV against 10 mV) and the switch's on-resistance ratio at fs_cold (1.75 against 2).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_hot_low
     - ss
     - 1.62 V
     - 85 C
     - typical
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ss_cold_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_highrc
     - ff
     - 1.98 V
     - 85 C
     - high
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
     - typical
   * - sf_hot
     - sf
     - 1.98 V
     - 85 C
     - typical
   * - fs_cold
     - fs
     - 1.62 V
     - -40 C
     - typical
   * - fs_hot
     - fs
     - 1.98 V
     - 85 C
     - typical

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_low
     - ff_hot_low
     - ss_cold_lowrc
     - ff_hot_highrc
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
   * - Settling from connect, ns
     - 250 max
     - 101.9
     - 94.3
     - 81.7
     - 118.7
     - 93.2
     - 89.0
     - 93.4
     - 94.7
   * - Ready error after a change, mV
     - 0.24 max
     - 0.048
     - 0.043
     - 0.050
     - 0.029
     - 0.058
     - 0.033
     - 0.044
     - 0.033
   * - Precharge error, mV
     - 10 max
     - -2.87
     - 4.54
     - -0.85
     - 9.76
     - 2.80
     - 3.93
     - 3.09
     - 4.06
   * - Pulse test code spread, LSB
     - 1 max
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Hold spread, LSB
     - 0.25 max
     - 0.112
     - 0.104
     - 0.117
     - 0.043
     - 0.134
     - 0.107
     - 0.101
     - 0.065
   * - Offset, \|mean\| + 3 sigma of 30 samples, mV
     - 6 max
     - 3.52
     - 3.89
     - 3.69
     - 4.81
     - 3.45
     - 4.29
     - 3.27
     - 4.70
   * - Endpoint INL, mV
     - 0.49 max
     - 0.0107
     - 0.0138
     - 0.0107
     - 0.0213
     - 0.0131
     - 0.0090
     - 0.0141
     - 0.0412
   * - Phase margin, deg
     - 60 min
     - 71.3
     - 73.2
     - 64.0
     - 77.8
     - 71.2
     - 70.5
     - 71.4
     - 71.4
   * - Bias start-up, us
     - 2 max
     - 0.293
     - 0.238
     - 0.388
     - 0.210
     - 0.433
     - 0.197
     - 0.331
     - 0.209
   * - Bias current after start-up, uA
     - 1 min
     - 9.57
     - 10.06
     - 11.61
     - 9.47
     - 10.17
     - 10.61
     - 10.16
     - 10.48
   * - Switch on-resistance, largest, Ohm
     - 2000 max
     - 833
     - 574
     - 854
     - 228
     - 457
     - 231
     - 977
     - 268
   * - Switch on-resistance, 0.80 V over 0.75 V
     - 2 max
     - 1.36
     - 1.27
     - 1.65
     - 1.08
     - 1.38
     - 1.08
     - 1.75
     - 1.09
   * - Switch off current, nA
     - 0.1 max
     - 0.0011
     - 0.0012
     - 0.0011
     - 0.0009
     - 0.0011
     - 0.0009
     - 0.0011
     - 0.0007

Mismatch
   ``make mismatch SWEEP_JOBS=4`` runs the ``offset`` bench with 100 mismatch samples at tt and ff_hot, and ``chanoffset`` and ``pulse`` with 10 samples at tt from ``sweeps/mismatch.toml``, with the buffer and the bias cell extracted (capacitance only) and the other cells as schematics, after the nulling resistor went to 4.5 kOhm. Mean and sigma below come from the printed 3-sigma bounds in ``build/mismatch/offset/spec/values.csv``; the spreads from the printed ranges. Every row was met.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Limit
        - tt
        - ff_hot
      * - Offset mean, mV (100 samples)
        -
        - -0.481
        - -1.183
      * - Offset sigma, mV (100 samples)
        -
        - 1.221
        - 1.212
      * - Offset, \|mean\| + 3 sigma, mV
        - 6 max
        - 4.14
        - 4.82
      * - Channel offset spread, largest of 10 samples, mV
        - 0.24 max
        - 0.055 (from 0.002)
        - not run
      * - Pulse test code spread, largest of 10 samples, LSB
        - 1 max
        - 1 (from 0; two samples of ten at 1)
        - not run
      * - Hold spread, largest of 10 samples, LSB
        - 0.25 max
        - 0.100 (from 0.058)
        - not run

   The same run on the schematic buffer, before it was drawn, gave an offset mean of -0.230 and -0.896 mV and a sigma of 1.002 and 0.998 mV (3.24 and 3.89 mV at tt and ff_hot), a hold spread of 0.021 to 0.044 LSB, and one pulse sample of ten at 1 LSB. On the extracted buffer the sigma is about 22% larger, just over its budget of 1.2 mV while the row holds, and the hold spread about twice as large; neither cause was split up by a run. The two pulse samples at 1 LSB sit on the limit with held values that spread by 0.10 LSB at most, so a held value close to a code edge split the codes, not settling.

Sequencer
---------

Superseded request still connected
   With the first RTL, the self-checking bench (``make sequencer-bench``, Icarus, seed 1) reported 7952 failed comparisons, the first in its case ``request_during_break``. A request for channel 6 that arrived one cycle into a change to channel 2 left channel 2 connected at n + 2, where the reference model connects channel 6. The sequencer latched the requested channel at the break edge and looked at ``sel`` again only once the new channel had settled, so an abandoned source stayed connected for five cycles and the newest request waited seven cycles more. The connect edge now loads ``sw`` from ``sel``, and a request that arrives while the new channel settles starts a new change at the next rising edge. ``sw`` is now the only record of the connected channel, which power-down clears to none. The bench then reads 0 failures and the reset test 0 unknown outputs. The analog benches change ``sel`` only from a settled channel, and ``settle`` at tt (``signoff sim``, extracted buffer and bias) gives the same figures as before the change: 90.7 ns, 0.038 mV and 3.48 mV.

Channel model
-------------

``model/channel.va`` describes the channel in three modules, which OpenVAF compiles into ``build/channel.osdi`` (``make model``, part of ``make all``). The model decks join them with plain sources: one pad and switch for each input, the precharge switch fed from 0.5 V through 1 kOhm with 10 pF at ``vpre`` as in the benches, the mux's own capacitance on ``muxo``, the buffer and a 2 pF load on ``out``. The controls are voltage sources with 200 ps edges at the sequencer's times (old switch open at n, ``pre`` from n + 0.5 to n + 1.5 cycles, new switch closed at n + 2).

``channel_pad``
   The 10 kOhm source into the pin capacitance, the series resistor, and the capacitance on the switch side. Both capacitances are linear in voltage about 0.5 V.

``channel_switch``
   A conductance ``k`` times the overdrive ``V(ctrl) - V(channel) - vt``, made smooth by a softplus of 30 mV, so that the switch opens and closes with its control voltage. As it closes, each side receives its own charge, ``c_charge_a`` times the overdrive over ``v_charge_a`` on the pin side and ``c_charge_b`` times the overdrive over ``v_charge_b`` on ``muxo``. The charge holds the channels of both series gates, the middle node emptying from its off level and the dummy's, and it falls linearly with the level. It is given back as the switch opens, which the transistors do only in part, because the follower on the middle node recharges it from ``vdd``. The precharge switch uses the same module without charge, because its dummy device takes that charge back.

``channel_buffer``
   A first stage whose current saturates (tanh) at the slewing currents, into an integrator whose unity-gain frequency is ``ugf`` and whose DC gain is ``gain``. A zero (``f_zero``, the compensation path) and two poles (``f2``, ``f3``) follow, then ``r_out`` into the load. The offset and the noise input add to the first stage's input. The input carries ``c_input`` to ground and the gate capacitance ``c_gate`` of the pair's half on ``inp`` to an internal node ``tail``, the pair's common source less a threshold. Each half carries (overdrive / ``v_ov``)\ :sup:`2` / 2 of the tail current, its overdrive taken from ``tail`` to its gate (``inp`` or ``out``) and cut off smoothly at zero, so the source sits ``v_ov`` above the mean of the gates at balance and a further (sqrt(2) - 1) ``v_ov`` while one half carries the whole tail current. The tail current, less what the two halves carry, charges the node, whose capacitance over the tail current is 2 ``tau_tail`` / ``v_ov``: while the input moves, the conducting half also carries that charging current and the source lags its gates by ``tau_tail``. A second node, ``bias``, follows the tail's level with the time constant ``tau_bias`` of the buffer's bias line, and the part of the tail's swing that it has not yet followed raises the tail current, and with it the source, by ``bias_coupling`` per volt, as the line recovers from the swing coupled into it. Currents on the two nodes are in units of the tail current (``i_unit``, 1 uA), since only ratios to it enter.

Parameters
~~~~~~~~~~

The command bench ``model`` takes every parameter from block runs at its corner, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the buffer and the bias cell are their extracted layouts and the pad, switch and precharge cells are schematics. ``model/switch.sp`` measures the switches' resistance at 0.25, 0.5 and 0.75 V, the pad's resistor, and the pin, switch-side and mux capacitances at 1 MHz at the same levels. It also closes a channel switch whose sides are held at each level and integrates the charge that each side receives within 25 ns. ``model/buffer.sp`` measures the loop gain (as the stability bench), the follower's input capacitance at 100 kHz, the input capacitance with ``inn`` held at 3 MHz, the open-loop output resistance at the loop's crossing, and the offset, each from an operating point whose bias current is checked. It also reads the buffer's node ``tail`` twice: in an open-loop pair, with ``inn`` held at 0.5 V and ``inp`` swept from 0.4 to 0.6 V, against the held gate; and in the follower with its sampling load, at ac from 10 kHz to 5 MHz, against the mean of its two gates, as a fraction of its own motion. ``model/step.sp`` gives the follower with its sampling load a 20 mV step, 0.5 V steps up and down, and 0.25 V steps up and down from 0.5 V, as a channel change makes from the precharge level.

The follower's ``ugf``, ``f_zero``, ``f2`` and ``f3`` are first fitted by least squares to the linearised response to the 20 mV step (first 400 ns), with ``gain`` and ``r_out`` as measured. That fit starts a second one, to the 20 mV step and the two 0.25 V steps from 0.5 V together (first 300 ns of each), in which ``analysis/channel.py`` integrates the equations of ``channel_buffer`` with the measured slew rates and offset, so the first stage saturates as in ngspice. The bench refuses a fit worse than 2% of the step rms on the small step or 5% on a 0.25 V step. Fitting the loop's crossing and phase margin alone gave a follower without the slow part of the step response (below), so the fit takes the steps, and the model's own loop crossing differs from the transistors' (table). ``c_gate`` is twice the input capacitance added when ``inn`` is held, and ``k`` and ``vt`` are a straight-line fit of the switch's conductance over the three levels. ``c_charge_a`` and ``v_charge_a`` (and the same for side b) are a straight-line fit of the charge on each side over the three levels, as ``c * (vdd - level - v)``. ``v_ov`` is a least-squares fit of a square-law pair to the swept source, with its level at balance free (refused if worse than 5% of ``v_ov`` rms). The ac response of the source is fitted by least squares to ``static - bias_coupling * s tau_bias / (1 + s tau_bias) - s tau_tail``, linear in the rest for each ``tau_bias`` on a grid, which is then refined by golden section (refused if the rms exceeds a tenth of ``bias_coupling``). ``static``, the source's own dependence on its level, is part of the following input capacitance already and stays out of the model. ``tests/test_channel.py`` checks that the compiled model's pair and ac response follow the two functions that these fits use. The bench writes every parameter to ``params.json`` in its run folder.

The figures below come from ``signoff sim signoff/bruinputmux.toml model --corner tt,ss_cold,ff_hot -j 3`` (buffer and bias extracted, the other cells schematics).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - pad series resistor, Ohm
     - 497.6
     - 550.4
     - 438.8
   * - pin capacitance at 0.5 V, pF
     - 0.515
     - 0.548
     - 0.470
   * - switch-side capacitance at 0.5 V, pF
     - 0.098
     - 0.102
     - 0.092
   * - mux capacitance on ``muxo``, pF
     - 0.424
     - 0.429
     - 0.416
   * - switch resistance at 0.25 / 0.5 / 0.75 V, Ohm
     - 241 / 307 / 480
     - 227 / 334 / 954
     - 250 / 297 / 391
   * - switch charge, pin side, ``c_charge_a`` fF / ``v_charge_a`` V
     - 37.0 / 0.298
     - 36.7 / 0.363
     - 37.3 / 0.250
   * - switch charge, ``muxo`` side, ``c_charge_b`` fF / ``v_charge_b`` V
     - 22.0 / 0.369
     - 22.1 / 0.433
     - 21.8 / 0.338
   * - loop crossing, MHz / phase margin, degrees (transistors)
     - 19.60 / 70.1
     - 17.06 / 75.1
     - 22.24 / 64.4
   * - first stage ``ugf``, MHz
     - 17.52
     - 13.88
     - 22.92
   * - ``f_zero`` / ``f2`` / ``f3``, MHz
     - 18.1 / 42.5 / 165
     - 14.5 / 31.9 / 201
     - 24.3 / 64.6 / 132
   * - step fit, rms of the step, 20 mV / worse 0.25 V step, %
     - 0.38 / 1.95
     - 0.45 / 2.70
     - 0.39 / 1.45
   * - loop crossing, MHz / phase margin, degrees (model)
     - 24.41 / 90.2
     - 19.06 / 93.3
     - 31.22 / 85.8
   * - slew rate up / down, V/us
     - 10.95 / 12.02
     - 7.48 / 7.74
     - 15.72 / 18.94
   * - open-loop gain, dB
     - 88.1
     - 89.7
     - 85.6
   * - offset, mV
     - -0.47
     - 0.23
     - -1.17
   * - output resistance, Ohm
     - 874
     - 966
     - 790
   * - input capacitance following / gate, pF
     - 0.074 / 0.666
     - 0.072 / 0.604
     - 0.077 / 0.737
   * - pair overdrive ``v_ov``, mV (fit rms, mV)
     - 88.4 (1.10)
     - 77.5 (1.07)
     - 98.0 (1.17)
   * - tail lag ``tau_tail``, ns
     - 0.853
     - 0.881
     - 0.788
   * - ``bias_coupling``, % / ``tau_bias``, ns
     - 0.595 / 201
     - 0.570 / 239
     - 0.621 / 171
   * - source's static part / ac fit rms, %
     - -2.86 / 0.018
     - -2.80 / 0.018
     - -2.96 / 0.016
   * - noise, uV rms (an estimate from .noise)
     - 135.3
     - 108.6
     - 161.4

Settling against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench runs the deck of the ``settle`` bench (channel 0 at 0.25 V to channel 1 at 0.75 V and back, the sequencer in d_cosim) and the model's own change at the same times, without noise, and measures both with ``analysis.settle``, as the time from the connecting edge until ``out`` stays within 0.24 mV of its value 2 us later. ``settling_error_pct`` is the worse way of 100 \|model - transistors\| / transistors, under the locked row ``model_settling`` (10% or less). ``model_settling_ns`` is the model's worse way, under the project's row ``model_settling_time`` (250 ns or less).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - transistors up / down, ns
     - 105.8 / 83.1
     - 115.1 / 107.2
     - 93.8 / 97.8
   * - model up / down, ns
     - 109.1 / 77.3
     - 114.2 / 100.0
     - 96.0 / 95.0
   * - ``settling_error_pct``
     - 7.0
     - 6.7
     - 2.9
   * - ``model_settling_ns``
     - 109.1
     - 114.2
     - 96.0

These come from the same run as the parameters. ``model_settling_time`` and ``model_settling`` are met at the three corners, simulated with the model and with the transistors (buffer and bias extracted), ``model_settling`` with 3 to 7 points to spare, the model settling early on the way down at tt and ss_cold. The settling time is read where a tail of a few tenths of a millivolt leaves the 0.24 mV band, so a small change of that tail moves it by several nanoseconds. On the buffer with the slew boost (``overload`` attempt 4, not kept) the same model gave 8.3, 8.0 and 3.5%. There, at tt down the transistors' output dipped at most 0.17 mV below its final value after its first approach and the model's 0.23 mV, just inside the band, and 5% more ``c_gate`` or 10% more ``tau_tail`` moved the model's settling to 105 or 99 ns (25 or 17%) in the model deck alone. What is left is the follower's own tail: after the 0.25 V step down at tt the transistors' output was still 0.874 mV from its final value at 80 ns and the fitted model's 0.585 mV. A change to the buffer or the input network should be followed by this bench at the three corners.

Noise
~~~~~

ngspice's devices are silent in transient, so the model's noise is an estimate from .noise. Each bench that uses it runs the ``noise`` deck at its corner and takes ``noise_uv`` (output noise on the 2 pF sampling capacitor, all sources, to 1 GHz). The model adds it at the buffer's input as a seeded Gaussian level that changes every 250 ns (a PWL written by Python, seed ``SIGNOFF_SEED`` or 1), so each conversion 1 us apart sees an independent value and the output follows each level well before it is sampled.

The ``noise`` bench also prints ``spread_probability``, the chance per change that three conversions spread over 2 LSB or more, for independent Gaussian noise of ``noise_uv`` on each conversion and a code phase uniform over one LSB (``analysis/noise.py``). From the ``.ci/run`` of 2026-12-25 on commit c148733 (buffer, with its clamps and fast start, and bias extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``noise_uv`` (estimate from .noise)
     - ``spread_probability``
     - one change in
   * - tt
     - 135.3
     - 3.72e-3
     - 269
   * - ss_cold
     - 108.6
     - 3.65e-4
     - 2739
   * - ff_hot
     - 161.4
     - 1.44e-2
     - 69

The same computation gives 1.19e-4 at 100 uV. The design review's estimates at 165 and 137 uV (1 in 80 and 1 in 350) are 1.25 to 1.4 times lower than these. The computation is checked against a Monte Carlo count in ``tests/test_noise.py`` and against the model's pulse record below.

Spectrum
~~~~~~~~

The command bench ``fft`` sets the model's parameters by the same block runs and runs the model with a sine of 409 cycles in 4096 samples (99.85 kHz), 0.5 V with an amplitude of 0.25 V less 3 LSB, and its noise. ``out`` is sampled every 16 cycles of 16 MHz, as the ADC converts, from 2 us on, and ``analysis/fft.py`` quantises each sample to 10 bits (0.5/1024 V steps from 0.25 V, codes 0 to 1023) and takes an unwindowed FFT. It refuses a record that is not 4096 samples long, a cycle count that is not prime, and a record whose largest bin is not the named one. From the ``.ci/run`` of 2026-12-25 on commit c148733 (model, parameters from the extracted buffer):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``sinad_db`` (stretch row ``model_sinad``, 59 dB min)
     - 58.97
     - 59.99
     - 58.25
   * - ``sfdr_db``
     - 82.2
     - 84.5
     - 82.5
   * - ``enob``
     - 9.50
     - 9.67
     - 9.38
   * - sampled noise, uV rms
     - 136.5
     - 109.5
     - 162.8

The stretch row is missed at tt, by 0.03 dB, and at ff_hot. The estimated noise at ff_hot (161 uV) is above the quantiser's own 141 uV, and the two together allow about 58.3 dB. The row gates nothing. Without noise the same record at tt gives 61.87 dB after the quantiser and 86.2 dB before it, where the largest spur is the second harmonic.

Records outside CI
~~~~~~~~~~~~~~~~~~

``make model-linearity`` and ``make model-pulse`` take the parameters from ``build/model`` (``make model-params`` runs the command above). Both were run once on the parameters of the run above, with the model's tail and bias-line nodes.

``make model-linearity`` sweeps channel 0 of the model in DC over the input range and reads the input level of each code transition of the ideal quantiser. The largest DNL and endpoint INL of the codes are 2.4e-6 and 2.9e-6 LSB at tt, 1.8e-6 and 1.9e-6 LSB at ss_cold and 2.8e-6 and 4.9e-6 LSB at ff_hot, with the model's tail and bias-line nodes. The model's DC path is linear by construction (no leakage and no gain that depends on the level), so the sweep shows no more than that. The circuit's linearity is the ``inl`` bench's.

``make model-pulse`` runs 2,000 full-range changes of the model in random order over eight channels (seed 2027), 40 cycles apart, with its noise (seed 2027). Even channels sit 3 to 4 LSB above the bottom of the range and odd ones 3 to 4 LSB below the top, each at a new random point within a code whenever it connects. ``out`` is taken at 6, 22 and 38 cycles after each change, as the pulse bench converts, without the sampler's own charge sharing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - changes with codes spread over 2 LSB or more
     - 8 (0.40%)
     - 0
     - 35 (1.75%)
   * - ``spread_probability`` at the same noise
     - 0.37%
     - 0.04%
     - 1.44%
   * - largest spread, LSB
     - 2
     - 1
     - 2

The counts agree with the probability within their statistics (about 7, 0.7 and 29 changes expected). With this noise the model spreads its codes over 2 LSB in about 1 change in 250 at tt and 1 in 57 at ff_hot, as finding 13 of the design review foresaw, while the noiseless transistor pulse bench keeps every change within 1 LSB.

Planted compensation fault
~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/compensation.patch`` draws the compensation capacitor with 16 units in place of 4, in the schematic (``CC5`` to ``CC16``) and in ``layout/buffer.tcl`` alike. In a scratch copy with the patch, ``signoff extract signoff/buffer.toml bruinputmux_buffer`` matched, and with the schematic patched but the layout left at 4 units it failed on ``XCC1``. The figures below come from ``signoff run signoff/bruinputmux.toml --only faults -j 2``, which ran the model bench on the patched copy (extracted faulted buffer) and passed both faults of the configuration in 1262 s.

.. list-table::
   :header-rows: 1

   * - Figure, faulted buffer
     - tt
     - ss_cold
     - ff_hot
   * - first stage ``ugf``, MHz (unfaulted in parentheses)
     - 4.23 (16.52)
     - 3.38 (13.24)
     - 5.41 (21.05)
   * - slew rate up, V/us
     - 2.84
     - 1.97
     - 3.99
   * - transistors up / down, ns
     - 461.0 / 457.9
     - 599.0 / 599.0
     - 344.8 / 345.6
   * - model up / down, ns
     - 475.3 / 479.4
     - 620.5 / 622.6
     - 358.0 / 358.1
   * - ``settling_error_pct``
     - 4.7
     - 3.9
     - 3.8

``model_settling_time`` fails at every corner (358 to 623 ns against 250 ns), through the fitted unity-gain frequency, which falls 3.9 times. The model still agrees with the transistors within 4.7% on the faulted buffer.

Those figures predate the tail and bias-line nodes. With them, on the buffer with the slew boost (attempt 4 under "Precharge error after an overload", not kept), the model bench on a copy of the tree with the patch applied (``make netlists layout``, then ``signoff sim signoff/bruinputmux.toml model --corner tt``, faulted buffer extracted) gives a first-stage ``ugf`` of 4.33 MHz and model settling of 475.1 ns up and 469.2 ns down, so ``model_settling_time`` fails at tt. The transistors settle at 450.1 ns up but 266.4 ns down, where the boost drives the large capacitor on falling errors and the model's saturating first stage does not follow it, so ``model_settling`` (76.1%) fails as well. In the ``.ci/run`` of 2026-12-25 on commit c148733, with this model and this buffer, ``model_settling_time`` reads 359 to 620 ns on the faulted buffer, so the fault is caught at every corner.

Model failures met
~~~~~~~~~~~~~~~~~~

Model settled too early on the way down
   The first model's follower had a dominant and a second pole fitted to the loop's crossing and phase margin. It settled within 4% at tt but missed the transistors by 17% at ss_cold and 15% at ff_hot on the way down. The transistor follower's response to a 20 mV step has a slow part of about 45% of the step with a time constant near 19 ns at ss_cold, which two poles cannot give. The follower now has a zero and a third pole and is fitted to that step response.

Model transient stalled
   With the zero written as the first stage's current in a resistive term, the trapezoidal method took steps of about 10 ps and a change did not finish in 10 minutes. The zero is now the derivative of the first stage's node inside the second stage's charge term, which gives the same response in normal steps.

Charge at connect shared differently
   Without the switch's channel charge, ``muxo`` jumped 104 mV on the way up and 143 mV on the way down at ff_hot at connect, against 141 and 80 mV on the transistors. The channel charge taken from both sides as the switch closes (17 to 19 fF of control capacitance) now raises ``muxo`` at every connect, which enlarges the jump up and shrinks the jump down. A tail that follows ``muxo`` a few nanoseconds late, sized from the charge drawn by 0.25 V steps at the buffer's input, was tried as well and moved the errors to 13 to 27%, so it was left out.

Pulse record stopped at 1.99 ms
   ``make model-pulse`` stopped with "timestep too small" at a switch edge that fell on a step of the noise source. The two PWL breakpoints differed by a rounding error. Times are now written in whole femtoseconds, and the noise steps sit a quarter cycle off the clock edges.

Model missed the tail after the series switch and the clamped buffer
   With the series channel switch and the buffer's clamps and fast start, ``settling_error_pct`` rose to 1.4, 24.5 and 31.1% (tt, ss_cold, ff_hot), the transistors settling later than the model at ss_cold up and ff_hot down. Each block was then simulated alone at ss_cold and ff_hot, with the extracted buffer and its sampling load driven by the ``muxo`` waveform of the transistor run. That block follows the transistor ``out`` within 3 ns of settling time, while the model's follower on the same waveform settled at 84.2 ns against 112.4 ns at ss_cold up and within 4.2% in the three other cases. Removing ``MCLAMP``, ``MCLST`` or the 0.24 pF of tail wiring capacitance from the extracted buffer moved its settling by less than 2 ns and its input charge by less than 2 fC, so the clamps are not the cause. Two causes were found. The channel switch closing with both sides held at a level gives each side 3 to 5 times the charge that the model took from the control capacitance (18.7 and 9.7 fC on the pin and ``muxo`` sides at ss_cold and 0.75 V, against 3.5 fC each), because the middle node, held at 1.09 V off at ss_cold and 1.60 V at ff_hot, empties into both sides, so ``muxo`` jumped 17 to 31 mV further in the transistors. In the follower, the mirror node swings 24 mV in the 20 mV step and recovers with a time constant near 19 ns at ss_cold, which is the slow part of the step response. After a 0.25 V step from 0.5 V the transistors slew until about 70 mV of error and then close faster than the model fitted on the 20 mV step alone, so at ss_cold up they follow the overshoot of ``muxo`` and the model did not. The switch now gives each side its measured charge, and the follower is fitted on its 20 mV and 0.25 V steps together with slewing. The errors are now 1.9, 9.1 and 30.4%.

Model settled early on the way down at ff_hot
   At ff_hot down the model settles at 68.1 ns against 97.8 ns. On the transistor ``muxo`` waveform the model's follower gives 101.7 ns, so the input is the cause. Between 30 and 60 ns after connect the transistors' ``muxo`` lies 0.6 to 0.9 mV below the model's, and in the block run the follower's input takes back about 16 fC between 10 and 60 ns against 11 fC in the model, as its pair returns to balance. The extra charge comes from neither clamp nor the tail's wiring capacitance. With ``c_gate`` set to 1.1 pF by hand in place of the measured 0.74 pF the model gives 96.6 ns, but no block measurement supports that value. A least-squares fit of the model's gate charge to the follower's input charge in the 0.25 V steps gives 0.54 to 0.66 pF, so the larger value is not used and the row stays missed at ff_hot. On the buffer with the slew boost, ``signoff sim signoff/bruinputmux.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/model_1`` gave 0.7, 4.6 and 30.4%, ff_hot down at 69.3 ns against 99.6 ns. In a scratch run of the extracted buffer and its sampling load driven by that run's transistor ``muxo`` at ff_hot down, the input took back 13.2 fC between 10 and 60 ns against 7.0 fC for the model's follower on the same waveform. The notes below are the attempts that followed.

Gate charge from the first stage's current split (tried)
   The tail of the earlier model was set from the first stage's split s = tanh(error / v_lin), with a square-law half on each side: the mean of ``inp + v_ov sqrt(1 - s)`` and ``out + v_ov sqrt(1 + s)`` weighted by each half's share, which keeps the gate capacitance with ``inn`` held at ``c_gate`` / 2. ``v_ov`` came from the open-loop pair's source swept against its held gate (0.099 V at ff_hot, scratch deck). The model deck alone at ff_hot then settled down at 68.6 ns (31.1%), no closer. In that sweep the transistors' source sits 14 and 26 mV above its balance at 30 and 60 mV of error where the earlier tail gave 12 and 23 mV, so the static shape of the gate charge was not what was missing.

Tail lagging its gates (fixed)
   In the scratch run driven by the transistor ``muxo`` at ff_hot down, the pair's source rose 41 mV above its balance 5 ns after connect, at 70 mV of error where the DC sweep gives 29 mV, and the input's gate charge (its charge less ``c_input`` times its swing) reached -30 fC against -20 fC in the model. The kit's device currents in that run show why: the two halves carried 88.6 uA against the tail's 77.9 uA. The source node, with the pair's n-well tied to it, holds about 0.8 pF, and as it follows the input down at 13 V/us it discharges through the conducting half, whose overdrive rises with that current. The tail is now a node with that capacitance (``tau_tail``, 0.80 ns at ff_hot, from the ac response). This alone, with the measured ``v_ov`` and ``tau_tail`` and no bias node, gave 88.8 ns down at ff_hot in the model deck (10.8%).

Tail current raised while the bias line recovers (fixed)
   In the same run the tail current rose from 77.2 uA before connect to 78.8 uA at 30 ns and fell back towards its final 76.7 uA with a time constant near 200 ns, as ``vbp``, pulled down 1.4 mV by the swing of the tail and the output, recovered through its filter. The source stayed 1.4 mV above its balance at 100 ns, long after the error had closed, and the input went on taking charge back. The follower's ac response shows it too: the source against the mean of its gates goes from -2.94% of its motion at 10 kHz to -3.53% at 3 MHz with a corner near 180 ns. The ``bias`` node carries it. With both changes, ``signoff sim signoff/bruinputmux.toml model --corner ff_hot --out build/model_ff1`` gave 96.1 ns down and 97.6 ns up at ff_hot (3.5%), and the three corners gave 8.3, 8.0 and 3.5% on that buffer and give 7.0, 6.7 and 2.9% on this one (tables above). The transistor ``muxo`` at tt down then lies within 0.12 mV of the model's from 60 ns on.

High-pass node gave a wrong response
   With the bias line's swing written on its own node as ``I(bias) <+ V(bias) + ddt(tau_bias * (V(bias) - V(tail)))``, the compiled model (OpenVAF, run by ngspice) settled in 182 ns at ff_hot, the same with ``bias_coupling`` and ``tau_tail`` at zero, when the node feeds nothing. Without the node's term in the tail current, or without the tail's capacitance term, it settled as expected. The node now follows the tail's level, ``I(bias) <+ V(bias) - V(tail) + ddt(tau_bias * V(bias))``, and the swing is their difference, which gives the response of the fit. ``tests/test_channel.py`` simulates the compiled model's ac response of ``tail`` against the fitted function, and fails with the coupling's sign changed or the tail's capacitance halved.

Follower fitted with its tail weighted (tried)
   To bring the follower's last millivolt closer, the step fit was tried with each point weighted by 1 / (its distance from the final value + a floor of 0.2, 0.5 or 2% of the step), on the block runs of the three-corner run. In the model deck alone, ss_cold up then settled at 79 to 80 ns against 117.3 ns (32 to 33%) with every floor, and ff_hot down at 68.0, 89.4 and 93.2 ns, while tt came to 2.0 to 2.9%. The fit stays unweighted.

``muxo`` capacitance linear in voltage (tried)
   The mux capacitance falls with the level by 68, 88 and 61 fF/V (tt, ss_cold, ff_hot, the same block runs), and the model takes it constant at 0.5 V. With the slope added, the model deck alone gave 6.2, 9.4 and 3.2%: tt came closer and ss_cold went further, both within the follower's own error above, so the capacitance stays constant.

Not run: the model with mismatch, the model at the crossing corners, the model's pulse record against a transistor pulse run with the sampler's charge sharing, and the table of the planted compensation fault above with this model.

Sequencer flow
--------------

The sequencer goes through the stock OpenROAD flow (ORFS in ``$FLOW_HOME``) on sky130hd. ``flow/config.mk`` and ``flow/constraint.sdc`` configure it, and ``flow/run`` runs it from scratch in ``build/flow`` and prints the figures that ``analysis/flow.py`` reads from the flow's own reports. ``make all`` runs the same script on the same configuration in ``build/routed`` (``flow/run build/routed``), and ``flow/spice_netlist.py`` turns the routed netlist ``6_final.v``, with its clock tree and hold buffers, into ``build/bruinputmux_sequencer.spice``, a subcircuit of the kit's cells that the ``supply`` and ``gatewake`` benches simulate. The routed netlist lists its ports in alphabetical order, so the script takes the subcircuit's order from the Makefile and refuses a netlist whose ports differ from it. The wires' parasitics are not in the subcircuit.

The flow times the Liberty corners ``ss_100C_1v60`` (slow) and ``ff_n40C_1v95`` (fast), with a 5% late and early derate set in the SDC and a hold margin of 0.1 ns in repair. The kit has no fast library at 1.98 V, so the fast corner stops at 1.95 V. ``pd`` is a false path, since it clears every flop and the clock gate's enable directly and its release is retimed by the synchroniser. ``clk`` is placed at the middle of the west edge. Before global placement the clock gate (``sky130_fd_sc_hd__dlclkp_1``) is fixed on the first free site of the row nearest the pin, and the ``clk`` net is marked dont_touch. The clock tree is built from the gate's output net alone (``-clk_nets``). After the tree and after the final report, ``check_clock_gate`` stops the flow unless the gate's ``CLK`` pin is the only load of ``clk`` and lies within 20 um of the pin. On the final database, with a ``clkbuf_2`` inserted by hand between the pin and the gate, the check fails with "clk drives clk_extra_buffer/A, not the clock gate". The dont_touch mark also refuses that edit until it is cleared.

.. list-table:: Flow results (``signoff sim signoff/bruinputmux.toml flow --corner tt``)
   :header-rows: 1

   * - Figure
     - Limit
     - slow
     - fast
   * - Setup slack, ns
     - 0 min
     - 16.42
     - 17.88
   * - Hold slack, ns
     - 0 min
     - 0.670
     - 0.203
   * - Detailed-route DRC errors
     - 0 max
     - 0
     -
   * - Antenna violations, nets
     - 0 max
     - 0
     -

The flow took 68 s of wall time on two cores. In the ``.ci/run`` of 2026-12-25 (commit 92703f5) the same bench gave setup slacks of 16.43 and 17.88 ns, hold slacks of 0.682 and 0.208 ns, no DRC errors and no antenna violations, in 71 s. The clock gate sits 8.8 um from the pin. The routed block of that run had 19 hold buffers and 5 clock buffers that the synthesised netlist (124 cells, 30 flops) does not have; the build of ``make all`` on 2026-12-25 has 153 cells on a die of 80 by 80 um (1688 um2 of cells), among them 17 hold buffers (``clkdlybuf4s15_1``) and a clock tree of three ``clkbuf_16`` and a ``bufinv_16``. The synthesised netlist also passed the sequencer's directed timing test in Icarus with the kit's Verilog models at zero delay, in a run outside CI.

Placement stopped on the clock gate
   Global placement stopped with RSZ-3006 ("Failed to insert buffer before loads for net icg.enable") because the clock gate instance was marked dont_touch along with the ``clk`` net, and timing-driven placement could not buffer the gate's enable. Only the net is marked now. The gate is fixed in place, so placement cannot move it, and resizing could at most swap it for another ``dlclkp``, which the check accepts.

Stock flow stopped under a parallel make
   ``make all -j4`` stopped in the stock flow with "No rule to make target ... 2_1_floorplan.sdc", because the flow's own steps ran in parallel under the parent's job server. ``flow/run`` now runs the stock flow with ``-j1``, and the Makefile builds ``build/routed`` by calling ``flow/run build/routed``, so the flow bench and the build share one invocation. ``make all -j4`` then built ``build/routed`` in 72 s, with the same subcircuit as before, and ``make flow -j4`` ran to the end.

Wake-up counter skipped on the kit's cells
   In the first gate-level wake-up run every wake-up failed, with ``en_buf`` 28 cycles after ``en_bias`` instead of 32. The counter went from 10 to 15 and from 2 to 7. The synthesised netlist has no clock tree, so ``dlclkp_1`` drives all 30 flops and its output rises in 0.65 ns. At ngspice's default ``reltol`` of 1e-3 the steps across that edge were about 0.3 ns, and the third counter bit took the new value of the first. At ``reltol=1e-4`` the same netlist counts correctly, so ``supply`` and ``gatewake`` set it and cap the step at 10 ns. The benches now simulate the routed netlist, with its clock tree and hold buffers. At the default ``reltol`` it failed all three wake-ups of ``gatewake`` at tt as well (``en_buf`` 18, 14 and 6 cycles after ``en_bias``, ``signoff sim signoff/bruinputmux.toml gatewake --corner tt``, 7.4 minutes), and at ``reltol=1e-4`` it passed all three (18.6 minutes), so the option stays.

Gate-level benches are slow
   Each microsecond of clocked logic costs about 40 s of ngspice time, because the 1,513 transistors of the kit's cells are evaluated about 4 times per step and every clock edge needs tens of steps. ``supply`` took 10.6 minutes at tt and ``gatewake`` 41.7 minutes at tt on the synthesised netlist. With the RTL in d_cosim, the 10 us of ``wakeup`` take 27 s. ``gatewake`` had seven wake-ups, with ``pd`` released from -200 to +200 ps of a clock edge. It then kept the three nearest the edge, -10, 0 and +10 ps, and on the routed netlist ``supply`` took 9.5 minutes at ff_hot and ``gatewake`` 18.6 minutes at tt, 23 to 27 minutes a corner in CI beside the other benches. Each wake-up is now a run of its own (``at = {pd_offset_ps = [-10, 0, 10]}``), simulated only until a cycle after ``ready`` rises, when ``pd`` returns, and ``supply`` simulates each window for 16 cycles. A wake-up run took 8.2 minutes at tt with the three running at once, and ``supply`` 10.6 minutes at tt.

Logic current in the supply figures
   ``supply`` gives the sequencer its own source. Its figures are below, first on the synthesised netlist (``signoff sim``, before the benches took the routed one) and then on the routed netlist from the ``.ci/run`` of 2026-12-25 on commit 92703f5 (buffer and bias extracted in both). ``active_ua`` counts the sequencer too, so it reads 267.5 uA at ff_hot, where no row applies. The routed netlist's clock tree and hold buffers add about 6 uA at 16 MHz. The kit's cell netlists give their transistors no junction areas, so the sequencer's junction leakage is not counted.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, synthesised
        - ff_hot, synthesised
        - tt, routed
        - ff_hot, routed
      * - Active, macro, uA
        - 196.56
        - 253.53
        - 196.56
        - 253.53
      * - Active, sequencer, uA
        - 5.65
        - 8.25
        - 11.52
        - 14.02
      * - Power-down with the clock stopped, macro and sequencer, uA
        - 0.0010 and 0.0017
        - 0.0048 and 0.0141
        - 0.0010 and 0.0022
        - 0.0048 and 0.0217
      * - Power-down with the clock running, macro and sequencer, uA
        - 0.0002 and 0.1192
        - 0.0065 and 0.1775
        - 0.0002 and 0.1197
        - 0.0065 and 0.1851
      * - ``powerdown_ua``, the larger total, uA (1 max at ff_hot)
        - 0.119
        - 0.184
        - 0.120
        - 0.192

   With the clock running in power-down, the sequencer's current is the clock gate's own input switching at 16 MHz, because the gate holds every flop's clock still.

Overload and the channel switch
-------------------------------

A channel whose source lies beyond a rail must neither leave a memory in the buffer nor reach ``muxo`` while it is off. Three parts serve this: a channel switch that holds off with its pin 0.3 V beyond either rail, an input clamp in the buffer that keeps its loop linear above the range, and a clamp on ``stage1`` for inputs below ground.

The channel switch is two transmission gates in series. While it is off, a follower holds their middle node ``mid`` a threshold below ``vdd``, so the muxo-side nfet sees a negative gate-source voltage whatever the pin does, and the follower feeds the microamps that a pin below ground draws through the pin-side nfet. A pin above the supply drives the pin-side pfet into ``mid``, where the muxo-side pfet, its gate at ``vdd``, stays off. A dummy on ``muxo`` takes back the charge that the muxo-side nfet releases as it opens.

.. list-table:: Channel switch (``bruinputmux_tgate``)
   :header-rows: 1

   * - Device
     - Size (W/L, um)
     - Function
   * - ``M1``, ``M2``
     - 12/0.3 nfet_01v8_lvt, 1/0.3 pfet_01v8
     - pin-side gate
   * - ``M5``, ``M6``
     - 14/0.3 nfet_01v8_lvt, 1/0.3 pfet_01v8
     - muxo-side gate
   * - ``M7``
     - 0.42/1 nfet_01v8, gate ``en_n``
     - follower that holds ``mid`` while off
   * - ``M8``
     - 9/0.3 nfet_01v8_lvt, gate ``en_n``
     - dummy on ``muxo``
   * - ``M3``, ``M4``
     - 2/0.15, 1/0.15
     - inverter for the pfets and the dummy

In the buffer, ``MCLAMP`` (pfet_01v8_lvt, 25/0.8 in two fingers of the pair's size, in the pair's well) sits beside ``MINP`` from ``tail`` to ``foldp`` with its gate at ``vclamp``. Above ``vclamp`` it carries the current that ``MINP`` gives up, so the loop stays linear, ``out`` rests 0.15 to 0.23 V above ``vclamp`` (1.33, 1.15 and 1.49 V at tt, ss_cold and ff_hot), and ``stage1``, the folds and the bias lines stay near their operating points. ``vclamp`` is the current of ``MCLREF`` (pfet_01v8 10/1, a mirror of ``vbp`` twice ``MSRCC``) in ``RCL`` (res_high_po 0.35 by 220 um): 1.00, 1.14 and 1.26 V at ss_cold, tt and ff_hot, with 4.3, 5.2 and 6.3 uA. ``MCLREF`` is off with ``vbp`` in power-down (2 fA at ff_hot). ``MCLST`` (nfet_01v8 1/1, from ``stage1`` to ``out``, diode-connected) keeps ``stage1`` within a threshold of ``out`` when the input is below ground. The three parts add 5.2 uA at tt, and the macro and sequencer draw 211.3 uA there (``supply`` in the ``.ci/run`` of 2026-12-25 on commit c148733, buffer extracted).

The ``overload`` bench runs two macros on the same sequencer. In ``xdut``, channel 0 converts 0.5 V while channel 1 steps from 0.25 V to vdd + 0.3 V, which gives the shift at the top rail. ``xlow`` is the same except for channel 3, which sits at -0.3 V from the operating point on and is never connected, so its output against ``xdut``'s before the step is the shift at the bottom rail. Channel 1 is then connected for 5 us, at vdd + 0.3 V in ``xdut`` and at 0.05 V in ``xlow``, and both change to channel 2 (0.25 V in ``xdut``, 0.75 V in ``xlow``). Settling, the error as ``ready`` rises and ``muxo - vpre`` are measured as in ``settle``, and the worse of the two changes is printed.

.. list-table:: ``overload`` and ``settle`` at the three corners (``signoff sim ... --schematic``)
   :header-rows: 1

   * - Figure
     - Limit
     - landed circuit, tt / ss_cold / ff_hot
     - this design, tt / ss_cold / ff_hot
   * - ``overload.settling_ns`` (top / bottom change)
     - 250 max
     - 133.1 / 165.2 / 146.7 (bottom 51.4 / 88.0 / 79.8)
     - 86.0 / 106.9 / 87.8 (top 86.0 / 106.9 / 70.8)
   * - ``overload.ready_error_mv``
     - 0.24 max
     - 0.147 / 0.170 / 0.145
     - 0.070 / 0.138 / 0.037
   * - ``overload.precharge_error_mv`` (top / bottom change)
     - -10 to 10
     - -23.4 / 0.85 / -107.2 (bottom -0.94 / 78.0 / -109.5)
     - -23.5 / -23.6 / -15.8 (bottom 6.3 / 16.1 / 2.2)
   * - ``overload.shift_mv`` (top / bottom rail)
     - -0.24 to 0.24
     - 0.0006 / -0.000004 / 0.027 (bottom -2.16 / -0.084 / -10.32)
     - -0.0000013 / -0.000017 / -0.0000015 (bottom below 0.00000001)
   * - ``settle.settling_ns``
     - 250 max
     - 81.1 / 112.3 / 75.2
     - 90.0 / 116.0 / 87.0
   * - ``settle.precharge_error_mv``
     - -10 to 10
     - 3.64 / 6.48 / 1.60
     - -1.61 / -3.23 / 0.69

The landed circuit's figures come from the same bench with the landed buffer and switch netlists in the run deck. Settling after an overload now takes no longer than an ordinary change, within 1%, at every corner, and the error as ``ready`` rises stays within 0.14 mV. The precharge error after an overload is still missed (below). With the same runs, ``inl`` gives 0.0036, 0.0032 and 0.0067 mV, ``pulse`` a code spread of 0 and hold spreads of 0.029, 0.071 and 0.012 LSB, ``stability`` 78.3, 84.6 and 71.3 degrees (unchanged), ``noise`` 129.5, 103.6 and 155.2 uV (132.0, 105.5 and 158.7 uV for the landed schematic), ``switch`` an on-resistance of 1576 Ohm at 0.80 V at ss_cold with a ratio of 1.65, an off current of 0.013 nA at ff_hot, 0.65 pF at the pin and 0.43 pF on ``muxo`` (0.16 pF before, the dummies being most of the rise), and ``chanoffset`` 0.042 mV at ff_hot (0.020 mV before). ``model --corner tt --schematic`` gives a settling error of 12.9% (29.1% for the landed schematic, where the row is judged on the extracted buffer).

Pin below -0.1 V stopped ngspice
   With a channel's source stepped from 0.25 to -0.3 V, the run stopped with "timestep too small, trouble with node in1" as the pin passed -0.1 V, at every corner and with 10 or 100 ns edges. In a deck with a single diode_pw2nd_05v5 of the pad's size it stops there too, but not with area or perimeter alone. Above fcs times php (0.1 V forward) ngspice 45 computes the level-3 sidewall charge with the bottom junction's coefficient, so the charge steps and no time step converges. A connect also pulls a pin at -0.3 V up through that point (``muxo`` is precharged to 0.5 V). The bench therefore holds the pin below ground from the operating point on and never connects it, and the bottom-rail recovery runs from a channel at 0.05 V. The recovery from a channel at -0.3 V was simulated on the buffer alone (below).

Opening switch kicked the pin through -0.1 V
   With the bottom channel at 0 V and a 16 um pin-side nfet, the bench stopped at ss_cold and ff_hot at the opening edge. The pin-side device's charge dips the pad's core node by 0.10 to 0.13 V for a moment. The pin-side device is now 12 um and the channel 0.05 V, which leaves the core node at -0.037, -0.027 and -0.051 V at tt, ss_cold and ff_hot in a deck of one pad and switch.

Middle node held at ground leaked into muxo
   With ``mid`` shunted to vss, the muxo-side nfet_01v8_lvt (12/0.3) sits at a gate-source voltage of zero while off and carries 0.35 nA at ff_hot with 0.75 V on ``muxo``, 3.5 times the ``switch_off`` row. ``mid`` is now held high.

Shunt leaked while the switch was on
   A 0.5/0.15 pfet holding ``mid`` at vdd gave ``switch.dleak_na`` of 2.38 nA at ff_hot, because it leaks into the signal path while on. At 0.42/1 it gave 0.0084 nA.

Series switch kicked muxo twice as hard
   Opening the series switch moved a floating 1.5 pF ``muxo`` by -38 mV at 0.25 V (tt), against -17 mV for the landed switch, because the small middle node sends most of the muxo-side device's charge to ``muxo``. ``settle`` read a precharge error of 9.34 mV at ss_cold. The dummy ``M8`` (9 um, about two thirds of ``M5``) brings the kick to -14.7 mV and the precharge error to -3.23 mV at ss_cold.

Middle node at vdd slowed the change up
   A pfet holding ``mid`` at vdd dumped its charge on ``muxo`` and the pin at connect, and the change up settled in 83.8 ns at tt (66.7 ns with no shunt, 52.1 ns for the landed switch). The follower holds ``mid`` a threshold lower, and the change up settles in 64.5 ns. The change down, 90.0 ns against 81.1 ns before, pays for the switch's higher on-resistance and the dummies on ``muxo``.

Clamp level against INL
   ``MCLAMP``'s leakage near a 0.75 V input bends the top of the range. On the buffer alone (operating points from 0.25 to 0.75 V, endpoint INL), a 10 um clamp at 0.89, 0.79 and 0.98 V gave 114, 609 and 35 uV at tt, ss_cold and ff_hot, against 1.9, 7.2 and 10.0 uV without a clamp. At 1.14, 1.00 and 1.26 V (30 um) it gave 1.5, 4.3 and 10.1 uV, so ``RCL`` went to 220 um.

Precharge error after an overload
   Four designs were simulated with the ``overload`` bench (the first two with a 16 um series switch and the bottom channel at 0.1 V, in copies of the bench's run deck):

   #. Clamp at 1.14, 1.00 and 1.26 V (this design): -23.5, -23.6 and -15.8 mV at tt, ss_cold and ff_hot on the schematic. With the buffer extracted, ``signoff sim signoff/bruinputmux.toml overload --corner tt,ss_cold,ff_hot`` gives -27.6, -29.9 and -18.3 mV after the top change and 8.1, 40.9 and 2.9 mV after the bottom one.
   #. Clamp at 0.99, 0.87 and 1.09 V (``RCL`` 190 um, 30 um clamp), output resting at 1.17, 1.01 and 1.30 V: -26.9, -28.5 and -15.5 mV, with 313 uV of INL on the buffer alone at ss_cold. Rejected.
   #. Clamp at 0.79, 0.70 and 0.87 V (``RCL`` 150 um, 100 um clamp), output resting at 0.86, 0.76 and 0.95 V: -10.0, -10.2 and -6.4 mV, but the clamp then bends the range itself (6.5, 21.9 and 2.3 mV of INL on the buffer alone). Rejected.
   #. A slew boost. A small comparator pair on ``inp`` and ``inn`` (pfet_01v8_lvt 12.5/0.8, with a copy of ``MCLAMP``) on a tail from ``vbp`` drives two diodes past sinks from ``vcn`` that take 62% and 75% of its tail, so neither side acts in an ordinary change. A large falling error pushes current into ``zero`` through a 40/0.35 pfet, and a large rising one pulls ``zero`` down and pushes into ``out`` through a 30/0.35 pfet. On the schematic the precharge error was -0.2/3.3, -0.8/3.5 and 0.1/1.4 mV (top/bottom change at tt, ss_cold and ff_hot). The first layout gave -44.7/7.3, -30.2/42.3 and 29.0/2.6 mV (note "Boost nets coupled along full-height spines" below). With that fixed and the comparator at four times its current (a tail of a sixth of ``MTAIL``), the extracted buffer gave -1.0/7.6, -20.5/39.7 and 1.0/2.4 mV, with overload settling of 122, 151 and 108 ns against 113, 114 and 104 ns without the boost. At ss_cold the bottom change is not helped at all: ``boost_n`` peaks at 0.32 V, below the threshold of the rise mirror, while the comparator's tail climbs with ``out`` to within 0.35 V of the 1.62 V supply, where its current source leaves saturation (seen in the node voltages, not isolated in a run of its own). The boost was not kept, because the row stays missed at ss_cold by the same margin, settling after an overload at ss_cold is 29% slower than an ordinary change, and it adds 16 uA and 26 devices.

   After ``pre`` falls, the floating ``muxo`` follows the tail through the pair's gate capacitance, by about half to 0.85 of what the output still moves, so the output must be within about 10 mV of ``vpre`` when ``pre`` falls. From 1.0 V it needs 80 ns to get there at ss_cold, and 57 ns even from 0.75 V. When ``MINN`` turns off, the idle fold's poly sink feeds the cascode only 25 uA at ss_cold, which slews the output at about 9 V/us. After the bottom change from 0.05 V the output must rise 0.45 V into the 2 pF sampling capacitor, which the output stage's load current does at about 7 V/us at ss_cold on the extracted buffer. The architecture's budget of 12.5 V/us for this recovery needs more current in the folds and the output stage, a change to the buffer's core and its noise, so the row stays on the pending list.

Boost nets coupled along full-height spines
   The slew boost's first layout gave a precharge error of -44.7 mV at tt, against -0.2 mV on the schematic. Every metal3 spine ran the full height of the cell, and the boost's four nets sat side by side at the right of the spine list, next to ``vclamp``. Extraction gave each 86 to 96 fF, with 31 fF between ``boost_p`` and ``boost_n``, 28 fF between the push and rise gates and 17 fF from ``boost_p`` to ``vclamp``. In copies of the schematic run, the couplings alone moved the error to 18.1 mV and the loads alone to -23.3 mV, because ``boost_p`` then rose in 40 ns instead of 8 ns and the push came late and overshot. In the boost's layout each spine was then cut to run only between the rows that it joins, and a port's spine on to its label, which left the boost's nets at 35 to 49 fF. That layout is not in the project (attempt 4 above).

Attempts written into the row itself
   The first CI run with the four attempts written as text into the row's ``out_of_reach`` list reported the row as an error ("there is no file input clamp at ..."), because ``out_of_reach`` names the files that hold the records of attempts. The attempts stay in this section, and the row stays on ``signoff/pending`` with its figures.

Input below ground saturated stage1
   On the buffer alone, driven from an ideal source that steps to 0.5 V, ``stage1`` rises to vdd at a -0.3 V input, and the output needs 154, 192 and 114 ns to come within 10 mV at tt, ss_cold and ff_hot, against 40, 52 and 31 ns from 0.25 V. With ``MCLST`` it needs 94, 121 and 64 ns. Its leakage at ff_hot raises the output by 22 uV at a 0.25 V input, which is why ``chanoffset`` reads 0.042 mV there. Wider or longer clamps were weaker or leaked more (1/2: 106 ns at tt and 17 uV). The bench cannot connect a channel below -0.1 V, so this case has no row.

Not run: the crossings and mismatch sweeps with the clamps.

Fast start and wake-up timing
-----------------------------

The buffer's bias lines start from their power-down clamps: ``vbp`` at vdd behind the filter resistor ``RF`` (about 45 kOhm) and ``CF1`` to ``CF4`` (3.2 pF), ``vcn`` at vss on ``CVCN`` (1.8 pF) fed by ``MSRCC`` (about 2.2 uA), and ``vcp`` at vdd on ``CVCP`` (1.8 pF) pulled down by ``MSRCP`` (about 5 uA). Without help they reached their bands (below) 1.07 to 1.64 us (``vbp``), 1.42 to 2.28 us (``vcn``) and 1.19 to 1.92 us (``vcp``) after ``en_buf``, in ``wakeup`` at the three corners on the schematic, and wake-up took 4.35, 4.38 and 4.37 us at tt, ss_cold and ff_hot.

While the buffer input ``fast`` is high, each line gets a fast start that ends at the line's own operating point, so nothing is left to undo when ``fast`` falls. The devices are drawn at y between 1400 and 1700 in ``xschem/bruinputmux_buffer.sch``.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size (W/L, um)
     - Action while ``fast`` is high
   * - ``MFBYP``
     - nfet 1/0.15
     - Shorts ``RF``, so that the reference diode ``MREF`` holds ``vbp`` directly. A pfet switch stops conducting at ss_cold, where ``vbp`` ends at 0.41 V.
   * - ``MFKBP``, ``MFKBPS``
     - pfet_01v8_lvt 2/0.5, nfet 1/0.15
     - Pulls ``vbp`` toward vss while ``vcn`` is still low. Its gate is ``vcn``, so it turns itself off as ``vcn`` rises. At the operating point its source is at most 0.13 V above its gate (ff_hot), below its threshold.
   * - ``MFSRC``, ``MFGATE``, ``MFGOFF``
     - pfet 20/1 in four fingers, nfet 0.42/0.15, pfet 0.42/0.15
     - Four times ``MSRCC`` into ``vcn``. Its gate is switched between ``vbp`` and vdd rather than its source, so the charge that it releases as it turns off does not land on ``vbp``.
   * - ``MFCN``, ``MFCNS``
     - nfet 5.6/5 in four fingers, nfet 8/0.15
     - Four times ``MCN``, so the ``vcn`` branch runs at five times its current with the same operating point and a fifth of its time constant. The wide switch keeps its drop near 1 mV.
   * - ``MFKCP``, ``MFSNKS``
     - pfet_01v8_lvt 2/0.5, nfet 8/0.15
     - Pulls ``vcp`` toward vss until ``vcn`` rises, as ``MFKBP`` does for ``vbp``.
   * - ``MFSNK``, ``MFCPT``, ``MFCP``, ``MFCPS``
     - nfet 16/4 in two fingers, pfet_01v8_lvt 3/8 and 5/0.5, nfet 1/0.15
     - A copy of ``MSRCP`` and of the ``MCPT``/``MCP`` stack, which doubles the ``vcp`` branch at the same operating point.

With ``fast`` low every switch is open and ``MFSRC``'s gate is at vdd. In power-down the lines are clamped and ``fast`` is low, so nothing of the fast start conducts. The sequencer raises ``fast`` with ``en_buf`` and clears both asynchronously in power-down. In a scratch deck of the bias cell and the buffer alone with ``en`` and ``fast`` low (``run.sp`` of the bench as the base, ff_hot), the two cells draw 2.52 nA against 2.41 nA before the change. The lines' final values in ``wakeup`` lie within 0.06 mV of those of the circuit without the fast start (``vcp`` at ff_hot).

A line has started once it stays within its band around its value at the end of the record. The bands are 2 mV for ``vbp``, 4 mV for ``vcn`` and 20 mV for ``vcp``, so that each line moves the output by a tenth of the 0.24 mV tolerance or less. The sensitivities come from a scratch deck of the buffer as a follower at 0.5 V with its bias cell, with currents of 0.2 to 4 uA stepped into each line at the three corners: 11.3 uV of output per mV of ``vbp`` (ff_hot), 5.3 uV per mV of ``vcn`` (ss_cold) and up to 0.9 uV per mV of ``vcp`` (ff_hot, 136 mV step). ``wakeup`` prints each line's slewing (against its value as ``fast`` falls), its start and its distance from its final value at the clock edge that ends the buffer's wait.

The waits follow from these runs, in whole cycles of 62.5 ns. The bias wait is twice the bias cell's start from ``en_bias``, 0.422 us at ss_cold on the extracted cell (``signoff sim signoff/bruinputmux.toml startup --corner tt,ss_cold,ff_hot``; 0.276 us on its schematic), so 14 cycles. With ``fast`` held for the whole buffer wait, the lines slewed in 0.215, 0.431 and 0.182 us (``vbp``), 0.312, 0.558 and 0.217 us (``vcn``) and 0.368, 0.647 and 0.195 us (``vcp``) at tt, ss_cold and ff_hot. The window is 9 cycles (0.5625 us), which covers the slewing of ``vbp`` and ``vcn`` at every corner. ``vcp``, whose band is the widest, needs 85 ns more at ss_cold and finishes on ``MSRCP`` alone. With that window the slowest line started at 0.667 us on the schematic (``vcp`` at ff_hot), which gave a buffer wait of 22 cycles. On the drawn buffer the lines are slower. With the 9-cycle window, ``vcn`` slewed for 0.614 us at ss_cold and finished on ``MSRCC`` alone, and started at 0.855 us, more than half of the 22-cycle wait. The window is therefore 12 cycles (0.75 us). With it and a buffer wait of 28 cycles (an RTL copy with those counts, ``wakeup`` at the three corners, buffer and bias extracted, clamps drawn), ``vbp``, ``vcn`` and ``vcp`` started at 0.241, 0.750 and 0.419 us at tt, 0.494, 0.780 and 0.735 us at ss_cold and 0.212, 0.750 and 0.216 us at ff_hot. ``vcn`` starts as ``fast`` falls, when its extra branch stops, except at ss_cold. The slowest start is 0.780 us, so the buffer wait is 25 cycles (1.5625 us). The counts are the sequencer's parameters ``BIAS_WAIT`` (14), ``FAST_WAIT`` (12) and ``BUFFER_WAIT`` (25).

.. list-table:: Wake-up with the fast start (``signoff sim signoff/bruinputmux.toml wakeup --corner tt,ss_cold,ff_hot --schematic``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Wake-up to 0.24 mV, us (5 max)
     - 2.596
     - 2.632
     - 2.618
   * - ``ready_error_mv`` after wake-up (0.24 max)
     - 0.0105
     - 0.0171
     - 0.0090
   * - Start of ``vbp``, ``vcn``, ``vcp``, us
     - 0.213, 0.308, 0.374
     - 0.428, 0.563, 0.650
     - 0.187, 0.565, 0.667
   * - Error as the buffer's wait ends, ``vbp``, ``vcn``, ``vcp``, mV
     - 0.005, 0.045, 1.04
     - 0.024, 0.024, 0.91
     - 0.012, 0.010, 1.13

.. list-table:: Wake-up with the shipped waits (``signoff sim signoff/bruinputmux.toml wakeup --corner tt,ss_cold,ff_hot``, buffer and bias extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Wake-up to 0.24 mV, us (5 max, 3 aimed at)
     - 2.835
     - 2.843
     - 2.824
   * - ``ready_error_mv`` after wake-up (0.24 max)
     - 0.019
     - 0.026
     - 0.020
   * - Start of ``vbp``, ``vcn``, ``vcp``, us
     - 0.241, 0.750, 0.419
     - 0.494, 0.780, 0.735
     - 0.212, 0.750, 0.216
   * - Error as the buffer's wait ends, ``vbp``, ``vcn``, ``vcp``, mV
     - 0.058, 0.382, 0.631
     - 0.065, 0.330, 0.403
     - 0.167, 0.061, 1.620

Wake-up now takes 2.84 us at worst against the 3 us aim. Nearly all of it is counted in clock cycles, so a clock 5% slow would take it to 2.99 us.

The schematic table above was taken before the drawn buffer gained its clamps and fast start. ``settle`` at the three corners on the schematic gives the same figures with and without the fast start (81.07, 112.28 and 75.21 ns, ``ready_error_mv`` of 0.018, 0.028 and 0.015 mV, ``precharge_error_mv`` of 3.65, 6.50 and 1.60 mV, against 81.07, 112.27 and 75.20 ns, 0.018, 0.028 and 0.015 mV and 3.64, 6.48 and 1.60 mV before). The buffer's old layout no longer matches its schematic, so every figure of this section is on the schematic buffer.

The sequencer's wait counter is sized from the longest of the bias, buffer and settling waits. A wait that does not fit it, or a fast window longer than the buffer wait, stops the elaboration with an ``$error``. ``make sequencer-bench`` compiles the self-checking bench twice, with the shipped waits and with a bias wait of 5, a buffer wait of 40 and a window of 33 cycles, and both runs print ``failures``. Both read 0, and the reset test 0 unknown outputs. The routed sequencer (``flow/run``) has setup slacks of 16.43 and 17.88 ns and hold slacks of 0.677 and 0.206 ns at the slow and fast corners, with no DRC errors and no antenna violations.

Copied decks read the finger ratios differently
   The first sizes came from scratch decks written without ``signoff``'s start-up file (``ngbehavior=hsa``). There a pfet of 20 um in four fingers carried 3.77 times a single finger of 5 um at tt, and ``MFSRC`` was trimmed to 21.2 um. In ``signoff``'s runs the ratio is 4.00 at every corner, and ``wakeup`` (tt, schematic, ``fast`` held for the wait) read ``vcn`` 9.7 mV above its final value while ``fast`` was high. This is the trap noted under Benches. The scratch decks now carry ``signoff``'s start-up file, ``MFSRC`` is 20 um and ``MFCN`` is one device of four fingers of 1.4 um.

Bias filter bypass alone too slow at ss_cold
   With a pfet across ``RF``, ``vbp`` was still 141 mV above its final value 0.6 us after ``en_buf`` at ss_cold (scratch deck, bias cell and buffer alone), because both ends of the switch fell below the pfet's threshold. With an nfet it was 12 mV, but ``vbp`` still started at 1.06 us: the bias cell's 8.7 uA discharges about 4 pF over 1.2 V, and ``vcn`` and ``vcp`` cannot move until ``vbp`` is close to its final value. ``MFKBP`` now takes ``vbp`` down to about 0.8 V within 0.1 us at ss_cold, and the bias current does the rest.

``vcp`` held far off by an extra sink
   A copy of ``MSRCP`` without a copy of the stack held ``vcp`` 244 mV below its final value while ``fast`` was high at tt, and ``vcp`` started at 0.88 us (scratch deck). The copy of ``MCPT`` and ``MCP`` keeps the operating point, and ``vcp`` starts at 0.37 us.

Switch at ``MFSRC``'s source moved ``vbp``
   With ``MFSRC``'s source switched (a pfet from an inverter of ``fast``), ``vbp`` fell 3.0 mV as ``fast`` fell, since the device's channel charge went to its gate, and recovered through ``RF`` and ``CF``. ``vbp`` then started at 0.71, 0.72 and 0.74 us at tt, ss_cold and ff_hot (scratch deck). Switching the gate instead leaves a step of 0.2 to 0.4 mV on ``vbp``.

Replica switches moved ``vcn``
   With switches of 2 um under ``MFCN`` and ``MFSNK``, ``vcn`` sat 4.8, 2.8 and 6.8 mV above its final value while ``fast`` was high at tt, ss_cold and ff_hot, from the switch's drop under ``MFCN`` (scratch deck). At 8 um it sits 1.2, -0.1 and 2.7 mV off.

Longer window, later start
   With the window at 11 cycles, which covers the slewing of ``vcp`` at ss_cold as well, the slowest start moved from 0.667 to 0.792 us (``wakeup`` at ff_hot, schematic, buffer wait of 32 cycles). As ``MFSNKS`` opens, ``MFSNK``'s source rises and lifts ``vbn`` by 15 to 19 mV, ``MSRCP`` then pulls ``vcp`` down by up to 22 mV, and ``vcp`` takes about 0.1 us to come back within its band, later as the window grows. The window stays at 9 cycles.

Buffer wait cut short by a narrow counter
   With the counter sized from ``BIAS_WAIT`` alone, the run with a bias wait of 5 and a buffer wait of 40 cycles reported 91568 failed comparisons in ``make sequencer-bench``, the first being ``fast`` low where the model holds it high. The shipped waits (14 and 22) reported failures too, since 21 does not fit four bits. The counter is now sized from the longest wait, and with the old sizing the elaboration stops with "BUFFER_WAIT does not fit the wait counter".

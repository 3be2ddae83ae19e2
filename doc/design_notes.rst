Design notes
============

Each entry is a failure met while designing, with its cause and fix. Figures are from schematic simulations with ``signoff sim`` unless a note says otherwise.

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

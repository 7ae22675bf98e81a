scileak datasheet
=================

scileak is a second-order discrete-time delta-sigma modulator for IHP SG13G2 (sg13_lv devices
only). It samples a differential input at 1.024 MHz, converts an 8 kHz band at an OSR of 64 and
gives a 2-bit code each cycle. The first integrator's pole is trimmed by a 6-bit
leakage-compensation array. This release contains the analog core and the loop logic as
transistors. The calibration engine that steps the trim code is not built yet, so the trim code,
the calibration injection and the dither are inputs of the core, held at their frozen levels.

Operating conditions
--------------------

=========================  ==============================================
supply vdd                 1.08 to 1.32 V
temperature                0 to 70 C
refp, refn                 0.9 V and 0.3 V from the board (VR = 0.6 V)
input common mode          (refp + refn)/2
full scale                 +-VR differential
clock                      1.024 MHz, duty cycle 48 to 52%
=========================  ==============================================

Ports of the core (cells/modulator.spice)
-----------------------------------------

==============  =========  ====================================================================
port            direction  description
==============  =========  ====================================================================
vdd, vss        supply     1.08 to 1.32 V
refp, refn      input      DAC reference, decoupled on the board
inp, inn        input      differential input
clk             input      sampling clock; phase 1 while high
rst_n           input      asynchronous reset of the loop logic, active low
c0 to c5        input      trim code of the first integrator (c0 is the LSB)
injp, injn      input      calibration injection; low in every run of this release
dp0 to dp2      input      dither, p side; low in every run of this release
dn0 to dn2      input      dither, n side; low in every run of this release
dout0, dout1    output     output code 0 to 3 for -1, -1/3, +1/3, +1, registered on phase 1
==============  =========  ====================================================================

The trim code for beta1 = 1 lies near 24 at every corner (doc/design_notes.rst). Every
whole-circuit run holds code 24.

Characteristics
---------------

=======================================  ===========  ===========  ===========  ==========
characteristic (schematic)               tt           ss_cold      ff_hot       limit
=======================================  ===========  ===========  ===========  ==========
first integrator settling, 0.1% (ns)     149.8        210.5        119.0        400
comparator offset, mean +- 3 sigma (mV)  -11.6, 11.2                            +-40
OTA1 phase margin (deg)                  103.9        89.6         106.4        60
OTA2 phase margin (deg)                  104.1        110.3        105.9        60
CMFB start-up, integ1 (cycles)           20           28           20           32
CMFB start-up, integ2 (cycles)           23           22           23           32
bias start-up (us)                       4.87         4.87         4.90         20
OTA1 current (uA)                        5.2          3.7          7.6
OTA2 current (uA)                        2.3          2.3          3.0
bias current (uA)                        2.05         1.27         3.27
phase 2 width (ns)                       500.2        496.7        502.1        420 min
non-overlap (ns)                         7.5          10.9         5.7          5 to 15
=======================================  ===========  ===========  ===========  ==========

The figures come from ``signoff run signoff/scileak.toml`` (benches settle, offset, stability,
cm_startup and bias_startup). The offset is taken over 20 mismatch seeds at tt.

The whole-modulator runs (bench dc, 192 cycles, code 24) gave:

=========================  ==============  ======================  ==================
run                        sinc2 mean      error (% FS)            supply current
=========================  ==============  ======================  ==================
tt, 0.25 FS                0.250000 FS     0.0000                  10.27 uA
tt, -0.6 FS                -0.599935 FS    0.0065                  10.24 uA
tt, 0 FS                   0.000000 FS     0.0000                  10.24 uA
tt, +0.6 FS                0.599935 FS     0.0065                  10.22 uA
ss_cold, 0.25 FS           0.249837 FS     0.0163                  7.53 uA
ff_hot, 0.25 FS            0.249674 FS     0.0326                  15.29 uA
=========================  ==============  ======================  ==================

The sinc2 mean is taken over the last 128 of the 192 codes, and the supply current is the average
from vdd over the same cycles. These runs were made by ``signoff sim signoff/scileak.toml dc`` at
each corner and input. The dc limit is 1% of full scale at every corner, and the supply current
limit is 60 uA at tt.

Figures come from schematic simulation with the kit's wire-load estimates. No block is drawn yet,
so no figure comes from an extracted layout. The noise of the switched-capacitor circuit has not
been estimated yet. The model rows (SNDR, pole error, dynamic range, agreement) wait for the
real-number model.

Plots
-----

.. image:: settle.png

.. image:: dc.png

Both plots are generated by ``python3 -m scileak.plots``. The settling plot comes from the settle
run at tt of ``signoff run``, and the dc plot from the six dc runs above (schematic). The dc plot
shows the sinc2 output at every cycle from the first full window on.

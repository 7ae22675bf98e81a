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

The trim code for beta1 = 1 is 14 at ss_cold, 15 at tt and 16 at ff_hot (trim bench). Every
transistor run holds the code of its corner. Over 20 mismatch draws at tt (``make
trim-mismatch``, schematic) it spreads from 14.4 to 16.9 (sigma 0.69), and the largest step
between adjacent codes from 0.0020 to 0.0023.

Characteristics
---------------

=====================================================================  =====================  =================  =============================  =============
characteristic (schematic)                                             tt                     ss_cold            ff_hot                         limit
=====================================================================  =====================  =================  =============================  =============
integ1_settling (ns)                                                   154.6                  193.5              116.9                          at most 400
comparator_offset, mean +- 3 sigma (mV, 20 seeds)                      -6.6 to 9.3                                                              within +-40
ota1_phase_margin (deg)                                                84.2 (bound)           81.0               82.8 (bound)                   at least 60
ota2_phase_margin (deg)                                                82.8                   83.7               83.2 (bound)                   at least 60
cmfb1_startup (cycles)                                                 18                     19                 18                             at most 32
cmfb2_startup (cycles)                                                 22                     23                 22                             at most 32
bias_startup (us)                                                      4.87                   4.87               4.90                           at most 20
trim_step                                                              0.0021                 0.0021             0.0021                         at most 0.004
common-mode margin, integ1 / integ2 (deg)                              80.2 (bound) / 79.3    77.2 / 77.6        78.7 (bound) / 78.3 (bound)
OTA gain, ota1 / ota2                                                  14.7 / 13.0            17.2 / 15.0        13.1 / 11.9                    6 to 18
final common mode from (refp + refn)/2, worst, integ1 / integ2 (mV)    7.0 / 6.5              7.9 / 13.4         19.7 / 28.9                    at most 30
OTA1 / OTA2 current (uA)                                               5.1 / 2.0              3.8 / 2.1          7.2 / 2.5
phase 2 width (ns)                                                     499.8                  498.1              500.3                          at least 420
non-overlap, shortest (ns)                                             7.96                   9.71               7.41                           5 to 15
early-phase lead, shortest (ns)                                        2.69                   3.35               2.42
slowest clkgen edge, 10-90% (ns)                                       2.61                   2.82               2.70
lowest summing-node level (V)                                          0.046                  0.051              0.046
beta1 at code 0 / 63                                                   0.9726 / 1.0832        0.9750 / 1.0865    0.9714 / 1.0821
trim code for beta1 = 1                                                15.51                  14.02              16.17
a1                                                                     0.430                  0.433              0.429
beta1 at 0.06 and 0.36 VR of u1, difference                            0.00020                0.00019            0.00017
in-band thermal noise, estimate (dBFS)                                 -85.0                  -85.8              -83.0                          -82 at ff_hot
ota1 flicker noise in band, estimate (dBFS)                            -75.5                  -75.8              -75.1
largest gate-source or gate-drain voltage, bootswitch (V)                 1.268                  1.128              1.395                          at most vdd
=====================================================================  =====================  =================  =============================  =============

The figures come from ``.ci/run`` (``signoff run signoff/scileak.toml``) on a clean clone of
the release, except the noise estimate and the boot bench, which were made by ``signoff sim
signoff/scileak.toml noise boot`` at each corner on the same circuit. The offset is taken over 20
mismatch seeds at tt. All are schematic simulations with the kit's wire-load estimates. No block
is drawn yet, so no figure comes from an extracted layout.

The noise is an estimate from .noise of the integrators held in phase 2 and from kT/C of every
sampled capacitor, each referred to the input (``scileak.noise``). It is not a simulation of the
clocked circuit. The thermal part meets the budget of -82 dBFS at ff_hot, but ota1's flicker
noise leaves about 70 dB SNDR at -3 dBFS, below the specification's 72 dB (``ota1-flicker`` in
``signoff/pending``).

The whole-modulator runs (bench dc, 192 cycles) gave:

======================  ===========  ============  ==============  ===============  ===============
run                     sinc2 mean   error (% FS)  supply (uA)     refp (uA)        refn (uA)
======================  ===========  ============  ==============  ===============  ===============
tt, 0.25 FS             0.250000     0.0000        10.61           0.57             -0.63
tt, -0.6 FS             -0.600098    0.0098        10.51           0.48             -0.54
tt, 0 FS                0.000000     0.0000        10.51           0.59             -0.65
tt, +0.6 FS             0.600098     0.0098        10.50           0.48             -0.54
ss_cold, 0.25 FS        0.250000     0.0000        7.88            0.64             -0.67
ff_hot, 0.25 FS         0.250000     0.0000        15.08           0.50             -0.59
======================  ===========  ============  ==============  ===============  ===============

The sinc2 mean is taken over the last 128 of the 192 codes, and the currents are averages over
the same cycles (a negative reference current flows into the board's source). The dc limit is 1%
of full scale at every corner, and the supply current limit is 60 uA at tt.

Plots
-----

.. image:: settle.png

.. image:: dc.png

Both plots are generated by ``python3 -m scileak.plots`` from the runs of ``.ci/run`` named
above (schematic). The dc plot shows the sinc2 output at every cycle from the first full window
on.

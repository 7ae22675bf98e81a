scileak datasheet
=================

scileak is a second-order discrete-time delta-sigma modulator for IHP SG13G2 (sg13_lv devices
only). It samples a differential input at 1.024 MHz, converts an 8 kHz band at an OSR of 64 and
gives a 2-bit code each cycle. Both integrators use pseudo-differential inverter OTAs. ota1 is
chopped at fs/2 (its two inverters swap sides every cycle), so its offset and flicker noise leave
the band. The first integrator's pole is trimmed by a 6-bit leakage-compensation array. This
release contains the analog core and the loop logic as transistors. The calibration engine that
steps the trim code is not built yet, so the trim code, the calibration injection and the dither
are inputs of the core, held at their frozen levels.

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
dout0, dout1    output     output code 0 to 3 for -1, -1/3, +1/3, +1
==============  =========  ====================================================================

Integration
-----------

=============================  ================================================================
item                           value
=============================  ================================================================
input sampling load            2.0 pF a side on the first integrator's DAC units, through a
                               bootstrapped switch in phase 1, and 3 x 20 fF on the adders'
                               input capacitors
source impedance of the tests  500 ohm with 5 pF a side
reference decoupling           10 ohm and 10 nF on each of refp and refn; their currents are in
                               the table of whole runs below
clock                          48 to 52% duty, edges of 2 ns through 100 ohm and 1 pF; the
                               phases keep 5 to 15 ns of non-overlap and at least 420 ns of
                               phase 2 at every corner
dout timing                    registered on the rising edge of phase 1, about 11 to 14 ns after
                               clk rises, and stable until the next one; read it on the falling
                               edge of clk. The code of the sample taken while clk is high
                               appears after the next rising edge of clk (one cycle of latency).
reset                          rst_n clears the DWA pointer, the output register and the
                               chopper's phase (inverter a on the p side); the tests release it
                               after two clock cycles
power-up to valid output       the bias start-up (bias_startup) and the output common modes'
                               start-up (cmfb1_startup, cmfb2_startup) below, then 127 more
                               codes for a sinc2 decimator
tested input range             DC at -0.6, 0, 0.25 and +0.6 FS on the whole modulator, and the
                               sampling switch at 1.1 FS
dither bits                    dp0 to dp2 and dn0 to dn2 must be low in phase 2; a bit raised
                               in phase 1 moves its adder's output by its weight
power-down                     none
area estimate                  about 0.022 mm2 for the analog cells without routing or the loop
                               logic (``python3 -m scileak.area``), 0.019 mm2 of it in the first
                               integrator
=============================  ================================================================

The transistor runs hold trim codes 15, 17 and 19 at ss_cold, tt and ff_hot
(``benches/code.inc``), the trim bench's code for beta1 = 1 with the chopper running
(characteristics below) rounded. Each corner crossing holds its own code, its trim run's rounded
(``signoff/crossings.toml``, ``doc/crossings.rst``). The bench reads each code after a push of u1,
and the chopper leaves a slow state in ota1 after a push that lowers the apparent pole by about
0.008 and decays by 0.94 a cycle, so the code read may be about one code high. The 20 mismatch
draws at tt (``make trim-mismatch``) were made on the circuit before the chopper and the scaling.

Characteristics
---------------

Every figure below comes from schematic simulation with the kit's wire-load estimates, made by
``.ci/run`` (``signoff run signoff/scileak.toml``) on a clean clone of commit 0a6303b. No block is
drawn yet, so no figure comes from an extracted layout. The rows of the whole modulator
(dc_mean_error, dc_transfer, supply_current) are in the table of whole runs below, and items
still open are listed in the next section.

=====================================================================  ==============  ==============  ==============  ==============================
characteristic (schematic)                                             tt              ss_cold         ff_hot          limit
=====================================================================  ==============  ==============  ==============  ==============================
integ1_settling (ns)                                                   156.0           183.1           123.6           at most 400
comparator_offset, mean +- 3 sigma (mV, 20 seeds)                      -6.9 to 9.6                                     within +-40
ota1_phase_margin, worse phase (deg)                                   96.67           96.28           96.96           at least 60
ota2_phase_margin, worse phase (deg)                                   94.83           94.53           95.00           at least 60
ota1_cm_margin (deg), own row                                          95.49           95.15           95.72           at least 60
ota2_cm_margin (deg), own row                                          94.46           95.00           94.62           at least 60
cmfb1_startup (cycles)                                                 18              19              18              at most 32
cmfb2_startup (cycles)                                                 22              24              22              at most 32
bias_startup (us)                                                      4.871           5.198           4.902           at most 20
trim_step                                                              0.00201         0.00241         0.00237         at most 0.004
ota1_cm_loop_gain, own row                                             15.13           16.91           14.06           at least 8
ota2_cm_loop_gain, own row                                             24.31           27.30           21.55           at least 8
noise_total, estimate (dBFS), own row                                  -85.52          -86.36          -83.50          at most -83
noise_flicker, estimate (dBFS), own row                                -96.70          -97.27          -96.15          at most -90
refresh_referral (%), own row                                          0.9800          0.9800          1.330           -5 to 5
chopper_residual (mV a cycle), own row                                 -0.0108         -0.0106         -0.0066         -0.1 to 0.1
integ2_pole, own row                                                   0.9806          0.9819          0.9791          at least 0.97
bootswitch_stress (V), own row                                         1.247           1.115           1.405           at most 1.6
in-band thermal noise, estimate (dBFS)                                 -85.87          -86.73          -83.74          -84 aimed at, missed at ff_hot
ota1 flicker without the chopper, estimate (dBFS)                      -77.12          -77.46          -76.69
ota1 phase 1 / phase 2 unity gain (MHz)                                17.74 / 5.805   13.07 / 4.072   22.66 / 8.024
ota2 phase 1 / phase 2 unity gain (MHz)                                7.194 / 4.719   4.504 / 2.944   11.00 / 7.149
ota1 / ota2 low-frequency loop gain, phase 2                           10.65 / 14.23   12.19 / 16.32   9.931 / 12.43
final common mode off the mean of refp and refn, integ1 / integ2 (mV)  4.247 / 1.510   2.752 / 1.219   2.874 / 1.688   at most 30
OTA1 / OTA2 current (uA)                                               9.944 / 2.043   7.440 / 2.098   14.12 / 2.727
bias block current (uA)                                                6.441           4.709           9.056
phase 2 width (ns)                                                     499.7           498.0           500.3           at least 420
non-overlap, shortest (ns)                                             7.980           9.780           7.410           5 to 15
early-phase lead, shortest (ns)                                        2.720           3.380           2.460
slowest clkgen edge, 10-90% (ns)                                       2.610           2.810           2.690
lowest summing-node level (V)                                          0.0470          0.0520          0.0500
beta1 at code 0 / 63                                                   0.9702 / 1.079  0.9733 / 1.084  0.9678 / 1.076
trim code for beta1 = 1                                                17.17           15.17           18.61
a1                                                                     0.4290          0.4328          0.4266
beta1 at 0.06 and 0.36 VR of u1, difference                            0.000412        0.000361        0.000127
a2                                                                     0.6654          0.6679          0.6683
ota2 gain from the clocked record                                      37.29           40.38           35.58
chopper held, change of u1 a cycle from 5 mV (mV)                      2.425           2.381           2.523
chopper running, fs/2 part from 5 mV (mV)                              5.932           5.937           5.950
=====================================================================  ==============  ==============  ==============  ==============================

integ1_settling is read in phase 2 of cycles 10 and 11 after power-up, while ota1's bias is still
settling, and is shorter there than in steady operation. Its row is judged on the extracted first
integrator, which is not drawn yet (integ1-layout).

The noise is an estimate from .noise of the integrators held in phase 2 and from kT/C of every
sampled capacitor, each referred to the input from 1 Hz to 8 kHz (``scileak.noise``). It is not a
simulation of the clocked circuit. The chopper is held in the noise run, and ota1's flicker is
counted as the chopper moves it, at the odd multiples of fs/2. The refresh capacitor's referral
is measured by the kick bench. The thermal part misses the -84 dBFS aimed at by 0.3 dB at ff_hot, while the total meets its row.

The whole-modulator runs (bench dc, 192 cycles) gave:

================  ==========  ============  ===========  =========  =========
run               sinc2 mean  error (% FS)  supply (uA)  refp (uA)  refn (uA)
================  ==========  ============  ===========  =========  =========
tt, 0.25 FS       0.250326    0.0326        20.36        2.83       -2.87
tt, -0.6 FS       -0.600423   0.0423        20.25        2.64       -2.69
tt, 0 FS          -0.000163   0.0163        20.28        2.87       -2.91
tt, +0.6 FS       0.600423    0.0423        20.24        2.64       -2.69
ss_cold, 0.25 FS  0.250326    0.0326        15.23        2.75       -2.78
ff_hot, 0.25 FS   0.250000    0.0000        28.79        2.93       -3.01
================  ==========  ============  ===========  =========  =========

The sinc2 mean is taken over the last 128 of the 192 codes, and the currents are averages over
the same cycles (a negative reference current flows into the board's source).

Open items
----------

=====================================================  ==========================================
item (``signoff/pending``)                             state
=====================================================  ==========================================
sndr, sndr_stretch, dynamic_range                      not built: the real-number model
pole_error_from_0, pole_error_from_63                  not built: the model and the calibration
                                                       engine
model_agreement                                        not built: the model beside the dc run
logic_bench, logic_reset                               not built: the calibration engine and its
                                                       bench
flow_violations, flow_setup_slack, flow_hold_slack     not built: the OpenROAD flow script
integ1-layout, fault-layout                            not built: the drawn first integrator
cal_engine, fault-logic                                not built: the calibration engine
model, fault-model-circuit                             not built: the model
cal-wiring-run, cal-dither-subtraction,                not built: review cases R1, R2 and R4
model-mismatch-draws
=====================================================  ==========================================

Plots
-----

.. image:: settle.png

.. image:: dc.png

Both plots are generated by ``python3 -m scileak.plots`` from the runs of ``.ci/run`` named
above (schematic). The dc plot shows the sinc2 output at every cycle from the first full window
on.

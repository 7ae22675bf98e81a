Design notes
============

Each entry is a failure met while designing a block, with its cause and its fix. Figures come from
schematic simulation of the block's own scratch testbench unless a signoff bench is named.

Sampling switch (bootswitch)
----------------------------

Gate-bottom overstress at turn-off
   The boot bench showed the gate of the bottom-plate follower 1.36 V above the bottom plate at
   tt (1.41 V at ff_hot, 1.27 V at ss_cold), because the fast precharge switch (0.5u/0.13u) pulled
   the bottom plate down before the gate had followed it. The precharge switch is now 0.15u/1u, and
   that stress fell to 1.12, 1.06 and 1.18 V. The edges of p1 and p1b still couple 20 to 80 mV
   above the supply into several gate-source voltages for under 0.2 ns. That rule (nothing above
   vdd) was the wrong one, and the entry below replaces it.

Gate-body and drain-body stress against the kit's limits
   Judged against the kit's safe-operating limits (1.6 V on every terminal pair of an sg13_lv
   device, from its model card), the boot bench showed the boosted gate 2.15 V above the body of
   the sampling switch and of the bottom-plate follower at ff_hot with 0.93 V in, and the same
   2.15 V from drain to body on the gate release device, whose drain is the boosted node. The
   inverted channel would shield the oxide of the first two, but a junction gets no such
   shield. The three devices now sit in an isolated p-well tied to the bottom plate of the boot
   capacitor, so their body follows the input while the switch is on. The worst pair is now
   1.39 V at ff_hot (VSB of the hold switch), 1.25 V at tt and 1.12 V at ss_cold, over full scale
   and 1.1 full scale (boot bench). The well adds an estimated 5 fF to the bottom plate.

Gate-drain overstress on a full-scale step
   With a fast bottom-plate switch (0.5u/0.13u) the boot capacitor's bottom plate fell faster than
   the output could follow when the switch turned on, and the sampling device saw 0.1 V more than
   VDD from gate to drain (1.315 V at tt, 1.21 V at ss_cold). The bottom-plate switch was made slow
   (0.15u/2u, about 30 ns), so the output keeps pace with the gate. Tracking is unaffected.

Bias and OTAs
-------------

Mirror ratio twice the plan
   A 0.5 um wide bias diode mirrored into a 3 um OTA device gave about 12 times the diode current
   instead of 6, a narrow-width effect. The diode was widened to 1 um and the OTA NMOS devices
   were sized from simulation (2.5 um in ota1, 1.3 um in ota2).

Gain too high with both gates on the summing node
   With the NMOS and the PMOS gate both coupled to the summing node, the inverter gain was 19 to
   20 even at L = 0.13 um, above the window of 6 to 18. The common-mode gain through Ci also
   matched the differential gain, so the output common mode converged by only 0.85 to 0.9 a cycle.
   The PMOS gates now sense only the output common mode (20 fF to each output, with a
   switched-capacitor refresh against vbp and the mean of refp and refn). The NMOS alone sets the
   differential gain, about 10 at every corner.

Gate-refresh noise
   Each NMOS gate was refreshed through 80 fF and each PMOS gate through its own 40 fF, so both
   refreshes sampled differential kT/C that reaches the input one-for-one. The noise estimate
   (``scileak.noise``) gave -75.9 dBFS in band at ff_hot without the PMOS term. ota1's level shift
   is now 0.5 pF and its refresh capacitor 1 pF, with 0.6 um wide refresh switches so that 1 pF
   still settles in phase 1 at ss_cold, and both OTAs have one PMOS gate node for the two sides,
   so that refresh is common mode only. A 0.5 pF refresh gave -82.05 dBFS at ff_hot, without
   margin. With 1 pF the estimate was -83.1 dBFS at ff_hot, and the OTA gain rose from 7.9 to 8.8
   to 9.8 to 10.9.

Refresh capacitor sampled with the DAC units
   The estimate counted the refresh capacitor's kT/C as its own (kT/C7) and the top plate's as that
   of the DAC units alone. The refresh capacitor sits on the top plate, so when the top-plate reset
   opens the node samples kT times the DAC units, the refresh capacitor and the selected trim units
   together, and all of that charge reaches Ci as the input's does. The refresh switch opens later,
   with the top plate already floating, so it samples kT times the refresh capacitor in series with
   the rest of the node. A charge left on the gate node is worth more than the same charge on the
   top plate: while the refresh takes the level shift back, the whole top-plate node carries the
   summing node's offset into the integrator. The kick bench measures this with 20 fC on each node
   at tt: 8.39 mV on u1 from the top plate and 17.37 mV from the refresh node after ten cycles, a
   ratio of 2.071 against 2.062 from the capacitances (0.43%). The corrected in-band thermal
   estimate is -83.1, -83.9 and -81.4 dBFS at tt, ss_cold and ff_hot, against -85.0, -85.8 and
   -83.0 counted before.

First integrator too small for its thermal noise
   With the corrected referral the in-band thermal estimate missed -84 dBFS at ff_hot (-81.4
   dBFS), where the held phase-2 noise of ota1 (-85.8 dBFS) and the top-plate and refresh kT/C
   (-87.2 and -86.9 dBFS) lead. The DAC units, Ci, the trim units, the bootstrapped switches and
   every capacitor and device width of ota1 were doubled, which keeps a1, the pole, the trim step
   and the settling time constants. In the ``.ci/run`` of the release the estimate is -85.8,
   -86.7 and -83.7 dBFS thermal and -85.5, -86.3 and -83.5 dBFS total at tt, ss_cold and ff_hot.
   The held phase-2 term gained only 1.7 dB at ff_hot, because the loads of u1 (integ2, the adders)
   did not grow, so ff_hot misses the -84 dBFS thermal aimed at by 0.3 dB while the total meets its
   -83 dBFS row. ota1 draws about twice its current.

Noise estimate read at the wrong node
   The first noise estimate read .noise at the top plate, where a 3 to 4 nV/sqrt(Hz) plateau up to
   10 GHz from switch resistance against wire capacitance alone gave -80 dBFS. That noise is not
   sampled onto the integrator. The estimate now reads the charge on each Ci.

ngspice .noise in the held phase
   A ``save`` list suppresses the noise vectors, and ``write`` right after ``noise`` writes the
   integrated plot, so the deck selects ``noise1`` and ``noise3`` itself. Below about 1 kHz the
   held circuit leaks through its off switches and its loop opens (the density rises 25 times from
   100 Hz to 1 kHz at ff_hot), so thermal noise is integrated from 1 kHz and flicker is read at
   10 kHz and carried down as 1/f.

OTA1 flicker noise (open)
   The noise bench put ota1's flicker noise at -70 dBFS in band (10 Hz to 8 kHz) at every corner,
   mostly from the 3u/0.13u PMOS loads. The refresh takes its level from the bias block, not from
   the OTA itself, so the OTA's offset and 1/f noise reach the input unreduced. The 0.3 um loads
   of the next entry brought it to -75.1 to -75.8 dBFS, which with -79 dBFS of quantization noise
   and -83 to -86 dBFS of thermal noise is about 70 dB SNDR at -3 dBFS, below the specification's
   72 dB. The figure counts the whole summing-node capacitance and may be up to 4 dB high. Larger
   devices are limited by the gain window, because a longer channel raises the gain, and a
   refresh that auto-zeroes the inverter changes the architecture. It was listed in
   ``signoff/pending`` (``ota1-flicker``), and ota1 is now chopped at fs/2 (next entry).

Chopper in ota1
   The two inverters of ota1 swap sides every cycle, so their offset and flicker noise reach u1 at
   fs/2 instead of in band. Each inverter keeps its NMOS, its PMOS and its level shift, and the
   PMOS gate stays shared. ch comes from a flip-flop in the loop logic that toggles on every rise
   of p1, 0.28 ns after it at tt, and reset leaves it low, with inverter a on the p side. The
   held benches (noise, stability) tie ch low.

   ===========================  ===============  ==============================================
   switches                     size             reason
   ===========================  ===============  ==============================================
   summing node to level shift  nmos 1u/0.13u    3 kohm at 0.3 V at ss_cold, into about 20 fF
   drain to output              1u/0.3u nmos,    u1 sits at 0.5 to 0.7 V, 15 kohm at 0.6 V at
                                2u/0.3u pmos     ss_cold (0.3 um had the lowest resistance per
                                                 width of 0.13 to 2 um)
   refresh steering             nmos 0.6u/0.3u   as XM1 to XM4
   ===========================  ===============  ==============================================

   Every summing node, level-shift plate and drain carries two equal switches, one turning on as
   the other turns off, so their injection is common mode. The refresh capacitors are steered to
   the right gate ahead of XM2 and XM4, not between them and the gates. Steered next to the gates,
   each swap would leave the turn-off charge of one switch on the gate that leaves the p side and
   take the turn-on charge from the gate that joins it, an offset of the same sign every cycle that
   the chopper does not remove. Ahead of XM2 and XM4 that charge lands on hp, hn and the steering
   nodes while phase 1 ties them to vbn.

   The drain switches add a pole at about 1/(2 pi x 15 kohm x 16 fF), near 0.7 GHz at ss_cold.
   The stability bench (chopper held, ``signoff sim``, run stab_ss) gave 85.5 degrees at ss_cold
   (at the fit's bound, 81.0 before) and 76.5 degrees for the common mode (77.2 before), with an
   OTA gain of 16.3 (17.2 before).

   The chop bench clocks integ1 with integ2, three adders and their comparators at +VR/3 against a
   DAC held at +1/3, one copy chopped by the loop logic and one held, and repeats the run with the
   threshold of inverter a's NMOS raised by 5 mV (``alter`` of the PSP instance parameter
   ``delvto``, which moved its current exactly as 5 mV less gate drive did in a DC check). Its post
   fits the change of u1 at the end of each phase 2 to a + b n + c (-1)^n and prints b (the DC
   effect, per cycle) and c (the fs/2 part). Schematic figures from ``signoff sim`` (runs
   chop_tt, chop_ss and chop_ff):

   ===============================================  ========  ========  ========
   figure (mV)                                      tt        ss_cold   ff_hot
   ===============================================  ========  ========  ========
   chopper running, DC (change a cycle)             -0.032    -0.019    -0.038
   chopper running, fs/2                            5.94      5.95      5.95
   chopper held, DC (change a cycle)                2.32      2.34      2.36
   chopper held, fs/2                               0.0004    0.0005    0.0002
   chopper running without the offset, fs/2         0.011     0.003     0.046
   u1 over the last 20 ns of phase 1, running       0.00001   0.00003   0.00004
   ===============================================  ========  ========  ========

   The chopper leaves 1.6% or less of the offset's DC effect and moves the rest to fs/2. ch turns
   0.19 ns (ff_hot) to 0.47 ns (ss_cold) after p1 rises, and u1 has settled after the swap long
   before phase 1 ends. These are schematic figures without mismatch, so they say nothing of the
   chopper's own residual offset under mismatch.

   The noise bench holds the chopper, so its estimate from .noise cannot show the chopping. At tt
   (run noise_tt) it still gave -75.4 dBFS of ota1 flicker noise in band, and the thermal estimate
   moved from -85.0 to -84.9 dBFS with the added switches. The in-band flicker noise with the
   chopper running needs a method that folds the noise of a clocked circuit.

Chop bench settings
   With the start-up bench's settings (KLU, trtol 20, the step limiter) the chop bench did not
   finish two cycles in 500 s at tt. The settle bench's (1 ns print step, 2 ns largest step, no
   KLU) took 39 s, and the bench uses those.

Output common mode off its level
   With the start-up criterion tightened to 30 mV, the final output common mode missed it: 30 mV
   for integ1 and 66 mV for integ2 at ff_hot, both high, and 13 and 31 mV at tt. The PMOS loads
   (l = 0.13 um) see a source-drain voltage of vdd - 0.6 V, 0.2 V more than their diode replica in
   the bias block at ff_hot, and their drain-induced barrier lowering adds current that the
   common-mode feedback can only remove by moving the output. Attempts, from a one-copy start-up
   run (final common mode error of integ1 and integ2):

   ===========================================  =============================================
   attempt                                      result
   ===========================================  =============================================
   loads and replica at l = 0.3 um, same        15.4 and 34.8 mV at ff_hot, 3.6 and 18.3 mV at
   density                                      tt, 7.9 and 2.9 mV at ss_cold
   and ota2's loads at 0.84 of the density      27.3 mV for integ2 at ff_hot, 9.0 mV at ss_cold
   and ota2's loads at 0.75 of the density      22.6 mV for integ2 at ff_hot, 13.0 mV at ss_cold
   ===========================================  =============================================

   The last is kept. The longer loads raised the OTA gain to 14.7 (ota1) and 13.0 (ota2) at tt
   and 17.2 and 15.0 at ss_cold, inside the window of 6 to 18 but near its top. That moved the
   trim code for beta1 = 1 to 15.5 at tt, 14.0 at ss_cold and 16.2 at ff_hot, and lowered the
   flicker noise.

Second integrator's summing-node common mode
   With its two bottom plates shorted in phase 2, Cs2 left the summing-node common mode almost
   without a restoring path, and it crept by a factor of 0.93 a cycle. Cs2 is split in halves that
   go to refp and refn in phase 2, which returns the common mode each cycle.

Refresh against the mean of both summing nodes
   A gate refresh referred to the mean of the two summing nodes carried differential charge from
   one side to the other. That is positive feedback, and it latched integ2 from a split start. It
   was dropped.

Stability testbench on copies of the integrators
   The first stability testbench rebuilt each integrator in its phase-2 state from copies of the
   devices, with behavioural sources for the refresh levels and phase-1 switches biased just past
   their settled levels. It reported 89.6 to 110.3 degrees, more phase than a single-stage loop
   can have, and never showed the common-mode loop. It now clocks the real integ1 and integ2 for
   12 cycles, holds phase 2, steps refp and injp, and fits a two-pole closed loop to each response
   (``scileak.stepfit``). A response that shows one mode only gives a lower bound, printed with
   ``pm*_is_bound = 1``. A 0.2 ns largest step took 4.3 CPU minutes against 1.3 and showed no
   second mode either. At ff_hot the held nodes leak (0.15 mV over 600 ns on u2's common mode),
   which broke the fit until the slope before the step was removed.

Step-fit margins that could not fail
   The lower bound of the step fit placed the second pole at the inverse of the 3 ns that the fit
   skipped, so the damping was at least 1 and every bound at least 76 degrees whatever the
   circuit did. A synthetic record with a 30-degree pair came out at 83.5 degrees. The fit also
   saw phase 2 only, and the adders were stood in for by lone NMOS switches into 300 fF. The step
   fit is replaced by the loop gain from .ac (``scileak.stability``). The bench clocks integ1 and
   integ2 with three adders and their comparators, holds phase 1 for 0.6 us and then phase 2, and
   pins every node that floats in a held phase through 1e15 H to a source at its transient level.
   Each held state is then an operating point, which must put u1 and u2 within 1 mV of the
   transient, and Middlebrook's double injection gives each OTA's loop gain, differential and
   common mode, from a series and a shunt source at its output. A loop with no unity crossing in
   10 kHz to 10 GHz, or more than one, fails, and a loop that starts in positive feedback has a
   margin of about zero or below. With the planted fault that makes integ1's common-mode
   feedback sense the summing nodes, u1 runs to 1.19 V and ota1's loop gain stays between 0.03
   and 0.26 over the sweep at every corner, so ota1_cm_margin has no value and fails.

Common-mode loop broken at the OTA's ports
   With the probe between the OTA instance's outputs and the rest of the integrator, the
   common-mode loop gain in phase 1 (stability bench at tt, schematic) was 1.19 for ota1 (a 152-degree margin at the shoulder
   of the response) and 0.9995 for ota2, which never crosses unity. The common-mode sense
   capacitors (C3, C4 and the switched pair) sit inside the OTA on its output net, so that
   break left the OTA's own common-mode loop closed and measured only the path through Ci and
   the NMOS gates, which is about as strong as the PMOS path that it competes with. The probe
   now sits at the drains: the bench writes a copy of each OTA whose output devices (one NMOS
   and one PMOS a side) drive a new net, with the probe between that net and the output, and
   the integrator copy takes that OTA. Every load of the output, the sense included, is then
   beyond the probe, and the common-mode loop gain at tt is 14 to 20. In the differential mode
   the PMOS gate is still, so both breaks give the same loop.

Cost of the loop-gain bench
   The step-fit bench took 54 CPU seconds at tt (12 cycles and 3.5 us held, ``signoff sim`` on
   the schematic). The loop-gain bench runs 12 cycles, 0.6 us in phase 1 and 0.4 us in phase 2,
   and then 16 ac sweeps of 61 points that cost about 5 seconds together. With the default
   trtol it took 70 to 72 seconds a corner, most of it the real load of three adders and their
   comparators, about 170 MOSFETs more than the stand-in. trtol 20, as in the dc bench, brought
   it to 57 to 63 seconds and moved no margin by more than 0.06 degree. With 9 cycles the run took
   58 seconds at the default trtol, but the phase-1 operating point moved u2p by 1.0 mV (0.6165
   to 0.6155 V at tt), because the floating nodes of integ2 were still settling, so the bench
   keeps 12 cycles. At 12 cycles the operating points stay within 0.5 mV of the transient.

Start-up testbench too slow
   The first version took 19 minutes a corner with a 1 ns step and ran its analysis twice. It
   also split both integrators in one copy, so integ1's large output overdrove integ2. It now uses
   a 5 ns step, 40 cycles and four copies (both low, both high, integ1 split, integ2 split).
   Each copy then had its own clkgen, so a run held 1,140 MOSFETs and took about 23 minutes a
   corner in ``.ci/run``, and the planted fault reran it. Now one clkgen drives the first copy and
   the other three get its phases through unity-gain controlled sources, so every copy sees the
   edges of a loaded clkgen; the solver is KLU and the largest step 10 ns. At tt the figures
   stayed the same (18 and 22 cycles, 6.77 and 6.45 mV) and the run took 12 minutes beside seven
   others, which still made the planted fault's stage of ``.ci/run`` 12 minutes long. With 34
   cycles in place of 40 (the worst start-up is 24 cycles at any corner or crossing), trtol 20, a
   20 ns largest step and the limiter over every phase edge, as in the dc bench, a run takes about
   9 minutes; the start-ups moved by at most one cycle (18 and 22, 19 and 23, 18 and 22 cycles at
   tt, ss_cold and ff_hot; 17 and 21 at ff, 70 C, 1.08 V) and the final common modes by at most
   0.45 mV.

Time step too small at ff, 70 C, 1.08 V
   At that crossing the start-up run stopped with 'timestep too small' at 6.33 us, 3.5 ns after a
   falling clock edge, while p1 fell (doc/crossings.rst). It is the trap of the whole-modulator
   runs below: one long step into a switching edge. The bench now carries the same kind of step
   limiter as the dc bench, with a corner every 0.6 ns while clkgen's phases switch, and the run
   completes there: 17 and 21 cycles, 5.9 and 6.0 mV (6.0 and 6.2 mV with 34 cycles).

Railed common mode counted as settled
   The start-up measure compared each state with its own final value, so an output common mode
   that ran to a rail looked settled. A final common mode more than 30 mV from (refp + refn) / 2
   now counts as never settled, the worst offset is printed (``cm1_offset_mv``, ``cm2_offset_mv``),
   and the floating gate and refresh nodes start from the rails with the outputs.

Load reference at its own drain bias
   The PMOS gate reference vbp came from a diode-connected replica, so it was set at the
   replica's own gate-drain voltage while the loads sit at the output common mode. DIBL and any
   mismatch between them moved the output common mode: 7.0 and 6.5 mV (integ1, integ2) at tt,
   7.9 and 13.4 mV at ss_cold and 19.7 and 28.9 mV at ff_hot from (refp + refn) / 2 in
   ``.ci/run``, against the 30 mV window. A one-sigma weaker ota2 input pair gave 35.7 mV and 35
   cycles at ff_hot. The bias block now holds a replica inverter (two copies of an ota1 side,
   NMOS at vbn, PMOS at vbp) at the mean of refp and refn with a five-transistor amplifier that
   drives vbp, and the 1 pF reservoir on vbp sets the servo's dominant pole. The amplifier's own
   offset reaches the OTAs divided by the replica's gain. cm_startup with the servo (``signoff
   sim``, schematic):

   ========  =============================  ==============  ====================
   corner    final offset, integ1 / integ2  start-up        OTA1 / OTA2 current
   ========  =============================  ==============  ====================
   tt        3.41 / 0.77 mV                 18 / 22 cycles  5.08 / 2.06 uA
   ss_cold   2.78 / 1.32 mV                 18 / 23 cycles  3.81 / 2.09 uA
   ff_hot    3.64 / 0.56 mV                 18 / 23 cycles  7.10 / 2.74 uA
   ========  =============================  ==============  ====================

   A 20 mV common-mode step of refp and refn on the bias block alone, with 100 fF on vbp (scratch
   testbench), tests the servo loop. With a 0.5u/1u tail the amplifier overshot by 12%, 14% and
   9% (tt, ss_cold, ff_hot). A 0.15u/4u tail gives 5.9%, 7.8% and 2.8% and settles to 10% in 37
   to 39 ns, which corresponds to about 60 to 70 degrees of phase margin. In bias_startup the
   replica output ends within 1.3 mV of the mean, and the block starts from the supply ramp in
   4.87, 5.24 and 4.90 us.

Common mode under mismatch
   ``make cm-mismatch CM_CORNERS=ff_hot CM_SAMPLES=4`` ran the first four mismatch draws of the
   full target at ff_hot (schematic, two runs at once). The worst final offsets were 11.7 mV
   (integ1, draw 4) and 15.5 mV (integ2, draw 1), with start-ups of 19 and 23 cycles at most. Each
   draw is the worst of three front ends, each with its own bias block. A DC estimate over 40
   draws at ff_hot (scratch testbench, each OTA side held at the mean of refp and refn with the
   servoed vbp) put the sigma of the output common mode at 6.5 mV for ota1 and 6.9 mV for ota2,
   about half of it from the replica, which every OTA shares. OTA devices four times wider at
   the same density left it at 6.6 and 7.3 mV, and eight replica copies in place of two gave 5.9
   and 5.2 mV for four times the replica current. With a nominal offset of at most 3.6 mV
   neither change is made, and ota1 keeps its sizes. Wider ota1 devices would also move its
   threshold against the 2.5 um replica (narrow-width effect), and ota1 must stay inside its
   gain window. The full target (20 draws at ff_hot and ss_cold) has not been run.

   The first two draws at ss_cold (``signoff sim ... cm_startup --corner ss_cold --samples 2``)
   gave 9.2 and 14.4 mV (draw 1) and 9.7 and 53.8 mV (draw 2). In draw 2 integ2's common mode
   from the high start ended 53.8 mV low, so the run counts it as never settled (35 cycles), and
   the split start took 31 cycles. The same draw run for 50 cycles (scratch copy of the deck)
   shows the cause. integ1's mismatch offset moves u1 by about 12 mV a cycle, because the bench
   holds the input against the DAC with the loop open, and integ2 integrates u1 until u2p
   reaches vdd and u2n 13 mV (cycle 25 on). The printed common mode is then the mean of two
   railed outputs, 0.546 V, and not a level that the common-mode feedback chose. A pole of 0.98
   lets integ2 run to the rails from offsets that the old pole of 0.935 held inside the swing.
   This is open. The start-up bench must keep the differential path inside its swing (for
   example by resetting the integrators' differential charge, or by judging the common mode only
   while both outputs are within 0.3 V of the mean) before its mismatch figures can count.

   On the released circuit (chopper, servo, first integrator scaled by two), ``make cm-mismatch
   CM_SAMPLES=6 CM_JOBS=6`` ran the first six draws at ff_hot and at ss_cold (schematic, not the
   full 20). cycles1 stays at 18 and 19 to 21 cycles. Draw 6 misses at both corners: integ2's
   common mode from the low start ends 31.8 mV (ff_hot) and 37.9 mV (ss_cold) below the mean of
   the references, outside the bench's 30 mV window, so cycles2 reads 35 against 32. Its outputs
   sit inside the swing (0.56 to 0.59 V), so this draw is a common-mode error, not the railing
   above. The worst integ1 offsets are 24.7 and 26.3 mV, and the means over the six draws are
   18.4 and 20.1 mV (ff_hot, integ1 and integ2) and 19.3 and 23.6 mV (ss_cold). The nominal
   offset of 13 to 16 mV since the scaling (entry below) takes most of the window, so the cause of
   that shift had to be found before the mismatch rows could hold.

   With ota1's devices drawn as two fingers of the replica's width (entry below), ``make
   cm-mismatch CM_JOBS=4`` ran all 20 draws at ff_hot and at ss_cold (schematic, after the
   limiter's rising-edge corners). Every draw met both rows:

   ===========================================  ==================  ==================
   figure over 20 draws (worst, with its draw)  ff_hot              ss_cold
   ===========================================  ==================  ==================
   cycles1 (at most 32)                         18 (draw 1)         21 (draw 19)
   cycles2 (at most 32)                         23 (draw 1)         25 (draw 19)
   integ1 final common mode (mV, window 30)     17.0 (draw 18)      17.4 (draw 18)
   integ2 final common mode (mV, window 30)     24.0 (draw 3)       24.1 (draw 8)
   mean offset, integ1 / integ2 (mV)            8.2 / 14.9          8.2 / 15.1
   ===========================================  ==================  ==================

   integ2 keeps the smaller margin, 6 mV to the bench's window, since its summing node takes up
   integ1's output common mode as well as its own offset.

Second integrator's pole
   ota2's gain of 13.0, 15.0 and 11.9 (tt, ss_cold, ff_hot) gave beta2 = 0.935 at ff_hot, which
   costs about 5 dB of SQNR against an ideal pole. Longer NMOS devices at the same vbn do not
   keep their current, because the kit's short devices have the higher threshold. A 2.6u/0.26u
   device carried 12.8 uA where the 1.3u/0.13u one carried 1.0 uA (scratch inverter, tt).
   Single long devices sized back to the same current (0.4u/1.5u NMOS, 8u/2u PMOS) reached an
   intrinsic gain of about 35, but their PMOS gate level drifted 12 to 31 mV from that of an ota1
   side across the corners, and that difference lands one-for-one on the output common mode.
   Each ota2 NMOS is now two 3.3u/0.13u devices in series, which follow the bias diode's
   threshold. The intrinsic gain rose from 16.5, 18.6 and 15.5 to 43.7, 48.6 and 40.1 at the same
   1.0, 0.74 and 1.49 uA a side, and with the unchanged 2.6u/0.3u loads the PMOS gate level is
   within 3 mV of an ota1 side's at every corner. The gate load is 8.9 fF, so the level shift and
   its refresh capacitor grew from 80 to 100 fF. The Miller charge of the upper device's
   gate-drain capacitance still takes about a quarter of the gain from the summing node.

   The beta2 bench (``scileak.beta2``) clocks integ2 and its three adders from clkgen, drives u1
   through 1 kOhm, holds u2 at +-0.3 and +-1.0 VR and fits u2[n+1] = beta2 u2[n] + a2 u1[n] + c
   at the end of each phase 2. Its gain is the slope of u2 against the summing nodes over the
   same record. The stability bench reads the gain from a step in the held phase and gives lower
   values. Schematic figures from ``signoff sim``:

   ===========================================  ========  ========  ========
   figure                                       tt        ss_cold   ff_hot
   ===========================================  ========  ========  ========
   beta2, every hold                            0.9806    0.9819    0.9791
   beta2 at 0.3 VR                              0.9822    0.9836    0.9807
   beta2 at 1.0 VR                              0.9805    0.9818    0.9789
   a2                                           0.665     0.668     0.668
   ota2 gain, beta2 bench                       37.3      40.4      35.6
   ota2 gain, stability bench                   22.6      27.7      18.2
   ota2 gain before, stability bench            13.0      15.0      11.9
   ota2 current, beta2 bench (uA)               2.13      1.53      3.17
   ota2 phase margin, stability bench (deg)     83.2      83.1      81.9
   ota1 gain, stability bench                   14.4      17.0      12.8
   ===========================================  ========  ========  ========

   The phase margins at tt and ff_hot are lower bounds (one mode only). integ1 settles in 150.1 ns
   at tt and 174.1 ns at ss_cold (settle bench, 154.6 and 193.5 ns before), and the noise
   estimate is unchanged (-85.0 and -83.0 dBFS thermal at tt and ff_hot, -75.5 and -75.1 dBFS
   ota1 flicker). The trim bench at tt gives a1 = 0.430 and the code for beta1 = 1 at 15.58.

Start-up bench current unread
   After the clock period moved into the shared include, the start-up bench's current window
   read ``{30*tclk}`` in a meas line of its control section. ngspice does not expand that param
   there, so the meas failed and every row of the bench was void. The window is now computed in
   the control section from its own period.

Trim sweep of the first integrator
   The first sweep of beta1 against the code was a scratch testbench with clock phases from bench
   sources and 300 fF loads in place of the adders. It is replaced by the trim bench
   (``scileak.trim``), which clocks integ1 with integ2 and three adders from sources timed like
   clkgen at the corner, holds u1 at +-0.24 VR and steps the code once a cycle, and fits beta1 by
   least squares over u1 at the end of phase 2. Its figures are in the datasheet. With the
   repaired OTA (gain about 14) the code for beta1 = 1 is 15.5 at tt, 14.0 at ss_cold and 16.2 at
   ff_hot. The spread is more than one step, so every transistor testbench holds the code of its
   corner (14, 15 or 16), chosen in the deck from the corner's supply.

Fast mode after a step of u1
   After a step of u1 the apparent beta1 is off by 0.003 to 0.008 and the error halves every
   cycle. It is the gate refresh, which carries about 0.25% of a change of u1 into the next cycle.
   With 3 cycles left out after each push the trim bench read step_max 0.0052 at tt (failing) and
   a false swing difference of 0.0008. It left 8 cycles out (24 now, for the slow state of the
   chopper described below), and the real-number model must carry this pole or use the settled
   beta1.

Idle trim units held at refn
   The repair that gave the deselected trim plates a DC path first held them at refn. Each idle
   unit was then a fixed capacitor from the summing node to refn, up to 274 fF a side, which
   slowed settling from 149.8 to 175.2 ns at tt (243.7 ns at ss_cold) and moved the code for
   beta1 = 1 from 24.4 to 28.2. The idle plate is now shorted to its own top plate. It holds no
   charge and samples no noise, and settling returned to 150.3 ns at tt with the code at 24.4.

Trim plan open loop under mismatch
   The trim bench plans every push of u1 from a nominal pole with no offset. In the first mismatch
   run four of the first eleven draws failed ('u1 does not take two distinct levels') and others
   clipped (u1 peaks of 1.3 to 1.4 VR). In draw 2 the offset moved u1 by 0.016 VR a cycle, which
   over the 163 planned cycles ran u1 to its clipping level. A short probe run now pushes u1 to
   +-0.24 VR at code 15 and fits the pole, a1 and that offset; the main run's plan takes the pole
   and a1 from it and adds a constant drive against the offset. Draw 1 then peaked at 0.50 VR
   against 1.32 before. At tt the nominal figures moved by under 0.01 code.

Trim under mismatch
   ``make trim-mismatch`` ran the trim bench with the probe over 20 mismatch draws at tt (seed 1,
   two runs at once, 348 to 494 CPU seconds a draw):

   ====================================  ========  ========  ========  ========
   figure                                mean      sigma     least     greatest
   ====================================  ========  ========  ========  ========
   code for beta1 = 1                    15.50     0.69      14.43     16.87
   largest step between adjacent codes   0.00209   0.00007   0.00196   0.00226
   beta1 at code 0                       0.9727    0.0014    0.9703    0.9750
   beta1 at code 63                      1.0828    0.0025    1.0789    1.0871
   superposition error                   0.00070   0.00040   0.00033   0.00148
   offset, u1 change a cycle (VR)        0.0018    0.0084    -0.0149   0.0150
   ====================================  ========  ========  ========  ========

   The largest step stays under the specification's 0.004 in every draw. The code for beta1 = 1
   moves by about 2 codes at 3 sigma, about as far as it moves between corners, which the
   calibration has to follow; the transistor benches hold each corner's nominal code.

Trim fit with the chopper
   ota1's offset now changes sign every cycle. The trim fits take one more term, d times the sign
   of ch in the following cycle, which the deck knows because the chopper starts low and toggles
   once a cycle (printed as ``chop_offset``). In the fit's own model test an alternating 0.002 VR
   with the old fit moved step_max from 0.0016 to 0.00178 and the code for beta1 = 1 by 0.03. The
   mismatch offset of the table above (sigma 0.0084 VR a cycle) is about four times that.

Trim with the chopper running
   With the chopper running, the trim bench (``signoff sim``, runs trim_tt, trim_ss and trim_ff,
   schematic) gave:

   ======================================  ===============  ===============  ===============
   figure                                  tt               ss_cold          ff_hot
   ======================================  ===============  ===============  ===============
   largest step between adjacent codes     0.00385          0.00262          0.00423
   code for beta1 = 1                      17.39            15.88            18.80
   beta1 at code 0 / 63                    0.9673 / 1.0790  0.9707 / 1.0830  0.9644 / 1.0758
   superposition error                     0.0052           0.0036           0.0052
   a1                                      0.429            0.433            0.428
   ======================================  ===============  ===============  ===============

   Before the chopper the step was 0.0021 at every corner and the codes 15.51, 14.02 and 16.17.
   The tt deck rerun by hand with ch held low gave step 0.00205, code 15.63, beta1 0.9724 and
   1.0829 at codes 0 and 63 and a superposition error of 0.0005, so the switches alone change
   little and the swapping itself lowers beta1 by about 0.005. Every single-bit code then reads
   about 0.0006 above the slope, the superposed table overshoots the measured codes by up to 0.0052
   (code 63), and the largest step is found where measured and superposed codes meet. ff_hot
   misses the 0.004 limit. The NMOS gate-drain capacitance of each gate island (about 0.75 fF
   against the drain's jump of u1) accounts for about 0.0007 of beta1 only, and a fit with a term
   in u1 two cycles back was singular on these runs. The cause is the slow state of the next
   entry, and beta1 itself stays additive in the code.

Slow state after a push with the chopper running
   With the chopper running, each push of u1 leaves a state in ota1 that lowers the apparent
   beta1 in the cycles that follow and keeps about 0.94 of itself each cycle. A study deck pushed
   u1 to +-0.24 VR at one code and held the code for up to 30 cycles (schematic, tt, runs long_tt
   with the chopper running and long_tt_held with ch held low):

   =====================================  ==========  ==========  ==========  ==========
   apparent beta1, cycle after the push   2           12          15          29
   =====================================  ==========  ==========  ==========  ==========
   code 20, chopper running               0.99934     1.00301     1.00385     1.00567
   code 20, chopper held                  1.00752     1.00762     1.00763     1.00763
   code 0, chopper running                0.96509     0.96883     0.96906
   code 0, chopper held                   0.97249     0.97242     0.97242
   =====================================  ==========  ==========  ==========  ==========

   The running figures still rise by about 0.0001 a cycle after 29 cycles, so the settled beta1
   could not be reached in a practical hold. A first-order state excited by the change of u1 fits
   these cycles only to 1e-4 VR against 1e-5 VR with the chopper held, and it was not used.

   The old trim bench fitted each code once a cycle, 9 to 24 cycles after the push, always in the
   same order. The single-bit codes came early and the multi-bit codes late, so the superposed
   codes took the sum of six increments of the decay. Compared at the same delay after their
   push (study deck with one push for each code, 6 cycles at another code and 6 at the code,
   mean of the last two because in a single cycle of this deck the fit's alternating term cannot
   be told apart from beta1, schematic, ff_hot, run study_ff), the steps are 0.0015 (0 to 1),
   0.0020 (15 to 16 and 31 to 32), 0.0017 (47 to 48), 0.0015 (48 to 49) and 0.0014 (62 to 63),
   and beta1 is additive within 0.0002 (beta1(31) against beta1(15) + beta1(16) - beta1(0),
   beta1(63) against beta1(31) + beta1(32) - beta1(0)). At tt the same deck gave 0.0020 (0 to 1)
   and 0.0019 (15 to 16) before its open-loop plan ran u1 into its clipping level (run
   study_tt).

   The bench now holds SETTLE_CODE (16, near beta1 = 1 at every corner) for 24 cycles after each
   push, runs the sweep backward in the second repeat and starts every sweep block on the same
   chopper sign. Every code then has the same mean delay after its push and meets both chopper
   signs at each level, which keeps the alternating term (``chop_offset``) apart from beta1.
   Schematic figures from ``signoff sim`` (runs bench_tt, bench_ss and bench_ff), with the tt
   deck also run with ch held low (run held_tt):

   ======================================  ===============  ===============  ===============  ===============
   figure                                  tt               ss_cold          ff_hot           tt, ch held
   ======================================  ===============  ===============  ===============  ===============
   largest step between adjacent codes     0.00221          0.00251          0.00221          0.00193
   code for beta1 = 1                      17.00            15.21            18.44            15.75
   beta1 at code 0 / 63                    0.9705 / 1.0798  0.9733 / 1.0838  0.9680 / 1.0766  0.9723 / 1.0826
   superposition error                     0.0004           0.0008           0.0012           0.0003
   a1                                      0.428            0.432            0.427            0.430
   CPU seconds (cycles)                    352 (330)        360 (330)        346 (330)        494 (332)
   ======================================  ===============  ===============  ===============  ===============

   The old bench took 215 to 228 CPU seconds a corner for 199 cycles. With ch held the new method
   gives the figures of the old one within 0.00012 of step and 0.12 of code. With the chopper
   running the steps of the table still spread from 0.0008 to 0.0025 (0.0015 to 0.0019 with ch
   held), so about 0.0005 of each fitted code is left of the state. The mean delay of the sweep is
   now about 33 cycles, and the state has not decayed there either. Code 0 at tt read 0.97050 in
   the bench, against 0.96906 after a 15-cycle hold (still rising) and 0.97231 with ch held. If
   the settled beta1 with the chopper running is near the held one, as the rising holds suggest,
   every code reads about 0.002 low. That error is common to every code, so it hardly changes the
   steps, but the code for beta1 = 1 is then about one code high (17.00 at tt against 15.75 with
   ch held). The modulator's loop sees this state too, and how far it changes
   the in-band leak is not measured. Its source inside ota1 is not located. The level shift keeps
   about 1/3 of its charge through each refresh (0.5 pF against 1 pF), far less than 0.94, so the
   state is elsewhere.

Trim bench too slow
   The first trim bench gave each code its own push and hold, 138 cycles at about 5.3 s a cycle.
   Stepping the code once a cycle while u1 is held, with a 20 ns largest step, brought it to about
   7 CPU minutes a corner. A 2 ns largest step gave the same u1 within 4e-5 VR. An instant supply
   step under ``uic`` stopped the first version with 'timestep too small', so the supply ramps
   over 80 ns.

Kick at the start of phase 2
   u1 moves by about 0.4 V within 1 ns of the DAC edge, against the step that follows, and then
   settles. It is the DAC step fed through Ci to the output before the OTA responds. Moving the
   DAC edge in the settle bench moved the kick with it (at ff_hot with the DAC 15 ns into phase
   2, u1 moved less than 20 mV before the edge and from -270 to -670 mV within 1 ns after it). The
   settle bench now drives the DAC from the loop logic, whose selections arrive 0.14 to 0.30 ns
   after p2. The summing nodes fall to 0.048 V at the lowest (tt), so no junction is forward
   biased at any corner.

Comparator
----------

Inverted decisions at ff_hot
   The first set-reset stage pulled the latch nodes down through ratioed NMOS devices. At ff_hot
   both StrongARM outputs rise together by about 0.45 V before they separate, which is above VTN
   there, so the stage flipped the wrong way. A NOR latch replaced it.

Hysteresis of about 0.9 mV
   The NOR latch loaded the StrongARM nodes differently in each held state. Inverters between the
   latch nodes and a NAND set-reset latch removed the hysteresis (none measurable at 3 uV
   resolution).

Offset sigma of about 9 mV
   With a strong tail (4u/0.13u) and an input common mode of 0.2 V, the PMOS pair runs at about
   0.6 V of overdrive and gains little before the latch regenerates, so the latch mismatch reaches
   the input almost unreduced. A weaker tail (1u/0.5u) and longer latch devices (PMOS 2u/0.5u,
   NMOS 2u/1u) brought sigma to 3.3 to 4.8 mV. A still weaker tail (0.3u/2u) lowered the offset
   further but took 12 ns to decide at ss_cold, so the chosen sizes trade the two.

Adder
-----

Input switches on the early phase
   The adder's input switches open on p1e, so the comparator inputs are purely capacitive when it
   fires and the kickback cannot reach the integrator outputs through conducting switches.

Parameter named ln
   A deck parameter named ``ln`` is read by ngspice as the logarithm and breaks the kit's models.

Weights from the measured gains
   The u1 and u2 weights assumed a1 = 0.4 and a2 = 0.6, where the trim bench measures a1 = 0.43
   and the beta2 bench a2 = 0.666 at tt. With those and beta2 = 0.935 the loop equations gave
   77.4 dB of SQNR (worst tone 75.5 dB). The weights are now 2 / a1 = 4.65 and 1 / (a1 a2) = 3.49
   x units, from the tt figures.

Clock generator (clkgen)
------------------------

Slow delay ramps
   req1 and req2 ramped for 12.8 to 14.9 ns through the 2.55 um series PMOS into four inverters,
   and slow1n and slow2n for about 6 ns. That drew crowbar current, made the phase edges sensitive
   to supply noise, and was where ngspice took its diverging steps in the whole runs. Each delay is
   now a chain of short inverter stages (six at l = 1.8 um for the gap, two at l = 2 um for the
   hold), so no edge inside clkgen is slower than 2.8 ns, at a cost of 28 devices. A Schmitt stage
   after each ramp stopped the settle run with 'timestep too small' as it snapped (feedback 0.3 um)
   or completed by chance (0.15 um), and a pull-up fed back onto the ramp stopped at the first
   falling edge, so both were dropped. A gap chain at l = 1.6 um gave 6.5 ns of non-overlap at tt,
   too little for ff_hot. The first stage of each hold chain swings about 0.36 V beyond the rails
   when its fast input edge couples through, as the old slow stage did.

Too little non-overlap
   The first delay devices (1 um and 0.5 um long) gave only 1.5 to 3.3 ns of non-overlap and 0.25 to
   0.45 ns of early-phase lead. They were lengthened in steps to 2.55 um (non-overlap) and 3.3 um
   (lead). One step gave 15.4 ns at ss, 70 C, 1.08 V with 300 fF loads, over the 15 ns limit, and was
   backed off to 2.55 um.

Loop logic
----------

Too many transistors
   The first RTL mapped to 328 transistors. A decoded pointer with one multiplexer per unit brought
   it to 290, of which the four flip-flops with asynchronous reset take 128. That decode gave the
   unused pointer state 3 two units at once. Decoding state 3 as pointer 1 costs 18 transistors
   (308).

Undriven outputs in synthesis
   Yosys's ``check`` reported undriven outputs until the Liberty file was read with
   ``read_liberty -lib``.

Reset missed at time zero
   Icarus saw no falling edge on a reset that was low from time zero, so the testbench now drives
   rst_n from unknown to low.

Recovery violation in the gate-level run
   The testbench released reset and raised clk in the same time step. It now waits 20 ns between
   them.

Whole-modulator testbench (dc)
------------------------------

No operating point
   The switched-capacitor nodes have no DC path, so the operating point failed at every source and
   gmin step. The testbench now ramps the supply from zero in 0.8 us and starts the transient from
   zero (``uic``), which is also the power-up case the common-mode feedback and the bias must
   survive.

Every run simulated twice
   In batch mode ngspice runs the deck's analysis again after a ``.control`` block that calls
   ``run``. The control blocks now end with ``quit``.

Time step held at 1 ns
   With a print step of 1 ns ngspice also limits its largest step to 1 ns, which gave 1,300 time
   points a cycle. A print step of 5 ns and a largest step of 10 ns gave about 440.

Time step too small at clock edges
   Whole-modulator runs stopped with 'timestep too small' about 10 ns after a rising clock edge,
   at a cycle that depended on the corner and the input. The node that ngspice named (refp, refn
   or inp) only comes first in its node order.

   Cause (Tool notes, section Whole-modulator transients): while req1 ramps for about 12 ns
   through the long series PMOS, the step grows to 0.4 to 1.3 ns, and one such step lands where
   req1 snaps the minimum inverters and p1e and p1 rise and clock the flip-flops. Newton diverges
   on that step. The kit's PSP model has no voltage limiting, and after a rejected step ngspice 45
   restarts it from the diverged iterate, so every shorter retry fails too. Whether the step
   diverges depends on the circuit's state, which is why the stop moved with corner and input.

   ==============================================  =============================================
   attempt                                         result
   ==============================================  =============================================
   1 pF pad capacitance on clk and rst_n, shunt    the failures at cycles 3 (ff_hot) and 2 (tt,
   of 1e12 ohm on every node (``rshunt``)          0 FS) went away; later ones remained: ff_hot
                                                   at cycle 50, tt at +0.6 FS at cycle 89, tt at
                                                   0 FS at cycle 162 (sparse solver)
   trapezoidal integration (ff_hot, 52 cycles)     stopped at cycle 29
   KLU solver (``.option klu`` in the dc bench)    ff_hot passed 52 cycles in a scratch run, but
                                                   in the signoff run tt stopped at cycle 38, tt
                                                   at 0 FS at cycle 122, tt at +0.6 FS at cycle
                                                   13 and ff_hot at cycle 138
   adders' p1e switches from a buffered copy of    tt at +0.6 FS ran 40 cycles, but the same
   p1e (two inverters in the top netlist)          change stopped at cycle 6 in another run
   step limiter in the bench (below)               all six whole runs of the rows completed
   ==============================================  =============================================

   Fix: the dc bench carries an independent source connected to nothing but a 1 MOhm load. Its
   PWL has a corner every 0.3 ns from 8.5 to 18.4 ns after each rising clock edge, repeated each
   cycle. ngspice keeps the step after a breakpoint at a tenth of the gap to the next, so the
   longest step in that window falls from 1.3 ns to about 0.16 ns. The window covers the rise of
   p1e and p1 at every corner (10.3 to 11.8 ns at ff_hot, 12.1 to 12.7 ns at tt and 15.9 to
   17.3 ns at ss_cold) and must follow any change to clkgen's delays. It costs about 200 time
   points a cycle. Looser tolerances made the stops worse (reltol 1e-3 stopped at cycle 10, at
   the falling edge). The cure is in the bench, not the circuit.

Time step too small with the sharp clock generator
   With the slow ramps gone from clkgen (every internal edge under 2.8 ns) the limiter was dropped
   from the dc bench. Six of seven whole runs stopped again, at the moments when p1e and p1 rise
   and clock the flip-flops or while clk itself falls, and the seventh was stopped by hand when the
   circuit changed. The limiter now has a second window, from 0.3 ns
   before to 3.3 ns after each falling clk edge. The cure stays in the bench. Its windows cover
   13.5 ns of each cycle with steps of at most about 0.16 ns, and a whole run then took about 70
   CPU minutes (next entry).

   ==============================================  =============================================
   attempt (repaired circuit, 192 cycles)          result
   ==============================================  =============================================
   no limiter, trtol=20, six runs                  stopped at cycle 14 (ff_hot, 10.8 ns after the
                                                   rising edge), 39 (ss_cold, 13.8 ns), 51 (tt at
                                                   +0.6 FS, 11.4 ns), 26 and 57 (tt at -0.6 and
                                                   0 FS, 0.6 ns into the falling edge); tt at
                                                   0.25 FS stopped by hand
   no limiter, default trtol, tt at 0.25 FS        stopped at cycle 49, 34.7 ns after the rising
                                                   edge
   limiter at both edges, default trtol, six runs  all six completed in ``.ci/run``, 69 to 71 CPU
                                                   minutes and 722 to 732 time points a cycle
   ==============================================  =============================================

   trtol=20 cut the time points a cycle from 600 to 469 in a whole run on the first circuit with
   the limiter, but its codes left those of the run before it at cycle 3 (the sinc2 mean was the
   same). The comparator inputs at the decisions are not recorded, so it is not known whether
   that decision was near its threshold. trtol=20 was left out then, since the stops above show
   that longer steps are the hazard; the next entry takes it up again.

CPU time of the whole run
   A whole run took 69 to 71 CPU minutes, and six of them set the length of ``.ci/run``. About
   90% of the time is device evaluation, so the cost is the Newton iterations a cycle times the
   740 MOSFETs. Trials of 48 or 24 cycles from the same decks, with the comparator inputs saved at
   each decision (iterations a cycle from ngspice's count, codes against the run of ``.ci/run``):

   ====================================================  ==========  ===========================
   settings (tt, 0.25 FS unless named)                   iterations  result
   ====================================================  ==========  ===========================
   limiter every 0.3 ns, trtol 7, 10 ns largest step     3295        the settings of ``.ci/run``
   (48 cycles)
   trtol 20 (48 cycles)                                  2552        same codes
   limiter every 0.6 ns (48 cycles)                      3124        same codes
   limiter every 0.6 ns, trtol 20 (48 cycles)            2385        same codes
   trtol 20, 20 ns largest step (24 cycles)              2478        same codes
   trtol 20, trapezoidal integration (24 and 48 cycles)  2155        same codes at tt; at ss_cold
                                                                     and ff_hot the second
                                                                     decision's inputs moved by
                                                                     76 and 225 mV and the codes
                                                                     left the run's from cycle 2,
                                                                     while gear with trtol 7 and
                                                                     20 agreed within 0.4 mV
   limiter every 0.6 ns, trtol 20, 20 ns, six whole      --          ss_cold stopped at cycle 11,
   runs                                                              1.2 ns after a rising clk
                                                                     edge, outside the windows;
                                                                     the other five were stopped
                                                                     by hand near cycle 56
   ====================================================  ==========  ===========================

   Trapezoidal integration is not used. With trtol 20 the steps outside the limiter's windows
   grow long enough to reach an edge that the windows leave open, so the windows now cover every
   phase edge: 18 ns after each rising clk edge and 17.4 ns from each falling one. With these
   settings (limiter every 0.6 ns over every edge, trtol 20, 20 ns largest step) all six whole
   runs completed, six at once beside two trim runs:
   36 to 38 CPU minutes, 544 to 555 time points and 2,341 to 2,449 Newton iterations a cycle,
   against 69 to 71 minutes and 3,214 to 3,323 iterations before. tt at 0.25, 0 and +0.6 FS gave
   the codes of the run before cycle for cycle. tt at -0.6 FS left them at cycle 37, ss_cold at
   cycle 167 and ff_hot at cycle 108, each at a decision whose comparator input was 0.10, 0.04
   and 0.55 mV from its threshold. The sinc2 means moved by at most 0.0033% FS (-0.6 FS: 0.0098
   against 0.0065).

Time step too small on the supply ramp
   Twelve-cycle dc runs stopped with 'timestep too small' at 0.25 to 0.37 us, while the supply
   ramp crossed the threshold voltage: on the released circuit at ss_cold with 0 FS in, and with the
   bootstrapped switch's devices in an isolated p-well at tt (0 FS) and ss_cold (0 and 0.25 FS).
   Every node ramps slowly there, the same trap as at the clock edges. A second limiter in the
   dc bench, a pulse train with a corner every 2.5 ns until the clock starts, let all of them
   run. It costs about 1,600 accepted time points a run, about 1.5% of a 192-cycle run; a corner
   every 1 ns cost 4,200.

Progress of the whole run
   A stop every 16 cycles echoes the progress into the run's log, which ``make dc`` shows. A
   ``stop when`` that has been met stays met, so with every stop set at the start each resume
   stopped again at once and the run never passed the first one. Each stop is now deleted by its
   debug number before the run resumes. The deck's ``.meas`` lines were taken at the first stop,
   so the currents are now measured in the control block after the last resume.

Output common mode after the first integrator's scaling
   With the load-bias servo and the chopper, the start-up bench's final common mode sat 2.4 mV
   (integ1) and 0.7 mV (integ2) from the mean of the references at tt. After the first
   integrator was scaled by two it sat 13.7 and 13.0 mV low at tt, 15.0 and 15.8 mV at ss_cold
   and 13.6 and 12.9 mV at ff_hot, and ota1 drew 12.9 uA at tt where its sizes give about 10.
   Doubling the bias block's reservoirs changed neither offset by more than 0.4 mV.

   Cause: the scaling widened ota1's devices from 2.5 and 6.9 um to 5 and 13.8 um, while the
   replica inverter that sets vbp stayed two 2.5 and 6.9 um copies. The kit's threshold depends
   on the finger width (narrow-width effect), so at the same vbn an ota1 side carried about a
   quarter more than the replica. A one-front-end copy of the start-up deck at tt (scratch, 26
   cycles) showed ota1's gates on vbn to within 1 mV, the replica on the references' mean to
   0.2 mV, and the common-mode feedback holding gp 14.4 mV below vbp to carry the extra
   current, which sets the output common mode 14.4 mV low by its charge balance. integ2 follows,
   since its summing node takes up integ1's output common mode.

   Fix: each ota1 device is two fingers (ng=2) of the replica's width, and the replica is one
   ota1 side with the same fingers. ``signoff sim ... cm_startup`` at tt, ss_cold and ff_hot
   (schematic) then gave 4.7 and 1.5 mV, 3.3 and 1.3 mV, and 2.8 and 1.6 mV, with ota1 at 9.9,
   7.4 and 14.1 uA and start-ups of 18 to 19 and 22 to 24 cycles.

Time step too small in the stability and trim benches
   On the scaled first integrator with the chopper, the stability bench stopped at ss_cold 17 ns
   after the first falling clock edge (0.59 us), and the trim bench at ss_cold at cycle 83 of 330,
   both with 'timestep too small'. Both now carry the dc bench's step limiter over the clock edges
   (``steplimit`` in ``benches/corner.inc``). The trim bench's figures at tt moved by under 1e-6 in
   the largest step and 0.001 of a code, and its cost rose from about 400 to about 600 CPU s a
   corner.

Time step too small at the rising clock edge
   In the first full ``make cm-mismatch``, draw 14 at ss_cold stopped with 'timestep too small'
   exactly at the rising clk edge of cycle 31 (30.273 us), and its figures were void. The limiter
   had no corner before the rising edge, so a step of up to 20 ns could end on the clock's own
   breakpoint. The limiter now has corners 0.6 and 0.3 ns before each rising edge, as before each
   falling one. A scratch copy of that draw's deck with the new limiter ran to the end: 19 and 23
   cycles, 5.7 and 13.2 mV. ``make cm-mismatch`` and ``make crossings`` were then rerun in full.

Planted CMFB fault not counted by the stability bench
   With integ1's common-mode feedback reversed, u1 rails and ota1's loop gain stays between 0.03
   and 0.27 over the whole sweep, so no margin can be read. The bench then exited with an error,
   signoff discarded every figure, and the fault stage of ``.ci/run`` reported that no item of
   ``ota1_cm_margin`` went from pass to fail (commit 2feb73c). The bench now prints the
   low-frequency loop gain of every loop it could sweep, leaves out a margin it cannot read, so
   that margin's row fails for want of a figure, and exits with an error only when a simulation
   fails. The fault is aimed at the project's row ``ota1_cm_loop_gain`` (at least 8), which reads
   0.18 with the fault and 13.2 to 15.6 without it.

Planted CMFB fault void at ff_hot
   On the circuit with ota1's devices as two fingers, ``.ci/run`` failed at its fault stage: with
   integ1's common-mode feedback reversed, the stability bench at ff_hot stopped with 'phase 1:
   no level of u1n in the log'. Its log line read ``operating 1 u1n 1.301Note: Starting dynamic
   gmin stepping``. ngspice's stdout to a file is block-buffered and its stderr is not, so the
   railed circuit's gmin-stepping notes landed inside a line that the bench parses. The benches'
   ngspice runs (``run_ngspice``) now keep stdout line-buffered (``stdbuf -oL``), as signoff does
   for decks. A test echoes 600 lines with a message on stderr every 50 and checks each line
   whole; it failed with the old call (597 of 600 whole) and passes with the new one.

Where the whole run's time points go
   Scratch copies of the dc deck, 24 cycles at tt unless named (the supply ramp adds about one
   period), counts from ngspice a period each, codes compared with the ``.ci/run`` of 0e835a1.
   Rows marked (a) used the deck of faa266a with the current cells and code 18, and no corners
   before the rising edge in the released limiter; the others used the deck of 0e835a1. In the
   released limiter (a), 530 of the 568 accepted points a cycle lie in its two windows (0 to 20 ns
   after the rising clk edge and 468 to 489 ns), about 40 elsewhere.

   ==============================================  ==========================================
   trial                                           result
   ==============================================  ==========================================
   limiter as released                             627 points, 2,576 iterations, same codes
   no limiter (a)                                  stopped at the second rising clk edge
   corners only before each rising edge (a)        stopped at cycle 2, 11.5 ns after the rising
                                                   edge, where p1e and p1 clock the flip-flops
   corners only before both edges (a)              stopped at cycle 22, 11.5 ns after the rising
                                                   edge; 463 points, 2,523 iterations before it
   windows at a corner every 1.2 ns                stopped at cycle 5, 11.6 ns after the rising
                                                   edge
   windows at a corner every 2.4 ns                ran at tt, ss_cold and ff_hot with the same
                                                   codes: 490 to 503 points, 2,451 to 2,830
                                                   iterations
   rising window cut to 8.4 to 18.6 ns             600 points, 2,614 iterations, same codes
   reltol 1e-3 (1e-4 in the project's options)     tt: 453 points, 1,675 iterations, same codes;
                                                   with 2.4 ns corners it stopped 3.3 ns after
                                                   the first falling edge. Over the first 80
                                                   cycles of the six whole runs it stopped at
                                                   ss_cold at cycle 2, moved the comparator
                                                   inputs by up to 9.6 mV, and four runs left
                                                   the released codes at cycles 20 to 78
   ==============================================  ==========================================

   Fewer limiter corners cut the points but not the Newton iterations, which stay near 2,500 a
   period, and whether a sparser limiter survives depends on the corner and the cycle. The edges,
   not the rest of the cycle, set the cost. reltol stays at 1e-4. None of these trials changed the
   product.

Whole run above 250 points a cycle
   The whole run's cost is set by clkgen's edges. Each gate transition in sequence costs about 5
   to 7 accepted points, clkgen makes about 40 of them a cycle, and the limiter's restarts add
   about 210. Three further attempts were made toward 250 points and 1,000 Newton iterations a
   cycle, in scratch decks at tt on the schematic (counts from ngspice a period each). None
   landed, and the target stays open (``whole-run-cost`` in ``signoff/pending``).

   ==============================================  =============================================
   attempt                                         result
   ==============================================  =============================================
   clkgen alone, 100 cycles, no limiter            327 points, 1,778 iterations, 25% of steps
   (reference)                                     rejected; ran to the end at tt
   clkgen alone, 40 cycles, dc bench's limiter     537 points, 2,176 iterations, close to the
   (reference)                                     whole run's 576 and about 2,700
   Schmitt clkgen: each gap and hold delay a       without the limiter 295 points against 327,
   current-starved ramp on a MIM capacitor into a  but 'timestep too small' at all three corners
   6-transistor Schmitt trigger, one edge delayed  (tt cycle 29, ss_cold 13, ff_hot 50), each
   (non-overlap 9.5 ns, lead 3.2 ns at tt)         on a ramp into a trip point; with the limiter
                                                   510 points and 2,247 iterations
   limiter without breakpoints: two quadrature     accepted points fell 12%, rejected steps
   sines of 4 ns period on 1 pF, same windows      doubled, iterations rose 7% and CPU 40%
   20 ns largest step raised to 50 ns              not decided: the scratch decks saved extra
                                                   vectors, so the progress stops' numbers were
                                                   wrong and every run ended early (32 cycles,
                                                   2 at ss_cold)
   ==============================================  =============================================

   A slow ramp into a Schmitt trip point is the same trap as a slow ramp into a small gate, so
   the ramp delay removes transitions but not the stops. Reaching 250 points needs a clock
   generator with far fewer transitions in sequence that also survives long steps.

Cost of the settle bench
   The settle bench took about 1,000 accepted points and 4,090 Newton iterations a cycle with a
   2 ns largest step over all 13 cycles. About 3,100 of those iterations fall in the 40 ns after
   each clk edge, where the time step follows the switching, and the rest in the 2 ns steps
   between edges. The bench now runs as the dc bench does outside the windows it reads: the step
   limiter of ``corner.inc``, trtol 20 and a 20 ns largest step. A second source with a corner
   every 3.5 ns covers phase 2 of cycles 10 and 11, which ``scileak.settlepost`` reads, and keeps
   every step there under 2 ns. The post now fails if a measured window holds a longer step. The
   run ends 40 ns into cycle 12, and the last cycle set none of the figures at any corner.

   Before and after were run at the same time at each corner (iterations and ngspice's analysis
   time for the whole run):

   =======  =====================  =====================  ==========================
   corner   before                 after                  settle_ns, ota1_ua
   =======  =====================  =====================  ==========================
   tt       53,144, 277 s          35,056, 189 s          155.35 to 156.04, -0.16%
   ss_cold  52,605, 230 s          34,868, 154 s          182.52 to 183.14, -0.13%
   ff_hot   53,610, 211 s          34,970, 141 s          122.65 to 123.62, -0.41%
   =======  =====================  =====================  ==========================

   The clock figures moved by 0.04 ns or less, under the time step at their crossings (0.05 to
   0.29 ns), and sum_min_v and step_mv stayed within their printed digits. settle_ns rose by
   0.6 to 1.0 ns, under the 2 ns sample spacing at which it was read before. It is read while
   the start-up still runs: at tt the windows from cycle 3 to cycle 11 settle in 95, 105, 116,
   123, 133, 138, 146, 149 and 155 ns. A slightly different start-up therefore moves it, and the
   trials below rule out the obvious causes.

   ==============================================  ==========================================
   trial                                           result
   ==============================================  ==========================================
   KLU, as in the dc bench (tt)                    the whole run had not finished after 292
                                                   CPU s (143 s without KLU), nor three cycles
                                                   when the same without KLU had ended (36 s);
                                                   cause not found
   grid corners every 5 ns                         steps up to 2.64 ns in the windows, since
                                                   ngspice starts each gap at a tenth of the
                                                   shorter of the gap and the last step
   no step limiter (tt, three cycles)              8,608 iterations against 8,869 with it
   trtol 7 (ff_hot)                                44,963 iterations; settle_ns 123.59 and
                                                   ota1_ua 16.209, as with trtol 20
   2 ns grid over cycles 8 to 11 (ff_hot)          ota1_ua 16.201, so the average is not
                                                   short of samples
   2 ns grid over the first 1.08 or 3 us (ff_hot)  settle_ns 123.54 and ota1_ua 16.22 in both
   ==============================================  ==========================================

   About 93% of the iterations now fall in the 40 ns after each clk edge (2,380 of 2,550 a cycle
   at tt), so the cost is about two thirds of what it was, not a third. A further cut needs fewer
   simulated edges, which means fewer cycles, and that moves settle_ns while it still drifts.

Cost of the offset bench
   Each mismatch sample ran 18 fresh transients of 1.55 us, two bisections of nine steps, and a
   third of its Newton iterations went to operating points where gmin stepping failed twice
   before source stepping found the point. The bench now goes to source stepping at once
   (``gminsteps=0``, the same point in 221 iterations instead of 3,108), starts its first decision
   40 ns after the clock, and finds the interval in one search run in which behavioural sources
   move x by 0.1 V, 50 mV and so on toward each decision. Each side then runs fresh tests at the
   product's timing after its prior decision: one at the middle of the found interval, which is
   read, and one at each bound that the middle's decision leaves open. The decision is monotonic
   in x, so the bounds prove that the nine-step bisection ends in the same interval. A bound that
   fails moves the interval, and the deck exits with an error after 40 passes.

   Before and after ran at the same time, one ngspice each (``signoff sim -j 1``):

   ===================  ====================  ============================
   corner               CPU s, before/after   offset_mv and hysteresis_mv
   ===================  ====================  ============================
   tt, nominal          89.6 / 33.2 (37%)     within 1 uV
   ss_cold, nominal     98.0 / 35.7 (36%)     within 1 uV
   ff_hot, nominal      81.9 / 37.0 (45%)     within 1 uV
   tt, 3 samples        224.6 / 100.6 (45%)   within 1 uV
   ss_cold, 3 samples   312.4 / 121.8 (39%)   within 1 uV
   ff_hot, 3 samples    264.9 / 101.0 (38%)   within 1 uV
   ===================  ====================  ============================

   The resolution is 0.78 mV in x, about 0.069 mV at the comparator (gain 0.088). A sample needs
   four to six proving runs, so it stays above a third of its old cost.

   ======================================  ================================================
   trial                                   result
   ======================================  ================================================
   20 ns largest step                      1,168 points against 1,161; the error estimate
                                           already holds the step near 5 ns, and 880 points
                                           lie in the 25 ns after the four clock edges
   shorter runs alone                      4% fewer iterations, since every test needs its
                                           four edges
   one transient steered by ``stop`` and   under ``ngspice -b`` the stop is ignored and
   ``resume``                              ``resume`` starts a new analysis
   ``noopiter``                            dynamic gmin stepping in 99 iterations, but a
                                           different start that moved the reading 0.4 uV
   search using its first decision         in one ss_cold draw that decision, right after
                                           the operating point, went the wrong way and the
                                           run failed; the search now skips it
   ======================================  ================================================

Cost of the trim and start-up benches
   The trim bench's limiter now has a corner every 0.6 ns from 0.6 ns before to 6 ns after each
   group of its PWL clocks' own edges, and none within 0.3 ns of a clock breakpoint, in place of
   the windows sized for clkgen at every corner. Before and after, run together, took 909 and
   850 CPU s at tt, 955 and 884 at ss_cold, and 907 and 849 at ff_hot. No beta, code table entry
   or code moved by more than a tenth of the fit's standard error (0.00025 to 0.00043, from the
   sweep fit's residual); code_unity moved by 0.012 at ss_cold.

   ======================================  ================================================
   trial                                   result
   ======================================  ================================================
   trim limiter 1.2 ns past each edge      probe run 27% fewer points and 22% fewer
   group                                   iterations, but the ss_cold main run stopped with
                                           'timestep too small' at cycle 283, 4.8 ns after
                                           an edge group
   clock edges on a 50 ps grid             16,069 points against 16,234; the points at the
                                           edges come from the circuit's response
   shorter holds in the trim plan          not run: the state after a push keeps 0.94 of
                                           itself a cycle, so 18 held cycles would lower
                                           every beta by about 5e-4, over the resolution
   cm_startup with fewer cycles            not usable: the row allows 32 cycles, and a start
                                           that never settles reads one more than the run's
                                           length, so a run of 32 or fewer would pass it
   ======================================  ================================================

   cm_startup spends 549 points a cycle at tt, 454 of them in the limiter's windows. Driving its
   front ends from PWL phases measured from clkgen, as trim does, would let the limiter sit on
   known edges, but it changes the bench's stimulus (the loaded clkgen) and was not tried. Both
   benches stay above a third of their cost (``bench-cost`` in ``signoff/pending``).

Offset samples that moved with the new search
   Over the 20 samples at tt of the two ``.ci/run`` runs before and after the new offset bench, 17
   samples agreed within 1 uV. Samples 14 and 20 moved by one step of the bisection (0.074 mV at
   the comparator) and sample 16 by two (0.149 mV). The 3-sigma bound moved from 9.675 to
   9.631 mV. The tests now start their prior decision after a 40 ns first phase instead of a full
   one, which changes the state that the prior decision starts from. That cause was not isolated.

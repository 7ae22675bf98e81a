Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
They worked concrete cases by hand and with the cycle-level planning estimate, and ran no circuit
simulation. A second reading later added the cases R1 to R4. Each row gives the failing case, its
severity, the fix now in the design, and the run that covers it. Where that run is not built yet,
the row names the entry in ``signoff/pending`` that keeps it open.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Idle input, two-level dither of 0.1, c of 0.12 VR: 9 of 16 seeds leave 1 - beta1 at 0.006 to
       0.012 after 100,000 cycles, because the leaky loop locks into a limit cycle aligned with the
       injection.
     - serious
     - An 8-level dither over +-1/3 VR while calibrating and c of about 0.18 VR, both stopped by
       cal_freeze. The margin stays small, so the model settles c, blanking, dither and step.
     - ``pole_error_from_0`` and ``pole_error_from_63`` of the model bench (not built yet, pending).
   * - 2
     - SNDR while calibrating at -3 dBFS is 70.5 to 72.9 dB, against 72 dB.
     - serious
     - The SNDR row is taken after calibration has converged with the tone present and then been
       frozen. The SNDR while calibrating is printed beside it.
     - ``sndr`` of the model bench (not built yet, pending).
   * - 3
     - At an OTA1 gain of 4 beta1 = 1 needs code 67, so the code saturates and leaves 0.006.
     - serious
     - OTA1 gain is held between 6 and 18 at every corner and one code adds 0.002 Ci1, which puts
       the code for beta1 = 1 between about 12 and 40.
     - The trim sweep of integ1 (doc/design_notes.rst) at tt. Per-corner extraction of beta1 in the
       model bench is not built yet (pending).
   * - 4
     - With the inverter gate at the 0.3 V summing node the NMOS current moves over 500 times from
       ss_cold to ff_hot, so gm falls to 7 uS at ss_cold and the output rails low at ff_hot.
     - serious
     - Each inverter gate is coupled through a level-shift capacitor and its DC level is refreshed
       every cycle from the bias block.
     - ``integ1_settling``, ``ota1_phase_margin`` and ``ota2_phase_margin`` at every corner, which
       print each OTA's current.
   * - 5
     - Offsets of +-20 mV on alternate comparators bring the frozen SNDR to 70.0 to 71.1 dB.
     - serious
     - The comparator is designed for 3 sigma below 10 mV, and the model draws comparator offsets.
     - ``comparator_offset`` (20 seeds). The model's offset draws are not built yet (pending).
   * - 6
     - Override only made the code follow cal_code_in, so runs meant to start from 0 or 63 started
       near 32.
     - serious
     - While cal_override is high the code register loads cal_code_in and the accumulator is held
       clear. Calibration continues from that code on release.
     - The calibration engine and its logic bench are not built yet (pending).
   * - 7
     - At 40% duty phase 2 is about 370 ns, less than the 400 ns settling window.
     - minor
     - Clock duty 48 to 52%, non-overlap 5 to 15 ns, phase 2 at least 420 ns at every corner.
     - The settle bench prints the phase widths at every corner, and the dc bench drives clk at
       48% duty.
   * - 8
     - About 1,100 devices at 500 time points a cycle make a 192-cycle run take about 45 minutes.
     - minor
     - The frozen whole-circuit run holds only the logic that acts under cal_freeze. A 16-cycle run
       is timed before the 192-cycle one.
     - The dc bench. Its device count and CPU time are in the README.
   * - 9
     - While injecting, u2 reaches 0.84 to 1.0 VR (0.25 to 0.3 V a side).
     - minor
     - u2 may reach 1.0 VR while injecting and OTA2 may compress there. The model clips each state
       at the swing that its block simulation shows.
     - The model bench (not built yet, pending).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every whole-circuit run holds cal_freeze, so a crossed injection pair or a reversed trim bus
       in the top netlist escapes. The correlator would then step the code away from beta1 = 1,
       while the DC error moves only about 0.1% of full scale.
     - serious
     - A short typical-corner run of the top netlist with injection on and the code overridden,
       compared with the model in the sign and size of the response to edges of c, and beta1
       checked at two unsymmetrical codes.
     - Not built yet, because the model and the calibration engine are not built
       (``cal-wiring-run`` in pending).
   * - R2
     - The estimate meets 0.005 in 97 to 99% of runs, and the rows take the worst of 288 runs, so
       tuning on the fixed sequences could pass the rows while 1 to 3% of other sequences miss.
     - serious
     - The correlator subtracts the known dither's shaped contribution and keeps the remainder
       when the accumulator trips. Before the calibration logic is written, every run must pass on
       several hundred dither sequences that were not used for tuning.
     - Not built yet (``cal-dither-subtraction`` in pending).
   * - R3
     - With cal_freeze and cal_override both high, freeze "holds the code" and override "loads
       cal_code_in". If freeze wins, a part cannot be set to its stored code with the full frozen
       SNDR.
     - serious
     - Override has priority for the code register: it loads cal_code_in even while cal_freeze is
       high, and cal_freeze still stops the injection and the dither. The logic bench tests all
       four pin combinations.
     - Not built yet (``cal_engine`` and ``logic_bench`` in pending).
   * - R4
     - A model bench that makes one mild mismatch draw per corner reports about 75 dB, while
       comparators with a 3-sigma offset of 20 mV pass ``comparator_offset`` and cost about 5 dB.
     - serious
     - sndr_db is the worst over a stated set of fixed-seed comparator and DAC mismatch draws,
       which includes 3-sigma comparator offsets of opposite signs, with the offset sigma measured
       at that corner.
     - Not built yet (``sndr`` and ``model-mismatch-draws`` in pending).

Review of the first circuit
---------------------------

The first circuit was then reviewed block by block from its netlists, with the settle, stability
and offset benches rerun at ss_cold and ff_hot and the whole-modulator run made from a clean clone.
Each row gives the failing case, its severity, the fix, and the bench or test that covers it with
its figure on the repaired schematic (tt, ss_cold, ff_hot unless stated).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each side refreshed its NMOS gate through 80 fF and its PMOS gate through its own 40 fF.
       Both sample differential kT/C that reaches the input one-for-one: the noise estimate gave
       -77.8, -78.1 and -75.9 dBFS in band (without the PMOS term), against at most -82 dBFS at
       ff_hot.
     - serious
     - ota1's level shift is 0.5 pF and its refresh capacitor 1 pF, with wider refresh switches.
       Both OTAs have one PMOS gate node for the two sides, so its refresh is common mode only.
     - noise bench (``scileak.noise``, an estimate from .noise of the held phase and kT/C):
       -85.0, -85.8 and -83.0 dBFS in band.
   * - 2
     - trim6's sampling, short and code switches, integ2's sampling switches and the CMFB sense
       switches passed u1 or u2 through a lone NMOS. At ss_cold a 1u/0.5u NMOS measured 30.7 kOhm
       at 0.6 V, 452 kOhm at 0.7 V and 21.7 MOhm at 0.8 V (scratch DC sweep).
     - serious
     - Complementary switches of long devices (at most 29.5 kOhm from 0.3 to 0.9 V at ss_cold),
       with the inverted code bits made inside trim6.
     - trim bench: beta1 at 0.06 and 0.36 VR of u1 differ by 0.00015, 0.00017 and 0.00012 (at most 0.0005 at
       ss_cold); integ2 misses 2.9e-7, 1.6e-7 and 1.2e-6 of a full-swing sample.
   * - 3
     - The stability bench rebuilt the integrators with behavioural sources for the common-mode
       feedback. Its margins of 89.6 to 110.3 degrees showed more phase than a single-stage loop
       has, and the common-mode loop was never shown.
     - serious
     - The bench clocks the real integ1 and integ2, holds phase 2, steps refp and injp, and fits a
       two-pole closed loop to each response (a lower bound where only one mode shows).
     - ``ota1_phase_margin`` 84.2 (bound), 81.0 and 82.8 (bound) and ``ota2_phase_margin`` 82.8,
       83.7 and 83.2 (bound) degrees, common mode 77.2 to 80.2 degrees.
   * - 4
     - No bench drove the bootstrapped switch at the ends of the input range.
     - costs margin
     - A boot bench at 0.3 and 0.9 V. It found the bottom-plate follower's gate 1.36 V above its
       source at tt (1.41 V at ff_hot, 1.27 V at ss_cold) as the fast precharge pulled the bottom
       plate down first. The precharge switch is now 0.15u/1u.
     - boot bench: that stress is 1.12, 1.06 and 1.18 V. Clock-edge feedthrough still puts other
       gate-source voltages at 1.27, 1.13 and 1.40 V for under 0.2 ns, above the supply
       (``bootswitch-stress`` in ``signoff/pending``). Tracking error at the end of phase 1 is
       below 1 uV.
   * - 5
     - The dc post accepted any run with at least 128 codes, so a run stopped early was scored.
     - costs margin
     - The dc post fails unless the run gave all 192 codes.
     - ``tests/test_measure.py`` with runs of 100, 150, 191 and 193 codes.
   * - 6
     - The settling test gave both windows the same time constant, so it could not catch a post
       that picks the first window.
     - minor
     - Windows of 10 and 30 ns time constants, in both orders.
     - ``test_settle_post_takes_the_slower_window`` (30 ln(1000) ns in both orders).
   * - 7
     - The offset bench clocked the adder and comparator from bench pulses that switch together,
       and every bisection step started from the same latch state.
     - minor
     - The clock generator clocks them, and the trip point is found once after a high and once
       after a low prior decision, each test in a fresh run. The offset is the mean of the two
       trip points and the hysteresis their difference.
     - ``comparator_offset`` -6.6 to 9.3 mV (20 seeds at tt), hysteresis -0.13 to 0.012 mV.
   * - 8
     - cm_startup counted any final common mode from 0.3 to 0.8 V as settled, and only the outputs
       started at the rails.
     - minor
     - A final common mode more than 30 mV from (refp + refn) / 2 counts as never settled, and the
       floating gate and refresh nodes start from the rails as well. The new criterion failed at
       first (66 mV for integ2 at ff_hot), from the PMOS loads' drain-induced barrier lowering at
       a drain 0.2 V wider than their bias replica's. The loads and the replica are now 0.3 um
       long, and ota2's loads are 0.75 of the replica's density.
     - ``cmfb1_startup`` 18, 19 and 18 and ``cmfb2_startup`` 22, 23 and 22 cycles, worst final
       common mode 28.9 mV from its level (integ2 at ff_hot, 1.1 mV inside the criterion).
   * - 9
     - u1 kicked by about 0.35 V at the start of phase 2, cause unknown.
     - note
     - It is the DAC step fed through Ci before the OTA responds (doc/design_notes.rst). The
       settle bench drives the DAC from the loop logic itself.
     - settle bench: lowest summing-node level 0.046, 0.051 and 0.046 V, so no junction is
       forward biased.
   * - 10
     - req1 and req2 in clkgen ramped for 12.8 to 14.9 ns through the long series PMOS into
       minimum inverters.
     - costs margin
     - Each delay is a chain of short inverter stages. The whole runs then stopped at other clock
       events, so the dc bench's step limiter now covers every phase edge.
     - settle bench: slowest internal edge 2.61, 2.82 and 2.70 ns, non-overlap 7.96, 9.71 and
       7.41 ns, p2 width 499.8, 498.1 and 500.3 ns. All six whole runs complete.
   * - 11
     - The deselected trim plates and the adders' dither nodes had no DC path.
     - costs margin
     - A deselected trim plate is shorted to its own top plate. The dither nodes are reset to refn
       in phase 2.
     - trim bench: beta1 at code 24 reached from below and above differs by 8.4e-6, 1.3e-5 and 9.6e-6. The dither
       reset has no check of its own, because every run holds the dither low.
   * - 12
     - The SPICE writer trusted the synthesised port order, DWA pointer state 3 selected two units,
       and the reference currents were not printed.
     - minor
     - ``rtl/write_spice.py --ports`` fails on another order, state 3 decodes as pointer 1, and
       the dc bench prints ``irefp_ua`` and ``irefn_ua``.
     - ``tests/test_write_spice.py``, the RTL testbench (state 3 forced), the dc runs
       (0.57 uA from refp and 0.63 uA into refn at tt).
   * - 13
     - ota1's flicker noise, found by the new noise bench, is -75.5, -75.8 and -75.1 dBFS in
       band, which with the thermal and quantization noise leaves about 70 dB SNDR at -3 dBFS.
     - serious
     - Open. The 0.3 um loads of row 8 lowered it from -70 dBFS. More gate area is limited by
       the gain window, and a refresh that auto-zeroes the inverter changes the architecture.
     - noise bench, ``flicker1_dbfs`` (``ota1-flicker`` in ``signoff/pending``).

Review of the repaired circuit
------------------------------

The circuit after the first review's repairs was reviewed again by reading the cells and the
stability, noise, boot and start-up benches, with single-device .noise runs of ota1, a start-up run
with a one-sigma weaker ota2 pair at ff_hot and a loop simulation of the architecture's equations.
Each row gives the failing case, its severity, the fix, and the bench or test that covers it with
its figure from the ``.ci/run`` of commit 0e835a1 (schematic, tt, ss_cold and ff_hot unless stated).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ota1's in-band flicker was -75.1 to -75.8 dBFS, which with thermal and quantization noise
       left 70.3 to 70.9 dB at -3 dBFS at ff_hot. The gate refresh sets a bias and stores no
       offset, so nothing cancelled it.
     - serious
     - ota1 is chopped at fs/2. Cross switches at the level shifts and transmission gates at the
       drains swap the two inverters every cycle, the gate refresh is steered to the inverter on
       its side, and a flip-flop in the loop logic, cleared by reset, drives the chopper.
     - noise bench: flicker -96.70, -97.27 and
       -96.15 dBFS (row ``noise_flicker``, an estimate from .noise). chop
       bench, 5 mV in series with one gate: -0.0108 mV a cycle at DC and
       5.932 mV at fs/2 with the chopper running, 2.425 and
       0.000501 mV held, at tt (row ``chopper_residual``). The chopper leaves a
       slow state after a push of u1 (0.94 a cycle), which the trim bench's sweep now averages
       over every code; its effect on the loop is for the model to measure.
   * - D2
     - The refresh capacitor on the DAC top plate is sampled with the DAC units, so the estimate
       counted about 3 dB too little phase-1 kT/C: -83.3, -84.1 and -81.6 dBFS thermal once
       corrected.
     - serious
     - The estimate refers the top-plate node's whole kT/C and the refresh node's, whose charge is
       worth the whole top-plate node over the refresh capacitor. The first integrator and ota1
       were scaled by two.
     - kick bench: a refresh-node kick moves u1 2.091 times as much as the same
       top-plate kick, 0.9800% from the capacitor ratio at tt (row
       ``refresh_referral``). noise bench: thermal -85.87,
       -86.73 and -83.74 dBFS, total
       -85.52, -86.36 and -83.50 dBFS (row
       ``noise_total``). ff_hot misses the -84 dBFS thermal aimed at by 0.3 dB.
   * - D3
     - beta2 of 0.935 at ff_hot and adder weights for a1 = 0.4 gave 77.4 dB SQNR in the loop
       equations, about 5 dB below an ideal pole.
     - serious
     - ota2's NMOS are two devices in series at the same current. The adders' weights are
       k1 = 4.65 and k2 = 3.49, from a1 = 0.430 and a2 = 0.666 measured at tt.
     - beta2 bench: beta2 0.9806, 0.9819 and 0.9791, a2
       0.6654 at tt (row ``integ2_pole``). The loop's SQNR waits for the model (``sndr`` in
       pending).
   * - D4
     - Flicker was integrated from 10 Hz, the flicker above the band was not folded, and one trim
       code stood for every corner.
     - minor
     - The band starts at ``BAND_LOWEST`` (1 Hz), the flicker's images at every multiple of the
       clock fold into the band, and the estimate reads the trim code that its run held.
     - ``tests/test_noise.py``.
   * - D5
     - The step fit's bound path put the second pole at the skipped time, so every margin read
       at least 76 degrees. A synthetic 30-degree record gave 83.5. The phase-1 loop and the
       common-mode loops were never measured, and the adder load was a stand-in.
     - serious
     - Loop gain from .ac by Middlebrook's double injection at each OTA's output devices (ota1's
       ahead of its chopper), differential and common mode, in both held phases, at the operating
       point that the clocked transient left, with the real adders and comparators as load. A
       margin that cannot be resolved fails. The planted CMFB fault is caught by ``ota1_cm_margin``.
     - stability bench: ota1 96.67, 96.28 and
       96.96 degrees, ota2 94.83, 94.53
       and 95.00, common mode at least 94.5 degrees.
       ``tests/test_stability.py`` holds the synthetic 30-degree loop, which fails the row.
   * - D6
     - A one-sigma weaker ota2 pair at ff_hot left the output common mode 35.7 mV off and
       cycles2 at 35 against 32, and the nominal worst was 28.9 mV against a 30 mV window.
     - serious
     - vbp is set by a servo that holds a replica inverter's output at the mean of refp and refn.
       ``make cm-mismatch`` runs the start-up bench over 20 mismatch seeds at ff_hot and ss_cold.
     - start-up bench: 18 / 22,
       19 / 24 and 18
       / 22 cycles, final common mode at most 4.2 mV off.
       ``make cm-mismatch`` (20 draws at ff_hot and ss_cold, design notes): every draw met both
       rows, at most 21 and 25 cycles, offsets at most 17.4 and 24.1 mV. The 14 mV nominal shift
       after the scaling was the replica's finger width (design notes).
   * - D7
     - The bootstrapped switch was judged against vdd, while its boosted gate sat 2.13 V above
       the body for 461 ns a cycle at ff_hot with 0.9 V in, and the gate release device's drain
       junction saw the same.
     - costs margin
     - The three devices on the boosted node sit in an isolated p-well tied to the boot
       capacitor's bottom plate. The boot bench judges every terminal pair of every device at
       full scale and 1.1 full scale against the kit's 1.6 V.
     - boot bench: worst pair 1.247, 1.115 and
       1.405 V (row ``bootswitch_stress``).
   * - D8
     - Five benches chose the trim code from the supply, the clock period and the step limiter
       were copied by hand, the documents did not mark unmet items, and ``make`` showed nothing
       for 45 minutes.
     - costs margin
     - ``benches/corner.inc`` holds the clock period, the trim code's bits and the step limiters
       for every bench. The locked corners' codes are in ``benches/code.inc`` (told apart by the
       supply, since a locked corner carries no param of its own), the crossings' in
       ``signoff/crossings.toml``, and the crossings table prints the code each run held. The
       README and the datasheet carry a table of open items. ``make`` prints the whole run's
       progress every 16 cycles from its log.
     - Reading, and ``make crossings`` (``doc/crossings.rst``), where each crossing holds its own
       code from ``signoff/crossings.toml`` and every row was met.

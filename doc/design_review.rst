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

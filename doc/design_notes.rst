Design notes
============

Each entry is a failure met while designing a block, with its cause and its fix. Figures come from
schematic simulation of the block's own scratch testbench unless a signoff bench is named.

Sampling switch (bootswitch)
----------------------------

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

Second integrator's summing-node common mode
   With its two bottom plates shorted in phase 2, Cs2 left the summing-node common mode almost
   without a restoring path, and it crept by a factor of 0.93 a cycle. Cs2 is split in halves that
   go to refp and refn in phase 2, which returns the common mode each cycle.

Refresh against the mean of both summing nodes
   A gate refresh referred to the mean of the two summing nodes carried differential charge from
   one side to the other. That is positive feedback, and it latched integ2 from a split start. It
   was dropped.

Operating point of the stability testbench
   With the phase-1 switches off, the floating nodes settled where gate and junction leakage put
   them (61 uA in one OTA). The phase-1 switches are now biased just past their settled levels, and
   bench sources hold the PMOS gates at the level the common-mode feedback gives, so the AC
   analysis starts from the phase-2 state.

   The stability testbench builds each integrator in its phase-2 state from the same devices as
   integ1 and integ2 rather than instantiating them, and behavioural sources in the testbench
   stand in for the switched-capacitor refresh levels. A change to either integrator must
   therefore be copied into it by hand. An AC analysis of the cells themselves needs a way to set
   the floating nodes from a transient, which ngspice does not offer.

Start-up testbench too slow
   The first version took 19 minutes a corner with a 1 ns step and ran its analysis twice. It
   also split both integrators in one copy, so integ1's large output overdrove integ2. It now uses
   a 5 ns step, 40 cycles and four copies (both low, both high, integ1 split, integ2 split).

Railed common mode counted as settled
   The start-up measure compared each state with its own final value, so an output common mode
   that ran to a rail looked settled. A final common mode outside 0.3 to 0.8 V now counts as never
   settled.

Trim sweep of the first integrator
   beta1 was measured from the decay of u1 with x held at +VR/3 and the DAC at +1/3, so that no
   charge enters, in a scratch testbench of integ1 and integ2 with clock phases from bench sources
   and 300 fF load capacitors in place of the adders. That testbench is not committed. The model
   bench will extract beta1 at each corner from its own runs (``model`` in ``signoff/pending``).
   One code moves beta1 by about 0.0016.

   ========  =====================  =========================  ===========
   corner    beta1 at 0, 32, 63     code for beta1 = 1         a1
   ========  =====================  =========================  ===========
   tt        0.960, 1.012, 1.060    24.4                       0.400
   ss_cold   0.962, 1.014, 1.057    24.3                       0.404
   ff_hot    0.960, 1.012, 1.060    24.8                       0.400
   ========  =====================  =========================  ===========

   Every transistor run holds code 24 (beta1 about 0.9994 at tt). beta2 is 0.935 and a2 0.600 at
   tt. After a large step there is also a fast mode of about 0.2% of u1 that decays by half each
   cycle, which comes from the gate refresh.

Kick at the start of phase 2 (open)
   In the settle run at tt, u1 jumps by about 0.35 V differential in the first 12 ns of phase 2,
   before the DAC selection arrives, and then settles to its final value within 150 ns. In that
   run the jump went against the step that followed, in both directions. Its cause has not been
   found. The gate refresh capacitor and the trim array, which both return charge at the start of
   phase 2, are the first suspects. The settling row includes the jump.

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

Clock generator (clkgen)
------------------------

Too little non-overlap
   The first delay devices (1 um and 0.5 um long) gave only 1.5 to 3.3 ns of non-overlap and 0.25 to
   0.45 ns of early-phase lead. They were lengthened in steps to 2.55 um (non-overlap) and 3.3 um
   (lead). One step gave 15.4 ns at ss, 70 C, 1.08 V with 300 fF loads, over the 15 ns limit, and was
   backed off to 2.55 um.

Loop logic
----------

Too many transistors
   The first RTL mapped to 328 transistors. A decoded pointer with one multiplexer per unit brought
   it to 290, of which the four flip-flops with asynchronous reset take 128.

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
   the falling edge). The cure is in the bench, not the circuit. A sharper edge in clkgen would
   remove the slow ramp where the trap starts, and is the repair to make in clkgen itself.

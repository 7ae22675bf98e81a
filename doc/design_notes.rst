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
   Runs stopped at random clock edges (tt at cycle 67, ff_hot at cycle 3) with 'timestep too
   small'. The clock reached the clock generator's input through 100 ohm alone, so each corner of
   the source waveform was a sharp break at a node of a few femtofarads. A 1 pF pad capacitance on
   clk (and on rst_n) rounds the edges, and the runs complete. A shunt of 1e12 ohm on every node
   (``rshunt``) keeps the capacitor-only nodes from making the matrix singular.

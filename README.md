# scileak

scileak is a second-order discrete-time delta-sigma modulator IP on IHP SG13G2 (sg13_lv devices
only) for a wearable biosignal and voice chip. It samples a differential input at 1.024 MHz with an
OSR of 64 (8 kHz band) and gives a 2-bit code each cycle. Both integrators run on deliberately
low-gain pseudo-differential inverter OTAs whose gates are level-shifted and refreshed from a
constant-gm bias. A 6-bit leakage-compensation array restores the first integrator's pole, and a
background calibration (not built yet) steps its code. The loop is a feedforward loop with a passive
adder per comparator, a 2-bit flash of three StrongARM comparators and a three-unit capacitor DAC
rotated by data-weighted averaging.

```
                 +---------------------+        +-----------------+
 inp, inn ---+-->| integ1              |--u1-+->| integ2          |--u2--+
             |   | 3 DAC units, ota1,  |     |  | ota2, injection |      |
             |   | trim6 (c0..c5)      |     |  +-----------------+      |
             |   +---------------------+     |                           |
             |            ^ sa, sb           v                           v
             +-------------------------> adder x3 (x + 5 u1 + 4.17 u2 - T)
                          |                  |
                          |                  v
                     loop_logic <--t0..t2-- comparator x3 <-- cmpclk
                  (DWA, output register) --> dout[1:0]
        clkgen: p1, p1e, p2, p2e, cmpclk        bias: vbn, vbp
```

## Results

Every figure below comes from schematic simulation (the kit's wire-load estimates, no extracted
layout). The dc rows were made by `signoff sim signoff/scileak.toml dc` at each corner and input,
and the other transistor rows by `signoff run signoff/scileak.toml` on the same circuit. The
transistor rows were run on the whole circuit or the named block at each corner. The model rows wait for the real-number model
and stand in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| dc_mean_error (% FS, 0.25 FS input) | at most 1 | 0.0000 | 0.0163 | 0.0326 | dc, whole modulator |
| dc_transfer (% FS at -0.6, 0, +0.6 FS) | at most 1 | 0.0065, 0.0000, 0.0065 | | | dc, whole modulator |
| supply_current (uA) | at most 60 | 10.27 | 7.53 (row is tt only) | 15.29 (row is tt only) | dc, whole modulator, 0.25 FS |
| integ1_settling (ns) | at most 400 | 149.8 | 210.5 | 119.0 | settle, integ1 with integ2, adders and comparators |
| comparator_offset, mean +- 3 sigma (mV, 20 seeds) | within +-40 | -11.6 to 11.2 | | | offset, comparator with its adder |
| ota1_phase_margin (deg) | at least 60 | 103.9 | 89.6 | 106.4 | stability |
| ota2_phase_margin (deg) | at least 60 | 104.1 | 110.3 | 105.9 | stability |
| cmfb1_startup (cycles) | at most 32 | 20 | 28 | 20 | cm_startup |
| cmfb2_startup (cycles) | at most 32 | 23 | 22 | 23 | cm_startup |
| bias_startup (us) | at most 20 | 4.87 | 4.87 | 4.90 | bias_startup, 5 us supply ramp |
| trim_step | at most 0.004 | not built | | | trim (pending) |
| sndr, pole_error_from_0, pole_error_from_63, model_agreement | | not built | | | model (pending) |

Other figures printed by the same runs:

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| OTA1 current (uA) | 5.2 | 3.7 | 7.6 | cm_startup |
| OTA2 current (uA) | 2.3 | 2.3 | 3.0 | cm_startup |
| bias current (uA) | 2.05 | 1.27 | 3.27 | bias_startup |
| phase 2 width (ns) | 500.2 | 496.7 | 502.1 | settle, clk at 48% duty |
| non-overlap (ns) | 7.5 to 7.6 | 10.9 to 11.2 | 5.7 | settle |
| trim code for beta1 = 1 | 24.4 | 24.3 | 24.8 | scratch trim sweep (doc/design_notes.rst) |

The whole-modulator run has 648 MOSFETs (290 of them in the loop logic) and about 220 MIM
capacitors. The dc bench forces short time steps while p1e and p1 rise, because without them
ngspice stopped most whole runs with 'timestep too small' (doc/design_notes.rst). Its CPU time is
recorded below as a benchmark, not a test (time points counted over the run's 193 clock
periods, supply ramp included). The plan allows about 500 devices, 300 time points a
cycle and 15 CPU minutes a run, so the run is about three times over its budget.

| run (192 cycles, one thread, six runs at once on 8 cores) | CPU (min) | time points a cycle |
|---|---|---|
| tt, 0.25 FS | 40.8 | 600 |
| tt, -0.6, 0 and +0.6 FS | 39.5 to 40.6 | 588 to 596 |
| ss_cold, 0.25 FS | 43.5 | 626 |
| ff_hot, 0.25 FS | 44.8 | 639 |

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It judges every row
of the specification on the project's own benches. Only its last line SIGNOFF PASS means signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. It also needs
ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Yosys, Icarus Verilog, GNU make and Python 3
with the packages in `requirements.txt`.

| command | what it does |
|---|---|
| `make` | installs the Python packages, synthesises the loop logic and runs the whole modulator at tt, printing the sinc2 mean and the supply current |
| `make test` | the product code's tests (Python, RTL, gate-level), then `signoff run` on every configuration in `signoff/` except the crossings, then prints `signoff/pending` |
| `make trim-mismatch` | the trim bench over 20 mismatch seeds at tt and the spread of its figures (about 150 CPU minutes, not in CI) |
| `make crossings` | each block's shortest bench at the corners where the specification's ranges cross (`signoff/crossings.toml`), written to `doc/crossings.rst` (not in CI) |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `modulator.spice` wires them |
| `benches/` | ngspice testbenches read by signoff |
| `rtl/` | loop logic in SystemVerilog, its Yosys script and the SPICE writer for the synthesised netlist |
| `scileak/` | measurements that the benches run after ngspice (sinc2 mean, settling and phase timing, trim fit, step-response fit, noise estimate, crossings table) |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | tests of the measurements and the logic, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review and design notes |

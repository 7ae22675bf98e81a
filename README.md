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

RESULTS_TABLE

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It judges every row
of the specification on the project's own benches. Only its last line SIGNOFF PASS means signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. It also needs
ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Yosys, Icarus Verilog, GNU make and Python 3
with the packages in `requirements.txt`.

| command | what it does |
|---|---|
| `make` | installs the Python packages, synthesises the loop logic and runs the whole modulator at tt, printing the sinc2 mean and the supply current |
| `make test` | the product code's tests (Python, RTL, gate-level), then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `modulator.spice` wires them |
| `benches/` | ngspice testbenches read by signoff |
| `rtl/` | loop logic in SystemVerilog, its Yosys script and the SPICE writer for the synthesised netlist |
| `scileak/` | measurements that the benches run after ngspice (sinc2 mean, settling, phase timing) |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | tests of the measurements and the logic, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review and design notes |

# scileak

scileak is a second-order discrete-time delta-sigma modulator IP on IHP SG13G2 (sg13_lv devices
only) for a wearable biosignal and voice chip. It samples a differential input at 1.024 MHz with an
OSR of 64 (8 kHz band) and gives a 2-bit code each cycle. Both integrators run on deliberately
low-gain pseudo-differential inverter OTAs whose gates are level-shifted and refreshed from a
constant-gm bias, with the loads' gate level servoed to the output common mode. The first OTA is
chopped at fs/2 so that its flicker noise leaves the band. A 6-bit leakage-compensation array
restores the first integrator's pole, and a background calibration (not built yet) steps its
code. The loop is a feedforward loop with a passive
adder per comparator, a 2-bit flash of three StrongARM comparators and a three-unit capacitor DAC
rotated by data-weighted averaging.

```
                 +---------------------+        +-----------------+
 inp, inn ---+-->| integ1              |--u1-+->| integ2          |--u2--+
             |   | 3 DAC units, ota1,  |     |  | ota2, injection |      |
             |   | trim6 (c0..c5)      |     |  +-----------------+      |
             |   +---------------------+     |                           |
             |            ^ sa, sb           v                           v
             +-------------------------> adder x3 (x + 4.65 u1 + 3.5 u2 - T)
                          |                  |
                          |                  v
                     loop_logic <--t0..t2-- comparator x3 <-- cmpclk
                  (DWA, output register) --> dout[1:0]
        clkgen: p1, p1e, p2, p2e, cmpclk        bias: vbn, vbp
```

## Results

The figures are in [doc/datasheet.rst](doc/datasheet.rst). They come from schematic simulation
(the kit's wire-load estimates, no extracted layout), made by `.ci/run`
(`signoff run signoff/scileak.toml`) on a clean clone of commit 0a6303b, whose verdict was
SIGNOFF OPEN. Every row of the specification and every row of the project's own stands below with
its state at the three corners.

| row | limit | figures over the corners | state |
|---|---|---|---|
| dc_mean_error | at most 1 % FS | 0 to 0.0326 % FS | met at tt, ss_cold, ff_hot |
| dc_transfer | at most 1 % FS | 0.0163 to 0.0423 % FS | met at tt xin_fs=-0.6, tt xin_fs=0.0, tt xin_fs=0.6 |
| supply_current | at most 60 uA | 20.36 uA | met at tt |
| integ1_settling | at most 400 ns | 123.6 to 183.1 ns | met on the schematic at tt, ss_cold, ff_hot. The extracted row waits for integ1-layout |
| comparator_offset | -40 to 40 mV | -6.892 to 9.631 mV | met at tt (mean and 3 sigma of 20 seeds) |
| ota1_phase_margin | at least 60 deg | 96.28 to 96.96 deg | met at tt, ss_cold, ff_hot |
| ota2_phase_margin | at least 60 deg | 94.53 to 95 deg | met at tt, ss_cold, ff_hot |
| cmfb1_startup | at most 32 cycles | 18 to 19 cycles | met at tt, ss_cold, ff_hot |
| cmfb2_startup | at most 32 cycles | 22 to 24 cycles | met at tt, ss_cold, ff_hot |
| bias_startup | at most 20 us | 4.871 to 5.198 us | met at tt, ss_cold, ff_hot |
| trim_step | at most 0.004 | 0.002011 to 0.002411 | met at tt, ss_cold, ff_hot |
| sndr | at least 72 dB |  | open, not built (pending) |
| sndr_stretch | at least 75 dB |  | stretch, not built |
| pole_error_from_0 | at most 0.005 |  | open, not built (pending) |
| pole_error_from_63 | at most 0.005 |  | open, not built (pending) |
| dynamic_range | at least 80 dB |  | stretch, not built |
| model_agreement | at most 0.5 % FS |  | open, not built (pending) |
| logic_bench | at most 0 |  | open, not built (pending) |
| logic_reset | at most 0 |  | open, not built (pending) |
| flow_violations | at most 0 |  | open, not built (pending) |
| flow_setup_slack | at least 0 ns |  | open, not built (pending) |
| flow_hold_slack | at least 0 ns |  | open, not built (pending) |
| ota1_cm_margin (own) | at least 60 deg | 95.15 to 95.72 deg | met at tt, ss_cold, ff_hot |
| ota2_cm_margin (own) | at least 60 deg | 94.46 to 95 deg | met at tt, ss_cold, ff_hot |
| ota1_cm_loop_gain (own) | at least 8 | 14.06 to 16.91 | met at tt, ss_cold, ff_hot |
| ota2_cm_loop_gain (own) | at least 8 | 21.55 to 27.3 | met at tt, ss_cold, ff_hot |
| noise_total (own) | at most -83 dBFS | -86.36 to -83.5 dBFS | met at tt, ss_cold, ff_hot |
| noise_flicker (own) | at most -90 dBFS | -97.27 to -96.15 dBFS | met at tt, ss_cold, ff_hot |
| refresh_referral (own) | -5 to 5 % | 0.98 to 1.33 % | met at tt, ss_cold, ff_hot |
| chopper_residual (own) | -0.1 to 0.1 mV a cycle | -0.01084 to -0.006601 mV a cycle | met at tt, ss_cold, ff_hot |
| integ2_pole (own) | at least 0.97 | 0.9791 to 0.9819 | met at tt, ss_cold, ff_hot |
| bootswitch_stress (own) | at most 1.6 V | 1.115 to 1.405 V | met at tt, ss_cold, ff_hot |

integ1_settling is read in phase 2 of cycles 10 and 11 after power-up, while ota1's bias is still
settling, and is shorter there than in steady operation.

### Open items

Everything that is unmet or not built yet, as `signoff/pending` lists it.

| item (`signoff/pending`) | state |
|---|---|
| sndr, sndr_stretch, dynamic_range | not built: the real-number model |
| pole_error_from_0, pole_error_from_63 | not built: the model and the calibration engine |
| model_agreement | not built: the model beside the dc run |
| logic_bench, logic_reset | not built: the calibration engine and its bench |
| flow_violations, flow_setup_slack, flow_hold_slack | not built: the OpenROAD flow script |
| integ1-layout, fault-layout | not built: the drawn first integrator |
| cal_engine, fault-logic | not built: the calibration engine |
| model, fault-model-circuit | not built: the model |
| cal-wiring-run, cal-dither-subtraction, model-mismatch-draws | not built: review cases R1, R2 and R4 |
| whole-run-cost | unmet: 578 to 589 points and 2,446 to 2,521 Newton iterations a cycle, against at most 250 and 1,000 |
| bench-cost | unmet: an offset sample at 36 to 45% of its cost before, settle 67 to 68%, trim 88 to 96%, cm_startup 100%, against about a third |
| ci-cost | unmet: `.ci/run` at 87% of its CPU before and 47.9 minutes on 8 cores, against at most 40% and 40 minutes |

### CPU time

The whole-modulator run has 809 MOSFETs (354 of them in the loop logic) and 214 MIM capacitors.
The dc bench keeps the steps short around every edge of the clock phases and over the supply ramp,
because a long step into such an edge makes ngspice stop with 'timestep too small'
(doc/design_notes.rst). The bench prints its own cost from ngspice's counts (`rusage`) over the
run's 193 clock periods, supply ramp included: `points_per_cycle`, `iterations_per_cycle` and
`rejected_pct`. The tables below are a benchmark, not a test. The counts compare across machines,
the minutes do not.

`.ci/run` on a clean clone, alone on one 8-core machine, once before the cost work (commit a03ae4d)
and once after it (commit 0a6303b), CPU from `/usr/bin/time`:

| `.ci/run` | CPU (min) | wall (min) | verdict |
|---|---|---|---|
| before (a03ae4d) | 384.7 | 55.7 | SIGNOFF OPEN, faults PASS |
| after (0a6303b) | 333.7 | 47.9 | SIGNOFF OPEN, faults PASS |
| after / before | 87% | 0.86 | |

Each bench's cost a run, before and after. The whole runs and trim are read from the two
`.ci/run`s above (ngspice's analysis time and trim's `cpu_s`). settle and offset are read from
pairs of `signoff sim` runs of the old and the new bench started together on a loaded machine,
because the old decks print no count.

| bench, a run | before | after | after / before | figures |
|---|---|---|---|---|
| dc, six whole runs (CPU min each) | 32.3 to 33.4 | 29.0 to 29.7 | 0.89, the machine's own spread | unchanged: 578 to 589 points and 2,446 to 2,521 iterations a cycle, the same codes |
| settle, tt / ss_cold / ff_hot (Newton iterations) | 53,144 / 52,605 / 53,610 | 35,056 / 34,868 / 34,970 | 0.65 to 0.66 | settle_ns up 0.6 to 1.0 ns, under the old 2 ns step |
| settle, tt / ss_cold / ff_hot (CPU s, paired) | 277 / 230 / 211 | 189 / 154 / 141 | 0.67 to 0.68 | clock figures within 0.04 ns |
| offset, nominal sample at tt / ss_cold / ff_hot (CPU s, paired) | 89.6 / 98.0 / 81.9 | 33.2 / 35.7 / 37.0 | 0.36 to 0.45 | within 1 uV |
| offset, tt, nominal (Newton iterations, paired) | 157,056 | 54,255 | 0.35 | 18 transients before, 6 after |
| offset, 20 samples at tt (mV, from the two `.ci/run`s) | -6.906 to 9.675 | -6.892 to 9.631 | | 17 samples within 1 uV, samples 14 and 20 one step of the bisection (0.074 mV) off, sample 16 two steps (0.149 mV) |
| trim, tt / ss_cold / ff_hot (CPU s) | 885 / 930 / 873 | 787 / 822 / 839 | 0.89 / 0.88 / 0.96 | codes and betas within a tenth of the fit's error |
| cm_startup | unchanged | | 1 | no cut kept its figures |

The whole runs did not change and gave the same codes, yet they took 11% less CPU in the second
`.ci/run`. Differences of that size are the machine's own spread and not a saving, and CI's ratio
carries them. The paired runs above, started together, are the fairer measure of each bench. The
six whole runs take about half of CI's CPU and set its length, and no attempt brought them near
250 points a cycle (design notes), so CI stays above 40% of its CPU before. The whole run's table,
from the `.ci/run` of 0a6303b (six runs at once on 8 cores, one thread each):

| run (192 cycles) | CPU (min) | points_per_cycle | rejected_pct | iterations_per_cycle |
|---|---|---|---|---|
| tt, 0.25 FS | 29.3 | 583 | 14% | 2489 |
| tt, -0.6 FS | 29.0 | 579 | 13% | 2455 |
| tt, 0 FS | 29.1 | 578 | 13% | 2446 |
| tt, +0.6 FS | 29.1 | 578 | 13% | 2453 |
| ss_cold, 0.25 FS | 29.7 | 585 | 14% | 2509 |
| ff_hot, 0.25 FS | 29.4 | 589 | 14% | 2521 |

`make` (target `dc`) runs the first of these, tt at 0.25 FS, and prints a progress line from the
run's log every 16 cycles. A good run ends with `row dc_mean_error, met on the schematic` and
`row supply_current, met on the schematic`, after about 29 CPU minutes.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It judges every row
of the specification on the project's own benches. Only its last line SIGNOFF PASS means signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. It also needs
ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Yosys, Icarus Verilog, GNU make, `stdbuf`
(GNU coreutils) and Python 3 with the packages in `requirements.txt`.

| command | what it does |
|---|---|
| `make` | installs the Python packages, synthesises the loop logic and runs the whole modulator at tt, printing its progress every 16 cycles and then the sinc2 mean and the supply current |
| `make test` | the product code's tests (Python, RTL, gate-level), then `signoff run` on every configuration in `signoff/` except the crossings, then prints `signoff/pending` |
| `make trim-mismatch` | the trim bench over 20 mismatch seeds at tt and the spread of its figures (about 150 CPU minutes, not in CI) |
| `make cm-mismatch` | the start-up bench over 20 mismatch seeds at ff_hot and ss_cold and the worst offset and start-up of each integrator (about 4 CPU hours, not in CI; `CM_CORNERS` and `CM_SAMPLES` narrow it, `CM_JOBS` sets the runs at once) |
| `make crossings` | each block's shortest bench at the corners where the specification's ranges cross (`signoff/crossings.toml`), written to `doc/crossings.rst` (about 2 CPU hours, not in CI; `CROSSING_JOBS` sets the runs at once) |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `modulator.spice` wires them |
| `benches/` | ngspice testbenches read by signoff, `corner.inc` with the clock period, the trim code's bits and the step limiters that they share, and `code.inc` with the locked corners' trim codes |
| `rtl/` | loop logic in SystemVerilog, its Yosys script and the SPICE writer for the synthesised netlist |
| `scileak/` | measurements that the benches run after ngspice (sinc2 mean, settling and phase timing, trim fit, second-integrator pole fit, loop gain and margins, noise estimate and its refresh referral, chopper residual, terminal-pair stress, start-up spread over mismatch, area estimate, crossings table) |
| `signoff/` | the locked limits, the cells, benches and project rows (`scileak.benches.toml`), the configuration for CI (`scileak.toml`, with the locked corners' trim codes and the planted fault), the crossings with their own trim codes, and the open items |
| `tests/` | tests of the measurements and the logic, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and the generated table of the corner crossings |

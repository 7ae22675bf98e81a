import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError, crossings, read_wrdata

PERIOD = 976.5625e-9
A1_NOMINAL = 0.4
# x stays inside this fraction of full scale while u1 is pushed between its levels
X_LIMIT = 0.95
# u1 is read this long before phase 2 ends, and the samples this long before p1e falls
EARLY = 10e-9
SAMPLE_EARLY = 1e-9
# clock edges in the pattern are placed relative to this point ahead of the rising clock edge
ORIGIN_LEAD = 20e-9
WARMUP = 6
RAMP_MIN = 0.1e-9
CLOCKS = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b")
# the loop logic's chopper flip-flop turns this long after p1 rises, chb one inverter later
CHOP_DELAY = 0.3e-9
CHOP_INVERTER = 0.1e-9
CHOP_RAMP = 0.2e-9
BITS = 6
# step limiter over the edges of the clock sources: a corner every LIMIT_SPACING from LIMIT_LEAD
# before the first edge of each group to LIMIT_TRAIL after its last
LIMIT_SPACING = 0.6e-9
LIMIT_LEAD = 0.6e-9
LIMIT_TRAIL = 6e-9

FULL_SWING = 0.36
SMALL_SWING = 0.06
SWEEP_SWING = 0.24
SWEEP_CODES = (0, 1, 2, 4, 8, 16, 32, 63, 31, 15, 47, 48)
SWING_CODE = 24
SWING_CYCLES = 4
# cycles held at SETTLE_CODE after each push of the main run, left out of the fit. With the chopper
# running, a push leaves a state in ota1 that lowers the apparent beta1 by about 0.008 and keeps
# 0.94 of itself each cycle. It has not decayed when the sweep starts, so the sweep also runs
# backward in every second repeat, to give every code the same mean delay after its push.
SETTLE = 24
SETTLE_CODE = 16
PROBE_SETTLE = 8


def nominal_beta(code):
    return 0.96 + 0.0016 * code


# slope of beta1 against the code in the trim runs at tt, ss_cold and ff_hot
SLOPE_NOMINAL = 0.00176
# code at which the probe run fits the pole, the gain and the offset
PROBE_CODE = 15
PROBE_CYCLES = 6


@dataclass
class Block:
    level: float
    codes: tuple
    keys: tuple
    group: str
    # code of the push and the hold after it, the block's first code if None
    settle: int = None
    # chopper sign in the block's first cycle, either if 0
    sign: int = 0


@dataclass
class Plan:
    codes: np.ndarray
    drives: np.ndarray
    keys: np.ndarray
    groups: np.ndarray
    # drive added to every cycle against the integrator's offset
    bias: float = 0.0


@dataclass
class Probe:
    beta: float
    a1: float
    # change of u1 each cycle with no drive, in units of VR
    offset: float


def default_blocks(repeats=2):
    """u1 is pushed to each level in turn and held there while the code steps once a cycle.

    Every second repeat runs the sequence backward, and every block starts on the same chopper
    sign, so that each code meets both signs at each level. 24 is reached once from below and
    once from 25, to compare the two histories."""
    forward = (SWEEP_CODES + (23, 24, 25, 24),
               tuple(f"code{code}" for code in SWEEP_CODES) + ("code23", "from_below", "code25", "from_above"))
    backward = ((24, 25, 24, 23) + SWEEP_CODES[::-1],
                ("from_below", "code25", "from_above", "code23") + tuple(f"code{code}" for code in SWEEP_CODES[::-1]))
    blocks = []
    for repeat in range(repeats):
        codes, keys = backward if repeat % 2 else forward
        for level in (SWEEP_SWING, -SWEEP_SWING):
            blocks.append(Block(level, codes, keys, "sweep", SETTLE_CODE, 1))
    for swing, group in ((FULL_SWING, "full"), (SMALL_SWING, "small")):
        for level in (swing, -swing):
            blocks.append(Block(level, (SWING_CODE,) * SWING_CYCLES, (group,) * SWING_CYCLES, group, SETTLE_CODE))
    return blocks


def probe_blocks():
    """u1 pushed to both signs of the sweep swing and held at one code."""
    keys = ("probe",) * PROBE_CYCLES
    return [Block(level, (PROBE_CODE,) * PROBE_CYCLES, keys, "probe") for level in (SWEEP_SWING, -SWEEP_SWING)]


def excitation(change, a1=A1_NOMINAL, bias=0.0):
    """Drives (x - 1/3 - bias, in units of VR) that move u1 by `change` in as few cycles as x allows."""
    largest = (X_LIMIT - 1 / 3 - bias) if change > 0 else (X_LIMIT + 1 / 3 + bias)
    count = max(1, math.ceil(abs(change) / (a1 * largest) - 1e-9))
    return [change / (a1 * count)] * count


def plan_cycles(blocks, warmup=WARMUP, beta=nominal_beta, a1=A1_NOMINAL, bias=0.0, settle=SETTLE):
    """Code, drive, fit key and group of every cycle, with u1 predicted from a pole model.

    bias is a drive added to every cycle that cancels the integrator's offset in the model."""
    codes, drives, keys, groups = [], [], [], []
    level = 0.0

    def add(code, drive, key="", group=""):
        nonlocal level
        codes.append(code)
        drives.append(drive)
        keys.append(key)
        groups.append(group)
        level = beta(code) * level + a1 * drive

    def held(block):
        return block.codes[0] if block.settle is None else block.settle

    for _ in range(warmup):
        add(held(blocks[0]), 0.0)
    for block in blocks:
        first = held(block)
        count = len(excitation(block.level - level, a1, bias))
        gain = sum(beta(first) ** power for power in range(count))
        drive = (block.level - beta(first) ** count * level) / (a1 * gain)
        for _ in range(count):
            add(first, drive)
        hold = settle
        if block.sign and (-1) ** (len(codes) + hold) != block.sign:
            hold += 1
        for _ in range(hold):
            add(first, 0.0)
        for code, key in zip(block.codes, block.keys):
            add(code, 0.0, key, block.group)
    return Plan(np.array(codes), np.array(drives), np.array(keys), np.array(groups), bias)


def planned(probe):
    """Plan of the main run, with the pole, gain and offset of the probe run.

    Without the offset drive a mismatch offset of 0.016 VR a cycle ran u1 into its clipping
    level over the main run's cycles, since every push is planned open loop."""
    def beta(code):
        return probe.beta + SLOPE_NOMINAL * (code - PROBE_CODE)
    return plan_cycles(default_blocks(), beta=beta, a1=probe.a1, bias=-probe.offset / probe.a1)


def chop_signs(count):
    """+1 in the cycles where ch is high: the chopper leaves reset low and turns at every rise of p1."""
    return (-1.0) ** np.arange(count)


def fit_pole(previous, following, chop=None):
    """beta, c and d of following = beta * previous + c + d * chop, by least squares over hold cycles.

    chop holds the chopper's sign in each following cycle. Without it d is 0."""
    previous, following = np.asarray(previous, float), np.asarray(following, float)
    if previous.shape != following.shape or previous.ndim != 1:
        raise MeasureError("the fit needs two records of equal length")
    if len(previous) < 3 + (chop is not None):
        raise MeasureError(f"{len(previous)} hold cycles, the fit needs at least {3 + (chop is not None)}")
    spread = np.ptp(previous)
    if not np.all(np.isfinite(previous)) or spread <= 0.1 * np.max(np.abs(previous)):
        raise MeasureError("u1 does not take two distinct levels in the hold cycles")
    columns = [previous, np.ones_like(previous)] + chop_column(chop, previous)
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), following, rcond=None)
    return float(solution[0]), float(solution[1]), float(solution[2]) if chop is not None else 0.0


def chop_column(chop, previous):
    if chop is None:
        return []
    chop = np.asarray(chop, float)
    if chop.shape != previous.shape or not np.all(np.abs(chop) == 1):
        raise MeasureError("the chopper signs must be +1 or -1, one for each cycle")
    return [chop]


def fit_poles(previous, following, keys, chop=None):
    """One beta for each key, one shared c and one shared chopper term d, by least squares over hold cycles."""
    previous, following, keys = np.asarray(previous, float), np.asarray(following, float), np.asarray(keys)
    names = sorted(set(keys))
    for name in names:
        chosen = previous[keys == name]
        if len(chosen) < 2 or np.ptp(chosen) <= 0.1 * np.max(np.abs(chosen)):
            raise MeasureError(f"{name}: u1 does not take two distinct levels")
    extra = chop_column(chop, previous)
    matrix = np.column_stack([np.where(keys == name, previous, 0.0) for name in names] + [np.ones_like(previous)] + extra)
    solution, *_ = np.linalg.lstsq(matrix, following, rcond=None)
    betas = dict(zip(names, map(float, solution[:len(names)])))
    return betas, float(solution[len(names)]), float(solution[-1]) if extra else 0.0


def fit_gain(previous, following, drives, betas, offsets):
    """a1 of following = beta * previous + a1 * drive + c, with beta and c known for each row."""
    drives = np.asarray(drives, float)
    if len(drives) == 0 or not np.any(drives != 0):
        raise MeasureError("no driven cycle to fit a1")
    rest = np.asarray(following) - np.asarray(betas) * np.asarray(previous) - np.asarray(offsets)
    return float(np.dot(drives, rest) / np.dot(drives, drives))


def superposed(betas):
    """beta1 over codes 0 to 63 from code 0 and the single-bit codes, assuming superposition."""
    missing = [code for code in [0] + [1 << bit for bit in range(BITS)] if code not in betas]
    if missing:
        raise MeasureError(f"no beta1 at code {missing[0]}")
    table = np.full(1 << BITS, betas[0])
    for code in range(1 << BITS):
        for bit in range(BITS):
            if code >> bit & 1:
                table[code] += betas[1 << bit] - betas[0]
    return table


def code_table(betas):
    """Measured beta1 where a code was simulated, superposition elsewhere, and the worst gap between the two."""
    table = superposed(betas)
    error = max(abs(betas[code] - table[code]) for code in betas)
    for code, beta in betas.items():
        table[code] = beta
    return table, float(error)


def step_max(table):
    return float(np.max(np.abs(np.diff(table))))


def code_unity(table):
    """Code at which beta1 crosses 1, interpolated between the codes on either side."""
    table = np.asarray(table)
    for code in range(len(table) - 1):
        low, high = table[code] - 1, table[code + 1] - 1
        if low == 0:
            return float(code)
        if low * high < 0:
            return code + low / (low - high)
    if table[-1] == 1:
        return float(len(table) - 1)
    raise MeasureError(f"beta1 runs from {table[0]:.4f} to {table[-1]:.4f} and never reaches 1")


def edge_times(time, wave, vdd):
    """Rising and falling edges as (50% time, 10-90% duration), from a record of several cycles."""
    edges = {}
    for rising in (True, False):
        middle = crossings(time, wave, 0.5 * vdd, rising)
        low = crossings(time, wave, 0.1 * vdd, rising)
        high = crossings(time, wave, 0.9 * vdd, rising)
        if len(middle) == 0 or len(low) == 0 or len(high) == 0:
            raise MeasureError("a clock phase has no whole edge")
        duration = abs(high[-1] - low[-1])
        edges[rising] = (middle[-1], duration)
    return edges


def clock_pattern(edges, clock_rise, vdd, period=PERIOD):
    """One period of a clock as PWL points from ORIGIN_LEAD ahead of a rising edge of clk."""
    origin = clock_rise - ORIGIN_LEAD
    points = []
    for rising, (middle, duration) in edges.items():
        offset = (middle - origin) % period
        ramp = max(duration / 0.8, RAMP_MIN)
        if not ramp < offset < period - ramp:
            raise MeasureError("a clock edge lies on the pattern boundary")
        points.append((offset, ramp, rising))
    points.sort()
    (first, _, first_rising), (_, _, second_rising) = points
    if first_rising == second_rising:
        raise MeasureError("a clock phase has two edges of one sense")
    start = 0.0 if first_rising else vdd
    pattern = [(0.0, start)]
    level = start
    for offset, ramp, rising in points:
        pattern.append((offset - ramp / 2, level))
        level = vdd if rising else 0.0
        pattern.append((offset + ramp / 2, level))
    pattern.append((period, start))
    return pattern


def chop_pattern(p1_rise, vdd, inverted=False, period=PERIOD):
    """Two periods of ch (chb if inverted) as PWL points, low from reset and toggling after every rise of p1."""
    turn = p1_rise + CHOP_DELAY + (CHOP_INVERTER if inverted else 0.0)
    if not CHOP_RAMP < turn < period - CHOP_RAMP:
        raise MeasureError("the chopper edge lies on the pattern boundary")
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    return [(0.0, low), (turn - CHOP_RAMP / 2, low), (turn + CHOP_RAMP / 2, high),
            (period + turn - CHOP_RAMP / 2, high), (period + turn + CHOP_RAMP / 2, low), (2 * period, low)]


def clock_breaks(timing):
    """Times in one period at which a clock source's slope changes, sorted."""
    breaks = set()
    for points in timing.pattern.values():
        for (start, before), (end, after) in zip(points[:-1], points[1:]):
            if before != after:
                breaks.update((start, end))
    if not breaks:
        raise MeasureError("no clock edge to place the step limiter on")
    turn = timing.p1_rise + CHOP_DELAY
    for delay in (0.0, CHOP_INVERTER):
        breaks.update((turn + delay - CHOP_RAMP / 2, turn + delay + CHOP_RAMP / 2))
    return sorted(breaks)


def limiter_corners(breaks, lead=LIMIT_LEAD, trail=LIMIT_TRAIL, spacing=LIMIT_SPACING, period=PERIOD):
    """Corners every `spacing` from `lead` before to `trail` after each group of clock edges.

    A corner closer than half a spacing to a clock break is left out, since two breaks that close
    cut the steps between them to a small fraction of their distance."""
    groups = []
    for time in breaks:
        if groups and time - groups[-1][1] <= lead + trail:
            groups[-1][1] = time
        else:
            groups.append([time, time])
    corners = []
    for first, last in groups:
        count = math.ceil((last - first + lead + trail) / spacing - 1e-9)
        corners += [last + trail - index * spacing for index in range(count + 1)]
    corners = sorted(time for time in set(corners) if min(abs(time - other) for other in breaks) >= spacing / 2)
    if not corners or corners[0] <= spacing or corners[-1] >= period - spacing:
        raise MeasureError("a clock edge lies too near the pattern boundary for the step limiter")
    return corners


def limiter_pattern(corners, spacing=LIMIT_SPACING, period=PERIOD):
    """One period of the limiter's PWL, toggling between 0 and 1 at each corner.

    An odd count gets one more corner a spacing after its last, so that the period ends where it starts."""
    if len(corners) % 2:
        corners = list(corners) + [corners[-1] + spacing]
    return [(0.0, 0.0)] + [(time, float(index % 2)) for index, time in enumerate(corners, 1)] + [(period, 0.0)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def step_wave(times, levels, ramp=1e-9):
    """Points of a wave that holds each level from its time on, with linear ramps."""
    points = [(0.0, levels[0])]
    for time, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if after != before:
            points += [(time, before), (time + ramp, after)]
    return points


@dataclass
class Timing:
    pattern: dict
    p1e_fall: float
    p2_fall: float
    p2_rise: float
    p1_rise: float
    p1_fall: float


def measure_clocks(folder, header, netlist, vdd, run):
    deck = f"""clock phases of clkgen
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vck ckb 0 pulse(0 {vdd} 100n 2n 2n {{0.48*{PERIOD}-2n}} {PERIOD})
rck ckb clk 100
cck clk 0 1p
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb cmpclk clkgen
.tran 0.1n {100e-9 + 3 * PERIOD} 0 0.5n uic
.control
save v(clk) {" ".join(f"v({name})" for name in CLOCKS)}
run
wrdata clocks.txt v(clk) {" ".join(f"v({name})" for name in CLOCKS)}
quit
.endc
.end
"""
    run(folder, "clocks", deck)
    time, waves = read_wrdata(os.path.join(folder, "clocks.txt"), 1 + len(CLOCKS))
    kept = time > 100e-9 + 2 * PERIOD
    time, waves = time[kept], waves[:, kept]
    rises = crossings(time, waves[0], 0.5 * vdd)
    if len(rises) == 0:
        raise MeasureError("clk has no rising edge in the kept cycles")
    clock_rise = rises[0]
    pattern, edges = {}, {}
    for name, wave in zip(CLOCKS, waves[1:]):
        edges[name] = edge_times(time, wave, vdd)
        pattern[name] = clock_pattern(edges[name], clock_rise, vdd)
    origin = clock_rise - ORIGIN_LEAD

    def offset(name, rising):
        return (edges[name][rising][0] - origin) % PERIOD

    return Timing(pattern, offset("p1e", False), offset("p2", False), offset("p2", True),
                  offset("p1", True), offset("p1", False))


def main_deck(plan, timing, header, netlist, root, vdd, vrefp, vrefn, start=100e-9, record="trim"):
    cycles = len(plan.codes)
    origins = start + PERIOD * np.arange(cycles)
    stop = start + PERIOD * cycles + timing.p2_fall + 5e-9
    span = vrefp - vrefn

    # x for cycle n moves in the middle of the phase 2 before it, the code in the middle of its phase 1
    x_times = np.concatenate(([0.0], origins[1:] - PERIOD + 0.5 * (timing.p2_rise + PERIOD + timing.p2_fall)))
    x_levels = 1 / 3 + plan.drives + plan.bias
    code_times = origins + 0.5 * (timing.p1_rise + timing.p1_fall)
    common = 0.5 * (vrefp + vrefn)
    lines = [
        "first integrator pole against the trim code",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/integ1.spice",
        f".include {root}/cells/integ2.spice",
        f".include {root}/benches/corner.inc",
        "",
        f"vdd vdd 0 pwl(0 0 {0.8 * start:.6e} {vdd})",
        f"vrp rpb 0 {vrefp}",
        "rrp rpb refp 10",
        "crp refp 0 10n",
        f"vrn rnb 0 {vrefn}",
        "rrn rnb refn 10",
        "crn refn 0 10n",
        f"vip ipb 0 {pwl(step_wave(x_times, common + 0.5 * span * x_levels))}",
        "rip ipb inp 500",
        "cip inp 0 5p",
        f"vin inb 0 {pwl(step_wave(x_times, common - 0.5 * span * x_levels))}",
        "rin inb inn 500",
        "cin inn 0 5p",
    ]
    for name in CLOCKS:
        lines.append(f"v{name} {name} 0 {pwl(timing.pattern[name])} r=0 td={start:.6e}")
    for name, inverted in (("ch", False), ("chb", True)):
        lines.append(f"v{name} {name} 0 {pwl(chop_pattern(timing.p1_rise, vdd, inverted))} r=0 td={start:.6e}")
    for bit in range(BITS):
        levels = np.where((plan.codes >> bit) & 1, vdd, 0.0)
        lines.append(f"vc{bit} c{bit} 0 {pwl(step_wave(np.concatenate(([0.0], code_times[1:])), levels))}")
    lines += [
        "* dac held at +1/3, selected by p2 as loop_logic does but without its gate delay",
        "xbias vdd 0 refp refn vbn vbp bias",
        "xint1 vdd 0 vdd inp inn refp refn p2 p2 0 0 0 p2 c0 c1 c2 c3 c4 c5 vbn vbp p1 p1b p1e p2 p2b ch chb u1p u1n integ1",
        "xint2 vdd 0 vdd u1p u1n 0 0 refp refn vbn vbp p1 p1b p1e p2 p2b u2p u2n integ2",
        "xadd0 vdd 0 refp refn p1e p1eb p2 p2b inp inn u1p u1n u2p u2n refp refn 0 0 0 0 0 0 y0p y0n adder",
        "xadd1 vdd 0 refp refn p1e p1eb p2 p2b inp inn u1p u1n u2p u2n refn refn 0 0 0 0 0 0 y1p y1n adder",
        "xadd2 vdd 0 refp refn p1e p1eb p2 p2b inp inn u1p u1n u2p u2n refn refp 0 0 0 0 0 0 y2p y2n adder",
    ]
    lines.append("* each comparator input as 15 fF, the gate of its 4u/0.5u input device")
    for index in range(3):
        lines += [f"cy{index}p y{index}p 0 15f", f"cy{index}n y{index}n 0 15f"]
    probes = "v(u1p) v(u1n) v(xint2.bpa) v(xint2.bna) v(xint1.xtrim.bp) v(xint1.xtrim.bn)"
    lines += [
        "* a long step near the clock edges stopped the run at ss_cold",
        f"vstep step 0 {pwl(limiter_pattern(limiter_corners(clock_breaks(timing))))} r=0 td={start:.6e}",
        "rstep step 0 1meg",
        f".tran 1n {stop:.6e} 0 20n uic",
        ".control",
        f"save {probes}",
        "run",
        f"wrdata {record}.txt {probes}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", origins, stop


def run_ngspice(folder, name, deck):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        # stdout line-buffered, so a message on stderr can't land inside a line that is parsed
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = open(os.path.join(folder, f"{name}.log")).read()
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {name}.sp")
    for trouble in ("rror", "imestep too small", "nterrupted", "aborted"):
        if trouble in text:
            line = next(line for line in text.splitlines() if trouble in line)
            raise MeasureError(f"{name}.sp: {line.strip()}")


def phase_ends(origins, timing, time, u1):
    """u1 at the end of each phase 2, read EARLY before p2 falls."""
    if time[-1] < origins[-1] + PERIOD + timing.p2_fall - EARLY:
        raise MeasureError(f"the run stops at {time[-1] * 1e6:.3f} us, before its last cycle ends")
    return np.interp(origins + PERIOD + timing.p2_fall - EARLY, time, u1)


def fit_probe(plan, origins, timing, time, waves):
    """Pole, gain and offset at PROBE_CODE from the hold and push cycles of the probe run."""
    ends = phase_ends(origins, timing, time, waves[0] - waves[1])
    rows = np.arange(1, len(ends))
    previous, following = ends[rows - 1], ends[rows]
    held = plan.groups[rows] == "probe"
    chop = chop_signs(len(ends))[rows]
    try:
        beta, offset, alternating = fit_pole(previous[held], following[held], chop[held])
    except MeasureError as error:
        raise MeasureError(f"probe: {error}") from None
    drives = plan.drives[rows]
    pushes = drives != 0
    count = np.count_nonzero(pushes)
    a1 = fit_gain(previous[pushes], following[pushes], drives[pushes], np.full(count, beta),
                  offset + alternating * chop[pushes])
    if not 0.1 < a1 < 1.0:
        raise MeasureError(f"probe: a1 = {a1:.3g} is not a gain the first integrator can have")
    return Probe(beta, a1, offset)


def analyse(plan, origins, timing, time, waves):
    """All figures from the main run, keyed by name, and beta1 over the codes."""
    u1 = waves[0] - waves[1]
    integ2_plate = waves[2] - waves[3]
    trim_plate = waves[4] - waves[5]

    # u1 at the end of each phase 2, row n holding the step into cycle n
    ends = phase_ends(origins, timing, time, u1)
    rows = np.arange(1, len(ends))
    previous, following = ends[rows - 1], ends[rows]
    keys, groups = plan.keys[rows], plan.groups[rows]

    chop = chop_signs(len(ends))[rows]
    sweep = groups == "sweep"
    betas, offset, alternating = fit_poles(previous[sweep], following[sweep], keys[sweep], chop[sweep])
    swing = {}
    for group in ("full", "small"):
        chosen = groups == group
        try:
            swing[group], _, _ = fit_pole(previous[chosen], following[chosen], chop[chosen])
        except MeasureError as error:
            raise MeasureError(f"{group} swing: {error}") from None

    # a1 from the pushes, which run at the settling code
    first = f"code{SETTLE_CODE}"
    pushes = (plan.drives[rows] != 0) & (plan.codes[rows] == SETTLE_CODE) & (plan.codes[rows - 1] == SETTLE_CODE)
    a1 = fit_gain(previous[pushes], following[pushes], plan.drives[rows][pushes],
                  np.full(np.count_nonzero(pushes), betas[first]), offset + alternating * chop[pushes])

    measured = {int(key[4:]): beta for key, beta in betas.items() if key.startswith("code")}
    measured[24] = 0.5 * (betas["from_below"] + betas["from_above"])
    table, superposition_error = code_table(measured)

    # sampling error at the instant the top plates open, over the full-swing cycles
    instants = (origins + timing.p1e_fall - SAMPLE_EARLY)[rows[groups == "full"]]
    held = np.interp(instants, time, u1)
    integ2_error = 1 - np.interp(instants, time, integ2_plate) / held
    trim_error = 1 - np.interp(instants, time, trim_plate) / held

    figures = {
        "step_max": step_max(table),
        "beta1_code0": table[0],
        "beta1_code63": table[63],
        "code_unity": code_unity(table),
        "a1": a1,
        "superposition_error": superposition_error,
        "beta1_small": swing["small"],
        "beta1_full": swing["full"],
        "beta1_swing_diff": abs(swing["full"] - swing["small"]),
        "beta1_from_below": betas["from_below"],
        "beta1_from_above": betas["from_above"],
        "beta1_history_diff": abs(betas["from_below"] - betas["from_above"]),
        "integ2_sample_error": float(np.max(np.abs(integ2_error))),
        "trim_sample_error": float(np.max(np.abs(trim_error))),
        "u1_full_peak": float(np.max(np.abs(held))),
        "chop_offset": alternating,
    }
    return figures, table


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vrefp = float(os.environ["SIGNOFF_VREFP"])
        vrefn = float(os.environ["SIGNOFF_VREFN"])
    except (KeyError, ValueError) as error:
        print(f"trim: missing or unreadable setting {error}", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        timing = measure_clocks(folder, header, netlist, vdd, run_ngspice)
        # u1 is in volts in the runs and in units of VR in the plans
        first = plan_cycles(probe_blocks(), settle=PROBE_SETTLE)
        deck, origins, _ = main_deck(first, timing, header, netlist, root, vdd, vrefp, vrefn, record="probe")
        run_ngspice(folder, "probe", deck)
        time, waves = read_wrdata(os.path.join(folder, "probe.txt"), 6)
        probe = fit_probe(first, origins, timing, time, waves / (vrefp - vrefn))
        plan = planned(probe)
        deck, origins, _ = main_deck(plan, timing, header, netlist, root, vdd, vrefp, vrefn)
        run_ngspice(folder, "trim", deck)
        time, waves = read_wrdata(os.path.join(folder, "trim.txt"), 6)
        figures, table = analyse(plan, origins, timing, time, waves / (vrefp - vrefn))
        figures["probe_offset"] = probe.offset
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "beta1.txt"), "w") as handle:
        handle.writelines(f"{code} {beta:.6f}\n" for code, beta in enumerate(table))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    lines = [f"{name} = {value:.6g}\n" for name, value in figures.items()]
    with open(os.path.join(folder, "figures.txt"), "w") as handle:
        handle.writelines(lines)
    sys.stdout.writelines(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())

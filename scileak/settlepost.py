import os
import sys

import numpy as np

from .measure import MeasureError, crossings, delays_after, phase_timing, read_table, settle_time, transition_times

# the dac alternates, so these two phase-2 windows hold one rising and one falling step
MEASURED = (7, 8)
# clocks glitch while the supply comes up, so the first cycles are left out
STARTUP = 3e-6
# the final value is read before the phase-2 switches start to open
EARLY = 10e-9
# the 0.1% band is read between samples, so the bench puts the measured windows on a grid this fine
GRID = 2e-9

PHASES = ("p1e", "p1", "p2e", "p2", "cmpclk")
# which clk edge each output edge must follow: (signal, its edge rising) -> clk edge rising
FOLLOWS = {("p1e", True): True, ("p1e", False): False, ("p1", True): True, ("p1", False): False,
           ("p2e", True): False, ("p2e", False): True, ("p2", True): False, ("p2", False): True,
           ("cmpclk", True): False, ("cmpclk", False): True}
OUTPUTS = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "cmpclk")
INTERNAL = ("clkn", "clkd", "gap1a", "gap1b", "gap1c", "gap1d", "gap1e", "p2d", "req1", "req1n", "req1s", "hold1a", "held1",
            "late1n", "late1", "gap2a", "gap2b", "gap2c", "gap2d", "gap2e", "p1d", "req2", "req2n", "req2s", "hold2a",
            "held2", "late2n", "late2")
SUMMING = ("xint1.sump", "xint1.sumn", "xint1.topp", "xint1.topn")


def vector(name):
    return f"v({name})"


def early_lead(time, early, late, threshold):
    """Shortest time from a falling edge of the early phase to the nearest falling edge of its late phase.

    The lead is signed: a late phase that ends first gives a negative lead."""
    ends = crossings(time, late, threshold, rising=False)
    starts = crossings(time, early, threshold, rising=False)
    if not len(ends) or not len(starts):
        raise MeasureError("a phase never ends")
    return min(ends[np.argmin(np.abs(ends - edge))] - edge for edge in starts)


def coarsest_step(time, start, end):
    """Longest time step that covers any part of the window from start to end."""
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, end, side="left"), len(time) - 1)
    return np.diff(time[first:last + 1]).max()


def clock_figures(time, waves, vdd):
    figures = {}
    clock = waves["clk"]
    for name in PHASES:
        for rising in (True, False):
            delays, after_rise = delays_after(time, clock, waves[name], vdd / 2, rising)
            edge = "rise" if rising else "fall"
            if len(delays) < 2:
                raise MeasureError(f"{name} has fewer than two {edge} edges")
            if np.any(after_rise != FOLLOWS[(name, rising)]):
                raise MeasureError(f"{name} {edge}s after the wrong clk edge")
            figures[f"{name}_{edge}_ns"] = delays.max()
        figures[f"{name}_edge_ns"] = slowest(time, waves[name], vdd, name)
    figures["lead_min_ns"] = min(early_lead(time, waves["p1e"], waves["p1"], vdd / 2),
                                 early_lead(time, waves["p2e"], waves["p2"], vdd / 2))
    figures["clkgen_edge_ns"] = max(slowest(time, waves[name], vdd, name) for name in OUTPUTS + INTERNAL)
    return figures


def slowest(time, signal, vdd, name):
    durations = transition_times(time, signal, vdd)
    if len(durations) < 2:
        raise MeasureError(f"{name} makes fewer than two whole transitions")
    return durations.max()


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"settlepost: missing or unreadable setting {error}", file=sys.stderr)
        return 2
    names = ("clk",) + OUTPUTS + tuple(f"xclk.{name}" for name in INTERNAL) + ("u1p", "u1n") + SUMMING
    try:
        time, table = read_table(os.path.join(folder, "settle.txt"), [vector(name) for name in names])
        kept = time > STARTUP
        time = time[kept]
        waves = {name.removeprefix("xclk."): table[vector(name)][kept] for name in names}
        phase1, phase2 = waves["p1"], waves["p2"]
        width, shortest_gap, longest_gap = phase_timing(time, phase1, phase2, vdd)
        starts = crossings(time, phase2, vdd / 2)
        ends = crossings(time, phase2, vdd / 2, rising=False)
        if len(starts) <= max(MEASURED) or len(ends[ends > starts[max(MEASURED)]]) == 0:
            raise MeasureError(f"only {len(starts)} phase-2 windows, {max(MEASURED) + 1} whole ones are needed")
        output = waves["u1p"] - waves["u1n"]
        windows = [(starts[cycle], ends[ends > starts[cycle]][0] - EARLY) for cycle in MEASURED]
        for start, end in windows:
            coarsest = coarsest_step(time, start, end)
            if coarsest > GRID * 1.001:
                raise MeasureError(f"the phase-2 window at {start * 1e9:.1f} ns holds a step of {coarsest * 1e9:.2f} ns, "
                                   f"more than {GRID * 1e9:.0f} ns")
        settle = max(settle_time(time, output, start, end) for start, end in windows)
        step = min(abs(np.interp(end, time, output) - np.interp(start, time, output)) for start, end in windows)
        clocks = clock_figures(time, waves, vdd)
        lowest = min(waves[name].min() for name in SUMMING)
    except MeasureError as error:
        print(f"settlepost: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"step_mv = {step * 1e3:.2f}")
    print(f"p2_width_ns = {width * 1e9:.2f}")
    print(f"nonoverlap_min_ns = {shortest_gap * 1e9:.2f}")
    print(f"nonoverlap_max_ns = {longest_gap * 1e9:.2f}")
    for name, value in clocks.items():
        print(f"{name} = {value * 1e9:.2f}")
    print(f"sum_min_v = {lowest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

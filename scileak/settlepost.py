import os
import sys

import numpy as np

from .measure import MeasureError, crossings, phase_timing, read_wrdata, settle_time

# the dac alternates, so these two phase-2 windows hold one rising and one falling step
MEASURED = (7, 8)
# clocks glitch while the supply comes up, so the first cycles are left out
STARTUP = 3e-6
# the final value is read before the phase-2 switches start to open
EARLY = 10e-9


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"settlepost: missing or unreadable setting {error}", file=sys.stderr)
        return 2
    try:
        time, waves = read_wrdata(os.path.join(folder, "settle.txt"), 4)
        kept = time > STARTUP
        time, (phase1, phase2, outp, outn) = time[kept], waves[:, kept]
        width, shortest_gap, longest_gap = phase_timing(time, phase1, phase2, vdd)
        starts = crossings(time, phase2, vdd / 2)
        ends = crossings(time, phase2, vdd / 2, rising=False)
        if len(starts) <= max(MEASURED) or len(ends[ends > starts[max(MEASURED)]]) == 0:
            raise MeasureError(f"only {len(starts)} phase-2 windows, {max(MEASURED) + 1} whole ones are needed")
        output = outp - outn
        windows = [(starts[cycle], ends[ends > starts[cycle]][0] - EARLY) for cycle in MEASURED]
        settle = max(settle_time(time, output, start, end) for start, end in windows)
        step = min(abs(np.interp(end, time, output) - np.interp(start, time, output)) for start, end in windows)
    except MeasureError as error:
        print(f"settlepost: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"step_mv = {step * 1e3:.2f}")
    print(f"p2_width_ns = {width * 1e9:.2f}")
    print(f"nonoverlap_min_ns = {shortest_gap * 1e9:.2f}")
    print(f"nonoverlap_max_ns = {longest_gap * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

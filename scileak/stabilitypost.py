import os
import sys

import numpy as np

from .measure import MeasureError, crossings, read_wrdata
from .stepfit import fit_two_pole, phase_margin

# the fit starts after the source edge (1 ns) and the plate charging, and spans the settling
SKIP = 3e-9
WINDOW = 600e-9
BASELINE = 100e-9


def step_levels(time, signal, step):
    before = signal[(time > step - BASELINE) & (time < step)]
    after = signal[(time > step + WINDOW - BASELINE) & (time < step + WINDOW)]
    if len(before) == 0 or len(after) == 0:
        raise MeasureError(f"no record around the step at {step * 1e6:.3f} us")
    return before.mean(), after.mean()


def margin(time, signal, step):
    # leakage of the held floating nodes makes a slow ramp at ff_hot, taken out as it ran before the step
    before = (time > step - BASELINE) & (time < step)
    if np.count_nonzero(before) < 3:
        raise MeasureError(f"no record before the step at {step * 1e6:.3f} us")
    slope = np.polyfit(time[before] - step, signal[before], 1)[0]
    kept = (time >= step + SKIP) & (time <= step + WINDOW)
    level = signal[kept] - slope * (time[kept] - step)
    zeta, natural, _, bound = fit_two_pole(time[kept], level, hidden=time[kept][0] - step)
    return phase_margin(zeta), zeta, natural, bound


def gain(time, output, node, step):
    output_before, output_after = step_levels(time, output, step)
    node_before, node_after = step_levels(time, node, step)
    if node_after == node_before:
        raise MeasureError("the OTA input did not move with the step")
    return -(output_after - output_before) / (node_after - node_before)


def analyse(time, waves, vdd):
    u1p, u1n, u2p, u2n, g1p, g1n, g2p, g2n, phase2, refp, injection_drive, s1p, s1n, s2p, s2n = waves
    starts = crossings(time, phase2, vdd / 2)
    if len(starts) == 0:
        raise MeasureError("phase 2 never starts")
    held = time > starts[-1] + 50e-9
    if np.any(phase2[held] < vdd / 2):
        raise MeasureError("phase 2 is not held after its last start")
    time, refp, injection_drive = time[held], refp[held], injection_drive[held]
    references = crossings(time, refp, (refp[0] + refp[-1]) / 2, rising=refp[-1] > refp[0])
    injections = crossings(time, injection_drive, vdd / 2, rising=False)
    if len(references) != 1 or len(injections) != 1:
        raise MeasureError("the held phase needs exactly one reference step and one injection step")
    reference, injection = references[0], injections[0]
    if not (time[0] < reference - BASELINE and reference + WINDOW < injection and injection + WINDOW < time[-1]):
        raise MeasureError("the steps are too close to each other or to the ends of the held phase")
    u1p, u1n, u2p, u2n, g1p, g1n, g2p, g2n, s1p, s1n, s2p, s2n = (
        wave[held] for wave in (u1p, u1n, u2p, u2n, g1p, g1n, g2p, g2n, s1p, s1n, s2p, s2n))

    figures = {}
    records = {"1": (u1p - u1n, reference), "1_cm": ((u1p + u1n) / 2, reference),
               "2": (u2p - u2n, injection), "2_cm": ((u2p + u2n) / 2, reference)}
    for name, (signal, step) in records.items():
        figures[f"pm{name}_deg"], figures[f"zeta{name}"], natural, bound = margin(time, signal, step)
        figures[f"wn{name}_mrad_s"] = natural / 1e6
        figures[f"pm{name}_is_bound"] = int(bound)
    figures["gain1"] = gain(time, u1p - u1n, s1p - s1n, reference)
    figures["gain2"] = gain(time, u2p - u2n, s2p - s2n, injection)
    figures["gate_gain1"] = gain(time, u1p - u1n, g1p - g1n, reference)
    figures["gate_gain2"] = gain(time, u2p - u2n, g2p - g2n, injection)
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"stabilitypost: missing or unreadable setting {error}", file=sys.stderr)
        return 2
    try:
        time, waves = read_wrdata(os.path.join(folder, "stability.txt"), 15)
        figures = analyse(time, waves, vdd)
    except MeasureError as error:
        print(f"stabilitypost: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

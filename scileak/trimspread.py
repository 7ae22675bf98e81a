import glob
import os
import sys

import numpy as np

from .measure import MeasureError

FIGURES = ("code_unity", "step_max", "beta1_code0", "beta1_code63", "superposition_error", "probe_offset",
           "u1_full_peak")


def read_figures(path):
    figures = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals:
            raise MeasureError(f"{path}: '{line}' is not a figure")
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: '{line}' has no number") from None
    return figures


def spread(runs, expected):
    """Mean, sigma, least and greatest of each figure over the sample runs."""
    if len(runs) != expected:
        raise MeasureError(f"{len(runs)} sample runs have figures, {expected} were asked for")
    summary = {}
    for name in FIGURES:
        values = []
        for path, figures in runs.items():
            if name not in figures:
                raise MeasureError(f"{path} has no {name}")
            values.append(figures[name])
        values = np.array(values)
        summary[name] = (values.mean(), values.std(ddof=1), values.min(), values.max())
    return summary


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m scileak.trimspread FOLDER SAMPLES", file=sys.stderr)
        return 2
    folder, expected = arguments
    try:
        paths = sorted(glob.glob(os.path.join(folder, "*_sample_*", "figures.txt")))
        summary = spread({path: read_figures(path) for path in paths}, int(expected))
    except (MeasureError, ValueError) as error:
        print(f"trimspread: {error}", file=sys.stderr)
        return 1
    for name, (mean, sigma, least, greatest) in summary.items():
        print(f"{name}: mean {mean:.5g}, sigma {sigma:.3g}, from {least:.5g} to {greatest:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

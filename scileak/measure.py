import re

import numpy as np

LEVELS = np.array([-1.0, -1.0 / 3.0, 1.0 / 3.0, 1.0])


class MeasureError(Exception):
    pass


def sinc2_weights(decimation=64):
    box = np.ones(decimation)
    weights = np.convolve(box, box)
    return weights / weights.sum()


def sinc2_outputs(codes, decimation=64):
    """Output of a sinc2 decimator at every code from the first full window on, in units of full scale."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.all(np.isin(codes, (0, 1, 2, 3))):
        raise MeasureError("codes must be a list of integers 0 to 3")
    weights = sinc2_weights(decimation)
    if len(codes) < len(weights):
        raise MeasureError(f"{len(codes)} codes, the sinc2 window needs {len(weights)}")
    return np.convolve(LEVELS[codes], weights, mode="valid")


def sinc2_mean(codes, decimation=64):
    """Output of a sinc2 decimator at the last code, in units of full scale."""
    return float(sinc2_outputs(codes, decimation)[-1])


def read_wrdata(path, columns):
    """Time and values from an ngspice wrdata file of `columns` vectors (each written as time, value)."""
    try:
        rows = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise MeasureError(f"{path} is empty")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a line that is not {2 * columns} numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 * columns:
        raise MeasureError(f"{path} has {table.shape[-1]} columns, not {2 * columns}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return table[:, 0], table[:, 1::2].T


def rising_edges(time, clock, threshold):
    above = clock > threshold
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    return np.array([np.interp(threshold, clock[i:i + 2], time[i:i + 2]) for i in crossings])


def sample_codes(time, clock, bits, vdd):
    """One output code per clock period, read half a period after each rising edge of the clock.

    bits holds dout[0] first. A bit between 20% and 80% of vdd at its sampling instant is an error."""
    edges = rising_edges(time, clock, vdd / 2)
    if len(edges) < 3:
        raise MeasureError(f"the clock has {len(edges)} rising edges")
    period = float(np.median(np.diff(edges)))
    instants = edges + period / 2
    instants = instants[instants <= time[-1]]
    codes = np.zeros(len(instants), dtype=int)
    for weight, bit in enumerate(bits):
        levels = np.interp(instants, time, bit)
        if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
            first = instants[np.argmax((levels > 0.2 * vdd) & (levels < 0.8 * vdd))]
            raise MeasureError(f"dout{weight} is not a logic level at {first * 1e9:.1f} ns")
        codes += (levels > vdd / 2).astype(int) << weight
    return codes


def mean_error_pct(mean, expected):
    return 100.0 * abs(mean - expected)


def crossings(time, signal, threshold, rising=True):
    """Times at which the signal crosses the threshold in one direction, interpolated."""
    above = signal > threshold
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return np.array([np.interp(threshold, sorted(signal[i:i + 2]), time[i:i + 2] if signal[i] < signal[i + 1] else time[i:i + 2][::-1])
                     for i in index])


def settle_time(time, signal, start, end, fraction=1e-3):
    """Time from start until the signal stays within `fraction` of its own step around its value at end.

    The step is the change from start to end; the band is measured on linear interpolation of the samples."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the window {start * 1e9:.1f} to {end * 1e9:.1f} ns lies outside the run")
    inside = (time >= start) & (time <= end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window = np.interp(window_time, time, signal)
    final, initial = window[-1], window[0]
    band = fraction * abs(final - initial)
    if band == 0:
        raise MeasureError("the signal does not step in the window")
    outside = np.nonzero(np.abs(window - final) > band)[0]
    last = outside[-1]
    # interpolate the exit between the last sample outside and the next one
    before, after = window[last] - final, window[last + 1] - final
    edge = band if before > 0 else -band
    exit_time = np.interp(edge, sorted((before, after)), window_time[last:last + 2] if before < after else window_time[last:last + 2][::-1])
    return float(exit_time - start)


def phase_timing(time, phase1, phase2, vdd):
    """Shortest phase-2 width and the shortest and longest gap between the two phases, in seconds.

    A gap is signed: an overlap of the phases gives a negative gap."""
    threshold = vdd / 2
    rise1, fall1 = crossings(time, phase1, threshold), crossings(time, phase1, threshold, rising=False)
    rise2, fall2 = crossings(time, phase2, threshold), crossings(time, phase2, threshold, rising=False)
    if min(map(len, (rise1, fall1, rise2, fall2))) < 2:
        raise MeasureError("the phases have fewer than two whole cycles")

    # an edge with no partner within a quarter period lies at the start or end of the run
    quarter = np.median(np.diff(rise1)) / 4

    def gaps(rises, falls):
        signed = [rise - falls[np.argmin(np.abs(falls - rise))] for rise in rises]
        return [gap for gap in signed if abs(gap) < quarter]

    widths = [later[0] - rise for rise in rise2 if len(later := fall2[fall2 > rise])]
    both = gaps(rise2, fall1) + gaps(rise1, fall2)
    if not widths or not both:
        raise MeasureError("no whole phase 2 between the phase-1 edges")
    return min(widths), min(both), max(both)


def read_table(path, names):
    """Time and the named vectors from an ngspice wrdata file written under wr_vecnames and wr_singlescale."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two time points")
    header = lines[0]
    if header[0] != "time":
        raise MeasureError(f"{path} has no header of vector names")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a line that is not {len(header)} numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path} has a line that is not {len(header)} numbers")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path} has a time column that does not increase")
    return table[:, 0], {name: table[:, header.index(name)] for name in names}


def transition_times(time, signal, vdd, low=0.1, high=0.9):
    """Durations of every whole transition between `low` and `high` of vdd, rising and falling, in order of time.

    A transition is timed from leaving one level to reaching the other. An excursion that returns to the level
    it left (a glitch or an overshoot) is not a transition, and one already under way at the start of the record
    is left out."""
    events = sorted([(moment, "leave low") for moment in crossings(time, signal, low * vdd)]
                    + [(moment, "reach low") for moment in crossings(time, signal, low * vdd, rising=False)]
                    + [(moment, "leave high") for moment in crossings(time, signal, high * vdd, rising=False)]
                    + [(moment, "reach high") for moment in crossings(time, signal, high * vdd)])
    level = "low" if signal[0] < low * vdd else "high" if signal[0] > high * vdd else None
    left, durations = time[0], []
    for moment, event in events:
        verb, place = event.split()
        if verb == "leave":
            left = moment
        else:
            if level is not None and level != place:
                durations.append(moment - left)
            level = place
    return np.array(durations)


def delays_after(time, reference, signal, threshold, rising=True):
    """For each crossing of the signal, the time since the latest crossing of the reference in either direction.

    Returns the delays and, for each, whether that reference crossing was a rising one. A crossing with no
    reference crossing before it is left out."""
    up, down = crossings(time, reference, threshold), crossings(time, reference, threshold, rising=False)
    marks = np.concatenate((up, down))
    kinds = np.concatenate((np.ones(len(up), bool), np.zeros(len(down), bool)))
    order = np.argsort(marks)
    marks, kinds = marks[order], kinds[order]
    edges = crossings(time, signal, threshold, rising)
    index = np.searchsorted(marks, edges) - 1
    kept = index >= 0
    return edges[kept] - marks[index[kept]], kinds[index[kept]]


RUN_COUNTS = {"accepted": "Accepted timepoints", "rejected": "Rejected timepoints", "iterations": "Transient iterations"}


def printed_once(text, name, where="the log"):
    """The value of the one line `name = value` in a log; none or several is an error."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{where} prints '{name}' {len(found)} times, not once")
    return found[0]


def run_counts(text, periods):
    """Accepted and rejected time points and Newton iterations a clock period, from ngspice's rusage in a log.

    Each count must stand once, as ngspice 45 prints it."""
    if not periods > 0:
        raise MeasureError(f"the run spans {periods} clock periods")
    counts = {}
    for key, label in RUN_COUNTS.items():
        found = printed_once(text, label)
        try:
            value = int(found)
        except ValueError:
            raise MeasureError(f"'{label} = {found}' is not a count") from None
        if value < 0:
            raise MeasureError(f"'{label} = {value}' is negative")
        counts[key] = value
    if counts["accepted"] == 0:
        raise MeasureError("the run accepted no time point")
    return {"points": counts["accepted"] / periods,
            "iterations": counts["iterations"] / periods,
            "rejected_pct": 100.0 * counts["rejected"] / (counts["accepted"] + counts["rejected"])}

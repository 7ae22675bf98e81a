import numpy as np
from scipy.optimize import least_squares

from .measure import MeasureError

# a fit worse than this, in rms over the step size, is not a two-pole response
LARGEST_RESIDUAL = 0.03


def phase_margin(zeta):
    """Phase margin in degrees of the loop wn^2 / (s (s + 2 zeta wn)) in unity feedback."""
    if not zeta > 0:
        raise MeasureError(f"damping {zeta} is not positive")
    crossover = np.sqrt(np.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)
    return float(np.degrees(np.arctan2(2 * zeta, crossover)))


def _basis(time, natural, zeta):
    decay = zeta * natural
    split = np.sqrt(complex(decay**2 - natural**2))
    if abs(split) < 1e-6 * natural:
        even = np.exp(-decay * time)
        odd = time * even
    else:
        fast = np.exp((-decay - split) * time)
        slow = np.exp((-decay + split) * time)
        even = ((slow + fast) / 2).real
        odd = ((slow - fast) / (2 * split)).real
    return np.column_stack([np.ones_like(time), even, odd * natural])


def _project(time, value, natural, zeta):
    basis = _basis(time, natural, zeta)
    weights, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return basis @ weights - value, weights


def _prony(time, value):
    """Starting poles from a second-order linear prediction of the first differences."""
    steps = np.diff(value)
    rows = np.column_stack([steps[1:-1], steps[:-2]])
    coefficients, *_ = np.linalg.lstsq(rows, steps[2:], rcond=None)
    roots = np.roots([1.0, -coefficients[0], -coefficients[1]]).astype(complex)
    interval = time[1] - time[0]
    if np.any(np.abs(roots) >= 1) or np.any(np.abs(roots) == 0):
        return None
    poles = np.log(roots) / interval
    natural = float(np.sqrt(abs(poles[0] * poles[1])))
    zeta = float(-(poles[0] + poles[1]).real / (2 * natural))
    if not (natural > 0 and zeta > 0):
        return None
    return natural, zeta


def _single_pole(uniform, value, size):
    def residual(parameters):
        rate = np.exp(parameters[0])
        basis = np.column_stack([np.ones_like(uniform), np.exp(-rate * uniform)])
        weights, *_ = np.linalg.lstsq(basis, value, rcond=None)
        return (basis @ weights - value) / size

    best = min((least_squares(residual, [np.log(rate)], max_nfev=200)
                for rate in (1 / uniform[-1], 10 / uniform[-1], 100 / uniform[-1])), key=lambda result: result.cost)
    return float(np.exp(best.x[0])), float(np.sqrt(np.mean(best.fun**2)))


def fit_two_pole(time, value, hidden=None):
    """Closed-loop damping and natural frequency of a step response.

    The record starts after the step's own edge and must end settled. The model is a constant
    plus the two modes of s^2 + 2 zeta wn s + wn^2 with free amplitudes, so a feedthrough jump
    (a zero) is allowed. A mode faster than 1/hidden (the time skipped after the step, or else
    twice the sample interval) cannot be seen. When the record shows a single mode, the second
    pole is put at that limit, which gives the least damping the record allows, and the result
    is flagged as a bound. Returns (zeta, wn in rad/s, rms residual over the step size, bound)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 20:
        raise MeasureError("a step record needs at least 20 points of time and value")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the step record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the step record's time does not increase")
    span = time[-1] - time[0]
    uniform = np.linspace(0, span, len(time))
    value = np.interp(uniform + time[0], time, value)
    size = np.ptp(value)
    if size == 0:
        raise MeasureError("the step record does not move")

    start = _prony(uniform, value)
    if start is None:
        start = (5 / span, 1.0)
    guesses = [start, (start[0], 0.5), (start[0], 2.0), (start[0] * 3, 5.0)]

    def residual(parameters):
        return _project(uniform, value, np.exp(parameters[0]), np.exp(parameters[1]))[0] / size

    best = None
    for natural, zeta in guesses:
        result = least_squares(residual, [np.log(natural), np.log(zeta)], x_scale=1.0, max_nfev=400)
        if best is None or result.cost < best.cost:
            best = result
    natural, zeta = np.exp(best.x)
    rms = float(np.sqrt(np.mean(best.fun**2)))
    interval = uniform[1] - uniform[0]
    limit = 1 / hidden if hidden else 0.5 / interval
    split = np.sqrt(complex((zeta * natural) ** 2 - natural**2)).real
    bound = zeta * natural + split > limit
    if bound:
        slow, rms = _single_pole(uniform, value, size)
        if slow >= limit:
            raise MeasureError("the record's only mode is faster than the time skipped after the step")
        natural = np.sqrt(slow * limit)
        zeta = (slow + limit) / (2 * natural)
    if rms > LARGEST_RESIDUAL:
        raise MeasureError(f"two-pole fit leaves {rms:.1%} of the step, the record is not a two-pole response")
    slowest = zeta * natural - np.sqrt(complex((zeta * natural) ** 2 - natural**2)).real
    if slowest * span < 3:
        raise MeasureError("the record ends before the slowest mode has decayed")
    return float(zeta), float(natural), rms, bool(bound)

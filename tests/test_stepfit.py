import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from scileak.measure import MeasureError
from scileak.stabilitypost import analyse
from scileak.stepfit import fit_two_pole, phase_margin

ROOT = Path(__file__).parent.parent
NATURAL = 2 * np.pi * 5e6


def closed_loop_step(zeta, natural=NATURAL, zero=None, span=600e-9, step=0.5e-9):
    """Step response of wn^2 (1 - s/zero) / (s^2 + 2 zeta wn s + wn^2), as in a loop with feedthrough."""
    time = np.arange(0, span, step)
    numerator = [-natural**2 / zero, natural**2] if zero else [natural**2]
    _, response = signal.step(signal.lti(numerator, [1, 2 * zeta * natural, natural**2]), T=time)
    return time, response


@pytest.mark.parametrize("zeta, margin", [(0.5, 51.83), (0.6, 59.19), (0.7, 65.16), (1.0, 76.35)])
def test_phase_margin_of_the_two_pole_loop(zeta, margin):
    assert phase_margin(zeta) == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("zeta", [0.35, 0.6, 0.9])
def test_underdamped_response_is_recovered(zeta):
    time, response = closed_loop_step(zeta, zero=1.5 * NATURAL)
    kept = time >= 3e-9
    fitted, natural, residual, bound = fit_two_pole(time[kept], -0.02 * response[kept] + 0.6)
    assert not bound
    assert fitted == pytest.approx(zeta, rel=0.01)
    assert natural == pytest.approx(NATURAL, rel=0.01)
    assert residual < 1e-3


@pytest.mark.parametrize("zeta", [1.3, 2.0])
def test_overdamped_response_is_recovered(zeta):
    time, response = closed_loop_step(zeta, span=1.5e-6)
    kept = time >= 3e-9
    fitted, natural, _, bound = fit_two_pole(time[kept], response[kept])
    assert not bound
    assert fitted == pytest.approx(zeta, rel=0.02)
    assert natural == pytest.approx(NATURAL, rel=0.02)


def test_single_mode_gives_the_least_damping_it_allows():
    time = np.arange(0, 600e-9, 0.5e-9)
    rate, limit = 1 / 25e-9, 1 / 3e-9
    response = 1 - 1.8 * np.exp(-rate * time)
    kept = time >= 3e-9
    zeta, natural, _, bound = fit_two_pole(time[kept], response[kept], hidden=3e-9)
    assert bound
    assert natural == pytest.approx(np.sqrt(rate * limit), rel=0.01)
    assert zeta == pytest.approx((rate + limit) / (2 * np.sqrt(rate * limit)), rel=0.01)


def test_random_record_fails():
    generator = np.random.default_rng(1)
    time = np.arange(0, 600e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        fit_two_pole(time, generator.normal(size=len(time)))


def test_record_that_has_not_settled_fails():
    time, response = closed_loop_step(0.6, natural=2 * np.pi * 0.5e6)
    with pytest.raises(MeasureError):
        fit_two_pole(time, response)


@pytest.mark.parametrize("damage", ["nan", "short", "flat"])
def test_damaged_record_fails(damage):
    time, response = closed_loop_step(0.6)
    if damage == "nan":
        response[100] = np.nan
    elif damage == "short":
        time, response = time[:10], response[:10]
    else:
        response = np.zeros_like(response)
    with pytest.raises(MeasureError):
        fit_two_pole(time, response)


def held_record(zeta1=0.7, zeta2=1.2, gain1=10.0, gain2=8.0, vdd=1.2, drift=0.0):
    """Waves as benches/stability.sp writes them: a reference step at 1 us and an injection at 2.5 us."""
    time = np.arange(0, 3.6e-6, 0.5e-9)
    hold, reference, injection = 0.3e-6, 1.3e-6, 2.8e-6

    def after(step, zeta, size):
        _, response = closed_loop_step(zeta, span=3.6e-6)
        shifted = np.interp(time - step, np.arange(len(response)) * 0.5e-9, response, left=0)
        return size * shifted

    u1 = 0.01 + after(reference, zeta1, -0.006)
    u1cm = 0.6 + after(reference, 0.9, -0.004)
    u2 = -0.2 + after(injection, zeta2, -0.06)
    u2cm = 0.6 + after(reference, 1.1, -0.005) + drift * time
    gate1, gate2 = 0.002 - (u1 - 0.01) / gain1, 0.016 - (u2 + 0.2) / gain2
    # the level shift passes 0.95 of the summing node to the gate
    sum1, sum2 = gate1 / 0.95, gate2 / 0.95
    phase2 = np.where(time > hold, vdd, 0.0)
    refp = 0.9 + 0.05 * (time > reference)
    drive = vdd * (time < injection)
    waves = [u1cm + u1 / 2, u1cm - u1 / 2, u2cm + u2 / 2, u2cm - u2 / 2,
             0.4 + gate1 / 2, 0.4 - gate1 / 2, 0.4 + gate2 / 2, 0.4 - gate2 / 2, phase2, refp, drive,
             0.3 + sum1 / 2, 0.3 - sum1 / 2, 0.3 + sum2 / 2, 0.3 - sum2 / 2]
    return time, np.array(waves)


def test_bench_figures_from_a_known_record():
    time, waves = held_record()
    figures = analyse(time, waves, 1.2)
    assert figures["pm1_deg"] == pytest.approx(phase_margin(0.7), abs=0.5)
    assert figures["pm2_deg"] == pytest.approx(phase_margin(1.2), abs=1.0)
    assert figures["pm1_cm_deg"] == pytest.approx(phase_margin(0.9), abs=0.5)
    assert figures["pm2_cm_deg"] == pytest.approx(phase_margin(1.1), abs=1.0)
    assert figures["gate_gain1"] == pytest.approx(10.0, rel=0.01)
    assert figures["gate_gain2"] == pytest.approx(8.0, rel=0.01)
    assert figures["gain1"] == pytest.approx(9.5, rel=0.01)
    assert figures["gain2"] == pytest.approx(7.6, rel=0.01)


def test_leakage_ramp_is_taken_out():
    time, waves = held_record(drift=-300.0)
    figures = analyse(time, waves, 1.2)
    assert figures["pm2_cm_deg"] == pytest.approx(phase_margin(1.1), abs=1.0)


def test_integrators_are_not_swapped():
    time, waves = held_record(zeta1=1.2, zeta2=0.7, gain1=8.0, gain2=10.0)
    figures = analyse(time, waves, 1.2)
    assert figures["pm1_deg"] > figures["pm2_deg"]
    assert figures["gate_gain1"] == pytest.approx(8.0, rel=0.01)


def test_record_without_the_injection_step_fails():
    time, waves = held_record()
    waves[10] = 1.2
    with pytest.raises(MeasureError):
        analyse(time, waves, 1.2)


def test_phase_released_during_the_steps_fails():
    time, waves = held_record()
    waves[8][(time > 2e-6) & (time < 2.1e-6)] = 0
    with pytest.raises(MeasureError):
        analyse(time, waves, 1.2)


def test_bench_without_its_record_fails_and_prints_no_figure(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, "-m", "scileak.stabilitypost"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout

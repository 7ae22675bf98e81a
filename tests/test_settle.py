import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scileak.measure import MeasureError, crossings, phase_timing, settle_time

ROOT = Path(__file__).parent.parent

STEP = 0.1e-9


def exponential(tau, start=100e-9, end=500e-9, initial=0.1, final=-0.14):
    time = np.arange(0, 600e-9, STEP)
    signal = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, signal, start, end


@pytest.mark.parametrize("tau", [10e-9, 20e-9, 30e-9])
def test_exponential_settles_in_ln1000_tau(tau):
    time, signal, start, end = exponential(tau)
    assert settle_time(time, signal, start, end) == pytest.approx(tau * np.log(1000), rel=0.01)


def test_direction_of_the_step_does_not_matter():
    time, signal, start, end = exponential(20e-9)
    assert settle_time(time, -signal, start, end) == pytest.approx(settle_time(time, signal, start, end))


def test_band_is_a_fraction_of_the_step():
    time, signal, start, end = exponential(20e-9)
    assert settle_time(time, signal, start, end, 1e-2) == pytest.approx(20e-9 * np.log(100), rel=0.01)


def test_ringing_counts_its_last_excursion():
    time = np.arange(0, 600e-9, STEP)
    start = 100e-9
    decay = np.exp(-(time - start) / 40e-9) * np.cos(2 * np.pi * (time - start) / 50e-9)
    signal = np.where(time < start, 1.0, 1.0 - (1 - decay))
    measured = settle_time(time, signal, start, 500e-9)
    assert 40e-9 * np.log(1000) - 25e-9 < measured <= 40e-9 * np.log(1000) + 2e-9


def test_late_disturbance_sets_the_time():
    time, signal, start, end = exponential(10e-9)
    disturbed = signal + np.where(time > 450e-9, 0.05, 0)
    assert settle_time(time, disturbed, start, end) == pytest.approx(350e-9, abs=0.2e-9)


def test_window_outside_the_run_fails():
    time, signal, start, _ = exponential(20e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        settle_time(time, signal, start, 700e-9)


def test_flat_signal_fails():
    time = np.arange(0, 600e-9, STEP)
    with pytest.raises(MeasureError, match="does not step"):
        settle_time(time, np.zeros_like(time), 100e-9, 500e-9)


def clocks(gap1=8e-9, gap2=12e-9, period=976.5625e-9, cycles=4, vdd=1.2, duty=0.48):
    """phase 1 while the clock is high, less the gaps; gap1 after phase 1, gap2 after phase 2."""
    time = np.arange(0, cycles * period, STEP)
    phase = np.mod(time, period)
    high = duty * period
    phase1 = np.where((phase > gap2) & (phase < high), vdd, 0.0)
    phase2 = np.where((phase > high + gap1), vdd, 0.0)
    return time, phase1, phase2, period - high - gap1


def test_phase_timing_reads_width_and_both_gaps():
    time, phase1, phase2, width = clocks()
    measured_width, shortest, longest = phase_timing(time, phase1, phase2, 1.2)
    assert measured_width == pytest.approx(width, abs=0.3e-9)
    assert shortest == pytest.approx(8e-9, abs=0.3e-9)
    assert longest == pytest.approx(12e-9, abs=0.3e-9)


def test_phase_timing_with_the_gaps_in_the_other_order():
    time, phase1, phase2, _ = clocks(gap1=12e-9, gap2=8e-9)
    _, shortest, longest = phase_timing(time, phase1, phase2, 1.2)
    assert shortest == pytest.approx(8e-9, abs=0.3e-9)
    assert longest == pytest.approx(12e-9, abs=0.3e-9)


def test_overlap_gives_a_negative_gap():
    time, phase1, phase2, _ = clocks(gap1=-5e-9)
    _, shortest, _ = phase_timing(time, phase1, phase2, 1.2)
    assert shortest == pytest.approx(-5e-9, abs=0.3e-9)


def test_phases_that_never_switch_fail():
    time, phase1, _, _ = clocks()
    with pytest.raises(MeasureError):
        phase_timing(time, phase1, np.zeros_like(phase1), 1.2)


def test_crossings_are_interpolated_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, signal, 0.25) == pytest.approx([0.25])
    assert crossings(time, signal, 0.25, rising=False) == pytest.approx([2.75])


def write_settle_run(folder, tau=20e-9, cycles=14, vdd=1.2):
    time, phase1, phase2, _ = clocks(cycles=cycles, vdd=vdd)
    period, start2 = 976.5625e-9, 0.48 * 976.5625e-9 + 8e-9
    cycle = np.floor(time / period)
    level = np.where(np.mod(cycle, 2) == 0, 0.1, -0.1)
    since = np.mod(time, period) - start2
    output = np.where(since > 0, level - 2 * level * np.exp(-np.clip(since, 0, None) / tau), -level)
    np.savetxt(folder / "settle.txt", np.column_stack([time, phase1, time, phase2, time, 0.6 + output / 2, time, 0.6 - output / 2]))


def run_settle_post(folder, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    done = subprocess.run([sys.executable, "-m", "scileak.settlepost"], cwd=ROOT, env=environment, capture_output=True, text=True)
    return done.returncode, dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)


def test_settle_post_reads_a_known_time_constant(tmp_path):
    write_settle_run(tmp_path, tau=20e-9)
    code, values = run_settle_post(tmp_path)
    assert code == 0
    assert float(values["settle_ns"]) == pytest.approx(20 * np.log(1000), rel=0.02)
    assert float(values["step_mv"]) == pytest.approx(200, rel=0.01)
    assert float(values["nonoverlap_min_ns"]) == pytest.approx(8, abs=0.3)
    assert float(values["nonoverlap_max_ns"]) == pytest.approx(12, abs=0.3)


def test_settle_post_fails_without_its_file(tmp_path):
    assert run_settle_post(tmp_path)[0] != 0


def test_settle_post_fails_on_a_short_run(tmp_path):
    write_settle_run(tmp_path, cycles=6)
    assert run_settle_post(tmp_path)[0] != 0

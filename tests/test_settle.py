import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scileak.measure import MeasureError, crossings, phase_timing, settle_time
from scileak.settlepost import INTERNAL, SUMMING, coarsest_step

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


PERIOD = 976.5625e-9
HIGH = 0.48 * PERIOD
VDD = 1.2
# 50% points after the start of each period, rise then fall, and the 0-100% edge times
TIMING = {"clk": (0, HIGH, 2e-9, 2e-9), "p1e": (15.8e-9, HIGH + 1.5e-9, 1.5e-9, 1.5e-9),
          "p1": (16.0e-9, HIGH + 4.5e-9, 1.5e-9, 1.5e-9), "p2e": (HIGH + 12.3e-9, PERIOD + 1.5e-9, 1.5e-9, 1.5e-9),
          "p2": (HIGH + 12.5e-9, PERIOD + 4.0e-9, 1.5e-9, 1.5e-9), "cmpclk": (HIGH + 2e-9, PERIOD + 16.8e-9, 1e-9, 1e-9)}
COPIES = {"p1b": "p1", "p1eb": "p1e", "p2b": "p2", "p2eb": "p2e"}


def pulses(time, rise, fall, rise_edge, fall_edge):
    """Periodic trapezoid from 0 to VDD whose linear edges cross 50% at `rise` and `fall` in each period."""
    phase = np.mod(time - rise + rise_edge / 2, PERIOD)
    width = fall - rise - rise_edge / 2 - fall_edge / 2
    up = np.clip(phase / rise_edge, 0, 1)
    down = np.clip((rise_edge + width + fall_edge - phase) / fall_edge, 0, 1)
    return VDD * np.minimum(up, down)


def write_settle_run(folder, taus=(20e-9, 20e-9), cycles=14, internal=None, sums=None):
    """A settle.txt with the clocks of TIMING, a u1 step each phase 2 whose time constant alternates between
    the two taus, internal clkgen nodes with the given (rise, fall) edges and summing nodes with given minima."""
    time = np.arange(0, cycles * PERIOD, 0.25e-9)
    waves = {"clk": pulses(time, *TIMING["clk"])}
    for name in ("p1e", "p1", "p2e", "p2", "cmpclk"):
        waves[name] = pulses(time, *TIMING[name])
    for name, source in COPIES.items():
        waves[name] = VDD - waves[source]
    edges = {name: (1e-9, 1e-9) for name in INTERNAL}
    edges.update(internal or {})
    for name, (rise_edge, fall_edge) in edges.items():
        waves[f"xclk.{name}"] = pulses(time, 100e-9, 300e-9, rise_edge, fall_edge)
    cycle = np.floor(time / PERIOD)
    level = np.where(np.mod(cycle, 2) == 0, 0.1, -0.1)
    tau = np.where(np.mod(cycle, 2) == 0, taus[0], taus[1])
    since = np.mod(time, PERIOD) - TIMING["p2"][0]
    output = np.where(since > 0, level - 2 * level * np.exp(-np.clip(since, 0, None) / tau), -level)
    waves["u1p"], waves["u1n"] = 0.6 + output / 2, 0.6 - output / 2
    lows = {name: 0.3 for name in SUMMING}
    lows.update(sums or {})
    for name, low in lows.items():
        waves[name] = 0.3 - (0.3 - low) * np.exp(-((time - 5e-6) / 2e-9) ** 2)
    names = list(waves)
    with open(folder / "settle.txt", "w") as file:
        file.write(" ".join(["time"] + [f"v({name})" for name in names]) + "\n")
        np.savetxt(file, np.column_stack([time] + [waves[name] for name in names]), fmt="%.6e")


def thin_settle_run(folder, coarse_window=None):
    """Keeps every 80th sample (20 ns) away from the clock edges, the summing-node dip and the two measured phase-2
    windows, as the bench's 20 ns largest step does; `coarse_window` (7 or 8) thins that window to 4 ns as well."""
    lines = (folder / "settle.txt").read_text().splitlines()
    time = np.array([float(line.split()[0]) for line in lines[1:]])
    phase = np.mod(time, PERIOD)
    edges = (phase < 30e-9) | (np.abs(phase - 100e-9) < 10e-9) | (np.abs(phase - 300e-9) < 10e-9)
    edges |= (phase > HIGH - 5e-9) & (phase < HIGH + 30e-9) | (phase > PERIOD - 5e-9) | (np.abs(time - 5e-6) < 20e-9)
    # the first phase-2 start after 3 us falls in period 3, so windows 7 and 8 lie in periods 10 and 11
    cycle = np.floor(time / PERIOD)
    measured = np.isin(cycle, (10, 11)) & (phase > HIGH)
    index = np.arange(len(time))
    keep = edges | measured | (index % 80 == 0)
    if coarse_window is not None:
        inside = (cycle == coarse_window + 3) & (phase > HIGH + 30e-9)
        keep &= ~inside | (index % 16 == 0)
    (folder / "settle.txt").write_text("\n".join([lines[0]] + [line for line, kept in zip(lines[1:], keep) if kept]))
    return np.diff(time[keep]).max()


def run_settle_post(folder, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    done = subprocess.run([sys.executable, "-m", "scileak.settlepost"], cwd=ROOT, env=environment, capture_output=True, text=True)
    return done.returncode, dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)


def test_settle_post_reads_a_known_time_constant(tmp_path):
    write_settle_run(tmp_path)
    code, values = run_settle_post(tmp_path)
    assert code == 0
    assert float(values["settle_ns"]) == pytest.approx(20 * np.log(1000), rel=0.02)
    assert float(values["step_mv"]) == pytest.approx(200, rel=0.01)
    assert float(values["nonoverlap_min_ns"]) == pytest.approx(8, abs=0.3)
    assert float(values["nonoverlap_max_ns"]) == pytest.approx(12, abs=0.3)


@pytest.mark.parametrize("taus", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_settle_post_takes_the_slower_window(tmp_path, taus):
    write_settle_run(tmp_path, taus=taus)
    code, values = run_settle_post(tmp_path)
    assert code == 0
    assert float(values["settle_ns"]) == pytest.approx(30 * np.log(1000), rel=0.02)


def test_settle_post_times_the_phases_against_the_clock(tmp_path):
    write_settle_run(tmp_path)
    code, values = run_settle_post(tmp_path)
    assert code == 0
    expected = {"p1e_rise_ns": 15.8, "p1e_fall_ns": 1.5, "p1_rise_ns": 16.0, "p1_fall_ns": 4.5, "p2e_rise_ns": 12.3,
                "p2e_fall_ns": 1.5, "p2_rise_ns": 12.5, "p2_fall_ns": 4.0, "cmpclk_rise_ns": 2.0, "cmpclk_fall_ns": 16.8}
    for name, delay in expected.items():
        assert float(values[name]) == pytest.approx(delay, abs=0.05), name
    assert float(values["p1e_edge_ns"]) == pytest.approx(1.2, abs=0.05)
    assert float(values["cmpclk_edge_ns"]) == pytest.approx(0.8, abs=0.05)
    assert float(values["lead_min_ns"]) == pytest.approx(2.5, abs=0.05)


def test_settle_post_signs_the_lead(tmp_path):
    write_settle_run(tmp_path)
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    lines[0] = lines[0].replace("v(p2e)", "v(swap)").replace("v(p2)", "v(p2e)").replace("v(swap)", "v(p2)")
    (tmp_path / "settle.txt").write_text("\n".join(lines))
    code, values = run_settle_post(tmp_path)
    assert code == 0
    assert float(values["lead_min_ns"]) == pytest.approx(-2.5, abs=0.05)


@pytest.mark.parametrize("internal", [{"gap1c": (1e-9, 4e-9), "held2": (3e-9, 1e-9)},
                                      {"gap1c": (3e-9, 1e-9), "held2": (1e-9, 4e-9)}])
def test_settle_post_finds_the_slowest_internal_edge(tmp_path, internal):
    write_settle_run(tmp_path, internal=internal)
    code, values = run_settle_post(tmp_path)
    assert code == 0
    assert float(values["clkgen_edge_ns"]) == pytest.approx(3.2, abs=0.05)


@pytest.mark.parametrize("sums", [{"xint1.sump": 0.05, "xint1.topn": -0.02}, {"xint1.sump": -0.02, "xint1.topn": 0.05}])
def test_settle_post_reports_the_lowest_summing_node(tmp_path, sums):
    write_settle_run(tmp_path, sums=sums)
    code, values = run_settle_post(tmp_path)
    assert code == 0
    assert float(values["sum_min_v"]) == pytest.approx(-0.02, abs=1e-3)


def test_settle_post_fails_without_its_file(tmp_path):
    code, values = run_settle_post(tmp_path)
    assert code != 0 and not values


def test_settle_post_fails_on_a_short_run(tmp_path):
    write_settle_run(tmp_path, cycles=6)
    code, values = run_settle_post(tmp_path)
    assert code != 0 and not values


def test_settle_post_fails_on_a_missing_vector(tmp_path):
    write_settle_run(tmp_path)
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    lines[0] = lines[0].replace("v(xclk.held2)", "v(xclk.heldx)")
    (tmp_path / "settle.txt").write_text("\n".join(lines))
    code, values = run_settle_post(tmp_path)
    assert code != 0 and not values


def test_settle_post_fails_on_swapped_phases(tmp_path):
    write_settle_run(tmp_path)
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    lines[0] = lines[0].replace("v(p1e)", "v(swap)").replace("v(p2e)", "v(p1e)").replace("v(swap)", "v(p2e)")
    (tmp_path / "settle.txt").write_text("\n".join(lines))
    code, values = run_settle_post(tmp_path)
    assert code != 0 and not values


def test_settle_post_fails_on_a_garbled_line(tmp_path):
    write_settle_run(tmp_path)
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    lines[20000] = lines[20000][:40]
    (tmp_path / "settle.txt").write_text("\n".join(lines))
    code, values = run_settle_post(tmp_path)
    assert code != 0 and not values


def test_coarsest_step_covers_the_window_edges():
    time = np.array([0.0, 1.0, 2.0, 5.0, 6.0, 10.0])
    assert coarsest_step(time, 2.5, 5.5) == 3.0
    assert coarsest_step(time, 5.0, 6.0) == 1.0
    assert coarsest_step(time, 0.5, 9.0) == 4.0


def test_settle_post_reads_the_same_figures_on_a_grid_that_is_coarse_only_where_nothing_is_read(tmp_path):
    write_settle_run(tmp_path)
    _, dense = run_settle_post(tmp_path)
    assert thin_settle_run(tmp_path) == pytest.approx(20e-9, rel=0.01)
    code, thinned = run_settle_post(tmp_path)
    assert code == 0
    assert thinned == dense


@pytest.mark.parametrize("window", [7, 8])
def test_settle_post_fails_on_a_coarse_measured_window(tmp_path, window):
    write_settle_run(tmp_path)
    thin_settle_run(tmp_path, coarse_window=window)
    code, values = run_settle_post(tmp_path)
    assert code != 0 and not values

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scileak.measure import (LEVELS, MeasureError, delays_after, mean_error_pct, read_table, read_wrdata, rising_edges,
                             run_counts, sample_codes, sinc2_mean, sinc2_weights, transition_times)
from scileak.plots import read_codes

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def second_order_codes(x, cycles=192):
    """Ideal second-order modulator with the product's 2-bit quantizer, for a DC input x."""
    u1 = u2 = 0.0
    codes = []
    for _ in range(cycles):
        y = x + 2 * u1 + u2
        code = int(np.sum(y > np.array([-2 / 3, 0, 2 / 3])))
        v = LEVELS[code]
        u1, u2 = u1 + (x - v), u2 + u1
        codes.append(code)
    return codes


def waveform(codes, period=976.5625e-9, duty=0.48, vdd=1.2, delay=5e-9, step=1e-9, start=200e-9):
    """Clock and dout bits as ngspice would write them: code k appears `delay` after the k-th rising edge."""
    time = np.arange(0, start + (len(codes) - 0.4) * period, step)
    phase = np.mod(time - start, period)
    clock = np.where((time >= start) & (phase < duty * period), vdd, 0.0)
    index = np.floor((time - start - delay) / period).astype(int)
    value = np.where(index >= 0, np.asarray(codes)[np.clip(index, 0, len(codes) - 1)], 0)
    return time, clock, [vdd * ((value >> bit) & 1) for bit in (0, 1)]


def test_weights_are_sinc2():
    weights = sinc2_weights(64)
    assert len(weights) == 127
    assert weights.sum() == pytest.approx(1.0)
    assert weights[63] == pytest.approx(64 / 4096)
    assert weights[0] == pytest.approx(1 / 4096)


@pytest.mark.parametrize("code, level", [(0, -1.0), (1, -1 / 3), (2, 1 / 3), (3, 1.0)])
def test_constant_codes_give_their_level(code, level):
    assert sinc2_mean([code] * 128) == pytest.approx(level)


def test_only_the_last_codes_count():
    assert sinc2_mean([0] * 64 + [3] * 128) == pytest.approx(1.0)
    assert sinc2_mean([3] * 64 + [0] * 128) == pytest.approx(-1.0)


@pytest.mark.parametrize("x", [-0.6, -0.25, 0.0, 0.25, 0.6])
def test_modulator_mean_recovers_dc_input(x):
    mean = sinc2_mean(second_order_codes(x)[-128:])
    assert mean == pytest.approx(x, abs=2e-3)


def test_error_is_in_percent_of_full_scale():
    assert mean_error_pct(0.26, 0.25) == pytest.approx(1.0)
    assert mean_error_pct(0.24, 0.25) == pytest.approx(1.0)


def test_sampling_reads_each_cycle_once_and_in_order():
    codes = [0, 1, 2, 3, 3, 1, 0, 2] * 4
    time, clock, bits = waveform(codes)
    assert list(sample_codes(time, clock, bits, 1.2)) == codes


def test_sampling_keeps_bit_order():
    time, clock, bits = waveform([1] * 8)
    assert set(sample_codes(time, clock, bits, 1.2)) == {1}
    assert set(sample_codes(time, clock, bits[::-1], 1.2)) == {2}


def test_rising_edges_not_falling():
    time, clock, _ = waveform([0] * 4, period=1e-6, duty=0.3, start=0.25e-6)
    edges = rising_edges(time, clock, 0.6)
    assert np.allclose(edges, [0.25e-6, 1.25e-6, 2.25e-6, 3.25e-6], atol=1.5e-9)


def test_mid_rail_output_fails():
    time, clock, bits = waveform([3] * 8)
    bits[1] = bits[1] * 0.5
    with pytest.raises(MeasureError, match="not a logic level"):
        sample_codes(time, clock, bits, 1.2)


def test_missing_clock_fails():
    time, clock, bits = waveform([3] * 8)
    with pytest.raises(MeasureError, match="rising edges"):
        sample_codes(time, clock * 0, bits, 1.2)


def test_too_few_codes_fail():
    with pytest.raises(MeasureError):
        sinc2_mean([3] * 100)


def test_codes_out_of_range_fail():
    with pytest.raises(MeasureError):
        sinc2_mean([4] * 128)


@pytest.mark.parametrize("name, words", [("dout_garbled.txt", "not 6 numbers"), ("dout_wrong_columns.txt", "not 6 numbers"),
                                         ("dout_two_vectors.txt", "columns"), ("dout_empty.txt", "empty"),
                                         ("no_such_file.txt", "cannot read")])
def test_bad_files_fail(name, words):
    with pytest.raises(MeasureError, match=words):
        read_wrdata(CASES / name, 3)


RUSAGE = """Total iterations = {iterations}
Transient iterations = {iterations}
Accepted timepoints = {accepted}
Rejected timepoints = {rejected}
Transient iterations for the last time point = 0
"""


def write_run(folder, codes, vdd=1.2, accepted=60000, rejected=10000, iterations=240000):
    time, clock, bits = waveform(codes, vdd=vdd)
    table = np.column_stack([time, clock, time, bits[0], time, bits[1]])
    np.savetxt(folder / "dout.txt", table)
    (folder / "run.log").write_text(RUSAGE.format(accepted=accepted, rejected=rejected, iterations=iterations))
    return time[-1] / 976.5625e-9


def run_post(folder, xin, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, SIGNOFF_XIN_FS=str(xin))
    return subprocess.run([sys.executable, "-m", "scileak.dcpost"], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_prints_error_of_a_run(tmp_path):
    write_run(tmp_path, second_order_codes(0.25))
    done = run_post(tmp_path, 0.25)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(values["mean_fs"]) == pytest.approx(0.25, abs=2e-3)
    assert float(values["mean_error_pct"]) < 0.2
    expected, codes = read_codes(tmp_path / "codes.txt")
    assert expected == 0.25 and list(codes) == second_order_codes(0.25)


def test_post_prints_the_cost_a_clock_period(tmp_path):
    periods = write_run(tmp_path, second_order_codes(0.25), accepted=60000, rejected=15000, iterations=240000)
    done = run_post(tmp_path, 0.25)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(values["points_per_cycle"]) == pytest.approx(60000 / periods, abs=0.1)
    assert float(values["iterations_per_cycle"]) == pytest.approx(240000 / periods, abs=0.1)
    assert float(values["rejected_pct"]) == pytest.approx(20.0, abs=0.05)


def test_post_fails_without_the_counts(tmp_path):
    write_run(tmp_path, second_order_codes(0.25))
    (tmp_path / "run.log").write_text("progress: cycle 16 of 192\n")
    done = run_post(tmp_path, 0.25)
    assert done.returncode != 0 and "Accepted timepoints" in done.stderr


def test_post_fails_without_the_log(tmp_path):
    write_run(tmp_path, second_order_codes(0.25))
    (tmp_path / "run.log").unlink()
    done = run_post(tmp_path, 0.25)
    assert done.returncode != 0 and "log" in done.stderr


def test_counts_of_a_whole_run():
    cost = run_counts((CASES / "rusage_dc.log").read_text(), 193.0)
    assert cost["points"] == pytest.approx(110508 / 193.0)
    assert cost["iterations"] == pytest.approx(479173 / 193.0)
    assert cost["rejected_pct"] == pytest.approx(100 * 18047 / 128555)


def test_counts_keep_accepted_and_rejected_apart():
    text = RUSAGE.format(accepted=300, rejected=100, iterations=1000)
    swapped = RUSAGE.format(accepted=100, rejected=300, iterations=1000)
    assert run_counts(text, 1.0) == pytest.approx({"points": 300, "iterations": 1000, "rejected_pct": 25.0})
    assert run_counts(swapped, 1.0) == pytest.approx({"points": 100, "iterations": 1000, "rejected_pct": 75.0})
    assert run_counts(text, 2.0)["points"] == pytest.approx(150)


SMALL_RUN = RUSAGE.format(accepted=300, rejected=100, iterations=1000)


@pytest.mark.parametrize("text, words", [
    (SMALL_RUN.replace("Accepted timepoints = 300", "Accepted timepoints = many"), "not a count"),
    (SMALL_RUN.replace("Rejected timepoints = 100\n", ""), "Rejected timepoints"),
    (SMALL_RUN + "Accepted timepoints = 300\n", "2 times"),
    (SMALL_RUN.replace("Accepted timepoints = 300", "Accepted timepoints = 0"), "no time point"),
    ("", "Accepted timepoints"),
])
def test_counts_fail_on_a_garbled_log(text, words):
    with pytest.raises(MeasureError, match=words):
        run_counts(text, 1.0)


@pytest.mark.parametrize("periods", [0.0, -1.0, float("nan")])
def test_counts_fail_without_periods(periods):
    with pytest.raises(MeasureError):
        run_counts(SMALL_RUN, periods)


def test_post_catches_a_wrong_input(tmp_path):
    write_run(tmp_path, second_order_codes(-0.25))
    done = run_post(tmp_path, 0.25)
    values = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(values["mean_error_pct"]) == pytest.approx(50, abs=0.5)


def test_post_fails_without_its_file(tmp_path):
    assert run_post(tmp_path, 0.25).returncode != 0


@pytest.mark.parametrize("cycles", [100, 150, 191, 193])
def test_post_fails_on_a_run_of_the_wrong_length(tmp_path, cycles):
    write_run(tmp_path, second_order_codes(0.25, cycles))
    done = run_post(tmp_path, 0.25)
    assert done.returncode != 0
    assert "192" in done.stderr


def test_post_fails_without_its_settings(tmp_path):
    write_run(tmp_path, second_order_codes(0.25))
    assert run_post(tmp_path, 0.25, vdd="").returncode != 0


def trapezoids(rise_edge, fall_edge, time=np.arange(0, 100e-9, 0.01e-9)):
    """Two pulses from 0 to 1 V with linear edges, starting at 10 ns and 60 ns and 20 ns wide at the top."""
    phase = np.mod(time - 10e-9, 50e-9)
    return time, np.minimum(np.clip(phase / rise_edge, 0, 1), np.clip((rise_edge + 20e-9 + fall_edge - phase) / fall_edge, 0, 1))


@pytest.mark.parametrize("rise_edge, fall_edge", [(2e-9, 5e-9), (5e-9, 2e-9)])
def test_transitions_are_timed_from_10_to_90_percent(rise_edge, fall_edge):
    time, signal = trapezoids(rise_edge, fall_edge)
    assert transition_times(time, signal, 1.0) == pytest.approx([0.8 * rise_edge, 0.8 * fall_edge] * 2, abs=0.02e-9)


def test_transition_cut_off_at_the_start_is_left_out():
    time, signal = trapezoids(2e-9, 5e-9)
    kept = time > 11e-9
    assert transition_times(time[kept], signal[kept], 1.0) == pytest.approx([4e-9, 1.6e-9, 4e-9], abs=0.02e-9)


def test_glitch_is_not_a_transition():
    time, signal = trapezoids(2e-9, 5e-9)
    bump = 0.3 * np.exp(-((time - 45e-9) / 1e-9) ** 2) - 0.3 * np.exp(-((time - 20e-9) / 1e-9) ** 2)
    assert transition_times(time, signal + bump, 1.0) == pytest.approx([1.6e-9, 4e-9] * 2, abs=0.02e-9)


def test_delays_name_the_clock_edge_they_follow():
    time, clock = trapezoids(1e-9, 1e-9)
    late = np.roll(clock, 300)
    rises, after_rise = delays_after(time, clock, late, 0.5)
    falls, after_fall = delays_after(time, clock, late, 0.5, rising=False)
    assert rises == pytest.approx([3e-9, 3e-9], abs=0.02e-9) and all(after_rise)
    assert falls == pytest.approx([3e-9, 3e-9], abs=0.02e-9) and not any(after_fall)


def test_delay_past_the_next_clock_edge_is_taken_from_that_edge():
    time, clock = trapezoids(1e-9, 1e-9)
    late = np.roll(clock, 2500)
    rises, after_rise = delays_after(time, clock, late, 0.5)
    assert rises == pytest.approx([4e-9, 4e-9], abs=0.02e-9) and not any(after_rise)


def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_table_is_read_by_name(tmp_path):
    write_table(tmp_path / "t.txt", ["time", "v(a)", "v(b)"], [[0, 1, 2], [1e-9, 3, 4], [2e-9, 5, 6]])
    time, table = read_table(tmp_path / "t.txt", ["v(b)", "v(a)"])
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(table["v(b)"]) == [2, 4, 6] and list(table["v(a)"]) == [1, 3, 5]


@pytest.mark.parametrize("header, rows, words", [
    (["time", "v(a)"], [[0, 1], [1e-9, 2], [2e-9, 3]], "lacks v[(]b[)]"),
    (["v(a)", "v(b)"], [[0, 1], [1e-9, 2], [2e-9, 3]], "no header"),
    (["time", "v(a)", "v(b)"], [[0, 1, 2], [1e-9, 3], [2e-9, 5, 6]], "not 3 numbers"),
    (["time", "v(a)", "v(b)"], [[0, 1, 2], [1e-9, "x", 4], [2e-9, 5, 6]], "not 3 numbers"),
    (["time", "v(a)", "v(b)"], [[0, 1, 2], [1e-9, "nan", 4], [2e-9, 5, 6]], "not finite"),
    (["time", "v(a)", "v(b)"], [[0, 1, 2], [2e-9, 3, 4], [1e-9, 5, 6]], "does not increase"),
    (["time", "v(a)", "v(b)"], [[0, 1, 2]], "fewer than two")])
def test_bad_tables_fail(tmp_path, header, rows, words):
    write_table(tmp_path / "t.txt", header, rows)
    with pytest.raises(MeasureError, match=words):
        read_table(tmp_path / "t.txt", ["v(a)", "v(b)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "none.txt", ["v(a)"])

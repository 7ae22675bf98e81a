import os
import subprocess
import sys

import numpy as np
import pytest

from scileak import trim, trimspread
from scileak.measure import MeasureError, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")
TIMING = trim.Timing(pattern={}, p1e_fall=489.7e-9, p2_fall=24.5e-9, p2_rise=504.1e-9, p1_rise=35.4e-9, p1_fall=493.3e-9)


def run_model(plan, beta_of_code, a1=0.4, offset=2e-4, sample_error=1e-4, alternating=0.0, memory=(0.0, 0.0)):
    """Waves that an ideal integrator with the given pole would give, sampled where analyse reads them.

    memory is the gain and the decay a cycle of a second state that each push of u1 leaves."""
    cycles = len(plan.codes)
    origins = 100e-9 + trim.PERIOD * np.arange(cycles)
    level, state, times, values = 0.0, 0.0, [], []
    gain, ratio = memory
    for cycle in range(cycles):
        push = a1 * plan.drives[cycle]
        state *= ratio
        following = beta_of_code(plan.codes[cycle]) * level + push + a1 * plan.bias + offset + gain * state
        following += alternating * (-1) ** cycle
        state += push
        origin = origins[cycle]
        times += [origin + TIMING.p1_rise, origin + TIMING.p1_fall, origin + TIMING.p2_rise + 50e-9,
                  origin + trim.PERIOD + TIMING.p2_fall]
        values += [level, level, following, following]
        level = following
    time, u1 = np.array(times), np.array(values)
    plate = u1 * (1 - sample_error)
    waves = np.array([u1 / 2, -u1 / 2, plate / 2, -plate / 2, plate / 2, -plate / 2])
    return origins, time, waves


def linear(start, step):
    return lambda code: start + step * code


def test_fit_recovers_a_known_pole_on_either_side_of_one():
    for beta in (0.9613, 1.0587):
        previous = np.array([0.24, 0.24 * beta + 1e-3, -0.24, -0.24 * beta + 1e-3])
        following = beta * previous + 1e-3
        fitted, offset, alternating = trim.fit_pole(previous, following)
        assert fitted == pytest.approx(beta, abs=1e-12)
        assert offset == pytest.approx(1e-3, abs=1e-12)


def test_fit_separates_the_chopper_term():
    previous = np.array([0.24, 0.236, -0.24, -0.236, 0.12])
    chop = np.array([1, -1, 1, -1, 1])
    following = 1.0123 * previous + 2e-4 - 1.5e-3 * chop
    beta, offset, alternating = trim.fit_pole(previous, following, chop)
    assert (beta, offset, alternating) == pytest.approx((1.0123, 2e-4, -1.5e-3), abs=1e-12)
    keys = np.array(["a", "b", "b", "a", "a"])
    betas, offset, alternating = trim.fit_poles(previous, following, keys, chop)
    assert betas["a"] == pytest.approx(1.0123, abs=1e-12) and betas["b"] == pytest.approx(1.0123, abs=1e-12)
    assert alternating == pytest.approx(-1.5e-3, abs=1e-12)
    with pytest.raises(MeasureError):
        trim.fit_pole(previous, following, [1, -1, 1, 0, 1])
    with pytest.raises(MeasureError):
        trim.fit_pole(previous, following, chop[:4])


def test_fit_needs_two_levels_and_three_cycles():
    with pytest.raises(MeasureError):
        trim.fit_pole([0.24, 0.24], [0.24, 0.24])
    with pytest.raises(MeasureError):
        trim.fit_pole([0.24, 0.24, 0.241], [0.24, 0.241, 0.242])
    with pytest.raises(MeasureError):
        trim.fit_pole([0.24, -0.24, 0.24], [0.24, -0.24])


def test_gain_recovers_a1():
    previous = np.array([-0.24, 0.0, 0.24])
    drives = np.array([0.6, 0.6, -1.2])
    following = 0.98 * previous + 0.37 * drives - 5e-4
    assert trim.fit_gain(previous, following, drives, [0.98] * 3, [-5e-4] * 3) == pytest.approx(0.37, abs=1e-12)
    with pytest.raises(MeasureError):
        trim.fit_gain(previous, following, [0, 0, 0], [0.98] * 3, [0.0] * 3)


def test_excitation_respects_the_input_range():
    for change in (0.48, -0.48, 0.72, -0.72, 0.12):
        drives = trim.excitation(change)
        assert sum(drives) * trim.A1_NOMINAL == pytest.approx(change)
        assert all(-trim.X_LIMIT <= 1 / 3 + drive <= trim.X_LIMIT for drive in drives)
    assert len(trim.excitation(0.48)) == 2
    assert len(trim.excitation(-0.48)) == 1


def test_plan_holds_every_fitted_code_at_both_signs():
    plan = trim.plan_cycles(trim.default_blocks())
    fitted = plan.keys != ""
    assert np.all(plan.drives[fitted] == 0)
    assert np.all(plan.drives[1:][fitted[1:] & ~fitted[:-1]] == 0)
    level, levels = 0.0, []
    for code, drive in zip(plan.codes, plan.drives):
        level = trim.nominal_beta(code) * level + trim.A1_NOMINAL * drive
        levels.append(level)
    levels = np.array(levels)
    for key in set(plan.keys[fitted]):
        chosen = levels[plan.keys == key]
        assert chosen.max() > 0.5 * trim.SMALL_SWING and chosen.min() < -0.5 * trim.SMALL_SWING
    assert np.max(np.abs(levels)) <= trim.FULL_SWING + 1e-9


def test_every_code_has_the_same_mean_delay_and_both_chopper_signs():
    plan = trim.plan_cycles(trim.default_blocks())
    pushes = np.flatnonzero(plan.drives)
    delay = np.arange(len(plan.codes)) - pushes[np.searchsorted(pushes, np.arange(len(plan.codes)), side="right") - 1]
    chop = trim.chop_signs(len(plan.codes))
    sweep = plan.groups == "sweep"
    means = {}
    for key in set(plan.keys[sweep]):
        chosen = plan.keys == key
        means[key] = delay[chosen].mean()
        for sign in (1, -1):
            level = plan.drives[pushes[np.searchsorted(pushes, np.flatnonzero(chosen), side="right") - 1]] * sign > 0
            assert set(chop[np.flatnonzero(chosen)[level]]) == {1.0, -1.0}
    histories = 0.5 * (means.pop("from_below") + means.pop("from_above"))
    assert max(means.values()) - min(means.values()) < 1e-9
    assert histories == pytest.approx(min(means.values()))


def forward_plan(settle):
    """Sweep blocks all in one order, held `settle` cycles after each push."""
    blocks = [trim.Block(block.level, *(trim.default_blocks()[0].codes, trim.default_blocks()[0].keys), block.group,
                         block.settle) if block.group == "sweep" else block for block in trim.default_blocks()]
    return trim.plan_cycles(blocks, settle=settle)


def test_a_decaying_state_after_each_push_biases_only_the_short_forward_sweep():
    pole = linear(0.967, 0.0017)
    for gain in (0.03, -0.03):
        plan = trim.plan_cycles(trim.default_blocks(), beta=pole)
        origins, time, waves = run_model(plan, pole, memory=(gain, -0.6))
        figures, table = trim.analyse(plan, origins, TIMING, time, waves)
        assert np.max(np.abs(table - pole(np.arange(64)))) < 1e-5
        assert figures["step_max"] == pytest.approx(0.0017, abs=1e-5)
        assert figures["superposition_error"] < 1e-5
        plan = forward_plan(8)
        origins, time, waves = run_model(plan, pole, memory=(gain, -0.6))
        figures, table = trim.analyse(plan, origins, TIMING, time, waves)
        assert figures["superposition_error"] > 0.002
        assert figures["step_max"] > 0.0025


def test_a_slow_state_after_each_push_is_reduced_by_the_balanced_sweep():
    pole = linear(0.967, 0.0017)
    for gain in (0.009, -0.009):
        plan = trim.plan_cycles(trim.default_blocks(), beta=pole)
        origins, time, waves = run_model(plan, pole, memory=(gain, 0.94))
        balanced, table = trim.analyse(plan, origins, TIMING, time, waves)
        plan = forward_plan(8)
        origins, time, waves = run_model(plan, pole, memory=(gain, 0.94))
        forward, _ = trim.analyse(plan, origins, TIMING, time, waves)
        assert forward["superposition_error"] > 0.003 and balanced["superposition_error"] < 0.001
        assert forward["step_max"] > 0.004 and balanced["step_max"] < 0.0026
        assert np.max(np.abs(table - pole(np.arange(64)))) < 0.003


def test_fit_of_several_codes_shares_one_offset():
    previous = np.array([0.24, -0.24, 0.2, -0.2, 0.22, -0.22])
    keys = np.array(["a", "a", "b", "b", "c", "c"])
    betas = {"a": 0.96, "b": 1.0, "c": 1.06}
    following = np.array([betas[key] for key in keys]) * previous - 3e-4
    fitted, offset, _ = trim.fit_poles(previous, following, keys)
    for key, beta in betas.items():
        assert fitted[key] == pytest.approx(beta, abs=1e-12)
    assert offset == pytest.approx(-3e-4, abs=1e-12)
    with pytest.raises(MeasureError):
        trim.fit_poles(previous[:5], following[:5], keys[:5])


def test_step_max_takes_the_largest_step_of_either_sign():
    rising = 1 + 0.0016 * np.arange(64)
    rising[32:] += 0.003
    rising[48:] -= 0.0058
    assert trim.step_max(rising) == pytest.approx(0.0046)
    falling = 1 + 0.0016 * np.arange(64)
    falling[32:] += 0.002
    falling[48:] -= 0.0066
    assert trim.step_max(falling) == pytest.approx(0.005)
    assert trim.step_max(falling[::-1]) == pytest.approx(0.005)


def test_code_unity_interpolates_and_fails_out_of_range():
    assert trim.code_unity(0.96 + 0.0016 * np.arange(64)) == pytest.approx(25.0)
    assert trim.code_unity(1.06 - 0.0016 * np.arange(64)) == pytest.approx(37.5)
    with pytest.raises(MeasureError):
        trim.code_unity(1.01 + 0.0016 * np.arange(64))


def test_superposition_fills_codes_from_single_bits():
    betas = {code: 0.96 + 0.0016 * code for code in (0, 1, 2, 4, 8, 16, 32)}
    betas[31] = 0.96 + 0.0016 * 31 + 0.001
    table, error = trim.code_table(betas)
    assert table[63] == pytest.approx(0.96 + 0.0016 * 63)
    assert table[31] == pytest.approx(betas[31])
    assert error == pytest.approx(0.001)
    with pytest.raises(MeasureError):
        trim.code_table({0: 0.96, 1: 0.9616})


def test_analyse_recovers_the_model_in_both_directions():
    for start, step, unity in ((0.96, 0.0016, 25.0), (1.06, -0.0016, 37.5)):
        plan = trim.plan_cycles(trim.default_blocks(), beta=linear(start, step))
        origins, time, waves = run_model(plan, linear(start, step))
        figures, table = trim.analyse(plan, origins, TIMING, time, waves)
        assert figures["step_max"] == pytest.approx(abs(step), abs=1e-9)
        assert figures["beta1_code0"] == pytest.approx(start, abs=1e-9)
        assert figures["beta1_code63"] == pytest.approx(start + 63 * step, abs=1e-9)
        assert figures["code_unity"] == pytest.approx(unity, abs=1e-6)
        assert figures["a1"] == pytest.approx(0.4, abs=1e-9)
        assert figures["beta1_swing_diff"] == pytest.approx(0, abs=1e-9)
        assert figures["beta1_history_diff"] == pytest.approx(0, abs=1e-9)
        assert figures["superposition_error"] == pytest.approx(0, abs=1e-9)
        assert figures["integ2_sample_error"] == pytest.approx(1e-4, rel=1e-6)
        if step > 0:
            decay = (start + step * trim.SETTLE_CODE) ** trim.SETTLE
            assert 0.95 * trim.FULL_SWING * decay < figures["u1_full_peak"] < trim.FULL_SWING


def test_analyse_holds_its_figures_under_a_chopper_offset():
    for alternating in (2e-3, -2e-3):
        plan = trim.plan_cycles(trim.default_blocks(), beta=linear(0.96, 0.0016))
        origins, time, waves = run_model(plan, linear(0.96, 0.0016), alternating=alternating)
        figures, _ = trim.analyse(plan, origins, TIMING, time, waves)
        assert figures["step_max"] == pytest.approx(0.0016, abs=1e-9)
        assert figures["code_unity"] == pytest.approx(25.0, abs=1e-6)
        assert figures["a1"] == pytest.approx(0.4, abs=1e-9)
        assert figures["beta1_swing_diff"] == pytest.approx(0, abs=1e-9)
        assert figures["chop_offset"] == pytest.approx(alternating, abs=1e-9)
        plan = trim.plan_cycles(trim.probe_blocks())
        origins, time, waves = run_model(plan, lambda code: 1.012, a1=0.43, offset=0.016, alternating=alternating)
        probe = trim.fit_probe(plan, origins, TIMING, time, waves)
        assert (probe.beta, probe.a1, probe.offset) == pytest.approx((1.012, 0.43, 0.016), abs=1e-9)


def test_probe_recovers_pole_gain_and_offset():
    for beta, offset in ((1.012, 0.016), (0.985, -0.016)):
        plan = trim.plan_cycles(trim.probe_blocks())
        origins, time, waves = run_model(plan, lambda code: beta, a1=0.43, offset=offset)
        probe = trim.fit_probe(plan, origins, TIMING, time, waves)
        assert probe.beta == pytest.approx(beta, abs=1e-9)
        assert probe.a1 == pytest.approx(0.43, abs=1e-9)
        assert probe.offset == pytest.approx(offset, abs=1e-9)


def test_probe_fails_without_a_push():
    plan = trim.plan_cycles(trim.probe_blocks())
    plan.drives[:] = 0
    origins, time, waves = run_model(plan, lambda code: 1.0, offset=0.016)
    with pytest.raises(MeasureError):
        trim.fit_probe(plan, origins, TIMING, time, waves)


def test_offset_drive_keeps_u1_in_range_under_mismatch():
    pole = linear(1.0 - 15.5 * 0.00176, 0.00176)
    for offset in (0.016, -0.016):
        unbiased = trim.plan_cycles(trim.default_blocks())
        _, _, waves = run_model(unbiased, pole, a1=0.43, offset=offset)
        assert np.max(np.abs(waves[0] - waves[1])) > 1.0
        probe = trim.Probe(pole(trim.PROBE_CODE), 0.43, offset)
        plan = trim.planned(probe)
        assert plan.bias == pytest.approx(-offset / 0.43)
        origins, time, waves = run_model(plan, pole, a1=0.43, offset=offset)
        figures, _ = trim.analyse(plan, origins, TIMING, time, waves)
        clean = trim.plan_cycles(trim.default_blocks(), beta=pole, a1=0.43)
        origins, time, waves = run_model(clean, pole, a1=0.43, offset=0.0)
        reference, _ = trim.analyse(clean, origins, TIMING, time, waves)
        assert figures["u1_full_peak"] == pytest.approx(reference["u1_full_peak"], rel=1e-6)
        assert figures["u1_full_peak"] < 0.5
        assert figures["code_unity"] == pytest.approx(15.5, abs=1e-6)
        assert figures["a1"] == pytest.approx(0.43, abs=1e-9)


def test_analyse_finds_a_carry_step():
    plan = trim.plan_cycles(trim.default_blocks())
    origins, time, waves = run_model(plan, lambda code: 0.96 + 0.0016 * code + (0.004 if code >= 32 else 0))
    figures, _ = trim.analyse(plan, origins, TIMING, time, waves)
    assert figures["step_max"] == pytest.approx(0.0056, abs=1e-9)


def test_analyse_rejects_a_short_record():
    plan = trim.plan_cycles(trim.default_blocks())
    origins, time, waves = run_model(plan, linear(0.96, 0.0016))
    kept = time < origins[-3]
    with pytest.raises(MeasureError):
        trim.analyse(plan, origins, TIMING, time[kept], waves[:, kept])


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "trim_garbled.txt"), 6)
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "trim_missing.txt"), 6)


def test_clock_pattern_keeps_its_edges_in_order():
    edges = {True: (1.035e-6, 0.5e-9), False: (1.4933e-6, 0.3e-9)}
    pattern = trim.clock_pattern(edges, 1.0e-6, 1.2)
    times = [time for time, _ in pattern]
    assert times == sorted(times)
    assert pattern[0][1] == 0 and pattern[-1][1] == 0
    assert max(level for _, level in pattern) == 1.2
    falling_first = {True: (1.4933e-6, 0.5e-9), False: (1.0245e-6, 0.3e-9)}
    assert trim.clock_pattern(falling_first, 1.0e-6, 1.2)[0][1] == 1.2
    on_boundary = {True: (0.9801e-6, 0.5e-9), False: (1.4933e-6, 0.3e-9)}
    with pytest.raises(MeasureError):
        trim.clock_pattern(on_boundary, 1.0e-6, 1.2)


def test_chop_pattern_toggles_after_each_p1_rise():
    ch = trim.chop_pattern(35.4e-9, 1.2)
    chb = trim.chop_pattern(35.4e-9, 1.2, inverted=True)
    times = [time for time, _ in ch]
    assert times == sorted(times) and times[-1] == pytest.approx(2 * trim.PERIOD)
    assert ch[0][1] == 0 and ch[-1][1] == 0
    for points, rising in ((ch, True), (chb, False)):
        time, level = np.array(points).T
        first = trim.crossings(time, level, 0.6, rising)
        second = trim.crossings(time, level, 0.6, not rising)
        assert len(first) == 1 and len(second) == 1
        assert 35.4e-9 < first[0] < 36.0e-9
        assert second[0] - first[0] == pytest.approx(trim.PERIOD)
    assert trim.crossings(*np.array(chb).T, 0.6, False)[0] > trim.crossings(*np.array(ch).T, 0.6, True)[0]
    assert [level for _, level in chb] == [1.2 - level for _, level in ch]
    with pytest.raises(MeasureError):
        trim.chop_pattern(trim.PERIOD - 0.2e-9, 1.2)


def limiter_timing(p1_rise=35.4e-9):
    edges = {"p1": {True: (p1_rise, 0.2e-9), False: (493.3e-9, 0.3e-9)},
             "p2": {True: (504.1e-9, 0.25e-9), False: (24.5e-9, 0.25e-9)}}
    pattern = {name: trim.clock_pattern(sides, 20e-9, 1.2) for name, sides in edges.items()}
    return trim.Timing(pattern, 489.7e-9, 24.5e-9, 504.1e-9, p1_rise, 493.3e-9)


def test_limiter_covers_every_clock_edge_and_keeps_clear_of_its_breaks():
    timing = limiter_timing()
    breaks = trim.clock_breaks(timing)
    assert len(breaks) == 12
    turn = timing.p1_rise + trim.CHOP_DELAY
    assert turn - trim.CHOP_RAMP / 2 in breaks and turn + trim.CHOP_INVERTER + trim.CHOP_RAMP / 2 in breaks
    corners = np.array(trim.limiter_corners(breaks))
    assert np.all(np.diff(corners) > 0)
    assert min(np.min(np.abs(corners - time)) for time in breaks) >= trim.LIMIT_SPACING / 2 - 1e-15
    events = np.union1d(corners, breaks)
    for time in breaks:
        near = events[(events >= time - trim.LIMIT_LEAD) & (events <= time + trim.LIMIT_TRAIL)]
        assert np.max(np.diff(near)) <= 1.5 * trim.LIMIT_SPACING
        assert near[0] <= time - trim.LIMIT_LEAD + trim.LIMIT_SPACING
    for edge in (timing.p2_fall, timing.p1_rise, timing.p1_fall, timing.p2_rise):
        window = corners[(corners > edge) & (corners <= edge + trim.LIMIT_TRAIL + trim.LIMIT_SPACING)]
        assert window.max() - edge >= trim.LIMIT_TRAIL - trim.LIMIT_SPACING
    quiet = corners[(corners > 60e-9) & (corners < 480e-9)]
    assert len(quiet) == 0


def test_limiter_pattern_toggles_and_repeats_cleanly():
    corners = trim.limiter_corners(trim.clock_breaks(limiter_timing()))
    for chosen in (corners, corners[:-1]):
        pattern = trim.limiter_pattern(chosen)
        times, levels = np.array(pattern).T
        assert np.all(np.diff(times) > 0) and times[-1] == pytest.approx(trim.PERIOD)
        assert levels[0] == levels[-1] == 0
        assert np.all(np.abs(np.diff(levels[:-1])) == 1)
    with pytest.raises(MeasureError):
        trim.limiter_corners([0.3e-9, 0.5e-9])
    with pytest.raises(MeasureError):
        trim.clock_breaks(trim.Timing({}, 0, 0, 0, 35.4e-9, 0))


def test_missing_settings_fail_without_figures(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "scileak.trim"], env=environment, capture_output=True, text=True,
                            cwd=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_spread_over_samples(tmp_path):
    for index, (unity, step) in enumerate(((24.0, 0.0017), (26.0, 0.0021), (25.0, 0.0019))):
        folder = tmp_path / f"tt_sample_{index + 1}"
        folder.mkdir()
        lines = [f"{name} = 0.5\n" for name in trimspread.FIGURES if name not in ("code_unity", "step_max")]
        (folder / "figures.txt").write_text(f"code_unity = {unity}\nstep_max = {step}\n" + "".join(lines))
    runs = {str(path): trimspread.read_figures(path) for path in sorted(tmp_path.glob("*/figures.txt"))}
    summary = trimspread.spread(runs, 3)
    assert summary["code_unity"] == pytest.approx((25.0, 1.0, 24.0, 26.0))
    assert summary["step_max"][2:] == pytest.approx((0.0017, 0.0021))
    with pytest.raises(MeasureError):
        trimspread.spread(runs, 20)
    (tmp_path / "tt_sample_1" / "figures.txt").write_text("code_unity = twenty\n")
    with pytest.raises(MeasureError):
        trimspread.read_figures(tmp_path / "tt_sample_1" / "figures.txt")


def test_ngspice_lines_stay_whole_beside_stderr(tmp_path):
    with open(os.path.join(CASES, "interleave.sp")) as handle:
        deck = handle.read()
    trim.run_ngspice(str(tmp_path), "interleave", deck)
    lines = (tmp_path / "interleave.log").read_text().splitlines()
    values = [line for line in lines if line.startswith("value ")]
    assert len(values) == 600
    assert all(line.split()[2] == "1.234567890123" for line in values)
    assert sum("message on stderr" in line for line in lines) == 12


def test_ngspice_failure_is_an_error(tmp_path):
    with pytest.raises(MeasureError):
        trim.run_ngspice(str(tmp_path), "broken", "broken deck\nr1 a 0\n.tran 1n 10n\n.end\n")

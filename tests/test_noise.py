import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scileak.measure import MeasureError
from scileak.noise import (BOLTZMANN, Term, flicker_power, dbfs, held_variance, inband_fraction, read_noise,
                           refresh_terms, sampled, thermal_variance, total)

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
HOT = 343.15


def test_one_sampling_of_one_picofarad_at_70_celsius():
    term = sampled("cs", 1e-12, HOT)
    assert term.variance == pytest.approx(2 * BOLTZMANN * HOT / 1e-12)
    assert term.inband() == pytest.approx(2 * BOLTZMANN * HOT / 1e-12 / 64)
    assert dbfs(term.inband()) == pytest.approx(-90.85, abs=0.01)


def test_twice_the_capacitance_is_three_decibels_less():
    small = dbfs(sampled("cs", 0.5e-12, HOT).inband())
    large = dbfs(sampled("cs", 1e-12, HOT).inband())
    assert small - large == pytest.approx(10 * np.log10(2), abs=0.01)


def test_full_scale_is_a_sine_of_amplitude_vr():
    assert dbfs(0.6**2 / 2) == pytest.approx(0.0)
    assert dbfs(0.6**2 / 4) == pytest.approx(-3.01, abs=0.01)


def test_shaped_fraction_matches_numerical_integral():
    osr, a1 = 64, 0.4
    omega = np.linspace(0, np.pi / osr, 100001)
    numerical = np.trapezoid(np.abs(1 - np.exp(-1j * omega)) ** 2 / a1**2, omega) / np.pi
    assert inband_fraction(osr, a1) == pytest.approx(numerical, rel=1e-6)
    assert inband_fraction(osr) == pytest.approx(1 / osr)


def test_refresh_with_equal_capacitors_is_three_kt_over_c():
    terms = refresh_terms("refresh", 0.5e-12, 0.5e-12, HOT)
    assert sum(term.variance for term in terms) == pytest.approx(3 * BOLTZMANN * HOT / 0.5e-12)
    doubled = refresh_terms("refresh", 1e-12, 1e-12, HOT)
    assert total(terms) == pytest.approx(2 * total(doubled))


def test_refresh_memory_grows_as_the_refresh_capacitor_shrinks():
    small = refresh_terms("refresh", 0.5e-12, 0.25e-12, HOT)[1].variance
    equal = refresh_terms("refresh", 0.5e-12, 0.5e-12, HOT)[1].variance
    assert small > equal


def test_term_gain_is_squared():
    assert Term("x", 1e-9, 2.0).inband() == pytest.approx(4 * Term("x", 1e-9).inband())


def test_white_density_integrates_to_density_squared_times_width():
    frequency = np.logspace(3, 10, 71)
    assert held_variance(frequency, np.full(71, 1e-8)) == pytest.approx(1e-16 * (1e10 - 1e3))


def test_flicker_is_taken_out_of_the_thermal_variance():
    frequency, density, flicker = read_noise(CASES / "noise_white_flicker.txt")
    assert thermal_variance(frequency, density, flicker) == pytest.approx(1e-16 * (1e10 - 1e3), rel=1e-6)
    # 1e-12 V^2/Hz at 1 kHz falling as 1/f, from 10 Hz to 8 kHz
    assert flicker_power(frequency, flicker) == pytest.approx(1e-9 * np.log(800), rel=1e-6)
    assert flicker_power(frequency, 2 * flicker) == pytest.approx(4e-9 * np.log(800), rel=1e-6)


@pytest.mark.parametrize("name", ["noise_truncated.txt", "noise_no_flicker.txt", "dout_garbled.txt", "missing.raw"])
def test_garbled_noise_output_fails(name):
    with pytest.raises(MeasureError):
        read_noise(CASES / name)


def test_spectrum_short_of_the_range_fails():
    frequency = np.logspace(3, 8, 51)
    with pytest.raises(MeasureError):
        held_variance(frequency, np.full(51, 1e-8))


def test_negative_density_fails():
    frequency = np.logspace(3, 10, 71)
    density = np.full(71, 1e-8)
    density[5] = -1e-8
    with pytest.raises(MeasureError):
        held_variance(frequency, density)


def test_bench_without_spectra_fails_and_prints_no_figure(tmp_path):
    (tmp_path / "run.sp").write_text(".lib /kit/cornerCAP.lib cap_typ\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "scileak.noise"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout

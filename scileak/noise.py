import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError

BOLTZMANN = 1.380649e-23
CLOCK = 1.024e6
OSR = 64
REFERENCE = 0.6
A1 = 0.4
TRIM_CODE = 15
# the held-phase spectrum is integrated over this range, wide of the closed-loop bandwidth
LOWEST = 1e3
HIGHEST = 10e9
# flicker is counted in band from here, about the inverse of a long record
FLICKER_LOWEST = 10
FLICKER_REFERENCE = 10e3


@dataclass(frozen=True)
class Term:
    """One noise source, differential, referred to the modulator input.

    variance is the differential voltage per cycle at the place where it enters, gain converts it
    to input volts, and shaped says whether the first integrator lies between it and the input."""
    name: str
    variance: float
    gain: float = 1.0
    shaped: bool = False

    def inband(self, osr=OSR, a1=A1):
        return self.variance * self.gain**2 * inband_fraction(osr, a1 if self.shaped else None)


def sampled(name, capacitance, temperature, gain=1.0, shaped=False):
    """kT/C of one sampling a cycle on a capacitor on each side, differential."""
    if not (capacitance > 0 and temperature > 0):
        raise MeasureError(f"{name}: capacitance and temperature must be positive")
    return Term(name, 2 * BOLTZMANN * temperature / capacitance, gain, shaped)


def inband_fraction(osr=OSR, a1=None):
    """Share of a white sampled sequence that falls in the band fs / (2 osr).

    With a1 the sequence enters after the first integrator and is referred to the input through
    (1 - z^-1) / a1, which is integrated in closed form."""
    width = np.pi / osr
    if a1 is None:
        return width / np.pi
    return 2 * (width - np.sin(width)) / (np.pi * a1**2)


def refresh_terms(name, shift, refresh, temperature, shaped=False):
    """Level-shift refresh of an inverter gate, both samplings.

    The refresh capacitor samples once in phase 1 and then shares its charge with the level-shift
    capacitor, a low-pass with unity gain at DC, so its kT/C lands in band as it is. When the
    two part at the end of phase 2 the charge of their loop is sampled (kT times their series
    capacitance), and the level shift carries it with a DC gain of shift/refresh."""
    loop = shift * refresh / (shift + refresh)
    memory = BOLTZMANN * temperature * loop / refresh**2
    return [sampled(f"{name}_sample", refresh, temperature, shaped=shaped),
            Term(f"{name}_share", 2 * memory, 1.0, shaped)]


def held_variance(frequency, density, lowest=LOWEST, highest=HIGHEST):
    """Variance of a noise density in V/sqrt(Hz) from an ngspice .noise run, over lowest to highest.

    The closed-loop bandwidth of the held phase is far above fs / 2, so a sample taken as phase 2
    ends is uncorrelated with the next, and its whole variance folds into the first Nyquist band
    as white noise."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 10:
        raise MeasureError("a noise spectrum needs at least 10 points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise MeasureError("the noise spectrum holds a value that is negative or not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectrum's frequency does not increase")
    if frequency[0] > lowest * 1.001 or frequency[-1] < highest * 0.999:
        raise MeasureError(f"the noise spectrum must span {lowest:g} to {highest:g} Hz")
    kept = (frequency >= lowest * 0.999) & (frequency <= highest * 1.001)
    power = density[kept] ** 2
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency[kept])))


def dbfs(power, reference=REFERENCE):
    """In-band power against a full-scale sine of amplitude VR."""
    if not power > 0:
        raise MeasureError("noise power must be positive")
    return float(10 * np.log10(power / (reference**2 / 2)))


def total(terms, osr=OSR, a1=A1):
    return sum(term.inband(osr, a1) for term in terms)


def read_noise(path):
    """Frequency, total and flicker density from an ngspice ascii raw file of a .noise run.

    The run must have pts_per_summary set, so that every device's flicker part is a vector of
    its own whose name ends in _flicker."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    for line in lines:
        if line == "Variables:":
            break
        key, _, value = line.partition(":")
        header[key] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = np.array([float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()])
        table = values.reshape(points, count)
    except (KeyError, ValueError, IndexError):
        raise MeasureError(f"{path} is not a complete ascii raw file") from None
    if not header.get("Plotname", "").startswith("Noise Spectral Density") or names[0] != "frequency":
        raise MeasureError(f"{path} does not hold noise spectral density curves")
    if "onoise_spectrum" not in names:
        raise MeasureError(f"{path} has no onoise_spectrum")
    flicker = [index for index, name in enumerate(names) if name.endswith("_flicker")]
    if not flicker:
        raise MeasureError(f"{path} has no device flicker parts, so pts_per_summary was not set")
    density = table[:, names.index("onoise_spectrum")]
    return table[:, 0], density, np.sqrt(np.sum(table[:, flicker] ** 2, axis=1))


def thermal_variance(frequency, density, flicker, lowest=LOWEST, highest=HIGHEST):
    """Variance of the thermal part, the total less every flicker part."""
    thermal = np.sqrt(np.clip(np.asarray(density) ** 2 - np.asarray(flicker) ** 2, 0, None))
    return held_variance(frequency, thermal, lowest, highest)


def flicker_power(frequency, flicker, reference=FLICKER_REFERENCE, lowest=FLICKER_LOWEST, highest=CLOCK / (2 * OSR)):
    """In-band power of a 1/f density read at a reference frequency.

    Below about 1 kHz the held phase leaks through its off switches and its loop opens, which
    the clocked circuit never does, so the density is read above that and carried down as 1/f."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasureError(f"the noise spectrum does not reach {reference:g} Hz")
    level = np.interp(np.log(reference), np.log(frequency), np.asarray(flicker, dtype=float) ** 2)
    return float(level * reference * np.log(highest / lowest))


def cmim(cells, subcircuit, instance, area):
    """Capacitance of one cap_cmim instance, read from the cell files."""
    for path in cells:
        text = Path(path).read_text()
        body = re.search(rf"^\.subckt {subcircuit}\b.*?^\.ends", text, re.M | re.S | re.I)
        if not body:
            continue
        line = re.search(rf"^{instance}\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", body.group(0), re.M | re.I)
        if not line:
            raise MeasureError(f"no cap_cmim {instance} in {subcircuit}")
        width, length = float(line.group(1)), float(line.group(2))
        return area * width * length + 40e-18 * 2 * (width + length)
    raise MeasureError(f"no subcircuit {subcircuit} in the cell files")


def corner_area(deck, kit):
    """cap_carea of the corner that the run's deck selects from the kit's cornerCAP.lib."""
    try:
        match = re.search(r"cornerCAP\.lib\s+(\w+)", Path(deck).read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {deck}: {error.strerror}") from None
    if not match:
        raise MeasureError(f"{deck} selects no capacitor corner")
    library = Path(kit).read_text()
    section = re.search(rf"^\.LIB {match.group(1)}\s*$(.*?)^\.ENDL", library, re.M | re.S | re.I)
    value = section and re.search(r"cap_carea\s*=\s*([\d.eE+*-]+)", section.group(1))
    if not value:
        raise MeasureError(f"no cap_carea in section {match.group(1)} of {kit}")
    factors = [float(part) for part in value.group(1).split("*")]
    return float(np.prod(factors))


def circuit_terms(cells, area, temperature, held1, held2):
    """Every term of the modulator as its cells stand.

    held1 and held2 are the thermal variances of the charge on Ci (as a voltage across it) in the
    held phase 2 of integ1 and integ2. They carry the OTA, the top-plate and DAC switches and the
    trim and refresh switches while they conduct. Samplings in phase 1 and the refresh memory are
    kT/C terms. The PMOS gate refresh is common to both sides and is left out."""
    unit = cmim(cells, "integ1", "XCp0", area)
    sampling1 = 3 * unit
    trim = TRIM_CODE * cmim(cells, "trim6", "XC1", area)
    sampling2 = cmim(cells, "integ2", "XCs1", area) + cmim(cells, "integ2", "XCs2", area)
    terms = [sampled("integ1_sampling", sampling1, temperature)]
    terms += refresh_terms("ota1_refresh", cmim(cells, "ota1", "XC1", area), cmim(cells, "ota1", "XC7", area), temperature)
    terms.append(Term("trim_sampling", 2 * BOLTZMANN * temperature / trim, trim / sampling1))
    terms.append(Term("integ1_phase2", held1, cmim(cells, "integ1", "XCi1", area) / sampling1))
    terms.append(sampled("integ2_sampling", sampling2, temperature, shaped=True))
    terms += refresh_terms("ota2_refresh", cmim(cells, "ota2", "XC1", area), cmim(cells, "ota2", "XC7", area), temperature, shaped=True)
    terms.append(Term("integ2_phase2", held2, cmim(cells, "integ2", "XCi1", area) / sampling2, True))
    return terms


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
    except (KeyError, ValueError) as error:
        print(f"noise: missing or unreadable setting {error}", file=sys.stderr)
        return 2
    cells = [folder / "cells.spice", Path("cells/integ1.spice"), Path("cells/integ2.spice")]
    try:
        area = corner_area(folder / "run.sp", kit)
        spectra = [read_noise(folder / f"noise{index}.raw") for index in (1, 2)]
        held = [thermal_variance(*spectrum) for spectrum in spectra]
        terms = circuit_terms(cells, area, temperature, *held)
        inband = total(terms)
        frequency, _, flicker = spectra[0]
        gain = cmim(cells, "integ1", "XCi1", area) / (3 * cmim(cells, "integ1", "XCp0", area))
        flicker_inband = gain**2 * flicker_power(frequency, flicker)
    except (MeasureError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("in-band thermal noise referred to the input, an estimate from .noise of the held phase and kT/C")
    print(f"inband_dbfs = {dbfs(inband):.2f}")
    for term in terms:
        print(f"{term.name}_dbfs = {dbfs(term.inband()):.2f}")
    print(f"flicker1_dbfs = {dbfs(flicker_inband):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

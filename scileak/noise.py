import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, printed_once

BOLTZMANN = 1.380649e-23
CLOCK = 1.024e6
OSR = 64
REFERENCE = 0.6
A1 = 0.4
# the held-phase spectrum is integrated over this range, wide of the closed-loop bandwidth
LOWEST = 1e3
HIGHEST = 10e9
# lower edge of the signal band, for a biosignal input
BAND_LOWEST = 1.0
BAND = CLOCK / (2 * OSR)
FLICKER_REFERENCE = 10e3
# ota1's inverters swap sides every cycle, so their flicker is chopped at fs/2
CHOPPED = ("xi1.xota.xmnp", "xi1.xota.xmnn", "xi1.xota.xmpp", "xi1.xota.xmpn")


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


def refresh_terms(name, shift, refresh, temperature, shaped=False, plate=None, sampling=None):
    """Level-shift refresh of an inverter gate, both samplings, referred to the input.

    The refresh capacitor sits on the DAC top plate, whose node also holds the sampling capacitor
    and plate, the rest of that node (trim or injection units). A charge q left on the gate node
    shifts the level, and while the refresh takes the shift back over the next cycles the whole
    top-plate node, not only the sampling capacitor, carries the summing node's offset into the
    integrator. The input sees q (sampling + plate + refresh) / (refresh sampling), which the kick
    bench measures. The refresh switch opens after the top plate has been let go, so the refresh
    node samples kT times the refresh capacitor in series with sampling + plate. When refresh and
    level shift part at the end of phase 2, the charge of their loop (kT times their series
    capacitance) is left on the gate node and, opposite, on the summing node, so it reaches the
    input as q (sampling + plate) / (refresh sampling). Without sampling, the top plate is taken
    as held and the gate charge as referred by q / refresh alone."""
    loop = shift * refresh / (shift + refresh)
    if sampling is None:
        held, gate, share = refresh, 1.0, 1.0
    else:
        rest = sampling + (plate or 0.0)
        held = refresh * rest / (refresh + rest)
        gate, share = (rest + refresh) / sampling, rest / sampling
    return [Term(f"{name}_sample", 2 * BOLTZMANN * temperature * held / refresh**2, gate, shaped),
            Term(f"{name}_share", 2 * BOLTZMANN * temperature * loop / refresh**2, share, shaped)]


def top_plate_term(name, sampling, others, temperature, shaped=False):
    """kT/C of a DAC top plate when its reset switch opens, referred to the input.

    The node holds the sampling capacitor and every other capacitor on it (the gate refresh
    capacitor, trim or injection units), so its charge noise is kT times their sum. In phase 2
    that charge reaches the integrating capacitor as the input's does, so it is referred by the
    sampling capacitor alone."""
    node = sampling + sum(others)
    return Term(name, 2 * BOLTZMANN * temperature * node / sampling**2, 1.0, shaped)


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
    """Frequency, total and flicker density from an ngspice ascii raw file of a .noise run."""
    frequency, density, parts = read_noise_parts(path)
    return frequency, density, np.sqrt(sum(part**2 for part in parts.values()))


def read_noise_parts(path):
    """Frequency, total density and each device's flicker density from an ascii raw file of .noise.

    The run must have pts_per_summary set, so that every device's flicker part is a vector of
    its own whose name ends in _flicker. A device with several flicker parts gets their sum."""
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
    parts = {}
    for index in flicker:
        device = names[index].removeprefix("onoise_").removeprefix("n.").rsplit(".", 1)[0]
        parts[device] = parts.get(device, 0) + table[:, index] ** 2
    density = table[:, names.index("onoise_spectrum")]
    return table[:, 0], density, {device: np.sqrt(power) for device, power in parts.items()}


def thermal_variance(frequency, density, flicker, lowest=LOWEST, highest=HIGHEST):
    """Variance of the thermal part, the total less every flicker part."""
    thermal = np.sqrt(np.clip(np.asarray(density) ** 2 - np.asarray(flicker) ** 2, 0, None))
    return held_variance(frequency, thermal, lowest, highest)


def flicker_density(frequency, flicker, reference=FLICKER_REFERENCE):
    """Squared flicker density as a function of frequency.

    Below about 1 kHz the held phase leaks through its off switches and its loop opens, which
    the clocked circuit never does, so the density is read at reference and carried down as 1/f.
    Above reference the simulated density stands, and beyond the spectrum it is taken as zero."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(flicker, dtype=float) ** 2
    if frequency.shape != power.shape or not frequency[0] <= reference <= frequency[-1]:
        raise MeasureError(f"the noise spectrum does not reach {reference:g} Hz")
    level = np.exp(np.interp(np.log(reference), np.log(frequency), np.log(np.maximum(power, 1e-300))))

    def density(at):
        at = np.asarray(at, dtype=float)
        above = np.exp(np.interp(np.log(np.maximum(at, reference)), np.log(frequency),
                                 np.log(np.maximum(power, 1e-300)), right=-np.inf))
        return np.where(at < reference, level * reference / np.maximum(at, 1e-300), above)

    return density


def flicker_power(frequency, flicker, chopped=False, a1=None, reference=FLICKER_REFERENCE,
                  lowest=BAND_LOWEST, band=BAND, clock=CLOCK):
    """In-band power of a flicker density sampled once a cycle.

    The band takes the density from lowest to band, and the images at every multiple of the clock,
    each 2 band wide. A chopped sequence is multiplied by (-1)^n, so its images sit at the odd
    multiples of half the clock instead and nothing of its baseband stays. With a1 the sequence
    enters after the first integrator and is referred to the input through (1 - z^-1) / a1."""
    density = flicker_density(frequency, flicker, reference)
    top = np.asarray(frequency, dtype=float)[-1]
    if chopped:
        centres = (np.arange(int(top / clock) + 1) + 0.5) * clock
        baseband = 0.0
    else:
        centres = np.arange(1, int(top / clock) + 1) * clock
        grid = np.logspace(np.log10(lowest), np.log10(band), 2001)
        weight = 1.0 if a1 is None else (2 * np.sin(np.pi * grid / clock) / a1) ** 2
        values = density(grid) * weight * grid
        baseband = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(np.log(grid))))
    images = 2 * band * float(np.sum(density(centres)))
    if a1 is not None:
        osr = clock / (2 * band)
        images *= inband_fraction(osr, a1) / inband_fraction(osr)
    return baseband + images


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


def circuit_terms(cells, area, temperature, held1, held2, code):
    """Every thermal term of the modulator as its cells stand, at trim code `code`.

    held1 and held2 are the thermal variances of the charge on Ci (as a voltage across it) in the
    held phase 2 of integ1 and integ2. They carry the OTA, the top-plate and DAC switches and the
    trim and refresh switches while they conduct. Samplings in phase 1 and the refresh memory are
    kT/C terms. The PMOS gate refresh is common to both sides and is left out."""
    unit = cmim(cells, "integ1", "XCp0", area)
    sampling1 = 3 * unit
    trim = code * cmim(cells, "trim6", "XC1", area)
    refresh1 = cmim(cells, "ota1", "XC7", area)
    sampling2 = cmim(cells, "integ2", "XCs1", area) + cmim(cells, "integ2", "XCs2", area)
    injection = cmim(cells, "integ2", "XCj1", area)
    refresh2 = cmim(cells, "ota2", "XC7", area)
    terms = [top_plate_term("integ1_sampling", sampling1, (refresh1, trim), temperature)]
    terms += refresh_terms("ota1_refresh", cmim(cells, "ota1", "XC1", area), refresh1, temperature,
                           plate=trim, sampling=sampling1)
    if code > 0:
        terms.append(Term("trim_sampling", 2 * BOLTZMANN * temperature / trim, trim / sampling1))
    terms.append(Term("integ1_phase2", held1, cmim(cells, "integ1", "XCi1", area) / sampling1))
    terms.append(top_plate_term("integ2_sampling", sampling2, (refresh2, injection), temperature, shaped=True))
    terms += refresh_terms("ota2_refresh", cmim(cells, "ota2", "XC1", area), refresh2, temperature,
                           shaped=True, plate=injection, sampling=sampling2)
    terms.append(Term("integ2_phase2", held2, cmim(cells, "integ2", "XCi1", area) / sampling2, True))
    return terms


def trim_code(log):
    """The trim code that the run held, from the line the deck prints."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error.strerror}") from None
    printed = printed_once(text, "trim_code", str(log))
    try:
        code = float(printed)
    except ValueError:
        raise MeasureError(f"{log}: trim_code {printed} is not a number") from None
    if code != int(code) or not 0 <= code <= 63:
        raise MeasureError(f"{log}: trim_code {printed} is not a code from 0 to 63")
    return int(code)


def split_flicker(parts, chopped=CHOPPED):
    """The flicker density of the chopped devices and of all the others."""
    inside = [name for name in parts if name.startswith(chopped)]
    found = {prefix for prefix in chopped for name in inside if name.startswith(prefix)}
    if found != set(chopped):
        raise MeasureError(f"no flicker part of {', '.join(sorted(set(chopped) - found))} in the spectrum")
    chopper = np.sqrt(sum(parts[name] ** 2 for name in inside))
    rest = [parts[name] ** 2 for name in parts if name not in inside]
    return chopper, np.sqrt(sum(rest)) if rest else np.zeros_like(chopper)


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
        code = trim_code(folder / "run.log")
        spectra = [read_noise_parts(folder / f"noise{index}.raw") for index in (1, 2)]
        held = [thermal_variance(frequency, density, np.sqrt(sum(part**2 for part in parts.values())))
                for frequency, density, parts in spectra]
        terms = circuit_terms(cells, area, temperature, *held, code)
        thermal = total(terms)
        gain1 = cmim(cells, "integ1", "XCi1", area) / (3 * cmim(cells, "integ1", "XCp0", area))
        gain2 = cmim(cells, "integ2", "XCi1", area) / (
            cmim(cells, "integ2", "XCs1", area) + cmim(cells, "integ2", "XCs2", area))
        frequency1, _, parts1 = spectra[0]
        frequency2, _, parts2 = spectra[1]
        chopper, others = split_flicker(parts1)
        flicker = {
            "flicker_ota1": gain1**2 * flicker_power(frequency1, chopper, chopped=True),
            "flicker_integ1_other": gain1**2 * flicker_power(frequency1, others),
            "flicker_integ2": gain2**2 * flicker_power(frequency2, np.sqrt(sum(part**2 for part in parts2.values())), a1=A1),
        }
        unchopped = gain1**2 * flicker_power(frequency1, chopper)
        flicker_total = sum(flicker.values())
    except (MeasureError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"in-band noise referred to the input from {BAND_LOWEST:g} Hz to {BAND / 1e3:g} kHz at trim code {code},")
    print("an estimate from .noise of the held phase and kT/C, not a simulation of the clocked circuit")
    print(f"total_dbfs = {dbfs(thermal + flicker_total):.2f}")
    print(f"thermal_dbfs = {dbfs(thermal):.2f}")
    print(f"flicker_dbfs = {dbfs(flicker_total):.2f}")
    for term in terms:
        print(f"{term.name}_dbfs = {dbfs(term.inband()):.2f}")
    for name, power in flicker.items():
        print(f"{name}_dbfs = {dbfs(power):.2f}")
    print(f"flicker_ota1_unchopped_dbfs = {dbfs(unchopped):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

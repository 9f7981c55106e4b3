import math
import re

import numpy as np


class SpectrumError(ValueError):
    pass


def read_raw(path):
    """First plot of an ASCII raw file, as a dict of real arrays (complex values become magnitudes)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"no raw file {path}: {error}") from None
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise SpectrumError(f"{path} is not an ASCII raw file") from None
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise SpectrumError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1].lower())
    body = lines[index + 1 + count:]
    if len(names) != count or not body or not body[0].startswith("Values:"):
        raise SpectrumError(f"{path} lists {len(names)} of {count} variables or has no values")
    numbers = " ".join(body[1:]).split()
    values = []
    position = 0
    for point in range(points):
        if position >= len(numbers) or numbers[position] != str(point):
            raise SpectrumError(f"{path}: point {point} is missing or out of order")
        row = numbers[position + 1:position + 1 + count]
        if len(row) != count:
            raise SpectrumError(f"{path}: point {point} holds {len(row)} of {count} values")
        values.append([_number(text, path) for text in row])
        position += 1 + count
    data = np.array(values, dtype=float)
    if data.shape[0] < 1 or not np.all(np.isfinite(data)):
        raise SpectrumError(f"{path} holds no points or a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def _number(text, path):
    try:
        if "," in text:
            real, imaginary = text.split(",")
            return math.hypot(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise SpectrumError(f"{path}: '{text}' is not a number") from None


def read_noise(path):
    plot = read_raw(path)
    for name in ("frequency", "onoise_spectrum"):
        if name not in plot:
            raise SpectrumError(f"{path} holds no {name}: not a .noise density plot")
    return plot


def interpolate(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise SpectrumError(f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.interp(at, frequency, values))


def db(ratio):
    if not ratio > 0:
        raise SpectrumError(f"cannot take the dB of {ratio}")
    return 20 * math.log10(ratio)


def integrate_density(frequency, density):
    """Variance from an amplitude density (V/rtHz) over the sweep, by the trapezoid rule."""
    power = np.asarray(density) ** 2
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))


def band_density(frequency, density, low, high):
    """RMS amplitude density over low to high: the root of the mean power density."""
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise SpectrumError(f"fewer than two points of the sweep lie in {low:g} to {high:g} Hz")
    frequency = frequency[inside]
    return math.sqrt(integrate_density(frequency, np.asarray(density)[inside]) / (frequency[-1] - frequency[0]))


def noise_bandwidth(frequency, density, reference):
    """Integrated power over a reference power density (V^2/Hz)."""
    if not reference > 0:
        raise SpectrumError(f"the reference density must be positive, not {reference}")
    return integrate_density(frequency, density) / reference


def contributors(plot):
    """Per-device output of a density plot: each generator's name with the plot keys of its total and parts.

    ngspice names the total onoise_NAME or onoise.NAME and each part NAME_PART or NAME.PART (id, 1overf, thermal).
    """
    keys = [key for key in plot if key.startswith(("onoise_", "onoise.")) and key != "onoise_spectrum"]
    if not keys:
        raise SpectrumError("the noise plot lists no contributors: run .noise with a points-per-summary of 1")
    names = {key[len("onoise_"):]: key for key in keys}
    result = {}
    for name in sorted(names, key=len):
        owner = next((total for total in result if name.startswith((total + "_", total + "."))), None)
        if owner is None:
            result[name] = {"": names[name]}
        else:
            result[owner][name[len(owner) + 1:]] = names[name]
    return result


def group_of(name, groups):
    for group, pattern in groups:
        if re.search(pattern, "." + name):
            return group
    raise SpectrumError(f"noise generator {name} belongs to no group")


def group_spectrum(plot, groups, group, kind=""):
    """Amplitude density of one group, summed in power; kind picks one part of each device (id, 1overf, ...)."""
    power = np.zeros_like(plot["frequency"])
    found = False
    for name, parts in contributors(plot).items():
        if group_of(name, groups) == group and kind in parts:
            power += plot[parts[kind]] ** 2
            found = True
    if not found:
        raise SpectrumError(f"no generator of group {group}" + (f" has a part {kind}" if kind else ""))
    return np.sqrt(power)


def group_density(plot, groups, low, high):
    """RMS density over the band for every group; groups with no generator read zero."""
    result = {group: 0.0 for group, _ in groups}
    frequency = plot["frequency"]
    for name, parts in contributors(plot).items():
        group = group_of(name, groups)
        result[group] = math.hypot(result[group], band_density(frequency, plot[parts[""]], low, high))
    return result


def tone_amplitude(time, wave, frequency, start, stop):
    """Peak amplitude of one tone over start to stop by quadrature, on a possibly uneven time grid."""
    time = np.asarray(time)
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or np.count_nonzero(inside) < 8:
        raise SpectrumError(f"the run ({time[0]:g} to {time[-1]:g} s) does not cover {start:g} to {stop:g} s")
    t = time[inside]
    x = np.asarray(wave)[inside]
    x = x - _trapezoid(x, t) / (t[-1] - t[0])
    phase = 2 * math.pi * frequency * t
    span = t[-1] - t[0]
    in_phase = 2 * _trapezoid(x * np.cos(phase), t) / span
    quadrature = 2 * _trapezoid(x * np.sin(phase), t) / span
    return math.hypot(in_phase, quadrature)


def _trapezoid(y, x):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))

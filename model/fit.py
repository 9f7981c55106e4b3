"""Fits the chain model's parameters to the block runs of one corner and writes them as 'name value' lines."""
import argparse
import math
import pathlib
import re
import sys

import numpy as np
from scipy import optimize, special

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import noise  # noqa: E402
from measure import spectra, trim  # noqa: E402
from measure.waves import WaveError, read_wrdata, value_at  # noqa: E402

F_RF = 400e6
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
IF_ORDER = 3  # three coupled stages, each with one coupling zero and one output pole
AC_FIT_BAND = (50e3, 200e6)
NOISE_BAND = (10e6, 30e6)
LAW_MIN_STEP = 0.5e-3  # steps below this are too close to the detector's residual drift
FALL_SPAN = 0.4e-6  # of the fall, read while the detector is far above its target
EMPTY_SPAN = 0.3e-6
SETTLE_SKIP = 0.1e-6  # of the first level, before its approach turns exponential


class FitError(ValueError):
    pass


# READERS
def read_figures(path):
    """The 'name = number' lines of a printout."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise FitError(f"no block run output {path}: {error}") from None
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise FitError(f"{path}: unreadable line {line!r}") from None
        if not math.isfinite(value):
            raise FitError(f"{path}: {match[1]} is not finite")
        figures[match[1]] = value
    return figures


def need(figures, name, path):
    if name not in figures:
        raise FitError(f"{path} holds no {name}")
    return figures[name]


def waves(path, names):
    try:
        return read_wrdata(path, names)
    except WaveError as error:
        raise FitError(str(error)) from None


def thermal_voltage(temperature_c):
    return BOLTZMANN_OVER_Q * (temperature_c + 273.15)


# RING
def fit_ring(folder, vdd):
    path = folder / "ring/codes.txt"
    try:
        text = path.read_text()
        codes = trim.read_codes(text)
        code = trim.code_if20(text, vdd)
    except (OSError, trim.TrimError) as error:
        raise FitError(f"{path}: {error}") from None
    drift_path = folder / "ring/drift.txt"
    drift = read_figures(drift_path)
    if int(need(drift, "code", drift_path)) != code:
        raise FitError(f"{drift_path} ran code {drift['code']:g}, not the chosen code {code}")
    temperatures = [need(drift, "corner_temp", drift_path)]
    frequencies = [codes[code][0] * 1e6]
    for name, value in drift.items():
        match = re.fullmatch(r"lo_mhz_at_(-?[\d.]+)c", name)
        if match:
            temperatures.append(float(match[1]))
            frequencies.append(value * 1e6)
    if len(temperatures) < 3 or len(set(temperatures)) < 3:
        raise FitError(f"{drift_path} holds fewer than two further temperatures")
    if min(frequencies) <= 0:
        raise FitError(f"{drift_path}: code {code} stops at one of the temperatures")
    slope = np.polyfit(temperatures, frequencies, 1)[0]
    parameters = {f"lo_hz_{index:02d}": lo_mhz * 1e6 for index, (lo_mhz, _) in codes.items()}
    parameters["lo_code"] = code
    parameters["lo_drift_hz_per_k"] = float(slope)
    return parameters


# MIXER
def rising_crossings(t, wave, level):
    index = np.where((wave[:-1] < level) & (wave[1:] >= level))[0]
    return t[index] + (level - wave[index]) * (t[index + 1] - t[index]) / (wave[index + 1] - wave[index])


def fit_mixer(folder, vdd, start, stop):
    path = folder / "mixer/conversion.txt"
    t, wave = waves(path, ["v(lo)", "v(xmix.rf_gate)", "v(if_sig)", "v(if_ref)"])
    if t[-1] < stop:
        raise FitError(f"{path} stops at {t[-1]:g} s, before {stop:g} s")
    edges = rising_crossings(t, wave["v(lo)"], vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 10:
        raise FitError(f"{path}: the LO does not swing through {vdd / 2:.2f} V")
    f_lo = (len(edges) - 1) / (edges[-1] - edges[0])
    f_if = abs(f_lo - F_RF)
    periods = math.floor((stop - start) * f_if)
    if periods < 3:
        raise FitError(f"{path}: {periods} IF periods at {f_if / 1e6:.2f} MHz are too few")
    window = (stop - periods / f_if, stop)
    try:
        gate = spectra.tone_amplitude(t, wave["v(xmix.rf_gate)"], F_RF, *window)
        output = spectra.tone_amplitude(t, wave["v(if_sig)"] - wave["v(if_ref)"], f_if, *window)
    except spectra.SpectrumError as error:
        raise FitError(f"{path}: {error}") from None
    if not gate > 0 or not output > 0:
        raise FitError(f"{path}: no RF at the gate or no IF at the mixer output")
    return {"mixer_gain": output / gate, "mixer_if_hz": f_if, "mixer_lo_hz": f_lo}


# IF AMPLIFIER
def band_edge_factor(order):
    """Per-stage pole over the -3 dB edge of order identical stages."""
    return math.sqrt(2 ** (1 / order) - 1)


def band_pass(frequency, gain, low_hz, high_hz, order=IF_ORDER):
    """Magnitude of order stages, each a coupling zero and one pole; low_hz, high_hz are the -3 dB edges."""
    factor = band_edge_factor(order)
    x_low = np.asarray(frequency) / (low_hz * factor)
    x_high = np.asarray(frequency) * factor / high_hz
    return gain * (x_low / np.sqrt(1 + x_low ** 2)) ** order / np.sqrt(1 + x_high ** 2) ** order


def fit_band_pass(frequency, magnitude, band=AC_FIT_BAND, order=IF_ORDER):
    frequency, magnitude = np.asarray(frequency), np.asarray(magnitude)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 10 or not np.all(magnitude[inside] > 0):
        raise FitError("the IF amplifier's .ac holds too few points or a zero gain in the fitted band")
    f, m = frequency[inside], magnitude[inside]
    peak = m.argmax()
    above = np.where(m[peak:] < m[peak] / math.sqrt(2))[0]
    below = np.where(m[:peak] < m[peak] / math.sqrt(2))[0]
    if len(above) == 0 or len(below) == 0:
        raise FitError("the IF amplifier's .ac does not fall 3 dB on both sides inside the fitted band")
    guess = np.log([m[peak], f[below[-1]], f[peak + above[0]]])

    def residual(p):
        return 20 * np.log10(band_pass(f, *np.exp(p), order=order) / m)

    result = optimize.least_squares(residual, guess, method="lm")
    if not result.success:
        raise FitError(f"the band-pass fit did not converge: {result.message}")
    gain, low_hz, high_hz = np.exp(result.x)
    return float(gain), float(low_hz), float(high_hz), float(np.max(np.abs(result.fun)))


def level_windows(timing, path):
    """Start and stop of the settled part of each level, and the level's source amplitude."""
    hold = need(timing, "level_hold_s", path)
    levels = []
    index = 0
    while f"level_{index}" in timing:
        stop = (index + 1) * hold - 0.02e-6
        levels.append((stop - 0.3e-6, stop, timing[f"level_{index}"]))
        index += 1
    if len(levels) < 4 or levels[0][2] != 0:
        raise FitError(f"{path}: the IF run needs a zero level and at least three more")
    return levels


def transfer_points(t, wave, f_if, levels):
    """Input and output amplitudes and detector level at the end of each level."""
    points = []
    for start, stop, _ in levels:
        try:
            a_in = spectra.tone_amplitude(t, wave["v(in_p)"] - wave["v(in_n)"], f_if, start, stop)
            a_out = spectra.tone_amplitude(t, wave["v(out_p)"] - wave["v(out_n)"], f_if, start, stop)
            det = value_at(t, wave["v(det)"], stop)
        except (spectra.SpectrumError, WaveError) as error:
            raise FitError(str(error)) from None
        points.append((a_in, a_out, det))
    return points


def detector_law(amplitude, n, gain, thermal):
    """Step of the two followers, each seeing half the differential amplitude."""
    slope = n * thermal
    x = np.asarray(amplitude) / 2 / slope
    return gain * slope * (np.log(special.i0e(x)) + x)


def fit_detector_law(amplitudes, steps, thermal):
    amplitudes, steps = np.asarray(amplitudes, dtype=float), np.asarray(steps, dtype=float)
    use = steps > LAW_MIN_STEP
    if np.count_nonzero(use) < 3:
        raise FitError("fewer than three detector steps above 0.5 mV")
    if np.any(np.diff(steps[use]) <= 0) or np.any(np.diff(amplitudes[use]) <= 0):
        raise FitError("the detector step does not rise with the amplitude")

    def residual(p):
        return np.log(detector_law(amplitudes[use], *np.exp(p), thermal) / steps[use])

    result = optimize.least_squares(residual, np.log([1.4, 1.0]), method="lm")
    if not result.success:
        raise FitError(f"the detector law fit did not converge: {result.message}")
    n, gain = np.exp(result.x)
    return float(n), float(gain), float(np.max(np.abs(result.fun)))


def slope_of(t, wave, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 5:
        raise FitError(f"fewer than five points from {start:g} to {stop:g} s")
    return float(np.polyfit(t[inside], wave[inside], 1)[0])


def settle_time_constant(t, wave, start, stop, skip=SETTLE_SKIP):
    """Time constant of the approach to a level after an input step at start, level and size fitted with it."""
    inside = (t >= start + skip) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise FitError(f"too few points from {start + skip:g} to {stop:g} s")
    time, level = t[inside] - start, wave[inside]
    rise = level[-1] - level[0]
    if not rise > 0:
        raise FitError(f"the detector does not rise after the step at {start:g} s")

    def residual(p):
        final, size, tau = p[0], p[1], math.exp(p[2])
        return (final - size * np.exp(-time / tau) - level) / rise

    guess = [level[-1], rise * 2, math.log((stop - start) / 5)]
    result = optimize.least_squares(residual, guess, method="lm")
    if not result.success or not result.x[1] > 0:
        raise FitError(f"the detector's approach after the step at {start:g} s is not an exponential rise")
    return math.exp(result.x[2])


def fit_ifamp(folder, temperature):
    path = folder / "ifamp/ifamp_ac.raw"
    try:
        ac = spectra.read_raw(path)
    except spectra.SpectrumError as error:
        raise FitError(str(error)) from None
    if "if_gain" not in ac:
        raise FitError(f"{path} holds no if_gain")
    gain, low_hz, high_hz, worst_db = fit_band_pass(ac["frequency"], ac["if_gain"])
    parameters = {"if_gain": gain, "if_low_hz": low_hz, "if_high_hz": high_hz, "if_order": IF_ORDER,
                  "if_fit_error_db": worst_db}

    timing_path = folder / "ifamp/timing.txt"
    timing = read_figures(timing_path)
    f_test = need(timing, "if_test_hz", timing_path)
    levels = level_windows(timing, timing_path)
    tran_path = folder / "ifamp/ifamp_tran.txt"
    t, wave = waves(tran_path, ["v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)", "v(det)"])
    points = transfer_points(t, wave, f_test, levels)
    quiescent = points[0][2]
    parameters["if_test_hz"] = f_test
    for index, (a_in, a_out, _) in enumerate(points[1:], start=1):
        if not a_in > 0 or not a_out > 0:
            raise FitError(f"{tran_path}: level {index} has no IF at the amplifier's input or output")
        parameters[f"if_transfer_in_{index}"] = a_in
        parameters[f"if_transfer_out_{index}"] = a_out
    parameters["if_transfer_points"] = len(points) - 1
    if any(b[0] <= a[0] for a, b in zip(points[1:], points[2:])):
        raise FitError(f"{tran_path}: the IF levels do not rise")

    # DETECTOR
    thermal = thermal_voltage(temperature)
    amplitudes = [a_out for _, a_out, _ in points[1:]]
    steps = [det - quiescent for _, _, det in points[1:]]
    n, law_gain, law_error = fit_detector_law(amplitudes, steps, thermal)
    fall_start = need(timing, "fall_start_s", timing_path)
    empty_start = need(timing, "empty_start_s", timing_path)
    slew = -slope_of(t, wave["v(det)"], fall_start + 0.05e-6, fall_start + FALL_SPAN)
    if not slew > 0:
        raise FitError(f"{tran_path}: the detector does not fall after the IF stops")
    emptying = np.maximum(wave["v(det)"], 1e-6)
    rate = -slope_of(t, np.log(emptying), empty_start + 0.02e-6, empty_start + EMPTY_SPAN)
    if not rate > 0:
        raise FitError(f"{tran_path}: the detector does not empty while en is low")
    # The approach to a level is read on the first, small-signal step. Its time constant sets the
    # slope of the detector's dynamics, which differs from the n that fits the large-signal law.
    hold = need(timing, "level_hold_s", timing_path)
    settle = settle_time_constant(t, wave["v(det)"], hold, 2 * hold - 0.02e-6)
    parameters.update({"det_n": n, "det_gain": law_gain, "det_law_error": law_error, "det_thermal_v": thermal,
                       "det_settle_tau_s": settle,
                       "det_quiescent_v": quiescent, "det_slew_v_per_s": slew, "det_empty_tau_s": 1 / rate})
    return parameters


# SLICER
def fit_slicer(folder):
    path = folder / "slicer/slicer.txt"
    figures = read_figures(path)
    nominal = need(figures, "vth_mv_nominal", path) * 1e-3
    at_detector = need(figures, "vth_mv_detector", path) * 1e-3
    for value in (nominal, at_detector):
        if not -0.01 < value < 0.06:
            raise FitError(f"{path}: a threshold of {value * 1e3:.2f} mV lies at the end of the search")
    return {"slicer_vth_v": nominal, "slicer_offset_v": at_detector - nominal}


# SLICER OFFSET SPREAD
def netlist_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise FitError(f"{text!r} is not a number")
    return float(match[1]) * suffixes.get(match[2], 1.0)


def input_pair(netlist_text, cell):
    """Gate area in um2 and device model on each of the cell's first two ports (its inputs)."""
    inside, ports, pair = False, [], {}
    for line in netlist_lines(netlist_text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside, ports = True, [field for field in fields[2:] if "=" not in field]
            if len(ports) < 2:
                raise FitError(f"{cell} has fewer than two ports")
            pair = {ports[0]: [0.0, set()], ports[1]: [0.0, set()]}
            continue
        if not inside:
            continue
        if keyword.startswith(".ends"):
            break
        if keyword[0] not in "xm":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        values = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        if len(nodes) != 5 or "fet" not in nodes[4] or nodes[1] not in pair:
            continue
        area = number(values.get("w", "0")) * number(values.get("l", "0"))
        area *= number(values.get("mult", "1")) * number(values.get("m", "1"))
        if not area > 0:
            raise FitError(f"{cell}: {fields[0]} has no gate area")
        pair[nodes[1]][0] += area
        pair[nodes[1]][1].add(nodes[4])
    if not pair:
        raise FitError(f"the netlist holds no {cell}")
    for port, (area, models) in pair.items():
        if not area > 0 or len(models) != 1:
            raise FitError(f"{cell}: the devices on {port} are not one kind of transistor")
    return {port: (area, models.pop()) for port, (area, models) in pair.items()}


def kit_parameter(header_text, name):
    """A .param of the header, or of the files it includes."""
    pattern = re.compile(rf"(?im)^(?:\.param\s+|\+\s*){re.escape(name)}\s*=\s*([^\s;]+)")
    sources = [header_text]
    sources += [pathlib.Path(path.strip("'\"")) for path in re.findall(r"(?im)^\.include\s+(\S+)", header_text)]
    for source in sources:
        try:
            text = source if isinstance(source, str) else source.read_text(errors="replace")
        except OSError as error:
            raise FitError(f"the header includes {source}, which cannot be read: {error}") from None
        match = pattern.search(text)
        if match:
            return number(match[1])
    raise FitError(f"neither the header nor its includes set {name}")


def slicer_offset_sigma(netlist_text, header_text, cell="wurx_slicer"):
    """Threshold sigma of the slicer's input pair by Pelgrom's law, from the kit's vth0 mismatch.

    Each side's gate area A gives sigma = k / sqrt(A), with k the kit's sw_mm_vth0 coefficient
    times its mismatch_factor. The latch and the reset devices are left out.
    """
    factor = kit_parameter(header_text, "mismatch_factor")
    variance, areas = 0.0, {}
    for port, (area, model) in input_pair(netlist_text, cell).items():
        coefficient = kit_parameter(header_text, f"sw_mm_vth0_{model}") * factor
        variance += coefficient ** 2 / area
        areas[port] = area
    return math.sqrt(variance), areas


# BAW AND NOISE
def fit_baw(folder):
    path = folder / "noise/ac.raw"
    try:
        ac = spectra.read_raw(path)
        gain = spectra.interpolate(ac["frequency"], ac["ac_gain"], F_RF)
    except (spectra.SpectrumError, KeyError) as error:
        raise FitError(f"{path}: {error}") from None
    f, m = ac["frequency"], ac["ac_gain"]
    peak = m.argmax()
    half = m[peak] / math.sqrt(2)
    below = np.where(m[:peak] < half)[0]
    above = np.where(m[peak:] < half)[0]
    if len(below) == 0 or len(above) == 0:
        raise FitError(f"{path}: the BAW's -3 dB band is wider than the sweep")
    low = np.interp(half, [m[below[-1]], m[below[-1] + 1]], [f[below[-1]], f[below[-1] + 1]])
    high_index = peak + above[0]
    high = np.interp(half, [m[high_index], m[high_index - 1]], [f[high_index], f[high_index - 1]])
    bandwidth = high - low
    return {"baw_gain": gain, "baw_bandwidth_hz": bandwidth, "baw_tau_s": 1 / (math.pi * bandwidth),
            "baw_peak_hz": float(f[peak])}


def fit_noise(folder, gate_to_detector):
    base = folder / "noise"
    try:
        mixer_out = spectra.read_noise(base / "noise_mix.raw")
        detector_in = spectra.read_noise(base / "noise_det.raw")
        gate = spectra.read_noise(base / "noise_gate.raw")
        wide = spectra.read_noise(base / "noise_det_wide.raw")
        out = spectra.read_noise(base / "noise_out.raw")
        mixer_density = spectra.band_density(mixer_out["frequency"], mixer_out["onoise_spectrum"], *NOISE_BAND)
        n_if = spectra.band_density(detector_in["frequency"], detector_in["onoise_spectrum"], *NOISE_BAND) ** 2
        sidebands = [spectra.interpolate(gate["frequency"], gate["onoise_spectrum"], f) ** 2
                     for f in (noise.F_LO - noise.F_IF, noise.F_LO + noise.F_IF)]
        n0 = n_if + sum(sidebands) * gate_to_detector ** 2
        b_if = spectra.noise_bandwidth(wide["frequency"], wide["onoise_spectrum"], n_if)
        channel = spectra.group_spectrum(out, noise.GROUPS, "detector", kind="id")
        b_v = spectra.noise_bandwidth(out["frequency"], channel, channel[0] ** 2)
        detector_v2 = spectra.integrate_density(out["frequency"], spectra.group_spectrum(out, noise.GROUPS,
                                                                                         "detector"))
    except spectra.SpectrumError as error:
        raise FitError(f"{base}: {error}") from None
    return {"mixer_noise_v_rthz": mixer_density, "noise_n0_v2_hz": n0, "noise_if_bandwidth_hz": b_if,
            "noise_det_bandwidth_hz": b_v, "noise_det_v2": detector_v2}


# WHOLE FIT
def fit(folder, conversion_window):
    folder = pathlib.Path(folder)
    corner_path = folder / "corner.txt"
    corner = read_figures(corner_path)
    vdd, temperature = need(corner, "vdd", corner_path), need(corner, "temp", corner_path)
    parameters = {"vdd": vdd, "temp_c": temperature}
    parameters.update(fit_ring(folder, vdd))
    parameters.update(fit_mixer(folder, vdd, *conversion_window))
    parameters.update(fit_ifamp(folder, temperature))
    parameters.update(fit_slicer(folder))
    parameters.update(fit_baw(folder))
    at_mixer_if = band_pass(parameters["mixer_if_hz"], parameters["if_gain"], parameters["if_low_hz"],
                            parameters["if_high_hz"])
    parameters.update(fit_noise(folder, parameters["mixer_gain"] * float(at_mixer_if)))
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"the fit gave {name} = {value}")
    return parameters


def write_parameters(parameters, path):
    lines = [f"{name} {value:.9g}" for name, value in parameters.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: not 'name value'")
        parameters[fields[0]] = float(fields[1])
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the block runs of one corner")
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args(argv)
    try:
        parameters = fit(args.folder, (blocks.CONVERSION_START, blocks.CONVERSION_STOP))
    except FitError as error:
        print(f"Error: {error}")
        return 1
    write_parameters(parameters, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

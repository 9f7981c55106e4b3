import math

import numpy as np
import pytest

from measure import spectra

GROUPS = [("mixer", r"\.xmix\."), ("baw", r"\.xbaw\."), ("bench", r".")]


def raw_text(names, rows, complex_values=False):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: " + ("complex" if complex_values else "real"),
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def noise_plot(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise.m.xmix.xm1.msky130_fd_pr__nfet_01v8_lvt",
             "onoise.m.xmix.xm1.msky130_fd_pr__nfet_01v8_lvt.id", "onoise.m.xmix.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf",
             "onoise_r.xbaw.rm", "onoise_r.xbaw.rm_thermal", "onoise_r.rleak"]
    rows = [[f, 5e-9, 4e-9, 4e-9, 0.0, 3e-9, 3e-9, 1e-12] for f in (10e6, 20e6, 30e6)]
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(names, rows))
    return spectra.read_noise(path)


# RAW FILES
def test_read_raw_takes_complex_magnitudes(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(raw_text(["frequency", "gain"], [["4e8,0", "3,-4"], ["4.1e8,0", "0,2"]], complex_values=True))
    plot = spectra.read_raw(path)
    assert list(plot["frequency"]) == [4e8, 4.1e8]
    assert list(plot["gain"]) == pytest.approx([5.0, 2.0])


@pytest.mark.parametrize("mangle, message", [
    (lambda text: text.replace("No. Points: 2", "No. Points: 3"), "point 2 is missing"),
    (lambda text: text.replace("\t0.5\n", "\tzz\n"), "not a number"),
    (lambda text: text.replace("No. Variables: 2", "No. Variables: x"), "not an ASCII raw file"),
    (lambda text: text.replace("Values:", "Values"), "no values"),
])
def test_read_raw_refuses_a_garbled_file(tmp_path, mangle, message):
    path = tmp_path / "bad.raw"
    path.write_text(mangle(raw_text(["frequency", "onoise_spectrum"], [[1e6, 0.5], [2e6, 0.25]])))
    with pytest.raises(spectra.SpectrumError, match=message):
        spectra.read_raw(path)


def test_read_raw_needs_the_file(tmp_path):
    with pytest.raises(spectra.SpectrumError, match="no raw file"):
        spectra.read_raw(tmp_path / "absent.raw")


def test_read_noise_needs_a_density_plot(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(raw_text(["frequency", "gain"], [[1e6, 1.0], [2e6, 1.0]]))
    with pytest.raises(spectra.SpectrumError, match="onoise_spectrum"):
        spectra.read_noise(path)


# DENSITIES
def test_band_density_is_the_rms_over_the_band():
    frequency = np.linspace(0, 40e6, 4001)
    density = np.where(frequency < 20e6, 1e-9, 3e-9)
    # half the band at 1 and half at 9 (nV^2/Hz) average to 5
    assert spectra.band_density(frequency, density, 10e6, 30e6) == pytest.approx(math.sqrt(5) * 1e-9, rel=2e-3)


def test_band_density_outside_the_sweep_fails():
    with pytest.raises(spectra.SpectrumError, match="fewer than two"):
        spectra.band_density(np.array([1e6, 2e6]), np.array([1.0, 1.0]), 10e6, 30e6)


def test_noise_bandwidth_of_one_pole():
    frequency = np.linspace(0, 2e9, 2_000_001)
    pole = 500e3
    density = 2e-8 / np.sqrt(1 + (frequency / pole) ** 2)
    assert spectra.noise_bandwidth(frequency, density, 4e-16) == pytest.approx(math.pi / 2 * pole, rel=1e-3)


def test_noise_bandwidth_needs_a_positive_reference():
    with pytest.raises(spectra.SpectrumError):
        spectra.noise_bandwidth(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.0)


# CONTRIBUTORS
def test_groups_count_each_device_once(tmp_path):
    plot = noise_plot(tmp_path)
    groups = spectra.group_density(plot, GROUPS, 10e6, 30e6)
    assert groups["mixer"] == pytest.approx(4e-9)
    assert groups["baw"] == pytest.approx(3e-9)
    assert groups["bench"] == pytest.approx(1e-12)


def test_group_spectrum_takes_one_part(tmp_path):
    plot = noise_plot(tmp_path)
    assert spectra.group_spectrum(plot, GROUPS, "mixer", kind="id") == pytest.approx([4e-9] * 3)
    with pytest.raises(spectra.SpectrumError, match="part id"):
        spectra.group_spectrum(plot, GROUPS, "baw", kind="id")


def test_a_generator_outside_every_group_fails(tmp_path):
    with pytest.raises(spectra.SpectrumError, match="no group"):
        spectra.group_density(noise_plot(tmp_path), GROUPS[:2], 10e6, 30e6)


def test_a_plot_without_contributors_fails():
    plot = {"frequency": np.array([1.0, 2.0]), "onoise_spectrum": np.array([1.0, 1.0])}
    with pytest.raises(spectra.SpectrumError, match="points-per-summary"):
        spectra.group_density(plot, GROUPS, 1.0, 2.0)


# TONES
def test_tone_amplitude_on_an_uneven_grid():
    rng = np.random.default_rng(1)
    time = np.sort(rng.uniform(0, 1e-6, 200_000))
    wave = 0.7 + 0.3 * np.cos(2 * math.pi * 20e6 * time + 1.0) + 0.05 * np.sin(2 * math.pi * 400e6 * time)
    assert spectra.tone_amplitude(time, wave, 20e6, 0.2e-6, 0.8e-6) == pytest.approx(0.3, rel=2e-3)
    assert spectra.tone_amplitude(time, wave, 400e6, 0.2e-6, 0.8e-6) == pytest.approx(0.05, rel=5e-3)


def test_tone_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(spectra.SpectrumError, match="does not cover"):
        spectra.tone_amplitude(time, np.zeros_like(time), 20e6, 0.5e-6, 1.5e-6)


def test_db_of_a_ratio():
    assert spectra.db(10.0) == pytest.approx(20.0)
    with pytest.raises(spectra.SpectrumError):
        spectra.db(-1.0)

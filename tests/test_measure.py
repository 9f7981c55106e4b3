import math

import numpy as np
import pytest

from measure import bits, power, sensitivity, waves

VDD = 1.4
START = 0.25e-6


def frames_wave(pattern, update_shift=0):
    """data and data_strobe as the sequencer drives them, on a 1 ns grid."""
    time = np.arange(0, len(pattern) * 10e-6 + 1e-6, 1e-9)
    data = np.zeros_like(time)
    strobe = np.zeros_like(time)
    for frame, bit in enumerate(pattern):
        edge = START + (frame * 100 + bits.UPDATE_TICK + update_shift) * bits.TICK
        data[time >= edge] = bit * VDD
        strobe[(time >= edge) & (time < edge + bits.TICK)] = VDD
    return time, data, strobe


# BITS
def test_received_reads_each_frame():
    pattern = [0, 0, 1, 1, 0]
    time, data, strobe = frames_wave(pattern)
    assert bits.received(time, data, strobe, range(5), START, VDD) == pattern


def test_received_misses_a_late_strobe():
    time, data, strobe = frames_wave([0, 1, 1])
    with pytest.raises(waves.WaveError, match="no data_strobe"):
        bits.received(time, data, strobe, range(3), START + 2 * bits.TICK, VDD)


def test_inverted_data_is_counted_wrong():
    sent = [1, 1, 0]
    time, data, strobe = frames_wave(sent)
    got = bits.received(time, VDD - data, strobe, range(3), START, VDD)
    assert bits.bits_correct(sent, got) == 0
    assert bits.bits_correct(sent, [1, 1, 0]) == 3
    with pytest.raises(ValueError):
        bits.bits_correct(sent, [1, 1])


def test_decision_margin_takes_the_worse_bit_in_either_order():
    assert bits.decision_margin([1, 0], [0.050, 0.004], 0.012) == pytest.approx(0.008)
    assert bits.decision_margin([0, 1], [0.004, 0.050], 0.012) == pytest.approx(0.008)
    assert bits.decision_margin([1, 0], [0.010, 0.001], 0.012) == pytest.approx(-0.002)
    assert bits.decision_margin([0, 1], [0.001, 0.010], 0.012) == pytest.approx(-0.002)
    with pytest.raises(ValueError):
        bits.decision_margin([1], [], 0.012)


# POWER
def test_average_power_of_a_duty_cycled_current():
    time = np.linspace(0, 10e-6, 10001)
    current = np.where((time >= 4e-6) & (time < 6.5e-6), 80e-6, 0.0)
    got = power.average_power(time, current, 1.4, 1e-6, 0, 10e-6)
    assert got == pytest.approx(1.4 * (80e-6 * 0.25 + 1e-6), rel=2e-3)
    doubled = power.average_power(time, 2 * current, 1.4, 1e-6, 0, 10e-6)
    assert doubled > 1.9 * got


def test_average_power_rejects_a_window_outside_the_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(waves.WaveError):
        power.average_power(time, np.ones(11), 1.4, 0, 0, 2e-6)
    with pytest.raises(waves.WaveError):
        power.average_power(time, np.ones(11), 1.4, 0, 1e-6, 0)


# SENSITIVITY
def test_port_amplitude_at_minus_55_dbm():
    assert sensitivity.port_amplitude(-55) == pytest.approx(0.5623e-3, rel=1e-3)


def test_sensitivity_matches_the_closed_form():
    gain, n0, b_if, b_v = 450.0, 1e-12, 60e6, 20e3
    s = 10 ** (sensitivity.SNR_DB / 10)
    # x = A^2 solves x^2 = 16 S n0 b_v (x + n0 b_if) when the detector adds no noise
    a, b = 16 * s * n0 * b_v, 16 * s * n0 ** 2 * b_if * b_v
    x = (a + math.sqrt(a * a + 4 * b)) / 2
    expected = 10 * math.log10(x / gain ** 2 / 100 / 1e-3)
    got = sensitivity.sensitivity_dbm(gain, 5.0, n0, b_if, b_v, 0.0)
    assert got == pytest.approx(expected, abs=0.01)
    # twice the gain is 6 dB better
    assert sensitivity.sensitivity_dbm(2 * gain, 5.0, n0, b_if, b_v, 0.0) == pytest.approx(expected - 6.02, abs=0.02)


def test_sensitivity_gets_worse_with_detector_noise():
    clean = sensitivity.sensitivity_dbm(450.0, 5.0, 1e-12, 60e6, 20e3, 0.0)
    noisy = sensitivity.sensitivity_dbm(450.0, 5.0, 1e-12, 60e6, 20e3, 1e-6)
    assert noisy > clean


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), float("inf")])
def test_sensitivity_rejects_a_garbled_figure(bad):
    with pytest.raises(ValueError):
        sensitivity.sensitivity_dbm(bad, 5.0, 1e-12, 60e6, 20e3, 0.0)


def test_sensitivity_outside_the_search_fails():
    with pytest.raises(ValueError, match="outside"):
        sensitivity.sensitivity_dbm(450.0, 5.0, 1e-30, 60e6, 20e3, 0.0)


# WAVES
def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a) v(b)\n0 0 1\n1e-9 0.5 1\n2e-9 1 0\n")
    time, columns = waves.read_wrdata(path, ["v(a)", "v(b)"])
    assert list(columns["v(a)"]) == [0, 0.5, 1]
    assert waves.value_at(time, columns["v(a)"], 1.5e-9) == pytest.approx(0.75)


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 0\n1e-9 zz\n", "unreadable"),
    ("0 0\n1e-9 1\n", "no vector names"),
    ("time v(b)\n0 0\n1e-9 1\n", "lacks"),
    ("time v(a)\n1e-9 0\n0 1\n", "backwards"),
])
def test_read_wrdata_refuses_a_garbled_table(tmp_path, text, message):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError, match=message):
        waves.read_wrdata(path, ["v(a)"])


def test_read_wrdata_needs_the_file(tmp_path):
    with pytest.raises(waves.WaveError, match="no waveform table"):
        waves.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_value_outside_the_run_fails():
    with pytest.raises(waves.WaveError):
        waves.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)

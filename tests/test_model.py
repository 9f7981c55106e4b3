import math
import pathlib
import re
import subprocess
import sys

import pytest
from scipy import special

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import chain_model  # noqa: E402

PARAMETERS = {
    "baw_gain": 10.0, "baw_tau_s": 1e-8, "mixer_gain": 2.0,
    "if_gain": 60.0, "if_low_hz": 0.7e6, "if_high_hz": 50e6, "if_order": 3, "if_test_hz": 20e6,
    "if_transfer_points": 2, "if_transfer_in_1": 1e-4, "if_transfer_out_1": 1e-2, "if_transfer_in_2": 1.0,
    "if_transfer_out_2": 100.0,
    "det_n": 1.5, "det_gain": 1.2, "det_thermal_v": 0.0259, "det_quiescent_v": 0.4, "det_slew_v_per_s": 1.3e5,
    "det_empty_tau_s": 3e-7, "det_settle_tau_s": 0.3e-6, "slicer_vth_v": 0.012, "slicer_offset_v": 0.0,
    "noise_n0_v2_hz": 1e-30, "noise_if_bandwidth_hz": 1e6, "noise_det_bandwidth_hz": 1e6, "noise_det_v2": 0.0,
}
STAIRCASE = ["+trim=0", "+staircase", "+carrier_tick=46", "+read0_tick=64", "+read1_tick=78", "+read2_tick=92"]


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["make", "-s", "model-tb", f"MODEL_OUT={folder}"], cwd=ROOT, check=True)
    return folder


def write(folder, parameters, name="params.txt"):
    lines = [f"lo_hz_{code:02d} 380e6" for code in range(32)]
    lines += [f"{key} {value}" for key, value in parameters.items()]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, path, arguments):
    return subprocess.run(["vvp", "-n", str(folder / "wurx_model_tb.vvp"), f"+wurx_params={path}", *arguments],
                          capture_output=True, text=True, cwd=folder)


def expected_step(p_dbm):
    port = math.sqrt(0.1 * 10 ** (p_dbm / 10))
    amplitude = 100 * PARAMETERS["mixer_gain"] * PARAMETERS["baw_gain"] * port
    slope = PARAMETERS["det_n"] * PARAMETERS["det_thermal_v"]
    x = amplitude / 2 / slope
    return PARAMETERS["det_gain"] * slope * (math.log(special.i0e(x)) + x)


def test_staircase_steps_follow_the_chain_equations(testbench):
    result = run(testbench, write(testbench, PARAMETERS), STAIRCASE)
    assert result.returncode == 0, result.stdout + result.stderr
    steps = [float(value) * 1e-3 for value in re.findall(r"(?m)^det_step_mv_\d = (\S+)$", result.stdout)]
    assert len(steps) == 3
    for step, p_dbm in zip(steps, (-55, -50, -45)):
        assert step == pytest.approx(expected_step(p_dbm), rel=0.01)


def test_stream_decodes_without_noise(testbench):
    result = run(testbench, write(testbench, PARAMETERS), ["+trim=0", "+bits=20", "+pin_dbm=-52"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "bits_sent = 20" in result.stdout
    assert "bits_correct = 20" in result.stdout


def test_missing_parameter_stops_the_model(testbench):
    parameters = dict(PARAMETERS)
    del parameters["det_slew_v_per_s"]
    result = run(testbench, write(testbench, parameters, "short.txt"), STAIRCASE)
    assert result.returncode != 0
    assert "det_slew_v_per_s" in result.stdout + result.stderr


def test_missing_file_stops_the_model(testbench):
    result = run(testbench, testbench / "absent.txt", STAIRCASE)
    assert result.returncode != 0


# BIT-ERROR CURVE
CURVE = ["+trim=0", "+ber_curve", "+ber_low_dbm=-77", "+ber_high_dbm=-76", "+ber_step_db=1", "+ber_bits=200"]
CURVE_BITS = 2 * 200


def counts(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: int(value) for name, value in re.findall(r"(?m)^(ber_\w+) = (\d+)$", result.stdout)}


def test_curve_levels_straddle_the_threshold():
    assert 12e-3 + 2e-3 < expected_step(-77) and expected_step(-76) < 12e-3 + 8e-3 - 2e-3


def test_raised_threshold_misses_the_ones_alone(testbench):
    curve = counts(run(testbench, write(testbench, PARAMETERS), CURVE + ["+offset_shift_mv=8"]))
    ones = curve["ber_ones_sent"]
    assert 0.3 * CURVE_BITS < ones < 0.7 * CURVE_BITS
    assert curve["ber_errors_m77"] == curve["ber_errors_m76"] == 0
    assert curve["ber_errors_up_m77"] + curve["ber_errors_up_m76"] == ones
    assert curve["ber_errors_down_m77"] == curve["ber_errors_down_m76"] == 0
    assert curve["ber_zero_errors"] == 0


def test_threshold_lowered_below_zero_takes_every_zero_for_a_one(testbench):
    curve = counts(run(testbench, write(testbench, PARAMETERS), CURVE + ["+offset_shift_mv=20"]))
    ones = curve["ber_ones_sent"]
    assert curve["ber_errors_down_m77"] + curve["ber_errors_down_m76"] == CURVE_BITS - ones
    assert curve["ber_errors_up_m77"] + curve["ber_errors_up_m76"] == ones


def test_curve_needs_no_step_inside_the_window(testbench):
    noisy = write(testbench, dict(PARAMETERS, noise_det_v2=9e-6), "noisy.txt")
    stepped = counts(run(testbench, noisy, CURVE + ["+offset_shift_mv=3"]))
    edges_only = counts(run(testbench, noisy, CURVE + ["+offset_shift_mv=3", "+wurx_step_ns=0"]))
    assert stepped == edges_only
    assert 0 < stepped["ber_errors_m77"] < stepped["ber_ones_sent"]


def test_noise_free_pattern_gives_the_chain_step(testbench):
    result = run(testbench, write(testbench, PARAMETERS), ["+trim=0", "+pattern=010", "+pattern_dbm=-76",
                                                            "+key_on_tick=40", "+key_off_tick=65",
                                                            "+wurx_noise_scale=0"])
    assert result.returncode == 0, result.stdout + result.stderr
    steps = [float(value) * 1e-3 for value in re.findall(r"(?m)^frame\d_sig_base_mv = (\S+)$", result.stdout)]
    decisions = re.findall(r"(?m)^frame\d_q = (\d)$", result.stdout)
    # The detector is still settling by about 0.7 mV between the samples of an idle window.
    assert steps[1] == pytest.approx(expected_step(-76), rel=0.02)
    assert abs(steps[0]) < 1e-3 and abs(steps[2]) < 1e-3
    assert decisions == ["0", "1", "0"]


# CROSSING LEVEL
LEVELS = list(range(-70, -59))


def curve_with(bracket, weak=5000, strong=0):
    """Errors of 10,000 bits at each level: weak below the bracket, strong above it."""
    counts_by_level = {level: (weak if level < min(bracket) else strong) for level in LEVELS}
    counts_by_level.update(bracket)
    return [counts_by_level[level] for level in LEVELS]


def test_crossing_interpolates_log_rate():
    # 1e-1 at -66 and 1e-4 at -65: 1e-3 lies two thirds of the way up
    errors = curve_with({-66: 1000, -65: 1})
    assert chain_model.crossing_dbm(LEVELS, errors, 10000) == pytest.approx(-66 + 2 / 3, abs=1e-9)


def test_crossing_does_not_depend_on_the_order_of_levels():
    errors = curve_with({-66: 1000, -65: 1})
    assert chain_model.crossing_dbm(LEVELS[::-1], errors[::-1], 10000) == pytest.approx(-66 + 2 / 3, abs=1e-9)


def test_crossing_near_the_weaker_level():
    # 2e-3 at -64 and no error at -63, read as one error: 1e-3 lies 0.301 / 1.301 of the way up
    errors = curve_with({-64: 20, -63: 0})
    expected = -64 + math.log10(2) / math.log10(20)
    assert chain_model.crossing_dbm(LEVELS, errors, 10000) == pytest.approx(expected, abs=1e-9)
    assert chain_model.crossing_dbm(LEVELS[::-1], errors[::-1], 10000) == pytest.approx(expected, abs=1e-9)


def test_crossing_at_a_level_exactly_on_the_target():
    assert chain_model.crossing_dbm(LEVELS, curve_with({-62: 100, -61: 10}), 10000) == pytest.approx(-61, abs=1e-9)


def test_crossing_is_read_at_the_last_rise():
    errors = curve_with({-68: 5, -67: 30, -66: 0}, weak=5000)
    assert chain_model.crossing_dbm(LEVELS, errors, 10000) == pytest.approx(
        -67 + math.log10(3) / math.log10(30), abs=1e-9)


@pytest.mark.parametrize("errors", [[5000] * 11, [0] * 11, [5] * 11])
def test_curve_that_never_crosses_fails(errors):
    with pytest.raises(chain_model.CurveError):
        chain_model.crossing_dbm(LEVELS, errors, 10000)


@pytest.mark.parametrize("levels, errors, bits", [
    (LEVELS, curve_with({-66: 1000, -65: 1})[:-1], 10000),
    (LEVELS, [-1] + curve_with({-66: 1000, -65: 1})[1:], 10000),
    (LEVELS, [10001] + curve_with({-66: 1000, -65: 1})[1:], 10000),
    (LEVELS, [2.5] + curve_with({-66: 1000, -65: 1})[1:], 10000),
    ([float("nan")] + LEVELS[1:], curve_with({-66: 1000, -65: 1}), 10000),
    ([-70] + LEVELS[1:-1] + [-70], curve_with({-66: 1000, -65: 1}), 10000),
    (LEVELS, curve_with({-66: 100, -65: 0}, weak=500), 500),
    (LEVELS, curve_with({-66: 1000, -65: 1}), 10000.0),
    (LEVELS[:1], [5000], 10000),
])
def test_garbled_curve_fails(levels, errors, bits):
    with pytest.raises(chain_model.CurveError):
        chain_model.crossing_dbm(levels, errors, bits)


def test_level_names():
    assert chain_model.level_name(-75) == "m75"
    assert chain_model.level_name(3.0) == "p3"
    with pytest.raises(chain_model.CurveError):
        chain_model.level_name(-64.5)

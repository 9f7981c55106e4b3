import math
import pathlib
import re
import subprocess

import pytest
from scipy import special

ROOT = pathlib.Path(__file__).resolve().parents[1]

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

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import chain_model  # noqa: E402
import fit  # noqa: E402

THERMAL = fit.thermal_voltage(27.0)


def write_ac(path, frequency, values, name="if_gain"):
    lines = ["Title: test", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 2",
             f"No. Points: {len(frequency)}", "Variables:", "\t0\tfrequency\tfrequency", f"\t1\t{name}\tvoltage",
             "Values:"]
    for point, (f, v) in enumerate(zip(frequency, values)):
        lines += [f"{point}\t{f:.12e},0.0", f"\t{v:.12e},0.0"]
    path.write_text("\n".join(lines) + "\n")


def write_table(path, time, columns):
    names = " ".join(columns)
    rows = np.column_stack([time] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(f"time {names}\n")
        np.savetxt(handle, rows, fmt="%.10e")


# IF AMPLIFIER BAND
def test_band_pass_edges_are_its_3db_points():
    gain = 60.0
    for edge in (0.7e6, 48e6):
        assert fit.band_pass(edge, gain, 0.7e6, 48e6) == pytest.approx(gain / math.sqrt(2), rel=0.02)


def test_band_pass_fit_finds_gain_and_edges(tmp_path):
    frequency = np.logspace(4, 9, 201)
    write_ac(tmp_path / "ac.raw", frequency, fit.band_pass(frequency, 63.0, 0.72e6, 38e6))
    from measure import spectra
    ac = spectra.read_raw(tmp_path / "ac.raw")
    gain, low, high, worst = fit.fit_band_pass(ac["frequency"], ac["if_gain"])
    assert gain == pytest.approx(63.0, rel=1e-3)
    assert low == pytest.approx(0.72e6, rel=1e-3)
    assert high == pytest.approx(38e6, rel=1e-3)
    assert worst < 0.01


def test_band_pass_fit_tells_a_narrow_band_from_a_wide_one():
    frequency = np.logspace(4, 9, 201)
    narrow = fit.fit_band_pass(frequency, fit.band_pass(frequency, 40.0, 2e6, 20e6))
    wide = fit.fit_band_pass(frequency, fit.band_pass(frequency, 80.0, 0.5e6, 80e6))
    assert narrow[0] == pytest.approx(40.0, rel=1e-3) and wide[0] == pytest.approx(80.0, rel=1e-3)
    assert narrow[2] == pytest.approx(20e6, rel=1e-3) and wide[2] == pytest.approx(80e6, rel=1e-3)


def test_band_pass_fit_refuses_a_sweep_that_never_falls():
    frequency = np.logspace(4, 9, 201)
    with pytest.raises(fit.FitError):
        fit.fit_band_pass(frequency, np.full_like(frequency, 50.0))


# DETECTOR
def test_detector_law_small_signal_is_square_law():
    amplitude = 0.02
    expected = amplitude ** 2 / (16 * 1.4 * THERMAL)
    assert fit.detector_law(amplitude, 1.4, 1.0, THERMAL) == pytest.approx(expected, rel=0.02)


def test_detector_law_fit_finds_slope_and_gain():
    amplitudes = np.array([0.05, 0.1, 0.2, 0.3, 0.5, 0.7])
    steps = fit.detector_law(amplitudes, 1.6, 1.3, THERMAL)
    n, gain, worst = fit.fit_detector_law(amplitudes, steps, THERMAL)
    assert n == pytest.approx(1.6, rel=1e-3)
    assert gain == pytest.approx(1.3, rel=1e-3)
    assert worst < 1e-4


def test_detector_law_fit_refuses_a_falling_step():
    amplitudes = np.array([0.05, 0.1, 0.2, 0.3])
    with pytest.raises(fit.FitError):
        fit.fit_detector_law(amplitudes, np.array([0.02, 0.01, 0.005, 0.002]), THERMAL)


@pytest.mark.parametrize("tau", [0.28e-6, 0.56e-6])
def test_settle_time_constant(tau):
    t = np.linspace(0, 3e-6, 3001)
    wave = 0.4 + 5e-3 * (1 - np.exp(-np.clip(t - 1.5e-6, 0, None) / tau))
    assert fit.settle_time_constant(t, wave, 1.5e-6, 2.98e-6) == pytest.approx(tau, rel=0.01)


def test_settle_of_a_falling_detector_fails():
    t = np.linspace(0, 3e-6, 3001)
    wave = 0.4 - 5e-3 * (1 - np.exp(-np.clip(t - 1.5e-6, 0, None) / 0.3e-6))
    with pytest.raises(fit.FitError):
        fit.settle_time_constant(t, wave, 1.5e-6, 2.98e-6)


# SLICER
def write_slicer(folder, nominal, detector):
    (folder / "slicer").mkdir(parents=True, exist_ok=True)
    (folder / "slicer/slicer.txt").write_text(f"vth_mv_nominal = {nominal}\nvth_mv_detector = {detector}\n")


@pytest.mark.parametrize("nominal, detector, offset", [(12.0, 14.5, 2.5e-3), (14.5, 12.0, -2.5e-3)])
def test_slicer_offset_is_detector_level_less_nominal(tmp_path, nominal, detector, offset):
    write_slicer(tmp_path, nominal, detector)
    result = fit.fit_slicer(tmp_path)
    assert result["slicer_vth_v"] == pytest.approx(nominal * 1e-3)
    assert result["slicer_offset_v"] == pytest.approx(offset)


def test_slicer_at_the_end_of_its_search_fails(tmp_path):
    write_slicer(tmp_path, 12.0, 60.0)
    with pytest.raises(fit.FitError):
        fit.fit_slicer(tmp_path)


def test_garbled_slicer_line_fails(tmp_path):
    (tmp_path / "slicer").mkdir()
    (tmp_path / "slicer/slicer.txt").write_text("vth_mv_nominal = 12.0\nvth_mv_detector = nan(ind)\n")
    with pytest.raises(fit.FitError):
        fit.fit_slicer(tmp_path)


# MIXER
def test_mixer_gain_and_if(tmp_path):
    (tmp_path / "mixer").mkdir()
    time = np.linspace(0, 900e-9, 90001)
    f_lo = 417.2e6
    f_if = f_lo - 400e6
    difference = 6e-3 * np.sin(2 * math.pi * f_if * time + 0.3)
    write_table(tmp_path / "mixer/conversion.txt", time, {
        "v(lo)": 0.7 + 0.7 * np.sin(2 * math.pi * f_lo * time),
        "v(xmix.rf_gate)": 0.5 + 3e-3 * np.sin(2 * math.pi * 400e6 * time),
        "v(if_sig)": 1.2 + difference / 2,
        "v(if_ref)": 1.2 - difference / 2})
    result = fit.fit_mixer(tmp_path, 1.4, 600e-9, 900e-9)
    assert result["mixer_gain"] == pytest.approx(2.0, rel=0.01)
    assert result["mixer_if_hz"] == pytest.approx(f_if, rel=0.005)


def test_mixer_without_lo_fails(tmp_path):
    (tmp_path / "mixer").mkdir()
    time = np.linspace(0, 900e-9, 90001)
    flat = np.zeros_like(time)
    write_table(tmp_path / "mixer/conversion.txt", time, {"v(lo)": flat, "v(xmix.rf_gate)": flat,
                                                           "v(if_sig)": flat, "v(if_ref)": flat})
    with pytest.raises(fit.FitError):
        fit.fit_mixer(tmp_path, 1.4, 600e-9, 900e-9)


# RING
def ring_folder(folder, lo_at_corner, drift):
    (folder / "ring").mkdir(parents=True)
    lines = []
    for code in range(32):
        lines += [f"lo_mhz_{code:02d} = {lo_at_corner + 6.0 * (code - 9)}", f"swing_v_{code:02d} = 1.38"]
    (folder / "ring/codes.txt").write_text("\n".join(lines) + "\n")
    (folder / "ring/drift.txt").write_text(
        f"corner_temp = 27.0\ncode = 9\nlo_mhz_at_0c = {lo_at_corner - 27 * drift}\n"
        f"lo_mhz_at_70c = {lo_at_corner + 43 * drift}\n")


@pytest.mark.parametrize("drift_mhz", [0.17, -0.17])
def test_ring_code_and_drift(tmp_path, drift_mhz):
    ring_folder(tmp_path, 418.4, drift_mhz)
    result = fit.fit_ring(tmp_path, 1.4)
    assert result["lo_code"] == 9
    assert result["lo_hz_09"] == pytest.approx(418.4e6)
    assert result["lo_drift_hz_per_k"] == pytest.approx(drift_mhz * 1e6, rel=1e-6)


def test_ring_without_drift_runs_fails(tmp_path):
    ring_folder(tmp_path, 418.4, 0.17)
    (tmp_path / "ring/drift.txt").write_text("corner_temp = 27.0\ncode = 9\n")
    with pytest.raises(fit.FitError):
        fit.fit_ring(tmp_path, 1.4)


# WHOLE FIT AND PARAMETER FILE
def test_missing_runs_fail(tmp_path):
    (tmp_path / "corner.txt").write_text("vdd = 1.4\ntemp = 27\n")
    with pytest.raises(fit.FitError):
        fit.fit(tmp_path, (600e-9, 900e-9))


def test_parameter_file_round_trip(tmp_path):
    fit.write_parameters({"if_gain": 63.2, "slicer_offset_v": -1.5e-4}, tmp_path / "p.txt")
    assert fit.read_parameters(tmp_path / "p.txt") == {"if_gain": 63.2, "slicer_offset_v": -1.5e-4}


# MODEL BENCH FIGURES
def test_step_error_takes_the_worse_level_in_either_order():
    assert chain_model.step_error_db([0.1, 0.2], [0.1, 0.1]) == pytest.approx(6.0206, rel=1e-4)
    assert chain_model.step_error_db([0.2, 0.1], [0.1, 0.1]) == pytest.approx(6.0206, rel=1e-4)
    assert chain_model.step_error_db([0.05, 0.1], [0.1, 0.1]) == pytest.approx(6.0206, rel=1e-4)


def test_step_error_of_a_missing_step_fails():
    assert chain_model.step_error_db([0.1, 0.0], [0.1, 0.1]) == chain_model.FAILED
    assert chain_model.step_error_db([0.1, 0.1], [0.1, -0.01]) == chain_model.FAILED


def test_staircase_holds_each_level_until_settled():
    carrier, reads = chain_model.staircase_ticks(0.45e-6)
    # 3.8 time constants from nothing, 2.95 for each 5 dB step, rounded up to ticks
    assert carrier == 64 - 18
    assert reads == [64, 78, 92]
    with pytest.raises(ValueError):
        chain_model.staircase_ticks(0.0)


# SLICER OFFSET SPREAD
SCHEMATIC_SLICER = """* slicer
.subckt wurx_slicer sig base clk q vdd vss
xin1 p1 sig tail vdd sky130_fd_pr__pfet_01v8_lvt w=154 l=1 nf=11 ad=44.66 as=44.66 pd=314.38 ps=314.38 $ 11 fingers
xin2 p2 base tail vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=1 nf=9
+ ad=36.54 as=36.54 pd=257.22 ps=257.22
xdum1 p2 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xlp1 outa outb p1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
.ends wurx_slicer
.subckt other sig base
xo a sig b b sky130_fd_pr__nfet_01v8 w=100 l=1
.ends other
"""
EXTRACTED_SLICER = ".subckt wurx_slicer sig base clk q vdd vss\n" + "".join(
    f"X{index} tail sig p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=1\n"
    for index in range(11)) + "".join(
    f"X{index} tail base p2 vdd sky130_fd_pr__pfet_01v8_lvt ad=4.06 w=14 l=1\n" for index in range(11, 20)) + (
    "Cw0 base clk 7.9e-16\n.ends\n")


def kit_header(tmp_path, coefficient="1.089e-02", factor="1"):
    (tmp_path / "global.spice").write_text(
        f".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 5.0e-03 ; Nmos\n"
        f"+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = {coefficient} ;  Pmos LowVt VT\n")
    return f"* tt\n.param mismatch_factor={factor}\n.include {tmp_path / 'global.spice'}\n"


@pytest.mark.parametrize("netlist", [SCHEMATIC_SLICER, EXTRACTED_SLICER])
def test_input_pair_areas_in_either_netlist(netlist):
    pair = fit.input_pair(netlist, "wurx_slicer")
    assert pair == {"sig": (pytest.approx(154.0), "sky130_fd_pr__pfet_01v8_lvt"),
                    "base": (pytest.approx(126.0), "sky130_fd_pr__pfet_01v8_lvt")}


def test_offset_sigma_is_pelgrom_of_both_sides(tmp_path):
    sigma, areas = fit.slicer_offset_sigma(SCHEMATIC_SLICER, kit_header(tmp_path))
    assert sigma == pytest.approx(10.89e-3 * math.sqrt(1 / 154 + 1 / 126), rel=1e-9)
    assert areas == {"sig": 154.0, "base": 126.0}
    doubled, _ = fit.slicer_offset_sigma(SCHEMATIC_SLICER, kit_header(tmp_path, factor="2"))
    assert doubled == pytest.approx(2 * sigma, rel=1e-9)


def test_offset_sigma_without_the_kit_coefficient_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.slicer_offset_sigma(SCHEMATIC_SLICER, "* tt\n.param mismatch_factor=1\n")
    with pytest.raises(fit.FitError):
        fit.slicer_offset_sigma(SCHEMATIC_SLICER, f".include {tmp_path / 'absent.spice'}\n")


@pytest.mark.parametrize("netlist", [
    SCHEMATIC_SLICER.replace("wurx_slicer", "wurx_other"),
    SCHEMATIC_SLICER.replace("xin2 p2 base", "xin2 p2 vdd"),
    SCHEMATIC_SLICER.replace("xin2 p2 base tail vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=1",
                             "xin2 p2 base tail vdd sky130_fd_pr__pfet_01v8_lvt w=0 l=1"),
    SCHEMATIC_SLICER.replace("xdum1 p2 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt",
                             "xdum1 p2 sig vdd vdd sky130_fd_pr__pfet_01v8"),
])
def test_slicer_without_a_clean_input_pair_fails(netlist):
    with pytest.raises(fit.FitError):
        fit.input_pair(netlist, "wurx_slicer")

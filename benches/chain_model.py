"""Chain model benches: block runs and fit ('fit'), then the model against the RTL, its bit-error curve and the transistors ('model')."""
import argparse
import math
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import fit  # noqa: E402
import noise  # noqa: E402
from measure import ngshared, sensitivity  # noqa: E402
from measure.waves import WaveError, read_wrdata, value_at  # noqa: E402

TICK = 100e-9
ORIGIN_TICK = 38  # time zero of the staircase runs
BASELINE_TICK = 52
SIGNAL_TICK = 64
LEVELS_DBM = (-55.0, -50.0, -45.0)
SETTLED_DB = 0.2
# At 20 ps trapezoidal integration pulls the BAW's resonance down by 84 kHz. At ff_hot, where the
# network peaks 0.4 MHz above the carrier, that raised the transient's gate amplitude by 1 dB over
# .ac. At 14 ps the shift is 41 kHz.
CARRIER_STEP = 14e-12
STREAM_DBM = -52.0
STREAM_BITS = 10000
FAILED = 99.0  # read as the figure of a step or a level that cannot be compared

# BIT-ERROR CURVE
BER_LEVELS_DBM = tuple(range(-75, -54))
BER_BITS = 10000
BER_TARGET = 1e-3
OFFSET_SIGMAS = 3.0


def tick_time(tick):
    return (tick - ORIGIN_TICK) * TICK


# STAIRCASE TIMING
def staircase_ticks(baw_tau_s, levels_dbm=LEVELS_DBM, settled_db=SETTLED_DB):
    """Carrier-on tick and the three read ticks, each level held until the BAW is within settled_db of it."""
    if not baw_tau_s > 0:
        raise ValueError(f"the BAW time constant must be positive, not {baw_tau_s}")
    error = 1 - 10 ** (-settled_db / 20)
    first = baw_tau_s * math.log(1 / error)
    ticks = [SIGNAL_TICK]
    for low, high in zip(levels_dbm, levels_dbm[1:]):
        jump = 1 - 10 ** ((low - high) / 20)
        hold = baw_tau_s * math.log(jump / error)
        ticks.append(ticks[-1] + math.ceil(hold / TICK))
    return SIGNAL_TICK - math.ceil(first / TICK), ticks


def staircase_deck(header, netlist, vdd, code, carrier_tick, read_ticks, table):
    """Port, BAW, mixer, ring, IF amplifier and detector in one transient, the window held open to the last read."""
    end_tick = read_ticks[-1] + 1
    points = ["0 0", f"{tick_time(carrier_tick):.6e} 0"]
    starts = [carrier_tick] + list(read_ticks[:-1])
    for start, stop, p_dbm in zip(starts, read_ticks, LEVELS_DBM):
        emf = 2 * sensitivity.port_amplitude(p_dbm)
        points += [f"{tick_time(start) + 2e-9:.6e} {emf:.6e}", f"{tick_time(stop):.6e} {emf:.6e}"]
    port = noise.supply_and_port(vdd, 0.0)
    source = re.compile(r"(?m)^vemf emf 0 .*$")
    if len(source.findall(port)) != 1:
        raise SystemExit("the noise bench's port no longer holds one vemf line")
    port = source.sub("vlevel level 0 pwl(" + " ".join(points) + ")\n"
                      f"bemf emf 0 v = v(level)*sin(2*3.141592653589793*{noise.F_RF:.6e}*time)", port)

    def control(name, node, rise, fall, low=0.0, high=vdd, cap="10f"):
        wave = (f"pwl(0 {low} {tick_time(rise):.6e} {low} {tick_time(rise) + 150e-12:.6e} {high} "
                f"{tick_time(fall):.6e} {high} {tick_time(fall) + 150e-12:.6e} {low})")
        return f"v{name} {name}_src 0 {wave}\nr{name} {name}_src {node} 1k\ncw_{name} {node} 0 {cap}"

    return f"""model staircase: carrier from -55 to -50 to -45 dBm in one window
{blocks.includes(header, netlist)}
{port}
* CONTROLS
* The sequencer's window, held open after the signal sample while the carrier steps up.
{control("fe", "en_fe", 40, end_tick, cap="25f")}
{control("ed", "en_ed", 42, end_tick, cap="15f")}
{control("enlo", "en_lo", 48, end_tick, cap="20f")}
{control("r1", "rst_if1", BASELINE_TICK, end_tick, low=vdd, high=0.0)}
{control("r2", "rst_if2", 53, end_tick, low=vdd, high=0.0)}
{control("r3", "rst_if3", 54, end_tick, low=vdd, high=0.0)}
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k
cw_rst rst_n 0 15f
{blocks.trim_sources(code, vdd)}

* CHAIN
xring en_lo trim4 trim3 trim2 trim1 trim0 vbn lo vdd 0 wurx_ring
cw_lo lo 0 10f
xmix rf_in lo en_fe vbn if_sig if_ref vdd 0 wurx_mixer
xifamp if_sig if_ref en_fe rst_if1 rst_if2 rst_if3 vbn if_p if_n vdd 0 wurx_ifamp
xdet if_p if_n en_ed rst_n vbn det vdd 0 wurx_envdet

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(det)
tran 1n {tick_time(end_tick):.6e} 0 1n
wrdata {table} v(det)
.endc
.end
"""


def steps_of(t, det, read_ticks):
    base = value_at(t, det, tick_time(BASELINE_TICK))
    return [value_at(t, det, tick_time(tick)) - base for tick in read_ticks]


def step_error_db(model_steps, transistor_steps):
    """Largest |20 log10(model / transistors)|; a step that is not positive reads FAILED."""
    if len(model_steps) != len(transistor_steps) or not model_steps:
        raise ValueError("model and transistor steps differ in number")
    worst = 0.0
    for model, transistor in zip(model_steps, transistor_steps):
        if not model > 0 or not transistor > 0:
            return FAILED
        worst = max(worst, abs(20 * math.log10(model / transistor)))
    return worst


# CROSSING LEVEL
class CurveError(ValueError):
    pass


def level_name(p_dbm):
    if p_dbm != int(p_dbm):
        raise CurveError(f"{p_dbm} dBm is not a whole dBm")
    return f"{'m' if p_dbm < 0 else 'p'}{abs(int(p_dbm))}"


def crossing_dbm(levels_dbm, errors, bits, target=BER_TARGET):
    """Level where the error rate falls through target, log10 of the rate interpolated.

    The crossing is read between the strongest level whose rate is above target and the level just
    above it, so a curve that dips and rises again is read at its last rise. A level with no error
    counts as one error: log10 stays finite, and the crossing can only move up, towards the
    stronger level.
    """
    levels = [float(level) for level in levels_dbm]
    counts = [float(count) for count in errors]
    if len(levels) != len(counts) or len(levels) < 2:
        raise CurveError("a curve needs an error count for each of at least two levels")
    if not (isinstance(bits, int) and bits * target >= 1):
        raise CurveError(f"{bits} bits a level cannot resolve a rate of {target:g}")
    for level, count in zip(levels, counts):
        if not math.isfinite(level) or not (count == int(count) and 0 <= count <= bits):
            raise CurveError(f"{count:g} errors of {bits} at {level:g} dBm")
    if len(set(levels)) != len(levels):
        raise CurveError("a level appears twice in the curve")
    points = sorted(zip(levels, counts))
    above = [index for index, (_, count) in enumerate(points) if count / bits > target]
    if not above:
        raise CurveError(f"the error rate stays at or below {target:g} down to {points[0][0]:g} dBm")
    last = above[-1]
    if last == len(points) - 1:
        raise CurveError(f"the error rate is still above {target:g} at {points[-1][0]:g} dBm")
    (weak, weak_count), (strong, strong_count) = points[last], points[last + 1]
    high, low = math.log10(weak_count / bits), math.log10(max(strong_count, 1) / bits)
    return weak + (high - math.log10(target)) / (high - low) * (strong - weak)


# MODEL RUNS
def run_model(folder, arguments, log_name):
    result = subprocess.run(["vvp", "-n", str(folder / "wurx_model_tb.vvp"), *arguments], capture_output=True,
                            text=True, cwd=folder)
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0 or re.search(r"(?im)^(error|fatal)|\$fatal|FATAL", text):
        raise SystemExit(f"the model run failed, see {folder / log_name}")
    return text


def printed(text, name, source):
    match = re.search(rf"(?m)^{name} = (\S+)$", text)
    if not match:
        raise SystemExit(f"{source} printed no {name}")
    return float(match[1])


def build_testbench(folder):
    build = subprocess.run(["make", "-s", "model-tb", f"MODEL_OUT={folder}"], cwd=ROOT, capture_output=True,
                           text=True)
    if build.returncode != 0:
        raise SystemExit(f"the model testbench does not build: {build.stdout}{build.stderr}")
    return f"+wurx_params={folder / 'wurx_params.txt'}"


def error_curves(folder, params, code, shift_v):
    """Errors at each level at the fitted threshold, raised by shift_v and lowered by it, from one run.

    Every bit is keyed whole, so the resonator has settled before each window and the model needs
    no step inside it.
    """
    text = run_model(folder, [params, f"+trim={code}", "+ber_curve", "+wurx_step_ns=0",
                              f"+ber_low_dbm={BER_LEVELS_DBM[0]}", f"+ber_high_dbm={BER_LEVELS_DBM[-1]}",
                              "+ber_step_db=1", f"+ber_bits={BER_BITS}", f"+offset_shift_mv={1e3 * shift_v:.6f}"],
                     "curve.log")
    if printed(text, "ber_bits", "the curve") != BER_BITS or printed(text, "ber_levels", "the curve") != len(
            BER_LEVELS_DBM):
        raise SystemExit("the curve ran other levels or bit counts than were asked")
    curves = {}
    for kind, prefix in (("fitted", "ber_errors_"), ("up", "ber_errors_up_"), ("down", "ber_errors_down_")):
        curves[kind] = [int(printed(text, prefix + level_name(level), "the curve")) for level in BER_LEVELS_DBM]
    curves["ones_sent"] = int(printed(text, "ber_ones_sent", "the curve"))
    curves["zero_errors"] = int(printed(text, "ber_zero_errors", "the curve"))
    return curves


def curve_level(curve):
    try:
        return crossing_dbm(BER_LEVELS_DBM, curve, BER_BITS)
    except CurveError as error:
        print(f"Curve: {error}", file=sys.stderr)
        return FAILED


def curve_bench(folder, parameters, params, code, header, netlist):
    """The bit-error curve and its 1e-3 levels, with the slicer offset as fitted and 3 sigma either way."""
    try:
        sigma, areas = fit.slicer_offset_sigma(pathlib.Path(netlist).read_text(), pathlib.Path(header).read_text())
    except (OSError, fit.FitError) as error:
        raise SystemExit(f"the slicer's offset sigma: {error}") from None
    start = ngshared.children_cpu()
    curves = error_curves(folder, params, code, OFFSET_SIGMAS * sigma)
    figures = {"cpu_curve_s": ngshared.children_cpu() - start,
               "slicer_vth_mv": 1e3 * parameters["slicer_vth_v"],
               "slicer_offset_mv": 1e3 * parameters["slicer_offset_v"],
               "slicer_offset_sigma_mv": 1e3 * sigma,
               "slicer_pair_sig_um2": areas["sig"], "slicer_pair_base_um2": areas["base"],
               "ber_bits": BER_BITS, "ber_ones_sent": curves["ones_sent"], "ber_zero_errors": curves["zero_errors"]}
    for kind in ("fitted", "up", "down"):
        prefix = "ber_errors_" if kind == "fitted" else f"ber_errors_{kind}_"
        for level, count in zip(BER_LEVELS_DBM, curves[kind]):
            figures[prefix + level_name(level)] = count
    figures["ber_level_dbm"] = curve_level(curves["fitted"])
    figures["ber_level_up_dbm"] = curve_level(curves["up"])
    figures["ber_level_down_dbm"] = curve_level(curves["down"])
    # The offset that hurts is the one whose level is higher; a curve that never crosses is the worst.
    figures["ber_level_3sigma_dbm"] = max(figures["ber_level_up_dbm"], figures["ber_level_down_dbm"])
    return figures


def model_bench(folder, parameters, header, netlist, vdd):
    figures = {"bits_correct": -1.0, "step_error_db": FAILED}
    code = int(parameters["lo_code"])
    ngshared.write_spiceinit(folder, "set numdgt=10")
    params = build_testbench(folder)

    # BITS
    text = run_model(folder, [params, f"+trim={code}", f"+bits={STREAM_BITS}", f"+pin_dbm={STREAM_DBM}"],
                     "stream.log")
    for name in ("bits_sent", "bits_correct", "one_margin_min_mv", "zero_margin_min_mv"):
        figures[name] = printed(text, name, "the stream run")
    if figures["bits_sent"] != STREAM_BITS:
        raise SystemExit(f"the stream run sent {figures['bits_sent']:g} bits, not {STREAM_BITS}")

    # BIT-ERROR CURVE
    # Estimate: 21 levels x 10,000 frames x 0.2 ms of Icarus a frame = 42 s.
    figures.update(curve_bench(folder, parameters, params, code, header, netlist))

    # STAIRCASE
    # Estimate: 120 transistors x 290k steps (14 ps from the first level to the last read, about
    # 4 us at tt) x 10 us = 350 s.
    carrier_tick, read_ticks = staircase_ticks(parameters["baw_tau_s"])
    figures["carrier_tick"] = carrier_tick
    for index, tick in enumerate(read_ticks):
        figures[f"read{index}_tick"] = tick
    deck = folder / "staircase.sp"
    deck.write_text(staircase_deck(header, netlist, vdd, code, carrier_tick, read_ticks, "staircase.txt"))
    start = ngshared.children_cpu()
    noise.run_windowed(deck, folder / "staircase.log", tick_time(carrier_tick), tick_time(read_ticks[-1] + 1),
                       CARRIER_STEP)
    figures["cpu_staircase_s"] = ngshared.children_cpu() - start
    try:
        t, wave = read_wrdata(folder / "staircase.txt", ["v(det)"])
        transistor = steps_of(t, wave["v(det)"], read_ticks)
    except WaveError as error:
        raise SystemExit(f"the staircase run: {error}") from None
    text = run_model(folder, [params, f"+trim={code}", "+staircase", f"+carrier_tick={carrier_tick}",
                              *(f"+read{index}_tick={tick}" for index, tick in enumerate(read_ticks))],
                     "staircase_model.log")
    model = [printed(text, f"det_step_mv_{index}", "the model's staircase") * 1e-3 for index in range(3)]
    for p_dbm, ours, theirs in zip(LEVELS_DBM, model, transistor):
        label = f"{-p_dbm:.0f}"
        figures[f"step_mv_{label}_transistors"] = 1e3 * theirs
        figures[f"step_mv_{label}_model"] = 1e3 * ours
    figures["step_error_db"] = step_error_db(model, transistor)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("fit", "model"))
    args = parser.parse_args(argv)
    start = time.process_time()
    folder = pathlib.Path(ngshared.environment("SIGNOFF_DIR"))
    vdd = float(ngshared.environment("SIGNOFF_VDD"))
    header, netlist = ngshared.environment("SIGNOFF_HEADER"), ngshared.environment("SIGNOFF_NETLIST")

    # BLOCK RUNS AND FIT
    try:
        cpu = blocks.run_all(folder / "blocks")
        parameters = fit.fit(folder / "blocks", (blocks.CONVERSION_START, blocks.CONVERSION_STOP))
    except (blocks.BlockError, fit.FitError) as error:
        print(f"Error: {error}")
        return 1
    fit.write_parameters(parameters, folder / "wurx_params.txt")
    report = dict(parameters)
    report["if_gain_db"] = 20 * math.log10(parameters["if_gain"])
    report["if_low_mhz"] = parameters["if_low_hz"] * 1e-6
    report["if_high_mhz"] = parameters["if_high_hz"] * 1e-6
    report["if_mhz_at_code"] = abs(parameters[f"lo_hz_{int(parameters['lo_code']):02d}"] - fit.F_RF) * 1e-6
    report["baw_gain_db"] = 20 * math.log10(parameters["baw_gain"])
    report["mixer_gain_db"] = 20 * math.log10(parameters["mixer_gain"])
    for name, seconds in cpu.items():
        report[f"cpu_{name}_s"] = seconds

    if args.bench == "model":
        report.update(model_bench(folder, parameters, header, netlist, vdd))

    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {ngshared.children_cpu() + time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

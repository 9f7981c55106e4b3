"""Noise-free transistor chain at the model's 1e-3 level: sig - base of a '1' and a '0' against the model's."""
import math
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import chain_model  # noqa: E402
import decode  # noqa: E402
import fit  # noqa: E402
from measure import bits, ngshared  # noqa: E402
from measure.waves import WaveError, read_wrdata  # noqa: E402

# The '1' falls in the first window after reset. An idle bit ahead of it costs 68k steps, and in the
# first run of this bench at ff_hot the idle window read 1.6 mV against 1.0 mV for the '0' after the '1'.
PATTERN = [1, 0]
KEY_ON, KEY_OFF = 40, 65  # the sequencer's en_fe ticks, so the carrier is keyed over the window alone
STEP = chain_model.CARRIER_STEP


def ratio_db(transistor, model):
    """20 log10(transistor / model), or FAILED where either step is not positive."""
    if not transistor > 0 or not model > 0:
        return chain_model.FAILED
    return 20 * math.log10(transistor / model)


def main():
    start = time.process_time()
    folder = pathlib.Path(ngshared.environment("SIGNOFF_DIR"))
    vdd = float(ngshared.environment("SIGNOFF_VDD"))
    header, netlist = ngshared.environment("SIGNOFF_HEADER"), ngshared.environment("SIGNOFF_NETLIST")
    figures = {}

    # BLOCK RUNS AND FIT
    try:
        cpu = blocks.run_all(folder / "blocks")
        parameters = fit.fit(folder / "blocks", (blocks.CONVERSION_START, blocks.CONVERSION_STOP))
    except (blocks.BlockError, fit.FitError) as error:
        print(f"Error: {error}")
        return 1
    figures["cpu_blocks_s"] = sum(cpu.values())
    fit.write_parameters(parameters, folder / "wurx_params.txt")
    code = int(parameters["lo_code"])
    figures["code"] = code
    figures["slicer_threshold_mv"] = 1e3 * (parameters["slicer_vth_v"] + parameters["slicer_offset_v"])
    params = chain_model.build_testbench(folder)

    # 1E-3 LEVEL
    # The same run as the model bench's curve, so the same level. No shift is asked, because the
    # fitted curve does not depend on it.
    before = ngshared.children_cpu()
    curves = chain_model.error_curves(folder, params, code, 0.0)
    figures["cpu_curve_s"] = ngshared.children_cpu() - before
    try:
        level = chain_model.crossing_dbm(chain_model.BER_LEVELS_DBM, curves["fitted"], chain_model.BER_BITS)
    except chain_model.CurveError as error:
        print(f"Error: the model's curve has no 1e-3 level to check: {error}")
        return 1
    figures["level_dbm"] = level

    # MODEL, NOISE-FREE
    text = chain_model.run_model(folder, [params, f"+trim={code}", "+pattern=" + "".join(map(str, PATTERN)),
                                          f"+pattern_dbm={level:.4f}", f"+key_on_tick={KEY_ON}",
                                          f"+key_off_tick={KEY_OFF}", "+wurx_noise_scale=0"], "pattern.log")
    model = [1e-3 * chain_model.printed(text, f"frame{frame}_sig_base_mv", "the model's pattern")
             for frame in range(len(PATTERN))]
    model_q = [int(chain_model.printed(text, f"frame{frame}_q", "the model's pattern")) for frame in range(len(PATTERN))]

    # TRANSISTOR CHAIN, NOISE-FREE
    # Estimate: 219 transistors (seven blocks with the drawn core extracted, ten kit buffers) x
    # 258k steps (179k at 14 ps while the carrier is keyed, 43k in the '0' window, where the ring
    # runs, and 36k over the rest of the 17 us) x 10 us = 565 s.
    os.chdir(folder)
    ngshared.write_spiceinit(folder)
    vvp = folder / "wurx_seq.vvp"
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(ROOT / "build/rtl/wurx_seq_cosim.vvp")
    table = folder / "chain.txt"
    deck = folder / "chain.sp"
    spans = decode.carrier_spans(PATTERN, KEY_ON, KEY_OFF)
    deck.write_text(decode.chain_deck(header, netlist, "./wurx_seq.vvp", vdd, level, code, PATTERN, table, spans))

    # Nothing reads the resonator's ring-down, which has decayed by e^-18 at the next window, so the
    # fine step ends with the carrier.
    windows = [(begin - 5e-9, end, STEP) for begin, end in spans]
    try:
        cpu_chain, log = decode.run_shared(deck, windows)
    except ngshared.SimulationError as error:
        print(f"Error: {error}")
        return 1
    (folder / "chain.log").write_text(log)
    figures["cpu_chain_s"] = cpu_chain
    try:
        t, waves = read_wrdata(table, ["v(data)", "v(data_strobe)", "v(xtop.sig)", "v(xtop.base)"])
        got = bits.received(t, waves["v(data)"], waves["v(data_strobe)"], range(len(PATTERN)), decode.FIRST_TICK,
                            vdd)
        transistor = [decode.bits_value(t, waves, frame) for frame in range(len(PATTERN))]
    except WaveError as error:
        print(f"Error: the chain run: {error}")
        return 1

    # FIGURES
    for name, frame in (("one", 0), ("zero", 1)):
        figures[f"{name}_sig_base_mv"] = 1e3 * transistor[frame]
        figures[f"model_{name}_sig_base_mv"] = 1e3 * model[frame]
    figures["one_ratio_db"] = ratio_db(transistor[0], model[0])
    figures["agreement_db"] = abs(figures["one_ratio_db"])
    figures["one_right"] = int(got[0] == 1)
    figures["zero_right"] = int(got[1] == 0)
    figures["wrong_decisions"] = 2 - figures["one_right"] - figures["zero_right"]
    figures["model_wrong_decisions"] = int(model_q[0] != 1) + int(model_q[1] != 0)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {ngshared.children_cpu() + time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import ngshared, sensitivity, spectra  # noqa: E402
from measure.ngshared import Shared  # noqa: E402
from measure.waves import read_wrdata, value_at  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
TICK = 100e-9
CARRIER_TICK = 30  # time zero of the chain runs
LO_TICK = 48  # en_lo
F_RF = 400e6
F_LO = 380e6
F_IF = F_RF - F_LO
P_DBM = -50.0
P_LOW_DBM = -75.0  # small-signal conversion gain and detector law
BAND = (10e6, 30e6)
CARRIER_STEP = 20e-12
FRONT_END_STEP = 5e-12
SETTLED = (2.8e-6, 3.4e-6)  # after the carrier is keyed on, where the chain samples
MIXER_BUDGET_NV = 55.0

# Contributor groups, matched in order against the noise generator names.
GROUPS = [
    ("source", r"\.xport\."),
    ("baw", r"\.xbaw\."),
    ("gate_bias", r"\.xmix\.x(rg|mb|rb)\d"),
    ("mixer_signal", r"\.xmix\.xm[123]\."),
    ("mixer_replica", r"\.xmix\.xm[456]\."),
    ("mixer_loads", r"\.xmix\.xr[12]\."),
    ("ifamp_stage1", r"\.xifamp\.x[crsitmlb]1[pnab]\."),
    ("ifamp_other", r"\.xifamp\."),
    ("bias", r"\.xbias\."),
    ("detector", r"\.xdet\."),
    ("sample_hold", r"\.xsh\."),
    ("bench", r"."),
]


def tick(number):
    return (number - CARRIER_TICK) * TICK


def pulse(low, high, start, width, edge=150e-12):
    return f"pulse({low} {high} {start:.6e} {edge:.3e} {edge:.3e} {width - edge:.6e} 10u)"


def sample_wave(vdd, edge=150e-12):
    points = ["0 0"]
    for start, stop in ((42, 52), (58, 64)):
        points += [f"{tick(start):.6e} 0", f"{tick(start) + edge:.6e} {vdd}",
                   f"{tick(stop) - edge:.6e} {vdd}", f"{tick(stop):.6e} 0"]
    return f"pwl({' '.join(points)})"


def chain(vdd, emf):
    """Port, BAW, mixer, IF amplifier, detector and sample-and-hold, controls on the window's timing."""
    t_lo = 1 / F_LO
    return f"""
{supply_and_port(vdd, emf)}
* LO
* A bench source with the swing and edges of the ring's LO buffer, through about its output
* resistance. It starts at tick 48 with en_lo, as the ring does, and sits high at DC, so .ac and
* .noise see the LO device held on.
vlo lo_src 0 dc {vdd} pulse(0 {vdd} {tick(LO_TICK) + 5e-9:.6e} 50p 50p {t_lo / 2 - 50e-12:.6e} {t_lo:.6e})
rlo lo_src lo 1k
cw_lo lo 0 10f

* CONTROLS
* Sequencer timing with the edges and drive of a kit buffer. DC values hold en high and the
* IF resets released for .ac and .noise.
vfe fe_src 0 dc {vdd} {pulse(0, vdd, tick(40), 25 * TICK)}
ved ed_src 0 dc {vdd} {pulse(0, vdd, tick(40), 25 * TICK)}
vr1 r1_src 0 dc 0 {pulse(vdd, 0, tick(52), 13 * TICK)}
vr2 r2_src 0 dc 0 {pulse(vdd, 0, tick(53), 12 * TICK)}
vr3 r3_src 0 dc 0 {pulse(vdd, 0, tick(54), 11 * TICK)}
vbase base_src 0 dc 0 {pulse(0, vdd, tick(42), 10 * TICK)}
vsig sig_src 0 dc 0 {sample_wave(vdd)}
vrst rst_src 0 dc {vdd} pwl(0 0 {tick(39):.6e} 0 {tick(39) + 150e-12:.6e} {vdd})
rfe fe_src en_fe 1k
red ed_src en_ed 1k
rr1 r1_src rst_if1 1k
rr2 r2_src rst_if2 1k
rr3 r3_src rst_if3 1k
rbase base_src smp_base 1k
rsig sig_src smp_sig 1k
rrst rst_src rst_n 1k
cw_fe en_fe 0 25f
cw_ed en_ed 0 15f
cw_r1 rst_if1 0 10f
cw_r2 rst_if2 0 10f
cw_r3 rst_if3 0 10f
cw_sb smp_base 0 10f
cw_ss smp_sig 0 10f
cw_rst rst_n 0 15f

* CHAIN
xmix rf_in lo en_fe vbn if_sig if_ref vdd 0 wurx_mixer
xifamp if_sig if_ref en_fe rst_if1 rst_if2 rst_if3 vbn if_p if_n vdd 0 wurx_ifamp
xdet if_p if_n en_ed rst_n vbn det vdd 0 wurx_envdet
xsh det smp_base smp_sig base sig vdd 0 wurx_sh
"""


def includes(header, netlist):
    return f""".include {header}
.include {netlist}
.include {ROOT}/benches/models.spice
"""


def small_signal_deck(header, netlist, vdd):
    return f"""noise small-signal runs, LO device held on
{includes(header, netlist)}
{chain(vdd, 0.0)}
.option sparse
.control
set num_threads=1
set filetype=ascii

* OPERATING POINT
op
let idd_ua = -1e6*i(vsup)
echo "op_idd_ua = $&idd_ua"

* BAW AND DIVIDER
ac lin 801 398e6 402e6
let ac_gain = mag(v(xmix.rf_gate))/0.5
let ac_s11 = mag(2*v(port) - 1)
write ac.raw ac_gain ac_s11

* DETECTOR INPUT, IF BAND AND WIDE
noise v(if_p, if_n) vemf lin 21 10e6 30e6 1
setplot noise1
write noise_det.raw all
noise v(if_p, if_n) vemf dec 20 100e3 2e9 1
setplot noise3
write noise_det_wide.raw all

* MIXER OUTPUT
noise v(if_sig, if_ref) vemf lin 21 10e6 30e6 1
setplot noise5
write noise_mix.raw all

* RF GATE AT BOTH SIDEBANDS OF THE LO
noise v(xmix.rf_gate) vemf lin 3 {F_LO - F_IF:.6e} {F_LO + F_IF:.6e} 1
setplot noise7
write noise_gate.raw all

* DETECTOR OUTPUT
noise v(det) vemf dec 20 10e3 2e9 1
setplot noise9
write noise_out.raw all
rusage totalcputime
.endc
.end
"""


def chain_deck(header, netlist, vdd, emf, stop, table):
    return f"""noise chain transient
{includes(header, netlist)}
{chain(vdd, emf)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xmix.rf_gate) v(emf) v(if_sig) v(if_ref) v(if_p) v(if_n) v(det) v(sig) v(base)
tran 1n {stop:.6e} 0 1n
wrdata {table} v(xmix.rf_gate) v(emf) v(if_sig) v(if_ref) v(if_p) v(if_n) v(det) v(sig) v(base)
.endc
.end
"""


def supply_and_port(vdd, emf):
    return f"""* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias 0 ibias 1u
xbias ibias vbn vdd 0 wurx_bias

* PORT AND BAW
vemf emf 0 dc 0 ac 1 sin(0 {emf:.6e} {F_RF:.6e} 0)
xport emf port wurx_port
xbaw port rf_in wurx_baw
* The BAW passes no DC, so the pin needs a leak to define the operating point.
rleak rf_in 0 1g
"""


def front_end_deck(header, netlist, vdd, emf, stop, table):
    return f"""noise front end, BAW and divider at a fine step
{includes(header, netlist)}
{supply_and_port(vdd, emf)}
* MIXER, LO DEVICE HELD ON AS IN .AC
vlo lo 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xmix rf_in lo en vbn if_sig if_ref vdd 0 wurx_mixer
cl_sig if_sig 0 1p
cl_ref if_ref 0 1p

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
ac lin 801 398e6 402e6
let ac_gain = mag(v(xmix.rf_gate))/0.5
write front_end_ac.raw ac_gain
save v(xmix.rf_gate) v(emf)
tran {FRONT_END_STEP:.3e} {stop:.6e} 0 {FRONT_END_STEP:.3e}
wrdata {table} v(xmix.rf_gate) v(emf)
.endc
.end
"""


def run_batch(deck, log):
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=deck.parent)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or ngshared.failed_lines(text):
        raise SystemExit(f"ngspice failed on {deck.name}, see {log}")
    return text


def run_windowed(deck, log, start, stop, step):
    """Runs a deck in libngspice in a process of its own, with the step held to step from start to stop."""
    command = [sys.executable, __file__, "--windowed", str(deck), repr(start), repr(stop), repr(step)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=deck.parent)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or ngshared.failed_lines(result.stdout):
        raise SystemExit(f"ngspice failed on {deck.name}, see {log}")


def windowed(deck, start, stop, step):
    simulator = Shared([(float(start), float(stop), float(step))])
    print(simulator.run(deck))
    return 0


def printed(text, name):
    match = re.search(rf"(?m)^{name} = (\S+)", text)
    if not match:
        raise SystemExit(f"the small-signal run printed no {name}")
    return float(match[1])


def main():
    folder = pathlib.Path(ngshared.environment("SIGNOFF_DIR"))
    vdd = float(ngshared.environment("SIGNOFF_VDD"))
    header, netlist = ngshared.environment("SIGNOFF_HEADER"), ngshared.environment("SIGNOFF_NETLIST")
    ngshared.write_spiceinit(folder, "set numdgt=10")
    cpu = {}

    # SMALL-SIGNAL RUNS
    deck = folder / "small_signal.sp"
    deck.write_text(small_signal_deck(header, netlist, vdd))
    text = run_batch(deck, folder / "small_signal.log")
    op_idd = printed(text, "op_idd_ua")
    cpu["small_signal"] = ngshared.children_cpu()

    # FRONT END AT A FINE STEP
    deck = folder / "front_end.sp"
    deck.write_text(front_end_deck(header, netlist, vdd, 2 * sensitivity.port_amplitude(P_DBM), SETTLED[1],
                                   "front_end.txt"))
    run_batch(deck, folder / "front_end.log")
    cpu["front_end"] = ngshared.children_cpu() - sum(cpu.values())

    # CHAIN AT -50 DBM, AT A LOW LEVEL AND WITH NO INPUT
    # Only the carrier runs need the fine step before the LO starts, where the BAW rings up.
    stop = tick(64) + 20e-9
    for name, p_dbm in (("chain50", P_DBM), ("chain_low", P_LOW_DBM), ("pedestal", None)):
        emf = 0.0 if p_dbm is None else 2 * sensitivity.port_amplitude(p_dbm)
        deck = folder / f"{name}.sp"
        deck.write_text(chain_deck(header, netlist, vdd, emf, stop, f"{name}.txt"))
        run_windowed(deck, folder / f"{name}.log", tick(LO_TICK) if p_dbm is None else 0.0, stop, CARRIER_STEP)
        cpu[name] = ngshared.children_cpu() - sum(cpu.values())

    report = [("op_idd_ua", op_idd)] + evaluate(folder)
    for name, value in report:
        print(f"{name} = {value:.4g}")
    print("sensitivity_dbm is an estimate from .noise with the LO device held on, scaled by the transient's"
          " conversion gain, with square-law detection computed")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {ngshared.children_cpu() + time.process_time():.1f}")
    return 0


def chain_figures(folder, name):
    """Gate and tone amplitudes over the signal sample window, and det at the two sample edges."""
    names = ["v(xmix.rf_gate)", "v(if_sig)", "v(if_ref)", "v(if_p)", "v(if_n)", "v(det)"]
    t, wave = read_wrdata(folder / f"{name}.txt", names)
    window = (tick(58), tick(64))
    return {
        "gate": spectra.tone_amplitude(t, wave["v(xmix.rf_gate)"], F_RF, *window),
        "mixer": spectra.tone_amplitude(t, wave["v(if_sig)"] - wave["v(if_ref)"], F_IF, *window),
        "amplitude": spectra.tone_amplitude(t, wave["v(if_p)"] - wave["v(if_n)"], F_IF, *window),
        "step": value_at(t, wave["v(det)"], tick(64)) - value_at(t, wave["v(det)"], tick(52)),
    }


def evaluate(folder):
    report = []

    # BAW AND DIVIDER, .AC
    ac = spectra.read_raw(folder / "ac.raw")
    ac_gain = spectra.interpolate(ac["frequency"], ac["ac_gain"], F_RF)
    report.append(("baw_gain_db", spectra.db(ac_gain)))
    report.append(("s11_db", spectra.db(spectra.interpolate(ac["frequency"], ac["ac_s11"], F_RF))))
    report.append(("baw_peak_mhz", 1e-6 * ac["frequency"][ac["ac_gain"].argmax()]))

    # BAW AND DIVIDER, TRANSIENT AT A FINE STEP AGAINST .AC OF THE SAME CIRCUIT
    front_ac = spectra.read_raw(folder / "front_end_ac.raw")
    front_ac_gain = spectra.interpolate(front_ac["frequency"], front_ac["ac_gain"], F_RF)
    t, front = read_wrdata(folder / "front_end.txt", ["v(xmix.rf_gate)", "v(emf)"])
    gate = spectra.tone_amplitude(t, front["v(xmix.rf_gate)"], F_RF, *SETTLED)
    source = spectra.tone_amplitude(t, front["v(emf)"], F_RF, *SETTLED)
    report.append(("baw_tran_error_db", spectra.db(gate / (source / 2)) - spectra.db(front_ac_gain)))

    # CHAIN AT -50 DBM AND WITH NO INPUT
    strong = chain_figures(folder, "chain50")
    t, idle = read_wrdata(folder / "pedestal.txt", ["v(det)"])
    pedestal = value_at(t, idle["v(det)"], tick(64)) - value_at(t, idle["v(det)"], tick(52))
    report.append(("mixer_if_mv_50", 1e3 * strong["mixer"]))
    report.append(("mixer_conv_db", spectra.db(strong["mixer"] / strong["gate"])))
    report.append(("det_in_mv_50", 1e3 * strong["amplitude"]))
    report.append(("port_to_det_db_50", spectra.db(strong["amplitude"] / sensitivity.port_amplitude(P_DBM))))
    report.append(("step_mv_50", 1e3 * strong["step"]))
    report.append(("pedestal_mv", 1e3 * pedestal))

    # SMALL-SIGNAL CONVERSION GAIN AND DETECTOR LAW
    weak = chain_figures(folder, "chain_low")
    gain = weak["amplitude"] / sensitivity.port_amplitude(P_LOW_DBM)
    gate_to_det = weak["amplitude"] / weak["gate"]
    k = 2 * (weak["step"] - pedestal) / weak["amplitude"] ** 2
    report.append(("det_in_mv_low", 1e3 * weak["amplitude"]))
    report.append(("step_mv_low", 1e3 * weak["step"]))
    report.append(("port_to_det_db", spectra.db(gain)))
    report.append(("gate_to_det_db", spectra.db(gate_to_det)))
    report.append(("k_per_v", k))

    # NOISE AT THE DETECTOR INPUT AND THE MIXER OUTPUT
    detector_in = spectra.read_noise(folder / "noise_det.raw")
    mixer_out = spectra.read_noise(folder / "noise_mix.raw")
    for label, plot in (("det", detector_in), ("mix", mixer_out)):
        groups = spectra.group_density(plot, GROUPS, *BAND)
        for name, _ in GROUPS:
            report.append((f"noise_{name}_{label}_nv", 1e9 * groups[name]))
    n_if = spectra.band_density(detector_in["frequency"], detector_in["onoise_spectrum"], *BAND) ** 2
    mixer_nv = 1e9 * spectra.band_density(mixer_out["frequency"], mixer_out["onoise_spectrum"], *BAND)
    report.append(("mixer_out_noise_nv", mixer_nv))
    report.append(("mixer_noise_over_budget_db", spectra.db(mixer_nv / MIXER_BUDGET_NV)))

    # RF-BAND NOISE AT THE GATE, FOLDED FROM BOTH SIDEBANDS
    gate_noise = spectra.read_noise(folder / "noise_gate.raw")
    sidebands = [spectra.interpolate(gate_noise["frequency"], gate_noise["onoise_spectrum"], f) ** 2
                 for f in (F_LO - F_IF, F_LO + F_IF)]
    n_rf = sum(sidebands) * gate_to_det ** 2
    n0 = n_if + n_rf
    report.append(("gate_noise_nv", 1e9 * sidebands[1] ** 0.5))
    report.append(("noise_rf_folded_det_nv", 1e9 * n_rf ** 0.5))
    report.append(("noise_det_total_nv", 1e9 * n0 ** 0.5))

    # NOISE BANDWIDTHS AND DETECTOR NOISE
    wide = spectra.read_noise(folder / "noise_det_wide.raw")
    b_if = spectra.noise_bandwidth(wide["frequency"], wide["onoise_spectrum"], n_if)
    out = spectra.read_noise(folder / "noise_out.raw")
    channel = spectra.group_spectrum(out, GROUPS, "detector", kind="id")
    b_v = spectra.noise_bandwidth(out["frequency"], channel, channel[0] ** 2)
    detector_v2 = spectra.integrate_density(out["frequency"], spectra.group_spectrum(out, GROUPS, "detector"))
    report.append(("b_if_mhz", 1e-6 * b_if))
    report.append(("b_v_khz", 1e-3 * b_v))
    report.append(("det_noise_uv", 1e6 * detector_v2 ** 0.5))

    # ESTIMATE
    report.append(("sensitivity_dbm", sensitivity.sensitivity_dbm(gain, k, n0, b_if, b_v, detector_v2)))
    return report


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "--windowed":
        sys.exit(windowed(*sys.argv[2:]))
    sys.exit(main())

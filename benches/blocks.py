"""Short runs of single blocks at the corner that signoff sets, each in its own folder, for the model's fit."""
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import noise  # noqa: E402
from measure import ngshared, trim  # noqa: E402
from measure.waves import read_wrdata, value_at  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
F_RF = 400e6
F_IF_TEST = 20e6
TEMPERATURES = (0.0, 27.0, 70.0)
SOURCE_OHM = 25e3  # about the mixer's load resistor, as seen by the IF amplifier

# Conversion run: after the enable the LO settles with a time constant near 75 ns, so it is read from 600 ns
CONVERSION_STOP = 900e-9
CONVERSION_START = 600e-9
CONVERSION_EMF = 4e-3  # about 2 mV at rf_in, a small signal at the RF gate

# IF amplifier and detector run: amplitudes at the source, differential peak, each held LEVEL_HOLD.
IF_LEVELS = (0.0, 1e-3, 2e-3, 4e-3, 8e-3, 14e-3, 20e-3, 28e-3, 40e-3)
LEVEL_HOLD = 1.5e-6
FALL_HOLD = 1.0e-6
EMPTY_HOLD = 1.5e-6
SLICER_NOMINAL_CM = 0.55


class BlockError(RuntimeError):
    pass


def run_batch(folder, name, text):
    """Writes a deck into folder and runs it with ngspice -b; returns what it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    ngshared.write_spiceinit(folder, "set numdgt=10")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = ngshared.failed_lines(log)
    if result.returncode != 0 or failed:
        raise BlockError(f"ngspice failed on {deck}: {failed[0] if failed else result.returncode}")
    return result.stdout


def includes(header, netlist, kit=False):
    lines = [f".include {header}", f".include {netlist}", f".include {ROOT}/benches/models.spice"]
    if kit:
        lines.append(f".include {trim.KIT_CELLS}")
    return "\n".join(lines)


def trim_sources(code, vdd):
    return "\n".join(f"vt{bit} t{bit}_src 0 {vdd * ((code >> bit) & 1)}\nrt{bit} t{bit}_src trim{bit} 1k"
                     for bit in range(5))


# RING
def ring(folder, header, netlist, vdd, temperature):
    """Every code at the corner, then the code whose IF lies closest to 20 MHz at two further temperatures."""
    folder.mkdir(parents=True, exist_ok=True)
    text = trim.run_trim(folder, header, netlist)
    (folder / "codes.txt").write_text(text)
    code = trim.code_if20(text, vdd)

    base = trim.trim_deck(header, netlist)
    for old in ("let code = 0\n", "while code < 32\n", ".control\n"):
        if base.count(old) != 1:
            raise BlockError(f"the trim deck no longer holds one '{old.strip()}'")
    further = [t for t in TEMPERATURES if abs(t - temperature) > 1][:2]
    lines = [f"corner_temp = {temperature}", f"code = {code}"]
    for index, temp in enumerate(further):
        deck = (base.replace("let code = 0\n", f"let code = {code}\n")
                .replace("while code < 32\n", f"while code < {code + 1}\n")
                .replace(".control\n", f".control\noption temp={temp:g}\n"))
        printed = run_batch(folder, f"drift{index}", deck)
        match = re.search(rf"(?m)^lo_mhz_{code:02d}\s*=\s*(\S+)", printed)
        if not match:
            raise BlockError(f"the drift run at {temp:g} C printed no LO for code {code}")
        lines.append(f"lo_mhz_at_{temp:g}c = {match[1]}")
    (folder / "drift.txt").write_text("\n".join(lines) + "\n")
    return code


# MIXER CONVERSION WITH THE RING AS LO
def conversion_deck(header, netlist, vdd, code):
    return f"""mixer conversion gain with the ring as LO
{includes(header, netlist)}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias 0 ibias 1u
xbias ibias vbn vdd 0 wurx_bias

* RF SOURCE
* 50 ohm straight into rf_in, without the BAW, so no ring-up is needed. The gain is taken from the
* RF gate.
vrf emf 0 dc 0 sin(0 {CONVERSION_EMF:.4e} {F_RF:.6e})
rport emf rf_in 50
rleak rf_in 0 1g

* CONTROLS
ven en_src 0 pwl(0 0 2n 0 2.2n {vdd})
ren en_src en 1k
cw_en en 0 30f
vr r_src 0 0
rr r_src rst 1k
cw_r rst 0 10f
{trim_sources(code, vdd)}

* RING, MIXER AND ITS IF AMPLIFIER LOAD
xring en trim4 trim3 trim2 trim1 trim0 vbn lo vdd 0 wurx_ring
cw_lo lo 0 10f
xmix rf_in lo en vbn if_sig if_ref vdd 0 wurx_mixer
xifamp if_sig if_ref en rst rst rst vbn if_p if_n vdd 0 wurx_ifamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lo) v(xmix.rf_gate) v(if_sig) v(if_ref)
tran 20p {CONVERSION_STOP:.4e} 0 50p
wrdata conversion.txt v(lo) v(xmix.rf_gate) v(if_sig) v(if_ref)
shell python3 {ROOT}/measure/cputime.py
.endc
.end
"""


def mixer(folder, header, netlist, vdd, code):
    run_batch(folder, "conversion", conversion_deck(header, netlist, vdd, code))


# IF AMPLIFIER WITH THE DETECTOR AS LOAD
def level_wave(levels=IF_LEVELS, hold=LEVEL_HOLD, fall=FALL_HOLD, edge=20e-9):
    """Amplitude steps, then zero for the fall; the IF amplifier's gain is tested while it is held."""
    points = ["0 0"]
    time = 0.0
    for level in levels:
        points += [f"{time + edge:.6e} {level:.6e}", f"{time + hold:.6e} {level:.6e}"]
        time += hold
    points += [f"{time + edge:.6e} 0", f"{time + fall:.6e} 0"]
    return " ".join(points)


def if_detector_deck(header, netlist, vdd):
    levels_stop = len(IF_LEVELS) * LEVEL_HOLD
    empty_at = levels_stop + FALL_HOLD
    stop = empty_at + EMPTY_HOLD
    return f"""IF amplifier .ac and large-signal transfer, detector law, fall and emptying
{includes(header, netlist)}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias 0 ibias 1u
xbias ibias vbn vdd 0 wurx_bias

* IF SOURCE
* Differential, through about the mixer's output resistance. The .ac drive sits in series with
* the transient one.
vamp amp 0 pwl({level_wave()})
bsp sp_t 0 v = {vdd - 0.2:.3f} + v(amp)/2*sin(2*3.141592653589793*{F_IF_TEST:.4e}*time)
bsn sn_t 0 v = {vdd - 0.2:.3f} - v(amp)/2*sin(2*3.141592653589793*{F_IF_TEST:.4e}*time)
vacp sp sp_t dc 0 ac 0.5
vacn sn sn_t dc 0 ac 0.5 180
rsp sp in_p {SOURCE_OHM:g}
rsn sn in_n {SOURCE_OHM:g}
cin_p in_p 0 25f
cin_n in_n 0 25f

* CONTROLS
* en and the resets are held for .ac. In the transient en_ed falls once the levels are done.
ven en_src 0 dc {vdd}
ren en_src en 1k
vr r_src 0 0
rr r_src rst 1k
ved ed_src 0 dc {vdd} pwl(0 {vdd} {empty_at:.6e} {vdd} {empty_at + 200e-12:.6e} 0)
red ed_src en_ed 1k
vrn rn_src 0 {vdd}
rrn rn_src rst_n 1k
cw_en en 0 30f
cw_r rst 0 10f
cw_ed en_ed 0 15f
cw_rn rst_n 0 15f

* IF AMPLIFIER AND DETECTOR
xifamp in_p in_n en rst rst rst vbn out_p out_n vdd 0 wurx_ifamp
xdet out_p out_n en_ed rst_n vbn det vdd 0 wurx_envdet

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
ac dec 40 10e3 1e9
let if_gain = mag(v(out_p) - v(out_n))/mag(v(in_p) - v(in_n))
write ifamp_ac.raw if_gain
save v(in_p) v(in_n) v(out_p) v(out_n) v(det)
tran 0.5n {stop:.6e} 0 0.5n
wrdata ifamp_tran.txt v(in_p) v(in_n) v(out_p) v(out_n) v(det)
shell python3 {ROOT}/measure/cputime.py
.endc
.end
"""


def if_detector(folder, header, netlist, vdd):
    run_batch(folder, "if_detector", if_detector_deck(header, netlist, vdd))
    levels_stop = len(IF_LEVELS) * LEVEL_HOLD
    lines = [f"level_hold_s = {LEVEL_HOLD}", f"fall_start_s = {levels_stop}",
             f"empty_start_s = {levels_stop + FALL_HOLD}", f"if_test_hz = {F_IF_TEST}"]
    lines += [f"level_{index} = {level}" for index, level in enumerate(IF_LEVELS)]
    (folder / "timing.txt").write_text("\n".join(lines) + "\n")


# SLICER
def slicer(folder, header, netlist, detector_level):
    """slicer.sp's bisection at the design common mode and at the detector's quiescent level."""
    deck = trim.trim_deck(header, netlist, deck=ROOT / "benches/slicer.sp")
    tags = re.compile(r"(?m)^set tags = \(.*\)$")
    levels = re.compile(r"(?m)^set levels = \(.*\)$")
    if len(tags.findall(deck)) != 1 or len(levels.findall(deck)) != 1:
        raise BlockError("the slicer deck no longer holds one list of tags and of levels")
    deck = tags.sub("set tags = ( nominal detector )", deck)
    deck = levels.sub(f"set levels = ( {SLICER_NOMINAL_CM} {detector_level:.4f} )", deck)
    text = run_batch(folder, "slicer", deck)
    (folder / "slicer.txt").write_text(text)


# BAW, MIXER NOISE AND CHAIN NOISE
def small_signal(folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    run_batch(folder, "small_signal", noise.small_signal_deck(header, netlist, vdd)
              .replace("rusage totalcputime", f"shell python3 {ROOT}/measure/cputime.py"))


def detector_quiescent(folder):
    """Detector output with no input, from the last point of the first level of the IF run."""
    t, wave = read_wrdata(folder / "ifamp_tran.txt", ["v(det)"])
    level = value_at(t, wave["v(det)"], LEVEL_HOLD * 0.98)
    if not 0.02 < level < 1.5:
        raise BlockError(f"the detector's quiescent level reads {level:.3f} V")
    return level


def cpu_of(folder):
    """Sum of the cpu_s lines that the block's decks printed."""
    total = 0.0
    for log in sorted(folder.glob("*.log")):
        values = re.findall(r"(?m)^cpu_s = (\S+)", log.read_text())
        if not values:
            raise BlockError(f"{log} printed no cpu_s")
        total += float(values[-1])
    return total


def run_all(folder):
    """Every block run at this corner; returns the CPU seconds of each block."""
    folder = pathlib.Path(folder)
    vdd = float(ngshared.environment("SIGNOFF_VDD"))
    temperature = float(ngshared.environment("SIGNOFF_TEMP"))
    header, netlist = ngshared.environment("SIGNOFF_HEADER"), ngshared.environment("SIGNOFF_NETLIST")

    code = ring(folder / "ring", header, netlist, vdd, temperature)
    mixer(folder / "mixer", header, netlist, vdd, code)
    if_detector(folder / "ifamp", header, netlist, vdd)
    slicer(folder / "slicer", header, netlist, detector_quiescent(folder / "ifamp"))
    small_signal(folder / "noise", header, netlist, vdd)
    (folder / "corner.txt").write_text(f"vdd = {vdd}\ntemp = {temperature}\n")
    return {name: cpu_of(folder / name) for name in ("ring", "mixer", "ifamp", "slicer", "noise")}


if __name__ == "__main__":
    cpu = run_all(pathlib.Path(ngshared.environment("SIGNOFF_DIR")))
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")

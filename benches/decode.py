"""Chain bench: the whole receiver at transistor level from reset, the sequencer's RTL in d_cosim."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import bits, ngshared, power  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TICK = bits.TICK
FIRST_TICK = -50e-9  # ref_clk rises at 50 ns, and that edge starts tick 1
# The carrier is keyed from tick 42, six ticks before en_lo, and goes off at the signal sample (tick 64),
# because nothing after that tick reads the RF. Keyed from tick 30, decode50 read the same '1' steps
# within 0.2% at every corner, and the 20 ps step under the carrier cost a quarter more CPU.
CARRIER_ON, CARRIER_OFF = 42, 64
SAMPLE_END = 64.5  # smp_sig low, with its buffer, and the signal held
LAST_READ = 70  # data updated at tick 67, read half a tick later
READ_TICK = 65.5  # both samples held, before clk_slice
F_RF = 400e6
# Power is averaged over the first bit, a '1', for the chain and the gate-level sequencer alike.
# The gate-level run costs about 9 CPU-minutes a bit, so it covers that bit and no more.
POWER_FRAMES = 1


def tick_time(frame, tick):
    return FIRST_TICK + (frame * bits.TICKS_PER_BIT + tick) * TICK


def carrier_spans(pattern, on=CARRIER_ON, off=CARRIER_OFF):
    """Start and stop times of the carrier for each '1', ticks counted from its own frame.

    Spans that touch or overlap, as whole bits in a row do, are joined into one.
    """
    spans = []
    for frame, bit in enumerate(pattern):
        if not bit:
            continue
        start, stop = tick_time(frame, on), tick_time(frame, off)
        if spans and start <= spans[-1][1]:
            spans[-1] = (spans[-1][0], max(stop, spans[-1][1]))
        else:
            spans.append((start, stop))
    return spans


def fine_until(start, stop, frames):
    """End of the fine step for one carrier span: the last signal sample that the span reaches, or its ring-down."""
    samples = [tick_time(frame, SAMPLE_END) for frame in range(frames) if start < tick_time(frame, 58) < stop]
    return min(stop + 2 * TICK, max(samples, default=stop + 2 * TICK))


def power_span():
    """The span that both power shares average over: the first POWER_FRAMES bits, from the first ref_clk edge."""
    return tick_time(0, 0) + 50e-9, tick_time(POWER_FRAMES, 0)


def stop_time(frames):
    """After the last frame's data is read, and never inside the span that power averages over."""
    return max(tick_time(frames - 1, LAST_READ), power_span()[1])


def carrier_key(spans, edge=2e-9):
    points = ["0 0"]
    for start, stop in spans:
        points += [f"{start:.6e} 0", f"{start + edge:.6e} 1", f"{stop:.6e} 1", f"{stop + edge:.6e} 0"]
    return " ".join(points)


def trim_levels(code):
    return {f"trim{index}": ((code >> index) & 1) for index in range(5)}


def rtl_sequencer(vvp, vdd):
    return f"""* SEQUENCER RTL
.model to_logic adc_bridge(in_low={vdd / 2 - 1e-3:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=200p t_fall=200p)
.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"]
abridge_in [seq_clk seq_rst_n test q] [d_clk d_rst_n d_test d_q] to_logic
aseq [d_clk d_rst_n d_test d_q] [d_en_fe d_en_ed d_en_lo d_rst1 d_rst2 d_rst3 d_base d_sig d_slice d_data d_strobe d_wake]
+ sequencer
abridge_out [d_en_fe d_en_ed d_en_lo d_rst1 d_rst2 d_rst3 d_base d_sig d_slice d_data d_strobe d_wake]
+ [seq_en_fe seq_en_ed seq_en_lo seq_rst_if1 seq_rst_if2 seq_rst_if3 seq_smp_base seq_smp_sig seq_clk_slice data data_strobe wake]
+ to_analog
"""


def gate_sequencer(gates, vdd):
    ports = re.search(r"(?im)^\.subckt\s+wurx_seq_gates\s+(.*)$", gates.read_text())[1].split()
    names = {"ref_clk": "seq_clk", "rst_n": "seq_rst_n", "en_fe": "seq_en_fe", "en_ed": "seq_en_ed",
             "en_lo": "seq_en_lo", "rst_if1": "seq_rst_if1", "rst_if2": "seq_rst_if2", "rst_if3": "seq_rst_if3",
             "smp_base": "seq_smp_base", "smp_sig": "seq_smp_sig", "clk_slice": "seq_clk_slice",
             "vdd": "vlogic", "vss": "0"}
    nodes = " ".join(names.get(port, port) for port in ports)
    return f"""* SEQUENCER GATES
* The logic has its own rail, so its share of the power is read apart.
.include {gates}
vlogic vlogic 0 {vdd}
xseq {nodes} wurx_seq_gates
"""


def chain_deck(header, netlist, vvp, vdd, p_dbm, code, pattern, table, spans, phase_deg=0.0, gates=None):
    stop = stop_time(len(pattern))
    trims = "\n".join(f"v{name} {name}_src 0 {level * vdd}\nr{name} {name}_src {name} 1k"
                      for name, level in trim_levels(code).items())
    emf = 2 * (100 * 1e-3 * 10 ** (p_dbm / 10)) ** 0.5
    sequencer = gate_sequencer(gates, vdd) if gates else rtl_sequencer(vvp, vdd)
    supplies = "i(vsup) i(vlogic)" if gates else "i(vsup)"
    return f"""decode chain
.include {header}
.include {netlist}
.include {KIT_CELLS}
.include {ROOT}/benches/models.spice
.include {ROOT}/spice/wurx_top.spice

* SUPPLIES
vsup vdd 0 {vdd}
vbs vbias_rail 0 {vdd}
ib vbias_rail ibias 1u

* REFERENCE, RESET AND TRIM
vclk clk_src 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk clk_src ref_clk 100
vrst rst_src 0 pwl(0 0 25n 0 25.2n {vdd})
rrst rst_src rst_n 100
{trims}
vtest test 0 0

* RF PORT
vkey key 0 pwl({carrier_key(spans)})
bemf emf 0 v = {emf:.6e} * v(key) * sin(2*3.141592653589793*{F_RF:.6e}*time + {phase_deg:.3f}*3.141592653589793/180)
xport emf port wurx_port
xbaw port rf_in wurx_baw
rleak rf_in 0 1g

* RECEIVER
xtop rf_in ibias ref_clk rst_n trim4 trim3 trim2 trim1 trim0 seq_clk seq_rst_n
+ seq_en_fe seq_en_ed seq_en_lo seq_rst_if1 seq_rst_if2 seq_rst_if3 seq_smp_base seq_smp_sig seq_clk_slice q vdd 0
+ wurx_top

{sequencer}
cl_data data 0 5f
cl_strobe data_strobe 0 5f
cl_wake wake 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(data_strobe) {supplies} v(xtop.det) v(xtop.sig) v(xtop.base) v(q)
tran 1n {stop:.6e} 0 1n
wrdata {table} v(data) v(data_strobe) {supplies} v(xtop.det) v(xtop.sig) v(xtop.base) v(q)
.endc
.end
"""


def gates_deck(header, gates, vdd, pattern, table):
    stop = stop_time(len(pattern))
    ports = re.search(r"(?im)^\.subckt\s+wurx_seq_gates\s+(.*)$", gates.read_text())[1].split()
    q_points = ["0 0"]
    for frame, bit in enumerate(pattern):
        edge = tick_time(frame, 66) + 20e-9
        q_points += [f"{edge:.6e} {q_points[-1].split()[1]}", f"{edge + 200e-12:.6e} {bit * vdd}"]
    loads = "\n".join(f"xload_{name} {name} 0 0 vload vload nc_{name} sky130_fd_sc_hd__buf_2"
                       for name in ports if name not in ("ref_clk", "rst_n", "test", "q", "vdd", "vss"))
    return f"""decode sequencer gates
.include {header}
.include {KIT_CELLS}
.include {gates}

* SUPPLIES
* Only vlogic is counted. The buffers at the inputs and the loads run from their own rails,
* because the chain run already counts the buffers of the macro.
vlogic vdd 0 {vdd}
vload vload 0 {vdd}

* INPUTS, THROUGH KIT BUFFERS AS IN THE MACRO
vclk clk_src 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
xclk clk_src 0 0 vload vload ref_clk sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 0 25n 0 25.2n {vdd})
xrst rst_src 0 0 vload vload rst_n sky130_fd_sc_hd__buf_2
vtest test 0 0
vq q_src 0 pwl({" ".join(q_points)})
rq q_src q 1k

* SEQUENCER AND ITS LOADS
xseq {" ".join(ports[:-2])} vdd 0 wurx_seq_gates
{loads}

* KLU takes two thirds of the time of the default solver on these 3,000 transistors, on the same steps.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vlogic) v(data) v(data_strobe)
tran 1n {stop:.6e} 0 2n
wrdata {table} i(vlogic) v(data) v(data_strobe)
.endc
.end
"""


def run_shared(deck, windows):
    from measure.ngshared import Shared
    simulator = Shared(windows)
    log = simulator.run(deck)
    return simulator.cpu_seconds, log


def trim_search(folder, header, netlist, vdd):
    """Runs the trim sweep at this corner and returns the code whose IF lies closest to 20 MHz, and its LO."""
    from measure import trim
    start = ngshared.children_cpu()
    text = trim.run_trim(folder, header, netlist)
    code = trim.code_if20(text, vdd)
    lo_mhz = trim.read_codes(text)[code][0]
    return code, lo_mhz, ngshared.children_cpu() - start


def start_gates(folder, header, vdd, pattern):
    """Second run: the gate-level sequencer at transistor level over the first frames, loaded as in the chain.

    Its q follows the bits that are sent, so it needs nothing from the chain and runs beside it.
    """
    table = folder / "gates.txt"
    deck = folder / "gates.sp"
    deck.write_text(gates_deck(header, ROOT / "build/gates/wurx_seq_gates.spice", vdd, pattern, table))
    with open(folder / "gates.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", str(deck)], stdout=log, stderr=subprocess.STDOUT, cwd=folder)


def finish_gates(process, folder, vdd, frames):
    """Waits for the gate-level run and returns the logic's power, the bits it read and its own CPU time."""
    # wait4 gives this child's own CPU time. A difference of children_cpu() would also take in
    # whatever else finished in the meantime.
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "gates.log").read_text()
    if process.returncode != 0 or ngshared.failed_lines(log):
        raise SystemExit(f"the gate-level run failed, see {folder / 'gates.log'}")
    t, waves = read_wrdata(folder / "gates.txt", ["i(vlogic)", "v(data)", "v(data_strobe)"])
    logic_uw = 1e6 * power.average_power(t, -waves["i(vlogic)"], vdd, 0.0, *power_span())
    gate_bits = bits.received(t, waves["v(data)"], waves["v(data_strobe)"], range(frames), FIRST_TICK, vdd)
    return logic_uw, gate_bits, usage.ru_utime + usage.ru_stime


def stop_gates(process):
    if process is not None and process.poll() is None:
        process.kill()
        process.wait()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pin-dbm", type=float, required=True)
    choice = parser.add_mutually_exclusive_group(required=True)
    choice.add_argument("--code", type=int)
    choice.add_argument("--search", action="store_true", help="trim search at this corner first")
    parser.add_argument("--pattern", default="110")
    parser.add_argument("--idle-bits", type=int, default=0, help="idle bits sent ahead of the pattern")
    parser.add_argument("--step-ps", type=float, default=20.0)
    parser.add_argument("--carrier-on", type=int, default=CARRIER_ON, help="tick of each '1' frame")
    parser.add_argument("--carrier-off", type=int, default=CARRIER_OFF, help="tick of each '1' frame")
    parser.add_argument("--phase-deg", type=float, default=0.0, help="carrier phase")
    parser.add_argument("--power", action="store_true", help="add the gate-level sequencer run and print power_uw")
    parser.add_argument("--gates-in-chain", action="store_true",
                        help="the gate-level sequencer at transistor level inside the chain run, in place of d_cosim")
    args = parser.parse_args(argv)

    folder = pathlib.Path(ngshared.environment("SIGNOFF_DIR"))
    header = ngshared.environment("SIGNOFF_HEADER")
    netlist = ngshared.environment("SIGNOFF_NETLIST")
    vdd = float(ngshared.environment("SIGNOFF_VDD"))
    sent = [int(bit) for bit in args.pattern]
    pattern = [0] * args.idle_bits + sent
    os.chdir(folder)
    ngshared.write_spiceinit(folder)

    # GATE-LEVEL SEQUENCER, BESIDE THE TRIM SEARCH AND THE CHAIN
    gate_run = None
    if args.power and not args.gates_in_chain:
        gate_run = start_gates(folder, header, vdd, pattern[:POWER_FRAMES])
    try:
        return decode(args, folder, header, netlist, vdd, sent, pattern, gate_run)
    finally:
        stop_gates(gate_run)


def decode(args, folder, header, netlist, vdd, sent, pattern, gate_run):
    cpu = 0.0

    # TRIM CODE
    code = args.code
    if args.search:
        code, lo_mhz, cpu_trim = trim_search(folder, header, netlist, vdd)
        cpu += cpu_trim
        print(f"lo_mhz = {lo_mhz:.3f}")
        print(f"if_mhz = {abs(lo_mhz - F_RF / 1e6):.3f}")
    print(f"code = {code}")

    # CHAIN, SEQUENCER IN D_COSIM
    vvp = folder / "wurx_seq.vvp"
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(ROOT / "build/rtl/wurx_seq_cosim.vvp")
    table = folder / "chain.txt"
    deck = folder / "chain.sp"
    gates = ROOT / "build/gates/wurx_seq_gates.spice" if args.gates_in_chain else None
    spans = carrier_spans(pattern, args.carrier_on, args.carrier_off)
    deck.write_text(chain_deck(header, netlist, "./wurx_seq.vvp", vdd, args.pin_dbm, code, pattern, table, spans,
                               args.phase_deg, gates))

    # The BAW's resonance needs the fine step wherever the carrier is on or ringing down.
    # A carrier that runs past the bit's sampling (full-bit keying) needs the fine step only up to clk_slice.
    windows = [(start - 5e-9, fine_until(start, stop, len(pattern)), args.step_ps * 1e-12) for start, stop in spans]
    cpu_chain, log = run_shared(deck, windows)
    cpu += cpu_chain
    (folder / "chain.log").write_text(log)

    names = ["v(data)", "v(data_strobe)", "i(vsup)", "v(xtop.det)", "v(xtop.sig)", "v(xtop.base)"]
    t, waves = read_wrdata(table, names + (["i(vlogic)"] if gates else []))
    got = bits.received(t, waves["v(data)"], waves["v(data_strobe)"], range(len(pattern)), FIRST_TICK, vdd)
    print(f"received = {''.join(map(str, got))}")
    for frame in range(len(pattern)):
        print(f"frame{frame}_sig_base_mv = {1e3 * bits_value(t, waves, frame):.3f}")
    print(f"bits_correct = {bits.bits_correct(sent, got[args.idle_bits:])}")
    span = power_span()
    chain_uw = 1e6 * power.average_power(t, -waves["i(vsup)"], vdd, 1e-6, *span)
    print(f"chain_power_uw = {chain_uw:.3f}")
    if gates:
        logic_uw = 1e6 * power.average_power(t, -waves["i(vlogic)"], vdd, 0.0, *span)
        print(f"logic_power_uw = {logic_uw:.3f}")
        print(f"power_uw = {chain_uw + logic_uw:.3f}")

    # GATE-LEVEL SEQUENCER
    if gate_run is not None:
        logic_uw, gate_bits, cpu_gates = finish_gates(gate_run, folder, vdd, POWER_FRAMES)
        cpu += cpu_gates
        print(f"logic_power_uw = {logic_uw:.3f}")
        print(f"gates_match_rtl = {int(gate_bits == got[:POWER_FRAMES])}")
        print(f"power_uw = {chain_uw + logic_uw:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0



def bits_value(t, waves, frame):
    from measure.waves import value_at
    when = tick_time(frame, READ_TICK)
    return value_at(t, waves["v(xtop.sig)"], when) - value_at(t, waves["v(xtop.base)"], when)


if __name__ == "__main__":
    sys.exit(main())

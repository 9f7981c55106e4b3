"""Full-bit carrier on the whole chain at tt: eight carrier phases, and the transmitter leading and lagging by 2.5 us."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
FRAME = 2  # the '1' after two idle bits
PHASES = [45.0 * index for index in range(8)]
SHIFT_TICKS = 25


def cases():
    listed = [(f"phase{int(phase):03d}", 0, 100, phase) for phase in PHASES]
    listed.append(("lead", -SHIFT_TICKS, 100 - SHIFT_TICKS, 0.0))
    listed.append(("lag", SHIFT_TICKS, 100 + SHIFT_TICKS, 0.0))
    return listed


def run_case(out, environment, code, pin_dbm, name, on, off, phase):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "benches/decode.py"), "--pin-dbm", str(pin_dbm), "--code", str(code), "--idle-bits", "2",
               "--pattern", "1", "--carrier-on", str(on), "--carrier-off", str(off), "--phase-deg", str(phase)]
    result = subprocess.run(command, capture_output=True, text=True, env={**environment, "SIGNOFF_DIR": str(folder)})
    (folder / "result.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"case {name} failed, see {folder / 'result.txt'}")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    return name, float(figures[f"frame{FRAME}_sig_base_mv"]), int(figures["bits_correct"]), float(figures["cpu_s"])


def spread_db(steps):
    if min(steps) <= 0:
        raise ValueError(f"a step is not positive: {steps}")
    return 20 * math.log10(max(steps) / min(steps))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--pin-dbm", type=float, default=-55.0)
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)

    environment = dict(os.environ)
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda case: run_case(args.out.resolve(), environment, args.code, args.pin_dbm, *case),
                                cases()))

    for name, step, correct, cpu in results:
        print(f"{name}: step_mv = {step:.2f} bits_correct = {correct} cpu_s = {cpu:.0f}")
    phase_steps = [step for name, step, _, _ in results if name.startswith("phase")]
    every_step = [step for _, step, _, _ in results]
    print(f"phase_spread_db = {spread_db(phase_steps):.3f}")
    print(f"spread_with_lead_lag_db = {spread_db(every_step):.3f}")
    print(f"cpu_s = {sum(cpu for *_, cpu in results):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Wake word on the whole chain at tt with the transmitter's bit edges at tick 60 of the frame."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
EDGE_TICK = 60
CHUNK = 4
WORD = re.compile(r"WAKE_WORD\s*=\s*16'([hb])([0-9a-fA-F_]+)")


def wake_word(rtl):
    match = WORD.search(rtl.read_text())
    if not match:
        raise SystemExit(f"no 16-bit WAKE_WORD in {rtl}")
    base = 16 if match.group(1) == "h" else 2
    value = int(match.group(2).replace("_", ""), base)
    return [(value >> (15 - index)) & 1 for index in range(16)]


def chunks(word):
    """Each run sends one bit before its chunk, which sets the BAW and detector as the word would, and one
    idle bit after it, because the bit sent in frame k is read in the window of frame k + 1."""
    listed = []
    for first in range(0, len(word), CHUNK):
        context = word[first - 1] if first else 0
        listed.append((first, [context] + word[first:first + CHUNK] + [0]))
    return listed


def run_chunk(out, environment, code, pin_dbm, first, pattern):
    folder = out / f"bits{first:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "benches/decode.py"), "--pin-dbm", str(pin_dbm), "--code", str(code), "--idle-bits", "2",
               "--pattern", "".join(map(str, pattern)), "--carrier-on", str(EDGE_TICK),
               "--carrier-off", str(EDGE_TICK + 100)]
    result = subprocess.run(command, capture_output=True, text=True, env={**environment, "SIGNOFF_DIR": str(folder)})
    (folder / "result.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"chunk at bit {first} failed, see {folder / 'result.txt'}")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    received = [int(bit) for bit in figures["received"]]
    idle = len(received) - len(pattern)
    # Bit i of the chunk is read in frame i + 2 of the pattern: after the idle bits and the context bit.
    read = received[idle + 2: idle + 2 + CHUNK]
    steps = [float(figures[f"frame{idle + 2 + index}_sig_base_mv"]) for index in range(CHUNK)]
    return first, read, steps, float(figures["cpu_s"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--pin-dbm", type=float, default=-55.0)
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)

    word = wake_word(ROOT / "rtl/wurx_seq.sv")
    environment = dict(os.environ)
    with ThreadPoolExecutor(args.workers) as pool:
        results = sorted(pool.map(lambda chunk: run_chunk(args.out.resolve(), environment, args.code, args.pin_dbm,
                                                          *chunk), chunks(word)))

    read = [bit for _, bits, _, _ in results for bit in bits]
    steps = [step for _, _, chunk_steps, _ in results for step in chunk_steps]
    print(f"sent = {''.join(map(str, word))}")
    print(f"read = {''.join(map(str, read))}")
    for index, (sent, got, step) in enumerate(zip(word, read, steps)):
        print(f"bit{index:02d}: sent {sent} read {got} sig_base_mv = {step:.1f}")
    print(f"bits_differing = {sum(a != b for a, b in zip(word, read))}")
    print(f"word_matches = {int(read == word)}")
    print(f"cpu_s = {sum(cpu for *_, cpu in results):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

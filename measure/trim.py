"""Picks the ring's trim code from the trim testbench's printout, and runs that testbench inside a command bench."""
import math
import os
import pathlib
import re
import subprocess

from measure import ngshared

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/trim.sp"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CODES = 32
F_RF_MHZ = 400.0
IF_TARGET_MHZ = 20.0
FULL_SWING = 0.9  # of vdd, as the deck judges it
SEARCH_MEASURES = ("t_first", "t_second", "t_last")  # fail for a code that does not oscillate

FIGURE = re.compile(r"^(lo_mhz|swing_v)_(\d{2})\s*=\s*(\S+)$")
OWN_INCLUDE = re.compile(r"(?i)^\s*\.include\s+\S*\.\./spice/\S+\s*$")


class TrimError(ValueError):
    pass


# PRINTOUT
def read_codes(text):
    """LO frequency in MHz and swing in V of every code, from the lines lo_mhz_NN and swing_v_NN."""
    tables = {"lo_mhz": {}, "swing_v": {}}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(("lo_mhz_", "swing_v_")):
            continue
        match = FIGURE.match(line)
        if not match:
            raise TrimError(f"unreadable trim line: {line!r}")
        name, code, text_value = match[1], int(match[2]), match[3]
        try:
            value = float(text_value)
        except ValueError:
            raise TrimError(f"unreadable trim line: {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise TrimError(f"trim line out of range: {line!r}")
        if code >= CODES:
            raise TrimError(f"no trim code {code}: {line!r}")
        if code in tables[name]:
            raise TrimError(f"trim code {code} printed {name} twice")
        tables[name][code] = value

    for name, table in tables.items():
        missing = [code for code in range(CODES) if code not in table]
        if missing:
            raise TrimError(f"no {name} for trim codes {', '.join(map(str, missing))}")
    return {code: (tables["lo_mhz"][code], tables["swing_v"][code]) for code in range(CODES)}


def code_if20(text, vdd):
    """The full-swing code whose IF lies closest to 20 MHz on either side of the carrier; the lower code wins a tie."""
    if not vdd > 0:
        raise TrimError(f"vdd must be positive, not {vdd}")
    best, best_error = None, math.inf
    for code, (lo_mhz, swing_v) in read_codes(text).items():
        if swing_v <= FULL_SWING * vdd:
            continue
        error = abs(abs(lo_mhz - F_RF_MHZ) - IF_TARGET_MHZ)
        if error < best_error:
            best, best_error = code, error
    if best is None:
        raise TrimError(f"no trim code swings more than {FULL_SWING * vdd:.3f} V")
    return best


# DECK FOR A COMMAND BENCH
def trim_deck(header, netlist, deck=DECK, kit_cells=KIT_CELLS):
    """The trim testbench with signoff's header and cells in place of its own includes of the blocks."""
    lines = pathlib.Path(deck).read_text().splitlines()
    if len(lines) < 2:
        raise TrimError(f"{deck} holds no deck")
    body = [line for line in lines[1:] if not OWN_INCLUDE.match(line)]
    if len(body) == len(lines) - 1:
        raise TrimError(f"{deck} has no .include of ../spice to replace")
    includes = [f".include {path}" for path in (header, netlist, kit_cells)]
    body = [re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), line) for line in body]
    return "\n".join([lines[0], *includes, *body]) + "\n"


def run_trim(folder, header, netlist, deck=DECK):
    """Runs the trim testbench with ngspice -b in folder and returns what it printed."""
    folder = pathlib.Path(folder)
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            raise TrimError(f"no file {path}")
    deck_path = folder / "trim.sp"
    deck_path.write_text(trim_deck(header, netlist, deck))
    ngshared.write_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path = folder / "trim.log"
    log_path.write_text(log)
    errors = [line for line in ngshared.failed_lines(log)
              if not re.match(rf"(?i)^\s*error: measure\s+({'|'.join(SEARCH_MEASURES)})\s", line)]
    if result.returncode != 0 or errors:
        raise TrimError(f"the trim run failed, see {log_path}: {errors[0] if errors else result.returncode}")
    return result.stdout

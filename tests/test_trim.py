import pathlib

import pytest

from measure import trim

CASES = pathlib.Path(__file__).parent / "cases"


def printout(lo_mhz, swing_v):
    lines = ["t_first = 1.3e-07"]
    for code, (lo, swing) in enumerate(zip(lo_mhz, swing_v)):
        lines += [f"lo_mhz_{code:02d} = {lo}", f"swing_v_{code:02d} = {swing}"]
    return "\n".join(lines + ["codes_in_band = 3", "Total elapsed time (seconds) = 1.0"]) + "\n"


def linear(offset, step=6.0):
    return [offset + step * code for code in range(trim.CODES)]


FULL = [1.45] * trim.CODES


# CODE CHOICE
def test_code_above_the_carrier():
    # code 23 gives IF 19 MHz, code 17 gives IF 17 MHz below the carrier
    assert trim.code_if20(printout(linear(281), FULL), 1.4) == 23


def test_code_below_the_carrier():
    # code 17 gives IF 19 MHz below the carrier, code 23 gives IF 17 MHz above it
    assert trim.code_if20(printout(linear(279), FULL), 1.4) == 17


def test_equal_distance_takes_the_lower_code():
    assert trim.code_if20(printout(linear(280), FULL), 1.4) == 17


def test_code_that_does_not_swing_is_skipped():
    swing = list(FULL)
    assert trim.code_if20(printout(linear(281.5), swing), 1.4) == 23
    swing[23] = 1.2
    assert trim.code_if20(printout(linear(281.5), swing), 1.4) == 16


def test_full_swing_scales_with_vdd():
    swing = [1.30] * trim.CODES
    swing[16] = 1.40
    assert trim.code_if20(printout(linear(281.5), swing), 1.4) == 23
    assert trim.code_if20(printout(linear(281.5), swing), 1.5) == 16


def test_no_full_swing_code_fails():
    with pytest.raises(trim.TrimError, match="no trim code swings"):
        trim.code_if20(printout(linear(281), [0.0] * trim.CODES), 1.4)


def test_recorded_run_agrees_with_its_own_choice():
    text = (CASES / "trim_ff_hot_70c.txt").read_text()
    printed = int(next(line.split("=")[1] for line in text.splitlines() if line.startswith("code_if20")))
    assert trim.code_if20(text, 1.5) == printed == 5
    assert trim.read_codes(text)[5][0] == pytest.approx(382.736)


# GARBLED INPUT
def test_missing_code_fails():
    text = printout(linear(281), FULL).replace("lo_mhz_05 = 311.0\n", "")
    with pytest.raises(trim.TrimError, match="no lo_mhz for trim codes 5"):
        trim.code_if20(text, 1.4)


def test_empty_text_fails():
    with pytest.raises(trim.TrimError, match="no lo_mhz"):
        trim.code_if20("", 1.4)


@pytest.mark.parametrize("line", ["lo_mhz_05 = fast", "lo_mhz_05 = nan", "lo_mhz_5 = 311", "swing_v_05 = -0.1",
                                  "lo_mhz_32 = 311", "lo_mhz_05 311"])
def test_garbled_line_fails(line):
    text = printout(linear(281), FULL) + line + "\n"
    with pytest.raises(trim.TrimError):
        trim.read_codes(text)


def test_repeated_code_fails():
    text = printout(linear(281), FULL) + "lo_mhz_05 = 311\n"
    with pytest.raises(trim.TrimError, match="twice"):
        trim.read_codes(text)


# DECK
def test_deck_takes_header_and_cells_in_place_of_its_own_includes():
    deck = trim.trim_deck("/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0] == trim.DECK.read_text().splitlines()[0]
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", f".include {trim.KIT_CELLS}"]
    assert "../spice" not in deck
    assert "xring en trim4" in deck and deck.rstrip().endswith(".end")


def test_deck_without_own_includes_fails(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("title\nvsup vdd 0 1.4\n.end\n")
    with pytest.raises(trim.TrimError, match="no .include"):
        trim.trim_deck("h", "n", deck)


def test_run_without_header_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="no file"):
        trim.run_trim(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")

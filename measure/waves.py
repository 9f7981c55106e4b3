"""Reads the tables that ngspice's wrdata writes (one time column, vector names on the first line)."""
import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise WaveError(f"no waveform table {path}: {error}") from None
    except ValueError as error:
        raise WaveError(f"unreadable waveform table {path}: {error}") from None
    if not header or header[0].lower() != "time":
        raise WaveError(f"{path} has no vector names on its first line (set wr_singlescale and wr_vecnames)")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise WaveError(f"{path} holds {rows.shape[0]} rows of {rows.shape[1]} columns for {len(header)} names")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path} lacks {', '.join(missing)}")
    time = columns["time"]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return time, {name: columns[name.lower()] for name in names}


def value_at(time, wave, when):
    if when < time[0] or when > time[-1]:
        raise WaveError(f"time {when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, wave))

"""Reads the received bits off the data output, once per frame after data_strobe."""
import numpy as np

from measure.waves import WaveError, value_at

TICK = 100e-9
TICKS_PER_BIT = 100
UPDATE_TICK = 67


def frame_start(frame, first_tick_time):
    return first_tick_time + frame * TICKS_PER_BIT * TICK


def received(time, data, strobe, frames, first_tick_time, vdd):
    """Bits of each frame, read in the middle of the strobe tick; a frame without its strobe is an error."""
    bits = []
    for frame in frames:
        middle = frame_start(frame, first_tick_time) + (UPDATE_TICK + 0.5) * TICK
        if value_at(time, strobe, middle) < 0.5 * vdd:
            raise WaveError(f"no data_strobe in frame {frame} at {middle * 1e6:.3f} us")
        bits.append(int(value_at(time, data, middle) > 0.5 * vdd))
    return bits


def bits_correct(sent, got):
    if len(sent) != len(got):
        raise ValueError(f"{len(sent)} bits sent but {len(got)} read")
    return int(np.sum(np.asarray(sent) == np.asarray(got)))


def decision_margin(sent, differences, threshold):
    """Smallest signed distance of sig - base from the threshold, towards the right decision, over all bits."""
    if len(sent) != len(differences) or not sent:
        raise ValueError("one difference is needed for every bit sent")
    margins = [(d - threshold) if bit else (threshold - d) for bit, d in zip(sent, differences)]
    return float(min(margins))

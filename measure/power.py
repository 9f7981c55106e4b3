"""Average supply power from a transient over whole frames."""
import numpy as np

from measure.waves import WaveError


def average_power(time, supply_current, vdd, bias_current, start, stop):
    """VDD times the mean supply current plus the bias current, between start and stop.

    supply_current is the current drawn from the rail, positive when the circuit takes charge.
    """
    if stop <= start:
        raise WaveError("the power interval is empty")
    if start < time[0] or stop > time[-1]:
        raise WaveError(f"the power interval {start:g} to {stop:g} s is not inside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, supply_current)
    charge = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    return vdd * (charge / (stop - start) + bias_current)

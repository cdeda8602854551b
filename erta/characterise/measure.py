"""Crossings, delay, slew and charge from simulated waveforms."""

from dataclasses import dataclass

import numpy as np

# Output within this share of the swing of its final rail counts as settled.
SETTLED = 0.01
# A released three-state output counts as disabled once it has moved this share of VDD.
RELEASE_SHARE = 0.1
# A held copy carrying less than this before the edge is not driven at all.
DRIVEN_MINIMUM = 1e-6
# The input ramp has ended once its source is this share of VDD from the rail it ramps to.
RAMP_END = 1e-4


class MeasureError(RuntimeError):
    pass


class NotFinished(MeasureError):
    """The output edge did not settle inside its window; the point is rerun with a longer one."""


def crossing(time, volts, level, rising, start, stop):
    """First time in [start, stop] at which volts crosses level in the given direction, linearly interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.size < 2 or time.size != volts.size:
        raise MeasureError("waveform has fewer than two points or unequal lengths")
    sign = 1.0 if rising else -1.0
    above = sign * (volts - level) >= 0
    inside = (time[1:] >= start) & (time[:-1] <= stop)
    steps = np.nonzero(~above[:-1] & above[1:] & inside)[0]
    for index in steps:
        t0, t1, v0, v1 = time[index], time[index + 1], volts[index], volts[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= at <= stop:
            return float(at)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V between {start:.4g} s and {stop:.4g} s")


@dataclass
class Edge:
    delay: float
    slew: float


def output_edge(time, volts, vdd, rising, input_time, start, stop, thresholds, derate):
    """Delay from the input's threshold time, and slew between the slew thresholds, of one output edge."""
    edge = "rise" if rising else "fall"
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"] * vdd
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"] * vdd
    middle = thresholds[f"output_threshold_pct_{edge}"] * vdd
    final = vdd if rising else 0.0

    time, volts = np.asarray(time, float), np.asarray(volts, float)
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise MeasureError(f"no samples between {start:.4g} s and {stop:.4g} s")
    last = volts[np.nonzero(window)[0][-1]]
    if abs(last - final) > SETTLED * vdd:
        raise NotFinished(f"output {edge} ends at {last:.4g} V, not within {SETTLED:.0%} of {final:g} V, by {stop:.4g} s")

    first, second = (lower, upper) if rising else (upper, lower)
    t_first = crossing(time, volts, first, rising, start, stop)
    t_second = crossing(time, volts, second, rising, t_first, stop)
    t_middle = crossing(time, volts, middle, rising, start, stop)
    return Edge(t_middle - input_time, (t_second - t_first) / derate)


def integral(time, values, start, stop):
    """Trapezoidal integral between two times, each bound interpolated between its samples so that the
    figure does not move with the time points."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 2 or time.size != values.size:
        raise MeasureError("waveform has fewer than two points or unequal lengths")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{start:.4g} s to {stop:.4g} s is not inside the waveform's {time[0]:.4g} s to {time[-1]:.4g} s")
    running = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))))
    return float(np.interp(stop, time, running) - np.interp(start, time, running))


def charge(time, current, start, stop):
    """Charge carried by a current between two times."""
    return integral(time, current, start, stop)


def ramp_end(time, volts, vdd, rising, start, stop):
    """Time at which the input source comes within RAMP_END of VDD of the rail it ramps to."""
    level = (1 - RAMP_END) * vdd if rising else RAMP_END * vdd
    try:
        return crossing(time, volts, level, rising, start, stop)
    except MeasureError as error:
        raise MeasureError(f"the input ramp has no end: {error}") from None


def ramp_charge(time, current, volts, vdd, rising, start, stop):
    """Charge drawn from the input source between start and the end of its ramp."""
    return abs(charge(time, current, start, ramp_end(time, volts, vdd, rising, start, stop)))


def settled_time(time, volts, vdd, rising, start, stop):
    """First time after start at which the output comes within SETTLED of the rail it goes to."""
    level = (1 - SETTLED) * vdd if rising else SETTLED * vdd
    return crossing(time, volts, level, rising, start, stop)


def release_edge(time, volts, current, vdd, rising, input_time, start, stop, thresholds, derate):
    """A three-state output let go as the enable pin crosses its threshold at input_time, when the pull to the
    other rail switches on. The delay runs until the output has moved RELEASE_SHARE of VDD from where it was
    then. The transition is the time the current of the held copy, whose output a source holds at the other
    rail, takes to fall between the slew thresholds as shares of its value at start, divided by the derate."""
    time, volts, current = np.asarray(time, float), np.asarray(volts, float), np.asarray(current, float)
    if time.size < 2 or not time.size == volts.size == current.size:
        raise MeasureError("waveforms have fewer than two points or unequal lengths")
    if not time[0] <= start <= input_time <= time[-1]:
        raise MeasureError(f"the threshold time {input_time:.4g} s is not inside the waveform")

    # Output at the driven rail when the pull switches on
    driven = 0.0 if rising else vdd
    level = float(np.interp(input_time, time, volts))
    if abs(level - driven) > RELEASE_SHARE * vdd:
        raise MeasureError(f"released output is at {level:.4g} V when the pull switches on, more than "
                           f"{RELEASE_SHARE:.0%} of VDD from {driven:g} V")
    moved = level + (RELEASE_SHARE * vdd if rising else -RELEASE_SHARE * vdd)

    # Current of the held copy before the edge
    before = np.nonzero(time <= start)[0]
    held = float(current[before[-1]])
    if not abs(held) >= DRIVEN_MINIMUM:
        raise MeasureError(f"the held copy carries {held:.4g} A before the edge, below {DRIVEN_MINIMUM:g} A")
    edge = "rise" if rising else "fall"
    share = np.abs(current) / abs(held)

    try:
        t_moved = crossing(time, volts, moved, rising, input_time, stop)
        t_upper = crossing(time, share, thresholds[f"slew_upper_threshold_pct_{edge}"], False, start, stop)
        t_lower = crossing(time, share, thresholds[f"slew_lower_threshold_pct_{edge}"], False, t_upper, stop)
    except MeasureError as error:
        raise NotFinished(f"release not complete by {stop:.4g} s: {error}") from None
    return Edge(t_moved - input_time, (t_lower - t_upper) / derate)

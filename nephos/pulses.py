"""Charge pulses found in a stimulus current."""

import numpy as np

from .measure import MeasureError, peak


def find_pulses(time, current, threshold=2e-3):
    """Charge (C) and centroid (s) of each pulse in a current record.

    A pulse is a run of samples above threshold times the largest current.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 3:
        raise MeasureError("stimulus needs equal time and current records")
    if np.max(np.abs(current)) <= 0:
        raise MeasureError("the stimulus carries no current")
    if np.max(current) < np.max(-current):
        raise MeasureError("the stimulus current has the wrong sign")
    active = current > threshold * np.max(current)
    edges = np.flatnonzero(np.diff(active.astype(int)))
    starts = [index + 1 for index in edges if not active[index]]
    stops = [index + 1 for index in edges if active[index]]
    if active[0] or active[-1] or len(starts) != len(stops):
        raise MeasureError("a pulse runs off the end of the record")

    pulses = []
    for start, stop in zip(starts, stops):
        span = slice(start - 1, stop + 1)
        charge = np.trapezoid(current[span], time[span])
        centroid = np.trapezoid(current[span] * time[span], time[span]) / charge
        pulses.append((float(charge), float(centroid)))
    if not pulses:
        raise MeasureError("no pulse in the stimulus")
    return pulses


def one_pulse(time, current):
    """Charge and centroid of the only pulse in a current record."""
    pulses = find_pulses(time, current)
    if len(pulses) != 1:
        raise MeasureError(f"expected one charge pulse, found {len(pulses)}")
    return pulses[0]


def peak_height(time, out, arrival, until):
    return peak(time, out, arrival, until)[0]


def pulse_heights(time, out, current, threshold=2e-3, height=peak_height):
    """Charge in fC and height in mV of each pulse, each height sought before the next arrival.

    height(time, out, arrival, until) measures one pulse, in volts.
    """
    pulses = find_pulses(time, current, threshold)
    charges, heights = [], []
    for index, (charge, arrival) in enumerate(pulses):
        until = pulses[index + 1][1] - 0.6e-6 if index + 1 < len(pulses) else time[-1]
        charges.append(charge * 1e15)
        heights.append(height(time, out, arrival, until) * 1e3)
    return np.array(charges), np.array(heights)

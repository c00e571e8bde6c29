"""Test signals with known answers"""

import numpy as np

TAU = 0.463e-6


def shaped(time, arrival, height, tau=TAU, base=0.0):
    """A CR-RC^4 pulse of the given height on a base, peaking 4 tau after the arrival."""
    x = np.clip((time - arrival) / tau, 0, None)
    return base + height * x ** 4 * np.exp(4 - x) / 4 ** 4


def trapezoid(time, start, charge, width=10e-9, edge=2e-9):
    """A current pulse that carries the given charge."""
    flat = charge / (width - edge)
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((start + width - time) / edge, 0, 1)
    return flat * np.minimum(rise, fall)


def grid(stop, step=1e-9):
    return np.arange(0, stop, step)

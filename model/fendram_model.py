"""Retention model of the fendram gain cell.

A storage node SN of capacitance C moves with the net leakage into it,

    C dV/dt = (1 - d) I_quiet(V) + d I_traffic(V),

where I_quiet is the leakage with the cell's WBL parked at VDD, I_traffic that with its WBL at
0 V, and d the share of time that write traffic holds the WBL low. A read turns SN into a split
S(V) between the data bitline and the reference pair at sense enable, measured in the slice
against fresh dummy rows. The pair switch leaves the pair's dummy-1 side lower than its dummy-0
side, so a 1 must beat the former and a 0 stay above the latter,

    margin_1(V) = S_1(V),    margin_0(V) = -S_0(V),

and a bit reads wrong once its margin reaches 0. Mismatch of the read device (sigma_vt, acting on
its gate like SN) and the latch offset (sigma_latch) add

    sigma_S^2 = sigma_latch^2 + (dS/dV sigma_vt)^2

to the split, and the write device's mismatch scales the leakage by a log-normal factor f. A bit
fails by time t with probability

    P(t) = sum_f w_f Phi(-margin(V_f(t)) / sigma_S).
"""

from dataclasses import dataclass

import numpy as np
from scipy import special

TIME_POINTS = 4000
HERMITE_POINTS = 21


@dataclass
class Mismatch:
    """One-sigma spreads: read device threshold and latch offset in volts, leakage as the sigma
    of its natural log."""

    read_vt: float
    latch: float
    leak_log: float

    def split_sigma(self, slope):
        """Sigma of the split in mV, for a split that changes by slope mV per volt of SN."""
        return float(np.hypot(self.latch * 1e3, slope * self.read_vt))


def interpolate(curves, values, level):
    return np.interp(level, curves.sn, values)


def leakage(curves, level, duty, scale=1.0):
    """Net current into SN at level, with the WBL low for the share duty of the time."""
    quiet = interpolate(curves, curves.leak_quiet, level)
    traffic = interpolate(curves, curves.leak_traffic, level)
    return scale * ((1.0 - duty) * quiet + duty * traffic)


def split(curves, bit, level):
    """Split toward the stored bit at sense enable, in mV, from the slice's curve."""
    curve = curves.split_one_side if bit else -curves.split_zero_side
    return np.interp(level, curves.split_levels, curve)


def split_slope(curves, bit, level):
    """Change of the split with SN, in mV per volt, at level."""
    curve = curves.split_one_side if bit else curves.split_zero_side
    slopes = np.gradient(curve, curves.split_levels)
    return float(np.interp(level, curves.split_levels, slopes))


def trip_level(curves, bit):
    """SN at which the split toward bit reaches 0."""
    curve = curves.split_one_side if bit else -curves.split_zero_side
    signs = np.sign(curve)
    changes = np.nonzero(signs[:-1] != signs[1:])[0]
    if len(changes) == 0:
        raise ValueError(f"the split toward {bit} keeps one sign over the measured levels")
    index = changes[0]
    low, high = curves.split_levels[index], curves.split_levels[index + 1]
    return float(low + (high - low) * curve[index] / (curve[index] - curve[index + 1]))


def droop(curves, start, duty, stop, scale=1.0):
    """SN against time from start, by explicit steps on a logarithmic time grid."""
    times = np.concatenate([[0.0], np.geomspace(1e-9, stop, TIME_POINTS)])
    scale = np.atleast_1d(scale)
    levels = np.empty((len(times), len(scale)))
    levels[0] = start
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        current = leakage(curves, levels[index - 1], duty, scale)
        # half a step, then the full step from the midpoint's current
        middle = levels[index - 1] + 0.5 * step * current / curves.capacitance
        levels[index] = levels[index - 1] + step * leakage(curves, middle, duty, scale) / curves.capacitance
    return times, levels


def margin(curves, bit, levels):
    """Split toward the stored bit, in mV, positive while the bit reads right."""
    return split(curves, bit, levels)


def retention(curves, bit, duty, stop):
    """First time at which a nominal cell holding bit reads wrong, or inf before stop."""
    start = curves.written_one if bit else curves.written_zero
    times, levels = droop(curves, start, duty, stop)
    margins = margin(curves, bit, levels[:, 0])
    if margins[0] <= 0:
        return 0.0
    wrong = np.nonzero(margins <= 0)[0]
    if len(wrong) == 0:
        return np.inf
    index = wrong[0]
    # interpolate between the last right and the first wrong point
    share = margins[index - 1] / (margins[index - 1] - margins[index])
    return float(times[index - 1] + share * (times[index] - times[index - 1]))


def cell_retention(curves, duty, stop):
    """Retention of a nominal cell: the shorter of a 1's and a 0's, with the bit that sets it."""
    one = retention(curves, 1, duty, stop)
    zero = retention(curves, 0, duty, stop)
    return (one, 1) if one <= zero else (zero, 0)


def error_probability(curves, bit, duty, mismatch, intervals):
    """Probability that a cell holding bit reads wrong after each interval."""
    intervals = np.asarray(intervals, dtype=float)
    nodes, weights = np.polynomial.hermite_e.hermegauss(HERMITE_POINTS)
    weights = weights / weights.sum()
    scales = np.exp(mismatch.leak_log * nodes)
    start = curves.written_one if bit else curves.written_zero
    times, levels = droop(curves, start, duty, float(intervals.max()), scales)
    sigma = mismatch.split_sigma(abs(split_slope(curves, bit, trip_level(curves, bit))))
    probability = np.zeros_like(intervals)
    for column, weight in enumerate(weights):
        margins = margin(curves, bit, np.interp(intervals, times, levels[:, column]))
        probability += weight * 0.5 * special.erfc(margins / (sigma * np.sqrt(2)))
    return probability


def interval_at(curves, duty, mismatch, target, stop):
    """Longest interval whose worse bit error probability stays at or under target."""
    intervals = np.geomspace(1e-7, stop, 400)
    worst = np.maximum(error_probability(curves, 1, duty, mismatch, intervals),
                       error_probability(curves, 0, duty, mismatch, intervals))
    good = intervals[worst <= target]
    return float(good.max()) if len(good) else 0.0


def standby_power(sleep_watts, refresh_joules, interval, rows=16):
    """Sleep power plus a refresh of every row once each interval."""
    if not interval > 0 or not np.isfinite(interval):
        raise ValueError(f"a refresh interval of {interval} s")
    return sleep_watts + rows * refresh_joules / interval

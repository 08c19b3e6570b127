"""Figures of the column benches, from values that ngspice printed."""

import math
import re

import numpy as np

FULL_SCALE = 1023

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class MeasureError(ValueError):
    pass


def read_measures(text, names):
    """The values of the named .meas results in an ngspice log; each must be there once and be a number."""
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match and match[1].lower() in names:
            key = match[1].lower()
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{key} is not a number: {line.strip()}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{key} is not finite: {line.strip()}")
            if key in found and found[key] != value:
                raise MeasureError(f"{key} is printed twice with different values")
            found[key] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing[:5])}")
    return found


def code_from_bits(levels, vdd):
    """A code from its bit levels in volts, MSB first; a level between the thresholds is refused."""
    code = 0
    for level in levels:
        if level > 0.7 * vdd:
            bit = 1
        elif level < 0.3 * vdd:
            bit = 0
        else:
            raise MeasureError(f"bit level {level:.3f} V is neither 0 nor 1 at vdd {vdd} V")
        code = 2 * code + bit
    return code


def ideal_codes(resets, signals, lsb):
    ideal = (np.asarray(resets, float) - np.asarray(signals, float)) / lsb
    return np.clip(ideal, 0, FULL_SCALE)


def code_error_lsb(codes, resets, signals, lsb):
    """Largest |code - (reset - signal)/LSB|, the ideal clipped to the code range."""
    codes = _series(codes, "codes")
    ideal = ideal_codes(resets, signals, lsb)
    if len(ideal) != len(codes):
        raise MeasureError(f"{len(codes)} codes for {len(ideal)} levels")
    return float(np.max(np.abs(codes - ideal)))


def code_offset_lsb(codes, resets, signals, lsb):
    """Mean of code - (reset - signal)/LSB, the ideal clipped to the code range."""
    codes = _series(codes, "codes")
    ideal = ideal_codes(resets, signals, lsb)
    if len(ideal) != len(codes):
        raise MeasureError(f"{len(codes)} codes for {len(ideal)} levels")
    return float(np.mean(codes - ideal))


def fit_error_lsb(codes, resets, signals, lsb):
    """Largest |code - line| for the least-squares line of code against the input."""
    codes = _series(codes, "codes")
    ideal = ideal_codes(resets, signals, lsb)
    if len(ideal) != len(codes) or len(codes) < 3:
        raise MeasureError("a fit needs three or more codes, one for each level")
    if np.ptp(ideal) == 0:
        raise MeasureError("the levels are all alike, so no line can be fitted")
    return line_residual(ideal, codes)


def line_residual(x, y):
    """Largest distance of y from its least-squares line against x."""
    x, y = _series(x, "abscissae"), _series(y, "values")
    if len(x) != len(y) or len(x) < 3 or np.ptp(x) == 0:
        raise MeasureError("a line needs three or more points at two or more abscissae")
    slope, offset = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - (slope * x + offset))))


def row_period_us(edges):
    """Largest interval between successive sampling edges, in us."""
    edges = _series(edges, "sampling edges")
    if len(edges) < 2:
        raise MeasureError("a period needs two sampling edges")
    steps = np.diff(edges)
    if np.any(steps <= 0):
        raise MeasureError("sampling edges are not in time order")
    return float(np.max(steps) * 1e6)


def spread_ps(offsets):
    """Largest minus smallest of edge offsets given in seconds, in ps."""
    offsets = _series(offsets, "edge offsets")
    if len(offsets) < 2:
        raise MeasureError("a spread needs two edges")
    return float((np.max(offsets) - np.min(offsets)) * 1e12)


def average_current_ua(charges, start, stop):
    """Average current in uA from charges in coulomb drawn over [start, stop] in seconds."""
    if not stop > start:
        raise MeasureError("the averaging window is empty")
    return float(sum(charges) / (stop - start) * 1e6)


def energy_per_row_pj(sources, rows):
    """Energy in pJ a row that constant sources deliver, from (volts, charge in coulomb) pairs with the
    charge integrated from ngspice's i(v), which is negative while a source delivers."""
    if not sources:
        raise MeasureError("no sources for the energy")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise MeasureError(f"the energy needs one or more whole rows, not {rows}")
    try:
        pairs = np.asarray(sources, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("each source needs its volts and its charge as numbers") from None
    if pairs.ndim != 2 or pairs.shape[1] != 2:
        raise MeasureError("each source needs its volts and its charge")
    if not np.all(np.isfinite(pairs)):
        raise MeasureError("a source's volts or charge is not a number")
    return float(-np.sum(pairs[:, 0] * pairs[:, 1]) / rows * 1e12)


def _series(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) == 0:
        raise MeasureError(f"no {what}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} hold a value that is not a number")
    return array

from collections import namedtuple

import numpy as np

from queltra.wrdata import read_table

MIN_POINTS = 50
RISE_TOLERANCE = 1e-3

Lobes = namedtuple("Lobes", "input_low input_high")


class CurveError(ValueError):
    pass


class MonostableError(ValueError):
    pass


def read_curve(path):
    """Read a transfer curve written by wrdata (scale, forced node, other node)."""
    _, data = read_table(path, CurveError)
    if data.shape[1] != 3:
        raise CurveError(f"{path}: expected 3 columns, got {data.shape[1]}")
    return check_curve(data[:, 1], data[:, 2], str(path))


def check_curve(inputs, outputs, name="curve"):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise CurveError(f"{name}: inputs and outputs differ in shape")
    if len(inputs) < MIN_POINTS:
        raise CurveError(f"{name}: {len(inputs)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise CurveError(f"{name}: value not finite")
    if np.any(np.diff(inputs) <= 0):
        raise CurveError(f"{name}: forced node does not rise monotonically")
    rise = np.max(np.diff(outputs))
    if rise > RISE_TOLERANCE:
        raise CurveError(f"{name}: output rises by {rise * 1e3:.1f} mV, not an inverter")
    return inputs, outputs


def _diagonal_profile(inputs, outputs, mirrored):
    # numerical noise below the tolerance is flattened, so the offset along
    # the diagonal is strictly monotonic and can be interpolated
    outputs = np.minimum.accumulate(outputs)
    if mirrored:
        offset = inputs - outputs
        x = outputs
    else:
        offset = outputs - inputs
        x = inputs
        offset, x = offset[::-1], x[::-1]
    return offset, x


def lobes(curve_a, curve_b):
    """Largest squares in the two lobes of a butterfly, in volts.

    curve_a is (x, y = fa(x)) and curve_b is (y, x = fb(y)), each with its
    forced node first. input_low is the lobe around the state where x is low.
    """
    inputs_a, outputs_a = check_curve(*curve_a, name="curve A")
    inputs_b, outputs_b = check_curve(*curve_b, name="curve B")
    offset_a, x_a = _diagonal_profile(inputs_a, outputs_a, mirrored=False)
    offset_b, x_b = _diagonal_profile(inputs_b, outputs_b, mirrored=True)

    low = max(offset_a[0], offset_b[0])
    high = min(offset_a[-1], offset_b[-1])
    if not low < high:
        raise CurveError("curves do not overlap along the diagonal")
    grid = np.union1d(offset_a, offset_b)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, offset_a, x_a) - np.interp(grid, offset_b, x_b)

    crossings = []
    for i in range(len(grid)):
        if gap[i] == 0:
            crossings.append(grid[i])
        elif i + 1 < len(grid) and gap[i] * gap[i + 1] < 0:
            share = gap[i] / (gap[i] - gap[i + 1])
            crossings.append(grid[i] + share * (grid[i + 1] - grid[i]))
    # A cell that flips when read has one lobe and a margin below zero. It gets
    # no number at all, so its run fails instead of reporting zero or a tail.
    if len(crossings) < 2:
        raise MonostableError(f"the curves cross {len(crossings)} times: the cell has one stable state")

    # the tails beyond the outer crossings (the stable points) belong to no lobe
    inside = (grid >= crossings[0]) & (grid <= crossings[-1])
    upper = float(np.max(gap[inside], initial=0.0))
    lower = float(np.max(-gap[inside], initial=0.0))
    if upper <= 0 or lower <= 0:
        raise MonostableError("one lobe is empty: the cell has one stable state")
    return Lobes(input_low=upper, input_high=lower)


def read_snm(curve_a, curve_b):
    return min(lobes(curve_a, curve_b))


def read_snm_files(path_a, path_b):
    return lobes(read_curve(path_a), read_curve(path_b))

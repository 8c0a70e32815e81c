"""Reading ngspice tables and picking values at clock edges."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A bench result that cannot be measured."""


def load_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise MeasurementError(f"{path} holds no table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has rows of the wrong width")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path} has time running backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(table, name):
    """A named vector, or a MeasurementError naming what is missing."""
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise MeasurementError(f"vector {name} is missing")


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), linearly interpolated."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = values > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    fraction = (level - first) / (second - first)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, values, instant):
    """Linear interpolation at one or more instants inside the record."""
    instant = np.asarray(instant, dtype=float)
    if np.any(instant < time[0]) or np.any(instant > time[-1]):
        raise MeasurementError("an instant lies outside the record")
    return np.interp(instant, time, values)


def edge_in_each_cycle(edges, period, cycles, start, stop):
    """One edge per cycle, taken inside [k*period + start, k*period + stop); NaN where there is none."""
    picked = np.full(cycles, math.nan)
    for cycle in range(cycles):
        low, high = cycle * period + start, cycle * period + stop
        inside = edges[(edges >= low) & (edges < high)]
        if len(inside) == 1:
            picked[cycle] = inside[0]
        elif len(inside) > 1:
            raise MeasurementError(f"cycle {cycle} has {len(inside)} edges where one is expected")
    return picked


def probe(table, name):
    """A vector by its schematic name, or by the flat name of an extracted netlist (xdut.xhalfp_a)."""
    try:
        return column(table, name)
    except MeasurementError:
        head, _, rest = name.partition(".")
        if not rest:
            raise
        return column(table, f"{head}.{rest.replace('.', '_')}")

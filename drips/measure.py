"""Measurements on the data files that the benches write with ngspice's wrdata."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A bench's data file is missing, garbled or does not hold what the measurement needs."""


# READING
def read_table(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    table["scale"] = data[:, 0]
    for name in required:
        if name.lower() not in table:
            raise MeasureError(f"{path} has no column {name}")
    return table


# EDGES
def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated, for rising or falling edges."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def count_rising_edges(time, value, level, start=-math.inf, stop=math.inf):
    """Rising crossings of level between start and stop."""
    edges = crossings(time, value, level, "rise")
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def first_rise(time, value, level, after=-math.inf):
    edges = crossings(time, value, level, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError("the signal never rises")
    return float(edges[0])


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when} lies outside the data")
    return float(np.interp(when, time, value))


# READ ERRORS
def checkerboard(rows=16, bits=16, inverse=False):
    """Row r, bit b holds (r + b) mod 2; the word is returned as a list of bits, MSB first."""
    return [[((row + bit) % 2) ^ int(inverse) for bit in range(bits - 1, -1, -1)] for row in range(rows)]


def count_read_errors(table, q_names, expected, vdd, strobe="v(strobe)"):
    """Bits that differ from expected, sampled at the middle of each strobe pulse.

    A Q level between 30% and 70% of vdd counts as an error. The number of strobes must equal the number of words.
    """
    time = table["scale"]
    rises = crossings(time, table[strobe], vdd / 2, "rise")
    falls = crossings(time, table[strobe], vdd / 2, "fall")
    falls = np.array([fall for fall in falls if rises.size and fall > rises[0]])
    if rises.size != len(expected) or falls.size < rises.size:
        raise MeasureError(f"{rises.size} strobes for {len(expected)} words")
    errors = 0
    for rise, fall, word in zip(rises, falls, expected):
        when = (rise + fall) / 2
        for name, bit in zip(q_names, word):
            level = value_at(time, table[name], when)
            if 0.3 * vdd < level < 0.7 * vdd or (level > vdd / 2) != bool(bit):
                errors += 1
    return errors


# RETENTION
CELL_PATTERN = re.compile(r"xr(\d+)c(\d+)\.(q|qb)\)$")


def cell_columns(table):
    """Map (row, col) to the names of its q and qb columns."""
    cells = {}
    for name in table:
        match = CELL_PATTERN.search(name)
        if match:
            key = (int(match.group(1)), int(match.group(2)))
            cells.setdefault(key, {})[match.group(3)] = name
    incomplete = [key for key, pair in cells.items() if len(pair) != 2]
    if incomplete:
        raise MeasureError(f"cells without both q and qb: {incomplete[:4]}")
    return cells


def cell_drv(rail, q, qb):
    """Rail at which a held cell flips in a DC sweep of the rail, interpolated between sweep points.

    The sweep may run either way; it is read from the highest rail down. Returns None if the cell never flips.
    """
    order = np.argsort(rail)[::-1]
    rail, difference = rail[order], (q - qb)[order]
    held = np.sign(difference[0])
    if held == 0:
        raise MeasureError("the cell holds no state at the top of the sweep")
    flipped = np.nonzero(np.sign(difference) != held)[0]
    if flipped.size == 0:
        return None
    index = flipped[0]
    d0, d1 = difference[index - 1], difference[index]
    return float(rail[index - 1] + (0 - d0) * (rail[index] - rail[index - 1]) / (d1 - d0))


def array_drv(table, rail_name, pattern):
    """Each cell's DRV for one held pattern; pattern[row][col] is the bit that the cell must hold at the top.

    A cell that never flips is given the lowest rail of the sweep, an upper bound on its DRV.
    """
    rail = table[rail_name]
    drv = {}
    for (row, col), pair in cell_columns(table).items():
        q, qb = table[pair["q"]], table[pair["qb"]]
        top = int(np.argmax(rail))
        if (q[top] > qb[top]) != bool(pattern[row][col]):
            raise MeasureError(f"cell r{row}c{col} does not hold its pattern bit at the top of the sweep")
        value = cell_drv(rail, q, qb)
        drv[(row, col)] = float(rail.min()) if value is None else value
    if not drv:
        raise MeasureError("no cell columns in the sweep")
    return drv


# HOLD SWEEPS
MAX_RAIL_DROP_V = 0.005
START_SPLIT = 0.9
DRV_RANGE_V = (0.06, 0.35)  # the sweep's end and its first unforced level
MAX_SWEEP_STEP_V = 0.005


def cell_pattern(rows=16, cols=16, inverse=False):
    """pattern[row][col] is the bit on q of cell (row, col): (row + col) mod 2, as the benches' start files write it."""
    return [[((row + col) % 2) ^ int(inverse) for col in range(cols)] for row in range(rows)]


def rail_drop(table, supply="v(vdd)", rail="v(vrail)"):
    """Largest supply minus rail over a sweep."""
    return float((table[supply] - table[rail]).max())


def unforced_points(table, gate):
    """The sweep from its first point with the hold pulls' gate exactly zero. The pulls must stay off from there."""
    off = np.nonzero(table[gate] == 0)[0]
    if off.size == 0:
        raise MeasureError("the hold pulls are on at every point of the sweep")
    if np.any(table[gate][off[0]:] != 0):
        raise MeasureError("the hold pulls turn on again after their first unforced point")
    return {name: values[off[0]:] for name, values in table.items()}


def check_start(table, pattern, supply="v(vdd)", fraction=START_SPLIT):
    """Every cell must hold its written sign at the sweep's first point, split by at least fraction of the supply."""
    level = fraction * table[supply][0]
    for (row, col), pair in cell_columns(table).items():
        split = table[pair["q"]][0] - table[pair["qb"]][0]
        if not pattern[row][col]:
            split = -split
        if split <= level:
            raise MeasureError(f"cell r{row}c{col} starts the sweep split by {split:.3f} V, not above {level:.3f} V")


def check_resolution(rail, high=DRV_RANGE_V[1], step=MAX_SWEEP_STEP_V):
    """The unforced sweep starts at or above high, with no gap wider than step. Its bottom is wherever the first
    cell is lost, which hold_sweep_drv requires."""
    if rail.size < 2 or rail.max() < high - 0.001:
        raise MeasureError(f"the unforced sweep starts below {high} V of rail")
    gaps = np.abs(np.diff(np.sort(rail)))
    if gaps.max() > step * 1.001:
        raise MeasureError(f"the sweep steps by up to {gaps.max() * 1000:.2f} mV")


def hold_sweep_drv(table, pattern, gate, supply="v(vdd)", rail="v(vrail)"):
    """The highest DRV of one DC hold sweep, as {cell: DRV}, the sweep's largest supply-to-rail drop, and how many
    cells lost their data at that point.

    The sweep fails if the rail leaves the supply by MAX_RAIL_DROP_V anywhere, if any cell of pattern has no columns,
    if a cell does not start from its written data at the first unforced point, or if no cell loses its data.
    """
    drop = rail_drop(table, supply, rail)
    if not drop < MAX_RAIL_DROP_V:
        raise MeasureError(f"the rail drops {drop * 1000:.2f} mV below the supply in the hold sweep")
    free = unforced_points(table, gate)
    expected = {(row, col) for row in range(len(pattern)) for col in range(len(pattern[row]))}
    found = set(cell_columns(free))
    if found != expected:
        raise MeasureError(f"the sweep holds {len(found)} cells, not the pattern's {len(expected)}")
    check_resolution(free[rail])
    check_start(free, pattern, supply)
    cell, lost = first_failure(free, pattern, supply)
    pair = cell_columns(free)[cell]
    return {cell: cell_drv(free[rail], free[pair["q"]], free[pair["qb"]])}, drop, lost


def first_failure(table, pattern, supply="v(vdd)"):
    """The first cell to lose its written data in a sweep from the highest supply down, and how many lost it there.

    Where several cells lose their data at one point, the cell closest to its fold, with the smallest split over the
    supply at the point before, is taken as the first.
    """
    order = np.argsort(table[supply])[::-1]
    level = table[supply][order]
    splits = {}
    for (row, col), pair in cell_columns(table).items():
        split = (table[pair["q"]] - table[pair["qb"]])[order]
        splits[(row, col)] = split if pattern[row][col] else -split
    lost_at = {cell: int(np.argmax(split <= 0)) for cell, split in splits.items() if np.any(split <= 0)}
    if not lost_at:
        raise MeasureError(f"no cell loses its data down to {level[-1]:.3f} V")
    first = min(lost_at.values())
    if first == 0:
        raise MeasureError("a cell has lost its data at the sweep's first point")
    lost = [cell for cell, index in lost_at.items() if index == first]
    worst = min(lost, key=lambda cell: splits[cell][first - 1] / level[first - 1])
    return worst, len(lost)


def worst_cell(*drv_maps):
    """The highest DRV over every map, and its cell."""
    worst_key, worst_value = None, -math.inf
    for drv in drv_maps:
        for key, value in drv.items():
            if value > worst_value:
                worst_key, worst_value = key, value
    if worst_key is None:
        raise MeasureError("no DRV values")
    return worst_key, worst_value


# CALIBRATION
def lock_cycles(table, vdd, clk="v(clk)", stby="v(stby)", locked="v(locked)"):
    """CLK rising edges from the search start (STBY rising) to LOCKED rising."""
    time = table["scale"]
    start = first_rise(time, table[stby], vdd / 2)
    lock = first_rise(time, table[locked], vdd / 2, after=start)
    return count_rising_edges(time, table[clk], vdd / 2, start, lock)


def peak_to_peak(table, name, start, stop):
    time = table["scale"]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no data between {start} and {stop}")
    values = table[name][window]
    return float(values.max() - values.min())


# NETLIST
def subcircuit_is_flat(netlist_text, name):
    """True if subcircuit name instantiates no other subcircuit but the kit's devices, as an extraction is.

    Kit devices are instantiated as subcircuits too, so only instances of the project's own drips_* cells count.
    """
    body, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            inside = True
            continue
        if inside and words and words[0].lower() == ".ends":
            break
        if inside:
            body.append(line)
    if not inside:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    for line in body:
        words = line.split()
        if words and words[0][0].lower() == "x" and any(word.lower().startswith("drips_") for word in words[1:]):
            return False
    return True

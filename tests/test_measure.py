import math

import numpy as np
import pytest

from drips import measure

CASES = __import__("pathlib").Path(__file__).parent / "cases"
VDD = 1.2


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# READING
def test_read_table_columns(tmp_path):
    path = write_table(tmp_path / "t.txt", {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.1, 0.2])})
    table = measure.read_table(path, ["v(a)"])
    assert table["v(a)"][1] == pytest.approx(0.2)
    assert table["scale"][1] == 1.0


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "does_not_exist.txt"])
def test_read_table_bad_input_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name)


def test_read_table_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.1, 0.2])})
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(b)"])


# EDGES
def test_crossing_known_answer_and_edge_sense():
    time = np.linspace(0, 2, 201)
    value = np.where(time <= 1, time, 2 - time)
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_count_rising_edges_in_window():
    time = np.linspace(0, 9.5, 9501)
    value = ((time % 2) < 1).astype(float) * VDD
    # rises at 2, 4, 6, 8
    assert measure.count_rising_edges(time, value, VDD / 2, 3, 9) == 3
    assert measure.count_rising_edges(time, value, VDD / 2) == 4


# READ ERRORS
def read_waveforms(words, flips=()):
    """Q outputs that change at the start of each 1 us slot, and a strobe in the middle of each slot."""
    time = np.linspace(0, len(words) * 1e-6, len(words) * 100 + 1)
    slot = np.minimum((time / 1e-6).astype(int), len(words) - 1)
    phase = time / 1e-6 - np.floor(time / 1e-6)
    table = {"scale": time, "v(strobe)": np.where((phase > 0.4) & (phase < 0.6), VDD, 0.0)}
    table["v(strobe)"][-1] = 0.0
    for index, name in enumerate(f"v(q{bit})" for bit in range(15, -1, -1)):
        bits = np.array([word[index] for word in words])[slot].astype(float)
        for row, flipped in flips:
            if flipped == index:
                bits[slot == row] = 1 - bits[slot == row]
        table[name] = bits * VDD
    return table


Q = [f"v(q{bit})" for bit in range(15, -1, -1)]


def test_read_errors_zero_for_the_pattern():
    words = measure.checkerboard()
    assert measure.count_read_errors(read_waveforms(words), Q, words, VDD) == 0


def test_read_errors_count_flipped_bits():
    words = measure.checkerboard()
    table = read_waveforms(words, flips=[(0, 0), (5, 3), (15, 15)])
    assert measure.count_read_errors(table, Q, words, VDD) == 3


def test_read_errors_inverse_pattern_is_all_wrong():
    table = read_waveforms(measure.checkerboard(inverse=True))
    assert measure.count_read_errors(table, Q, measure.checkerboard(), VDD) == 256


def test_read_errors_mid_level_is_an_error():
    words = measure.checkerboard()
    table = read_waveforms(words)
    table["v(q0)"] = np.full_like(table["v(q0)"], VDD / 2)
    assert measure.count_read_errors(table, Q, words, VDD) == 16


def test_read_errors_missing_strobe_fails():
    words = measure.checkerboard()
    with pytest.raises(measure.MeasureError):
        measure.count_read_errors(read_waveforms(words[:15]), Q, words, VDD)


def test_checkerboard_layout():
    words = measure.checkerboard()
    assert words[0][-1] == 0 and words[0][-2] == 1 and words[1][-1] == 1
    assert measure.checkerboard(inverse=True)[0][-1] == 1


# RETENTION
def held_cell(rail, drv, holds_one=True):
    """A cell holding its bit down to drv, flipped below it."""
    q = np.where(rail > drv, rail, 0.0)
    qb = np.where(rail > drv, 0.0, rail)
    return (q, qb) if holds_one else (qb, q)


def test_cell_drv_known_answer_either_sweep_direction():
    rail = np.linspace(1.2, 0.0, 1201)
    q, qb = held_cell(rail, 0.2305)
    assert measure.cell_drv(rail, q, qb) == pytest.approx(0.2305, abs=1e-3)
    assert measure.cell_drv(rail[::-1], q[::-1], qb[::-1]) == pytest.approx(0.2305, abs=1e-3)


def test_cell_drv_never_flips():
    rail = np.linspace(1.2, 0.1, 111)
    assert measure.cell_drv(rail, rail, 0 * rail) is None


def sweep_table(drv_of_cell, pattern):
    rail = np.linspace(1.2, 0.0, 601)
    table = {"scale": rail, "v(vrail)": rail}
    for (row, col), drv in drv_of_cell.items():
        q, qb = held_cell(rail, drv, bool(pattern[row][col]))
        table[f"v(x1.xcore.xarray.xr{row}c{col}.q)"] = q
        table[f"v(x1.xcore.xarray.xr{row}c{col}.qb)"] = qb
    return table


def test_worst_cell_picks_the_highest_in_both_orders():
    pattern = measure.checkerboard()
    first = measure.array_drv(sweep_table({(0, 0): 0.21, (3, 4): 0.33}, pattern), "v(vrail)", pattern)
    second = measure.array_drv(sweep_table({(0, 0): 0.35, (3, 4): 0.12}, pattern), "v(vrail)", pattern)
    assert measure.worst_cell(first, second) == ((0, 0), pytest.approx(0.35, abs=2e-3))
    assert measure.worst_cell(second, first) == ((0, 0), pytest.approx(0.35, abs=2e-3))
    assert measure.worst_cell(first) == ((3, 4), pytest.approx(0.33, abs=2e-3))


def test_array_drv_wrong_pattern_fails():
    pattern = measure.checkerboard()
    table = sweep_table({(0, 1): 0.2}, pattern)
    with pytest.raises(measure.MeasureError):
        measure.array_drv(table, "v(vrail)", measure.checkerboard(inverse=True))


def test_array_drv_missing_qb_fails():
    pattern = measure.checkerboard()
    table = sweep_table({(0, 1): 0.2}, pattern)
    del table["v(x1.xcore.xarray.xr0c1.qb)"]
    with pytest.raises(measure.MeasureError):
        measure.array_drv(table, "v(vrail)", pattern)


# CALIBRATION
def clocked_table(stby_edge, locked_edge, period=500e-9, edges=80):
    time = np.arange(0, (edges + 2) * period, period / 50)
    phase = (time % period) / period
    table = {"scale": time, "v(clk)": np.where(phase < 0.5, 0.0, VDD)}
    # CLK rises at (k + 0.5) * period; the outputs follow their edge by 2 ns
    table["v(stby)"] = np.where(time > (stby_edge + 0.5) * period + 2e-9, VDD, 0.0)
    table["v(locked)"] = np.where(time > (locked_edge + 0.5) * period + 2e-9, VDD, 0.0)
    return table


def test_lock_cycles_known_answer():
    assert measure.lock_cycles(clocked_table(3, 69), VDD) == 66
    assert measure.lock_cycles(clocked_table(3, 36), VDD) == 33


def test_lock_cycles_without_lock_fails():
    table = clocked_table(3, 69)
    table["v(locked)"] = 0 * table["v(locked)"]
    with pytest.raises(measure.MeasureError):
        measure.lock_cycles(table, VDD)


def test_peak_to_peak_of_a_square_ripple():
    time = np.linspace(0, 10e-6, 10001)
    rail = 0.5 + 0.006 * np.sign(np.sin(2 * math.pi * 1e6 * time))
    table = {"scale": time, "v(vrail)": rail}
    assert measure.peak_to_peak(table, "v(vrail)", 1e-6, 9e-6) == pytest.approx(0.012, rel=1e-6)


# NETLIST
SCHEMATIC_BANK = """
.subckt drips_canary_bank VDD VSS FAIL
xdet0 VDD VSS q qb en nbias f0 drips_detector
XM1 a b c d sg13_lv_nmos w=1u l=1u
.ends drips_canary_bank
"""
EXTRACTED_BANK = """
.subckt drips_canary_bank VDD VSS FAIL
XM1 a b c d sg13_lv_nmos w=1u l=1u
C1 a 0 1f
.ends
"""


def test_bank_schematic_is_not_flat_and_extraction_is():
    assert measure.subcircuit_is_flat(SCHEMATIC_BANK, "drips_canary_bank") is False
    assert measure.subcircuit_is_flat(EXTRACTED_BANK, "drips_canary_bank") is True


def test_bank_missing_from_netlist_fails():
    with pytest.raises(measure.MeasureError):
        measure.subcircuit_is_flat(".subckt other A\n.ends\n", "drips_canary_bank")


# HOLD SWEEPS
def hold_sweep(drv_of_cell, pattern, drop=0.001, step=0.0025, split=1.0, weak=None):
    """A DC hold sweep from 0.5 V down to 0.06 V with the pulls released at 0.45 V; each cell holds its bit down to
    its DRV and flips below. Cells not given a DRV hold down to 0.10 V. split scales the held cells' levels, and
    weak maps a cell to the fraction of the rail it is split by just above its DRV.
    """
    supply = np.round(np.arange(0.5, 0.06 - step / 2, -step), 6)
    rail = supply - drop
    table = {"scale": supply, "v(vdd)": supply, "v(vrail)": rail,
             "v(hold_a)": np.clip((supply - 0.45) / 0.05, 0, 1)}
    for row, bits in enumerate(pattern):
        for col, bit in enumerate(bits):
            drv = drv_of_cell.get((row, col), 0.10)
            q, qb = held_cell(rail, drv, bool(bit))
            near = (rail > drv) & (rail < drv + 1.5 * step)
            shrink = np.where(near, (weak or {}).get((row, col), 1.0), 1.0)
            table[f"v(x1.xcore.xarray.xr{row}c{col}.q)"] = q * split * np.where(q > qb, shrink, 1.0)
            table[f"v(x1.xcore.xarray.xr{row}c{col}.qb)"] = qb * split * np.where(qb > q, shrink, 1.0)
    return table


def test_cell_pattern_matches_the_start_files():
    pattern = measure.cell_pattern()
    assert pattern[0][0] == 0 and pattern[0][1] == 1 and pattern[1][0] == 1
    assert measure.cell_pattern(inverse=True)[0][0] == 1
    assert len(pattern) == 16 and all(len(row) == 16 for row in pattern)


def test_hold_sweep_gives_the_first_cell_to_lose_its_data():
    pattern = measure.cell_pattern(2, 2)
    drv, drop, lost = measure.hold_sweep_drv(hold_sweep({(0, 1): 0.1625, (1, 1): 0.3150}, pattern), pattern,
                                             "v(hold_a)")
    assert drv == {(1, 1): pytest.approx(0.3150, abs=0.003)}
    assert lost == 1
    assert drop == pytest.approx(0.001, abs=1e-6)


def test_hold_sweep_worst_in_both_orders():
    pattern = measure.cell_pattern(1, 2)
    first, _, _ = measure.hold_sweep_drv(hold_sweep({(0, 0): 0.12, (0, 1): 0.19}, pattern), pattern, "v(hold_a)")
    second, _, _ = measure.hold_sweep_drv(hold_sweep({(0, 0): 0.19, (0, 1): 0.12}, pattern), pattern, "v(hold_a)")
    assert measure.worst_cell(first) == ((0, 1), pytest.approx(0.19, abs=0.003))
    assert measure.worst_cell(second) == ((0, 0), pytest.approx(0.19, abs=0.003))


def test_hold_sweep_cells_lost_together_give_the_one_nearest_its_fold():
    pattern = measure.cell_pattern(1, 3)
    together = {(0, 0): 0.15, (0, 1): 0.15, (0, 2): 0.15}
    for weakest in ((0, 0), (0, 2)):
        weak = {cell: (0.3 if cell == weakest else 0.6) for cell in together}
        drv, _, lost = measure.hold_sweep_drv(hold_sweep(together, pattern, weak=weak), pattern, "v(hold_a)")
        assert list(drv) == [weakest]
        assert lost == 3


def test_hold_sweep_with_no_cell_lost_fails():
    pattern = measure.cell_pattern(1, 2)
    with pytest.raises(measure.MeasureError):
        measure.hold_sweep_drv(hold_sweep({(0, 0): 0.0, (0, 1): 0.0}, pattern), pattern, "v(hold_a)")


def test_hold_sweep_rail_drop_fails():
    pattern = measure.cell_pattern(1, 2)
    measure.hold_sweep_drv(hold_sweep({}, pattern, drop=0.0049), pattern, "v(hold_a)")
    with pytest.raises(measure.MeasureError):
        measure.hold_sweep_drv(hold_sweep({}, pattern, drop=0.0051), pattern, "v(hold_a)")
    table = hold_sweep({}, pattern)
    table["v(vrail)"][-1] -= 0.01
    with pytest.raises(measure.MeasureError):
        measure.hold_sweep_drv(table, pattern, "v(hold_a)")


def test_hold_sweep_start_from_the_written_data():
    pattern = measure.cell_pattern(1, 2)
    with pytest.raises(measure.MeasureError):
        measure.hold_sweep_drv(hold_sweep({}, pattern), measure.cell_pattern(1, 2, inverse=True), "v(hold_a)")
    # split by 0.85 of the supply at the first unforced point is too little
    with pytest.raises(measure.MeasureError):
        measure.hold_sweep_drv(hold_sweep({}, pattern, split=0.85), pattern, "v(hold_a)")
    # a cell that has flipped by the first unforced point
    with pytest.raises(measure.MeasureError):
        measure.hold_sweep_drv(hold_sweep({(0, 1): 0.47}, pattern), pattern, "v(hold_a)")


def test_hold_sweep_missing_cell_or_gate_fails():
    pattern = measure.cell_pattern(1, 2)
    table = hold_sweep({}, pattern)
    del table["v(x1.xcore.xarray.xr0c1.q)"], table["v(x1.xcore.xarray.xr0c1.qb)"]
    with pytest.raises(measure.MeasureError):
        measure.hold_sweep_drv(table, pattern, "v(hold_a)")
    table = hold_sweep({}, pattern)
    table["v(hold_a)"][:] = 1
    with pytest.raises(measure.MeasureError):
        measure.hold_sweep_drv(table, pattern, "v(hold_a)")
    table = hold_sweep({}, pattern)
    table["v(hold_a)"][-3] = 0.2
    with pytest.raises(measure.MeasureError):
        measure.hold_sweep_drv(table, pattern, "v(hold_a)")


def test_hold_sweep_resolution_and_range():
    pattern = measure.cell_pattern(1, 2)
    measure.hold_sweep_drv(hold_sweep({}, pattern, step=0.005), pattern, "v(hold_a)")
    with pytest.raises(measure.MeasureError):
        measure.hold_sweep_drv(hold_sweep({}, pattern, step=0.01), pattern, "v(hold_a)")
    # the sweep may stop below the first lost cell, not above it
    table = {name: values[:-10] for name, values in hold_sweep({}, pattern).items()}
    measure.hold_sweep_drv(table, pattern, "v(hold_a)")
    table = {name: values[:-50] for name, values in hold_sweep({}, pattern).items()}
    with pytest.raises(measure.MeasureError):
        measure.hold_sweep_drv(table, pattern, "v(hold_a)")
    # and its unforced part must start at 0.35 V or above
    table = {name: values[65:] for name, values in hold_sweep({}, pattern).items()}
    with pytest.raises(measure.MeasureError):
        measure.hold_sweep_drv(table, pattern, "v(hold_a)")

"""Figures from a bench's data files, printed as name = value for signoff.

Run from the project's root as `python3 -m drips.post BENCH`; the run folder is $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

from drips import measure

Q_NAMES = [f"v(q{bit})" for bit in range(15, -1, -1)]
STBY = "v(x1.stby)"
FAIL = "v(x1.fail)"


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def function_figures(folder, vdd):
    table = measure.read_table(folder / "read.txt", ["v(strobe)", *Q_NAMES])
    return {"errors": measure.count_read_errors(table, Q_NAMES, measure.checkerboard(), vdd)}


def retention_figures(folder, vdd):
    figures = {}

    search = measure.read_table(folder / "search.txt", ["v(clk)", STBY, "v(locked)", "v(vrail)", "v(hold)"])
    time = search["scale"]
    hold_start = measure.first_rise(time, search["v(hold)"], 0.5)
    rail = measure.value_at(time, search["v(vrail)"], hold_start)
    figures["rail_v"] = round(rail, 4)
    figures["lock_cycles"] = measure.lock_cycles(search, vdd, stby=STBY)

    read = measure.read_table(folder / "read.txt", ["v(strobe)", *Q_NAMES])
    figures["errors"] = measure.count_read_errors(read, Q_NAMES, measure.checkerboard(), vdd)

    # The margin needs the hold sweep; without it the figure is left out, so its rows fail as not measured.
    try:
        held = measure.read_table(folder / "hold0.txt", ["v(vrail)", "v(vdd)"])
        drv = measure.array_drv(held, "v(vrail)", measure.checkerboard())
        (row, col), worst = measure.worst_cell(drv)
        figures["margin_mv"] = round((rail - worst) * 1000, 2)
        figures["worst_drv_v"] = round(worst, 4)
        figures["worst_cell"] = row * 16 + col
        figures["rail_drop_mv"] = round(float((held["v(vdd)"] - held["v(vrail)"]).max()) * 1000, 3)
    except measure.MeasureError as error:
        print(f"post retention: margin_mv not measured: {error}", file=sys.stderr)
    return figures


def ripple_figures(folder, vdd):
    table = measure.read_table(folder / "ripple.txt", ["v(vrail)", FAIL, "v(window)"])
    time = table["scale"]
    start = measure.first_rise(time, table["v(window)"], 0.5)
    stop = float(time[-1])
    if measure.value_at(time, table[FAIL], start) > vdd / 2:
        raise measure.MeasureError("FAIL is high when the ripple starts")
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise measure.MeasureError(f"no simulated netlist {cells}")
    extracted = measure.subcircuit_is_flat(cells.read_text(), "drips_canary_bank")
    return {
        "bank_extracted": int(extracted),
        "rail_ripple_mv": round(measure.peak_to_peak(table, "v(vrail)", start, stop) * 1000, 3),
        "canary_trips": measure.count_rising_edges(time, table[FAIL], vdd / 2, start, stop),
    }


def vref_missing_figures(folder, vdd):
    table = measure.read_table(folder / "read.txt", ["v(strobe)", *Q_NAMES])
    return {"errors": measure.count_read_errors(table, Q_NAMES, measure.checkerboard(), vdd)}


BENCHES = {"function": function_figures, "retention": retention_figures, "ripple": ripple_figures,
           "vref_missing": vref_missing_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m drips.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](run_folder(), supply())
    except measure.MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

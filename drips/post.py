"""Figures from a bench's data files, printed as name = value for signoff.

Run from the project's root as `python3 -m drips.post BENCH`; the run folder is $SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from drips import measure

Q_NAMES = [f"v(q{bit})" for bit in range(15, -1, -1)]
STBY = "v(x1.stby)"
FAIL = "v(x1.fail)"
ROOT = Path(__file__).resolve().parent.parent
SWEEP_CONTROLS = (ROOT / "benches" / "retention_sweep_checkerboard.ctl", ROOT / "benches" / "retention_sweep_inverse.ctl")
HOLD_ERRORS = re.compile(r"(?im)^\s*error\b|aborted|timestep too small|can ?not be reused|mismatched|unable to open|"
                         r"no such vector|^\s*fatal|transient op")
# Where the DC sweep stops after the first lost cell, ngspice prints these and nothing else that HOLD_ERRORS finds.
# The kit's resistor model prints warnings without a line end, so a message may follow one on its line.
SWEEP_STOP = re.compile(r"(?i)(note: transient op started|error: transient op failed, timestep too small|"
                        r"error: the operating point could not be simulated successfully\.|"
                        r"doAnalyses: DC:\s+Timestep too small;\s+vsupply = [-+0-9.e]+: cause unrecorded\.|"
                        r"dc simulation\(s\) aborted|"
                        r"if_getstat: Internal Error: can't get a name for analysis parameter \d+|"
                        r"error: incomplete or empty netlist)$")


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


def hold_deck(deck, control):
    """The bench's own deck with its control block replaced by the hold sweeps', so both runs draw the same mismatch."""
    blocks = re.findall(r"(?ims)^\.control\b.*?^\.endc\b", deck)
    if len(blocks) != 1:
        raise measure.MeasureError(f"the deck has {len(blocks)} control blocks, not one")
    sweep = re.findall(r"(?ims)^\.control\b.*?^\.endc\b", control)
    if len(sweep) != 1:
        raise measure.MeasureError("the hold sweep file holds no control block")
    return deck.replace(blocks[0], sweep[0])


def run_hold_sweeps(folder):
    """Run the DC hold sweep of each pattern on the deck that signoff ran, in its folder.

    d_cosim cannot serve a dc analysis and then a transient, or two dc analyses, in one ngspice run (the second
    finds the Icarus simulation spent), so each sweep is another run of the same deck. A sweep may stop only with
    the DC solver's own stop, which hold_figures accepts below the first lost cell; any other error fails.
    """
    deck = folder / "run.sp"
    if not deck.is_file():
        raise measure.MeasureError(f"no bench deck {deck}")
    stopped = []
    for pattern, control in enumerate(SWEEP_CONTROLS):
        (folder / f"hold{pattern}.sp").write_text(hold_deck(deck.read_text(), control.read_text()))
        (folder / f"hold{pattern}.txt").unlink(missing_ok=True)
        with open(folder / f"hold{pattern}.log", "w") as log:
            subprocess.run(["ngspice", "-b", f"hold{pattern}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        stopped.append(sweep_stopped((folder / f"hold{pattern}.log").read_text(errors="replace"), folder, pattern))
    return stopped


def sweep_stopped(text, folder=".", pattern=0):
    """Whether a hold sweep's log shows the DC solver's stop; any other error raises."""
    errors = [line.strip() for line in text.splitlines() if HOLD_ERRORS.search(line)]
    others = [line for line in errors if not SWEEP_STOP.search(line)]
    if errors and not any(line.endswith("dc simulation(s) aborted") for line in errors):
        others = errors
    if others:
        raise measure.MeasureError(f"the hold sweep failed ({others[:2]}); see {folder}/hold{pattern}.log")
    if not re.search(r"(?m)^Total iterations = \d+\s*$", text):
        raise measure.MeasureError(f"the hold sweep did not finish; see {folder}/hold{pattern}.log")
    return bool(errors)


def total_iterations(text):
    found = re.findall(r"(?m)^Total iterations = (\d+)\s*$", text)
    if len(found) != 1:
        raise measure.MeasureError("the hold log holds no single iteration count")
    return int(found[0])


HOLD_COLUMNS = ["v(vdd)", "v(vrail)", "v(hold_select)", "v(hold_a)", "v(hold_b)"]


def hold_drv(tables, rows=16, cols=16):
    """The highest DRV of the checkerboard sweep (vhold_select = 0) and of the inverse one (1), each sweep's rail
    drop, and how many cells lost their data at each sweep's highest DRV."""
    drv, drops, lost = [], [], []
    for select, (table, gate, inverse) in enumerate(zip(tables, ("v(hold_a)", "v(hold_b)"), (False, True))):
        if not np.all(table["v(hold_select)"] == select):
            raise measure.MeasureError(f"the sweep of pattern {select} ran at another pattern select")
        cells, drop, count = measure.hold_sweep_drv(table, measure.cell_pattern(rows, cols, inverse), gate)
        drv.append(cells)
        drops.append(drop)
        lost.append(count)
    return drv, drops, lost


def hold_figures(folder, stopped=(False, False)):
    """Worst DRV over both patterns of the hold sweeps, and its figures: the DRV, its cell and pattern, the cells
    lost at that point, the sweeps' largest supply-to-rail drop, their size, and where a stopped sweep stopped."""
    tables = [measure.read_table(folder / f"hold{pattern}.txt", HOLD_COLUMNS) for pattern in (0, 1)]
    drv, drops, lost = hold_drv(tables)
    (row, col), worst = measure.worst_cell(*drv)
    pattern = 0 if drv[0].get((row, col)) == worst else 1
    logs = [(folder / f"hold{pattern}.log").read_text(errors="replace") for pattern in (0, 1)]
    figures = {
        "worst_drv_v": round(worst, 4),
        "worst_cell": row * 16 + col,
        "worst_pattern": pattern,
        "cells_lost_at_worst": lost[pattern],
        "rail_drop_mv": round(max(drops) * 1000, 3),
        "hold_points": sum(int(table["scale"].size) for table in tables),
        "hold_iterations": sum(total_iterations(text) for text in logs),
    }
    for index, (table, stop) in enumerate(zip(tables, stopped)):
        if stop:
            figures[f"hold_stop_v_{('checkerboard', 'inverse')[index]}"] = round(float(table["v(vdd)"].min()), 4)
    return worst, figures


def retention_figures(folder, vdd, stopped=(False, False)):
    figures = {}

    search = measure.read_table(folder / "search.txt", ["v(clk)", STBY, "v(locked)", "v(vrail)", "v(hold)"])
    time = search["scale"]
    hold_start = measure.first_rise(time, search["v(hold)"], 0.5)
    rail = measure.value_at(time, search["v(vrail)"], hold_start)
    figures["rail_v"] = round(rail, 4)
    figures["lock_cycles"] = measure.lock_cycles(search, vdd, stby=STBY)

    read = measure.read_table(folder / "read.txt", ["v(strobe)", *Q_NAMES])
    figures["errors"] = measure.count_read_errors(read, Q_NAMES, measure.checkerboard(), vdd)

    worst, held = hold_figures(folder, stopped)
    figures["margin_mv"] = round((rail - worst) * 1000, 2)
    return figures | held


def retention(folder, vdd):
    stopped = run_hold_sweeps(folder)
    return retention_figures(folder, vdd, stopped)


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


BENCHES = {"function": function_figures, "retention": retention, "ripple": ripple_figures,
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

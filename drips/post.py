"""Figures from a bench's data files, printed as name = value for signoff.

Run from the project's root as `python3 -m drips.post BENCH`; the run folder is $SIGNOFF_DIR.
"""

import math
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
HOLD_ERRORS = re.compile(r"(?im)^\s*error\b|aborted|interrupted|too many iterations|timestep too small|"
                         r"can ?not be reused|mismatched|unable to open|no such vector|^\s*fatal|transient op")
# A sweep ends at its first point with a core cell past its fold, where ngspice prints these three lines.
SPLIT_STOP = re.compile(r"(?m)^\d+: condition met: stop\s+when v\(hold_split\) < 0\s*\n"
                        r"doAnalyses: (Too many iterations without convergence|pause requested)\s*\n+"
                        r"dc simulation interrupted\s*$")
# A point that the DC solver found by its transient fallback, which is a converged point like any other.
TRANSIENT_OP = re.compile(r"(?m)^Note: Transient op started\s*\nNote: Transient op finished successfully\s*$")
# Where the DC solver stops at the fold itself, ngspice prints these and nothing else that HOLD_ERRORS finds.
# The kit's resistor model prints warnings without a line end, so a message may follow one on its line.
SWEEP_STOP = re.compile(r"(?i)(note: transient op started|error: transient op failed, timestep too small|"
                        r"error: the operating point could not be simulated successfully\.|"
                        r"doAnalyses: DC:\s+Timestep too small;\s+vsupply = [-+0-9.e]+: "
                        r"(cause unrecorded\.|trouble with node \"[\w.]+\")|"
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
    """The bench's own deck with its control block replaced by the hold sweep's, and the bench elements ahead of that
    block in the sweep file added before it, so both runs hold the same devices and draw the same mismatch."""
    blocks = re.findall(r"(?ims)^\.control\b.*?^\.endc\b", deck)
    if len(blocks) != 1:
        raise measure.MeasureError(f"the deck has {len(blocks)} control blocks, not one")
    sweep = re.findall(r"(?ims)^\.control\b.*?^\.endc\b", control)
    if len(sweep) != 1:
        raise measure.MeasureError("the hold sweep file holds no control block")
    elements = control[:control.index(sweep[0])]
    return deck.replace(blocks[0], elements + sweep[0])


# The hold sweeps need the transient's instances and draws up to the last core cell and nothing after it: the
# array's cells are the last devices of drips_array, so each level keeps its instances up to the one named here.
HOLD_CUTS = (("drips_core", "xarray"), ("drips_macro", "xcore"))
HOLD_SUFFIX = "_hold"
TIE_OHMS = "1g"  # holds a net that only removed instances drove, at no load on a driven one
DRAW = re.compile(r"(?m)^(draw_\w+) = (\S+)\s*$")


def logical_lines(text):
    """SPICE lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_nodes(line):
    """The nodes of a subcircuit instance line: every word between its name and its subcircuit, less parameters."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise measure.MeasureError(f"cannot read the instance line '{line[:60]}'")
    return words[1:-1]


def renamed(line, renames):
    words = line.split()
    model = max(index for index, word in enumerate(words) if "=" not in word)
    words[model] = renames.get(words[model], words[model])
    return " ".join(words)


def cut_subckt(deck, name, last, renames):
    """Subcircuit name as name_hold, with its instances after last removed. A net that a removed instance shared
    with what is kept gets a tie to VSS, so the gates it fed sit low (STBY, ISOLATE and CODE low leave the pass device
    and the rail switch on) and no node floats. Kept instances of a renamed subcircuit take the renamed one."""
    found = re.findall(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", deck)
    if len(found) != 1:
        raise measure.MeasureError(f"the deck defines {name} {len(found)} times, not once")
    lines = logical_lines(found[0])
    ports = lines[0].split()[2:]
    if "VSS" not in [port.upper() for port in ports]:
        raise measure.MeasureError(f"{name} has no VSS port")
    kept, removed, seen = [], [], False
    for line in lines[1:-1]:
        line = line.split(";")[0].rstrip()
        word = line.split()[0].lower() if line.split() else ""
        if not word or word.startswith("*"):
            continue
        if word[0] != "x":
            raise measure.MeasureError(f"{name} holds an element that is not an instance: '{line[:60]}'")
        (removed if seen else kept).append(line)
        seen = seen or word == last
    if not seen:
        raise measure.MeasureError(f"{name} has no instance {last}")
    kept = [renamed(line, renames) for line in kept]
    shared = {node.lower() for line in kept for node in instance_nodes(line)} | {port.lower() for port in ports}
    ties = sorted({node.lower() for line in removed for node in instance_nodes(line)} & shared)
    body = [f".subckt {name}{HOLD_SUFFIX} {' '.join(ports)}", *kept]
    body += [f"rtie_{node} {node} VSS {TIE_OHMS}" for node in ties if node != "vss"]
    return "\n".join(body + [f".ends {name}{HOLD_SUFFIX}"])


def hold_netlist(deck):
    """The transient deck with its macro cut after the array, for the hold sweeps."""
    renames, definitions = {}, []
    for name, last in HOLD_CUTS:
        definitions.append(cut_subckt(deck, name, last, renames))
        renames[name] = name + HOLD_SUFFIX
    top = r"(?im)^(x1\s.*\s)drips_macro\s*$"
    if len(re.findall(top, deck)) != 1:
        raise measure.MeasureError("the deck has no single x1 instance of drips_macro")
    deck = re.sub(top, rf"\1drips_macro{HOLD_SUFFIX}", deck)
    control = deck.index(re.findall(r"(?ims)^\.control\b", deck)[0])
    return deck[:control] + "\n".join(definitions) + "\n\n" + deck[control:]


def draws(text, where):
    found = dict(DRAW.findall(text))
    if not {"draw_early", "draw_last"} <= set(found):
        raise measure.MeasureError(f"{where} prints no mismatch draws")
    return found


def check_draws(transient, sweeps):
    """Each sweep run drew the transient's mismatch: the same values on an early device and on the last core cell's
    last device."""
    expected = draws(transient, "the transient's log")
    for pattern, text in enumerate(sweeps):
        found = draws(text, f"hold sweep {pattern}")
        if any(found[name] != expected[name] for name in ("draw_early", "draw_last")):
            raise measure.MeasureError(f"hold sweep {pattern} drew other mismatch than the transient ({found})")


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
        (folder / f"hold{pattern}.sp").write_text(hold_deck(hold_netlist(deck.read_text()), control.read_text()))
        (folder / f"hold{pattern}.txt").unlink(missing_ok=True)
        with open(folder / f"hold{pattern}.log", "w") as log:
            subprocess.run(["ngspice", "-b", f"hold{pattern}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        stopped.append(sweep_stopped((folder / f"hold{pattern}.log").read_text(errors="replace"), folder, pattern))
    check_draws((folder / "run.log").read_text(errors="replace"),
                [(folder / f"hold{pattern}.log").read_text(errors="replace") for pattern in (0, 1)])
    return stopped


def sweep_stopped(text, folder=".", pattern=0):
    """Whether a hold sweep's log shows the DC solver's stop; the sweep's own stop at its first lost cell is its
    normal end, and any other error raises."""
    text = TRANSIENT_OP.sub("", SPLIT_STOP.sub("", text, count=1))
    errors = [line.strip() for line in text.splitlines() if HOLD_ERRORS.search(line)]
    others = [line for line in errors if not SWEEP_STOP.search(line)]
    if errors and not any(line.endswith("dc simulation(s) aborted") for line in errors):
        others = errors
    if others:
        # The solver's own words stay in the log: signoff voids a run whose post prints them.
        raise measure.MeasureError(f"the hold sweep failed with {len(others)} solver message(s); see {folder}/hold{pattern}.log")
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


def transient_figures(folder, vdd):
    """The retention transient's own figures: the calibrated rail, the lock and the read errors."""
    figures = {}
    search = measure.read_table(folder / "search.txt", ["v(clk)", STBY, "v(locked)", "v(vrail)", "v(hold)"])
    time = search["scale"]
    hold_start = measure.first_rise(time, search["v(hold)"], 0.5)
    figures["rail_v"] = round(measure.value_at(time, search["v(vrail)"], hold_start), 4)
    figures["lock_cycles"] = measure.lock_cycles(search, vdd, stby=STBY)

    read = measure.read_table(folder / "read.txt", ["v(strobe)", *Q_NAMES])
    figures["errors"] = measure.count_read_errors(read, Q_NAMES, measure.checkerboard(), vdd)
    return figures


def retention_figures(folder, vdd, stopped=(False, False)):
    figures = transient_figures(folder, vdd)
    worst, held = hold_figures(folder, stopped)
    figures["margin_mv"] = round((figures["rail_v"] - worst) * 1000, 2)
    return figures | held


def retention(folder, vdd):
    """The transient's figures, and the margin from the hold sweeps. Where a sweep fails, margin_mv and
    worst_drv_v are left out, so their rows fail as not measured, and the transient's figures still stand."""
    figures = transient_figures(folder, vdd)
    try:
        stopped = run_hold_sweeps(folder)
        worst, held = hold_figures(folder, stopped)
    except measure.MeasureError as error:
        print(f"post retention: margin_mv not measured: {error}", file=sys.stderr)
        return figures
    figures["margin_mv"] = round((figures["rail_v"] - worst) * 1000, 2)
    return figures | held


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


# CANARY BANK
CANARY_SETS = range(4)
STEP_SETS = (0,)  # the step bench runs the set that TRIM 00 selects, the one its rows read
FAIL_SAMPLE_S = 750e-9
SAMPLE_GUARD_S = 3e-9  # CRST rises on the sampling edge and kicks the virtual supplies
SETTLE_SPACING_S = 250e-9
MAX_SETTLE_RATIO = 0.9


def code_moves(time, crst, vdd):
    """CODE moves at every falling edge of CRST, the first of which ends the start-up rewrite."""
    moves = measure.crossings(time, crst, vdd / 2, "fall")
    if moves.size < 2:
        raise measure.MeasureError("CRST falls fewer than twice, so no code step can be timed")
    return moves


def settle_error(time, value, sample):
    """Distance from the settled value at the sample, extrapolated from three points SETTLE_SPACING_S apart as an
    exponential approach. A drift that does not slow down by a tenth between them counts as ten times its last
    interval."""
    v0, v1, v2 = (measure.value_at(time, value, sample - k * SETTLE_SPACING_S) for k in (2, 1, 0))
    first, last = v1 - v0, v2 - v1
    if last == 0:
        return 0.0
    ratio = last / first if first != 0 else math.inf
    if ratio <= 0:
        return abs(last)
    if ratio >= MAX_SETTLE_RATIO:
        return abs(last) * MAX_SETTLE_RATIO / (1 - MAX_SETTLE_RATIO) + abs(last)
    return abs(last) * ratio / (1 - ratio)


def step_times(table, vdd):
    time = table["scale"]
    moves = code_moves(time, table["v(crst)"], vdd)
    moves = moves[moves + FAIL_SAMPLE_S <= time[-1]]
    return moves, moves + FAIL_SAMPLE_S - SAMPLE_GUARD_S


def stepped_trip(table, vdd, vv_names):
    """Rail at the first failing sample, FAIL's delay from that step's CODE move, the virtual supplies' distance
    from settled at the sample of the last passing step, and whether the canary failed at all. A canary that
    holds through the staircase gives the last sampled rail, a whole step as its delay and the last step's
    settling. The last item is the failing step's index in the sample times, or None."""
    time = table["scale"]
    moves, samples = step_times(table, vdd)
    fail = table["v(fail)"]
    if measure.value_at(time, fail, moves[0]) > vdd / 2:
        raise measure.MeasureError("FAIL is high when the search starts")
    failing = [step for step, sample in enumerate(samples) if measure.value_at(time, fail, sample) > vdd / 2]
    if not failing:
        error = max(settle_error(time, table[name], samples[-1]) for name in vv_names)
        return measure.value_at(time, table["v(vrail)"], samples[-1]), float(np.diff(moves).max()), error, None
    step = failing[0]
    if step == 0:
        raise measure.MeasureError("the canary fails at the first step, above the staircase")
    move = moves[step]
    if measure.value_at(time, fail, move) > vdd / 2:
        raise measure.MeasureError("FAIL is still high from the step before when the failing step starts")
    flip = measure.first_rise(time, fail, vdd / 2, after=move) - move
    error = max(settle_error(time, table[name], samples[step - 1]) for name in vv_names)
    return measure.value_at(time, table["v(vrail)"], samples[step]), flip, error, step


CODE_NAMES = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
BELOW_FLOOR = "v(swi)"  # the bench's own target takes over from the string below CODE 0
LOCK_STEPS = 2
FLOOR_LOCK_CODE = 2


def code_at(table, vdd, when):
    """The string's CODE at a time, from its Gray-coded bits, or None where the staircase is below the floor."""
    time = table["scale"]
    if measure.value_at(time, table[BELOW_FLOOR], when) > 0.5:
        return None
    code = bit = 0
    for name in CODE_NAMES:
        bit ^= int(measure.value_at(time, table[name], when) > vdd / 2)
        code = 2 * code + bit
    return code


def lock_level(table, vdd, samples, failing):
    """Rail at the code where the search locks: two above the failing one, or CODE 2 when the canary fails at
    CODE 0, below the floor or not at all. The level is read from the staircase's own earlier sample."""
    code = code_at(table, vdd, samples[failing]) if failing is not None else None
    target = FLOOR_LOCK_CODE if code is None or code == 0 else code + LOCK_STEPS
    for sample in samples:
        if code_at(table, vdd, sample) == target:
            return measure.value_at(table["scale"], table["v(vrail)"], sample), code
    raise measure.MeasureError(f"the staircase never samples CODE {target}, where the search would lock")


def canary_step_figures(folder, vdd, sets=STEP_SETS):
    figures = {}
    for index in sets:
        vv_names = [f"v(xk.vvh{index})", f"v(xk.vvl{index})"]
        table = measure.read_table(folder / f"step_set{index}.txt",
                                   ["v(vrail)", "v(fail)", "v(crst)", BELOW_FLOOR, *CODE_NAMES, *vv_names])
        try:
            trip, flip, drift, failing = stepped_trip(table, vdd, vv_names)
            lock, code = lock_level(table, vdd, step_times(table, vdd)[1], failing)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"set {index}: {error}") from None
        figures[f"fails_set{index}"] = int(failing is not None)
        figures[f"fail_code_set{index}"] = -1 if code is None else code
        figures[f"stepped_trip_v_set{index}"] = round(trip, 4)
        figures[f"flip_ns_set{index}"] = round(flip * 1e9, 1)
        figures[f"vv_settle_mv_set{index}"] = round(drift * 1000, 3)
        if index == 0:
            figures["lock_v"] = round(lock, 4)
    return figures


def dc_trip(rail, high, low):
    """Rail at which a canary written high on `high` first reads the other way, interpolated between points."""
    split = high - low
    if not np.all(np.diff(rail) < 0):
        raise measure.MeasureError("the DC sweep does not lower the rail at every point")
    if split[0] <= rail[0] / 2:
        raise measure.MeasureError(f"the canary does not start written (split {split[0]:.3f} V at {rail[0]:.3f} V)")
    flipped = np.nonzero(split < 0)[0]
    if flipped.size == 0:
        raise measure.MeasureError("a canary holds down to the end of the DC sweep")
    i = flipped[0]
    return float(rail[i - 1] + split[i - 1] * (rail[i] - rail[i - 1]) / (split[i - 1] - split[i]))


def canary_dc_figures(folder, vdd):
    figures = {}
    for index in CANARY_SETS:
        nodes = [f"v(xk.qh{index})", f"v(xk.qbh{index})", f"v(xk.qbl{index})", f"v(xk.ql{index})"]
        table = measure.read_table(folder / f"dc_set{index}.txt", ["v(vrail)", f"v(vctrl{index})", *nodes])
        rail = table["v(vrail)"]
        try:
            one = dc_trip(rail, table[nodes[0]], table[nodes[1]])
            zero = dc_trip(rail, table[nodes[2]], table[nodes[3]])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"set {index}: {error}") from None
        figures[f"vctrl_v_set{index}"] = round(float(table[f"v(vctrl{index})"][0]), 4)
        figures[f"dc_trip_one_v_set{index}"] = round(one, 4)
        figures[f"dc_trip_zero_v_set{index}"] = round(zero, 4)
        figures[f"dc_trip_v_set{index}"] = round(max(one, zero), 4)
    return figures


BENCHES = {"function": function_figures, "retention": retention, "ripple": ripple_figures,
           "vref_missing": vref_missing_figures, "canary_step": canary_step_figures, "canary_dc": canary_dc_figures}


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

import numpy as np
import pytest

from drips import post

VDD = 1.2


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def ripple_folder(tmp_path, fail_pulses, fail_high_at_start=False, ripple_mv=10.0):
    time = np.linspace(0, 20e-6, 20001)
    window = (time > 10e-6).astype(float)
    rail = 0.5 + np.where(window > 0, ripple_mv / 2000 * np.sign(np.sin(2 * np.pi * 1e6 * time)), 0)
    fail = np.zeros_like(time)
    for start in fail_pulses:
        fail[(time > start) & (time < start + 0.2e-6)] = VDD
    if fail_high_at_start:
        fail[(time > 9.5e-6) & (time < 10.5e-6)] = VDD
    write_table(tmp_path / "ripple.txt", {"time": time, "v(vrail)": rail, "v(x1.fail)": fail, "v(window)": window})
    (tmp_path / "cells.spice").write_text(".subckt drips_canary_bank A\nxd A drips_detector\n.ends\n")
    return tmp_path


def test_ripple_counts_trips_after_the_window_opens(tmp_path):
    figures = post.ripple_figures(ripple_folder(tmp_path, [5e-6, 12e-6, 15e-6, 18e-6]), VDD)
    assert figures["canary_trips"] == 3
    assert figures["rail_ripple_mv"] == pytest.approx(10.0, rel=0.01)
    assert figures["bank_extracted"] == 0


def test_ripple_with_fail_high_at_the_start_fails(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        post.ripple_figures(ripple_folder(tmp_path, [], fail_high_at_start=True), VDD)


def test_post_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["post", "ripple"]) == 1


def test_post_with_missing_files_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["post", "retention"]) == 1
    assert post.main(["post", "function"]) == 1


def test_post_unknown_bench_is_a_usage_error():
    assert post.main(["post", "nokit"]) == 2


def retention_folder(tmp_path):
    period = 500e-9
    time = np.arange(0, 120 * period, period / 50)
    phase = (time % period) / period
    clk = np.where(phase < 0.5, 0.0, VDD)
    stby = np.where(time > 3.5 * period + 2e-9, VDD, 0.0)
    locked = np.where(time > 69.5 * period + 2e-9, VDD, 0.0)
    hold = np.where(time > 100 * period, 1.0, 0.0)
    rail = np.full_like(time, 0.36)
    write_table(tmp_path / "search.txt", {"time": time, "v(clk)": clk, "v(x1.stby)": stby, "v(locked)": locked,
                                          "v(vrail)": rail, "v(hold)": hold})
    words = post.measure.checkerboard()
    read_time = np.linspace(0, 16e-6, 16 * 100 + 1)
    slot = np.minimum((read_time / 1e-6).astype(int), 15)
    strobe = np.where(((read_time / 1e-6) % 1 > 0.4) & ((read_time / 1e-6) % 1 < 0.6), VDD, 0.0)
    columns = {"time": read_time, "v(strobe)": strobe}
    for index, name in enumerate(post.Q_NAMES):
        columns[name] = np.array([word[index] for word in words])[slot] * VDD
    write_table(tmp_path / "read.txt", columns)
    return tmp_path


def hold_folder(tmp_path, worst_a=0.15, worst_b=0.12, drop=0.002, iterations=2345):
    """hold0.txt and hold1.txt, one a pattern; in each, cell (2, 3) holds its bit down to the given DRV and the
    others to 0.08 V."""
    supply = np.round(np.arange(0.5, 0.06 - 0.00125, -0.0025), 6)
    rail = supply - drop
    gate = np.clip((supply - 0.45) / 0.05, 0, 1)
    for inverse, worst in ((0, worst_a), (1, worst_b)):
        columns = {"v-sweep": supply, "v(vdd)": supply, "v(vrail)": rail,
                   "v(hold_select)": np.full_like(supply, inverse),
                   "v(hold_a)": 0 * gate if inverse else gate, "v(hold_b)": gate if inverse else 0 * gate}
        for row in range(16):
            for col in range(16):
                drv = worst if (row, col) == (2, 3) else 0.08
                one = ((row + col) % 2) ^ inverse
                held = np.where(rail > drv, rail, 0.0)
                flipped = np.where(rail > drv, 0.0, rail)
                columns[f"v(x1.xcore.xarray.xr{row}c{col}.q)"] = held if one else flipped
                columns[f"v(x1.xcore.xarray.xr{row}c{col}.qb)"] = flipped if one else held
        write_table(tmp_path / f"hold{inverse}.txt", columns)
        (tmp_path / f"hold{inverse}.log").write_text(f"Total analysis time = 1.0\nTotal iterations = {iterations}\n")
    return tmp_path


def test_retention_figures_known_answer(tmp_path):
    figures = post.retention_figures(hold_folder(retention_folder(tmp_path)), VDD)
    assert figures["errors"] == 0
    assert figures["lock_cycles"] == 66
    assert figures["rail_v"] == pytest.approx(0.36)
    assert figures["worst_drv_v"] == pytest.approx(0.15, abs=0.003)
    assert figures["margin_mv"] == pytest.approx(210, abs=3)
    assert figures["worst_cell"] == 2 * 16 + 3
    assert figures["rail_drop_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["worst_pattern"] == 0
    assert figures["cells_lost_at_worst"] == 1
    assert figures["hold_points"] == 2 * 177
    assert figures["hold_iterations"] == 2 * 2345


@pytest.mark.parametrize("worst_a, worst_b", [(0.19, 0.11), (0.11, 0.19)])
def test_retention_worst_drv_from_either_pattern(tmp_path, worst_a, worst_b):
    figures = post.retention_figures(hold_folder(retention_folder(tmp_path), worst_a, worst_b), VDD)
    assert figures["worst_drv_v"] == pytest.approx(0.19, abs=0.003)
    assert figures["margin_mv"] == pytest.approx(170, abs=3)
    assert figures["worst_pattern"] == (0 if worst_a > worst_b else 1)


def test_retention_without_hold_sweep_fails(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        post.retention_figures(retention_folder(tmp_path), VDD)


def test_retention_hold_sweep_with_rail_drop_fails(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        post.retention_figures(hold_folder(retention_folder(tmp_path), drop=0.006), VDD)


def test_retention_hold_sweep_missing_a_pattern_fails(tmp_path):
    folder = hold_folder(retention_folder(tmp_path))
    (folder / "hold1.txt").unlink()
    with pytest.raises(post.measure.MeasureError):
        post.retention_figures(folder, VDD)


def test_retention_hold_sweep_at_the_wrong_pattern_fails(tmp_path):
    folder = hold_folder(retention_folder(tmp_path))
    (folder / "hold1.txt").write_text((folder / "hold0.txt").read_text())
    with pytest.raises(post.measure.MeasureError):
        post.retention_figures(folder, VDD)


STOP = ("Note: Transient op started\nOSDI(debug) n.x1.xrs36.nr1: WARNING: V(i2,c) voltage is greater than "
        "specified by vmaxError: Transient op failed, timestep too small\n"
        "Error: The operating point could not be simulated successfully.\n"
        "doAnalyses: DC:  Timestep too small;  vsupply = 0.1125: cause unrecorded.\n"
        "dc simulation(s) aborted\nif_getstat: Internal Error: can't get a name for analysis parameter 53\n"
        "Total iterations = 17\nError: incomplete or empty netlist\n")


def test_sweep_stop_is_told_from_other_errors():
    assert post.sweep_stopped("Total iterations = 17\n") is False
    assert post.sweep_stopped(STOP) is True
    assert post.sweep_stopped(STOP.replace("cause unrecorded.", 'trouble with node "x1.xcore.xarray.xr0c0.q"')) is True
    for text in (STOP.replace("DC:", "TRAN:"), "Error: no such vector v(x)\nTotal iterations = 3\n",
                 STOP.replace("cause unrecorded.", "trouble with node x1.q"),
                 "dc simulation(s) aborted\n", STOP.replace("dc simulation(s) aborted\n", ""),
                 STOP + "Error: unknown subckt: x\n"):
        with pytest.raises(post.measure.MeasureError):
            post.sweep_stopped(text)


SPLIT_END = ("Warning: singular matrix:  check node vrail\n519: condition met: stop  when v(hold_split) < 0\n"
             "doAnalyses: Too many iterations without convergence\n\ndc simulation interrupted\n"
             "draw_early = 0.000399516\nTotal iterations = 2172\n")


def test_sweep_that_ends_at_its_first_lost_cell_is_not_a_stop():
    assert post.sweep_stopped(SPLIT_END) is False
    paused = SPLIT_END.replace("Too many iterations without convergence", "pause requested")
    assert post.sweep_stopped(paused) is False
    fallback = "Note: Transient op started\nNote: Transient op finished successfully\n" + SPLIT_END
    assert post.sweep_stopped(fallback) is False
    with pytest.raises(post.measure.MeasureError):
        post.sweep_stopped("Note: Transient op started\n" + SPLIT_END)
    with pytest.raises(post.measure.MeasureError):
        post.sweep_stopped(SPLIT_END.replace("Too many iterations without convergence", "pause refused"))
    for text in (SPLIT_END.replace("hold_split", "hold_split0"), SPLIT_END.replace("519: condition met", "condition"),
                 SPLIT_END.replace("dc simulation interrupted", "tran simulation interrupted"),
                 SPLIT_END + "dc simulation interrupted\n", SPLIT_END + "Error: no such vector v(x)\n"):
        with pytest.raises(post.measure.MeasureError):
            post.sweep_stopped(text)


def test_stopped_sweep_reports_where_it_stopped(tmp_path):
    figures = post.retention_figures(hold_folder(retention_folder(tmp_path)), VDD, stopped=(False, True))
    assert figures["hold_stop_v_inverse"] == pytest.approx(0.06)
    assert "hold_stop_v_checkerboard" not in figures


def test_retention_hold_log_without_iterations_fails(tmp_path):
    folder = hold_folder(retention_folder(tmp_path))
    (folder / "hold0.log").write_text("dc simulation(s) aborted\n")
    with pytest.raises(post.measure.MeasureError):
        post.retention_figures(folder, VDD)


def test_hold_deck_replaces_the_control_block():
    deck = "title\nv1 a 0 1\n.control\ntran 1n 1u\n.endc\nr1 a 0 1k\n.end\n"
    control = "* generated\nbtie a 0 I=1e-3*v(a)\n.control\ndc v1 0 1 0.1\n.endc\n"
    assert post.hold_deck(deck, control) == ("title\nv1 a 0 1\n* generated\nbtie a 0 I=1e-3*v(a)\n.control\n"
                                             "dc v1 0 1 0.1\n.endc\nr1 a 0 1k\n.end\n")
    with pytest.raises(post.measure.MeasureError):
        post.hold_deck(deck.replace("r1 a 0 1k", ".control\nop\n.endc"), control)
    with pytest.raises(post.measure.MeasureError):
        post.hold_deck(deck, "* nothing\n")


def test_hold_sweeps_without_deck_fail(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        post.run_hold_sweeps(tmp_path)


def test_retention_without_search_data_fails(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        post.retention_figures(tmp_path, VDD)


def test_failed_hold_sweep_leaves_the_margin_out_and_keeps_the_transient(tmp_path, capsys):
    figures = post.retention(retention_folder(tmp_path), VDD)
    assert "margin_mv" not in figures and "worst_drv_v" not in figures
    assert figures["errors"] == 0 and figures["lock_cycles"] == 66
    assert "margin_mv not measured" in capsys.readouterr().err


def test_retention_without_transient_data_fails_even_before_the_sweeps(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        post.retention(tmp_path, VDD)



CUT_DECK = """title
.subckt drips_core VDD VSS STBY FAIL VRAIL
xregulator VRAIL STBY VDD cell
xarray VRAIL VSS Q cell ; the last cells
xbank VDD VSS STBY FAIL
+ bank
xw_fail FAIL VSS cparasitic c=10f
.ends drips_core
.subckt drips_macro VDD VSS VRAIL LOCKED
xcore VDD VSS STBY FAIL VRAIL drips_core
xcal VDD VSS FAIL LOCKED bank
.ends drips_macro
x1 vdd 0 vrail locked drips_macro
.control
tran 1n 1u
.endc
.end
"""


def test_hold_netlist_keeps_the_instances_up_to_the_array_and_ties_what_they_lose():
    cut = post.hold_netlist(CUT_DECK)
    core = cut.split(".subckt drips_core_hold VDD VSS STBY FAIL VRAIL\n")[1].split(".ends")[0].splitlines()
    assert core[:2] == ["xregulator VRAIL STBY VDD cell", "xarray VRAIL VSS Q cell"]
    assert sorted(core[2:]) == ["rtie_fail fail VSS 1g", "rtie_stby stby VSS 1g", "rtie_vdd vdd VSS 1g"]
    macro = cut.split(".subckt drips_macro_hold VDD VSS VRAIL LOCKED\n")[1].split(".ends")[0].splitlines()
    assert macro[0] == "xcore VDD VSS STBY FAIL VRAIL drips_core_hold"
    assert "rtie_locked locked VSS 1g" in macro and not [line for line in macro if line.startswith("xcal")]
    assert "x1 vdd 0 vrail locked drips_macro_hold\n" in cut
    assert cut.index(".subckt drips_macro_hold") < cut.index(".control")
    # the transient's own subcircuits stay as they were
    assert ".subckt drips_core VDD VSS STBY FAIL VRAIL\nxregulator" in cut


@pytest.mark.parametrize("change", [("xarray VRAIL VSS Q cell ; the last cells\n", ""),
                                    ("x1 vdd 0 vrail locked drips_macro", "x1 vdd 0 vrail locked other"),
                                    ("xw_fail FAIL VSS cparasitic c=10f", "cw_fail FAIL VSS 10f"),
                                    (".subckt drips_core VDD VSS", ".subckt drips_core VDD GND")])
def test_hold_netlist_that_cannot_cut_fails(change):
    with pytest.raises(post.measure.MeasureError):
        post.hold_netlist(CUT_DECK.replace(*change))


def test_draw_check_needs_both_draws_in_every_log():
    transient = "draw_early = 0.0004\ndraw_last = -0.0021\n"
    post.check_draws(transient, [transient, "x\n" + transient])
    for sweeps in (["draw_early = 0.0004\n", transient], [transient, transient.replace("-0.0021", "-0.0022")]):
        with pytest.raises(post.measure.MeasureError):
            post.check_draws(transient, sweeps)
    with pytest.raises(post.measure.MeasureError):
        post.check_draws("no draws\n", [transient, transient])

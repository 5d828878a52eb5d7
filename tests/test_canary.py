import numpy as np
import pytest

from drips import post
from drips.measure import MeasureError

VDD = 1.2
STEP = 1e-6
FIRST_MOVE = 3e-6


def pwl(time, corners):
    points = np.array(corners)
    return np.interp(time, points[:, 0], points[:, 1])


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def gray_bit(code, place):
    return VDD * (((code ^ (code >> 1)) >> place) & 1)


def approach(since, step, constant, linear):
    if linear:
        return -step * since / constant
    return step * np.exp(-since / constant)


def settled_error(step, constant):
    return step * np.exp(-(750e-9 - post.SAMPLE_GUARD_S) / constant) * 1000


def step_columns(fail_below, flip=300e-9, settle_high=(0.02, 200e-9), settle_low=(0.1, 250e-9), steps=17, index=0,
                 linear=False):
    """A staircase from CODE 9 (0.48 V) in 20 mV steps at FIRST_MOVE + k x STEP, below the floor after CODE 0, CRST high from the start to the first
    move and for 250 ns before every later one, FAIL rising `flip` after the first move to a rail under
    `fail_below`, and virtual supplies that settle exponentially within each step from (step, time constant),
    or fall linearly at step per time constant."""
    time = np.arange(0, FIRST_MOVE + steps * STEP + 1e-9, 1e-9)
    moves = FIRST_MOVE + STEP * np.arange(steps)
    levels = 0.48 - 0.02 * np.arange(steps)
    crst = [(0, VDD), (FIRST_MOVE, VDD), (FIRST_MOVE + 1e-9, 0)]
    for move in moves[1:]:
        crst += [(move - 250e-9, 0), (move - 249e-9, VDD), (move, VDD), (move + 1e-9, 0)]
    rail = np.full_like(time, 0.50)
    since = np.zeros_like(time)
    fail = np.zeros_like(time)
    for move, level in zip(moves, levels):
        after = time >= move
        rail[after] = level
        since[after] = time[after] - move
    codes = [(move, 9 - k) for k, move in enumerate(moves)]
    bits = {name: [(0, gray_bit(10, place))] for place, name in enumerate(post.CODE_NAMES[::-1])}
    below = [(0, 0)]
    for move, code in codes:
        for place, name in enumerate(post.CODE_NAMES[::-1]):
            before = bits[name][-1][1]
            bits[name] += [(move, before), (move + 1e-9, gray_bit(max(code, 0), place))]
        below += [(move, below[-1][1]), (move + 1e-9, float(code < 0))]
    failing = [move for move, level in zip(moves, levels) if level < fail_below]
    if failing:
        fail = pwl(time, [(0, 0), (failing[0] + flip, 0), (failing[0] + flip + 2e-9, VDD), (time[-1], VDD)])
    return {
        "time": time,
        "v(vrail)": rail,
        "v(vdd)": np.full_like(time, VDD),
        "v(fail)": fail,
        "v(crst)": pwl(time, crst),
        **{name: pwl(time, corners) for name, corners in bits.items()},
        "v(swi)": pwl(time, below),
        f"v(vctrl{index})": np.full_like(time, 0.26),
        f"v(xk.vvh{index})": rail - 0.01 + approach(since, *settle_high, linear),
        f"v(xk.vvl{index})": rail - 0.01 + approach(since, *settle_low, linear),
    }


def step_folder(tmp_path, sets):
    for index, arguments in enumerate(sets):
        write_table(tmp_path / f"step_set{index}.txt", step_columns(**arguments, index=index))
    return tmp_path


def test_stepped_trip_known_answer(tmp_path):
    figures = post.canary_step_figures(step_folder(tmp_path, [
        {"fail_below": 0.35, "flip": 300e-9},
        {"fail_below": 0.31, "flip": 500e-9, "settle_high": (0.1, 250e-9), "settle_low": (0.02, 200e-9)},
        {"fail_below": 0.27, "flip": 100e-9},
        {"fail_below": 0.45, "flip": 650e-9},
    ]), VDD, sets=post.CANARY_SETS)
    assert figures["stepped_trip_v_set0"] == pytest.approx(0.34, abs=1e-4)
    assert figures["flip_ns_set0"] == pytest.approx(301, abs=2)
    assert figures["vv_settle_mv_set0"] == pytest.approx(settled_error(0.1, 250e-9), rel=0.02)
    assert settled_error(0.1, 250e-9) == pytest.approx(5.1, abs=0.1)
    assert figures["fail_code_set0"] == 2
    assert figures["lock_v"] == pytest.approx(0.38, abs=1e-4)
    assert figures["stepped_trip_v_set1"] == pytest.approx(0.30, abs=1e-4)
    assert figures["flip_ns_set1"] == pytest.approx(501, abs=2)
    assert figures["vv_settle_mv_set1"] == pytest.approx(settled_error(0.1, 250e-9), rel=0.02)
    assert figures["stepped_trip_v_set2"] == pytest.approx(0.26, abs=1e-4)
    assert figures["stepped_trip_v_set3"] == pytest.approx(0.44, abs=1e-4)
    assert figures["flip_ns_set3"] == pytest.approx(651, abs=2)


def test_fail_at_the_floor_or_below_locks_at_code_2():
    for fail_below, code in ((0.31, 0), (0.27, None)):
        columns = step_columns(fail_below=fail_below)
        table = columns | {"scale": columns["time"]}
        trip, flip, drift, failing = post.stepped_trip(table, VDD, ["v(xk.vvh0)", "v(xk.vvl0)"])
        lock, found = post.lock_level(table, VDD, post.step_times(table, VDD)[1], failing)
        assert trip == pytest.approx(fail_below - 0.01, abs=1e-4)
        assert found == code
        assert lock == pytest.approx(0.34, abs=1e-4)


def test_lock_is_read_from_the_rail_two_codes_up():
    columns = step_columns(fail_below=0.33)
    columns["v(vrail)"] = columns["v(vrail)"] + 0.012
    table = columns | {"scale": columns["time"]}
    trip, flip, drift, failing = post.stepped_trip(table, VDD, ["v(xk.vvh0)", "v(xk.vvl0)"])
    lock, code = post.lock_level(table, VDD, post.step_times(table, VDD)[1], failing)
    assert code == 1
    assert trip == pytest.approx(0.332, abs=1e-4)
    assert lock == pytest.approx(0.372, abs=1e-4)


def test_virtual_supply_that_does_not_slow_down_counts_ten_intervals(tmp_path):
    figures = post.canary_step_figures(step_folder(tmp_path, [
        {"fail_below": 0.35, "settle_high": (0.002, 1e-6), "settle_low": (0.01, 1e-6), "linear": True}]
        + [{"fail_below": 0.35}] * 3), VDD, sets=post.CANARY_SETS)
    assert figures["vv_settle_mv_set0"] == pytest.approx(10 * 0.01 * 250e-9 / 1e-6 * 1000, rel=0.01)
    assert figures["vv_settle_mv_set1"] < 10


def test_set_that_never_fails_reads_the_last_step_and_a_whole_step(tmp_path):
    figures = post.canary_step_figures(step_folder(tmp_path, [{"fail_below": 0.0}] + [{"fail_below": 0.35}] * 3), VDD,
                                       sets=post.CANARY_SETS)
    assert figures["fails_set0"] == 0
    assert figures["fails_set1"] == 1
    assert figures["stepped_trip_v_set0"] == pytest.approx(0.16, abs=1e-4)
    assert figures["flip_ns_set0"] == pytest.approx(1000, abs=1)
    assert figures["vv_settle_mv_set0"] == pytest.approx(settled_error(0.1, 250e-9), rel=0.02)
    assert figures["fail_code_set0"] == -1
    assert figures["lock_v"] == pytest.approx(0.34, abs=1e-4)


def test_fail_high_before_the_search_raises(tmp_path):
    columns = step_columns(fail_below=0.35)
    columns["v(fail)"] = np.full_like(columns["time"], VDD)
    write_table(tmp_path / "step_set0.txt", columns)
    with pytest.raises(MeasureError, match="high when the search starts"):
        post.canary_step_figures(tmp_path, VDD)


def test_missing_step_file_raises(tmp_path):
    step_folder(tmp_path, [{"fail_below": 0.35}] * 3)
    with pytest.raises(MeasureError, match="no data file"):
        post.canary_step_figures(tmp_path, VDD, sets=post.CANARY_SETS)
    with pytest.raises(MeasureError, match="no data file"):
        post.canary_step_figures(tmp_path / "empty", VDD)


def test_garbled_step_file_raises(tmp_path):
    step_folder(tmp_path, [{"fail_below": 0.35}])
    (tmp_path / "step_set0.txt").write_text("time v(vrail) v(fail)\n0 0.5\n1e-9 0.5 nonsense\n")
    with pytest.raises(MeasureError):
        post.canary_step_figures(tmp_path, VDD)


def dc_columns(trip_one, trip_zero, index=0, written=True):
    rail = np.arange(0.55, 0.1399, -0.002)
    one = rail * np.tanh((rail - trip_one) / 0.005)
    zero = rail * np.tanh((rail - trip_zero) / 0.005)
    if not written:
        one = np.where(rail > 0.45, 0.001, one)
    return {
        "v-sweep": rail,
        "v(vrail)": rail,
        f"v(vctrl{index})": np.full_like(rail, 0.26),
        f"v(xk.qh{index})": np.maximum(one, 0),
        f"v(xk.qbh{index})": np.maximum(-one, 0),
        f"v(xk.qbl{index})": np.maximum(zero, 0),
        f"v(xk.ql{index})": np.maximum(-zero, 0),
    }


def dc_folder(tmp_path, sets):
    for index, arguments in enumerate(sets):
        write_table(tmp_path / f"dc_set{index}.txt", dc_columns(**arguments, index=index))
    return tmp_path


def test_dc_trip_known_answer_takes_the_higher_cell_in_both_orders(tmp_path):
    figures = post.canary_dc_figures(dc_folder(tmp_path, [
        {"trip_one": 0.3081, "trip_zero": 0.2583},
        {"trip_one": 0.2583, "trip_zero": 0.3081},
        {"trip_one": 0.20, "trip_zero": 0.21},
        {"trip_one": 0.33, "trip_zero": 0.32},
    ]), VDD)
    assert figures["dc_trip_one_v_set0"] == pytest.approx(0.3081, abs=3e-4)
    assert figures["dc_trip_zero_v_set0"] == pytest.approx(0.2583, abs=3e-4)
    assert figures["dc_trip_v_set0"] == pytest.approx(0.3081, abs=3e-4)
    assert figures["dc_trip_v_set1"] == pytest.approx(0.3081, abs=3e-4)
    assert figures["dc_trip_v_set2"] == pytest.approx(0.21, abs=3e-4)
    assert figures["dc_trip_v_set3"] == pytest.approx(0.33, abs=3e-4)
    assert figures["vctrl_v_set0"] == pytest.approx(0.26)


def test_canary_that_does_not_start_written_raises(tmp_path):
    write_table(tmp_path / "dc_set0.txt", dc_columns(0.30, 0.26, written=False))
    with pytest.raises(MeasureError, match="set 0: the canary does not start written"):
        post.canary_dc_figures(tmp_path, VDD)


def test_canary_that_holds_to_the_end_of_the_sweep_raises(tmp_path):
    write_table(tmp_path / "dc_set0.txt", dc_columns(0.30, 0.05))
    with pytest.raises(MeasureError, match="holds down to the end"):
        post.canary_dc_figures(tmp_path, VDD)


def test_missing_or_garbled_dc_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no data file"):
        post.canary_dc_figures(tmp_path, VDD)
    (tmp_path / "dc_set0.txt").write_text("v-sweep v(vrail)\n0.55 0.55\n0.548 x\n")
    with pytest.raises(MeasureError):
        post.canary_dc_figures(tmp_path, VDD)


def test_post_canary_step_without_files_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["post", "canary_step"]) == 1
    assert post.main(["post", "canary_dc"]) == 1

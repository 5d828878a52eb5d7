import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("gen_clock", ROOT / "tools" / "gen_clock.py")
gen_clock = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gen_clock)


def corners(text):
    pairs = re.findall(r"^\+ (\S+) \{vdd\*(\S+)\}\)?$", text, flags=re.M)
    if not pairs:
        raise ValueError("no PWL corners")
    return np.array([[float(t), float(v)] for t, v in pairs])


def mid_crossings(points, rising):
    time, level = points[:, 0], points[:, 1]
    if rising:
        hits = np.flatnonzero((level[:-1] < 0.5) & (level[1:] >= 0.5))
    else:
        hits = np.flatnonzero((level[:-1] > 0.5) & (level[1:] <= 0.5))
    return time[hits + 1]


def test_function_clock_has_its_two_bursts():
    points = corners(gen_clock.source([*gen_clock.burst(1.25e-6, 16), *gen_clock.burst(31.25e-6, 16)]))
    rises = mid_crossings(points, rising=True)
    falls = mid_crossings(points, rising=False)
    # the first corner at or past half of the edge
    expected = np.concatenate([1.25e-6 + 0.5e-6 * np.arange(16), 31.25e-6 + 0.5e-6 * np.arange(16)]) + 60e-12
    assert rises == pytest.approx(expected, abs=1e-12)
    assert falls == pytest.approx(expected + 250e-9, abs=1e-12)


def test_every_dense_edge_has_a_corner_every_20_ps():
    points = corners(gen_clock.source(gen_clock.burst(250e-9, 2)))
    ramp = (points[:, 1] > 0) & (points[:, 1] < 1)
    steps = np.diff(points[:, 0])[ramp[1:]]
    assert steps.max() == pytest.approx(20e-12, rel=1e-6)
    assert ramp.sum() == 4 * (gen_clock.SEGMENTS - 1)


def test_retention_clock_pauses_through_the_hold():
    pause = (gen_clock.CLOCK_STOP, gen_clock.RETENTION_WAKE)
    points = corners(gen_clock.source(gen_clock.burst(250e-9, 179, dense=[], pauses=[pause])))
    rises = mid_crossings(points, rising=True)
    falls = mid_crossings(points, rising=False)
    # the last edge before the pause falls at 42 us, and the clock rises again at 60.25 us
    assert rises[rises < 50e-6][-1] == pytest.approx(41.75e-6 + 100e-12, abs=1e-12)
    assert falls[falls < 50e-6][-1] == pytest.approx(42e-6 + 100e-12, abs=1e-12)
    assert rises[rises > 50e-6][0] == pytest.approx(60.25e-6 + 100e-12, abs=1e-12)
    assert not ((points[:, 0] > 42.01e-6) & (points[:, 0] < 60.2e-6)).any()
    assert len(rises) == 179 - 36


def test_macro_clock_has_plain_edges():
    points = corners(gen_clock.source(gen_clock.burst(250e-9, 4, dense=[])))
    assert len(points) == 1 + 4 * 4
    assert mid_crossings(points, rising=True) == pytest.approx(250e-9 + 500e-9 * np.arange(4) + 100e-12, abs=1e-12)


def test_corners_out_of_order_fail():
    with pytest.raises(ValueError):
        gen_clock.source([(2e-6, 0.0), (1e-6, 1.0)])


def level_at(points, time):
    points = np.array(points)
    return np.interp(time, points[:, 0], points[:, 1])


def test_address_bits_count_the_rows_of_each_pass():
    passes = [1.1e-6, 31.1e-6]
    bits = [[(0.0, 0.0), *gen_clock.address_bit(bit, passes)] for bit in range(4)]
    for start in passes:
        for row in range(16):
            middle = start + (row + 0.5) * 500e-9
            assert sum(int(round(level_at(bits[bit], middle))) << bit for bit in range(4)) == row
        after = start + 16.5 * 500e-9
        assert all(level_at(bits[bit], after) == 0 for bit in range(4))
    # a0 rises at the second row of the read pass, with a 1 ns edge
    assert level_at(bits[0], 31.6e-6 - 1e-12) == 0
    assert level_at(bits[0], 31.6e-6 + 1e-9) == 1
    inside = [time for time, _ in bits[0] if 31.6e-6 < time < 31.6e-6 + 1e-9 - 1e-15]
    assert len(inside) == gen_clock.SEGMENTS - 1


def test_strobe_sits_200_ns_after_each_read_edge():
    points = np.array([(0.0, 0.0), *gen_clock.strobe(63.6e-6)])
    rises = mid_crossings(points, rising=True)
    # the clock rises 150 ns after the row's address moves
    assert rises == pytest.approx(63.6e-6 + 150e-9 + 200e-9 + 500e-9 * np.arange(16) + 1e-9, abs=1e-12)
    assert mid_crossings(points, rising=False) - rises == pytest.approx(np.full(16, 250e-9), abs=1e-12)


def test_strobe_is_a_marker_without_breakpoints():
    line = gen_clock.marker([(1e-6, 0), (1.001e-6, 1)], "bstrobe", "strobe")
    assert line.startswith("bstrobe strobe 0 v = pwl(time, 0.000000e+00, {vdd*0.00}, 1.000000e-06, {vdd*0.00}")


def test_data_follows_the_checkerboard():
    even = [(0.0, 0.0), *gen_clock.data_even(1.1e-6)]
    odd = [(0.0, 1.0), *gen_clock.inverted(gen_clock.data_even(1.1e-6))]
    for row in range(16):
        middle = 1.1e-6 + (row + 0.5) * 500e-9
        assert level_at(even, middle) == row % 2
        assert level_at(odd, middle) == 1 - row % 2


def test_ripple_is_a_square_of_100_mv_peak_to_peak():
    points = np.array([(0.0, 0.0), *gen_clock.square(42e-6, 10, 0.05)])
    assert level_at(points, 41e-6) == 0
    assert level_at(points, 42.25e-6) == pytest.approx(0.05)
    assert level_at(points, 42.75e-6) == pytest.approx(-0.05)
    assert level_at(points, 51.75e-6) == pytest.approx(-0.05)
    assert level_at(points, 52.5e-6) == 0
    rising = np.flatnonzero(np.diff(points[:, 1]) > 0)
    assert np.diff(points[:, 0])[rising] == pytest.approx(np.full(rising.size, 1e-9), rel=1e-6)
    # one rise a period, and the return to zero at the end
    assert rising.size == 10 + 1


@pytest.mark.parametrize("name", ["clock_function.inc", "clock_macro.inc", "clock_retention.inc", "clock_leakage.inc",
                                  "clock_vref_missing.inc", "host_function.inc", "host_retention.inc",
                                  "host_vref_missing.inc", "ripple_supply.inc"])
def test_committed_clocks_match_the_generator(tmp_path, monkeypatch, name):
    monkeypatch.setattr(gen_clock, "BENCHES", tmp_path)
    gen_clock.main()
    assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()


def test_steps_put_a_corner_every_step_through_each_window():
    points = corners(gen_clock.breakpoints([(1e-6, 1.01e-6, 1e-9), (2e-6, 2.005e-6, 0.5e-9)]))
    inside = points[1:]
    assert inside[:, 0] == pytest.approx(np.concatenate([1e-6 + 1e-9 * np.arange(11), 2e-6 + 0.5e-9 * np.arange(11)]),
                                         abs=1e-15)
    gaps = np.diff(inside[:, 0])
    assert gaps.max() < 1.0001e-6 and np.sort(gaps)[-2] == pytest.approx(1e-9, rel=1e-6)
    assert gaps.min() == pytest.approx(0.5e-9, rel=1e-6)


def test_retention_steps_cover_the_climb_and_every_sense_of_the_read():
    windows = gen_clock.STEP_WINDOWS
    assert windows[0][:2] == (4.748e-6, 4.768e-6) and windows[1][:2] == (61.25e-6, 61.45e-6)
    reads = [begin for begin, end, step in windows if begin > 63.7e-6]
    assert len(reads) == 16
    assert (63.5995e-6, 63.6055e-6, 0.1e-9) in windows
    assert reads[0] == pytest.approx(63.75e-6 + 0.2e-9) and reads[-1] == pytest.approx(71.25e-6 + 0.2e-9)


def test_vref_missing_clock_runs_to_its_read_with_dense_edges_there():
    text = (ROOT / "benches" / "clock_vref_missing.inc").read_text().split("vsteps")[0]
    points = corners(text)
    rises = mid_crossings(points, rising=True)
    assert rises[0] == pytest.approx(250e-9 + 100e-12, abs=1e-12)
    assert rises[-1] < gen_clock.VREF_MISSING_END
    # five segments an edge from the read on, plain edges before it
    read = (points[:, 0] >= gen_clock.VREF_MISSING_READ) & (points[:, 0] < gen_clock.VREF_MISSING_READ + 1e-6)
    early = (points[:, 0] >= 1e-6) & (points[:, 0] < 2e-6)
    assert read.sum() == 4 * (gen_clock.SEGMENTS + 1) and early.sum() == 4 * 2


@pytest.mark.parametrize("name", ["clock_macro.inc", "clock_leakage.inc", "clock_vref_missing.inc", "clock_retention.inc"])
def test_every_fsm_bench_steps_short_where_isolate_rises(name):
    text = (ROOT / "benches" / name).read_text()
    steps = corners(text.split("vsteps steps 0 pwl(")[1])
    inside = steps[(steps[:, 0] >= 4.748e-6 - 1e-15) & (steps[:, 0] <= 4.768e-6 + 1e-15)]
    assert len(inside) == 41

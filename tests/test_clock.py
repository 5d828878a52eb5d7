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
    expected = np.concatenate([1.25e-6 + 0.5e-6 * np.arange(16), 31.25e-6 + 0.5e-6 * np.arange(16)]) + 0.5e-9
    assert rises == pytest.approx(expected, abs=1e-12)
    assert falls == pytest.approx(expected + 250e-9, abs=1e-12)


def test_every_edge_has_a_corner_every_50_ps():
    points = corners(gen_clock.source(gen_clock.burst(250e-9, 2)))
    ramp = (points[:, 1] > 0) & (points[:, 1] < 1)
    steps = np.diff(points[:, 0])[ramp[1:]]
    assert steps.max() == pytest.approx(50e-12, rel=1e-6)
    assert ramp.sum() == 4 * (gen_clock.SEGMENTS - 1)


def test_retention_clock_is_dense_only_in_its_access_windows():
    points = corners(gen_clock.source(gen_clock.burst(250e-9, 179, dense=gen_clock.RETENTION_ACCESS)))
    starts = 250e-9 + 250e-9 * np.arange(2 * 179)
    inner = np.array([((points[:, 0] > t + 1e-13) & (points[:, 0] < t + 1e-9 - 1e-13)).sum() for t in starts])
    in_window = (starts > 65.1e-6) & (starts < 73.4e-6)
    # the 33 edges from 65.25 to 73.25 us
    assert in_window.sum() == 33
    assert (inner[in_window] == gen_clock.SEGMENTS - 1).all()
    assert (inner[~in_window] == 0).all()


def test_macro_clock_has_plain_edges():
    points = corners(gen_clock.source(gen_clock.burst(250e-9, 4, dense=[])))
    assert len(points) == 1 + 4 * 4
    assert mid_crossings(points, rising=True) == pytest.approx(250e-9 + 500e-9 * np.arange(4) + 1e-9, abs=1e-12)


def test_corners_out_of_order_fail():
    with pytest.raises(ValueError):
        gen_clock.source([(2e-6, 0.0), (1e-6, 1.0)])


@pytest.mark.parametrize("name", ["clock_function.inc", "clock_macro.inc", "clock_retention.inc"])
def test_committed_clocks_match_the_generator(tmp_path, monkeypatch, name):
    monkeypatch.setattr(gen_clock, "BENCHES", tmp_path)
    gen_clock.main()
    assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()

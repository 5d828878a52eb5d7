import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("gen_start", ROOT / "tools" / "gen_start.py")
gen_start = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gen_start)


def test_hold_pulls_sit_on_each_cells_low_node():
    lines = list(gen_start.hold_pulls("xarray"))
    assert len(lines) == 256
    # cell (0, 0) holds 0 on q, cell (0, 1) holds 1 on q, so its low node is qb
    assert lines[0].startswith("BW0_0 xarray.xr0c0.q 0 ")
    assert "v(xarray.xr0c0.q)-v(xarray.xr0c0.qb)" in lines[0]
    assert lines[1].startswith("BW0_1 xarray.xr0c1.qb 0 ")
    assert lines[16].startswith("BW1_0 xarray.xr1c0.qb 0 ")
    nodes = [re.match(r"BW\S+ (\S+) 0 ", line).group(1) for line in lines]
    assert len(set(nodes)) == 256


def test_canary_keepers_sit_on_each_written_low_node():
    lines = list(gen_start.canary_keepers("xbank"))
    assert len(lines) == 8
    # the '1' cell stores 1 on qh, the '0' cell stores 0 on ql
    assert "BKH0 xbank.qbh0 0 I=1e-5*v(xbank.qbh0)" in lines
    assert "BKL3 xbank.ql3 0 I=1e-5*v(xbank.ql3)" in lines
    assert not [line for line in lines if ".qh" in line.split()[1] or ".qbl" in line.split()[1]]


def test_stability_saves_hold_every_node_the_split_check_reads():
    text = "\n".join(gen_start.stability_saves("xarray", "xbank"))
    assert text.startswith(".save vrail i(vprobe) ")
    words = text.replace("\n+", " ").split()[1:]
    assert len(words) == 2 + 512 + 16
    assert len(set(words)) == len(words)
    assert "xarray.xr15c15.qb" in words and "xbank.qbl3" in words


def test_sweep_pulls_sit_on_each_patterns_low_node():
    lines = list(gen_start.hold_pulls_sweep("x1.xcore.xarray"))
    pulls = [line for line in lines if line.startswith("BH")]
    assert len(pulls) == 512
    # cell (0, 0) holds 0 on q in the checkerboard (pattern a), cell (0, 1) holds 1 there
    assert "BHQ0_0 x1.xcore.xarray.xr0c0.q 0 I=0.0001*v(hold_a)*v(x1.xcore.xarray.xr0c0.q)" in pulls
    assert "BHB0_0 x1.xcore.xarray.xr0c0.qb 0 I=0.0001*v(hold_b)*v(x1.xcore.xarray.xr0c0.qb)" in pulls
    assert "BHQ0_1 x1.xcore.xarray.xr0c1.q 0 I=0.0001*v(hold_b)*v(x1.xcore.xarray.xr0c1.q)" in pulls
    assert "BHQ1_0 x1.xcore.xarray.xr1c0.q 0 I=0.0001*v(hold_b)*v(x1.xcore.xarray.xr1c0.q)" in pulls
    nodes = [line.split()[1] for line in pulls]
    assert len(set(nodes)) == 512
    # both pattern gates are zero at and below the release and scale with the enable
    gates = [line for line in lines if line.startswith("bhold_a ") or line.startswith("bhold_b ")]
    assert len(gates) == 2
    assert all("(v(vdd_src)-0.3525)/0.05" in gate and "v(hold_enable)" in gate for gate in gates)
    assert "vhold_enable hold_enable 0 0" in lines
    # the rail tie and the keepers sit in the sweeps' runs only, never in the transient deck
    assert not [line for line in lines if line.startswith("bhold_rail") or line.startswith("bkeep_")]


def test_sweep_control_runs_one_dc_a_pattern():
    for pattern in (0, 1):
        lines = gen_start.sweep_control("x1.xcore.xarray", pattern)
        assert [line for line in lines if line.startswith("dc ")] == ["dc vsupply 1.1 0.06 -5m"]
        assert "alter vreference dc=0" in lines and "alter vhold_enable dc=1" in lines
        assert f"alter vhold_select dc={pattern}" in lines
        text = "\n".join(lines)
        assert text.count("v(x1.xcore.xarray.xr15c15.qb)") == 3  # saved, written and in the smallest split
        assert f"wrdata hold{pattern}.txt" in text
        assert "xbank" not in text
        # the sweep's own elements come ahead of its control block
        control = lines.index(".control")
        assert "bhold_rail vdd vrail I=0.001*(v(vdd)-v(vrail))" in lines[:control]
        keepers = [line for line in lines[:control] if line.startswith("bkeep_")]
        assert len(keepers) == 16
        assert "bkeep_xarray_xcol15_lq x1.xcore.xarray.xcol15.lq 0 I=0.0001*v(x1.xcore.xarray.xcol15.lq)" in keepers
        # the smallest split is taken toward each cell's written data, and ends the sweep once it is negative
        rows = [line for line in lines[:control] if line.startswith("bsplit")]
        assert len(rows) == 17 and rows[-1].startswith("bsplit hold_split 0 V=min(")
        toward = ("qb", "q") if pattern == 0 else ("q", "qb")
        cell = "x1.xcore.xarray.xr0c0"
        assert f"v({cell}.{toward[0]})-v({cell}.{toward[1]})" in rows[0]
        assert f"v({cell}.{toward[1]})-v({cell}.{toward[0]})" not in rows[0]
        assert lines.index("stop when v(hold_split) < 0") == lines.index("dc vsupply 1.1 0.06 -5m") - 1
        assert "v(hold_split)" in text.split("stop when")[0]


@pytest.mark.parametrize("name", ["macro_start.inc", "macro_start_inverse.inc", "core_start.inc",
                                  "stability_hold.inc", "retention_hold.inc",
                                  "retention_sweep_checkerboard.ctl", "retention_sweep_inverse.ctl",
                                  "retention_climb_save.ctl", "retention_climb.ctl"])
def test_committed_start_files_match_the_generator(tmp_path, monkeypatch, name):
    monkeypatch.setattr(gen_start, "BENCHES", tmp_path)
    gen_start.main()
    assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()


def test_climb_split_is_taken_toward_each_cells_written_data():
    lines = gen_start.climb_measure("x1.xcore.xarray")
    splits = [line for line in lines if line.startswith("let split = ")]
    assert len(splits) == 256
    # the checkerboard holds (row + col) mod 2 on q: r0c0 holds 0, so its qb is the high node, and r0c1 holds 1
    assert splits[0] == ("let split = minimum(v(x1.xcore.xarray.xr0c0.qb)[climb_first,climb_last]"
                         " - v(x1.xcore.xarray.xr0c0.q)[climb_first,climb_last])")
    assert splits[1].startswith("let split = minimum(v(x1.xcore.xarray.xr0c1.q)[")
    assert splits[16].startswith("let split = minimum(v(x1.xcore.xarray.xr1c0.q)[")
    assert "  let climb_cell = 255" in lines
    assert [line for line in lines if line.startswith("echo")] == [
        'echo "draw_early = $&draw_early"', 'echo "draw_last = $&draw_last"',
        'echo "climb_split_v = $&climb_split_v"', 'echo "climb_cell = $&climb_cell"',
        'echo "climb_v_per_ns = $&climb_v_per_ns"']
    saved = " ".join(gen_start.climb_save("x1.xcore.xarray"))
    assert saved.count("v(x1.xcore.xarray.xr") == 512

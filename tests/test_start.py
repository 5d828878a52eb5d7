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


@pytest.mark.parametrize("name", ["macro_start.inc", "macro_start_inverse.inc", "core_start.inc",
                                  "stability_hold.inc"])
def test_committed_start_files_match_the_generator(tmp_path, monkeypatch, name):
    monkeypatch.setattr(gen_start, "BENCHES", tmp_path)
    gen_start.main()
    assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()

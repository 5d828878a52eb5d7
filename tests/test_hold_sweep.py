"""The retention bench's hold sweeps: DRV extraction on a planted offset, and mismatch draws of the second run."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from drips import measure, post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DC_CONTROL = ".control\nset numdgt=12\ndc vsupply 0.5 0.4 -0.05\nprint i(vdrain_first)[0] i(vdrain_last)[0]\n.endc\n"
PULLS = """vhold_enable hold_enable 0 0
bhold_a hold_a 0 V=v(hold_enable)*min(1, max(0, (v(vdd)-0.5)/0.05))
BHQ0_0 xr0c0.q 0 I=0.0001*v(hold_a)*v(xr0c0.q)
BHB0_1 xr0c1.qb 0 I=0.0001*v(hold_a)*v(xr0c1.qb)
BHQ0_2 xr0c2.q 0 I=0.0001*v(hold_a)*v(xr0c2.q)"""


def run_deck(folder, text):
    pdk = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    assert (osdi / "psp103.osdi").is_file(), f"kit not found under {pdk}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text.replace("@PDK@", str(pdk)).replace("@ROOT@", str(ROOT)))
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        + "".join(f"osdi {path}\n" for path in sorted(osdi.glob("*.osdi")))
    )
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not re.search(r"(?im)^\s*error\b|aborted", done.stdout + done.stderr), done.stdout[-2000:]
    return done.stdout


def test_planted_offset_cell_has_the_highest_drv(tmp_path):
    run_deck(tmp_path, (CASES / "drv_planted.sp").read_text())
    tables = [measure.read_table(tmp_path / f"hold{pattern}.txt", post.HOLD_COLUMNS) for pattern in (0, 1)]
    drv, drops, lost = post.hold_drv(tables, rows=1, cols=4)
    (cell, worst) = measure.worst_cell(*drv)
    assert cell == (0, 2)
    assert list(drv[0]) == [(0, 2)]
    assert worst > max(drv[1].values()) + 0.02, (worst, drv[1])
    assert lost[0] == 1
    assert max(drops) < measure.MAX_RAIL_DROP_V


def probe_currents(text):
    found = dict(re.findall(r"(?m)^i\((vdrain_\w+)\)\[0\]\s*=\s*(\S+)", text))
    assert set(found) == {"vdrain_first", "vdrain_last"}, text[-2000:]
    return {name: float(value) for name, value in found.items()}


def test_hold_deck_draws_as_the_transient_deck(tmp_path):
    deck = (CASES / "draws.sp").read_text()
    transient = probe_currents(run_deck(tmp_path / "tran", deck.replace("@PULLS@", PULLS)))
    hold = probe_currents(run_deck(tmp_path / "dc", post.hold_deck(deck.replace("@PULLS@", PULLS), DC_CONTROL)))
    unpulled = probe_currents(run_deck(tmp_path / "plain", deck.replace("@PULLS@", "")))
    fewer = probe_currents(run_deck(tmp_path / "fewer", deck.replace("@PULLS@", PULLS).replace(
        "xr0c2 vdd vdd wl vdd 0 drips_bitcell\n", "").replace("BHQ0_2 xr0c2.q 0 I=0.0001*v(hold_a)*v(xr0c2.q)", "")))
    # the hold deck and a deck without the B-source pulls draw as the transient deck did, up to the last device
    for name in transient:
        assert hold[name] == pytest.approx(transient[name], rel=1e-9)
        assert unpulled[name] == pytest.approx(transient[name], rel=1e-9)
    # one cell fewer shifts every later draw, so the probe after the cells sees another device
    assert fewer["vdrain_first"] == pytest.approx(transient["vdrain_first"], rel=1e-9)
    assert fewer["vdrain_last"] != pytest.approx(transient["vdrain_last"], rel=1e-3)


CUT_CONTROL = (".control\nop\nlet draw_early = @n.x1.xcore.xregulator.xpu.nsg13_lv_pmos[delvto]\n"
               "echo \"draw_early = $&draw_early\"\nlet draw_last = @n.x1.xcore.xarray.xpu.nsg13_lv_pmos[delvto]\n"
               "echo \"draw_last = $&draw_last\"\n.endc\n")


def test_hold_netlist_cut_after_the_array_draws_as_the_transient(tmp_path):
    deck = (CASES / "draws_cut.sp").read_text()
    transient = run_deck(tmp_path / "tran", deck)
    cut = post.hold_netlist(deck.replace("@PDK@", str(Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2")))
    assert "xbank" not in cut.split(".subckt drips_core_hold")[1].split(".ends")[0]
    hold = run_deck(tmp_path / "hold", post.hold_deck(cut, CUT_CONTROL))
    post.check_draws(transient, [hold, hold])
    # a deck that loses a device ahead of the last cell draws otherwise, and the check says so
    fewer = run_deck(tmp_path / "fewer", deck.replace("xregulator VRAIL STBY VDD cell\n", ""
                                                      ).replace("xregulator.xpu.nsg13_lv_pmos", "xarray.xpd.nsg13_lv_nmos"))
    with pytest.raises(measure.MeasureError, match="other mismatch"):
        post.check_draws(transient, [hold, fewer])

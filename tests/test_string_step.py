"""The whole-macro simulator options let a CODE step through the rhigh string settle in few time points."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "string_code_step.sp"


def run_case(tmp_path):
    pdk = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    assert (pdk / "libs.tech" / "ngspice" / "osdi" / "r3_cmc.osdi").is_file(), f"kit not found under {pdk}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = CASE.read_text().replace("@PDK@", str(pdk)).replace("@ROOT@", str(ROOT))
    (tmp_path / "run.sp").write_text(deck)
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        + "".join(f"osdi {osdi / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi"))
    )
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_code_step_settles_in_few_points(tmp_path):
    figures = run_case(tmp_path)
    # CODE 12 sits at 540 mV and CODE 11 at 520 mV; 20 ns after the step VTGT has come 14 of the 20 mV.
    assert figures["vtgt_before"] == pytest.approx(0.540, abs=0.004)
    assert figures["vtgt_after"] == pytest.approx(0.525, abs=0.006)
    # 83 points to 0.52 us with pivrel=1e-4; 409 with the default pivot threshold.
    assert figures["points"] < 150

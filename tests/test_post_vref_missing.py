import numpy as np
import pytest

from drips import post

VDD = 1.08


def read_folder(tmp_path, flips=()):
    words = [list(word) for word in post.measure.checkerboard()]
    for row, bit in flips:
        words[row][bit] = 1 - words[row][bit]
    time = np.linspace(0, 16e-6, 16 * 100 + 1)
    slot = np.minimum((time / 1e-6).astype(int), 15)
    strobe = np.where(((time / 1e-6) % 1 > 0.4) & ((time / 1e-6) % 1 < 0.6), VDD, 0.0)
    names = ["time", "v(strobe)", *post.Q_NAMES]
    columns = [time, strobe] + [np.array([word[index] for word in words])[slot] * VDD
                                for index in range(len(post.Q_NAMES))]
    rows = np.column_stack(columns)
    (tmp_path / "read.txt").write_text(" ".join(names) + "\n"
                                       + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return tmp_path


def test_clean_read_has_no_errors(tmp_path):
    assert post.vref_missing_figures(read_folder(tmp_path), VDD) == {"errors": 0}


def test_flipped_bits_are_counted_once_each(tmp_path):
    folder = read_folder(tmp_path, flips=[(3, 0), (3, 7), (12, 15)])
    assert post.vref_missing_figures(folder, VDD)["errors"] == 3


def test_missing_read_fails(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        post.vref_missing_figures(tmp_path, VDD)


def test_garbled_read_fails(tmp_path):
    (tmp_path / "read.txt").write_text("time v(strobe) v(q15)\n0 0 1.08\n1e-9 abc 1.08\n")
    with pytest.raises(post.measure.MeasureError):
        post.vref_missing_figures(tmp_path, VDD)


def test_main_prints_the_count(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(read_folder(tmp_path, flips=[(0, 1)])))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["post", "vref_missing"]) == 0
    assert capsys.readouterr().out == "errors = 1\n"

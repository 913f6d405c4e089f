"""Reader of ngspice wrdata files."""

import numpy as np
import pytest

from meas import MeasError, read_wrdata
from .signals import write_wrdata


def same(a, b):
    """Equal to the 12 digits that the file holds."""
    return np.allclose(a, b, rtol=1e-11, atol=0)


def test_columns_and_aliases(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    write_wrdata(tmp_path / "a.txt", t, {"v(ck)": t * 2, "vdd#branch": -t, "out": t + 1})
    tr = read_wrdata(str(tmp_path / "a.txt"))
    assert same(tr.get("v(ck)")[1], t * 2)
    assert same(tr.get("ck")[1], t * 2)                       # x finds v(x)
    assert same(tr.get("i(vdd)")[1], -t)                      # i(x) finds x#branch
    assert same(tr.get("V(OUT)")[1], t + 1)                   # v(x) finds x, any case


def test_exact_name_wins_over_alias(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    write_wrdata(tmp_path / "a.txt", t, {"v(a)": t, "a": 2 * t})
    tr = read_wrdata(str(tmp_path / "a.txt"))
    assert same(tr.get("a")[1], 2 * t)
    assert same(tr.get("v(a)")[1], t)


def test_several_files_keep_their_time(tmp_path):
    t1, t2 = np.linspace(0, 1e-9, 5), np.linspace(0, 1e-9, 9)
    write_wrdata(tmp_path / "a.txt", t1, {"v(a)": t1})
    write_wrdata(tmp_path / "b.txt", t2, {"i(vdd)": t2})
    tr = read_wrdata([str(tmp_path / "a.txt"), str(tmp_path / "b.txt")])
    assert len(tr.get("v(a)")[0]) == 5 and len(tr.get("i(vdd)")[0]) == 9


def test_same_column_in_two_files_refused(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    write_wrdata(tmp_path / "a.txt", t, {"v(a)": t})
    write_wrdata(tmp_path / "b.txt", t, {"v(a)": t})
    with pytest.raises(MeasError):
        read_wrdata([str(tmp_path / "a.txt"), str(tmp_path / "b.txt")])


@pytest.mark.parametrize("text", [
    "",                                                      # empty
    "v(a) v(b)\n1 2\n3 4\n",                                 # no time column
    "time v(a)\n0 1\n",                                      # one row
    "time v(a)\n0 1\n1e-9\n",                                # short row
    "time v(a)\n0 1\n1e-9 nan\n",                            # NaN
    "time v(a)\n0 1\n1e-9 x\n",                              # not a number
    "time v(a)\n0 1\n1e-9 2\n0.5e-9 3\n",                    # time goes back: two plots
])
def test_bad_files_refused(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(MeasError):
        read_wrdata(str(tmp_path / "bad.txt"))


def test_missing_file_and_column(tmp_path):
    with pytest.raises(MeasError):
        read_wrdata(str(tmp_path / "none.txt"))
    t = np.linspace(0, 1e-9, 5)
    write_wrdata(tmp_path / "a.txt", t, {"v(a)": t})
    with pytest.raises(MeasError):
        read_wrdata(str(tmp_path / "a.txt")).get("v(b)")

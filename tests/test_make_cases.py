"""Known-answer tests of the controller bench's case generator."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("make_cases", Path(__file__).parents[1] / "rtl" / "make_cases.py")
make_cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_cases)

GRID = [0.4, 0.65, 0.9, 1.15, 1.4]
K_INT = 500e6
K_PROP = 400e6
DVPROP = 0.05


def band_base(band):
    return 600e6 + 80e6 * band


def write_model(folder, measured=6, pump_low=None, osc_text=None):
    lines = ["# synthetic bench model", "f_ref_hz 40e6", "window_v 0.4 1.4", "vpreset_v 0.9",
             "vref_v 0.91", f"dvprop_v {DVPROP}", "filter 1.5e4 5e-13 4.5e-12"]
    for band in range(measured):
        for vint in GRID:
            f = band_base(band) + K_INT * (vint - GRID[0])
            # the two steps in both orders, so a swapped sign shows
            lines.append(f"osc {band} {vint} {DVPROP} {f + K_PROP * DVPROP:.6e}")
            lines.append(f"osc {band} {vint} {-DVPROP} {f - K_PROP * DVPROP:.6e}")
    if osc_text:
        lines.append(osc_text)
    for code in range(4, 10):
        unit = 1e-6 if pump_low is None else pump_low
        for vout, scale in ((0.86, 3.0), (0.90, 1.0), (0.94, 2.0)):
            i = unit * (6 + code) * scale
            lines.append(f"pump {code} {vout} {i:.6e} {1.1 * i:.6e} {7 * i:.6e} {7.2 * i:.6e}")
    (folder / "model_inputs.txt").write_text("\n".join(lines) + "\n")
    cases = ["n band vint code"] + [f"{n} {min((n - 20) // 2, 5)} 0.9 0" for n in range(20, 31)]
    (folder / "model_cases.txt").write_text("\n".join(cases) + "\n")
    log = [f"model.tcl: band {b}, {(band_base(b) + 5e6) / 1e6:.1f} to {(band_base(b) + 5e6 + K_INT) / 1e6:.1f} "
           f"MHz over the window, holds 0 of the N f_ref" for b in range(8)]
    (folder / "command.log").write_text("\n".join(log) + "\n")
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "lockdet.log").write_text("t_err_up_ns = 0.838\nt_err_dn_ns = 0.754\n")


def generate(folder):
    out = folder / "case.txt"
    make_cases.write_cases("tt", folder, folder / "lockdet.log", out, "test", "synthetic")
    records = {}
    for line in out.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            records.setdefault(words[0], []).append(words[1:])
    return records


def test_band_table_and_gain(tmp_path):
    write_model(tmp_path)
    records = generate(tmp_path)
    bands = {int(r[0]): [float(x) for x in r[1:11]] for r in records["band"]}
    assert sorted(bands) == list(range(8))
    for band in range(6):
        freqs, gains = bands[band][:5], bands[band][5:]
        assert freqs == pytest.approx([band_base(band) + K_INT * (v - GRID[0]) for v in GRID], rel=1e-6)
        assert gains == pytest.approx([K_PROP] * 5, rel=1e-6)


def test_bands_from_the_log(tmp_path):
    write_model(tmp_path)
    bands = {int(r[0]): [float(x) for x in r[1:11]] for r in generate(tmp_path)["band"]}
    low, high = band_base(7) + 5e6, band_base(7) + 5e6 + K_INT
    assert bands[7][0] == pytest.approx(low, rel=1e-6)
    assert bands[7][4] == pytest.approx(high, rel=1e-6)
    assert bands[7][2] == pytest.approx((low + high) / 2, rel=1e-6)
    assert bands[7][5] == pytest.approx(K_PROP * low / band_base(5), rel=1e-6)


def test_pumps_at_vpreset_and_scaled(tmp_path):
    write_model(tmp_path)
    pumps = {int(r[0]): [float(x) for x in r[1:5]] for r in generate(tmp_path)["pump"]}
    assert sorted(pumps) == list(range(16))
    assert pumps[9] == pytest.approx([15e-6, 16.5e-6, 105e-6, 108e-6], rel=1e-6)
    assert pumps[0] == pytest.approx([6e-6, 6.6e-6, 42e-6, 43.2e-6], rel=1e-6)
    assert pumps[15] == pytest.approx([21e-6, 23.1e-6, 147e-6, 151.2e-6], rel=1e-6)
    assert pumps[4][0] < pumps[5][0] < pumps[9][0]


def test_pump_code_out_of_range_fails(tmp_path):
    write_model(tmp_path, osc_text="pump 16 0.9 1e-6 1e-6 7e-6 7e-6")
    with pytest.raises(make_cases.CaseError):
        generate(tmp_path)


def test_scalars_and_model_bands(tmp_path):
    write_model(tmp_path)
    records = generate(tmp_path)
    assert records["t_err_ns"] == [["0.8380", "0.7540"]]
    assert records["vdd_v"] == [["1.8000"]]
    assert {int(r[0]): int(r[1]) for r in records["model_band"]}[30] == 5


def test_garbled_value_fails(tmp_path):
    write_model(tmp_path, osc_text="osc 2 0.9 0.05 fast")
    with pytest.raises(make_cases.CaseError):
        generate(tmp_path)


def test_missing_record_fails(tmp_path):
    write_model(tmp_path)
    text = (tmp_path / "model_inputs.txt").read_text().replace("vpreset_v 0.9\n", "")
    (tmp_path / "model_inputs.txt").write_text(text)
    with pytest.raises(make_cases.CaseError):
        generate(tmp_path)


def test_missing_lockdet_window_fails(tmp_path):
    write_model(tmp_path)
    (tmp_path / "lockdet.log").write_text("t_err_up_ns = 0.838\n")
    with pytest.raises(make_cases.CaseError):
        generate(tmp_path)


def test_band_missing_from_the_log_fails(tmp_path):
    write_model(tmp_path)
    text = "\n".join(line for line in (tmp_path / "command.log").read_text().splitlines() if "band 6," not in line)
    (tmp_path / "command.log").write_text(text + "\n")
    with pytest.raises(make_cases.CaseError):
        generate(tmp_path)


@pytest.mark.parametrize("header", ["n band vint code", "n count code_i code_p band vint"])
def test_model_bands_by_column_name(tmp_path, header):
    names = header.split()
    rows = []
    for n in range(20, 31):
        values = {"n": n, "band": (n - 20) // 3, "count": 60 - n, "code_i": 1, "code_p": 2, "vint": 0.9, "code": 0}
        rows.append(" ".join(str(values[name]) for name in names))
    path = tmp_path / "model_cases.txt"
    path.write_text("\n".join([header] + rows) + "\n")
    assert make_cases.model_bands(path) == {n: (n - 20) // 3 for n in range(20, 31)}


def test_model_bands_without_header_fails(tmp_path):
    path = tmp_path / "model_cases.txt"
    path.write_text("20 0 0.9 0\n")
    with pytest.raises(make_cases.CaseError):
        make_cases.model_bands(path)

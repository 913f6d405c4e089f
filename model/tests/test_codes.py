"""Known answers for the pump codes and the controller's generated table."""

import re
from pathlib import Path

import pytest

from model import ModelError
from model.cli import SV_COMMAND, main
from model.codes import COUNT_M, UNITS_FIXED, pump_code, trim_codes

ROOT = Path(__file__).parents[2]
TABLE = ROOT / "rtl" / "falix_pump_table.svh"
PACKAGE = ROOT / "rtl" / "falix_pkg.sv"


# Worked by hand from units = 14 (32 / C)^2.1 and 15 (32 / C)^1.2, code = round(units) - 6 in 0 to 15:
#   C = 32: 14 and 15 units, codes 8 and 9
#   C = 40: 14 * 0.6259 = 8.76 and 15 * 0.7651 = 11.48 units, codes 3 and 5
#   C = 28: 14 * 1.3237 = 18.53 and 15 * 1.1738 = 17.61 units, codes 13 and 12
#   C = 16: 60.0 and 34.5 units, both clamped to 15
#   C = 64: 3.27 and 6.53 units, the integral code clamped to 0, the proportional code 1
#   C = 0 (no fb): both 15; C = 255: 0.18 and 1.24 units, both clamped to 0
@pytest.mark.parametrize("count, codes", [
    (32, (8, 9)), (40, (3, 5)), (28, (13, 12)), (16, (15, 15)), (64, (0, 1)), (0, (15, 15)), (255, (0, 0)),
])
def test_trim_codes_by_hand(count, codes):
    assert trim_codes(count) == codes


def test_trim_codes_in_both_orders():
    assert trim_codes(30) == (10, 10)
    assert trim_codes(31) == (9, 10)
    assert trim_codes(33) == (7, 8)
    assert trim_codes(34) == (6, 8)


@pytest.mark.parametrize("n, code", [(20, 4), (21, 5), (29, 9), (30, 9)])
def test_pump_code_from_n(n, code):
    assert pump_code(n) == code
    assert UNITS_FIXED + code == -(-n // 2)


@pytest.mark.parametrize("count", [-1, 3.0, "32", True, None])
def test_bad_count_refused(count):
    with pytest.raises(ModelError):
        trim_codes(count)


@pytest.mark.parametrize("n", [19, 31, 25.0, "25", False])
def test_bad_n_refused(n):
    with pytest.raises(ModelError):
        pump_code(n)


def table_codes(text):
    """Evaluate the generated function's chain of thresholds for every 8-bit count."""
    rows = re.findall(r"if \(count <= 8'd(\d+)\) return \{4'd(\d+), 4'd(\d+)\};", text)
    last = re.findall(r"^  return \{4'd(\d+), 4'd(\d+)\};$", text, re.M)
    assert rows and len(last) == 1
    codes = {}
    for count in range(256):
        for top, code_int, code_prop in rows:
            if count <= int(top):
                codes[count] = (int(code_int), int(code_prop))
                break
        else:
            codes[count] = (int(last[0][0]), int(last[0][1]))
    return codes


def test_generated_table_matches_the_rule(tmp_path):
    out = tmp_path / "table.svh"
    assert main(["codes", "--sv", str(out)]) == 0
    text = out.read_text()
    assert text == TABLE.read_text(), f"rtl/falix_pump_table.svh is stale: run {SV_COMMAND}"
    assert SV_COMMAND in text.splitlines()[1] and "Do not edit" in text.splitlines()[1]
    assert table_codes(text) == {count: trim_codes(count) for count in range(256)}


def test_table_reader_sees_a_changed_code():
    text = TABLE.read_text().replace("return {4'd8, 4'd9};", "return {4'd9, 4'd8};")
    assert table_codes(text)[32] == (9, 8)


def test_package_matches_the_rule():
    text = PACKAGE.read_text()
    values = dict(re.findall(r"localparam int (\w+) = (\d+);", text))
    assert int(values["COUNT_M"]) == COUNT_M
    assert int(values["COUNT_WIDTH"]) == 8
    assert int(values["CODE_OFFSET"]) == UNITS_FIXED


def test_codes_prints_both_tables(capsys):
    assert main(["codes"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^\s+32\s+1\.000\s+8\s+9$", out, re.M)
    assert re.search(r"^\s+20\s+4$", out, re.M)


def test_unwritable_table_fails(tmp_path):
    assert main(["codes", "--sv", str(tmp_path / "missing" / "table.svh")]) == 1

"""Known answers for the cold start: package, search, lock rule, settling and a target out of reach."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import Loop, ModelError
from model.coldstart import (Clamp, ColdStart, Search, read_coldstart_inputs, read_package, search_cycles,
                             sweep_cold_starts, window_source)

ROOT = Path(__file__).resolve().parents[2]
PACKAGE = read_package(ROOT / "rtl" / "falix_pkg.sv")

F_REF = 40e6
WINDOW = (0.42, 1.38)
VPRESET = 0.90
VREF = 0.90
DVPROP = 0.05
GRID = [0.42, 0.66, 0.90, 1.14, 1.38]
K_INT = 400e6
K_PROP = 450e6
R_P, C_P, C_I = 15e3, 0.45e-12, 4.5e-12
T_ERR = (0.8e-9, 0.75e-9)


def comb(f_preset, bands=range(8)):
    """Linear bands: f(vint) = f_preset(band) + K_I (vint - vpreset), K_P flat."""
    rows = []
    for band in bands:
        for vint in GRID:
            for dv in (-DVPROP, DVPROP):
                rows.append([band, vint, dv, f_preset(band) + K_INT * (vint - VPRESET) + K_PROP * dv])
    return np.array(rows)


def pumps(unit_int=0.5e-6, unit_prop=3.5e-6, codes=range(16)):
    """Equal up and dn, flat over vout: I = unit (6 + code)."""
    rows = []
    for code in codes:
        for vout in (0.3, 1.5):
            i_int, i_prop = unit_int * (6 + code), unit_prop * (6 + code)
            rows.append([code, vout, i_int, i_int, i_prop, i_prop])
    return np.array(rows)


def inputs(f_preset=lambda band: 800e6 * 1.07 ** band, c_prop=C_P):
    scalars = {"f_ref_hz": F_REF, "window_v": list(WINDOW), "vpreset_v": VPRESET, "vref_v": VREF,
               "dvprop_v": DVPROP, "filter": [R_P, c_prop, C_I], "band4_hz": f_preset(4)}
    return scalars, {"osc": comb(f_preset), "pump": pumps()}


# Package

def test_package_read_from_the_rtl():
    print("read the controller's package")
    assert PACKAGE["BIAS_CYCLES"] == 20 and PACKAGE["COUNT_M"] == 32 and PACKAGE["LOCK_OK_CYCLES"] == 16
    assert PACKAGE["SETTLE_CYCLES"] == 8 and PACKAGE["BAND_FIRST"] == 4 and PACKAGE["ACQUIRE_CYCLES"] == 160


@pytest.mark.parametrize("change,message", [
    (lambda text: text.replace("  localparam int LOCK_OK_CYCLES = 16;\n", ""), "LOCK_OK_CYCLES"),
    (lambda text: text.replace("COUNT_M = 32;", "COUNT_M = 3 2;"), "not a decimal integer"),
    (lambda text: text.replace("COUNT_M = 32;", "COUNT_M = 8'd32;"), "not a decimal integer"),
    (lambda text: text + "  localparam int RETRY_MAX = 2;\n", "given twice"),
])
def test_package_faults_raise(tmp_path, change, message):
    print(f"package fault: {message}")
    path = tmp_path / "pkg.sv"
    path.write_text(change((ROOT / "rtl" / "falix_pkg.sv").read_text()))
    with pytest.raises(ModelError, match=message):
        read_package(path)


def test_package_missing_file_raises(tmp_path):
    print("package file missing")
    with pytest.raises(ModelError, match="cannot read"):
        read_package(tmp_path / "none.sv")


# Search: the RTL's edges by hand. Enable before edge 0; edges 1 and 2 synchronise the reset;
# edge 3 leaves RESET; BIAS's 20 cycles end at edge 23; hold loads at 24 and is released at
# 26; each probe settles 8 cycles and counts 32, so the counts end at 66, 106, 146 and 186,
# and ACQUIRE begins one edge later, after the band and the codes load.
@pytest.mark.parametrize("counts,band,edge", [
    ([48, 41, 39, 36], 0, 187),     # fast, fast, fast: band 0 probed, nearer than band 1
    ([48, 41, 38, 26], 0, 187),     # band 0 as far as band 1: a tie keeps band 0, the last probed
    ([48, 41, 33, 31], 0, 187),     # bands 1 and 0 one count off either way: band 0, the last probed
    ([48, 41, 34, 31], 0, 187),     # band 0 nearer
    ([48, 41, 33, 30], 1, 187),     # band 1 nearer
    ([32, 28, 30], 4, 147),         # 32 reads fast; band 3 slow, band 4 nearer
    ([20, 26, 29], 7, 147),         # slow to band 7, which has no band above
    ([20, 40, 31], 5, 147),         # band 6 fast, band 5 slow and nearer than 6
    ([40, 33, 31], 1, 147),         # bands 2 and 1 both one count off: a tie keeps band 1, the last probed
    ([31, 36, 33], 5, 147),         # bands 4 and 5 one count off either way: band 5, the last probed
    ([31, 36, 34], 4, 147),         # band 4 nearer than the last probed
    ([40, 33, 34, 31], 0, 187),     # band 1 fast, so band 0 is counted and nearer
])
def test_search_edges_by_hand(counts, band, edge):
    print(f"search on counts {counts}")
    assert search_cycles(PACKAGE, counts) == (edge, band)


def test_search_order_by_hand():
    print("probe order 4, 2, 1, 0")
    search = Search(PACKAGE)
    assert search.band == 4
    assert search.result(48) == ("probe", 2)
    assert search.result(41) == ("probe", 1)
    assert search.result(39) == ("probe", 0)
    assert search.result(36) == ("acquire", 0, 36)


def test_search_wants_more_counts_raises():
    print("search given too few counts")
    with pytest.raises(ModelError, match="more than"):
        search_cycles(PACKAGE, [48, 41])


def test_cold_start_search_matches_the_rtl_sequence():
    print("the simulated search ends where the hand sequence does, and its counts quantise the ring")
    scalars, tables = inputs()
    for n in (20, 25, 30):
        case = ColdStart(scalars, tables, PACKAGE, n, t_err=T_ERR).run()
        attempt = case.attempts[0]
        counts = [count for _, count in attempt["probes"]]
        assert search_cycles(PACKAGE, counts) == (attempt["acquire_edge"], attempt["band"])
        for band, count in attempt["probes"]:
            exact = PACKAGE["COUNT_M"] * 800e6 * 1.07 ** band / (n * F_REF)
            assert math.floor(exact) <= count <= math.floor(exact) + 1


# Lock rule: a loop at rest from ACQUIRE starts its quiet run on the first edge after the
# entry, which restarts the count window there, and locks at the first window end at least
# LOCK_OK_CYCLES + 1 edges on (ok_run counts the judgement of two edges before, and ok_long
# needs it at 16 on the edge before): 1 + M edges with M = 32, 17 or 16, and 1 + 2 M = 17 with
# M = 8.
def lock_point(n, band, f_preset):
    return VPRESET + (n * F_REF - f_preset(band)) / K_INT


@pytest.mark.parametrize("m,edges", [(32, 33), (17, 18), (8, 17), (16, 17)])
def test_loop_at_rest_locks_after_the_window_rule(m, edges):
    print(f"loop at rest, M = {m}")
    f_preset = lambda band: 800e6 * 1.07 ** band
    scalars, tables = inputs(f_preset)
    package = dict(PACKAGE, COUNT_M=m)
    start = ColdStart(scalars, tables, package, 30, t_err=T_ERR, cap_s=5e-6)
    case = start.run(acquire_at={"edge": 5, "band": 4, "vint": lock_point(30, 4, f_preset), "codes": (8, 8),
                                 "error_s": 0.0})
    assert case.locked
    assert case.lock_edge - 5 == edges


def test_loop_at_rest_outside_the_window_never_locks():
    print("loop at rest with vint outside the window: vmon blocks lock")
    f_preset = lambda band: 800e6 * 1.07 ** band
    scalars, tables = inputs(f_preset)
    vint = lock_point(30, 3, f_preset)
    assert WINDOW[1] < vint < WINDOW[1] + 0.1
    start = ColdStart(scalars, tables, dict(PACKAGE, RETRY_MAX=0), 30, t_err=T_ERR, cap_s=6e-6)
    case = start.run(acquire_at={"edge": 5, "band": 3, "vint": vint, "codes": (8, 8), "error_s": 0.0})
    assert not case.locked and case.reason == "FAIL after 0 retries"


# Settling against the sampled loop of model/step.py, started fb early by the step
@pytest.mark.parametrize("step_ps,c_prop", [(20.0, C_P), (-30.0, C_P), (20.0, 0.0)])
def test_phase_error_settles_as_the_sampled_loop(step_ps, c_prop):
    print(f"start {step_ps} ps off, C_P {c_prop}")
    f_preset = lambda band: 800e6 * 1.07 ** band
    scalars, tables = inputs(f_preset, c_prop=c_prop)
    code = 8
    start = ColdStart(scalars, tables, PACKAGE, 30, t_err=T_ERR, cap_s=3e-6)
    start.run(acquire_at={"edge": 10 ** 6, "band": 4, "vint": lock_point(30, 4, f_preset), "codes": (code, code),
                          "error_s": -step_ps * 1e-12})
    period = 1 / F_REF
    errors = np.array([t - period * round(t / period) for t in start.fb_times[:100]])
    loop = Loop(k_int=K_INT, k_prop=K_PROP, i_int=0.5e-6 * (6 + code), i_prop=3.5e-6 * (6 + code), c_int=C_I,
                r_prop=R_P, c_prop=c_prop, n=30, f_ref=F_REF)
    model = loop.phase_step(step_ps * 1e-12, 100)
    assert errors[0] == pytest.approx(-step_ps * 1e-12, rel=2e-3)
    assert np.max(np.abs(errors - model)) < 0.02 * abs(step_ps) * 1e-12
    assert abs(errors[60]) < 0.1 * abs(step_ps) * 1e-12


# A comb that no band lifts to N f_ref
def test_target_out_of_reach_never_locks():
    print("every band below the target")
    scalars, tables = inputs(lambda band: 300e6 + 10e6 * band)
    case = ColdStart(scalars, tables, PACKAGE, 30, t_err=T_ERR).run()
    assert not case.locked and case.reason == "no lock within 20.0 us"
    # Each attempt: 3 probes end 123 edges after the search starts, ACQUIRE begins an edge
    # later and times out 160 edges after that
    assert [a["start_edge"] for a in case.attempts] == [23, 307, 591]
    assert [a["acquire_edge"] for a in case.attempts] == [147, 431, 715]
    assert all(a["band"] == 7 for a in case.attempts)


def linear_clamp():
    """Clamp rows on which the ring is linear in x, as the linear combs are."""
    return np.array([[4, VPRESET, x, 1e9 + K_PROP * x] for x in np.linspace(-0.35, 0.35, 9)])


def write_inputs(path, scalars, tables, extra=()):
    lines = [f"f_ref_hz {scalars['f_ref_hz']}", "window_v {} {}".format(*scalars["window_v"]),
             f"vpreset_v {scalars['vpreset_v']}", f"vref_v {scalars['vref_v']}", f"dvprop_v {scalars['dvprop_v']}",
             "filter {} {} {}".format(*scalars["filter"]), f"band4_hz {scalars['band4_hz']}"]
    lines += ["osc " + " ".join(f"{v:.9g}" for v in row) for row in tables["osc"]]
    lines += ["pump " + " ".join(f"{v:.9g}" for v in row) for row in tables["pump"]]
    lines += ["clamp " + " ".join(f"{v:.9g}" for v in row) for row in tables.get("clamp", linear_clamp())]
    path.write_text("# test inputs\n" + "\n".join(list(lines) + list(extra)) + "\n")
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "model", "coldstart", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_out_of_reach_prints_the_cap_and_fails(tmp_path):
    print("command line: out of reach")
    scalars, tables = inputs(lambda band: 300e6 + 10e6 * band)
    path = write_inputs(tmp_path / "in.txt", scalars, tables)
    done = run_cli(path, "--tw-ns", 0.8, 0.75)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:2] == ["lock_time_us = 20.000", "lock_quiet_us = 20.000"]
    assert "FAILS the lock time" in done.stderr and "from the command line" in done.stderr


def test_cli_worst_case_is_the_slowest_written_case(tmp_path):
    print("command line: the printed lock time is the slowest case")
    scalars, tables = inputs()
    path = write_inputs(tmp_path / "in.txt", scalars, tables, extra=["t_err_ns 0.8 0.75"])
    done = run_cli(path, "--write", tmp_path / "cases.txt")
    assert done.returncode == 0, done.stderr
    rows = [line.split() for line in (tmp_path / "cases.txt").read_text().splitlines()[1:]]
    assert len(rows) == 88 and all(row[2] == "1" for row in rows)
    slowest = max(rows, key=lambda row: (float(row[3]), int(row[0])))
    assert done.stdout.split("\n")[:2] == [f"lock_time_us = {float(slowest[3]):.3f}", f"lock_quiet_us = {float(slowest[4]):.3f}"]
    assert float(slowest[4]) < float(slowest[3])
    assert "from the inputs' t_err_ns record" in done.stderr


@pytest.mark.parametrize("extra,args,message", [
    ([], [], "neither in the inputs"),
    (["t_err_ns 0.8"], [], "t_err_ns needs 2 values"),
    (["t_err_ns 0.8 abc"], [], "could not convert"),
    ([], ["--tw-ns", 0.8, 13.0], "not within 0 to 12.5 ns"),
    (["pfd_reset_s -1e-10"], ["--tw-ns", 0.8, 0.75], "must not be negative"),
])
def test_cli_bad_window_fails(tmp_path, extra, args, message):
    print(f"command line fault: {message}")
    scalars, tables = inputs()
    path = write_inputs(tmp_path / "in.txt", scalars, tables, extra=extra)
    done = run_cli(path, *args)
    assert done.returncode == 1
    assert message in done.stderr and done.stdout == ""


def test_window_source_prefers_the_inputs():
    print("lockdet window from the inputs before the command line")
    scalars, _ = inputs()
    scalars["t_err_ns"] = [0.9, 0.7]
    (up, dn), source = window_source(scalars, (0.5, 0.5))
    assert (up, dn) == pytest.approx((0.9e-9, 0.7e-9)) and "t_err_ns" in source


# The controller's case file at tt, from bench model's 4-bit pump rows
def test_controller_case_tt_locks_on_the_model_band(tmp_path):
    print("tests/cases/tt.txt: N 30 at d = 0")
    records, bands, pump_rows = {}, {}, []
    for raw in (ROOT / "tests" / "cases" / "tt.txt").read_text().splitlines():
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "band":
            bands[int(words[1])] = [float(w) for w in words[2:]]
        elif words[0] == "pump":
            pump_rows.append([float(words[1]), float(records["vpreset_v"][0])] + [float(w) for w in words[2:]])
        else:
            records[words[0]] = words[1:]
    grid = [float(v) for v in records["grid_v"]]
    osc = [[b, v, dv, values[i] + values[5 + i] * dv] for b, values in bands.items()
           for i, v in enumerate(grid) for dv in (-DVPROP, DVPROP)]
    scalars = {"f_ref_hz": float(records["f_ref_hz"][0]), "window_v": [grid[0], grid[-1]],
               "vpreset_v": float(records["vpreset_v"][0]), "vref_v": float(records["vref_v"][0]),
               "dvprop_v": DVPROP, "filter": [float(v) for v in records["filter"]]}
    tables = {"osc": np.array(osc), "pump": np.array(pump_rows)}
    t_err = tuple(float(v) * 1e-9 for v in records["t_err_ns"])
    case = ColdStart(scalars, tables, PACKAGE, 30, t_err=t_err).run()
    model_band = int(next(line.split()[2] for line in (ROOT / "tests" / "cases" / "tt.txt").read_text().splitlines()
                          if line.startswith("model_band 30 ")))
    assert case.locked and case.attempts[-1]["band"] == model_band
    assert case.lock_edge / F_REF <= 8e-6


# The proportional pair's clamp: exact integrals, faults and its effect on a start


def saturating_rows(x_knee=0.1, k=K_PROP, band=5, vint=0.8, f0=1e9):
    """Rows of a ring whose proportional path runs out of current past |x| = x_knee."""
    xs = np.linspace(-0.35, 0.35, 9)
    return np.array([[band, vint, x, f0 + k * x_knee * math.tanh(x / x_knee)] for x in xs])


@pytest.mark.parametrize("x0,x_final,tau,h", [
    (0.0, 0.3, 6e-9, 4e-9), (0.2, -0.25, 6e-9, 20e-9), (-0.05, -0.5, 2e-9, 1e-9), (0.1, 0.1, 6e-9, 3e-9),
    (0.3, 0.0, 0.0, 5e-9),
])
def test_clamp_linear_rows_give_the_closed_form(x0, x_final, tau, h):
    print(f"linear clamp from x {x0} toward {x_final}")
    clamp = Clamp(linear_clamp())
    if tau > 0:
        expected = x_final * h + (x0 - x_final) * tau * (1 - math.exp(-h / tau))
    else:
        expected = x_final * h
    assert clamp.integral(x0, x_final, tau, h) == pytest.approx(expected, rel=1e-12, abs=1e-24)
    assert Clamp().integral(x0, x_final, tau, h) == pytest.approx(expected, rel=1e-12, abs=1e-24)
    assert clamp.value(0.123) == pytest.approx(0.123, rel=1e-12)


@pytest.mark.parametrize("x0,x_final,h", [(0.0, 0.6, 30e-9), (0.4, -0.4, 12e-9), (-0.3, 0.02, 5e-9), (0.5, 0.45, 9e-9)])
def test_clamp_integral_against_quadrature(x0, x_final, h):
    print(f"saturating clamp from x {x0} toward {x_final} over {h * 1e9:.0f} ns")
    clamp, tau = Clamp(saturating_rows()), 6.75e-9
    t = np.linspace(0, h, 400001)
    g = np.array([clamp.value(x) for x in x_final + (x0 - x_final) * np.exp(-t / tau)])
    expected = float(np.sum((g[1:] + g[:-1]) / 2 * np.diff(t)))
    assert clamp.integral(x0, x_final, tau, h) == pytest.approx(expected, rel=1e-8, abs=1e-20)


def test_clamp_shape_by_hand():
    print("clamp: slope 1 at x = 0, flat past the knee, end segments run on")
    clamp = Clamp(saturating_rows(x_knee=0.1))
    xs = np.linspace(-0.35, 0.35, 9)
    g = 0.1 * np.tanh(xs / 0.1)
    k = (g[5] - g[3]) / (xs[5] - xs[3])
    assert clamp.value(0.0) == pytest.approx(0.0, abs=1e-15)
    assert clamp.value(xs[7]) == pytest.approx(g[7] / k, rel=1e-12)
    slope = (g[8] - g[7]) / (xs[8] - xs[7]) / k
    assert clamp.value(0.5) == pytest.approx(g[8] / k + slope * (0.5 - xs[8]), rel=1e-12)


@pytest.mark.parametrize("change,message", [
    (lambda rows: rows[:2], "at least 3 rows"),
    (lambda rows: np.vstack([rows[:-1], [[6, 0.8, 0.5, 2e9]]]), "one band at one vint"),
    (lambda rows: rows[rows[:, 2] >= 0], "both sides of 0"),
    (lambda rows: np.vstack([rows, rows[:1]]), "an x twice"),
    (lambda rows: rows * np.array([1, 1, 1, -1]) + np.array([0, 0, 0, 3e9]), "falls with vprop"),
])
def test_clamp_faults_raise(change, message):
    print(f"clamp fault: {message}")
    with pytest.raises(ModelError, match=message):
        Clamp(change(saturating_rows()))


def test_clamp_records_required_by_the_cold_start(tmp_path):
    print("the cold start's inputs need clamp records; the sweep's pass them over, and the cold start the held gains")
    from model.blocks import read_inputs
    scalars, tables = inputs()
    path = write_inputs(tmp_path / "in.txt", scalars, tables)
    assert len(read_coldstart_inputs(path)[1]["clamp"]) == 9
    # the sweep's own held gains, which the cold start passes over
    held = [f"held {b:.0f} {v:.9g} 4e8 4e8" for b, v in {(row[0], row[1]) for row in tables["osc"]}]
    path = write_inputs(tmp_path / "in.txt", scalars, tables, extra=held)
    assert len(read_coldstart_inputs(path)[1]["clamp"]) == 9
    assert "clamp" not in read_inputs(path)[1]
    text = "\n".join(line for line in path.read_text().splitlines() if not line.startswith("clamp"))
    (tmp_path / "bare.txt").write_text(text + "\n")
    with pytest.raises(ModelError, match="missing records: clamp"):
        read_coldstart_inputs(tmp_path / "bare.txt")


def test_linear_clamp_leaves_the_start_unchanged():
    print("a linear clamp gives the same start as none")
    scalars, tables = inputs()
    bare = ColdStart(scalars, tables, PACKAGE, 27, t_err=T_ERR).run()
    clamped = ColdStart(scalars, dict(tables, clamp=linear_clamp()), PACKAGE, 27, t_err=T_ERR).run()
    assert bare.locked and clamped.lock_edge == bare.lock_edge and clamped.settled_edge == bare.settled_edge


def test_saturating_clamp_slows_a_large_step():
    print("a loop released 3 ns off settles more slowly when its proportional path saturates")
    f_preset = lambda band: 800e6 * 1.07 ** band
    scalars, tables = inputs(f_preset)
    start = {"edge": 10 ** 6, "band": 4, "vint": lock_point(30, 4, f_preset), "codes": (8, 8), "error_s": -3e-9}
    period = 1 / F_REF
    errors = {}
    for name, rows in (("linear", linear_clamp()), ("saturating", saturating_rows(x_knee=0.02))):
        plant = ColdStart(scalars, dict(tables, clamp=rows), PACKAGE, 30, t_err=T_ERR, cap_s=3e-6)
        plant.run(acquire_at=start)
        errors[name] = np.array([abs(t - period * round(t / period)) for t in plant.fb_times[:80]])
    assert errors["linear"][10] < errors["saturating"][10]
    assert errors["saturating"][79] < 0.2e-9


def test_forced_counts_steer_the_search():
    print("counts given to the search: its own counts change nothing, others set its band")
    scalars, tables = inputs()
    own = ColdStart(scalars, tables, PACKAGE, 30, t_err=T_ERR).run()
    counts = [count for _, count in own.attempts[0]["probes"]]
    again = ColdStart(scalars, tables, PACKAGE, 30, t_err=T_ERR).run(counts=counts)
    assert again.lock_edge == own.lock_edge and again.attempts[0]["probes"] == own.attempts[0]["probes"]
    # 4 reads 31 (slow), 6 reads 35 (fast), 5 reads 33: band 5 with the codes of count 31
    other = ColdStart(scalars, tables, PACKAGE, 30, t_err=T_ERR).run(counts=[31, 35, 33])
    assert [b for b, _ in other.attempts[0]["probes"]] == [4, 6, 5] and other.attempts[0]["band"] == 5
    with pytest.raises(ModelError, match="more counts"):
        ColdStart(scalars, tables, PACKAGE, 30, t_err=T_ERR).run(counts=[31, 35])


def test_cli_forced_prints_every_position(tmp_path):
    print("command line: forced counts over the band comb")
    scalars, tables = inputs()
    path = write_inputs(tmp_path / "in.txt", scalars, tables, extra=["t_err_ns 0.8 0.75"])
    done = subprocess.run([sys.executable, "-m", "model", "forced", str(path), "--n", "30", "--counts", "31", "35", "33"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().splitlines()
    assert lines[0] == "d_pct band code_int code_prop acquire_us quiet_us lock_us" and len(lines) == 9
    assert all(line.split()[1] == "5" and line.split()[4] == "3.675" for line in lines[1:])

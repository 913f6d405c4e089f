"""The command line on small generated wrdata files, and on one that ngspice writes."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from .signals import pwl_wave, pm_edges, write_wrdata, VDD

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
T = 1 / 1.2e9


def run(*args):
    p = subprocess.run([sys.executable, "-m", "meas", *map(str, args)], cwd=ROOT, capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"not a figure line: {line!r}"
        out[name] = float(value)
    return out


@pytest.fixture(scope="module")
def clocks(tmp_path_factory):
    """ref 40 MHz; fb its copy 45 ps late; out 1.2 GHz +20 ppm, 45% duty; supply 1.8 V, 4 mA."""
    t = np.arange(0, 1.2e-6, 5e-12)
    ref = np.arange(1, 47) * 25e-9
    f_out = 1.2e9 * (1 + 20e-6)
    out = np.arange(1, 1400) / f_out
    cols = {
        "v(ref)": pwl_wave(t, ref, ref + 12.5e-9),
        "v(fb)": pwl_wave(t, ref + 45e-12, ref + 45e-12 + 12.5e-9),
        "v(out)": pwl_wave(t, out, out + 0.45 / f_out),
        "v(vdd)": np.full_like(t, 1.8),
        "i(vdd)": np.full_like(t, -4e-3),
    }
    path = tmp_path_factory.mktemp("cli") / "lock.txt"
    write_wrdata(path, t, cols)
    return str(path)


def test_freq_and_duty(clocks):
    rc, out, err = run("freq", clocks, "--sig", "v(out)", "--level", VDD / 2, "--t0", 0.1e-6, "--t1", 1.1e-6, "--f-target", 1.2e9)
    assert rc == 0, err
    f = figures(out)
    assert list(f) == ["freq_hz", "freq_error_ppm", "freq_error_ppm_signed"]
    assert f["freq_error_ppm"] == pytest.approx(20.0, abs=0.01) and f["freq_error_ppm_signed"] > 0
    rc, out, err = run("duty", clocks, "--sig", "out", "--level", VDD / 2, "--t0", 0.1e-6, "--t1", 1.1e-6)
    assert rc == 0, err
    assert figures(out)["duty_pct"] == pytest.approx(45.0, abs=0.01)


def test_phase(clocks):
    rc, out, err = run("phase", clocks, "--ref", "v(ref)", "--fb", "v(fb)", "--level", VDD / 2, "--t0", 0.1e-6, "--t1", 1.1e-6)
    assert rc == 0, err
    f = figures(out)
    assert f["static_phase_error_ps"] == pytest.approx(45.0, abs=0.01)
    assert f["phase_error_ps_signed"] == pytest.approx(45.0, abs=0.01)


def test_power_from_column_and_value(clocks):
    rc, out, err = run("power", clocks, "--v", "v(vdd)", "--i", "i(vdd)", "--t0", 0.1e-6, "--t1", 1.1e-6)
    assert rc == 0, err
    assert figures(out) == {"power_mw": pytest.approx(7.2, rel=1e-9)}
    rc, out, err = run("power", clocks, "--v-value", 1.8, "--i", "vdd#branch", "--t0", 0.1e-6, "--t1", 1.1e-6)
    assert rc == 0, err
    assert figures(out) == {"power_mw": pytest.approx(7.2, rel=1e-9)}


def test_edges_count(clocks):
    rc, out, err = run("edges", clocks, "--sig", "v(ref)", "--level", VDD / 2)
    assert rc == 0, err
    assert out == "edges = 46\n"


def test_spur(tmp_path):
    a = 2 * 10 ** (-40 / 20)
    e = pm_edges(1.2e9, a, 40e6, 1.1e-6)
    t = np.arange(0, 1.1e-6, 4e-12)
    write_wrdata(tmp_path / "pm.txt", t, {"v(out)": pwl_wave(t, e[1:], e[1:] + T / 2, ramp=10e-12)})
    rc, out, err = run("spur", tmp_path / "pm.txt", "--sig", "v(out)", "--level", VDD / 2, "--f-ref", 40e6, "--t0", 0.05e-6, "--t1", 1.05e-6)
    assert rc == 0, err
    f = figures(out)
    assert list(f) == ["ref_spur_dbc", "ref_spur_2_dbc"]
    assert f["ref_spur_dbc"] == pytest.approx(-40.0, abs=0.2)
    assert f["ref_spur_2_dbc"] < -100


def test_divider_and_lost(tmp_path):
    pattern = [3, 3, 4, 4, 4, 4, 4, 4]
    lengths = pattern * 16
    lengths[50] += 1                                              # one planted extra cycle
    ck = np.arange(1, 5 + sum(lengths) + 20) * T
    pout = ck[5 + np.concatenate(([0], np.cumsum(lengths)))] + 0.3 * T
    div2 = ck[1::2] + 0.35 * T
    t = np.arange(0, ck[-1] + T, 4e-12)
    write_wrdata(tmp_path / "div.txt", t, {
        "v(ck)": pwl_wave(t, ck, ck + T / 2, ramp=10e-12),
        "v(pout)": pwl_wave(t, pout, pout + 1.5 * T, ramp=10e-12),
        "v(q2)": pwl_wave(t, div2, div2 + T, ramp=10e-12),
    })
    rc, out, err = run("divider", tmp_path / "div.txt", "--ck", "ck", "--out", "pout", "--level", VDD / 2,
                       "--pattern", "3,3,4,4,4,4,4,4", "--skip", 1, "--periods", 120)
    assert rc == 0, err
    assert figures(out) == {"miscounts": 1, "periods": 120}
    rc, out, err = run("lost", tmp_path / "div.txt", "--in", "ck", "--out", "q2", "--ratio", 2, "--level", VDD / 2,
                       "--t0", 10.2 * T, "--t1", 400.3 * T)
    assert rc == 0, err
    assert figures(out) == {"lost_edges": 0, "extra_edges": 0, "wrong_periods": 0}


def test_window(tmp_path):
    # four phases T apart at f/4; the pointer steps k -> k-1 a known delay after phase k falls.
    # Codes (sel1 sel0) of ph0..ph3: 0, 1, 3, 2, so each step changes one bit.
    n = 24
    base = 2e-9 + np.arange(n) * 4 * T
    ph = {k: (base + k * T, base + k * T + 2 * T) for k in range(4)}          # (rises, falls)
    codes = [0, 1, 3, 2]
    delays = [400e-12, 430e-12, 380e-12, 455e-12, 410e-12]
    k, sel_t, sel_code = 0, [], [codes[0]]
    for j, d in enumerate(delays):
        fall = ph[k][1][3 + 3 * j]
        k = (k - 1) % 4
        sel_t.append(fall + d)
        sel_code.append(codes[k])
    t = np.arange(0, base[-1] + 4 * T, 4e-12)
    cols = {f"v(ph{k})": pwl_wave(t, *ph[k], ramp=10e-12) for k in range(4)}
    for bit, name in ((1, "v(sel1)"), (0, "v(sel0)")):
        rises = [ts for ts, a, b in zip(sel_t, sel_code, sel_code[1:]) if not a >> bit & 1 and b >> bit & 1]
        falls = [ts for ts, a, b in zip(sel_t, sel_code, sel_code[1:]) if a >> bit & 1 and not b >> bit & 1]
        cols[name] = pwl_wave(t, rises, falls, ramp=10e-12)
    write_wrdata(tmp_path / "sel.txt", t, cols)
    rc, out, err = run("window", tmp_path / "sel.txt", "--ph", "ph0,ph1,ph2,ph3", "--sel", "sel1,sel0",
                       "--codes", "0,1,3,2", "--level", VDD / 2, "--period", T)
    assert rc == 0, err
    f = figures(out)
    assert f["swallows"] == 5
    assert f["window_margin_ps"] == pytest.approx(T * 1e12 - 150 - 455, abs=1e-3)


def test_missing_column_fails(clocks):
    rc, out, err = run("freq", clocks, "--sig", "v(nothere)", "--level", VDD / 2, "--t0", 0.1e-6, "--t1", 1.1e-6)
    assert rc != 0 and out == "" and "nothere" in err


def test_missing_file_fails(tmp_path):
    rc, out, err = run("edges", tmp_path / "none.txt", "--sig", "v(a)", "--level", 0.9)
    assert rc != 0 and out == "" and "none.txt" in err


def test_too_few_edges_fails(clocks):
    rc, out, err = run("freq", clocks, "--sig", "v(ref)", "--level", VDD / 2, "--t0", 0.1e-6, "--t1", 0.12e-6)
    assert rc != 0 and out == ""


def test_constant_signal_has_no_spur(clocks):
    rc, out, err = run("spur", clocks, "--sig", "v(vdd)", "--level", VDD / 2, "--f-ref", 40e6, "--t0", 0.1e-6, "--t1", 1.1e-6)
    assert rc != 0 and out == ""


def test_ngspice_written_file(tmp_path):
    # a pulse source of 1.2 GHz through an RC, written by ngspice itself; a missing ngspice fails
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = """* meas: reader on a file that ngspice writes
vck a 0 pulse(0 1.8 0.1n 20p 20p 396.6666666667p 833.3333333333p)
r1 a b 1k
c1 b 0 20f
vdd vdd 0 1.8
rl vdd 0 450
.option method=trap
.tran 2p 40n
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata out.txt v(b) i(vdd)
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    with open(tmp_path / "deck.log", "w") as log:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT)
    assert p.returncode == 0 and (tmp_path / "out.txt").exists()
    rc, out, err = run("freq", tmp_path / "out.txt", "--sig", "b", "--level", VDD / 2, "--t0", 5e-9, "--t1", 39e-9, "--f-target", 1.2e9)
    assert rc == 0, err
    assert figures(out)["freq_error_ppm"] < 1.0
    rc, out, err = run("power", tmp_path / "out.txt", "--v-value", 1.8, "--i", "i(vdd)", "--t0", 5e-9, "--t1", 39e-9)
    assert rc == 0, err
    assert figures(out)["power_mw"] == pytest.approx(1.8 ** 2 / 450 * 1e3, rel=1e-6)


def test_cli_track_and_pulses(tmp_path):
    """A 1 ns fb lag and 200 ps up pulses, read through the command line."""
    import subprocess, sys
    from meas.tests.signals import pwl_wave, write_wrdata
    t = np.linspace(0, 1e-6, 400001)
    ref = np.arange(0, 40) * 25e-9 + 1e-9
    up = pwl_wave(t, ref, ref + 200e-12)
    rclk = pwl_wave(t, ref, ref + 12.5e-9)
    fb = pwl_wave(t, ref + 1e-9, ref + 13.5e-9)
    path = tmp_path / "w.txt"
    write_wrdata(path, t, {"v(ref)": rclk, "v(fb)": fb, "v(up)": up})
    run = lambda *a: subprocess.run([sys.executable, "-m", "meas", *a], capture_output=True, text=True)
    out = run("track", str(path), "--ref", "ref", "--fb", "fb", "--level", "0.9", "--t0", "100e-9", "--t1", "900e-9")
    assert out.returncode == 0, out.stderr
    got = dict(line.split(" = ") for line in out.stdout.split("\n") if line)
    assert float(got["phase_error_max_ps"]) == pytest.approx(1000.0, abs=0.5)
    out = run("pulses", str(path), "--sig", "up", "--level", "0.9", "--t0", "100e-9", "--t1", "900e-9")
    assert out.returncode == 0, out.stderr
    got = dict(line.split(" = ") for line in out.stdout.split("\n") if line)
    assert int(got["pulses"]) == 32
    assert float(got["pulse_min_ps"]) == pytest.approx(200.0, abs=0.5)


def test_batch_matches_single_commands(clocks, tmp_path):
    """A job file gives the single commands' figures under each job's label."""
    w = f"--t0 0.1e-6 --t1 1.1e-6 --level {VDD / 2}"
    jobs = tmp_path / "jobs.txt"
    jobs.write_text(
        "# the lock figures of one run\n"
        f"f: freq {clocks} --sig v(out) {w} --f-target 1.2e9\n"
        "\n"
        f"ph: phase {clocks} --ref v(ref) --fb v(fb) {w}\n"
        f"pw: power {clocks} --i i(vdd) --v-value 1.8 --t0 0.1e-6 --t1 1.1e-6\n")
    rc, out, err = run("batch", jobs)
    assert rc == 0, err
    f = figures(out)
    assert list(f) == ["f.freq_hz", "f.freq_error_ppm", "f.freq_error_ppm_signed",
                       "ph.static_phase_error_ps", "ph.phase_error_ps_signed", "pw.power_mw"]
    assert f["f.freq_error_ppm"] == pytest.approx(20.0, abs=0.01)
    assert f["ph.static_phase_error_ps"] == pytest.approx(45.0, abs=0.01)
    assert f["pw.power_mw"] == pytest.approx(7.2, rel=1e-9)
    rc, single, err = run("phase", clocks, "--ref", "v(ref)", "--fb", "v(fb)", "--level", VDD / 2,
                          "--t0", 0.1e-6, "--t1", 1.1e-6)
    assert rc == 0, err
    assert {"ph." + k: v for k, v in figures(single).items()} == {k: v for k, v in f.items() if k.startswith("ph.")}


@pytest.mark.parametrize("text, why", [
    ("freq x.txt --sig out --level 0.9 --t0 0 --t1 1\n", "not 'LABEL"),
    ("a: edges {f} --sig v(ref) --level 0.9\na: edges {f} --sig v(fb) --level 0.9\n", "repeats"),
    ("a: edges {f} --sig v(nosuch) --level 0.9\n", "no column"),
    ("a: edges {f} --sig v(ref)\n", "unreadable job"),
    ("a: batch {f}\n", "cannot be a batch"),
])
def test_batch_fails_whole(clocks, tmp_path, text, why):
    """A bad job fails the batch: exit 1, nothing on stdout, the reason on stderr."""
    jobs = tmp_path / "jobs.txt"
    jobs.write_text("ok: edges {f} --sig v(ref) --level 0.9\n".format(f=clocks) + text.format(f=clocks))
    rc, out, err = run("batch", jobs)
    assert rc == 1 and out == "" and why in err


def test_batch_no_job(tmp_path):
    jobs = tmp_path / "jobs.txt"
    jobs.write_text("# a comment only\n\n")
    rc, out, err = run("batch", jobs)
    assert rc == 1 and out == "" and "no job" in err


def test_batch_missing_job_file(tmp_path):
    rc, out, err = run("batch", tmp_path / "nosuch.txt")
    assert rc == 1 and out == "" and "cannot read job file" in err


def test_rest_past_the_cycles_from_the_command_line(tmp_path):
    """A loop tracking a drifting ring: every cycle lowers vint; the rest, 20 ps past the
    cycles, only with --max-past-ps."""
    from .test_loop import drifting_loop
    errors, (ref, fb, t, v) = drifting_loop(10.0, 20.0)
    grid = np.arange(0, ref[-1] + 30e-9, 5e-12)
    path = tmp_path / "run.txt"
    write_wrdata(path, grid, {"v(ref)": pwl_wave(grid, ref, ref + 12.5e-9),
                              "v(fb)": pwl_wave(grid, fb, fb + 12.5e-9),
                              "v(vint)": np.interp(grid, t, v)})
    window = ["--ref", "ref", "--fb", "fb", "--vint", "vint", "--level", VDD / 2, "--t0", ref[1], "--t1", ref[-2]]
    rc, out, err = run("rest", path, *window)
    assert rc != 0 and "never crosses zero" in err
    rc, out, err = run("rest", path, *window, "--max-past-ps", 30)
    assert rc == 0, err
    f = figures(out)
    assert f["rest_error_ps"] == pytest.approx(10.0, abs=0.05)
    assert f["past_ps"] == pytest.approx(20.0, abs=0.05)
    assert "bracket_ps" not in f and f["cycles"] == len(errors)

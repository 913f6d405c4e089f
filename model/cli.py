"""Command line of the model: pump codes, and the loop over N and the control window."""

import argparse
import math
import sys

import numpy as np

from .blocks import read_inputs, searched_bands, sweep, worst, fit_bands, pump_currents
from .codes import (CODE_MAX, COUNT_M, GAMMA_I, GAMMA_P, K_I_FIT, K_P_FIT, N_MIN, N_MAX,
                    UNITS_FIXED, band4_count, pump_code, search_counts, trim_codes)
from .coldstart import (CAP_S, PACKAGE_PATH, TARGET_STEPS, Clamp, ColdStart, read_coldstart_inputs,
                        read_package, sweep_cold_starts, window_source)
from .errors import ModelError
from .loop import Loop
from .noise import (BAND_LOW, BAND_HIGH, SOURCES, VCO_SOURCES, integrate_jitter, lock_loop, offset_grid, phase_noise,
                    mean_periodic, plot, read_noise, ring_isf, rms_periodic)
from .step import read_step_inputs, read_track, step_error_pct

COUNT_TOP = 255
SV_COMMAND = "python3 -m model codes --sv rtl/falix_pump_table.svh"


def note(text):
    print(f"model: {text}", file=sys.stderr)


def code_runs():
    """Runs of equal codes over the 8-bit count, as (first count, last count, code_I, code_P)."""
    runs = []
    for count in range(COUNT_TOP + 1):
        codes = trim_codes(count)
        if runs and tuple(runs[-1][2:]) == codes:
            runs[-1][1] = count
        else:
            runs.append([count, count, *codes])
    return [tuple(run) for run in runs]


def pump_table_sv():
    lines = [
        "// FALIX pump code table",
        f"// Generated from model/codes.py by `{SV_COMMAND}`. Do not edit.",
        f"// Units {UNITS_FIXED} + code: integral {K_I_FIT} (M / C4)^{GAMMA_I}, proportional {K_P_FIT} (M / C4)^{GAMMA_P},",
        f"// M = {COUNT_M}, C4 the first probe's count of fb with vint at vpreset, codes 0 to {CODE_MAX}",
        "",
        "// Return {icpi, icpp} for the first probe's count",
        "function automatic logic [7:0] pump_trim(input logic [7:0] count);",
    ]
    runs = code_runs()
    for first, last, code_int, code_prop in runs[:-1]:
        lines.append(f"  if (count <= 8'd{last}) return {{4'd{code_int}, 4'd{code_prop}}};")
    lines.append(f"  return {{4'd{runs[-1][2]}, 4'd{runs[-1][3]}}};")
    lines.append("endfunction")
    return "\n".join(lines) + "\n"


def print_codes(args):
    if CODE_MAX > 15:
        raise ModelError(f"codes up to {CODE_MAX} do not fit the table's 4 bits")
    if args.sv:
        try:
            with open(args.sv, "w") as handle:
                handle.write(pump_table_sv())
        except OSError as error:
            raise ModelError(f"cannot write {args.sv}: {error.strerror}")
        note(f"wrote {args.sv}")
        return

    # Print the count's runs, then the fallback for each N
    print(f"first probe: count of fb over M = {COUNT_M} reference cycles with vint at vpreset, "
          f"units = {UNITS_FIXED} + code")
    print(f"{'count':>9} {'M/count':>15} {'icpi':>5} {'icpp':>5}")
    for first, last, code_int, code_prop in code_runs():
        span = f"{first}" if first == last else f"{first}-{last}"
        if first == 0:
            ratios = f">= {COUNT_M / last:.3f}" if last else "-"
        elif first == last:
            ratios = f"{COUNT_M / first:.3f}"
        else:
            ratios = f"{COUNT_M / last:.3f}-{COUNT_M / first:.3f}"
        print(f"{span:>9} {ratios:>15} {code_int:>5} {code_prop:>5}")
    print(f"band override: both codes from N, {UNITS_FIXED} + code = ceil(N / 2)")
    print(f"{'N':>9} {'code':>5}")
    for n in range(N_MIN, N_MAX + 1):
        print(f"{n:>9} {pump_code(n):>5}")


def print_trim(args):
    """Each N's counts of the search's first probe with the ring at f4, and the codes they give."""
    for n in range(N_MIN, N_MAX + 1):
        counts = [band4_count(args.f4, n, args.f_ref)] if args.nominal else search_counts(args.f4, n, args.f_ref)
        for count in counts:
            print(n, count, *trim_codes(count))


def print_sweep(args):
    scalars, tables = read_inputs(args.inputs)
    cases = sweep(scalars, tables, read_package(args.package))

    # Report each N at its lock point and over the window
    bands = fit_bands(tables["osc"], scalars["dvprop_v"], scalars["window_v"], tables["held"])
    r_prop, c_prop, c_int = scalars["filter"]
    f_ref = scalars["f_ref_hz"]
    note(f"R_P {r_prop / 1e3:.2f} kOhm, C_P {c_prop * 1e12:.3f} pF, C_I {c_int * 1e12:.3f} pF, "
         f"PFD delay T_ref/2 = {0.5e9 / f_ref:.2f} ns")
    held_int, held_prop = [], []
    for band in (b for b in bands.values() if b.held):
        ratio_int = band.k_int / band.k_int_dc - 1
        ratio_prop = band.k_prop / band.k_prop_dc - 1
        held_int.extend(ratio_int)
        held_prop.extend(ratio_prop)
        note(f"band {band.code}: {band.f[0] / 1e6:.1f} to {band.f[-1] / 1e6:.1f} MHz over the window, "
             f"held K_I {band.k_int.min() / 1e6:.0f} to {band.k_int.max() / 1e6:.0f} "
             f"({100 * ratio_int.min():+.1f} to {100 * ratio_int.max():+.1f} % of the settled), "
             f"held K_P {band.k_prop.min() / 1e6:.0f} to {band.k_prop.max() / 1e6:.0f} MHz/V "
             f"({100 * ratio_prop.min():+.1f} to {100 * ratio_prop.max():+.1f} %)")
    for n in range(N_MIN, N_MAX + 1):
        for code in sorted({c["band"] for c in cases if c["n"] == n}):
            mine = [c for c in cases if c["n"] == n and c["band"] == code]
            band = bands[code]
            count = band4_count(scalars["band4_hz"], n, f_ref)
            code_i, code_p = trim_codes(count)
            vint, k_int, k_prop = band.lock_point(n * f_ref)
            i_int, _, mm_int, _ = pump_currents(tables["pump"], code_i, vint)
            _, i_prop, _, mm_prop = pump_currents(tables["pump"], code_p, scalars["vref_v"])
            at_lock = Loop(k_int=k_int, k_prop=k_prop, i_int=i_int, i_prop=i_prop, c_int=c_int,
                           r_prop=r_prop, c_prop=c_prop, n=n, f_ref=f_ref).figures()
            note(f"N {n} count {count} codes {code_i} {code_p} band {band.code} lock vint {vint:.3f} V: "
                 f"K_I {k_int / 1e6:.0f} K_P {k_prop / 1e6:.0f} MHz/V, I_I {i_int * 1e6:.2f} "
                 f"I_P {i_prop * 1e6:.2f} uA (up/dn {100 * mm_int:.1f} {100 * mm_prop:.1f} %), "
                 f"f_c {at_lock['fc_hz'] / 1e6:.3f} MHz, PM {at_lock['pm_deg']:.1f} deg, "
                 f"-3 dB {at_lock['bw_hz'] / 1e6:.3f} MHz; over the window and counts -3 dB "
                 f"{min(c['bw_hz'] for c in mine) / 1e6:.3f} to {max(c['bw_hz'] for c in mine) / 1e6:.3f} MHz, "
                 f"PM from {min(c['pm_deg'] for c in mine):.1f} deg")
    if args.write:
        with open(args.write, "w") as handle:
            keys = list(cases[0])
            handle.write(" ".join(keys) + "\n")
            for case in cases:
                handle.write(" ".join(f"{case[k]:.6g}" for k in keys) + "\n")

    # Print the worst cases
    bw_min = worst(cases, "bw_hz", min)
    bw_max = worst(cases, "bw_hz", max)
    pm_min = worst(cases, "pm_deg", min)
    note("every figure below is an estimate of the phase-domain model from this corner's block decks, "
         f"over N = {N_MIN} to {N_MAX}, the search's counts +-1 and the locked band's vint grid over the control window "
         f"({len(cases)} cases), with the gains held inside one transient; held_* is the held gain less the settled one, "
         f"in % of the settled, over every band and vint measured")
    for label, case in (("lowest -3 dB", bw_min), ("highest -3 dB", bw_max), ("lowest margin", pm_min)):
        note(f"{label}: N {case['n']} count {case['count']} codes {case['code_i']} {case['code_p']} band {case['band']} vint {case['vint']:.3f} V")
    figures = [
        ("bw_min_mhz", bw_min["bw_hz"] / 1e6, "%.4f"),
        ("bw_max_mhz", bw_max["bw_hz"] / 1e6, "%.4f"),
        ("pm_min_deg", pm_min["pm_deg"], "%.2f"),
        ("fc_min_mhz", worst(cases, "fc_hz", min)["fc_hz"] / 1e6, "%.4f"),
        ("fc_max_mhz", worst(cases, "fc_hz", max)["fc_hz"] / 1e6, "%.4f"),
        ("zero_min_khz", worst(cases, "zero_hz", min)["zero_hz"] / 1e3, "%.1f"),
        ("peaking_max_db", worst(cases, "peaking_db", max)["peaking_db"], "%.3f"),
        ("bw_min_n", bw_min["n"], "%d"),
        ("bw_min_band", bw_min["band"], "%d"),
        ("bw_max_n", bw_max["n"], "%d"),
        ("bw_max_band", bw_max["band"], "%d"),
        ("pm_min_n", pm_min["n"], "%d"),
        ("pm_min_band", pm_min["band"], "%d"),
        ("held_int_min_pct", 100 * min(held_int), "%.2f"),
        ("held_int_max_pct", 100 * max(held_int), "%.2f"),
        ("held_prop_min_pct", 100 * min(held_prop), "%.2f"),
        ("held_prop_max_pct", 100 * max(held_prop), "%.2f"),
    ]
    for name, value, fmt in figures:
        print(f"{name} = {fmt % value}")


def print_bands(args):
    print(" ".join(str(code) for code in searched_bands(args.inputs, read_package(args.package))))


def print_step(args):
    loop, static_ps, step_ps = read_step_inputs(args.inputs)
    measured = read_track(args.track, loop.f_ref)
    model = loop.phase_step(step_ps * 1e-12, len(measured)) * 1e12
    figures = loop.figures()
    note(f"loop at the settling run's lock point: K_I {loop.k_int / 1e6:.1f} K_P {loop.k_prop / 1e6:.1f} MHz/V, "
         f"I_I {loop.i_int * 1e6:.2f} I_P {loop.i_prop * 1e6:.2f} uA, R_P {loop.r_prop / 1e3:.2f} kOhm, "
         f"C_P {loop.c_prop * 1e12:.3f} pF, C_I {loop.c_int * 1e12:.3f} pF, N {loop.n:.0f}; estimates: "
         f"f_c {figures['fc_hz'] / 1e6:.3f} MHz, PM {figures['pm_deg']:.1f} deg, -3 dB {figures['bw_hz'] / 1e6:.3f} MHz")
    pct, worst = step_error_pct(measured, static_ps, model, step_ps)
    note(f"reference step {step_ps:.0f} ps over {len(measured)} cycles: largest difference "
         f"{pct * step_ps / 100:.1f} ps at cycle {worst} (track {measured[worst] - static_ps:.1f}, "
         f"model {model[worst]:.1f} ps about the rest error {static_ps:.1f} ps)")
    if args.write:
        with open(args.write, "w") as handle:
            handle.write("cycle track_ps model_ps\n")
            for k, (m, e) in enumerate(zip(measured - static_ps, model)):
                handle.write(f"{k} {m:.3f} {e:.3f}\n")
    print(f"model_error_pct = {pct:.3f}")


def print_coldstart(args):
    scalars, tables = read_coldstart_inputs(args.inputs)
    package = read_package(args.package)
    t_err, source = window_source(scalars, args.tw_ns)
    reset_s = scalars.get("pfd_reset_s", 0.0)
    period = 1 / scalars["f_ref_hz"]

    # Run every N against the shifted band comb
    step, cases = sweep_cold_starts(scalars, tables, package, t_err, reset_s)
    note("every figure below is an estimate of the phase-domain model's cold start from this corner's "
         f"block decks with the controller's parameters from {args.package}")
    note(f"estimate: lockdet window {t_err[0] * 1e9:.3f} ns (fb late) and {t_err[1] * 1e9:.3f} ns "
         f"(fb early), from {source}")
    clamp = Clamp(tables["clamp"])
    note(f"estimate: vtoi's proportional path from the inputs' clamp rows (band {int(tables['clamp'][0, 0])} at "
         f"vint {tables['clamp'][0, 1]:.3f} V): g(x) = {clamp.value(clamp.x[0]):+.3f} V at x = {clamp.x[0]:+.3f} V "
         f"and {clamp.value(clamp.x[-1]):+.3f} V at x = {clamp.x[-1]:+.3f} V, linear is g(x) = x")
    if "pfd_reset_s" in scalars:
        note(f"estimate: PFD reset width {reset_s * 1e12:.0f} ps, from the inputs' pfd_reset_s record")
    else:
        note("estimate: no pfd_reset_s record, so the PFD's pulses are the phase error alone and the "
             "pumps act as their table gives")
    note(f"estimate: band step {100 * step:.2f} % at vpreset; the band table is scaled by 1 + d, "
         f"d = {100 * step * -0.5:.2f} to {100 * step * 0.375:.2f} % in 8 steps, over N = {N_MIN} to {N_MAX} "
         f"({len(cases)} cases)")

    def describe(case):
        last = case.attempts[-1] if case.attempts else None
        search = " ".join(f"{b}:{c}" for b, c in last["probes"]) if last else "none"
        codes = "{} {}".format(*last["codes"]) if last and last["codes"] else "none"
        text = (f"N {case.n} d {100 * (case.scale - 1):+.2f} %: probes (band:count) {search}, "
                f"codes (integral proportional) {codes}, band {last['band'] if last else 'none'}, "
                f"{len(case.attempts)} search(es)")
        if case.locked:
            acquire = last["acquire_edge"] * period * 1e6
            text += (f", ACQUIRE at {acquire:.3f} us, clean from {case.settled_edge * period * 1e6:.3f} us, "
                     f"lock flag at {case.lock_edge * period * 1e6:.3f} us")
        else:
            text += f", FAILS: {case.reason}"
        return text

    for n in range(N_MIN, N_MAX + 1):
        mine = [c for c in cases if c.n == n]
        worst_case = max(mine, key=lambda c: c.lock_edge if c.locked else math.inf)
        note("estimate: " + describe(worst_case) + " (the slowest of this N)")
    failing = [c for c in cases if not c.locked]
    for case in failing:
        note("estimate: no lock: " + describe(case))
    locked = [c for c in cases if c.locked]
    if failing:
        lock_us = CAP_S * 1e6
        note(f"estimate: {len(failing)} of {len(cases)} cases never lock within {lock_us:.0f} us, "
             f"so lock_time_us is the {lock_us:.0f} us cap: this corner FAILS the lock time")
        quiet_us = lock_us
    else:
        slowest = max(locked, key=lambda c: (c.lock_edge, c.n))
        lock_us = slowest.lock_edge * period * 1e6
        quiet_us = slowest.settled_edge * period * 1e6
        note("estimate: worst case " + describe(slowest))
    reference = [c for c in cases if c.n == N_MAX and c.scale == 1.0]
    if reference and reference[0].locked:
        note(f"estimate: N {N_MAX} at d = 0 locks at {reference[0].lock_edge * period * 1e6:.3f} us")
    elif reference:
        note(f"estimate: N {N_MAX} at d = 0 never locks: {reference[0].reason}")
    if args.write:
        with open(args.write, "w") as handle:
            handle.write("n d_pct locked lock_us settled_us searches band code_int code_prop probes\n")
            for case in cases:
                last = case.attempts[-1] if case.attempts else None
                codes = last["codes"] if last and last["codes"] else ("-", "-")
                probes = ",".join(f"{b}:{c}" for b, c in last["probes"]) if last and last["probes"] else "-"
                lock = f"{case.lock_edge * period * 1e6:.3f}" if case.locked else "-"
                settled = f"{case.settled_edge * period * 1e6:.3f}" if case.locked else "-"
                band = last["band"] if last and last["band"] is not None else "-"
                handle.write(f"{case.n} {100 * (case.scale - 1):.3f} {int(case.locked)} {lock} {settled} "
                             f"{len(case.attempts)} {band} {codes[0]} {codes[1]} {probes}\n")
    print(f"lock_time_us = {lock_us:.3f}")
    print(f"lock_quiet_us = {quiet_us:.3f}")


def print_forced(args):
    """The cold start at one N with the search's counts given, over the band comb's positions:
    the model run at another run's own counts, band and codes."""
    scalars, tables = read_coldstart_inputs(args.inputs)
    package = read_package(args.package)
    t_err, source = window_source(scalars, args.tw_ns)
    reset_s = scalars.get("pfd_reset_s", 0.0)
    period = 1 / scalars["f_ref_hz"]
    step, cases = sweep_cold_starts(scalars, tables, package, t_err, reset_s, n_values=[args.n], counts=args.counts)
    note(f"estimate: N {args.n}, the search's counts forced to {' '.join(map(str, args.counts))}; lockdet window "
         f"from {source}; band table scaled by 1 + d over {TARGET_STEPS} steps of the band step {100 * step:.2f} %")
    print("d_pct band code_int code_prop acquire_us quiet_us lock_us")
    for case in cases:
        d = case.scale - 1
        last = case.attempts[-1] if case.attempts else None
        band = last["band"] if last and last["band"] is not None else "-"
        if not case.locked or len(case.attempts) != 1:
            print(f"{100 * d:.3f} {band} - - - - FAILS: {case.reason or 'a retry'}")
            continue
        print(f"{100 * d:.3f} {band} {last['codes'][0]} {last['codes'][1]} "
              f"{last['acquire_edge'] * period * 1e6:.3f} {case.settled_edge * period * 1e6:.3f} "
              f"{case.lock_edge * period * 1e6:.3f}")


def print_noise(args):
    scalars, tables = read_inputs(args.inputs)
    loop, band, vint, code_i, code_p = lock_loop(scalars, tables, args.n)
    if args.noise is None:
        print(f"lock {args.n} {band} {vint:.6f} {code_i} {code_p}")
        return
    if args.wave is None:
        raise ModelError("--noise needs --wave, the kicked ring's wave file")
    noise_scalars, noise_tables = read_noise(args.noise)
    n_lock, band_lock, vint_lock = noise_scalars["lock"]
    if (n_lock, band_lock) != (args.n, band) or abs(vint_lock - vint) > 1e-4:
        raise ModelError(f"the noise decks ran at N {n_lock:.0f} band {band_lock:.0f} vint {vint_lock:.4f} V, "
                         f"not at the lock point N {args.n} band {band} vint {vint:.4f} V")

    # Measure the ring's sensitivity from the kicks
    isf = ring_isf(noise_scalars, noise_tables, args.wave)
    gamma_rms = rms_periodic(isf["theta"], isf["sensitivity"]) * isf["q_max"]
    gamma_dc = mean_periodic(isf["theta"], isf["sensitivity"]) * isf["q_max"]
    f0 = noise_scalars["f0_hz"]
    note(f"ring at {f0 / 1e6:.2f} MHz, period {isf['period'] * 1e12:.2f} ps from the edges before the kicks; "
         f"{len(isf['theta'])} kicks of {isf['kick_charge'] * 1e15:.2f} fC, Gamma/q_max rms "
         f"{rms_periodic(isf['theta'], isf['sensitivity']) * 1e-15:.4f} rad/fC, from "
         f"{isf['sensitivity'].min() * 1e-15:.4f} to {isf['sensitivity'].max() * 1e-15:.4f} rad/fC; "
         f"node capacitance {np.median(isf['capacitance']) * 1e15:.1f} fF (median of the kicks, "
         f"{isf['capacitance'].min() * 1e15:.1f} to {isf['capacitance'].max() * 1e15:.1f}), swing {isf['swing']:.3f} V, "
         f"q_max {isf['q_max'] * 1e15:.1f} fC, so Gamma rms {gamma_rms:.3f} and Gamma_dc {gamma_dc:.3f}; "
         f"twice the charge at one phase gives {isf['linearity']:.3f} of the step per charge; "
         f"edge floor {isf['floor']:.2e} rad against a median step of {np.median(np.abs(isf['sensitivity'])) * isf['kick_charge']:.2e} rad")

    # Add up the sources through the loop
    f = offset_grid()
    closed, free, k_ring, duty = phase_noise(loop, noise_scalars, noise_tables, isf, f)
    figures = loop.figures()
    note(f"loop at N {args.n} band {band} vint {vint:.3f} V codes {code_i} {code_p}: K_I {loop.k_int / 1e6:.0f} "
         f"K_P {loop.k_prop / 1e6:.0f} MHz/V, I_I {loop.i_int * 1e6:.2f} I_P {loop.i_prop * 1e6:.2f} uA, "
         f"f_c {figures['fc_hz'] / 1e6:.3f} MHz; ring K = df/dI {k_ring * 1e-6 * 1e-6:.3f} MHz/uA "
         f"(band step over band_dac's unit current); pumps on {duty * 100:.2f} % of T_ref")
    jitter = {name: integrate_jitter(f, closed[name], f0) for name in SOURCES}
    total = integrate_jitter(f, sum(closed.values()), f0)
    free_total = integrate_jitter(f, sum(free.values()), f0)
    note(f"every figure below is an estimate from .noise at the lock point's bias and the ring's kicks, "
         f"integrated {BAND_LOW / 1e3:.0f} kHz to {BAND_HIGH / 1e6:.0f} MHz, sigma = sqrt(2 int L df) / (2 pi f0)")
    for name in SOURCES:
        note(f"  {name}: {jitter[name] * 1e12:.3f} ps rms (estimate)")
    note(f"  free-running VCO, no loop: {free_total * 1e12:.3f} ps rms (estimate)")
    for offset in (1e5, 1e6, 1e7):
        k = int(np.argmin(np.abs(f - offset)))
        note(f"  L({offset / 1e6:g} MHz) = {10 * np.log10(sum(c[k] for c in closed.values()) / 2):.1f} dBc/Hz in loop, "
             f"{10 * np.log10(sum(c[k] for c in free.values()) / 2):.1f} free-running (estimate)")
    if args.plot:
        plot(args.plot, f, closed, free, f"phase noise by source at N {args.n}, {f0 / 1e9:.3f} GHz (estimate)")
        note(f"wrote {args.plot}")
    vco = integrate_jitter(f, sum(closed[name] for name in VCO_SOURCES), f0)
    pumps = integrate_jitter(f, sum(closed[name] for name in SOURCES if name not in VCO_SOURCES), f0)
    print(f"jitter_ps = {total * 1e12:.4f}")
    print(f"jitter_vco_ps = {vco * 1e12:.4f}")
    print(f"jitter_pumps_rp_ps = {pumps * 1e12:.4f}")
    print(f"jitter_ring_devices_ps = {jitter['ring devices'] * 1e12:.4f}")
    print(f"isf_gamma_rms = {gamma_rms:.4f}")
    print(f"isf_linearity = {isf['linearity']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    codes = commands.add_parser("codes", help="pump codes for each count of the first probe, and for each N")
    codes.add_argument("--sv", metavar="FILE", help="write the controller's table as a SystemVerilog function")
    codes.set_defaults(run=print_codes)
    trim = commands.add_parser("trim", help="each N's search counts with the ring at f4 (band 4 at vpreset) and their pump codes")
    trim.add_argument("f4", type=float, help="band 4 at vpreset, Hz")
    trim.add_argument("--f-ref", type=float, default=40e6)
    trim.add_argument("--nominal", action="store_true", help="only floor(M f4 / (N f_ref))")
    trim.set_defaults(run=print_trim)
    run = commands.add_parser("sweep", help="the loop over N and the control window from a bench's inputs")
    run.add_argument("inputs")
    run.add_argument("--package", default=PACKAGE_PATH, help="the controller's parameter package")
    run.add_argument("--write", help="file for every case's figures")
    run.set_defaults(run=print_sweep)
    bands = commands.add_parser("bands", help="the bands the sweep and the noise model take, from the osc records")
    bands.add_argument("inputs")
    bands.add_argument("--package", default=PACKAGE_PATH, help="the controller's parameter package")
    bands.set_defaults(run=print_bands)
    step = commands.add_parser("step", help="the reference-step response against a settling run's track")
    step.add_argument("inputs")
    step.add_argument("track")
    step.add_argument("--write", help="file for the track and the model, cycle by cycle")
    step.set_defaults(run=print_step)
    cold = commands.add_parser("coldstart", help="the cold start to the lock flag over N and the band comb's position")
    cold.add_argument("inputs")
    cold.add_argument("--tw-ns", nargs=2, type=float, metavar=("UP", "DN"),
                      help="lockdet's window as phase errors, fb late and fb early (ns), where the inputs carry none")
    cold.add_argument("--package", default=PACKAGE_PATH, help="the controller's parameter package")
    cold.add_argument("--write", help="file for every case")
    cold.set_defaults(run=print_coldstart)
    forced = commands.add_parser("forced", help="the cold start at one N with the search's counts given, "
                                 "over the band comb's positions")
    forced.add_argument("inputs")
    forced.add_argument("--n", type=int, required=True)
    forced.add_argument("--counts", type=int, nargs="+", required=True, help="each probe's count, in turn")
    forced.add_argument("--tw-ns", nargs=2, type=float, metavar=("UP", "DN"),
                        help="lockdet's window as phase errors, fb late and fb early (ns), where the inputs carry none")
    forced.add_argument("--package", default=PACKAGE_PATH, help="the controller's parameter package")
    forced.set_defaults(run=print_forced)
    noise = commands.add_parser("noise", help="random jitter at N's lock point from the noise decks, an estimate")
    noise.add_argument("inputs", help="bench model's inputs")
    noise.add_argument("--n", type=int, default=30, help="division ratio of the lock point")
    noise.add_argument("--noise", help="the noise decks' records; without it, print the lock point")
    noise.add_argument("--wave", help="the kicked ring's wave file")
    noise.add_argument("--plot", help="PNG of the phase noise by source")
    noise.set_defaults(run=print_noise)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0

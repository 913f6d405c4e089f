#!/usr/bin/env python3
"""Controller bench case files from bench model's and bench lockdet's output."""

import argparse
import re
import shlex
import sys
from pathlib import Path

# Take the pump DAC's fixed part and code range from the model's rule
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.codes import CODE_MAX, UNITS_FIXED  # noqa: E402

GRID_POINTS = 5
BANDS = 8
CODES = CODE_MAX + 1


class CaseError(Exception):
    pass


def read_records(path):
    records = {}
    osc = []
    pumps = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        key, *words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CaseError(f"{path}:{number}: unparsed line: {raw}")
        if key in ("clamp", "held"):
            # the cold start's clamp and the sweep's held gains, which the cases do not take
            continue
        if key == "osc":
            osc.append(values)
        elif key == "pump":
            pumps.append(values)
        elif key in records:
            raise CaseError(f"{path}:{number}: repeated record {key}")
        else:
            records[key] = values
    for key in ("f_ref_hz", "window_v", "vpreset_v", "vref_v", "dvprop_v", "filter"):
        if key not in records:
            raise CaseError(f"{path}: no record {key}")
    return records, osc, pumps


def band_edges(path):
    """Each band's f at the window's two ends, from bench model's log line for it."""
    edges = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"model\.tcl: band (\d+), ([0-9.]+) to ([0-9.]+) MHz over the window", line)
        if found:
            edges[int(found.group(1))] = (float(found.group(2)) * 1e6, float(found.group(3)) * 1e6)
    if sorted(edges) != list(range(BANDS)):
        raise CaseError(f"{path}: window ends for bands {sorted(edges)}, all {BANDS} expected")
    return edges


def fill_bands(table, edges):
    """Bands that bench model did not measure on the grid take their window ends from its log.

    Their inner points follow the shape of the nearest measured band between its own ends, and
    their K_P that band's K_P / f at each point.
    """
    derived = []
    for band in range(BANDS):
        if band in table:
            continue
        if not table:
            raise CaseError("no band measured on the grid")
        nearest = min(table, key=lambda b: abs(b - band))
        freqs, gains = table[nearest]
        low, high = edges[band]
        shape = [(f - freqs[0]) / (freqs[-1] - freqs[0]) for f in freqs]
        new_freqs = [low + (high - low) * x for x in shape]
        new_gains = [k * f_new / f for k, f, f_new in zip(gains, freqs, new_freqs)]
        table[band] = (new_freqs, new_gains)
        derived.append(band)
    return derived


def band_table(osc, dvprop):
    """f at vprop = vref and K_P on the grid, per band measured there."""
    points = {}
    for band, vint, step, freq in osc:
        points.setdefault((int(band), round(vint, 6)), {})[round(step, 6)] = freq
    grid = sorted({vint for _, vint in points})
    if len(grid) != GRID_POINTS:
        raise CaseError(f"the osc rows hold {len(grid)} vint points, {GRID_POINTS} expected")
    table = {}
    for band in sorted({band for band, _ in points}):
        freqs, gains = [], []
        for vint in grid:
            pair = points.get((band, vint))
            if not pair or set(pair) != {-round(dvprop, 6), round(dvprop, 6)}:
                raise CaseError(f"band {band} has no pair of vprop steps at vint {vint}")
            low, high = pair[-round(dvprop, 6)], pair[round(dvprop, 6)]
            freqs.append((low + high) / 2)
            gains.append((high - low) / (2 * dvprop))
        table[band] = (freqs, gains)
    return grid, table


def pump_table(pumps, vpreset):
    """Each code's four currents at the vout nearest vpreset; codes not measured scale by 6 + code."""
    by_code = {}
    for code, vout, *currents in pumps:
        if not 0 <= code <= CODE_MAX or code != int(code):
            raise CaseError(f"pump code {code:g} is not 0 to {CODE_MAX}")
        if len(currents) != 4:
            raise CaseError(f"pump code {code:g} has {len(currents)} currents, 4 expected")
        best = by_code.get(int(code))
        if best is None or abs(vout - vpreset) < abs(best[0] - vpreset):
            by_code[int(code)] = (vout, currents)
    if not by_code:
        raise CaseError("no pump rows")
    units = [sum(c[i] / (UNITS_FIXED + code) for code, (_, c) in by_code.items()) / len(by_code)
             for i in range(4)]
    table = {}
    for code in range(CODES):
        if code in by_code:
            table[code] = (by_code[code][1], "measured")
        else:
            table[code] = ([unit * (UNITS_FIXED + code) for unit in units], "scaled")
    return table


def model_bands(path):
    """The model's locked band for each N, from its cases (a header line naming n and band)."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split() if lines else []
    if "n" not in names or "band" not in names:
        raise CaseError(f"{path}: no header naming n and band")
    col_n, col_band = names.index("n"), names.index("band")
    bands = {}
    for raw in lines[1:]:
        words = raw.split()
        if not words:
            continue
        try:
            n, band = int(words[col_n]), int(words[col_band])
        except (ValueError, IndexError):
            raise CaseError(f"{path}: unparsed line: {raw}")
        if bands.setdefault(n, band) != band:
            raise CaseError(f"{path}: N {n} has two bands")
    if sorted(bands) != list(range(20, 31)):
        raise CaseError(f"{path}: N values {sorted(bands)}, 20 to 30 expected")
    return bands


def header_values(path):
    text = Path(path).read_text()
    vdd = re.search(r"^\.param vdd\s*=\s*([-+0-9.eE]+)", text, re.M)
    temp = re.search(r"^\.temp\s+([-+0-9.eE]+)", text, re.M)
    if not vdd or not temp:
        raise CaseError(f"{path}: no .param vdd or .temp")
    return float(vdd.group(1)), float(temp.group(1))


def lockdet_windows(path):
    """t_err_up_ns and t_err_dn_ns, printed by bench lockdet."""
    text = Path(path).read_text()
    values = {}
    for name in ("t_err_up_ns", "t_err_dn_ns"):
        found = re.findall(rf"\b{name}\s*[=:]\s*([-+0-9.eE]+)", text)
        if not found:
            raise CaseError(f"{path}: no {name}")
        values[name] = float(found[-1])
    return values["t_err_up_ns"], values["t_err_dn_ns"]


def write_cases(corner, model_dir, lockdet_log, out, command, runs):
    model_dir = Path(model_dir)
    records, osc, pumps = read_records(model_dir / "model_inputs.txt")
    grid, bands = band_table(osc, records["dvprop_v"][0])
    derived = fill_bands(bands, band_edges(model_dir / "command.log"))
    vpreset = records["vpreset_v"][0]
    codes = pump_table(pumps, vpreset)
    locked = model_bands(model_dir / "model_cases.txt")
    vdd, temp = header_values(model_dir / "header.spice")
    t_up, t_dn = lockdet_windows(lockdet_log)

    lines = [
        f"# Controller bench case, corner {corner}. Generated by rtl/make_cases.py; do not edit.",
        f"# Written by: {command}",
        "# From bench model's model_inputs.txt, model_cases.txt, header.spice and log, and bench lockdet's log.",
        f"# Runs: {runs}",
        f"corner {corner}",
        f"vdd_v {vdd:.4f}",
        f"temp_c {temp:.1f}",
        f"f_ref_hz {records['f_ref_hz'][0]:.6e}",
        f"window_v {records['window_v'][0]:.6f} {records['window_v'][1]:.6f}",
        f"vpreset_v {vpreset:.6f}",
        f"vref_v {records['vref_v'][0]:.6f}",
        "filter {:.6e} {:.6e} {:.6e}".format(*records["filter"]),
        f"t_err_ns {t_up:.4f} {t_dn:.4f}",
        "grid_v " + " ".join(f"{v:.6f}" for v in grid),
        "# band, f (Hz) at vprop = vref on the grid, then K_P (Hz/V) on the grid",
    ]
    for band in range(BANDS):
        freqs, gains = bands[band]
        note = " # window ends from the log, inner points from the nearest measured band" if band in derived else ""
        lines.append(f"band {band} " + " ".join(f"{f:.6e}" for f in freqs) + " "
                     + " ".join(f"{k:.6e}" for k in gains) + note)
    lines.append(f"# code, integral up and dn, proportional up and dn (A) at vpreset; 'scaled' codes by {UNITS_FIXED} + code")
    for code in range(CODES):
        currents, source = codes[code]
        lines.append(f"pump {code} " + " ".join(f"{i:.6e}" for i in currents) + f" # {source}")
    lines.append("# N and the band the model locks on")
    for n in range(20, 31):
        lines.append(f"model_band {n} {locked[n]}")
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("model_dir", help="bench model's run folder (spec/model/CORNER)")
    parser.add_argument("lockdet_log", help="the log of bench lockdet at the same corner")
    parser.add_argument("out")
    parser.add_argument("--runs", required=True, help="the commands and commit of the two bench runs, for the header")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "rtl/make_cases.py", *(sys.argv[1:] if argv is None else argv)])
    try:
        write_cases(args.corner, args.model_dir, args.lockdet_log, args.out, command, args.runs)
    except (CaseError, OSError) as error:
        print(f"make_cases: error: {error}", file=sys.stderr)
        return 1
    print(f"make_cases: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

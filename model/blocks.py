"""Block measurements of bench model and the loop over N and the control window."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from .codes import N_MIN, N_MAX, search_counts, trim_codes
from .search import search_outcomes
from .errors import ModelError
from .loop import Loop

# record: number of values after the record's name
SCALARS = {"f_ref_hz": 1, "window_v": 2, "vpreset_v": 1, "vref_v": 1, "dvprop_v": 1, "filter": 3, "band4_hz": 1}
TABLES = {"osc": 4, "pump": 6}
# the gains inside one transient: band, vint V, K_I Hz/V, K_P Hz/V
HELD = {"held": 4}


def read_records(path, scalars_schema, tables_schema, ignored=()):
    """Records of a bench file: `name value...` a line, `#` comments. Each scalar record must
    appear once and each table at least once, with the number of values its schema gives;
    an unknown, repeated, short or non-numeric record raises. Records named in `ignored` are
    another reader's and are passed over."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    scalars, tables = {}, {name: [] for name in tables_schema}
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        name, text = words[0], words[1:]
        if name in ignored:
            continue
        width = scalars_schema.get(name, tables_schema.get(name))
        if width is None:
            raise ModelError(f"{path}:{number}: unknown record {name!r}")
        if len(text) != width:
            raise ModelError(f"{path}:{number}: {name} needs {width} values, has {len(text)}")
        try:
            values = [float(word) for word in text]
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(v) for v in values):
            raise ModelError(f"{path}:{number}: value not finite")
        if name in tables_schema:
            tables[name].append(values)
        elif name in scalars:
            raise ModelError(f"{path}:{number}: {name} given twice")
        else:
            scalars[name] = values if width > 1 else values[0]
    missing = [name for name in scalars_schema if name not in scalars] + [name for name in tables_schema if not tables[name]]
    if missing:
        raise ModelError(f"{path}: missing records: {', '.join(missing)}")
    return scalars, {name: np.array(rows) for name, rows in tables.items()}


def read_inputs(path):
    """Records of bench model's input file.

    Scalars: f_ref_hz, window_v (low high), vpreset_v, vref_v, dvprop_v, filter (R_P ohm,
    C_P F, C_I F), band4_hz (band 4 at vpreset and vprop = vref, the search's first probe).
    Tables: osc (band, vint V, vprop - vref V, f Hz), pump (code, vout V, integral up,
    integral dn, proportional up, proportional dn, each A and positive) and held (band,
    vint V, K_I Hz/V, K_P Hz/V: the gains inside one transient, see fit_bands). The cold
    start's clamp records are passed over.
    """
    return read_records(path, SCALARS, dict(TABLES, **HELD), ignored=("clamp",))


@dataclass
class Band:
    """One band over the control window's vint grid: f, and the gains the loop takes, K_I
    and K_P, with the gains between settled operating points, K_I = df/dvint and K_P =
    df/dvprop (k_int_dc, k_prop_dc). Without held gains the two are the same."""

    code: int
    vint: np.ndarray
    f: np.ndarray
    k_int: np.ndarray
    k_prop: np.ndarray
    k_int_dc: np.ndarray = None
    k_prop_dc: np.ndarray = None
    held: bool = False

    def __post_init__(self):
        if self.k_int_dc is None:
            self.k_int_dc = self.k_int
        if self.k_prop_dc is None:
            self.k_prop_dc = self.k_prop

    def holds(self, f):
        return self.f[0] <= f <= self.f[-1]

    def frequency(self, vint):
        return float(CubicSpline(self.vint, self.f)(vint))

    def lock_point(self, f):
        """vint, K_I and K_P where the band runs at f: K_I the spline's slope there times the
        ratio of the loop's K_I to the settled one, interpolated on the grid."""
        spline = CubicSpline(self.vint, self.f)
        vint = brentq(lambda v: spline(v) - f, self.vint[0], self.vint[-1], xtol=1e-9)
        held = float(np.interp(vint, self.vint, self.k_int / self.k_int_dc))
        return vint, float(spline.derivative()(vint)) * held, float(np.interp(vint, self.vint, self.k_prop))


def fit_bands(osc, dvprop, window, held=None):
    """Bands from the osc table, each measured on one vint grid spanning the window with
    vprop - vref = +-dvprop at every vint, each point a settled operating point:

        f(vint) = (f(vint, +dvprop) + f(vint, -dvprop)) / 2
        K_P(vint) = (f(vint, +dvprop) - f(vint, -dvprop)) / (2 dvprop)
        K_I(vint) = df/dvint of a cubic spline through f(vint)

    The mean lies within about 0.1 % of f at vprop = vref (bench model at tt, 50 mV); the
    difference changes by under 0.1 % of K_I over the window.

    held, the table of the gains inside one transient (band, vint, K_I, K_P), gives the gains
    the loop takes when it is given: a step of vint or vprop moves the ring less within the
    loop's time than between two settled points wherever a filtered bias gate is kicked by
    the step and holds the kick (vtoi's tails, note on the held oscillator gain). A band it
    holds, it must hold once at each of some vint of the band's grid, both ends included; at
    the grid's other vint the ratio of held to settled gain is interpolated linearly in vint.
    A band it does not hold keeps the settled gains and is marked as not held, which sweep
    and the noise model refuse.
    """
    if dvprop <= 0:
        raise ModelError(f"dvprop_v must be positive, not {dvprop}")
    for value in np.unique(osc[:, 0]):
        if value != round(value) or not 0 <= value <= 7:
            raise ModelError(f"band {value} is not a code 0 to 7")
    if not np.all(np.isclose(np.abs(osc[:, 2]), dvprop, atol=1e-9)):
        raise ModelError(f"a vprop - vref other than +-{dvprop} V")
    bands = {}
    for code in sorted({int(b) for b in osc[:, 0]}):
        rows = osc[osc[:, 0] == code]
        low = rows[rows[:, 2] < 0]
        high = rows[rows[:, 2] > 0]
        low, high = low[np.argsort(low[:, 1])], high[np.argsort(high[:, 1])]
        grid = high[:, 1]
        if len(np.unique(grid)) != len(grid) or len(np.unique(low[:, 1])) != len(low[:, 1]):
            raise ModelError(f"band {code}: a vint measured twice")
        if len(grid) < 4:
            raise ModelError(f"band {code}: {len(grid)} vint points, at least 4 needed")
        if len(low) != len(high) or not np.allclose(low[:, 1], grid, atol=1e-9, rtol=0):
            raise ModelError(f"band {code}: vprop - vref = -{dvprop} and +{dvprop} V not on one vint grid")
        if abs(grid[0] - window[0]) > 1e-6 or abs(grid[-1] - window[1]) > 1e-6:
            raise ModelError(f"band {code}: vint grid {grid[0]} to {grid[-1]} V is not the window")
        f = (high[:, 3] + low[:, 3]) / 2
        if np.any(f <= 0) or np.any(np.diff(f) <= 0):
            raise ModelError(f"band {code}: frequency does not rise with vint")
        k_int = CubicSpline(grid, f).derivative()(grid)
        k_prop = (high[:, 3] - low[:, 3]) / (2 * dvprop)
        if np.any(k_int <= 0) or np.any(k_prop <= 0):
            raise ModelError(f"band {code}: K_I or K_P not positive over the window")
        rows = () if held is None else held[held[:, 0] == code]
        if not len(rows):
            bands[code] = Band(code, grid, f, k_int, k_prop)
            continue
        rows = rows[np.argsort(rows[:, 1])]
        index = [int(np.argmin(np.abs(grid - v))) for v in rows[:, 1]]
        if (len(set(index)) != len(index) or not np.allclose(rows[:, 1], grid[index], atol=1e-6, rtol=0)
                or index[0] != 0 or index[-1] != len(grid) - 1):
            raise ModelError(f"band {code}: the held gains are not given once at each of some vint of its grid "
                             f"that include both ends")
        if np.any(rows[:, 2:] <= 0):
            raise ModelError(f"band {code}: a held gain is not positive")
        held_int = k_int * np.interp(grid, grid[index], rows[:, 2] / k_int[index])
        held_prop = k_prop * np.interp(grid, grid[index], rows[:, 3] / k_prop[index])
        bands[code] = Band(code, grid, f, held_int, held_prop, k_int, k_prop, held=True)
    if not bands:
        raise ModelError("no band measured over the control window")
    if held is not None and not set(np.unique(held[:, 0]).astype(int)) <= set(bands):
        raise ModelError("held gains of a band with no osc records")
    return bands


def locked_band(bands, f, vpreset):
    """Of the bands that hold f over the control window, the one whose frequency at vpreset
    lies nearest f: the band the search keeps when its counts do not tie."""
    holding = [b for b in bands.values() if b.holds(f)]
    if not holding:
        raise ModelError(f"no measured band holds {f / 1e6:.1f} MHz over the control window")
    return min(holding, key=lambda b: (abs(b.frequency(vpreset) - f), b.code))


def kept_bands(bands, band4_hz, n, f_ref, vpreset, package):
    """Every (first count, band) that the controller's search can end on at N. A probe reads
    one of the counts of search_counts at its band's frequency at vpreset, band 4's from
    band4_hz, and the search keeps the band by the controller's rule, ties included."""
    def readings(code):
        if code not in bands:
            raise ModelError(f"N {n}: the search probes band {code}, which is not measured")
        f = band4_hz if code == package["BAND_FIRST"] else bands[code].frequency(vpreset)
        return search_counts(f, n, f_ref, package["COUNT_M"])

    return search_outcomes(package, readings)


SEARCH_SCALARS = {name: SCALARS[name] for name in ("f_ref_hz", "window_v", "vpreset_v", "dvprop_v", "band4_hz")}


def searched_bands(path, package):
    """The bands that the sweep and the noise model take, from a file of the osc records and
    the scalars the search needs: every band the search can keep at some N (kept_bands),
    and the band locked_band gives at each N. Other records are passed over."""
    scalars, tables = read_records(path, SEARCH_SCALARS, {"osc": TABLES["osc"]},
                                   ignored=("pump", "clamp", "held", "vref_v", "filter"))
    bands = fit_bands(tables["osc"], scalars["dvprop_v"], scalars["window_v"])
    f_ref = scalars["f_ref_hz"]
    codes = set()
    for n in range(N_MIN, N_MAX + 1):
        codes.update(code for _, code in kept_bands(bands, scalars["band4_hz"], n, f_ref, scalars["vpreset_v"], package))
        codes.add(locked_band(bands, n * f_ref, scalars["vpreset_v"]).code)
    return sorted(codes)


def pump_currents(pump, code, vout):
    """Mean of up and dn of both pumps at a code, each interpolated at vout:
    (integral A, proportional A, integral mismatch, proportional mismatch)."""
    rows = pump[np.isclose(pump[:, 0], code)]
    if len(rows) < 2:
        raise ModelError(f"pump code {code} not measured")
    rows = rows[np.argsort(rows[:, 1])]
    if np.any(rows[:, 2:] <= 0):
        raise ModelError(f"pump code {code}: a current is not positive")
    if not rows[0, 1] - 1e-9 <= vout <= rows[-1, 1] + 1e-9:
        raise ModelError(f"pump code {code}: vout {vout} V outside {rows[0, 1]} to {rows[-1, 1]} V")
    up_int, dn_int, up_prop, dn_prop = (np.interp(vout, rows[:, 1], rows[:, k]) for k in range(2, 6))
    return ((up_int + dn_int) / 2, (up_prop + dn_prop) / 2,
            abs(up_int - dn_int) / (up_int + dn_int) * 2, abs(up_prop - dn_prop) / (up_prop + dn_prop) * 2)


def sweep(scalars, tables, package):
    """Every case of the loop: for each N, each first count and band that the search can end
    on (kept_bands) with the codes the controller takes from that count, at every vint of the
    control window's grid, with the held K_I and K_P there, the integral pump's current at vout = vint and the
    proportional pump's at vref. Returns a list of dicts: n, count, code_i, code_p, band, vint
    and the loop's figures."""
    window = scalars["window_v"]
    if not window[0] < scalars["vpreset_v"] < window[1]:
        raise ModelError(f"vpreset {scalars['vpreset_v']} V outside the window {window}")
    r_prop, c_prop, c_int = scalars["filter"]
    bands = fit_bands(tables["osc"], scalars["dvprop_v"], window, tables["held"])
    f_ref = scalars["f_ref_hz"]
    cases = []
    for n in range(N_MIN, N_MAX + 1):
        for count, code in kept_bands(bands, scalars["band4_hz"], n, f_ref, scalars["vpreset_v"], package):
            band = bands[code]
            if not band.held:
                raise ModelError(f"N {n}: the search can keep band {code}, whose held gains are not measured")
            if not band.holds(n * f_ref):
                raise ModelError(f"N {n}: the search can keep band {code}, which does not reach "
                                 f"{n * f_ref / 1e6:.1f} MHz over the control window")
            code_i, code_p = trim_codes(count, package["COUNT_M"])
            _, i_prop, _, _ = pump_currents(tables["pump"], code_p, scalars["vref_v"])
            for vint, k_int, k_prop in zip(band.vint, band.k_int, band.k_prop):
                i_int, _, _, _ = pump_currents(tables["pump"], code_i, vint)
                loop = Loop(k_int=k_int, k_prop=k_prop, i_int=i_int, i_prop=i_prop, c_int=c_int,
                            r_prop=r_prop, c_prop=c_prop, n=n, f_ref=f_ref)
                case = dict(n=n, count=count, code_i=code_i, code_p=code_p, band=band.code,
                            vint=float(vint), k_int=float(k_int), k_prop=float(k_prop),
                            i_int=i_int, i_prop=i_prop)
                case.update(loop.figures())
                cases.append(case)
    return cases


def worst(cases, key, pick):
    """The case with the smallest (pick=min) or largest (pick=max) value of key."""
    if not cases:
        raise ModelError("no case to judge")
    return pick(cases, key=lambda case: case[key])

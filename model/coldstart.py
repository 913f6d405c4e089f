"""Cold start from enable to the lock flag."""

import math
import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .blocks import SCALARS, TABLES, fit_bands, read_records
from .codes import N_MAX, N_MIN, UNITS_FIXED, trim_codes
from .errors import ModelError
from .search import Acquire, Search, quiet_run

PACKAGE_PATH = str(Path(__file__).resolve().parent.parent / "rtl" / "falix_pkg.sv")
PACKAGE_NAMES = ("BIAS_CYCLES", "HOLD_CYCLES", "SETTLE_CYCLES", "COUNT_M", "COUNT_WIDTH", "BAND_FIRST",
                 "LOCK_OK_CYCLES", "LOCK_COUNTS", "ACQUIRE_CYCLES", "RETRY_MAX")

# Optional records of the inputs: lockdet's window as phase errors (fb late, fb early) and the
# PFD's reset width
OPTIONAL_SCALARS = {"t_err_ns": 2, "pfd_reset_s": 1}

# The cold start's tables: bench model's, and the ring against vprop - vref on one band at one
# vint across vtoi's proportional pair's whole swing (band, vint V, vprop - vref V, f Hz)
COLDSTART_TABLES = dict(TABLES, clamp=4)

# Time from enable to the lock flag after which a case counts as never locked
CAP_S = 20e-6

# The reset synchroniser's two flip-flops, then one cycle in RESET
SYNC_EDGES = 2

# Ring cycles from hold's release to the divider's first count, as the controller's
# testbench models program_ctr; the first fb edge comes N ring cycles later
RELEASE_CYCLES = 2

# lockdet's clear ends this long after ref falls (1.5 to 2.5 ns in the cell)
CLEAR_S = 2e-9

# vint outside the window by more than this is held there: bench model's pump rows reach
# 0.32 V past the window, so the pumps' compliance acts up to it, and vmon already blocks
# lock outside the window
VINT_MARGIN = 0.3

TARGET_STEPS = 8


class UnmeasuredBand(ModelError):
    """The search probes a band that bench model did not measure."""


def read_package(path, names=PACKAGE_NAMES):
    """The controller's parameters from lines `localparam int NAME = VALUE;`."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    found = {}
    for number, line in enumerate(lines, 1):
        match = re.match(r"\s*localparam\s+int\s+(\w+)\s*=\s*([^;]*);", line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.group(1), match.group(2).strip()
        if name in found:
            raise ModelError(f"{path}:{number}: {name} given twice")
        if not re.fullmatch(r"[0-9]+", text):
            raise ModelError(f"{path}:{number}: {name} = {text!r} is not a decimal integer")
        found[name] = int(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: no localparam int for {', '.join(missing)}")
    return found


def read_coldstart_inputs(path):
    """Bench model's records, and t_err_ns and pfd_reset_s where the file holds them."""
    try:
        with open(path) as handle:
            present = {line.split("#", 1)[0].split()[0] for line in handle if line.split("#", 1)[0].split()}
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    scalars = dict(SCALARS)
    scalars.update({name: width for name, width in OPTIONAL_SCALARS.items() if name in present})
    return read_records(path, scalars, COLDSTART_TABLES, ignored=("held",))


class Curve:
    """f(vint) and K_P(vint) of one band, scaled by a factor, extended linearly past the grid."""

    def __init__(self, band, scale):
        spline = CubicSpline(band.vint, band.f)
        self.x = [float(v) for v in band.vint]
        self.c = [[float(spline.c[j, i]) * scale for j in range(4)] for i in range(len(self.x) - 1)]
        self.k_prop = [float(k) * scale for k in band.k_prop]
        self.scale = scale

    def at(self, vint):
        """f, df/dvint, d2f/dvint2 and K_P at vint."""
        x = self.x
        if vint <= x[0] or vint >= x[-1]:
            i, end = (0, x[0]) if vint <= x[0] else (len(x) - 2, x[-1])
            dx = end - x[i]
            c3, c2, c1, c0 = self.c[i]
            f = ((c3 * dx + c2) * dx + c1) * dx + c0
            slope = (3 * c3 * dx + 2 * c2) * dx + c1
            k_prop = self.k_prop[0] if vint <= x[0] else self.k_prop[-1]
            return f + slope * (vint - end), slope, 0.0, k_prop
        i = bisect_right(x, vint) - 1
        dx = vint - x[i]
        c3, c2, c1, c0 = self.c[i]
        f = ((c3 * dx + c2) * dx + c1) * dx + c0
        slope = (3 * c3 * dx + 2 * c2) * dx + c1
        share = dx / (x[i + 1] - x[i])
        k_prop = self.k_prop[i] + (self.k_prop[i + 1] - self.k_prop[i]) * share
        return f, slope, 6 * c3 * dx + 2 * c2, k_prop


class Clamp:
    """The ring's proportional path against x = vprop - vref, as a shape g(x):

        f = f_band(vint) + K_P(vint) g(x),   g(x) = (f_c(x) - f_c(0)) / K_c

    f_c(x) is the clamp rows' frequency, one band at one vint, linear between rows and
    extended past the end rows on their end segments; K_c is the slope between the rows
    nearest x = 0 on either side, so g(x) = x while vtoi's proportional pair is linear and
    g flattens where one side of the pair runs out of current. Without rows, g(x) = x.
    """

    def __init__(self, rows=None):
        if rows is None:
            self.x, self.g = [-1.0, 1.0], [-1.0, 1.0]
            self.lines = [(0.0, 1.0)]
            return
        rows = np.asarray(rows, dtype=float)
        if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) < 3:
            raise ModelError("the clamp needs at least 3 rows of band, vint, x, f")
        if len(np.unique(rows[:, 0])) != 1 or len(np.unique(rows[:, 1])) != 1:
            raise ModelError("the clamp rows must be of one band at one vint")
        rows = rows[np.argsort(rows[:, 2])]
        x, f = rows[:, 2], rows[:, 3]
        if np.any(np.diff(x) <= 0):
            raise ModelError("the clamp holds an x twice")
        if not x[0] < 0 < x[-1]:
            raise ModelError(f"the clamp rows span x = {x[0]} to {x[-1]} V, not both sides of 0")
        if np.any(f <= 0) or np.any(np.diff(f) < 0):
            raise ModelError("the ring's frequency falls with vprop - vref in the clamp rows")
        below, above = x[x < 0].max(), x[x > 0].min()
        k = (np.interp(above, x, f) - np.interp(below, x, f)) / (above - below)
        if k <= 0:
            raise ModelError("the clamp rows have no slope at x = 0")
        self.x = x.tolist()
        self.g = ((f - np.interp(0.0, x, f)) / k).tolist()
        self.lines = []
        for i in range(len(x) - 1):
            slope = (self.g[i + 1] - self.g[i]) / (self.x[i + 1] - self.x[i])
            self.lines.append((self.g[i] - slope * self.x[i], slope))

    def segment(self, x):
        """Index of the line that holds x; the end lines run on past the end rows."""
        return min(max(bisect_right(self.x, x) - 1, 0), len(self.lines) - 1)

    def value(self, x):
        a, s = self.lines[self.segment(x)]
        return a + s * x

    def integral(self, x0, x_final, tau, h):
        """The integral of g(x(t)) over 0 <= t <= h, x(t) = x_final + (x0 - x_final) exp(-t / tau),
        taken exactly line by line between the times x crosses a row."""
        if tau <= 0 or x0 == x_final:
            return self.value(x_final) * h
        span = x0 - x_final
        x_end = x_final + span * math.exp(-h / tau)
        low, high = min(x0, x_end), max(x0, x_end)
        times = sorted(tau * math.log(span / (b - x_final)) for b in self.x[1:-1] if low < b < high)
        total, start = 0.0, 0.0
        for stop in times + [h]:
            middle = x_final + span * math.exp(-0.5 * (start + stop) / tau)
            a, s = self.lines[self.segment(middle)]
            width = stop - start
            total += a * width + s * (x_final * width + span * tau * (math.exp(-start / tau) - math.exp(-stop / tau)))
            start = stop
        return total


class Pump:
    """Up and dn currents of one pump at one code against vout, held at the table's ends.

    A code that bench model did not measure takes the nearest measured code's currents
    scaled by (6 + code) / (6 + measured code).
    """

    def __init__(self, table, code, columns):
        codes = sorted({int(round(c)) for c in table[:, 0]})
        if not codes:
            raise ModelError("no pump rows")
        measured = min(codes, key=lambda c: (abs(c - code), c))
        rows = table[np.isclose(table[:, 0], measured)]
        rows = rows[np.argsort(rows[:, 1])]
        if np.any(rows[:, 2:] <= 0):
            raise ModelError(f"pump code {measured}: a current is not positive")
        factor = (UNITS_FIXED + code) / (UNITS_FIXED + measured)
        self.vout = rows[:, 1].tolist()
        self.up = (rows[:, columns[0]] * factor).tolist()
        self.dn = (rows[:, columns[1]] * factor).tolist()
        self.measured = measured

    def at(self, vout):
        x = self.vout
        if len(x) == 1 or vout <= x[0]:
            return self.up[0], self.dn[0]
        if vout >= x[-1]:
            return self.up[-1], self.dn[-1]
        i = bisect_right(x, vout) - 1
        share = (vout - x[i]) / (x[i + 1] - x[i])
        return (self.up[i] + (self.up[i + 1] - self.up[i]) * share,
                self.dn[i] + (self.dn[i + 1] - self.dn[i]) * share)


def search_cycles(package, counts):
    """Reference cycles from enable to the search's end for a list of probe counts, and the
    band it ends on: the edge at which ACQUIRE begins, counted as the RTL does, one after the
    last count's end, in which the band and the codes load."""
    search = Search(package)
    edge = SYNC_EDGES + 1 + package["BIAS_CYCLES"]
    edge += 1 + package["HOLD_CYCLES"]
    for count in counts:
        edge += package["SETTLE_CYCLES"] + package["COUNT_M"]
        outcome = search.result(count)
        if outcome[0] == "acquire":
            return edge + 1, outcome[1]
    raise ModelError(f"the search wants more than {len(counts)} counts")


@dataclass
class Case:
    """One cold start: its outcome, and each attempt's probes, band and codes."""

    n: int
    scale: float
    lock_edge: int = None
    settled_edge: int = None
    attempts: list = field(default_factory=list)
    reason: str = ""

    @property
    def locked(self):
        return self.lock_edge is not None


class ColdStart:
    """The loop and the controller, from the enable at t = 0 to the lock flag.

    Reference edges fall at t_k = k T. The controller acts on each edge with the RTL's
    pipelines: the count window reads fb edges before t_(k-2) (Gray counter, two flip-flops),
    phase_ok_q holds the judgement of cycle k - 1, ok_run counts cycle k - 2's, and vmon's
    flags are those of t_(k-2). Between edges the plant runs event by event: ref and fb edges
    set the PFD's up and dn, both high reset them after the reset width, the pumps charge C_I
    (vint) and R_P || C_P (vprop - vref = x), and the ring's phase advances by

        f = f_band(vint) + K_P(vint) g(x)

    with vint linear, x exponential and f_band to second order in vint over each step; g is
    vtoi's proportional pair's clamp (Clamp), and each pump's current is its table's at the
    step's start, at vout = vint or vref + x, so the pumps' compliance acts as far as the
    table reaches.
    """

    def __init__(self, scalars, tables, package, n, scale=1.0, t_err=None, reset_s=0.0, cap_s=CAP_S):
        if isinstance(n, bool) or not isinstance(n, int) or not N_MIN <= n <= N_MAX:
            raise ModelError(f"N = {n!r} lies outside {N_MIN} to {N_MAX}")
        if t_err is None or len(t_err) != 2 or not all(math.isfinite(t) and t > 0 for t in t_err):
            raise ModelError(f"lockdet's window must be two positive times, not {t_err!r}")
        if not math.isfinite(reset_s) or reset_s < 0:
            raise ModelError(f"the PFD's reset width must not be negative, not {reset_s}")
        self.package = package
        self.n = n
        self.period = 1 / scalars["f_ref_hz"]
        self.window = scalars["window_v"]
        self.vpreset = scalars["vpreset_v"]
        self.vref = scalars["vref_v"]
        self.r_prop, self.c_prop, self.c_int = scalars["filter"]
        if self.r_prop <= 0 or self.c_int <= 0 or self.c_prop < 0:
            raise ModelError(f"filter {scalars['filter']} is not physical")
        self.tau = self.r_prop * self.c_prop
        self.threshold = (t_err[0] + reset_s, t_err[1] + reset_s)
        self.reset_s = reset_s
        self.cap_edges = int(math.floor(cap_s / self.period + 1e-9))
        bands = fit_bands(tables["osc"], scalars["dvprop_v"], self.window)
        self.curves = {code: Curve(band, scale) for code, band in bands.items()}
        self.pump_table = tables["pump"]
        self.clamp = Clamp(tables["clamp"]) if tables.get("clamp") is not None else Clamp()
        self.case = Case(n=n, scale=scale)

    # Plant

    def curve(self, band):
        if band not in self.curves:
            raise UnmeasuredBand(f"band {band} is not measured over the control window, so the search cannot probe it")
        return self.curves[band]

    def set_codes(self, codes):
        self.codes = codes
        self.pump_int = Pump(self.pump_table, codes[0], (2, 3))
        self.pump_prop = Pump(self.pump_table, codes[1], (4, 5))

    def drive(self):
        """Net currents into C_I and into the proportional node for the present up and dn."""
        if not self.cp_en or not (self.up or self.dn):
            return 0.0, 0.0
        up_int, dn_int = self.pump_int.at(self.vint)
        up_prop, dn_prop = self.pump_prop.at(self.vref + self.x)
        return (up_int * self.up - dn_int * self.dn, up_prop * self.up - dn_prop * self.dn)

    def phase_gain(self, h, slope, f0, k_int, curvature, k_prop, x_final):
        """Ring cycles over a step of h seconds, and the frequency at its end."""
        cycles = f0 * h + 0.5 * k_int * slope * h * h + curvature * slope * slope * h ** 3 / 6
        cycles += k_prop * self.clamp.integral(self.x, x_final, self.tau, h)
        x_end = x_final + (self.x - x_final) * math.exp(-h / self.tau) if self.tau > 0 else x_final
        frequency = f0 + k_int * slope * h + 0.5 * curvature * (slope * h) ** 2 + k_prop * self.clamp.value(x_end)
        return cycles, frequency

    def advance(self, until):
        """Run the plant from self.t to `until`, or to the next fb edge before it. Returns True
        at an fb edge."""
        h_max = until - self.t
        if h_max <= 0:
            return False
        curve = self.curve(self.band)
        i_int, i_prop = self.drive()
        slope = 0.0 if self.preset else i_int / self.c_int
        low, high = self.window[0] - VINT_MARGIN, self.window[1] + VINT_MARGIN
        if slope > 0 and self.vint + slope * h_max > high:
            slope = max(0.0, (high - self.vint) / h_max)
        elif slope < 0 and self.vint + slope * h_max < low:
            slope = min(0.0, (low - self.vint) / h_max)
        f0, k_int, curvature, k_prop = curve.at(self.vint)
        x_final = i_prop * self.r_prop
        args = (slope, f0, k_int, curvature, k_prop, x_final)
        gain, _ = self.phase_gain(h_max, *args)
        need = self.next_fb - self.ring_phase if self.next_fb is not None else math.inf
        if gain < need:
            h, edge = h_max, False
        else:
            h, edge = self.solve(need, h_max, args), True
        gain, _ = self.phase_gain(h, *args)
        self.ring_phase = self.next_fb if edge else self.ring_phase + gain
        self.vint += slope * h
        if self.tau > 0:
            self.x = x_final + (self.x - x_final) * math.exp(-h / self.tau)
        else:
            self.x = x_final
        self.t += h
        return edge

    def solve(self, need, h_max, args):
        """Time for `need` ring cycles within (0, h_max], by Newton's method kept in its bracket."""
        low, high = 0.0, h_max
        f_start = max(self.curve(self.band).at(self.vint)[0], 1.0)
        h = min(h_max, need / f_start)
        for _ in range(60):
            gain, frequency = self.phase_gain(h, *args)
            error = gain - need
            if abs(error) < 1e-9:
                return h
            if error > 0:
                high = h
            else:
                low = h
            step = h - error / frequency if frequency > 0 else -1.0
            h = step if low < step < high else (low + high) / 2
        return h

    # PFD and lockdet

    def check_pulses(self):
        """Set lockdet's flag when a high up or dn has outlasted its window since its origin."""
        if self.up and self.t - self.up_origin > self.threshold[0]:
            self.flag = True
        if self.dn and self.t - self.dn_origin > self.threshold[1]:
            self.flag = True

    def pfd_edge(self, which):
        if self.t < self.pfd_from or self.reset_end is not None:
            return
        if which == "ref" and not self.up:
            self.up, self.up_origin = True, self.t
        elif which == "fb" and not self.dn:
            self.dn, self.dn_origin = True, self.t
        if self.up and self.dn:
            self.reset_end = self.t + self.reset_s
            if self.reset_s == 0:
                self.end_reset()

    def end_reset(self):
        self.check_pulses()
        self.up = self.dn = False
        self.reset_end = None

    def cycle(self, k):
        """The plant from edge k to edge k + 1, with negedge, clear, fb edges and PFD resets."""
        t_edge = k * self.period
        self.t = t_edge
        self.check_pulses()
        self.pfd_edge("ref")
        fixed = [(t_edge + self.period / 2, "negedge"), (t_edge + self.period / 2 + CLEAR_S, "clear"),
                 (t_edge + self.period, "end")]
        for when, kind in fixed:
            while True:
                stop = when
                if self.reset_end is not None and self.reset_end < stop:
                    stop = self.reset_end
                fb_edge = self.advance(stop)
                self.check_pulses()
                if fb_edge:
                    self.fb_edges += 1
                    self.fb_times.append(self.t)
                    self.next_fb += self.n
                    self.pfd_edge("fb")
                    continue
                if self.reset_end is not None and self.t >= self.reset_end:
                    self.end_reset()
                    continue
                break
            if kind == "negedge":
                self.judged.append(not self.flag)
            elif kind == "clear":
                self.flag = False
                if self.up:
                    self.up_origin = self.t
                if self.dn:
                    self.dn_origin = self.t

    # Controller

    def start_plant(self, acquire_at):
        p = self.package
        self.t = 0.0
        self.x = 0.0
        self.ring_phase = 0.0
        self.up = self.dn = False
        self.up_origin = self.dn_origin = 0.0
        self.reset_end = None
        self.flag = False
        self.fb_edges = 0
        self.fb_times = []
        self.judged = []
        if acquire_at is None:
            self.vint, self.band, self.next_fb = self.vpreset, p["BAND_FIRST"], None
            self.preset, self.cp_en = True, False
            self.pfd_from = (SYNC_EDGES + 1) * self.period
            self.set_codes((0, 0))
            return
        # Start at rest on a band: fb follows ref by error_s from edge 1 on, the PFD from T/2
        self.vint, self.band = acquire_at["vint"], acquire_at["band"]
        self.preset, self.cp_en = False, True
        self.set_codes(acquire_at["codes"])
        f_start = self.curve(self.band).at(self.vint)[0]
        self.next_fb = f_start * (self.period + acquire_at["error_s"])
        self.pfd_from = self.period / 2

    def start_search(self, k):
        self.preset, self.cp_en = True, False
        search = Search(self.package)
        attempt = {"start_edge": k, "probes": search.probes, "codes": None, "band": None, "acquire_edge": None}
        self.case.attempts.append(attempt)
        return search, attempt

    def run(self, acquire_at=None, counts=None):
        """The cold start from the enable; or, with acquire_at (edge, band, vint, codes,
        error_s), a loop at rest from t = 0 that the controller puts into ACQUIRE at that edge.
        With counts, the search's probes read these counts in turn, as another run's did,
        whatever the ring gives, and the ring runs on from there."""
        forced = list(counts) if counts is not None else None
        p = self.package
        m, width = p["COUNT_M"], p["COUNT_WIDTH"]
        self.start_plant(acquire_at)
        fb_before, vint_at = [], []
        state = "idle" if acquire_at else "reset"
        phase, timer, search, attempt, acquire = None, 0, None, None, None
        retries = ok_run = fb_mark = 0
        hold = acquire_at is None
        for k in range(self.cap_edges + 1):
            fb_before.append(self.fb_edges)
            vint_at.append(self.vint)

            # Registered inputs of edge k
            fb_now = fb_before[k - 2] if k >= 2 else 0
            judged_old = self.judged[k - 2] if k >= 2 else False
            vint_seen = vint_at[k - 2] if k >= 2 else self.vint
            in_window = self.window[0] <= vint_seen <= self.window[1]
            ok_next = quiet_run(ok_run, judged_old, p["LOCK_OK_CYCLES"])
            hold_next = hold

            # Step the controller as the RTL does on this edge
            if state == "idle":
                if k == acquire_at["edge"]:
                    attempt = {"start_edge": k, "probes": [], "codes": self.codes, "band": self.band,
                               "acquire_edge": k}
                    self.case.attempts.append(attempt)
                    state, ok_next, acquire = "acquire", 0, Acquire(p, fb_now)
            elif k <= SYNC_EDGES:
                ok_next = 0
            elif state == "reset":
                state, timer = "bias", 0
            elif state == "bias":
                if timer == p["BIAS_CYCLES"] - 1:
                    state, phase, timer, hold_next = "search", "hold", 0, True
                    search, attempt = self.start_search(k)
                else:
                    timer += 1
            elif state == "search":
                if phase == "hold":
                    if timer == 0:
                        self.band = search.band
                    if timer == p["HOLD_CYCLES"]:
                        hold_next, phase, timer = False, "settle", 0
                    else:
                        timer += 1
                elif phase == "load":
                    attempt["acquire_edge"] = k
                    state, ok_next, acquire = "acquire", 0, Acquire(p, fb_now)
                    self.preset, self.cp_en = False, True
                elif phase == "settle":
                    if timer == p["SETTLE_CYCLES"] - 1:
                        phase, fb_mark, timer = "count", fb_now, 1
                    else:
                        timer += 1
                elif timer == m:
                    count = (fb_now - fb_mark) % (1 << width)
                    if forced is not None:
                        if not forced:
                            raise ModelError("the search wants more counts than were given")
                        count = forced.pop(0)
                    if not search.probes:
                        self.set_codes(trim_codes(count, m))
                        attempt["codes"] = self.codes
                    outcome = search.result(count)
                    phase, timer = "settle", 0
                    self.band = outcome[1]
                    if outcome[0] == "acquire":
                        attempt["band"], phase = outcome[1], "load"
                else:
                    timer += 1
            elif state == "acquire":
                outcome = acquire.edge(fb_now, judged_old, ok_run, in_window)
                if outcome == "lock":
                    return self.locked(k)
                if outcome == "timeout":
                    if retries == p["RETRY_MAX"]:
                        self.case.reason = f"FAIL after {retries} retries"
                        return self.case
                    retries += 1
                    state, phase, timer, hold_next = "search", "hold", 0, True
                    search, attempt = self.start_search(k)
            ok_run = ok_next

            # Hold the divider in load; after hold falls it counts RELEASE_CYCLES, then N a period
            if hold and not hold_next:
                self.next_fb = self.ring_phase + RELEASE_CYCLES + self.n
            elif hold_next and not hold:
                self.next_fb = None
            hold = hold_next
            if self.preset:
                self.vint, self.x = self.vpreset, 0.0

            self.cycle(k)
        self.case.reason = f"no lock within {self.cap_edges * self.period * 1e6:.1f} us"
        return self.case

    def locked(self, k):
        """Record the flag at edge k and where the final run of clean cycles since ACQUIRE began."""
        self.case.lock_edge = k
        first = k - 3
        while first > self.case.attempts[-1]["acquire_edge"] and self.judged[first - 1]:
            first -= 1
        self.case.settled_edge = first
        return self.case

def band_step(bands, vpreset):
    """Geometric mean of f(b + 1) / f(b) - 1 at vpreset over adjacent measured bands."""
    ratios = [bands[b + 1].frequency(vpreset) / bands[b].frequency(vpreset)
              for b in bands if b + 1 in bands]
    if not ratios:
        raise ModelError("no two adjacent bands measured, so the band step is unknown")
    return math.exp(sum(math.log(r) for r in ratios) / len(ratios)) - 1


def window_source(scalars, tw_ns):
    """lockdet's window in seconds (fb late, fb early) and where it came from."""
    if "t_err_ns" in scalars:
        (up, dn), source = scalars["t_err_ns"], "the inputs' t_err_ns record"
    elif tw_ns is not None:
        (up, dn), source = tw_ns, "the command line (--tw-ns)"
    else:
        raise ModelError("lockdet's window is neither in the inputs (t_err_ns) nor given with --tw-ns")
    half = 0.5e9 / scalars["f_ref_hz"]
    if not all(math.isfinite(t) and 0 < t < half for t in (up, dn)):
        raise ModelError(f"lockdet's window {up} and {dn} ns is not within 0 to {half:.1f} ns")
    return (up * 1e-9, dn * 1e-9), source


def sweep_cold_starts(scalars, tables, package, t_err, reset_s, steps=TARGET_STEPS, n_values=None, counts=None):
    """Every N against the band comb scaled by 1 + d, d = step (j - steps / 2) / steps; counts, when
    given, stand in for the search's own."""
    bands = fit_bands(tables["osc"], scalars["dvprop_v"], scalars["window_v"])
    step = band_step(bands, scalars["vpreset_v"])
    cases = []
    for n in n_values or range(N_MIN, N_MAX + 1):
        for j in range(steps):
            d = step * (j - steps // 2) / steps
            start = ColdStart(scalars, tables, package, n, scale=1 + d, t_err=t_err, reset_s=reset_s)
            try:
                case = start.run(counts=counts)
            except UnmeasuredBand as error:
                case = start.case
                case.reason = str(error)
            cases.append(case)
    return step, cases

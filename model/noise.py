"""Random jitter of the locked loop from device noise, an estimate."""

import math

import numpy as np

from .blocks import fit_bands, locked_band, pump_currents, read_records
from .codes import band4_count, trim_codes
from .errors import ModelError
from .loop import Loop

TWO_PI = 2 * math.pi
BOLTZMANN = 1.380649e-23
GAMMA_THERMAL = 1.0
BAND_LOW, BAND_HIGH = 10e3, 20e6

# record: number of values after the record's name
NOISE_SCALARS = {"lock": 3, "f0_hz": 1, "temp_c": 1, "reset_s": 1, "ring_nodes": 1, "linearity_kicks": 4,
                 "kick_span_s": 1}
NOISE_TABLES = {"bias_in": 2, "vtoi_in": 2, "dac_in": 2, "rp_in": 2, "pump_int_in": 2, "pump_prop_in": 2,
                "ring_point": 3, "kick": 2}

# sources of the ring's current, by block
CURRENT_SOURCES = {"bias": "bias_in", "vtoi": "vtoi_in", "band_dac": "dac_in", "R_P": "rp_in"}
SOURCES = ("bias", "vtoi", "band_dac", "ring devices", "R_P", "integral pump", "proportional pump")
VCO_SOURCES = ("bias", "vtoi", "band_dac", "ring devices")


def read_noise(path):
    """Records of bench model's noise file.

    Scalars: lock (N, band, vint V), f0_hz (the ring at the lock point), temp_c,
    reset_s (the PFD's both-on width), ring_nodes (nodes of the ring alike in their
    noise), linearity_kicks (two pairs of kicks, each pair a kick and one of twice its
    charge at the same phase), kick_span_s (a
    kick's whole length, ramps included). Tables: bias_in, vtoi_in,
    dac_in and rp_in (f, A^2/Hz: the current noise into the ring from bias, vtoi,
    band_dac and R_P of loop_filter), pump_int_in and pump_prop_in (f, A^2/Hz while on),
    ring_point
    (band, f Hz, current A, at one vint), kick (time s, charge C).
    """
    scalars, tables = read_records(path, NOISE_SCALARS, NOISE_TABLES)
    for name in ("bias_in", "vtoi_in", "dac_in", "rp_in", "pump_int_in", "pump_prop_in"):
        spectrum = tables[name]
        if len(spectrum) < 2 or np.any(np.diff(spectrum[:, 0]) <= 0) or spectrum[0, 0] <= 0:
            raise ModelError(f"{path}: {name} is not a spectrum on rising frequencies")
        if np.any(spectrum[:, 1] < 0):
            raise ModelError(f"{path}: {name} has a negative density")
        if spectrum[0, 0] > BAND_LOW or spectrum[-1, 0] < BAND_HIGH:
            raise ModelError(f"{path}: {name} does not span {BAND_LOW:g} to {BAND_HIGH:g} Hz")
    for name in ("f0_hz", "reset_s", "ring_nodes", "kick_span_s"):
        if scalars[name] <= 0:
            raise ModelError(f"{path}: {name} must be positive, not {scalars[name]}")
    return scalars, tables


def density(spectrum, f):
    """A spectrum's density at f, interpolated on log-log axes; zero stays zero."""
    f = np.asarray(f, dtype=float)
    values = np.maximum(spectrum[:, 1], 1e-300)
    return np.exp(np.interp(np.log(f), np.log(spectrum[:, 0]), np.log(values)))


def ring_gain(points):
    """K = df/dI of the ring from two bands at one vint: the band step over the change of
    the current into the ring (band_dac's unit current), Hz/A."""
    if len(points) != 2:
        raise ModelError(f"ring_point needs two bands, has {len(points)}")
    (_, f_a, i_a), (_, f_b, i_b) = points
    if i_a == i_b or (f_b - f_a) / (i_b - i_a) <= 0:
        raise ModelError("ring_point: the frequency does not rise with the current")
    return (f_b - f_a) / (i_b - i_a)


def crossings(time, wave, level):
    """Rising crossings of wave through level, linearly interpolated, s."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    below = wave[:-1] < level
    above = wave[1:] >= level
    k = np.nonzero(below & above)[0]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def _tangent(edges, index):
    """Slope and intercept of the line through the edges at index, against index."""
    slope, intercept = np.polyfit(index, edges[index], 1)
    return slope, intercept


def kick_response(edges, kicks, settle=3):
    """Phase of each kick within the cycle and the phase step it caused.

    edges are the rising crossings of the kicked node, kicks the kick times (at least
    settle + 1 cycles apart). A line is fitted to the last `settle` edges before each kick
    and to the last `settle` edges before the next one; the step is the second line less
    the first at the index halfway between the two groups, which cancels a period that
    drifts linearly with time. It is -2 pi times that time over the period, so an earlier
    edge is a phase advance. The floor is the largest step that the same rule finds between
    groups of edges before the first kick. Returns (theta in [0, 1), dphi rad, period s,
    floor rad).
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 3 or np.any(np.diff(kicks) <= 0):
        raise ModelError("kicks must be at least three rising times")
    quiet = np.nonzero(edges < kicks[0])[0]
    if len(quiet) < 3 * settle:
        raise ModelError(f"{len(quiet)} edges before the first kick, at least {3 * settle} needed")
    periods = np.diff(edges)
    typical = float(np.median(periods))
    if np.any(np.abs(periods - typical) > 0.5 * typical):
        raise ModelError("an edge is missing or doubled: a period moved by half or more")

    def step(first, second):
        middle = (first[-1] + second[0]) / 2
        slope_a, intercept_a = _tangent(edges, first)
        slope_b, intercept_b = _tangent(edges, second)
        return (slope_b * middle + intercept_b) - (slope_a * middle + intercept_a), (slope_a + slope_b) / 2

    groups = []
    for t in np.append(kicks, np.inf):
        index = np.nonzero(edges < t)[0][-settle:]
        if groups and index[0] <= groups[-1][-1]:
            raise ModelError("kicks closer than the edges that settle between them")
        groups.append(index)
    theta, dphi = [], []
    for j, t in enumerate(kicks):
        shift, period = step(groups[j], groups[j + 1])
        previous = edges[groups[j][-1]]
        theta.append(((t - previous) / period) % 1.0)
        dphi.append(-TWO_PI * shift / period)
    period = _tangent(edges, groups[0])[0]

    # Take the floor as the largest step found between two quiet groups, a kick's spacing
    # apart, over the later two thirds of the edges before the first kick
    spacing = int(np.median(np.diff([group[-1] for group in groups[:-1]])))
    later = quiet[len(quiet) // 3:]
    shifts = [step(later[k:k + settle], later[k + spacing:k + spacing + settle])[0]
              for k in range(len(later) - spacing - settle + 1)]
    if not shifts:
        raise ModelError(f"{len(quiet)} edges before the first kick leave no quiet pair for the floor")
    return np.array(theta), np.array(dphi), period, TWO_PI * max(abs(x) for x in shifts) / period


def kick_capacitance(time, wave, kicks, charges, period, half_width):
    """The kicked node's capacitance at each kick, C = q / dV, where dV is the node's change
    across the pulse (from half_width before its centre to half_width after) less the same
    change one period earlier, which the kick did not see."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    kicks = np.asarray(kicks, dtype=float)

    def change(at):
        return np.interp(at + half_width, time, wave) - np.interp(at - half_width, time, wave)

    step = change(kicks) - change(kicks - period)
    if np.any(step * np.asarray(charges) <= 0):
        raise ModelError("a kick did not move its node with the charge's sign")
    return np.asarray(charges) / step


def periodic(theta, values, grid):
    """values sampled at phases theta in [0, 1), interpolated periodically at grid."""
    order = np.argsort(theta)
    theta, values = np.asarray(theta)[order], np.asarray(values)[order]
    return np.interp(np.asarray(grid) % 1.0, theta, values, period=1.0)


def _circle_weights(theta):
    """Weights of phases theta in [0, 1) on the circle: half the gaps to each neighbour."""
    order = np.argsort(theta)
    gaps = np.diff(np.append(np.asarray(theta, dtype=float)[order], theta[order[0]] + 1.0))
    weights = np.empty(len(order))
    weights[order] = (gaps + np.roll(gaps, 1)) / 2
    return weights


def rms_periodic(theta, values):
    """rms over one cycle of values sampled at phases theta in [0, 1), each square weighted
    by half the gaps to its neighbours, which is exact for a sinusoid sampled evenly."""
    return float(np.sqrt(np.sum(_circle_weights(theta) * np.asarray(values, dtype=float) ** 2)))


def mean_periodic(theta, values):
    """Mean over one cycle of values sampled at phases theta in [0, 1), weighted likewise."""
    return float(np.sum(_circle_weights(theta) * np.asarray(values, dtype=float)))


def device_noise(gm, gds, temp_c):
    """Drain-current noise density 4 k T gamma (g_m + g_ds), A^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * GAMMA_THERMAL * (np.abs(gm) + np.abs(gds))


def ring_devices_l_coefficient(theta, sensitivity, cycle_theta, cycle_noise, nodes):
    """L(f) (2 pi f)^2 of the ring's own devices, in 1/Hz: the sum over `nodes` alike nodes
    of the cycle's mean of (Gamma / q_max)^2 S_d over 2. sensitivity is Gamma / q_max in
    rad/C at theta, cycle_noise the node's S_d (A^2/Hz) at cycle_theta over one cycle."""
    weight = periodic(theta, sensitivity, cycle_theta) ** 2
    return nodes * float(np.mean(weight * np.asarray(cycle_noise))) / 2


def integrate_jitter(f, s_phi, f0):
    """rms jitter in s from a single-sided phase spectrum S_phi (rad^2/Hz) on the grid f,
    by the trapezoid rule on log f."""
    f, s_phi = np.asarray(f, dtype=float), np.asarray(s_phi, dtype=float)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("the jitter grid must rise from a positive frequency")
    log_f = np.log(f)
    integrand = s_phi * f
    power = float(np.sum(np.diff(log_f) * (integrand[1:] + integrand[:-1]) / 2))
    return math.sqrt(power) / (TWO_PI * f0)


def offset_grid(points=2000):
    return np.geomspace(BAND_LOW, BAND_HIGH, points)


def vco_transfer(loop, f):
    """|1 / (1 + G)|^2: the loop's high-pass on the VCO's own phase noise."""
    return 1 / np.abs(1 + loop.open_loop(f)) ** 2


def pump_int_transfer(loop, f):
    """|phi_out / i|^2 in rad^2/A^2 for a current into C_I."""
    s = 1j * TWO_PI * np.asarray(f, dtype=float)
    forward = TWO_PI * loop.k_int / (s * s * loop.c_int)
    return np.abs(forward / (1 + loop.open_loop(f))) ** 2


def pump_prop_transfer(loop, f):
    """|phi_out / i|^2 in rad^2/A^2 for a current into R_P || C_P."""
    s = 1j * TWO_PI * np.asarray(f, dtype=float)
    forward = TWO_PI * loop.k_prop * loop.z_prop(s) / s
    return np.abs(forward / (1 + loop.open_loop(f))) ** 2


def lock_loop(scalars, tables, n):
    """The loop at N's lock point, as `model sweep` takes it: the band the search keeps, the
    codes of the first probe's nominal count, vint where the band runs at N f_ref.
    Returns (loop, band, vint, code_i, code_p)."""
    r_prop, c_prop, c_int = scalars["filter"]
    f_ref = scalars["f_ref_hz"]
    bands = fit_bands(tables["osc"], scalars["dvprop_v"], scalars["window_v"], tables["held"])
    band = locked_band(bands, n * f_ref, scalars["vpreset_v"])
    if not band.held:
        raise ModelError(f"N {n}: band {band.code}'s held gains are not measured")
    code_i, code_p = trim_codes(band4_count(scalars["band4_hz"], n, f_ref))
    vint, k_int, k_prop = band.lock_point(n * f_ref)
    i_int, _, _, _ = pump_currents(tables["pump"], code_i, vint)
    _, i_prop, _, _ = pump_currents(tables["pump"], code_p, scalars["vref_v"])
    loop = Loop(k_int=k_int, k_prop=k_prop, i_int=i_int, i_prop=i_prop, c_int=c_int,
                r_prop=r_prop, c_prop=c_prop, n=n, f_ref=f_ref)
    return loop, band.code, vint, code_i, code_p


def read_cycle(path):
    """The kicked ring's wave file: columns time, v(node), then g_m and g_ds of each device
    whose drain is on the node. Returns (time, wave, gm, gds) with gm and gds summed."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 100 or data.shape[1] < 4 or data.shape[1] % 2:
        raise ModelError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, "
                         "expected time, v and pairs of g_m and g_ds")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ModelError(f"{path}: a value not finite or time not rising")
    return data[:, 0], data[:, 1], data[:, 2::2].sum(axis=1), data[:, 3::2].sum(axis=1)


def ring_isf(noise_scalars, tables, wave_path):
    """The ring's sensitivity Gamma / q_max (rad/C) at each kick's phase, the cycle's device
    noise, the linearity ratio and the numerical floor of the phase step (rad)."""
    time, wave, gm, gds = read_cycle(wave_path)
    kicks = tables["kick"]
    # Take the crossing level from the second half of the run before the first kick
    quiet = (time > kicks[0, 0] / 2) & (time < kicks[0, 0])
    if not np.any(quiet):
        raise ModelError(f"{wave_path}: no samples before the first kick")
    level = (wave[quiet].max() + wave[quiet].min()) / 2
    edges = crossings(time, wave, level)
    theta, dphi, period, floor = kick_response(edges, kicks[:, 0])

    # Check linearity on the pair whose single kick moved the phase more: the other may sit
    # where Gamma crosses zero, and its ratio then says nothing
    pairs = np.array(noise_scalars["linearity_kicks"], dtype=int).reshape(2, 2)
    if np.any(pairs < 0) or np.any(pairs >= len(kicks)) or len(np.unique(pairs)) != 4:
        raise ModelError(f"linearity_kicks {pairs.ravel().tolist()} do not name four kicks")
    sensitivity = dphi / kicks[:, 1]
    single, double = max(pairs, key=lambda pair: abs(dphi[pair[0]]))
    linearity = sensitivity[double] / sensitivity[single]
    keep = np.ones(len(kicks), dtype=bool)
    keep[pairs[:, 1]] = False

    # Estimate q_max as the node's capacitance times its swing
    half_width = noise_scalars["kick_span_s"] / 2
    capacitance = kick_capacitance(time, wave, kicks[:, 0], kicks[:, 1], period, half_width)
    swing = wave[quiet].max() - wave[quiet].min()
    q_max = float(np.median(capacitance)) * swing

    # Take one clean cycle of the node's device noise, the last before the first kick
    start, stop = edges[edges < kicks[0, 0]][-2:]
    cycle = (time >= start) & (time < stop)
    cycle_theta = (time[cycle] - start) / (stop - start)
    s_d = device_noise(gm[cycle], gds[cycle], noise_scalars["temp_c"])
    # Resample onto a uniform phase grid: the time step is not uniform
    grid = (np.arange(1024) + 0.5) / 1024
    cycle_noise = np.interp(grid, cycle_theta, s_d)
    return dict(theta=theta[keep], sensitivity=sensitivity[keep], period=period, floor=floor,
                linearity=linearity, grid=grid, cycle_noise=cycle_noise, q_max=q_max, swing=swing,
                capacitance=capacitance,
                kick_charge=float(np.median(np.abs(kicks[keep, 1]))))


def phase_noise(loop, noise_scalars, tables, isf, f):
    """Closed-loop S_phi (rad^2/Hz) of each source on the offsets f, and the free-running
    VCO's S_phi."""
    k_ring = ring_gain(tables["ring_point"])
    duty = noise_scalars["reset_s"] * loop.f_ref
    l_coefficient = ring_devices_l_coefficient(isf["theta"], isf["sensitivity"], isf["grid"],
                                               isf["cycle_noise"], noise_scalars["ring_nodes"])
    free = {name: k_ring ** 2 * density(tables[record], f) / f ** 2 for name, record in CURRENT_SOURCES.items()}
    free["ring devices"] = 2 * l_coefficient / (TWO_PI * f) ** 2
    closed = {name: spectrum * vco_transfer(loop, f) for name, spectrum in free.items()}
    closed["integral pump"] = duty * density(tables["pump_int_in"], f) * pump_int_transfer(loop, f)
    closed["proportional pump"] = duty * density(tables["pump_prop_in"], f) * pump_prop_transfer(loop, f)
    return closed, free, k_ring, duty


def plot(path, f, closed, free, title):
    """Phase noise L(f) = S_phi / 2 of each source in dBc/Hz, written as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name in SOURCES:
        axes.semilogx(f, 10 * np.log10(closed[name] / 2), label=name)
    axes.semilogx(f, 10 * np.log10(sum(closed.values()) / 2), "k", linewidth=2, label="total")
    axes.semilogx(f, 10 * np.log10(sum(free[name] for name in free) / 2), "k:", label="free-running VCO")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz), estimate")
    axes.set_title(title, fontsize=10)
    axes.set_ylim(-170, -50)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "python3 -m model noise --plot (model/noise.py)",
                                   "Description": "an estimate from bench model's noise decks"})
    plt.close(figure)

"""The loop's reference-step response against a settling run's phase track."""

import math

import numpy as np

from .blocks import pump_currents, read_records
from .errors import ModelError
from .loop import Loop

STEP_SCALARS = {"f_ref_hz": 1, "n": 1, "code_i": 1, "code_p": 1, "k_int": 1, "k_prop": 1, "vint_v": 1, "vref_v": 1,
                "filter": 3, "static_ps": 1, "step_ps": 1}
STEP_TABLES = {"pump": 6}


def read_step_inputs(path):
    """The settling run's operating point: f_ref_hz, n, code_i and code_p, k_int and k_prop
    (Hz/V at the lock point), vint_v and vref_v (where each pump's current is taken), filter
    (R_P, C_P, C_I), static_ps (fb - ref at rest) and step_ps (the reference's late step),
    with bench model's pump table. Returns (loop, static_ps, step_ps)."""
    scalars, tables = read_records(path, STEP_SCALARS, STEP_TABLES)
    n, code_i, code_p = scalars["n"], scalars["code_i"], scalars["code_p"]
    if any(x != round(x) for x in (n, code_i, code_p)):
        raise ModelError(f"{path}: n and the codes must be integers, not {n}, {code_i} and {code_p}")
    i_int, _, _, _ = pump_currents(tables["pump"], int(code_i), scalars["vint_v"])
    _, i_prop, _, _ = pump_currents(tables["pump"], int(code_p), scalars["vref_v"])
    r_prop, c_prop, c_int = scalars["filter"]
    loop = Loop(k_int=scalars["k_int"], k_prop=scalars["k_prop"], i_int=i_int, i_prop=i_prop,
                c_int=c_int, r_prop=r_prop, c_prop=c_prop, n=int(round(n)), f_ref=scalars["f_ref_hz"])
    if scalars["step_ps"] <= 0:
        raise ModelError(f"{path}: step_ps must be positive, not {scalars['step_ps']}")
    return loop, scalars["static_ps"], scalars["step_ps"]


def read_track(path, f_ref):
    """fb - ref in ps at each fb edge from the step on, from a `time_s fb_minus_ref_ps` file.
    The edges must follow each other one reference period apart, within a quarter period."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["time_s", "fb_minus_ref_ps"]:
        raise ModelError(f"{path}: header 'time_s fb_minus_ref_ps' expected")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            values = [float(w) for w in words]
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {error}") from error
        if len(values) != 2 or not all(math.isfinite(v) for v in values):
            raise ModelError(f"{path}:{number}: two finite numbers expected")
        rows.append(values)
    if len(rows) < 10:
        raise ModelError(f"{path}: {len(rows)} samples, at least 10 needed")
    track = np.array(rows)
    gaps = np.diff(track[:, 0]) * f_ref
    if np.any(np.abs(gaps - 1) > 0.25):
        worst = int(np.argmax(np.abs(gaps - 1)))
        raise ModelError(f"{path}: samples {worst + 1} and {worst + 2} lie {gaps[worst]:.3f} periods apart")
    return track[:, 1]


def step_error_pct(measured_ps, static_ps, model_ps, step_ps):
    """Largest |(measured - static) - model| over the track, in % of the step, and its sample."""
    measured_ps = np.asarray(measured_ps, dtype=float)
    model_ps = np.asarray(model_ps, dtype=float)
    if measured_ps.shape != model_ps.shape or measured_ps.size == 0:
        raise ModelError(f"track and model differ in length: {measured_ps.size} and {model_ps.size}")
    if not (np.all(np.isfinite(measured_ps)) and np.all(np.isfinite(model_ps))):
        raise ModelError("NaN or infinity in the track or the model")
    if not step_ps > 0:
        raise ModelError(f"step must be positive, not {step_ps}")
    difference = np.abs(measured_ps - static_ps - model_ps)
    worst = int(np.argmax(difference))
    return 100.0 * difference[worst] / step_ps, worst

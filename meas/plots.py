"""The lock-transient plot of the bench loop: fb's phase error edge by edge, vint and vprop."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .edges import edges, in_window, phase_errors_ps  # noqa: E402


def lock_plot(traces, path, ref, fb, level, t1, title=""):
    """Write a PNG of fb - ref (ps) at each fb edge, and vint and vprop, from the first ref edge to t1."""
    t, v = traces.get(ref)
    ref_edges = edges(t, v, level)
    t, v = traces.get(fb)
    fb_edges = in_window(edges(t, v, level), ref_edges[0], t1)
    err = phase_errors_ps(ref_edges, fb_edges, ref_edges[0], t1)
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    ax[0].plot(fb_edges * 1e6, err)
    ax[0].set_ylabel("fb - ref (ps)")
    for axis, name in zip(ax[1:], ("vint", "vprop")):
        t, v = traces.get(name)
        shown = (t >= ref_edges[0]) & (t <= t1)
        axis.plot(t[shown] * 1e6, v[shown])
        axis.set_ylabel(f"{name} (V)")
    ax[2].set_xlabel("time (us)")
    if title:
        ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=72)
    plt.close(fig)
    return len(fb_edges)

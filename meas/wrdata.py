"""Reader of ngspice `wrdata` files written after `set wr_singlescale` and `set wr_vecnames`.

One header line of names, the first `time`, then whitespace-separated columns of
numbers. Several files (from one run) are merged by column name; each column keeps
the time axis of its own file.
"""

import numpy as np

from .errors import MeasError


def _aliases(name):
    """Names under which ngspice may have written a vector: v(x) and x, i(x) and x#branch."""
    n = name.strip().lower()
    out = [n]
    if n.startswith("v(") and n.endswith(")"):
        out.append(n[2:-1])
    elif n.startswith("i(") and n.endswith(")"):
        out.append(n[2:-1] + "#branch")
    elif n.endswith("#branch"):
        out.append("i(" + n[:-len("#branch")] + ")")
    else:
        out.append("v(" + n + ")")
    return out


def _read_one(path):
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e.strerror}") from None
    lines = [ln for ln in lines if ln.strip()]
    if not lines:
        raise MeasError(f"{path}: empty file")
    names = [n.lower() for n in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasError(f"{path}: first header name is not 'time' (write with set wr_singlescale, set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: a column name repeats in the header")
    if len(lines) < 3:
        raise MeasError(f"{path}: fewer than 2 data rows")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as e:
        raise MeasError(f"{path}: unreadable data: {e}") from None
    if data.shape[1] != len(names):
        raise MeasError(f"{path}: {data.shape[1]} columns of data, header has {len(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: NaN or infinite value in the data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasError(f"{path}: time decreases (more than one plot in the file?)")
    return names, data


class Traces:
    """Columns of one or more wrdata files, looked up by name."""

    def __init__(self, paths, cache=None):
        """cache: a dict, path -> file contents, shared by several Traces so that
        each file is read once (meas batch)."""
        if not paths:
            raise MeasError("no wrdata file given")
        self._cols = {}   # name -> (path, time array, value array)
        for path in paths:
            if cache is None:
                names, data = _read_one(path)
            else:
                if path not in cache:
                    cache[path] = _read_one(path)
                names, data = cache[path]
            for j, name in enumerate(names[1:], start=1):
                if name in self._cols:
                    raise MeasError(f"column {name} is in both {self._cols[name][0]} and {path}")
                self._cols[name] = (path, data[:, 0], data[:, j])

    def names(self):
        return sorted(self._cols)

    def get(self, name):
        """(time, values) of the named column; failing an exact match, v(x) finds x and i(x) finds x#branch."""
        aliases = _aliases(name)
        hits = [aliases[0]] if aliases[0] in self._cols else [a for a in aliases[1:] if a in self._cols]
        if not hits:
            raise MeasError(f"no column {name} (columns: {' '.join(self.names())})")
        if len(hits) > 1:
            raise MeasError(f"column {name} is ambiguous: {' and '.join(hits)} both exist")
        _, t, v = self._cols[hits[0]]
        return t, v


def read_wrdata(paths, cache=None):
    if isinstance(paths, str):
        paths = [paths]
    return Traces(list(paths), cache)

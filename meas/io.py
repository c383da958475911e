"""Readers for what the ngspice benches write.

read_waves: a table written by ngspice
    set wr_singlescale
    set wr_vecnames
    wrdata FILE v(a) v(b) ...
i.e. one header line of vector names (the first is `time`), then rows of numbers, one column per name.
Columns are looked up by the suffix of their name: the last part after '.' or ':' inside v(...),
so v(xdut.ref), v(ref) and xdut.ref all name `ref`, while v(xref) or v(refs) do not.

read_params: lines `name = value` (value a plain number); blank lines and lines starting with '#' or '*'
are skipped, anything else is an error.
"""
import os
import re

import numpy as np


class MeasError(Exception):
    """A measurement that cannot be computed from its inputs."""


_PARAM_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_params(path):
    """Read a `name = value` file into a dict of floats. Raises MeasError on a missing file,
    a line that is not `name = number`, or a name given twice."""
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    out = {}
    with open(path, encoding="utf-8", errors="replace") as fh:
        for num, line in enumerate(fh, 1):
            text = line.strip()
            if not text or text.startswith(("#", "*")):
                continue
            m = _PARAM_LINE.match(text)
            if not m:
                raise MeasError(f"{path}:{num}: not a 'name = value' line: {text!r}")
            name, value = m.group(1), m.group(2)
            try:
                val = float(value)
            except ValueError:
                raise MeasError(f"{path}:{num}: value of {name} is not a number: {value!r}") from None
            if not np.isfinite(val):
                raise MeasError(f"{path}:{num}: value of {name} is not finite: {value!r}")
            if name in out:
                raise MeasError(f"{path}:{num}: {name} given twice")
            out[name] = val
    return out


def vector_suffix(name):
    """The short name of an ngspice vector: v(xdut.x1.ref) -> ref, time -> time."""
    s = name.strip().lower()
    m = re.fullmatch(r"[vi]\((.*)\)", s)
    if m:
        s = m.group(1)
    return re.split(r"[.:]", s)[-1]


def read_waves(path, names):
    """Read a wrdata table (single time scale, vector names in the header).

    names: the short names wanted (e.g. ["ref", "fb"]). Lines starting with '#' before the header are
    skipped (a generated test table says so there; ngspice's wrdata writes none). Returns a dict
    {"time": t, name: values...} of float arrays. Raises MeasError on a missing or empty file, a header
    whose first column is not time, a wanted name missing or matched by two columns, a row that is
    garbled (a non-number or a wrong count of columns), a non-finite value, fewer than two rows, or time
    going backwards."""
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    skip = 0
    with open(path, encoding="utf-8", errors="replace") as fh:
        line = fh.readline()
        while line.startswith("#"):
            skip += 1
            line = fh.readline()
        header = line.split()
    if not header:
        raise MeasError(f"{path}: empty file or empty header line")
    if vector_suffix(header[0]) != "time":
        raise MeasError(f"{path}: the first column is {header[0]!r}, not time "
                        "(write it with wr_singlescale and wr_vecnames)")
    cols = {}
    for i, h in enumerate(header[1:], 1):
        cols.setdefault(vector_suffix(h), []).append(i)
    index = {"time": 0}
    for n in names:
        hits = cols.get(n.lower(), [])
        if not hits:
            raise MeasError(f"{path}: no column for {n} (header: {' '.join(header)})")
        if len(hits) > 1:
            raise MeasError(f"{path}: {len(hits)} columns end in {n}: "
                            + ", ".join(header[i] for i in hits))
        index[n] = hits[0]
    try:
        data = np.loadtxt(path, skiprows=skip + 1, ndmin=2, dtype=float, comments=None)
    except ValueError as exc:  # a non-number or a changed column count; numpy gives the row
        raise MeasError(f"{path}: garbled data (numpy counts rows from 0 at the line after the header): {exc}") from None
    if data.shape[0] < 2:
        raise MeasError(f"{path}: {data.shape[0]} data rows, need at least 2")
    if data.shape[1] != len(header):
        raise MeasError(f"{path}: {data.shape[1]} data columns but {len(header)} names in the header")
    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise MeasError(f"{path}: non-finite value in data row {r + 1}, column {header[c]}")
    t = data[:, 0]
    back = np.nonzero(np.diff(t) < 0)[0]
    if back.size:
        raise MeasError(f"{path}: time goes backwards after data row {back[0] + 1} (t = {t[back[0]]:.6g} s)")
    return {n: data[:, i].copy() for n, i in index.items()}

"""Waveforms from ngspice: its binary raw files and the oscillator's rising zero crossings.

The phase-noise benches (orrery/isf.py, orrery/noise_tran.py) read the differential output
v(outp) - v(outn) as a binary raw file (`set filetype=binary; write x.raw vd`): a text header
ending in "Binary:", then one float64 per variable per point, time first.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    pass


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """{variable name: samples} of a real-valued ngspice binary raw file (first plot only)."""
    path = Path(path)
    data = path.read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise WaveError(f"{path}: no 'Binary:' section (expected an ngspice binary raw file)")
    header = data[:at].decode("latin-1").splitlines()
    nvars = npts = None
    names: list[str] = []
    for i, line in enumerate(header):
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npts = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line:
            raise WaveError(f"{path}: complex data; expected a transient (real) plot")
        elif key == "variables":
            names = [header[i + 1 + k].split()[1] for k in range(nvars or 0)]
    if not nvars or npts is None or len(names) != nvars:
        raise WaveError(f"{path}: unreadable raw header (variables {nvars}, points {npts})")
    body = np.frombuffer(data, dtype="<f8", count=nvars * npts, offset=at + len(marker))
    if body.size != nvars * npts:
        raise WaveError(f"{path}: {body.size} values, header promises {nvars * npts} (truncated run?)")
    cols = body.reshape(npts, nvars)
    return {n: cols[:, k].copy() for k, n in enumerate(names)}


def rising_crossings(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    """Times where v rises through 0, by a cubic through the two points either side.

    A cubic on the transient's own points: at 0.1 to 0.25 ps steps on a 50 ps sine the
    interpolation error is far below a femtosecond (the ISF resolves about 1 fs).
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    idx = idx[(idx >= 1) & (idx + 2 < len(t))]
    out = np.empty(len(idx))
    for j, k in enumerate(idx):
        tt = t[k - 1:k + 3] - t[k]
        c = np.polyfit(tt, v[k - 1:k + 3], 3)
        lo, hi = 0.0, tt[2]
        r = np.roots(c)
        r = r[np.abs(r.imag) < 1e-3 * hi].real
        r = r[(r >= lo - 1e-9 * hi) & (r <= hi * (1 + 1e-9))]
        out[j] = t[k] + (r[0] if len(r) else -v[k] * hi / (v[k + 1] - v[k]))
    return out

"""Waveform files written by ngspice wrdata"""
from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    """A waveform file that is missing, empty or garbled."""


def read_wrdata(path, required=()):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of numpy arrays keyed by the lower-case vector names, with 'time' first.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveError(f"{path}: first line is not a header starting with 'time'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    waves = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in waves]
    if missing:
        raise WaveError(f"{path}: missing vectors {', '.join(missing)}")
    return waves

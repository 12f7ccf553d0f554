# ------------------------------------------------------------------
# waves.py: ngspice wrdata tables and edge crossings
# ------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_waves(path):
    """{name: array} from a wrdata file written with wr_singlescale and
    wr_vecnames, so one time column and a header row of vector names."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds no waveform")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise WaveError(f"{path}: a row that is not all numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise WaveError(f"{path}: rows and header differ in width")
    return {name: table[:, index] for index, name in enumerate(names)}


def wave(waves, name):
    if name not in waves:
        raise WaveError(f"the waveforms have no {name}")
    return waves[name]


def level_at(waves, name, time_s):
    return float(np.interp(time_s, wave(waves, "time"), wave(waves, name)))


def crossing(waves, name, level, after_s, rising):
    """First time after after_s at which the wave crosses level in the
    given direction, interpolated between samples."""
    time, value = wave(waves, "time"), wave(waves, name)
    above = value > level
    start = int(np.searchsorted(time, after_s))
    for index in range(max(start, 1), len(time)):
        if above[index] != above[index - 1] and above[index] == rising:
            span = value[index] - value[index - 1]
            share = (level - value[index - 1]) / span
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    raise WaveError(f"{name} never {'rises' if rising else 'falls'} through {level:.3g} after {after_s * 1e9:.3g} ns")


def falls_between(waves, name, level, start_s, end_s):
    """How many times the wave falls through level between two times."""
    time, value = wave(waves, "time"), wave(waves, name)
    inside = (time >= start_s) & (time <= end_s)
    above = value[inside] > level
    return int(np.count_nonzero(above[:-1] & ~above[1:]))

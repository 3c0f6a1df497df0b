"""Waveform tables written by ngspice's wrdata with a single time column and a header of vector names."""

import numpy as np


class VoidFigure(Exception):
    """The event a figure needs was not found, so the figure is void."""


class Waves:
    def __init__(self, names, table):
        if table.ndim != 2 or table.shape[1] != len(names) or table.shape[0] < 2:
            raise VoidFigure("waveform table is empty or its columns do not match its header")
        if not np.all(np.diff(table[:, 0]) >= 0):
            raise VoidFigure("time column is not monotonic")
        self.names = [name.lower() for name in names]
        self.table = table

    @classmethod
    def read(cls, path):
        with open(path) as handle:
            header = handle.readline().split()
            rows = []
            for number, line in enumerate(handle, start=2):
                fields = line.split()
                if not fields:
                    continue
                try:
                    rows.append([float(field) for field in fields])
                except ValueError as error:
                    raise VoidFigure(f"{path}:{number}: unreadable line") from error
        if not header:
            raise VoidFigure(f"{path} has no header")
        if any(len(row) != len(header) for row in rows):
            raise VoidFigure(f"{path}: a row does not match the header")
        return cls(header, np.array(rows))

    def until(self, time):
        """The table cut at time."""
        stop = np.searchsorted(self.table[:, 0], time, side="right")
        return Waves(self.names, self.table[:stop])

    @property
    def time(self):
        return self.table[:, 0]

    @property
    def end(self):
        return float(self.table[-1, 0])

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise VoidFigure(f"no vector {name} in the waveform table")
        return self.table[:, self.names.index(key)]

    def at(self, name, time):
        if time < self.time[0] or time > self.end:
            raise VoidFigure(f"{name} is not simulated at {time:.4g} s")
        return float(np.interp(time, self.time, self[name]))

    def crossing(self, name, level, after, before=None, rising=True):
        """First time the vector crosses level in the given direction within (after, before)."""
        signal = self[name]
        time = self.time
        before = self.end if before is None else before
        start = np.searchsorted(time, after, side="left")
        stop = np.searchsorted(time, before, side="right")
        for index in range(max(start, 1), min(stop, len(time))):
            low, high = signal[index - 1], signal[index]
            if (rising and low < level <= high) or (not rising and low > level >= high):
                t0, t1 = time[index - 1], time[index]
                crossed = t0 + (level - low) * (t1 - t0) / (high - low)
                if crossed > after and crossed <= before:
                    return float(crossed)
        return None

# ==============================================================
# waves.py  Waveforms and their delays, slews and charges
# ==============================================================

import bisect
import math
from pathlib import Path


class MeasureError(Exception):
    pass


class Waves:
    """Columns of one ngspice wrdata file, on a common time axis."""

    def __init__(self, time, columns):
        if len(time) < 2 or any(b <= a for a, b in zip(time, time[1:])):
            raise MeasureError("the time axis has fewer than two points or does not rise")
        for name, values in columns.items():
            if len(values) != len(time):
                raise MeasureError(f"column {name} has {len(values)} points for {len(time)} times")
        self.time, self.columns = list(time), {name: list(values) for name, values in columns.items()}

    @classmethod
    def read(cls, path, names, until):
        """wrdata writes a time column before each vector. The run must reach until."""
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        time, columns = [], {name: [] for name in names}
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * len(names):
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if not all(map(math.isfinite, values)):
                raise MeasureError(f"{path}:{number}: a value is not finite")
            if any(stamp != values[0] for stamp in values[2::2]):
                raise MeasureError(f"{path}:{number}: the time columns disagree")
            # ngspice repeats a point where a breakpoint lands
            if time and values[0] <= time[-1]:
                if values[0] < time[-1]:
                    raise MeasureError(f"{path}:{number}: time runs back")
                continue
            time.append(values[0])
            for name, value in zip(names, values[1::2]):
                columns[name].append(value)
        if not time or time[-1] < until * (1 - 1e-6):
            raise MeasureError(f"{path} ends at {time[-1] if time else 0:.4g} s, before {until:.4g} s")
        return cls(time, columns)

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"no column {name}")
        return self.columns[name]

    def at(self, name, when):
        values, time = self[name], self.time
        slack = 1e-6 * (time[-1] - time[0])
        if not time[0] - slack <= when <= time[-1] + slack:
            raise MeasureError(f"{when:.4g} s lies outside the run")
        when = min(max(when, time[0]), time[-1])
        k = max(1, bisect.bisect_left(time, when))
        share = (when - time[k - 1]) / (time[k] - time[k - 1])
        return values[k - 1] + share * (values[k] - values[k - 1])

    def crossings(self, name, level, rising, start=-math.inf, end=math.inf):
        """Times at which the column passes level in the given sense, between start and end."""
        values, time, found = self[name], self.time, []
        for k in range(1, len(time)):
            before, after = values[k - 1] - level, values[k] - level
            passes = before < 0 <= after if rising else before > 0 >= after
            if passes:
                when = time[k - 1] + (time[k] - time[k - 1]) * before / (before - after)
                if start <= when <= end:
                    found.append(when)
        return found

    def first(self, name, level, rising, start, end=math.inf):
        found = self.crossings(name, level, rising, start, end)
        if not found:
            sense = "rise" if rising else "fall"
            raise MeasureError(f"{name} does not {sense} through {level:.4g} V between {start:.4g} and {end:.4g} s")
        return found[0]

    def last(self, name, level, rising, start, end=math.inf):
        found = self.crossings(name, level, rising, start, end)
        if not found:
            sense = "rise" if rising else "fall"
            raise MeasureError(f"{name} does not {sense} through {level:.4g} V between {start:.4g} and {end:.4g} s")
        return found[-1]

    def charge(self, name, start, end):
        """The integral of a current column over [start, end], less its value at end held throughout,
        so that a standing (leakage) current drops out."""
        slack = 1e-6 * (self.time[-1] - self.time[0])
        if not (self.time[0] - slack <= start < end <= self.time[-1] + slack):
            raise MeasureError(f"the window {start:.4g} to {end:.4g} s lies outside the run")
        start, end = max(start, self.time[0]), min(end, self.time[-1])
        points = [start] + [t for t in self.time if start < t < end] + [end]
        values = [self.at(name, t) for t in points]
        standing = values[-1]
        return sum((b - a) * ((u + v) / 2 - standing) for a, b, u, v in zip(points, points[1:], values, values[1:]))


# --------------------------------------------------------------
# Edge measurements
# --------------------------------------------------------------

def delay(waves, source, output, vdd, edge_at, rising, end=math.inf):
    """From the input's mid-rail crossing nearest edge_at to the output's first mid-rail crossing after it."""
    middle = vdd / 2
    inputs = waves.crossings(source, middle, True) + waves.crossings(source, middle, False)
    if not inputs:
        raise MeasureError(f"{source} never crosses {middle:.4g} V")
    start = min(inputs, key=lambda t: abs(t - edge_at))
    return waves.first(output, middle, rising, start, end) - start


def slew(waves, output, vdd, start, rising, lower=0.2, upper=0.8, end=math.inf):
    """The time between the lower and upper thresholds of the first output edge after start."""
    if not 0 < lower < upper < 1:
        raise MeasureError(f"slew thresholds {lower} and {upper} are not inside (0, 1) in order")
    first, second = (lower, upper) if rising else (upper, lower)
    begin = waves.first(output, first * vdd, rising, start, end)
    return waves.first(output, second * vdd, rising, begin, end) - begin

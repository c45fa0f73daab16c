import numpy


# A window may end this far past the last point, which ngspice can round away.
END_SLACK = 1e-13


class MeasureError(ValueError):
    pass


class Trace:
    """One simulated vector against time, in seconds and volts or amperes."""

    def __init__(self, time, value, name="trace"):
        self.time = numpy.asarray(time, dtype=float)
        self.value = numpy.asarray(value, dtype=float)
        self.name = name
        if self.time.ndim != 1 or self.time.shape != self.value.shape or len(self.time) < 2:
            raise MeasureError(f"{name}: time and value must be equal one-dimensional arrays of two points or more")
        if not numpy.all(numpy.isfinite(self.value)) or not numpy.all(numpy.isfinite(self.time)):
            raise MeasureError(f"{name}: holds a value that is not finite")
        if numpy.any(numpy.diff(self.time) <= 0):
            raise MeasureError(f"{name}: time does not increase")

    def _window(self, start, stop):
        start = self.time[0] if start is None else start
        stop = self.time[-1] if stop is None else stop
        if stop <= start or start < self.time[0] or stop > self.time[-1] + END_SLACK:
            raise MeasureError(f"{self.name}: window {start:.4g} to {stop:.4g} s lies outside the run")
        return start, min(stop, self.time[-1])

    def at(self, time):
        if time < self.time[0] or time > self.time[-1] + END_SLACK:
            raise MeasureError(f"{self.name}: {time:.4g} s lies outside the run")
        return float(numpy.interp(time, self.time, self.value))

    def cross(self, level, edge, after=None, before=None):
        """First time the trace passes level going up ('rise') or down ('fall')."""
        if edge not in ("rise", "fall"):
            raise MeasureError(f"{self.name}: edge must be rise or fall, not {edge!r}")
        start, stop = self._window(after, before)
        values = self.value - level
        if edge == "fall":
            values = -values
        below, above = values[:-1], values[1:]
        candidates = numpy.nonzero((below < 0) & (above >= 0) & (self.time[1:] >= start) & (self.time[:-1] <= stop))[0]
        for index in candidates:
            t0, t1 = self.time[index], self.time[index + 1]
            time = t0 + (t1 - t0) * (-below[index]) / (above[index] - below[index])
            if start <= time <= stop:
                return float(time)
        raise MeasureError(f"{self.name}: no {edge} through {level:.4g} between {start:.4g} and {stop:.4g} s")

    def transition(self, low, high, edge, after=None, before=None):
        """Time between the low and high levels on one edge, such as 20% to 80% of the swing."""
        if not low < high:
            raise MeasureError(f"{self.name}: low level {low} is not below high level {high}")
        if edge == "rise":
            first = self.cross(low, "rise", after, before)
            return self.cross(high, "rise", first, before) - first
        first = self.cross(high, "fall", after, before)
        return self.cross(low, "fall", first, before) - first

    def minimum(self, start=None, stop=None):
        start, stop = self._window(start, stop)
        return float(min(self._inside(start, stop)))

    def maximum(self, start=None, stop=None):
        start, stop = self._window(start, stop)
        return float(max(self._inside(start, stop)))

    def _inside(self, start, stop):
        mask = (self.time >= start) & (self.time <= stop)
        return numpy.concatenate(([self.at(start)], self.value[mask], [self.at(stop)]))

    def integral(self, start=None, stop=None):
        """Area under the trace, by the trapezoid rule, with the window's ends interpolated."""
        start, stop = self._window(start, stop)
        mask = (self.time > start) & (self.time < stop)
        time = numpy.concatenate(([start], self.time[mask], [stop]))
        value = numpy.concatenate(([self.at(start)], self.value[mask], [self.at(stop)]))
        return float(numpy.sum((value[1:] + value[:-1]) * numpy.diff(time)) / 2)

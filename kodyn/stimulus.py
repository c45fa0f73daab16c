RAMP_SHARE = 0.6
END = 1.0


def ramp(slew):
    """Full length of a straight ramp whose 20% to 80% time is slew."""
    return slew / RAMP_SHARE


class Source:
    """A piecewise-linear input, built as a list of edges centred on their 50% points."""

    def __init__(self, node, vdd, level=0):
        self.node = node
        self.vdd = vdd
        self.level = level
        self.first = level
        self.points = [(0.0, level * vdd)]

    def edge(self, middle, slew):
        half = ramp(slew) / 2
        start = middle - half
        if start <= self.points[-1][0]:
            raise ValueError(f"{self.node}: edge at {middle:.4g} s overlaps the one before")
        self.points.append((start, self.level * self.vdd))
        self.level = 1 - self.level
        self.points.append((middle + half, self.level * self.vdd))
        return self

    def spice(self):
        pairs = " ".join(f"{time:.6g} {value:.6g}" for time, value in self.points)
        return f"v{self.node.lower()} {self.node} 0 pwl({pairs} {END:g} {self.level * self.vdd:.6g})"


def constant(node, vdd, level):
    return f"v{node.lower()} {node} 0 {level * vdd:.6g}"


class Clock(Source):
    """A clock whose edges may come closer than their ramps, which then turn where they meet.

    Every edge has the same slew, so two ramps meet halfway between their 50%
    points, short of the rail by as much as the gap falls short of a ramp.
    """

    def __init__(self, node, vdd, level=0):
        super().__init__(node, vdd, level)
        self.middle = None

    def edge(self, middle, slew):
        full = ramp(slew)
        if self.middle is None or middle - self.middle > full:
            super().edge(middle, slew)
        elif middle <= self.middle:
            raise ValueError(f"{self.node}: edge at {middle:.4g} s does not follow the one before")
        else:
            share = (middle - self.middle) / full
            self.points[-1] = ((self.middle + middle) / 2, self.vdd * (0.5 + (self.level - 0.5) * share))
            self.level = 1 - self.level
            self.points.append((middle + full / 2, self.level * self.vdd))
        self.middle = middle
        return self

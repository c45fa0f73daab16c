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

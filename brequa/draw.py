"""Shapes on the 5 nm grid: rectangles, cut arrays, pins. Every coordinate is a grid count."""
from . import tech


class Box:
    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        for v in (x0, y0, x1, y1):
            if not isinstance(v, int):
                raise TypeError(f"box coordinate {v!r} is not a grid count")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box ({x0}, {y0}, {x1}, {y1})")
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    @property
    def cx2(self):
        """Twice the centre x (stays an integer)."""
        return self.x0 + self.x1

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def tuple(self):
        return (self.x0, self.y0, self.x1, self.y1)

    def __repr__(self):
        return f"Box{self.tuple()}"

    def __eq__(self, other):
        return isinstance(other, Box) and self.tuple() == other.tuple()

    def __hash__(self):
        return hash(self.tuple())


def centred(c2, size):
    """Span of `size` centred on a centre given doubled (c2 = 2*c); rounded down to the grid
    when the centre falls between grid points."""
    lo = (c2 - size) // 2
    return lo, lo + size


def cut_positions(lo, hi, size, space, enc):
    """Lower edges of the most cuts of `size` at `space` that fit in [lo, hi] with `enc` at
    both ends, centred in the span. Empty when none fits."""
    room = hi - lo - 2 * enc
    if room < size:
        return []
    n = (room - size) // (size + space) + 1
    used = n * size + (n - 1) * space
    start = lo + enc + (room - used) // 2
    return [start + i * (size + space) for i in range(n)]


def cut_array(cell, layer, box, size, space, enc_x, enc_y, net=None):
    """Square cuts in `box` (x enclosure enc_x, y enclosure enc_y). Returns the cut boxes;
    raises when not even one fits, since a connection without a cut is an open."""
    xs = cut_positions(box.x0, box.x1, size, space, enc_x)
    ys = cut_positions(box.y0, box.y1, size, space, enc_y)
    if not xs or not ys:
        raise ValueError(f"no {layer} cut fits in {box} (size {size}, enclosure {enc_x}/{enc_y})")
    cuts = []
    for x in xs:
        for y in ys:
            cuts.append(cell.rect(layer, Box(x, y, x + size, y + size), net))
    return cuts

import math
from dataclasses import dataclass


@dataclass(frozen=True, order=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def area(self):
        return self.width * self.height

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def contains(self, other):
        return self.x1 <= other.x1 and self.y1 <= other.y1 and self.x2 >= other.x2 and self.y2 >= other.y2


def centred(x, y, half_width, half_height):
    return Rect(x - half_width, y - half_height, x + half_width, y + half_height)


def overlaps(a, b):
    return min(a.x2, b.x2) - max(a.x1, b.x1), min(a.y2, b.y2) - max(a.y1, b.y1)


def touching(a, b):
    """True when two rectangles share area or an edge of positive length."""
    ox, oy = overlaps(a, b)
    return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)


def distance(a, b):
    dx = max(0, a.x1 - b.x2, b.x1 - a.x2)
    dy = max(0, a.y1 - b.y2, b.y1 - a.y2)
    return math.hypot(dx, dy)


def gap_box(a, b):
    """The region between two rectangles that face each other along one axis, or None."""
    ox, oy = overlaps(a, b)
    if oy > 0 and ox < 0:
        left, right = (a, b) if a.x2 <= b.x1 else (b, a)
        return Rect(left.x2, max(a.y1, b.y1), right.x1, min(a.y2, b.y2))
    if ox > 0 and oy < 0:
        low, high = (a, b) if a.y2 <= b.y1 else (b, a)
        return Rect(max(a.x1, b.x1), low.y2, min(a.x2, b.x2), high.y1)
    return None

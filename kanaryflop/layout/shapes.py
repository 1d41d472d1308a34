"""A flat bag of rectangles and labels per layer, written to GDS with gdstk."""
from __future__ import annotations

import datetime
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from kanaryflop.tech import sky130 as tech

GDS_TIMESTAMP = datetime.datetime(2026, 1, 1)


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")
        if any(v % tech.GRID for v in (self.x0, self.y0, self.x1, self.y1)):
            raise ValueError(f"rectangle off the 5 nm grid: {self}")

    def spacing(self, o: "Rect") -> float:
        """Euclidean distance between two rectangles (0 if they touch or overlap)."""
        dx = max(o.x0 - self.x1, self.x0 - o.x1, 0)
        dy = max(o.y0 - self.y1, self.y0 - o.y1, 0)
        return (dx * dx + dy * dy) ** 0.5

    def overlaps(self, o: "Rect") -> bool:
        return self.x0 < o.x1 and o.x0 < self.x1 and self.y0 < o.y1 and o.y0 < self.y1


def box(cx: int, cy: int, w: int, h: int) -> Rect:
    return Rect(cx - w // 2, cy - h // 2, cx + w - w // 2, cy + h - h // 2)


@dataclass
class Shapes:
    rects: dict[str, list[Rect]] = field(default_factory=lambda: defaultdict(list))
    labels: list[tuple[str, str, int, int]] = field(default_factory=list)  # layer, text, x, y

    def add(self, layer: str, r: Rect) -> Rect:
        if layer not in tech.LAYERS:
            raise KeyError(f"unknown layer {layer}")
        self.rects[layer].append(r)
        return r

    def label(self, layer: str, text: str, x: int, y: int) -> None:
        self.labels.append((layer, text, x, y))

    def write_gds(self, path: Path, cell_name: str) -> None:
        lib = gdstk.Library(name=tech.LIBRARY, unit=1e-6, precision=1e-9)
        cell = lib.new_cell(cell_name)
        for layer, rects in self.rects.items():
            ln, dt = tech.LAYERS[layer]
            for r in rects:
                cell.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                         layer=ln, datatype=dt))
        for layer, text, x, y in self.labels:
            ln, dt = tech.LAYERS[layer]
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=ln, texttype=dt))
        # merge overlapping rectangles per layer so the GDS holds clean polygons
        merged = []
        for layer in {(p.layer, p.datatype) for p in cell.polygons}:
            polys = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
            merged += gdstk.boolean(polys, [], "or", precision=1e-4, layer=layer[0], datatype=layer[1])
        cell.remove(*cell.polygons)
        cell.add(*merged)
        path.parent.mkdir(parents=True, exist_ok=True)
        # a fixed timestamp: the same layout gives the same bytes (extraction is cached on them)
        lib.write_gds(str(path), timestamp=GDS_TIMESTAMP)

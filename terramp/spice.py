# SPICE subcircuit writer

from __future__ import annotations

from dataclasses import dataclass, field


def fmt(value_nm: int) -> str:
    """Write a length in nm as microns, as the kit's scaled models expect."""
    return f"{value_nm / 1000:g}"


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    lines: list[str] = field(default_factory=list)
    title: str = ""
    count: int = 0

    def _next(self, prefix: str) -> str:
        self.count += 1
        return f"{prefix}{self.count}"

    def mos(self, model: str, d: str, g: str, s: str, b: str, w: int, l: int) -> None:
        self.lines.append(f"X{self._next('M')} {d} {g} {s} {b} {model} w={fmt(w)} l={fmt(l)}")

    def device(self, prefix: str, nodes: list[str], model: str, params: str = "") -> None:
        line = f"X{self._next(prefix)} {' '.join(nodes)} {model}"
        self.lines.append(f"{line} {params}".rstrip())

    def text(self) -> str:
        out = []
        if self.title:
            out.append(f"* {self.title}")
        out.append(f".subckt {self.name} {' '.join(self.ports)}")
        out += self.lines
        out.append(f".ends {self.name}")
        return "\n".join(out) + "\n"

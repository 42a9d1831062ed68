# Nodesets of the lock bench, fitted to operating points of the block at tt
#
# The kit's res_xhigh_po body is a resistor whose value falls with the square of the voltage
# across it and crosses zero at about 1.8 kV a segment. A Newton step that puts that much on one
# segment of Rbias or of the comparator's loads turns it negative: the iteration then either
# ends on a false solution (Rbias's top near 130 kV) or runs away until ngspice reports
# "out of range for ^", which voids the run. Both were seen in about one operating point in
# seventy with the lock bench's few hand nodesets. The cure is a start close to the answer at
# every node: each node's voltage is fitted, from 84 operating points of the block, as a
# linear function of the start Vcont, VDD, the temperature (with a square term), the sheet
# resistance of res_xhigh_po and the kit's threshold shifts of the process corner, and the
# bench sets it as a nodeset at its own point.

from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# kit library sections: the five process corners with typical res and cap, and tt devices with
# high and low res and cap. Each gives the ratio of the sheet resistance of res_xhigh_po to its
# typical 2000 ohm/sq, and the threshold shifts of nfet_01v8 and pfet_01v8 that its parameter file
# sets (sw_vth0_sky130_fd_pr__nfet_01v8 and _pfet_01v8, in V), which the bench reads back from
# the kit to place itself among the process corners.
SECTIONS = {"tt": (1.0, 0.0, 0.0), "ss": (1.0, 0.015, -0.01), "ff": (1.0, -0.015, 0.01),
            "sf": (1.0, -0.027, -0.037), "fs": (1.0, 0.027, 0.037),
            "hh": (2300 / 2000, 0.0, 0.0), "ll": (1700 / 2000, 0.0, 0.0)}
PROCESS = ("tt", "ss", "ff", "sf", "fs")
VSTARTS = (0.35, 0.45)
VDDS = (1.7, 1.9)
TEMPS = (-40, 27, 125)
# a threshold shift over this scale is the fit's process variable
SHIFT_V = 0.03

# cells of the lock bench besides the schematic netlist of pwll, which holds its own subcells
PRIMITIVES = ("res_biasgen", "res_boost", "diffpair_plvt_ota", "res_rbias", "mirror_plvt_pwll", "diffpair_n_comp",
              "res_cmpload", "mim_cramp", "mim_cp", "ramp_trim")

INCLUDE = ".include benches/lock_nodesets.inc"

# the operating point is believed only where Rbias's top lies this close to the start Vcont
SANE_V = 0.1


class NodesetError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    section: str
    vstart: float
    vdd: float
    temp: float

    @property
    def name(self) -> str:
        return f"{self.section}_v{self.vstart:g}_d{self.vdd:g}_t{self.temp:g}"

    def row(self) -> list[float]:
        t = self.temp / 100
        ratio, vthn, vthp = SECTIONS[self.section]
        return [1.0, self.vstart, self.vdd, t, t * t, ratio - 1, vthn / SHIFT_V, vthp / SHIFT_V]


def points() -> list[Point]:
    """Every process corner over the start Vcont, VDD and temperature, and the res and cap
    corners at tt over the same."""
    return [Point(s, v, d, t) for s in SECTIONS for v in VSTARTS for d in VDDS for t in TEMPS]


def deck_body(lock_text: str, keep_include: bool = False) -> str:
    """The lock bench up to its control section; the generated nodesets, if kept, are the start."""
    head = lock_text.split("\n.control", 1)
    if len(head) != 2:
        raise NodesetError("the lock bench has no .control section")
    if INCLUDE not in head[0].split("\n"):
        raise NodesetError(f"the lock bench has no line {INCLUDE!r}")
    lines = [line for line in head[0].split("\n") if keep_include or line.strip() != INCLUDE]
    # the bench's other includes are read from wherever the run folder lies
    lines = [f".include {Path(line.split()[1]).resolve()}"
             if line.startswith(".include benches/") and line.strip() != INCLUDE else line for line in lines]
    return "\n".join(lines) + "\n"


def forced_nodes(body: str) -> set[str]:
    """Nodes that the bench's .ic lines hold: they get no nodeset."""
    names: set[str] = set()
    in_ic = False
    for line in body.split("\n"):
        if line.lower().startswith(".ic"):
            in_ic = True
        elif not line.startswith("+"):
            in_ic = False
        if in_ic:
            names.update(re.findall(r"v\(([^)]+)\)", line.lower()))
    return names


def deck(point: Point, body: str, kit: Path, netlists: Path) -> str:
    title, rest = body.split("\n", 1)
    cells = [netlists / f"{name}.spice" for name in (*PRIMITIVES, "pwll")]
    for path in cells:
        if not path.is_file():
            raise NodesetError(f"{path} is missing; run make first")
    lines = [title,
             f".lib {kit / 'libs.tech/combined/sky130.lib.spice'} {point.section}",
             f".temp {point.temp:g}",
             f".param vdd={point.vdd:g} refclk_hz=10000 ramp_load=5e-14"]
    lines += [f".include {path.resolve()}" for path in cells]
    lines.append(rest.rstrip("\n"))
    lines += [".control",
              f"alterparam vstart = {point.vstart:g}",
              "alterparam tdeg = $temp",
              "reset",
              "tran 1n 4n",
              "set filetype=ascii",
              "write op.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_raw(text: str) -> dict[str, float]:
    """The first point of an ASCII raw file, by vector name."""
    lines = text.split("\n")
    try:
        start = lines.index("Variables:")
    except ValueError:
        raise NodesetError("raw file has no Variables section") from None
    names: list[str] = []
    index = start + 1
    while index < len(lines) and not lines[index].startswith("Values:"):
        if not lines[index].strip():
            raise NodesetError("raw file has no Values section")
        fields = lines[index].split()
        if len(fields) < 3:
            raise NodesetError(f"raw file: unreadable variable line {lines[index]!r}")
        names.append(fields[1])
        index += 1
    if index == len(lines) or not names:
        raise NodesetError("raw file has no Values section")
    tokens: list[str] = []
    index += 1
    while len(tokens) < len(names) + 1 and index < len(lines):
        tokens += lines[index].split()
        index += 1
    if len(tokens) < len(names) + 1:
        raise NodesetError(f"raw file: {len(tokens) - 1} values for {len(names)} vectors")
    try:
        values = [float(token) for token in tokens[1:len(names) + 1]]
    except ValueError as error:
        raise NodesetError(f"raw file: {error}") from None
    return dict(zip(names, values))


def check_point(point: Point, log: str, values: dict[str, float]) -> None:
    if re.search(r"error", log, re.I):
        line = next(line for line in log.split("\n") if re.search(r"error", line, re.I))
        raise NodesetError(f"{point.name}: ngspice: {line.strip()}")
    top = values.get("v(xdut.xcore.vr)")
    if top is None:
        raise NodesetError(f"{point.name}: no v(xdut.xcore.vr) in the operating point")
    if abs(top - point.vstart) >= SANE_V:
        raise NodesetError(f"{point.name}: false operating point, Rbias top at {top:g} V")
    for node in ("v(xdut.xcmp.o1m)", "v(xdut.xcmp.o1p)"):
        value = values.get(node)
        if value is None:
            raise NodesetError(f"{point.name}: no {node} in the operating point")
        if not -SANE_V < value < point.vdd + SANE_V:
            raise NodesetError(f"{point.name}: false operating point, {node} at {value:g} V")


def fit(rows: list[list[float]], samples: list[dict[str, float]], skip: set[str]) -> dict[str, list[float]]:
    """Least-squares coefficients of every inner node of xdut that is in every sample."""
    if len(rows) != len(samples) or len(rows) < len(rows[0]):
        raise NodesetError(f"{len(samples)} operating points for {len(rows[0])} coefficients")
    names = [name for name in samples[0]
             if name.startswith("v(xdut.") and "#" not in name and name[2:-1] not in skip]
    matrix = np.array(rows)
    out: dict[str, list[float]] = {}
    for name in names:
        if any(name not in sample for sample in samples):
            raise NodesetError(f"{name} is missing from some operating points")
        values = np.array([sample[name] for sample in samples])
        if not np.all(np.isfinite(values)):
            raise NodesetError(f"{name}: a value is not finite")
        coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        out[name] = [float(c) for c in coefficients]
    return out


def text(coefficients: dict[str, list[float]], residual: float) -> str:
    lines = ["* Nodesets of the lock bench: GENERATED by `python -m terramp nodesets`, do not edit.",
             f"* Each node's voltage at the start of a lock run, fitted over {len(points())} operating points of pwll",
             "* (the five process corners with typical res and cap, and tt with high and low res and cap;",
             "* start Vcont 0.35 V and 0.45 V; VDD 1.7 V and 1.9 V; -40 C, 27 C and 125 C) as",
             "* a + b vstart + c vdd + d t + e t^2 + f (rratio - 1) + g vthn + h vthp, with t the temperature",
             f"* over 100 C and vthn, vthp the kit's threshold shifts of nfet_01v8 and pfet_01v8 over {SHIFT_V * 1000:g} mV.",
             f"* Largest misfit at the fitted points: {residual * 1000:.1f} mV.",
             "* The bench sets tdeg from the run's temperature; rratio, vthn, vthp and vstart are its own parameters."]
    for name, (a, b, c, d, e, f, g, h) in coefficients.items():
        lines.append(f".nodeset {name}={{{a:.4f} + {b:.4f}*vstart + {c:.4f}*vdd + {d:.4f}*tdeg/100"
                     f" + {e:.4f}*tdeg*tdeg/1e4 + {f:.4f}*(rratio-1) + {g:.4f}*vthn + {h:.4f}*vthp}}")
    return "\n".join(lines) + "\n"


def run_point(point: Point, body: str, kit: Path, netlists: Path, work: Path) -> dict[str, float]:
    folder = work / point.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "run.sp").write_text(deck(point, body, kit, netlists))
    raw = folder / "op.raw"
    raw.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=900)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or not raw.is_file():
        raise NodesetError(f"{point.name}: ngspice failed (exit {done.returncode}); see {folder / 'run.log'}")
    values = read_raw(raw.read_text())
    check_point(point, log, values)
    return values


def generate(lock: Path, netlists: Path, out: Path, work: Path, jobs: int, fresh: bool = False) -> float:
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root or not Path(root, pdk).is_dir():
        raise NodesetError(f"no kit at PDK_ROOT={root} PDK={pdk}")
    kit = Path(root, pdk)
    # the nodesets of the last fit start the runs of this one (a node that the schematic has lost
    # stops ngspice: then start afresh from the bench's hand nodesets)
    keep = out.is_file() and not fresh
    body = deck_body(lock.read_text(), keep)
    if keep:
        body = body.replace(INCLUDE, f".include {out.resolve()}")
    grid = points()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        samples = list(pool.map(lambda point: run_point(point, body, kit, netlists, work), grid))
    rows = [point.row() for point in grid]
    coefficients = fit(rows, samples, forced_nodes(body))
    matrix = np.array(rows)
    residual = max(float(np.max(np.abs(matrix @ np.array(c) - np.array([s[n] for s in samples]))))
                   for n, c in coefficients.items())
    out.write_text(text(coefficients, residual))
    return residual


def main(args) -> int:
    try:
        residual = generate(Path(args.lock), Path(args.netlists), Path(args.out), Path(args.work), args.jobs,
                            args.fresh)
    except (NodesetError, OSError, subprocess.TimeoutExpired) as error:
        print(f"terramp nodesets: {error}")
        return 1
    print(f"wrote {args.out}: largest misfit {residual * 1000:.1f} mV")
    return 0

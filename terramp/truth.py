# Truth tables of the gate cells

from __future__ import annotations

import argparse
import itertools
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .measure import MeasureError, read_figure

VDD = 1.8
STEP_NS = 20
EDGE_NS = 0.2
LOAD_F = 5e-15
HIGH = 0.9 * VDD
LOW = 0.1 * VDD


class TruthError(RuntimeError):
    """A gate cell that could not be simulated, or whose outputs differ from its logic."""


@dataclass(frozen=True)
class Table:
    """Input vectors, each held for one step, and the outputs expected at the end of each."""

    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    steps: tuple[tuple[tuple[int, ...], tuple[int, ...]], ...]


def gray(count: int) -> list[tuple[int, ...]]:
    """Every input vector once, one input changing at a time, back to the first at the end."""
    codes = [index ^ (index >> 1) for index in range(2 ** count)]
    vectors = [tuple((code >> bit) & 1 for bit in reversed(range(count))) for code in codes]
    return vectors + [vectors[0]]


def combinational(inputs: tuple[str, ...], logic) -> Table:
    return Table(inputs, ("Y",), tuple((vector, (int(logic(*vector)),)) for vector in gray(len(inputs))))


# CK and R of the edge flip-flop and the Q, QB expected after each step: R clears, a rising CK
# sets Q once it was low with R low, and R held through a rising edge keeps Q clear.
EDGE_STEPS = (
    ((0, 1), (0, 1)), ((0, 0), (0, 1)), ((1, 0), (1, 0)), ((0, 0), (1, 0)), ((0, 1), (0, 1)),
    ((1, 1), (0, 1)), ((1, 0), (0, 1)), ((0, 0), (0, 1)), ((1, 0), (1, 0)), ((0, 0), (1, 0)),
    ((1, 0), (1, 0)), ((1, 1), (0, 1)), ((0, 1), (0, 1)),
)

TABLES = {
    "inv1": combinational(("A",), lambda a: not a),
    "nand2": combinational(("A", "B"), lambda a, b: not (a and b)),
    "nor2": combinational(("A", "B"), lambda a, b: not (a or b)),
    "nor3": combinational(("A", "B", "C"), lambda a, b, c: not (a or b or c)),
    "edgeff": Table(("CK", "R"), ("Q", "QB"), EDGE_STEPS),
}


def ports_of(netlist: str, cell: str) -> list[str]:
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise TruthError(f"the netlist holds no .subckt {cell}")


def deck(cell: str, table: Table, netlist: Path, ports: list[str], models: Path, corner: str) -> str:
    missing = set(table.inputs + table.outputs + ("VDD", "VSS")) - set(ports)
    if missing:
        raise TruthError(f"{cell}: the netlist lacks the ports {', '.join(sorted(missing))}")
    step, edge = STEP_NS * 1e-9, EDGE_NS * 1e-9
    lines = [f"* truth table of {cell}", f".lib {models} {corner}", f".include {netlist.resolve()}",
             f"Vdd vdd 0 {VDD}", "Vss vss 0 0"]
    for position, name in enumerate(table.inputs):
        points = [f"0 {table.steps[0][0][position] * VDD}"]
        for index in range(1, len(table.steps)):
            before = table.steps[index - 1][0][position] * VDD
            after = table.steps[index][0][position] * VDD
            points.append(f"{index * step:.4g} {before}")
            points.append(f"{index * step + edge:.4g} {after}")
        lines.append(f"V{name.lower()} in_{name.lower()} 0 pwl({' '.join(points)})")
    nets = {name: f"in_{name.lower()}" for name in table.inputs} | {name: f"out_{name.lower()}" for name in table.outputs}
    nets |= {"VDD": "vdd", "VSS": "vss"}
    lines.append(f"Xdut {' '.join(nets[port] for port in ports)} {cell}")
    lines += [f"C{name.lower()} out_{name.lower()} 0 {LOAD_F}" for name in table.outputs]
    lines += [".control", f"tran {EDGE_NS / 4:g}n {len(table.steps) * STEP_NS}n"]
    for index in range(len(table.steps)):
        at = (index + 1) * step - 2e-9
        lines += [f"meas tran {name.lower()}_{index} find v(out_{name.lower()}) at={at:.4g}" for name in table.outputs]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def judge(cell: str, table: Table, log: str) -> list[str]:
    """Each step whose output is not at its expected level, as text; none means the table holds."""
    wrong = []
    for index, (vector, expected) in enumerate(table.steps):
        for name, level in zip(table.outputs, expected):
            try:
                value = read_figure(log, f"{name.lower()}_{index}")
            except MeasureError as error:
                raise TruthError(f"{cell}: step {index}: {error}") from None
            if (level and value < HIGH) or (not level and value > LOW):
                inputs = " ".join(f"{pin}={bit}" for pin, bit in zip(table.inputs, vector))
                wrong.append(f"{cell}: {inputs}: {name} = {value:.3f} V, expected {level}")
    return wrong


def run(cell: str, netlist: Path, work: Path, corner: str = "tt") -> list[str]:
    """Simulate the truth table of one cell; return the wrong outputs."""
    if cell not in TABLES:
        raise TruthError(f"no truth table for {cell}; known: {', '.join(TABLES)}")
    if not netlist.is_file():
        raise TruthError(f"{netlist} is missing")
    root = os.environ.get("PDK_ROOT")
    models = Path(root or "", os.environ.get("PDK", "sky130A"), "libs.tech/combined/sky130.lib.spice")
    if not root or not models.is_file():
        raise TruthError(f"no kit models at {models}")
    table = TABLES[cell]
    folder = work / cell
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "run.sp").write_text(deck(cell, table, netlist, ports_of(netlist.read_text(), cell), models, corner))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise TruthError(f"ngspice is not on PATH: {error}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise TruthError(f"{cell}: ngspice ended with {done.returncode}; see {folder / 'run.log'}")
    return judge(cell, table, log)


def extract(gds: Path, cell: str, work: Path) -> Path:
    """A netlist of a row cell straight from Magic, for layouts that LVS refuses. The cell's
    wells are tied by its row's taps, so every pfet's body goes to VDD and every nfet's to VSS."""
    from .layout.magic import magicrc
    folder = work / f"{cell}_magic"
    folder.mkdir(parents=True, exist_ok=True)
    script = (f"gds read {gds.resolve()}\nload {cell}\nselect top cell\nextract all\n"
              f"ext2spice lvs\next2spice -o {cell}.spice\nquit -noprompt\n")
    (folder / "extract.tcl").write_text(script)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "extract.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=600, env=dict(os.environ, HOME=str(folder)))
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    netlist = folder / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise TruthError(f"{cell}: Magic wrote no netlist; see {folder / 'magic.log'}")
    lines = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 5 and "fet_01v8" in words[5]:
            words[4] = "VDD" if "pfet" in words[5] else "VSS"
            line = " ".join(words)
        lines.append(line)
    tied = folder / f"{cell}_tied.spice"
    tied.write_text("\n".join(lines) + "\n")
    return tied


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m terramp.truth", description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice")
    parser.add_argument("--work", default="build/truth")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    failed = 0
    for cell in args.cells:
        try:
            wrong = run(cell, Path(args.netlists) / f"{cell}.spice", Path(args.work), args.corner)
        except TruthError as error:
            print(f"{cell}: ERROR {error}", flush=True)
            failed += 1
            continue
        steps = len(TABLES[cell].steps)
        print(f"{cell}: {'FAIL' if wrong else 'pass'} ({steps} steps)", flush=True)
        for line in wrong:
            print(f"  {line}")
        failed += bool(wrong)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

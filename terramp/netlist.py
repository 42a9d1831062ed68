# Netlisted xschem schematics

from __future__ import annotations

import re
from collections.abc import Iterable
from dataclasses import dataclass
from pathlib import Path

MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__nfet_01v8_lvt": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__pfet_01v8_lvt": "pfet",
    "sky130_fd_pr__cap_mim_m3_1": "mim",
}
KIT_PREFIX = "sky130_fd_pr__"
TERMINALS = {"nfet": ("D", "G", "S", "B"), "pfet": ("D", "G", "S", "B"), "mim": ("C0", "C1")}

# A bare number is microns, as the kit symbols write it, a scale suffix (u, n, ...) or "um" means metres, and under 0.01 um is refused.
SCALE = {"t": 1e18, "g": 1e15, "meg": 1e12, "k": 1e9, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9}
LENGTH = re.compile(r"(?P<number>[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?:(?P<scale>meg|[tgkmunpf])m?)?", re.I)
SMALLEST_UM = 0.01
NAME = r"[^\s'\"{}=]+"
TOKEN = re.compile(rf"""{NAME}=(?:'[^']*'|"[^"]*"|\{{[^{{}}]*\}}|{NAME})(?=\s|$)|{NAME}(?=\s|$)""")


class NetlistError(ValueError):
    """A netlist that is missing, garbled or holds something the reader cannot place."""


class LineError(Exception):
    """A fault in one line, given its place by the caller."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str
    terminals: dict[str, str]
    w_um: float
    l_um: float
    fingers: int
    line: int


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple[str, ...]
    line: int


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    instances: tuple[Instance, ...]


def read(path, cells: Iterable[str] | None = None, subckt: str | None = None) -> Netlist:
    """The subcircuit `subckt` (default: the file stem) of a SPICE netlist."""
    path = Path(path)
    name = subckt or path.stem
    cells = None if cells is None else set(cells)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error.strerror or error})") from None

    # Find the header
    lines = join_lines(path, text)
    headers = [index for index, (_, line) in enumerate(lines) if is_dot(line, ".subckt") and line.split()[1:2] == [name]]
    if not headers:
        raise NetlistError(f"{path}: no .subckt {name}")
    if len(headers) > 1:
        number, line = lines[headers[1]]
        raise NetlistError(f"{path} line {number}: a second .subckt {name}: '{line}'")

    # Read the body
    start = headers[0]
    number, line = lines[start]
    devices, instances, names = [], [], set()
    try:
        ports = tuple(split(line)[2:])
        if any("=" in port for port in ports):
            raise LineError("parameters on the .subckt line are not read")
        for number, line in lines[start + 1:]:
            if is_dot(line, ".subckt"):
                raise LineError(f".subckt {name} has no .ends before this line")
            if is_dot(line, ".ends"):
                if line.split()[1:] not in ([], [name]):
                    raise LineError(f".ends does not name {name}")
                break
            if line.startswith("."):
                raise LineError("a control line inside the subcircuit cannot be placed")
            if line[0] not in "xX":
                raise LineError(f"{line[0].upper()} element cannot be placed, only X lines are read")
            element = read_element(split(line), cells, number)
            if element.name.lower() in names:
                raise LineError(f"a second element named {element.name}")
            names.add(element.name.lower())
            (devices if isinstance(element, Device) else instances).append(element)
        else:
            number, line = lines[start]
            raise LineError(f".subckt {name} has no .ends")
    except LineError as error:
        raise NetlistError(f"{path} line {number}: {error}: '{line}'") from None
    return Netlist(name, ports, tuple(devices), tuple(instances))


def join_lines(path: Path, text: str) -> list[tuple[int, str]]:
    """Lines with their continuations, numbered by their first line, without comments."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path} line {number}: a continuation with no line before it: '{stripped}'")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {stripped[1:].strip()}")
        else:
            lines.append((number, stripped))
    return lines


def is_dot(line: str, keyword: str) -> bool:
    return line.split(maxsplit=1)[0].lower() == keyword


def split(line: str) -> list[str]:
    tokens, position = [], 0
    while True:
        while position < len(line) and line[position].isspace():
            position += 1
        if position == len(line):
            return tokens
        match = TOKEN.match(line, position)
        if not match:
            raise LineError(f"garbled text at '{line[position:position + 20]}'")
        tokens.append(match.group())
        position = match.end()


def read_element(tokens: list[str], cells: set[str] | None, number: int) -> Device | Instance:
    # Split nodes from parameters
    names, parameters = [], {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            if key.lower() in parameters:
                raise LineError(f"{key} is given twice")
            parameters[key.lower()] = value
        elif parameters:
            raise LineError(f"'{token}' stands among the parameters but is not key=value")
        else:
            names.append(token)
    if not names:
        raise LineError("no model or subcell")
    *nodes, model = names

    # Check the model and the multiplier
    kind = MODELS.get(model.lower())
    if kind is None and (model.lower().startswith(KIT_PREFIX) or cells is not None and model not in cells):
        raise LineError(f"unknown model {model}")
    for key in ("m", "mult"):
        if key in parameters and number_of(key, parameters[key]) != 1:
            raise LineError(f"{key}={parameters[key]}, repeat the element instead")
    if kind is None:
        if not nodes:
            raise LineError(f"no nets on the {model} instance")
        return Instance(tokens[0], model, tuple(nodes), number)

    # Read the sizes
    terminals = TERMINALS[kind]
    if len(nodes) != len(terminals):
        raise LineError(f"{kind} takes {len(terminals)} nodes, the line has {len(nodes)}")
    fingers = count(parameters, "mf" if kind == "mim" else "nf")
    width, length = microns(parameters, "w"), microns(parameters, "l")
    return Device(tokens[0], model.lower(), kind, dict(zip(terminals, nodes)), width, length, fingers, number)


def number_of(key: str, text: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise LineError(f"{key}={text} is not a plain number") from None


def count(parameters: dict[str, str], key: str) -> int:
    text = parameters.get(key, "1")
    if not text.isdigit() or int(text) < 1:
        raise LineError(f"{key}={text} is not a whole number of at least 1")
    return int(text)


def microns(parameters: dict[str, str], key: str) -> float:
    if key not in parameters:
        raise LineError(f"no {key.upper()}=")
    text = parameters[key]
    match = LENGTH.fullmatch(text)
    if not match:
        raise LineError(f"{key.upper()}={text} is not a plain number")
    value = round(float(match["number"]) * SCALE[(match["scale"] or "u").lower()], 9)
    if value < SMALLEST_UM:
        raise LineError(f"{key.upper()}={text} is under {SMALLEST_UM} um (a bare number is read as microns)")
    return value

# Magic batch runner

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from .tcl import Cell

DONE = "TERRAMP-MAGIC-DONE"
FAILED = "TERRAMP-MAGIC-ERROR:"


class MagicError(RuntimeError):
    """Magic failed, raised a Tcl error or left no GDS."""


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set, so the sky130A magicrc cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"no magicrc at {path}")
    return path


def wrap(body: str, gds: Path, cell: str) -> str:
    """Run the body under catch, so that a Tcl error ends Magic with a marked message."""
    braced = body.replace("\\", "\\\\")
    return (
        "random seed 1\n"
        "if {[catch {\n"
        f"{braced}"
        f"select top cell\n"
        f"save {cell}\n"
        f"gds write {gds}\n"
        "} message]} {\n"
        f'  puts "{FAILED} $message"\n'
        "  quit -noprompt\n"
        "}\n"
        f'puts "{DONE}"\n'
        "quit -noprompt\n"
    )


def run(cell: Cell, run_dir: Path, port_order: list[str] | None = None,
        timeout: int = 600) -> Path:
    """Draw the cell in Magic inside run_dir and return the GDS path."""
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    gds = run_dir / f"{cell.name}.gds"
    script = run_dir / "draw.tcl"
    script.write_text(wrap(cell.script(port_order), gds, cell.name))

    # give Magic its own HOME so that no user .magicrc is read
    env = dict(os.environ, HOME=str(run_dir))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
    try:
        done = subprocess.run(command, cwd=run_dir, env=env, capture_output=True,
                              text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise MagicError(f"magic is not on PATH: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"magic did not finish {cell.name} in {timeout} s") from error
    log = done.stdout + done.stderr
    (run_dir / "magic.log").write_text(log)

    # Magic reports a bad layer or command on stderr and goes on, so any stderr text is a failure
    if done.stderr.strip():
        raise MagicError(f"{cell.name}: magic reported\n{done.stderr.strip()}\n(log in {run_dir / 'magic.log'})")

    for line in log.splitlines():
        if line.startswith(FAILED):
            raise MagicError(f"{cell.name}: {line[len(FAILED):].strip()} (log in {run_dir / 'magic.log'})")
    if done.returncode != 0 or DONE not in log:
        tail = "\n".join(log.splitlines()[-15:])
        raise MagicError(f"{cell.name}: magic exited {done.returncode} without finishing\n{tail}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise MagicError(f"{cell.name}: magic wrote no GDS at {gds}")
    return gds

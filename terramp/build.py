# Layout and netlist build

from __future__ import annotations

import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .layout import magic


def build_one(generator, out: Path) -> tuple[str, float]:
    """Write the SPICE subcircuit and the GDS of one instance; return its name and seconds."""
    start = time.monotonic()
    out = Path(out)
    cell = generator.layout()
    subcircuit = generator.subcircuit()
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)

    # a block's netlist is its schematic's, which xschem writes
    if subcircuit is None:
        ports = generator.ports()
    else:
        (out / "spice" / f"{generator.name}.spice").write_text(subcircuit.text())
        ports = subcircuit.ports
    gds = magic.run(cell, out / "magic" / generator.name, port_order=ports)
    shutil.copyfile(gds, out / "gds" / f"{generator.name}.gds")

    # row cells carry a LEF abstract beside their GDS
    if hasattr(generator, "lef"):
        from .blocks.gates import site_lef
        (out / "lef").mkdir(parents=True, exist_ok=True)
        (out / "lef" / f"{generator.name}.lef").write_text(generator.lef())
        (out / "lef" / "site.lef").write_text(site_lef())
    return generator.name, time.monotonic() - start


def build(generators, out: Path, jobs: int = 2) -> dict[str, float]:
    """Build instances in parallel, each Magic run in its own folder under out/magic."""
    # check every parameter set before Magic starts
    for generator in generators:
        generator.validate()

    times: dict[str, float] = {}
    failures = []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(build_one, generator, out): generator.name for generator in generators}
        for future, name in futures.items():
            try:
                done, seconds = future.result()
            except Exception as error:  # report every failed cell, then stop
                failures.append(f"{name}: {error}")
                print(f"build {name}: FAILED", file=sys.stderr, flush=True)
                continue
            times[done] = seconds
            generator = next(g for g in generators if g.name == done)
            value = f", {generator.value():.6g} ohm typical" if hasattr(generator, "value") else ""
            print(f"build {done}: {seconds:.1f} s{value}", flush=True)
    if failures:
        raise magic.MagicError("\n".join(failures))
    return times

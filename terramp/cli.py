# terramp command line

from __future__ import annotations

import argparse
import sys
from dataclasses import replace
from pathlib import Path

from . import sweep
from .blocks.ramp_trim import RampTrim
from .layout.tcl import LayoutError
from .layout.magic import MagicError


def _build(args) -> int:
    from .build import build
    names = args.cells or [generator.name for generator in sweep.every_cell()]
    generators = [sweep.by_name(name) for name in names]

    # the trim follows the RAMP load that the block is built for
    if args.ramp_load is not None:
        generators = [replace(generator, ramp_load_f=args.ramp_load) if isinstance(generator, RampTrim)
                      else generator for generator in generators]
    build(generators, Path(args.out), jobs=args.jobs)
    return 0


def _blocks(args) -> int:
    from .blocks.cells import stages
    from .build import build
    every = stages()
    known = {block.name for stage in every for block in stage}
    unknown = set(args.cells) - known
    if unknown:
        raise SystemExit(f"no block cell named {', '.join(sorted(unknown))}; see terramp/blocks/cells.py")
    for stage in every:
        chosen = [block for block in stage if not args.cells or block.name in args.cells]
        if chosen:
            build(chosen, Path(args.out), jobs=args.jobs)
    return 0


def _cells(args) -> int:
    for generator in sweep.every_cell():
        print(generator.name)
    return 0


def _geometry(args) -> int:
    from . import geometry
    if args.sweep:
        if args.gds or args.fingers or args.ring or args.mim or args.stacked or args.pnp:
            print("terramp geometry: --sweep takes no files or check flags", file=sys.stderr)
            return 2
        status = 0
        for kind in ("fingers", "ring", "mim", "mim_stacked", "pnp"):
            paths = [str(Path(args.sweep) / f"{generator.name}.gds")
                     for generator in sweep.PRIMITIVES if kind in generator.checks]
            if paths:
                print(f"== {kind}: {len(paths)} cells", flush=True)
                status |= geometry.main(argparse.Namespace(
                    gds=paths, fingers=kind == "fingers", ring=kind == "ring",
                    mim=kind in ("mim", "mim_stacked"), stacked=kind == "mim_stacked",
                    pnp=kind == "pnp", tolerance_nm=args.tolerance_nm))
        return status
    if not args.gds:
        print("terramp geometry: give GDS files or --sweep FOLDER", file=sys.stderr)
        return 2
    return geometry.main(args)


def _post_resistor(args) -> int:
    from .measure import post_resistor
    return post_resistor()


def _post_pnp(args) -> int:
    from .measure import post_pnp
    return post_pnp()


def _post_pwm(args) -> int:
    from .measure import post_pwm
    return post_pwm()


def _post_bias(args) -> int:
    from .measure import post_bias
    return post_bias()


def _loop_check(args) -> int:
    from .measure import post_settle
    return post_settle(args.lock_log, args.settle_log)


def _tinf_check(args) -> int:
    from .measure import post_tinf
    return post_tinf(args.lock_log, args.startup_log)


def _lock_typical(args) -> int:
    from .measure import post_typical
    return post_typical(args.lock_log, args.out, None if args.check else args.named)


def _startup_worst(args) -> int:
    from .measure import post_startup_worst
    return post_startup_worst(args.logs)


def _figure(args) -> int:
    from .measure import MeasureError, read_figure
    try:
        print(f"{read_figure(Path(args.log).read_text(), args.name):.9g}")
    except (OSError, MeasureError) as error:
        print(f"terramp figure: {error}", file=sys.stderr)
        return 1
    return 0


def _nodesets(args) -> int:
    from . import nodesets
    return nodesets.main(args)


def _sizing(args) -> int:
    from . import sizing
    return sizing.main()


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="terramp")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="write GDS and SPICE of sweep instances")
    build.add_argument("cells", nargs="*", help="instance names (default: every instance)")
    build.add_argument("--out", default="build")
    build.add_argument("--jobs", type=int, default=2)
    build.add_argument("--ramp-load", type=float, default=None, metavar="FARAD",
                       help="RAMP load that ramp_trim balances (default: the sizing's 50 fF)")
    build.set_defaults(run=_build)

    blocks = commands.add_parser("blocks", help="write the GDS of block cells from their netlisted schematics")
    blocks.add_argument("cells", nargs="*", help="block names (default: every block)")
    blocks.add_argument("--out", default="build")
    blocks.add_argument("--jobs", type=int, default=2)
    blocks.set_defaults(run=_blocks)

    cells = commands.add_parser("cells", help="list the sweep instances")
    cells.set_defaults(run=_cells)

    geometry = commands.add_parser("geometry", help="check finger symmetry and guard rings in GDS files")
    geometry.add_argument("gds", nargs="*")
    geometry.add_argument("--sweep", metavar="FOLDER", help="check every sweep instance in FOLDER as its generator asks")
    geometry.add_argument("--fingers", action="store_true", help="pair every finger about the common centre")
    geometry.add_argument("--ring", action="store_true", help="require one closed guard ring")
    geometry.add_argument("--mim", action="store_true", help="centre every MiM group on the common centre")
    geometry.add_argument("--stacked", action="store_true",
                          help="with --mim, check both MiM layers (capm and capm2) of a stacked array")
    geometry.add_argument("--pnp", action="store_true", help="centre the eight pnp emitters on the single one")
    geometry.add_argument("--tolerance-nm", type=float, default=None)
    geometry.set_defaults(run=_geometry)

    post = commands.add_parser("post-resistor", help="value_error_pct of the resistor bench, run by signoff")
    post.set_defaults(run=_post_resistor)

    post = commands.add_parser("post-pnp", help="dvbe_error_mv of the pnp bench, run by signoff")
    post.set_defaults(run=_post_pnp)

    post = commands.add_parser("post-pwm", help="T2 and K of the pwm bench against equations 7 and 8, run by signoff")
    post.set_defaults(run=_post_pwm)

    post = commands.add_parser("post-bias", help="start time and output currents of the bias bench, run by signoff")
    post.set_defaults(run=_post_bias)

    check = commands.add_parser("loop-check", help="compare loop_factor with a 20-period settling run")
    check.add_argument("lock_log")
    check.add_argument("settle_log")
    check.set_defaults(run=_loop_check)

    check = commands.add_parser("tinf-check", help="fit the last ten ramp times of a startup run and compare Tinf "
                                "with the lock bench's ramp time")
    check.add_argument("lock_log")
    check.add_argument("startup_log")
    check.set_defaults(run=_tinf_check)

    typical = commands.add_parser("lock-typical", help="write the lock bench's typical start for mismatch samples "
                                  "from a tt lock run, or check the committed one against it")
    typical.add_argument("lock_log")
    typical.add_argument("--out", default="benches/lock_typical.inc")
    typical.add_argument("--named", default="a lock run at tt", help="words that name the run, for the header")
    typical.add_argument("--check", action="store_true")
    typical.set_defaults(run=_lock_typical)

    worst = commands.add_parser("startup-worst", help="print the longest lock time of startup logs of one case each")
    worst.add_argument("logs", nargs="+")
    worst.set_defaults(run=_startup_worst)

    single = commands.add_parser("figure", help="print the single value of a figure in an ngspice log")
    single.add_argument("log")
    single.add_argument("name")
    single.set_defaults(run=_figure)

    fitted = commands.add_parser("nodesets", help="fit the lock bench's nodesets to operating points of pwll")
    fitted.add_argument("--lock", default="benches/lock.sp")
    fitted.add_argument("--netlists", default="build/spice")
    fitted.add_argument("--out", default="benches/lock_nodesets.inc")
    fitted.add_argument("--work", default="build/nodesets")
    fitted.add_argument("--jobs", type=int, default=2)
    fitted.add_argument("--fresh", action="store_true", help="start from the hand nodesets only")
    fitted.set_defaults(run=_nodesets)

    table = commands.add_parser("sizing", help="print the PWLL sizing table")
    table.set_defaults(run=_sizing)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (LayoutError, MagicError, KeyError) as error:
        print(f"terramp: {error}", file=sys.stderr)
        return 1

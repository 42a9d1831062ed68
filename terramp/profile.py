# ngspice profile of the closed-loop benches

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# the statistics of `rusage all` that the profile reports
STATISTICS = {
    "Transient analysis time": "analysis_s",
    "Transient load time": "load_s",
    "Transient factor time": "factor_s",
    "Transient solve time": "solve_s",
    "Transient trunc time": "trunc_s",
    "Transient iterations": "iterations",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Circuit Equations": "equations",
}

RESISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_xhigh_po_(\d)p(\d+)\s+l=(\S+)\s*$", re.I)

# the lock monitor of the startup bench, from its first sampling source to its counter's load
MONITOR = re.compile(r"^Vsa mon_sa .*?^Rcnt mon_cnt 0 1e15$", re.S | re.M)


class ProfileError(Exception):
    pass


def statistics(log: str) -> dict[str, float]:
    """The last `rusage all` block of an ngspice log."""
    found: dict[str, float] = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        key = STATISTICS.get(name.strip().removesuffix(" (seconds)"))
        if key:
            try:
                found[key] = float(value)
            except ValueError:
                raise ProfileError(f"unparsed statistic: {line}") from None
    missing = set(STATISTICS.values()) - set(found)
    if missing:
        raise ProfileError(f"the log has no {', '.join(sorted(missing))}: no rusage all block")
    return found


def linear_resistors(cells: str) -> tuple[str, int]:
    """cells.spice with every res_xhigh_po segment a linear resistor of its typical value."""
    count = 0
    lines = []
    for line in cells.splitlines():
        match = RESISTOR.match(line.strip())
        if not match:
            lines.append(line)
            continue
        name, r0, r1, _, whole, fraction, length = match.groups()
        count += 1
        if r0 == r1:
            continue
        width = float(f"{whole}.{fraction}")
        weff = f"({width} - 0.056 + 2 * sw_polycd - 0.0672 * max(0.69 - {width}, 0))"
        body = f"sw_sky130_fd_pr__res_xhigh_po_rs * ({length} - 0.0592) / {weff}"
        head = f"188.2 / ({weff} + 1.41) * sw_poly_head_res"
        lines.append(f"R{name[1:]} {r0} {r1} {{{body} + 2 * {head}}}")
    return "\n".join(lines) + "\n", count


def control(deck: str, body: str) -> str:
    start = deck.index(".control")
    end = deck.index(".endc")
    return deck[:start] + ".control\nalterparam tdeg = $temp\n" + body + "rusage all\n" + deck[end:]


def figure(log: str, name: str) -> float:
    values = re.findall(rf"^{name} = (\S+)", log, re.M)
    if not values:
        raise ProfileError(f"the log has no {name}")
    return float(values[-1])


def lock_deck(folder: Path) -> str:
    """One locked period of the lock bench, from the Vcont that its search found."""
    deck = (folder / "run.sp").read_text()
    found = figure((folder / "run.log").read_text(), "vcont_v")
    return control(deck, f"let clock = @vclk[pulse]\nlet stop = clock[2] + clock[6] - 100n\n"
                          f"alterparam vstart = {found}\nreset\ntran 50n $&stop 0 2u\n")


def startup_deck(folder: Path, periods: int = 6) -> str:
    """The first periods of the start from above, preset as the bench presets it."""
    deck = (folder / "run.sp").read_text()
    return control(deck, "let vstart = @vlock[dc] + 0.2\nalterparam up = 1\nalterparam high = 0\n"
                         "alterparam ramping = 1\nalterparam vstart = $&vstart\nreset\n"
                         f"let clock = @vphase[pulse]\nlet tstop = {periods} * clock[6]\ntran 50n $&tstop 0 500n\n")


def pd_deck(folder: Path) -> str:
    deck = (folder / "run.sp").read_text()
    end = deck.rindex(".endc")
    return deck[:end] + "rusage all\n" + deck[end:]


def variants(name: str, deck: str, cells: str) -> dict[str, tuple[str, str]]:
    linear, count = linear_resistors(cells)
    if count == 0:
        raise ProfileError(f"{name}: cells.spice holds no res_xhigh_po segment")
    # the segments' inner nodes are gone in the linear variant, and with them their nodesets
    inner = re.compile(r"^\.nodeset v\(\S+\.x0\.t[12]\)=.*\n", re.M)
    found = {"base": (deck, cells), "linear": (inner.sub("", deck), linear)}
    if not re.search(r"^\.option .*\bklu\b", deck, re.M | re.I):
        found["klu"] = (deck.replace(".control", ".option klu\n.control", 1), cells)
    if name == "startup":
        if not MONITOR.search(deck):
            raise ProfileError("startup: the lock monitor's sources were not found")
        bare = MONITOR.sub("", deck)
        bare = re.sub(r"\+ v\(mon_pre\)=0 v\(mon_post\)=0 v\(mon_held\)=0 v\(mon_cnt\)=0\n", "", bare)
        found["no_monitor"] = (bare, cells)
    return found


def run(work: Path, deck: str, cells: str) -> dict[str, float]:
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(deck)
    (work / "cells.spice").write_text(cells)
    # the child's own rusage, because ngspice's timers read high on a loaded machine
    with open(work / "run.log", "w") as log:
        child = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                 env={"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"})
        _, status, usage = os.wait4(child.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise ProfileError(f"{work}: ngspice ended with {os.waitstatus_to_exitcode(status)}")
    found = statistics((work / "run.log").read_text())
    found["cpu_s"] = usage.ru_utime + usage.ru_stime
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m terramp.profile")
    parser.add_argument("--lock", required=True, help="run folder of the lock bench at tt")
    parser.add_argument("--startup", required=True, help="run folder of the startup bench at tt")
    parser.add_argument("--pd", required=True, help="run folder of the pd bench at tt")
    parser.add_argument("--out", default="build/profile")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        benches = {"lock": (Path(args.lock), lock_deck), "startup": (Path(args.startup), startup_deck),
                   "pd": (Path(args.pd), pd_deck)}
        jobs = []
        for name, (folder, make) in benches.items():
            cells = (folder / "cells.spice").read_text()
            for variant, (deck, netlist) in variants(name, make(folder), cells).items():
                jobs.append((name, variant, Path(args.out) / name / variant, deck, netlist))
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda job: run(job[2], job[3], job[4]), jobs))
    except (OSError, ProfileError, ValueError) as error:
        print(f"profile: {error}", file=sys.stderr)
        return 1

    print(f"{'bench':<8} {'variant':<11} {'cpu s':>7} {'analysis s':>10} {'load s':>8} {'factor s':>8} {'solve s':>8} "
          f"{'trunc s':>8} {'iterations':>10} {'accepted':>8} {'rejected':>8} {'equations':>9}")
    for (name, variant, *_), found in zip(jobs, results):
        print(f"{name:<8} {variant:<11} {found['cpu_s']:7.2f} {found['analysis_s']:10.2f} {found['load_s']:8.2f} "
              f"{found['factor_s']:8.2f} {found['solve_s']:8.2f} {found['trunc_s']:8.2f} "
              f"{found['iterations']:10.0f} {found['accepted']:8.0f} {found['rejected']:8.0f} "
              f"{found['equations']:9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

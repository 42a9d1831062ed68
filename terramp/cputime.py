# CPU time of CI's checks

from __future__ import annotations

import argparse
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")

# a fault copy of the project, made by signoff outside the build folder
FAULT_COPY = "/signoff-"


class CpuError(Exception):
    pass


def _stat(pid: int) -> tuple[int, int, float, float] | None:
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    fields = text.rsplit(")", 1)[1].split()
    return int(fields[1]), int(fields[19]), int(fields[11]) / TICK, int(fields[12]) / TICK


def _children(pid: int) -> list[int]:
    found = []
    try:
        tasks = os.listdir(f"/proc/{pid}/task")
    except OSError:
        return found
    for task in tasks:
        try:
            found += [int(child) for child in Path(f"/proc/{pid}/task/{task}/children").read_text().split()]
        except OSError:
            pass
    return found


def _describe(pid: int) -> tuple[str, list[str]]:
    try:
        cwd = os.readlink(f"/proc/{pid}/cwd")
        argv = Path(f"/proc/{pid}/cmdline").read_bytes().decode(errors="replace").split("\0")
    except OSError:
        return "", []
    return cwd, [word for word in argv if word]


def monitor(command: list[str], out: Path, interval: float = 0.02) -> int:
    """Run command, sample its process tree, and write the record of its CPU time to out."""
    if not Path("/proc/self/task").is_dir():
        raise CpuError("no /proc: the CPU time of a check cannot be read")
    start = time.monotonic()
    child = subprocess.Popen(command)
    seen: dict[tuple[int, int], dict] = {}
    status = None
    while status is None:
        # walk the tree from the command down, so that a sample costs a few reads
        stack = [child.pid]
        while stack:
            pid = stack.pop()
            stat = _stat(pid)
            if stat is None:
                continue
            ppid, started, user, system = stat
            key = (pid, started)
            if key not in seen:
                seen[key] = {"pid": pid, "ppid": ppid, "cwd": "", "argv": []}
            # a child seen between its fork and its chdir or exec still has its parent's folder
            # and command, so both are read again at every sample
            cwd, argv = _describe(pid)
            if argv:
                seen[key]["cwd"] = cwd
                seen[key]["argv"] = argv
            seen[key]["user_s"] = user
            seen[key]["sys_s"] = system
            stack += _children(pid)
        time.sleep(interval)
        pid, status, usage = os.wait4(child.pid, os.WNOHANG)
        if pid == 0:
            status = None
    wall = time.monotonic() - start
    code = os.waitstatus_to_exitcode(status)
    own = resource.getrusage(resource.RUSAGE_SELF)
    record = {
        "command": command,
        "exit": code,
        "wall_s": round(wall, 3),
        "user_s": round(usage.ru_utime, 3),
        "sys_s": round(usage.ru_stime, 3),
        "monitor_user_s": round(own.ru_utime, 3),
        "monitor_sys_s": round(own.ru_stime, 3),
        "interval_s": interval,
        "processes": list(seen.values()),
    }
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    return code


def load_record(path: Path) -> dict:
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CpuError(f"{path}: no CPU record can be read ({error})") from None
    for key in ("command", "exit", "wall_s", "user_s", "sys_s", "processes"):
        if key not in record:
            raise CpuError(f"{path}: the CPU record has no {key}")
    for key in ("wall_s", "user_s", "sys_s"):
        if not isinstance(record[key], (int, float)) or record[key] < 0:
            raise CpuError(f"{path}: {key} is not a time: {record[key]!r}")
    for process in record["processes"]:
        for key in ("cwd", "argv", "user_s", "sys_s"):
            if key not in process:
                raise CpuError(f"{path}: a process of the record has no {key}")
    return record


def load_report(path: Path) -> dict:
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
        name = report["name"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CpuError(f"{path}: no signoff report can be read ({error})") from None
    if not isinstance(checks, dict) or not checks:
        raise CpuError(f"{path}: the signoff report lists no checks")
    for check, body in checks.items():
        seconds = body.get("seconds") if isinstance(body, dict) else None
        if not isinstance(seconds, (int, float)) or seconds < 0:
            raise CpuError(f"{path}: check {check} has no wall time")
        if not isinstance(body.get("status"), str):
            raise CpuError(f"{path}: check {check} has no status")
    return {"name": name, "verdict": report.get("verdict", ""), "checks": checks}


def check_of(process: dict, name: str) -> str | None:
    """The signoff check that a process worked for, from its folder or command, or None."""
    cwd = process["cwd"]
    if FAULT_COPY in cwd:
        return "faults"
    if any(word.startswith("post-") for word in process["argv"][2:4]) and "terramp" in process["argv"]:
        return "spec"
    marker = f"/build/signoff/{name}/"
    if marker not in cwd:
        return None
    parts = cwd.split(marker, 1)[1].split("/")
    if parts[0] == "cells":
        # Magic's extraction and netgen for LVS run in the cell's folder, and the rc extraction
        # of pex in its rc folder
        return "pex" if len(parts) > 2 and parts[2] == "rc" else "lvs"
    return parts[0]


def _is_signoff(process: dict) -> bool:
    return any("signoff.cli" in word or word.endswith("bin/signoff") for word in process["argv"])


def attribute(record: dict, name: str) -> dict[str, list[float]]:
    """User and system seconds of each check, with signoff's own processes apart."""
    processes = record["processes"]
    by_pid = {process.get("pid"): process for process in processes}
    own = {id(process): check_of(process, name) for process in processes}

    # a process that no rule places takes its parent's check, or else the one check of its children
    children: dict[int, list[dict]] = {}
    for process in processes:
        children.setdefault(process.get("ppid"), []).append(process)

    def below(process: dict, depth: int = 0) -> set[str]:
        found = set()
        for child in children.get(process.get("pid"), []):
            check = own[id(child)]
            found |= {check} if check else (below(child, depth + 1) if depth < 64 else set())
        return found

    times: dict[str, list[float]] = {}
    for process in processes:
        check = own[id(process)]
        step = process
        for _ in range(64):
            if check is not None or step.get("ppid") not in by_pid:
                break
            step = by_pid[step["ppid"]]
            check = own[id(step)]
        if check is None and process.get("ppid") in by_pid and not _is_signoff(process):
            found = below(process)
            check = found.pop() if len(found) == 1 else "other"
        if check is None:
            check = "signoff"
        slot = times.setdefault(check, [0.0, 0.0])
        slot[0] += process["user_s"]
        slot[1] += process["sys_s"]
    seen_user = sum(user for user, _ in times.values())
    seen_sys = sum(system for _, system in times.values())
    times["missed"] = [max(record["user_s"] - seen_user, 0.0), max(record["sys_s"] - seen_sys, 0.0)]
    return times


def report(folder: Path, signoff: Path) -> list[str]:
    """Lines of the CPU table of every record in folder, with signoff's checks split out."""
    records = sorted(folder.glob("*.json"))
    if not records:
        raise CpuError(f"{folder}: no CPU record was written")
    lines = [f"{'check':<28} {'status':<8} {'wall s':>8} {'user s':>9} {'sys s':>8}"]
    for path in records:
        record = load_record(path)
        label = path.stem
        if not label.startswith("signoff-"):
            status = "ok" if record["exit"] == 0 else f"exit {record['exit']}"
            lines.append(f"{label:<28} {status:<8} {record['wall_s']:8.1f} {record['user_s']:9.1f} "
                         f"{record['sys_s']:8.1f}")
            continue
        name = label.removeprefix("signoff-")
        checks = load_report(signoff / name / "report.json")
        if checks["name"] != name:
            raise CpuError(f"{path}: the report in {signoff / name} is of {checks['name']}")
        times = attribute(record, name)
        unknown = set(times) - set(checks["checks"]) - {"signoff", "other", "missed"}
        if unknown:
            raise CpuError(f"{path}: processes worked in folders of no check: {', '.join(sorted(unknown))}")
        for check, body in checks["checks"].items():
            user, system = times.get(check, [0.0, 0.0])
            lines.append(f"{name + ' ' + check:<28} {body['status']:<8} {body['seconds']:8.1f} {user:9.1f} "
                         f"{system:8.1f}")
        for extra, words in (("signoff", "signoff itself"), ("other", "other processes"),
                             ("missed", "ended between samples")):
            user, system = times.get(extra, [0.0, 0.0])
            lines.append(f"{name + ' ' + words:<28} {'':<8} {'':>8} {user:9.1f} {system:8.1f}")
        lines.append(f"{name + ' whole run':<28} {checks['verdict'].lower():<8} {record['wall_s']:8.1f} "
                     f"{record['user_s']:9.1f} {record['sys_s']:8.1f}")
    return lines


def shell_total(pid: int) -> tuple[float, float]:
    """User and system seconds of a shell and every child it has reaped."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        user = (int(fields[11]) + int(fields[13])) / TICK
        system = (int(fields[12]) + int(fields[14])) / TICK
    except (OSError, IndexError, ValueError) as error:
        raise CpuError(f"no CPU time of process {pid} can be read ({error})") from None
    return user, system


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m terramp.cputime")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run a command and record the CPU time of its processes")
    run.add_argument("--out", required=True)
    run.add_argument("--interval", type=float, default=0.02)
    run.add_argument("argv", nargs=argparse.REMAINDER)
    table = commands.add_parser("report", help="print the wall and CPU time of every recorded check")
    table.add_argument("folder")
    table.add_argument("--signoff", default="build/signoff")
    table.add_argument("--shell", type=int, help="also print the total of this shell process")
    table.add_argument("--wall", type=float, help="the shell's wall seconds")
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            command = args.argv[1:] if args.argv[:1] == ["--"] else args.argv
            if not command:
                parser.error("run needs a command after --")
            return monitor(command, Path(args.out), args.interval)
        for line in report(Path(args.folder), Path(args.signoff)):
            print(line)
        if args.shell:
            user, system = shell_total(args.shell)
            wall = f"{args.wall:8.1f}" if args.wall is not None else f"{'':>8}"
            print(f"{'all of .ci/run':<28} {'':<8} {wall} {user:9.1f} {system:8.1f}")
    except CpuError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

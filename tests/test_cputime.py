# CPU time report of CI

import json
import sys
import textwrap
from pathlib import Path

import pytest

from terramp import cputime

# A stand-in for signoff: one child burns CPU in the spec check's folder and writes what it used,
# and the stand-in writes a report as signoff does.
STANDIN = textwrap.dedent("""
    import json, os, subprocess, sys, time
    root = sys.argv[1]
    spec = os.path.join(root, "build/signoff/standin/spec/burn/tt")
    os.makedirs(spec)
    burn = (
        "import os, sys, time\\n"
        "time.sleep(float(sys.argv[2]))\\n"
        "os.chdir(sys.argv[1])\\n"
        "start = time.process_time()\\n"
        "while time.process_time() - start < 1.5:\\n"
        "    sum(range(1000))\\n"
        "open('used', 'w').write(str(time.process_time()))\\n"
    )
    # the child starts in the project's root and moves to its run folder after a delay, as a
    # forked child does before its chdir and exec
    subprocess.run([sys.executable, "-c", burn, spec, sys.argv[2]], cwd=root, check=True)
    report = {"name": "standin", "verdict": "PASS",
              "checks": {"lock": {"status": "pass", "seconds": 0.1},
                         "spec": {"status": "pass", "seconds": 1.6}}}
    with open(os.path.join(root, "build/signoff/standin/report.json"), "w") as out:
        json.dump(report, out)
""")


def standin_run(tmp_path: Path, delay: float = 0.0) -> Path:
    script = tmp_path / "signoff_standin.py"
    script.write_text(STANDIN)
    records = tmp_path / "cpu"
    code = cputime.monitor([sys.executable, str(script), str(tmp_path), str(delay)],
                           records / "signoff-standin.json")
    assert code == 0
    return records


@pytest.mark.parametrize("delay", [0.0, 0.2])
def test_standin_check_is_printed_within_ten_percent(tmp_path, capsys, delay):
    records = standin_run(tmp_path, delay)
    used = float((tmp_path / "build/signoff/standin/spec/burn/tt/used").read_text())
    assert cputime.main(["report", str(records), "--signoff", str(tmp_path / "build/signoff")]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    spec = next(line for line in lines if line.startswith("standin spec"))
    user, system = (float(word) for word in spec.split()[-2:])
    assert abs(user + system - used) <= 0.1 * used


def test_report_without_wall_time_fails(tmp_path, capsys):
    records = standin_run(tmp_path)
    path = tmp_path / "build/signoff/standin/report.json"
    report = json.loads(path.read_text())
    del report["checks"]["spec"]["seconds"]
    path.write_text(json.dumps(report))
    assert cputime.main(["report", str(records), "--signoff", str(tmp_path / "build/signoff")]) == 1
    assert "spec has no wall time" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "{not json", json.dumps({"command": ["x"], "exit": 0, "wall_s": 1.0})])
def test_garbled_record_fails(tmp_path, capsys, text):
    (tmp_path / "pytest.json").write_text(text)
    assert cputime.main(["report", str(tmp_path)]) == 1
    assert "cputime:" in capsys.readouterr().err


def test_negative_time_fails(tmp_path):
    record = {"command": ["x"], "exit": 0, "wall_s": 1.0, "user_s": -0.1, "sys_s": 0.0, "processes": []}
    (tmp_path / "pytest.json").write_text(json.dumps(record))
    assert cputime.main(["report", str(tmp_path)]) == 1


def test_no_records_fails(tmp_path):
    assert cputime.main(["report", str(tmp_path / "none")]) == 1


def test_missing_signoff_report_fails(tmp_path):
    record = {"command": ["signoff"], "exit": 0, "wall_s": 1.0, "user_s": 0.5, "sys_s": 0.1, "processes": []}
    (tmp_path / "signoff-standin.json").write_text(json.dumps(record))
    assert cputime.main(["report", str(tmp_path), "--signoff", str(tmp_path / "build/signoff")]) == 1


def test_folder_of_no_check_fails(tmp_path, capsys):
    records = standin_run(tmp_path)
    path = records / "signoff-standin.json"
    record = json.loads(path.read_text())
    for process in record["processes"]:
        process["cwd"] = process["cwd"].replace("/spec/", "/lint/")
    path.write_text(json.dumps(record))
    assert cputime.main(["report", str(records), "--signoff", str(tmp_path / "build/signoff")]) == 1
    assert "lint" in capsys.readouterr().err


def test_folders_name_their_checks():
    def check(cwd, argv=("ngspice",)):
        return cputime.check_of({"cwd": cwd, "argv": list(argv)}, "pwll")
    assert check("/w/build/signoff/pwll/cells/pump") == "lvs"
    assert check("/w/build/signoff/pwll/cells/pump/rc") == "pex"
    assert check("/w/build/signoff/pwll/drc") == "drc"
    assert check("/w/build/signoff/pwll/spec/lock/tt") == "spec"
    assert check("/var/tmp/signoff-abc123/main/build/magic/pump") == "faults"
    assert check("/w", (".venv/bin/python", "-m", "terramp", "post-pwm")) == "spec"
    assert check("/w/build/signoff/primitives/spec/mim/tt") is None
    assert check("/w") is None


def test_shell_total_of_a_missing_process_fails(tmp_path):
    record = {"command": ["x"], "exit": 0, "wall_s": 1.0, "user_s": 0.1, "sys_s": 0.0, "processes": []}
    (tmp_path / "pytest.json").write_text(json.dumps(record))
    assert cputime.main(["report", str(tmp_path), "--shell", "999999999"]) == 1

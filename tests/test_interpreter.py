import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")
MESSAGE = ("*** no Python 3.11 or 3.12 with the venv module was found "
           "(hdl21 7.0.0 accepts 3.7 to 3.12 and ilka 3.11 and newer); "
           "run make PYTHON=/path/to/python.  Stop.")

# what each fake interpreter does when the Makefile asks for its version
ANSWERS = {
    "3.10": "echo 3.10",
    "3.11": "echo 3.11",
    "3.12": "echo 3.12",
    "3.13": "echo 3.13",
    "garbled": "echo 3.l2",
    "no venv": "case \"$*\" in *ensurepip*) echo 'No module named ensurepip' >&2; exit 1;; esac; echo 3.12",
    "shim": "echo 'pyenv: python3.12: command not found' >&2; exit 127",
}


def fakes(folder, interpreters):
    folder.mkdir(exist_ok=True)
    for name, answer in interpreters.items():
        path = folder / name
        path.write_text(f"#!/bin/sh\n{ANSWERS[answer]}\n")
        path.chmod(0o755)
    return folder


def dry_run(tmp_path, interpreters, *arguments, python=None):
    # make -n -B prints the recipes of both environments without running them
    env = {"PATH": str(fakes(tmp_path / "bin", interpreters))}
    if python is not None:
        env["PYTHON"] = python
    return subprocess.run([MAKE, "-n", "-B", "-f", "Makefile", *arguments, ".venv/ready", ".venv-hdl21/ready"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def chosen(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    first = {line.split(" -m venv ")[1]: line.split(" -m venv ")[0] for line in lines if " -m venv " in line}
    assert set(first) == {".venv", ".venv-hdl21"}, result.stdout
    assert first[".venv"] == first[".venv-hdl21"]
    return first[".venv-hdl21"]


@pytest.mark.parametrize("interpreters", [
    {"python3": "3.13", "python3.13": "3.13"},
    {"python3": "garbled"},
    {"python3.12": "garbled", "python3.11": "garbled", "python3": "3.13"},
    {"python3.12": "shim", "python3.11": "no venv", "python3": "3.10"},
], ids=["only 3.13", "garbled", "garbled and 3.13", "shim, no venv, 3.10"])
def test_no_interpreter_fits(tmp_path, interpreters):
    result = dry_run(tmp_path, interpreters)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].endswith(MESSAGE)


@pytest.mark.parametrize("interpreters, expected", [
    ({"python3.11": "3.11", "python3": "3.13", "python3.13": "3.13"}, "python3.11"),
    ({"python3.12": "garbled", "python3.11": "3.11", "python3": "3.13"}, "python3.11"),
    ({"python3.12": "shim", "python3.11": "3.11", "python3": "3.11"}, "python3.11"),
    ({"python3.12": "no venv", "python3.11": "3.11"}, "python3.11"),
    ({"python3.12": "3.12", "python3.11": "3.11", "python3": "3.11"}, "python3.12"),
    ({"python3": "3.12"}, "python3"),
    ({"python3.11": "3.13", "python3": "3.11"}, "python3"),
], ids=["3.11", "garbled 3.12", "shim 3.12", "3.12 without venv", "3.12 first", "python3 3.12", "python3 3.11"])
def test_chosen(tmp_path, interpreters, expected):
    assert chosen(dry_run(tmp_path, interpreters)) == expected


@pytest.mark.parametrize("where", ["command line", "environment"])
@pytest.mark.parametrize("interpreters", [
    {"python3.11": "3.11", "python3": "3.11"},
    {"python3": "3.13"},
], ids=["3.11 on PATH", "only 3.13 on PATH"])
def test_python_overrides(tmp_path, interpreters, where):
    own = fakes(tmp_path / "own", {"python": "3.13"}) / "python"
    if where == "command line":
        result = dry_run(tmp_path, interpreters, f"PYTHON={own}")
    else:
        result = dry_run(tmp_path, interpreters, python=str(own))
    assert chosen(result) == str(own)

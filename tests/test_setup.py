import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# stand-in interpreter: imports succeed only once the marker file exists, and a pip call
# is logged and creates the marker when PIP_WORKS is set
STAND_IN = """#!/bin/sh
folder=$(dirname "$0")
if [ "$1" = "-c" ]; then
    test -e "$folder/installed"
    exit $?
fi
if [ "$1" = "-m" ] && [ "$2" = "pip" ]; then
    echo "$@" >> "$folder/pip.log"
    if [ -n "$PIP_WORKS" ]; then
        touch "$folder/installed"
        exit 0
    fi
    exit 1
fi
exit 2
"""


def run_setup(folder, installed, pip_works):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    python = folder / "python"
    python.write_text(STAND_IN)
    python.chmod(0o755)
    if installed:
        (folder / "installed").touch()
    env = dict(os.environ)
    env.pop("PIP_WORKS", None)
    if pip_works:
        env["PIP_WORKS"] = "1"
    result = subprocess.run(["make", "-s", "setup", f"PYTHON={python}"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    log = folder / "pip.log"
    return result.returncode, log.read_text() if log.exists() else ""


def test_setup_installs_when_an_import_fails(tmp_path):
    code, pip = run_setup(tmp_path, installed=False, pip_works=True)
    assert code == 0
    assert "install" in pip
    assert all(name in pip.split() for name in ("numpy", "pytest", "matplotlib"))


def test_setup_skips_pip_when_everything_imports(tmp_path):
    code, pip = run_setup(tmp_path, installed=True, pip_works=True)
    assert code == 0
    assert pip == ""


def test_setup_stops_when_the_install_fails(tmp_path):
    code, pip = run_setup(tmp_path, installed=False, pip_works=False)
    assert code != 0
    assert "matplotlib" in pip

"""The Makefile's virtual environment, on a scratch copy of the Makefile and without the network."""

import os
import shutil
import subprocess
import textwrap

import pytest

from serac import params

PIP = "-m pip install"
# what the outer make exports, and its jobserver, must not leak into the make under test
OUTER = ("VIRTUAL_ENV", "MAKEFLAGS", "MAKELEVEL", "MFLAGS")


@pytest.fixture
def tree(tmp_path):
    folder = tmp_path / "tree"
    folder.mkdir()
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(os.path.join(params.ROOT, name), folder / name)
    return folder


def fake_environment(folder):
    (folder / "bin").mkdir(parents=True)
    (folder / "pyvenv.cfg").write_text("home = /usr/bin\n")
    (folder / "bin" / "python3").symlink_to(shutil.which("python3") or "/usr/bin/python3")
    return folder


def make(tree, *arguments, **variables):
    environment = {key: value for key, value in os.environ.items() if key not in OUTER} | variables
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=tree, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)


def test_fresh_tree_creates_build_venv(tree):
    run = make(tree, "-n", "build/.python-deps")
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert lines[0] == "python3 -m venv build/venv || { rm -rf build/venv; exit 1; }"
    assert lines[1].startswith(f"{tree}/build/venv/bin/python3 {PIP} ")
    assert "numpy scipy jinja2 pytest 'klayout>=0.30,<0.31'" in lines[1]
    assert not (tree / "build").exists()


def test_active_environment_is_used_and_none_created(tree, tmp_path):
    active = fake_environment(tmp_path / "active")
    run = make(tree, "-n", "build/.python-deps", "build/.plot-deps", VIRTUAL_ENV=str(active))
    assert run.returncode == 0, run.stdout + run.stderr
    assert "-m venv" not in run.stdout
    installs = [line for line in run.stdout.splitlines() if PIP in line]
    assert len(installs) == 2
    assert all(line.startswith(f"{active}/bin/python3 {PIP} ") for line in installs)
    assert installs[1].endswith(" matplotlib")


def test_install_mark_follows_pyproject(tree, tmp_path):
    active = fake_environment(tmp_path / "active")
    mark = active / ".serac-python-deps"
    mark.touch()
    os.utime(tree / "pyproject.toml", (1000, 1000))
    os.utime(mark, (1001, 1001))
    run = make(tree, "-n", "build/.python-deps", VIRTUAL_ENV=str(active))
    assert run.returncode == 0, run.stdout + run.stderr
    assert PIP not in run.stdout

    # one second newer than the mark installs again
    os.utime(tree / "pyproject.toml", (1002, 1002))
    run = make(tree, "-n", "build/.python-deps", VIRTUAL_ENV=str(active))
    assert run.returncode == 0, run.stdout + run.stderr
    assert f"{active}/bin/python3 {PIP} " in run.stdout


def test_recipes_find_the_environment_first_on_path(tree):
    # the sign-off's post scripts run a bare python3, and its fault copies run make again
    show = textwrap.dedent("""\
        show:
        \t@echo "$$VIRTUAL_ENV"
        \t@echo "$${PATH%%:*}"
        \t@echo "$$PATH" | tr : '\\n' | grep -c -x "$$VIRTUAL_ENV/bin"
        """)
    (tree / "show.mk").write_text(show)
    venv = f"{tree}/build/venv"
    for variables in ({}, {"VIRTUAL_ENV": venv, "PATH": f"{venv}/bin:{os.environ['PATH']}"}):
        run = make(tree, "-f", "Makefile", "-f", "show.mk", "show", **variables)
        assert run.returncode == 0, run.stdout + run.stderr
        assert run.stdout.splitlines() == [venv, f"{venv}/bin", "1"]


def test_missing_active_environment_fails(tree, tmp_path):
    gone = tmp_path / "gone"
    run = make(tree, "-n", "build/.python-deps", VIRTUAL_ENV=str(gone))
    assert run.returncode != 0
    assert f"{gone}/pyvenv.cfg" in run.stderr
    assert not gone.exists() and not (tree / "build").exists()


def test_half_made_venv_is_removed(tree, tmp_path):
    # a python3 without ensurepip leaves pyvenv.cfg behind and exits 1, as Debian's does
    base = tmp_path / "base"
    base.mkdir()
    (base / "python3").write_text(f'#!/bin/sh\necho "$@" > {base}/called\nmkdir -p "$3/bin" && touch "$3/pyvenv.cfg"\n'
                                  'echo "ensurepip is not available" >&2\nexit 1\n')
    (base / "python3").chmod(0o755)
    run = make(tree, "build/.python-deps", PATH=f"{base}:/usr/bin:/bin")
    assert run.returncode != 0
    assert (base / "called").read_text() == "-m venv build/venv\n"
    assert "ensurepip is not available" in run.stderr
    assert not (tree / "build" / "venv").exists()

"""Loading the kit's PCell library in a private temporary folder, and builds that run at once."""

import hashlib
import os
import subprocess
import sys

import pytest

from serac import params

LOAD = "from serac import pcells; pcells.load(); print(pcells.LIBRARY, 'loaded')"
BUILDS_AT_ONCE = 4
ROUNDS = 2


def run_python(code, temp_folder, cwd=params.ROOT):
    environment = dict(os.environ, TMPDIR=str(temp_folder), PYTHONPATH=params.ROOT)
    return subprocess.run([sys.executable, "-c", code], cwd=cwd, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_load_survives_a_blocked_shared_name(tmp_path):
    # The kit writes bondpad_code_pre.py straight into the temp folder; a directory of that
    # name makes the shared-name import fail every time, and a private folder never sees it.
    (tmp_path / "bondpad_code_pre.py").mkdir()
    run = run_python(LOAD, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "SG13_dev loaded" in run.stdout


def test_load_leaves_the_temp_folder_as_it_found_it(tmp_path):
    (tmp_path / "kept").write_text("not ours\n")
    run = run_python(LOAD, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert sorted(os.listdir(tmp_path)) == ["kept"]


def test_failed_load_still_removes_its_folder(tmp_path):
    # a kit folder without the PCell package fails at import, after the private folder exists
    kit = tmp_path / "kit" / "nokit" / "libs.tech" / "klayout" / "python"
    kit.mkdir(parents=True)
    temp = tmp_path / "temp"
    temp.mkdir()
    code = ("import os; os.environ['PDK_ROOT'] = %r\n"
            "from serac import pcells\n"
            "try:\n    pcells.load('nokit')\nexcept ImportError as error:\n    print('refused', error)\n"
            % str(tmp_path / "kit"))
    run = run_python(code, temp)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "refused" in run.stdout
    assert os.listdir(temp) == []


def test_load_without_pdk_root_fails_and_leaves_nothing(tmp_path):
    code = ("import os; os.environ.pop('PDK_ROOT', None)\n"
            "from serac import pcells\n"
            "try:\n    pcells.load()\nexcept pcells.KitError as error:\n    print('refused', error)\n")
    run = run_python(code, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "refused PDK_ROOT is not set" in run.stdout
    assert os.listdir(tmp_path) == []


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


@pytest.mark.parametrize("round_", range(ROUNDS))
def test_builds_at_once_all_succeed_with_identical_gds(tmp_path, round_):
    # one shared temp folder, as on a machine where nothing sets TMPDIR per build
    temp = tmp_path / "temp"
    temp.mkdir()
    environment = dict(os.environ, TMPDIR=str(temp), PYTHONPATH=params.ROOT)
    outputs = [tmp_path / f"build{index}" for index in range(BUILDS_AT_ONCE)]
    processes = [subprocess.Popen([sys.executable, "-m", "serac.build", "--gds", str(out / "gds"),
                                   "--netlists", str(out / "netlists")],
                                  cwd=params.ROOT, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                 for out in outputs]
    logs = [process.communicate()[0] for process in processes]
    for process, log in zip(processes, logs):
        assert process.returncode == 0, log

    first = sorted(path.name for path in (outputs[0] / "gds").glob("*.gds"))
    assert first, "the build wrote no GDS"
    for out in outputs[1:]:
        assert sorted(path.name for path in (out / "gds").glob("*.gds")) == first
        for name in first:
            assert digest(out / "gds" / name) == digest(outputs[0] / "gds" / name), name
    assert os.listdir(temp) == []

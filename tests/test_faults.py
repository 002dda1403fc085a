import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = {
    "enc_two_sided.patch": "tests/test_enc.py::test_analytic_white_noise",
    "weighting_swapped_slopes.patch": "tests/test_weighting.py::test_analytic_triangle",
}
ANALYTIC = ["tests/test_enc.py", "tests/test_weighting.py"]


def copy_package(folder):
    shutil.copytree(ROOT / "ottava", folder / "ottava",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests").mkdir()
    for name in ANALYTIC:
        shutil.copy(ROOT / name, folder / name)
    shutil.copy(ROOT / "conftest.py", folder)
    shutil.copy(ROOT / "pyproject.toml", folder)


def analytic_tests(folder):
    environment = dict(os.environ, PYTHONPATH=str(folder), PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider", "-k", "analytic",
         *ANALYTIC], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)


def test_unpatched_copy_passes(tmp_path):
    # The harness itself, so a fault's failure below means the fault
    copy_package(tmp_path)
    run = analytic_tests(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    probe = subprocess.run(
        [sys.executable, "-c", "import ottava; print(ottava.__file__)"], cwd=tmp_path,
        env=dict(os.environ, PYTHONPATH=str(tmp_path)), capture_output=True, text=True)
    assert Path(probe.stdout.strip()).resolve().is_relative_to(tmp_path.resolve())


@pytest.mark.parametrize("patch, caught_by", FAULTS.items())
def test_planted_fault_is_caught(tmp_path, patch, caught_by):
    text = (ROOT / "tests" / "faults" / patch).read_text()
    assert text.lower().startswith("deliberate test bug")
    copy_package(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i",
                              str(ROOT / "tests" / "faults" / patch)],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    run = analytic_tests(tmp_path)
    # 1 is failed tests; import or collection errors would give another code
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"FAILED {caught_by}" in run.stdout

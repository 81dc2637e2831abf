# ==============================================================================
# test_fault_late_setup.py      Planted late-end fault against the search test
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "late-setup.patch"
PARTS = ("strobewave", "tests", "decks", "pyproject.toml")


def copy_project(target):
    for part in PARTS:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, target / part,
                            ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
        else:
            shutil.copy(source, target / part)
    return target


def run(folder, *command):
    return subprocess.run([sys.executable, *command], cwd=folder, capture_output=True, text=True,
                          check=False)


def search_test(folder):
    return run(folder, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_search.py")


@pytest.fixture
def copies(tmp_path):
    found = []
    for name in ("clean", "planted"):
        folder = (tmp_path / name).resolve()
        folder.mkdir()
        found.append(copy_project(folder))
    return found


def test_patch_is_marked():
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")


def test_copy_imports_its_own_package(copies):
    clean, _ = copies
    done = run(clean, "-c", "import strobewave; print(strobewave.__file__)")
    assert done.returncode == 0, done.stderr
    assert Path(done.stdout.strip()).resolve().is_relative_to(clean)


def test_search_test_catches_late_end(copies):
    clean, planted = copies
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(PATCH)], cwd=planted,
                             capture_output=True, text=True, check=False)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "return self.fail" in (planted / "strobewave" / "measure" / "search.py").read_text()

    passed = search_test(clean)
    assert passed.returncode == 0, passed.stdout[-2000:]
    failed = search_test(planted)
    assert failed.returncode == 1, failed.stdout[-2000:]
    assert "failed" in failed.stdout.splitlines()[-1]
    assert "search.result" in failed.stdout

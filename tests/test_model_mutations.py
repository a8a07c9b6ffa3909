import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MUTATIONS = sorted((ROOT / "tests" / "mutations").glob("*.patch"))

# mutations that no test of the model catches yet, each with its reason; they stay listed and run
MISSES = {}


def test_every_mutation_is_there():
    assert len(MUTATIONS) >= 6


@pytest.mark.parametrize("patch", MUTATIONS, ids=lambda path: path.stem)
def test_model_tests_catch_the_mutation(patch, tmp_path):
    if patch.stem in MISSES:
        pytest.xfail(MISSES[patch.stem])
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "model", copy / "model", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests", copy / "tests", ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_model.py"],
                          cwd=copy, capture_output=True, text=True, timeout=600)
    failed = re.findall(r"^FAILED tests/test_model\.py::(\w+)", done.stdout, re.M)
    print(f"{patch.stem}: caught by {', '.join(failed) or 'no test'}")
    assert done.returncode == 1 and failed, done.stdout[-2000:]

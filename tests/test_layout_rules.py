import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "layout_rules.py"
CASES = ROOT / "tests" / "cases" / "layout_cases.py"


def python_with_klayout():
    try:
        import klayout.db  # noqa: F401
        return sys.executable
    except ImportError:
        pass
    candidate = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    return candidate


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_cases")
    python = python_with_klayout()
    done = subprocess.run([python, str(CASES), str(folder)], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.skip(f"no klayout module: {done.stderr.strip()}")
    return python, folder


def run(cases, name):
    python, folder = cases
    return subprocess.run([python, str(SCRIPT), str(folder / f"{name}.gds")],
                          capture_output=True, text=True)


def row(output, rule, text):
    for line in output.splitlines():
        if line.startswith(f"| {rule} |") and text in line:
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row {rule} {text} in\n{output}")


def test_tie_25_um_away_reads_25_and_fails(cases):
    done = run(cases, "tie_far")
    assert done.returncode == 1
    value = row(done.stdout, "LU.b", "tie")[2]
    assert value.endswith("(violated)")
    assert float(value.split()[0]) == pytest.approx(25.0, abs=0.05)


def test_narrow_space_beside_wide_metal1_fails(cases):
    done = run(cases, "narrow_space")
    assert done.returncode == 1
    value = row(done.stdout, "Metal1", "wider than 0.3")[2]
    assert value.endswith("(violated)")
    assert float(value.split()[0]) == pytest.approx(0.21, abs=0.001)


def test_clean_layout_passes_with_its_figures(cases):
    done = run(cases, "clean")
    assert done.returncode == 0, done.stdout + done.stderr
    assert float(row(done.stdout, "LU.b", "tie")[2]) == pytest.approx(5.0, abs=0.05)
    assert float(row(done.stdout, "Metal1", "wider than 0.3")[2]) == pytest.approx(0.3, abs=0.001)
    assert float(row(done.stdout, "Metal2", "wider than 0.39")[2]) == pytest.approx(0.25, abs=0.001)


@pytest.mark.parametrize("name", ["empty", "unreadable"])
def test_empty_or_unreadable_file_fails(cases, name):
    done = run(cases, name)
    assert done.returncode == 2
    assert name in done.stderr


def test_missing_file_fails(cases):
    done = run(cases, "absent")
    assert done.returncode != 0

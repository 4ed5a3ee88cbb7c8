import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "write_trip_known"
sys.path.insert(0, str(ROOT / "measure"))

from write_trip import trip_voltage  # noqa: E402


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "measure/write_trip.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def sweep(trip, supply=1.8, points=1801):
    bl = np.linspace(supply, 0, points)
    q = np.where(bl > trip, supply, 0.0)
    return bl, q, supply - q


# crossings

def test_step_flip():
    bl, q, qb = sweep(0.45)
    assert trip_voltage(bl, q, qb) == pytest.approx(450, abs=1)


def test_interpolated_crossing():
    bl = [1.8, 0.7, 0.6, 0.0]
    assert trip_voltage(bl, [1.8, 1.5, 0.3, 0.0], [0.0, 0.3, 1.5, 1.8]) == pytest.approx(650, abs=0.01)


def test_first_falling_crossing_counts():
    # q returns high later in the sweep, which must not move the trip
    bl = [1.8, 0.9, 0.8, 0.4, 0.3, 0.0]
    q = [1.8, 1.8, 0.0, 0.0, 1.8, 1.8]
    assert trip_voltage(bl, q, 1.8 - np.array(q)) == pytest.approx(850, abs=0.01)


# undefined trips

def test_never_flips_fails():
    bl, q, qb = sweep(-1.0)
    with pytest.raises(ValueError):
        trip_voltage(bl, q, qb)


def test_starting_low_fails():
    bl, q, qb = sweep(0.45)
    with pytest.raises(ValueError):
        trip_voltage(bl, qb, q)


# whole script on files

def test_script_prints_trip():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "trip_mv"
    assert float(value) == pytest.approx(650, abs=0.01)


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text[: len(text) - 30],
    lambda text: "".join(text.splitlines(keepends=True)[:5]),
    lambda text: text.replace("7.0000000000e-01", "7.0000OOOOOOe-01", 1),
    lambda text: text.replace("v(bl)", "v(blb)"),
], ids=["empty", "truncated line", "truncated before the flip", "garbled number", "wrong column"])
def test_bad_file_fails(tmp_path, edit):
    (tmp_path / "write_trip.txt").write_text(edit((CASE / "write_trip.txt").read_text()))
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "write_trip:" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "snm_unequal"
sys.path.insert(0, str(ROOT / "measure"))

from snm import read_snm  # noqa: E402


def step(threshold, supply=1.8):
    return np.array([[0, supply], [threshold, supply], [threshold, 0], [supply, 0]])


def ramp(low, high, supply=1.0, points=1001):
    inputs = np.linspace(0, supply, points)
    return np.column_stack([inputs, supply * np.clip((high - inputs) / (high - low), 0, 1)])


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "measure/snm.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# ideal steps

def test_symmetric_steps():
    assert read_snm(step(0.9), step(0.9)) == pytest.approx(900, abs=0.01)


@pytest.mark.parametrize("q_threshold, qb_threshold", [(0.6, 0.9), (1.2, 0.9), (0.9, 0.6), (0.9, 1.2)])
def test_smaller_lobe_in_either_place(q_threshold, qb_threshold):
    # the lobes are 0.9 V and 0.6 V wide, in both orders
    assert read_snm(step(q_threshold), step(qb_threshold)) == pytest.approx(600, abs=0.01)


# finite gain

def test_sloped_inverters():
    # a square wider than 0.4 V would leave the flat rail of one curve for the steep slope of the other
    assert read_snm(ramp(0.4, 0.6), ramp(0.4, 0.6)) == pytest.approx(400, abs=1)


def test_skewed_inverter_widens_one_lobe():
    # the upper lobe limits at 0.5 + s = (0.6 - s) / 0.3, and the lower lobe is near 0.41 V
    assert read_snm(ramp(0.45, 0.5), ramp(0.3, 0.6)) == pytest.approx(1000 * 1.5 / (13 / 3), abs=1)
    assert read_snm(ramp(0.3, 0.6), ramp(0.45, 0.5)) == pytest.approx(1000 * 1.5 / (13 / 3), abs=1)


# undefined margins

def test_single_crossing_fails():
    # q never falls below the other threshold, so the only crossing is one stable point
    supply = np.linspace(0, 1, 101)
    shallow = np.column_stack([supply, 0.6 - 0.05 * supply])
    with pytest.raises(ValueError):
        read_snm(shallow, step(0.5, 1.0))


def test_same_curve_twice_fails():
    curve = ramp(0.4, 0.6)
    with pytest.raises(ValueError):
        read_snm(curve[:, ::-1], curve)


# whole script on files

def test_script_prints_smaller_lobe():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "read_snm_mv"
    assert float(value) == pytest.approx(600, abs=2)


def copy_case(folder, edit):
    for path in CASE.iterdir():
        text = path.read_text()
        (folder / path.name).write_text(edit(text) if path.name == "snm_qb_forced.txt" else text)
    return folder


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text[: len(text) - 30],
    lambda text: "".join(text.splitlines(keepends=True)[:4]),
    lambda text: text.replace("1.8000000000e+00", "1.8O00000000e+00", 1),
    lambda text: text.replace("v(xdut.q) ", "v(xdut.x) "),
    lambda text: text.replace("3.0000000000e-01", "nan", 1),
], ids=["empty", "truncated line", "truncated sweep", "garbled number", "wrong column", "not a number"])
def test_bad_file_fails(tmp_path, edit):
    result = run(copy_case(tmp_path, edit))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "snm:" in result.stderr


def test_missing_file_fails(tmp_path):
    (tmp_path / "snm_q_forced.txt").write_text((CASE / "snm_q_forced.txt").read_text())
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""

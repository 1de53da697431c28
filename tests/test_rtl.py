import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def bench(target, build, rtl=ROOT / "rtl"):
    return subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT / "tb"), target,
                           f"BUILD={build}", f"RTL_DIR={rtl}"],
                          capture_output=True, text=True, timeout=600)


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, re.M)}


def faulty_copy(tmp_path, name):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / f"{name}.patch")],
                           cwd=tmp_path, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    return tmp_path / "rtl"


def test_reset_bench_finds_no_unknown_output(tmp_path):
    run = bench("reset", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    found = figures(run.stdout)
    assert found == {"unknown_outputs": 0, "output_bits": 1427}


def test_reset_bench_counts_a_register_left_without_reset(tmp_path):
    run = bench("reset", tmp_path / "build", faulty_copy(tmp_path, "gray_without_reset"))
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures(run.stdout)["unknown_outputs"] == 64


def test_reset_bench_fails_without_its_sources(tmp_path):
    run = bench("reset", tmp_path, tmp_path / "missing")
    assert run.returncode != 0
    assert "unknown_outputs" not in run.stdout


@pytest.mark.parametrize("unit", ["pd", "vote", "phase_counter", "prbs7", "search"])
def test_unit_bench_passes(tmp_path, unit):
    run = bench(f"unit-{unit}", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    found = figures(run.stdout)
    assert found["failures"] == 0
    assert found["cases"] > 0


@pytest.mark.parametrize("fault, unit", [("swapped_early_late", "pd"), ("marker_shifted", "prbs7"),
                                         ("search_start_ignored", "search")])
def test_unit_bench_catches_a_planted_fault(tmp_path, fault, unit):
    run = bench(f"unit-{unit}", tmp_path / "build", faulty_copy(tmp_path, fault))
    assert run.returncode != 0
    assert figures(run.stdout)["failures"] > 0

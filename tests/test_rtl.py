import re
import shutil
import subprocess
import sys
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


def test_ladder_code_matches_the_benches(tmp_path):
    sys.path.insert(0, str(ROOT / "scripts"))
    import ladder_code
    bench_text = """module ladder_tb;
  import letnull_pkg::*;
  initial begin
    for (int code = 0; code < 256; code++) $display("code %0d %0d", code, ladder_code(8'(code)));
    $finish(0);
  end
endmodule
"""
    (tmp_path / "ladder_tb.sv").write_text(bench_text)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "ladder.vvp"), str(ROOT / "rtl" / "letnull_pkg.sv"),
                            str(tmp_path / "ladder_tb.sv")], capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "ladder.vvp")], capture_output=True, text=True, timeout=120)
    rows = [[int(item) for item in line.split()[1:]] for line in run.stdout.splitlines() if line.startswith("code ")]
    assert [row[0] for row in rows] == list(range(256))
    for code, ladder in rows:
        magnitude = code & 127
        signed = str(magnitude) if code & 128 else f"-{magnitude}"
        assert ladder == ladder_code.ladder_code(signed), f"sign and magnitude {code:08b}"

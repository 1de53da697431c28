import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
NOMINAL = ROOT / "tests" / "cases" / "model" / "nominal.json"
sys.path.insert(0, str(ROOT / "scripts"))

import characterise as ch  # noqa: E402

TRIM_CODES = (-48, -32, -16)   # within the integrator's reach with the range off centre too


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def project_copy(folder, parts, fault=None):
    for part in parts:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, folder / part)
        else:
            (folder / part).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, folder / part)
    if fault:
        done = subprocess.run(["patch", "-p1", "-s", "--batch", "-i", str(FAULTS / f"{fault}.patch")],
                              cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return folder


def require_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


# CHANNEL

def channel_loss(root):
    require_ngspice()
    # signoff sets the corner's temperature; tt is 25 C and ngspice would otherwise run at 27 C
    deck = (root / "benches" / "channel.sp").read_text().replace(".control", ".temp 25\n.control", 1)
    (root / "benches" / "tt.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "tt.sp"], cwd=root / "benches", capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = re.findall(r"^loss_db = (\S+)$", run.stdout, re.M)
    assert len(found) == 1, run.stdout[-2000:]
    return float(found[0])


@pytest.mark.parametrize("fault, low, high", [(None, 1.9, 2.1), ("trace_resistance_per_mm", 5.0, 6.0)])
def test_trace_fault_moves_the_channel_loss(tmp_path, fault, low, high):
    root = project_copy(tmp_path, ["channel", "benches/channel.sp"], fault)
    assert low <= channel_loss(root) <= high


# TRIM DAC PULL-UP

def trim_table(root):
    """The characterisation's threshold table of half A from three codes measured on the copy at
    tt, the other codes filled from the line through them."""
    require_ngspice()
    codes = ",".join(str(code) for code in TRIM_CODES)
    run = subprocess.run([sys.executable, "scripts/thresholds.py", "tt", f"--codes={codes}", "--jobs", "1",
                          "--dir", str(root / "build" / "thresholds")],
                         cwd=root, capture_output=True, text=True, timeout=1800)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = {int(code): float(value)
             for code, value in re.findall(r"^half a code\s+([+-]?\d+) threshold\s+(\S+) mV", run.stdout, re.M)}
    assert sorted(found) == sorted(TRIM_CODES), run.stdout
    values = ch.spread(sorted(found), [found[code] for code in sorted(found)])
    return ch.threshold_table(ch.THRESHOLD_CODES, values)[0]


def model_bench(model, table, folder):
    params = json.loads(NOMINAL.read_text())
    for half in ("a", "b"):
        params["samplers"][half] = {"codes": list(ch.THRESHOLD_CODES), "threshold_mv": table}
    path = folder / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    run = subprocess.run([str(model), "bench", "--params", str(path)], capture_output=True, text=True,
                         cwd=folder, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return figures(run.stdout)


@pytest.mark.parametrize("fault, flagged", [(None, 1), ("trim_pullup_high", 0)])
def test_trim_pullup_fault_clears_the_calibration_failure(tmp_path, model, fault, flagged):
    root = project_copy(tmp_path, ["scripts", "netlists", "spice", "signoff/letnull.limits.toml"], fault)
    table = trim_table(root)
    half_range = (table[-1] - table[0]) / 2
    centre = (table[-1] + table[0]) / 2
    assert half_range > 0
    if fault:
        # tp's long span lifts every threshold
        assert centre > 0.2 * half_range
    else:
        assert abs(centre) < 0.05 * half_range

    # The bench trims an offset of 1.2 times the half range, which an off-centre range can reach.
    found = model_bench(model, table, tmp_path)
    assert found["cal_fail_flagged"] == flagged
    assert found["latency_ns"] > 0
    if not fault:
        assert found["cal_fail_others"] == 0

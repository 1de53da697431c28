import fcntl
import os
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
MODEL = HERE.parent / "build" / "model" / "letnull_model"
os.environ.setdefault("SPICE_USERINIT_DIR", str(HERE.parent / "spice"))   # ngspice as sign-off runs it


def known_misses():
    misses = {}
    for line in (HERE / "known_misses.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            test_id, _, reason = line.partition("  ")
            if not reason.strip():
                raise ValueError(f"known miss without a reason: {line!r}")
            misses[test_id.strip()] = reason.strip()
    return misses


def pytest_collection_modifyitems(config, items):
    misses = known_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=False))


@pytest.fixture(scope="session")
def model():
    # The build is part of the test: a model that does not build fails here.
    # Parallel test workers share one build folder, so the build runs under a lock.
    env = dict(os.environ, JOBS="2")
    MODEL.parent.mkdir(parents=True, exist_ok=True)
    with open(MODEL.parent / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        build = subprocess.run(["make", "-s", "-C", str(HERE.parent / "model")], capture_output=True, text=True, env=env)
    assert build.returncode == 0, build.stdout + build.stderr
    assert MODEL.is_file()
    return MODEL

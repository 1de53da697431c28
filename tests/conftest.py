import collections
import fcntl
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
MODEL = HERE.parent / "build" / "model" / "letnull_model"
os.environ.setdefault("SPICE_USERINIT_DIR", str(HERE.parent / "spice"))   # ngspice as sign-off runs it

# LONGEST FIRST
# Files and groups by their CPU seconds at -n 3, longest first. A worker gets its next group
# in this order, so the long ngspice runs start at once and no worker ends alone on one.
ORDER = [
    "heldvref", "clkgen_mux_ff_cold", "clkgen_mux_ss_hot", "clkgen_mux_tt",
    "tests/test_integrator.py", "tests/test_phasemux.py", "deser_ss_hot", "deser_ff_cold",
    "tests/test_clkgen.py", "tests/test_model.py",
]
CPU_SECONDS = pytest.StashKey[dict]()


def known_misses():
    misses = {}
    for line in (HERE / "known_misses.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            test_id, _, reason = line.partition("  ")
            if not reason.strip():
                raise ValueError(f"known miss without a reason: {line!r}")
            misses[test_id.strip()] = reason.strip()
    return misses


def group_of(item):
    marker = item.get_closest_marker("xdist_group")
    if marker:
        return marker.args[0] if marker.args else marker.kwargs["name"]
    return item.nodeid.split("::")[0]


def rank(group):
    return ORDER.index(group) if group in ORDER else len(ORDER)


def pytest_configure(config):
    # xdist otherwise queues the groups with the most tests first, whatever their cost
    if hasattr(config.option, "loadscopereorder"):
        config.option.loadscopereorder = False


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config, items):
    misses = known_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=False))

    # Under --dist loadgroup a file stays on one worker unless its tests name their own group.
    for item in items:
        if not item.get_closest_marker("xdist_group"):
            item.add_marker(pytest.mark.xdist_group(group_of(item)))
    items.sort(key=lambda item: rank(group_of(item)))


# CPU COST
# The worker's own time and that of the simulators it waited for, carried on each report
# so that the controller can add them up by file.

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    waited = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + waited.ru_utime + waited.ru_stime


def timed_phase(item, when):
    start = cpu_seconds()
    yield
    item.stash.setdefault(CPU_SECONDS, {})[when] = cpu_seconds() - start


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_setup(item):
    yield from timed_phase(item, "setup")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_call(item):
    yield from timed_phase(item, "call")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_teardown(item):
    yield from timed_phase(item, "teardown")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    spent = item.stash.get(CPU_SECONDS, {}).get(call.when)
    if spent is not None:
        outcome.get_result().user_properties.append(("cpu_seconds", spent))


FILE_CPU = collections.Counter()


def pytest_runtest_logreport(report):
    for name, value in report.user_properties:
        if name == "cpu_seconds":
            FILE_CPU[report.nodeid.split("::")[0]] += value


def pytest_terminal_summary(terminalreporter):
    if not FILE_CPU:
        return
    terminalreporter.write_sep("=", "CPU seconds by file, with the simulators they ran")
    for name, seconds in FILE_CPU.most_common():
        terminalreporter.write_line(f"{seconds:8.1f}  {name}")
    terminalreporter.write_line(f"{sum(FILE_CPU.values()):8.1f}  total")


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


@pytest.fixture(scope="session")
def extracted_half():
    """Text of the drawn half's extracted netlist. Once drawn, the half's wiring holds most of its
    integration capacitance, so tests of thresholds and levels in use run on this netlist and not
    on the schematic. Parallel workers share one extraction under a lock."""
    root = HERE.parent
    layout = root / "build" / "layout" / "letnull_rxhalf.gds"
    extracted = root / "build" / "extracted" / "letnull_rxhalf.spice"
    extracted.parent.mkdir(parents=True, exist_ok=True)
    with open(extracted.parent / "extract.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not layout.is_file():
            result = subprocess.run(["make", "-s", "layout"], cwd=root, capture_output=True, text=True)
            assert result.returncode == 0 and layout.is_file(), "make layout failed: " + result.stderr[-300:]
        if not extracted.is_file() or extracted.stat().st_mtime < layout.stat().st_mtime:
            result = subprocess.run(["signoff", "extract", "signoff/rxhalf.toml", "letnull_rxhalf"],
                                    cwd=root, capture_output=True, text=True)
            assert result.returncode == 0 and extracted.is_file(), \
                "signoff extract failed: " + (result.stdout + result.stderr)[-300:]
    text = extracted.read_text()
    assert re.search(r"^\.subckt\s+letnull_rxhalf\s", text, re.MULTILINE | re.IGNORECASE), \
        f"{extracted} holds no letnull_rxhalf"
    return text

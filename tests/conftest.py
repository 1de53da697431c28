import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))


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

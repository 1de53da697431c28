import subprocess
import sys
from pathlib import Path

import pytest

import offset_post as post

CASES = Path(__file__).resolve().parent / "cases" / "offset"
SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "offset_post.py"


def run_case(tmp_path, name):
    (tmp_path / post.LOG_NAME).write_text((CASES / name).read_text())
    return subprocess.run([sys.executable, SCRIPT, "--dir", tmp_path], capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_known_thresholds_worst_in_the_middle(tmp_path):
    done = run_case(tmp_path, "known.txt")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["residual_d_mv"] == pytest.approx(3.0)
    assert found["residual_ep_mv"] == pytest.approx(-5.2)
    assert found["residual_en_mv"] == pytest.approx(0.4)
    assert found["residual_mv"] == pytest.approx(5.2)
    assert [found["code_d"], found["code_ep"], found["code_en"]] == [7, -3, 0]


def test_known_thresholds_worst_first(tmp_path):
    done = run_case(tmp_path, "known_swapped.txt")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["residual_d_mv"] == pytest.approx(-6.1)
    assert found["residual_ep_mv"] == pytest.approx(2.0)
    assert found["residual_en_mv"] == pytest.approx(5.85)
    assert found["residual_mv"] == pytest.approx(6.1)
    assert [found["code_d"], found["code_ep"], found["code_en"]] == [-5, 14, 0]


def test_search_follows_the_majority():
    log = post.read_log(CASES / "majority.txt")
    final, result = post.residuals(log)
    assert final == [7, -3, 0]
    assert result["d"]["threshold"][0] == pytest.approx(3.0)


def test_threshold_midpoint_and_order():
    assert post.threshold([-4.0, 6.0, 1.0, 2.0], [0, 1, 0, 1]) == pytest.approx((1.5, 0.5, False))
    assert post.threshold([2.0, 1.0, 6.0, -4.0], [1, 0, 1, 0]) == pytest.approx((1.5, 0.5, False))
    assert post.threshold([-1.0, -2.0, -9.0], [1, 1, 0]) == pytest.approx((-5.5, 3.5, False))


def test_overlap_keeps_the_end_farther_from_zero(tmp_path):
    assert post.threshold([3.2, 2.6, -1.0, 5.0], [0, 1, 0, 1]) == pytest.approx((3.2, 0.3, True))
    assert post.threshold([-2.6, -3.2, -5.0, 1.0], [0, 1, 0, 1]) == pytest.approx((-3.2, 0.3, True))
    done = run_case(tmp_path, "overlap.txt")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["residual_d_mv"] == pytest.approx(3.2)
    assert "decided both ways" in done.stdout


@pytest.mark.parametrize("name, message", [
    ("undecided.txt", "undecided"),
    ("truncated.txt", "stopped before the end"),
    ("garbled.txt", "unreadable number"),
    ("wrong_code.txt", "the search gives"),
    ("outside.txt", "no trial decided 0"),
])
def test_broken_logs_fail(tmp_path, name, message):
    done = run_case(tmp_path, name)
    assert done.returncode != 0
    assert message in done.stderr
    assert "residual_mv" not in done.stdout


def test_missing_log_and_folder_fail(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--dir", tmp_path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no bench log" in done.stderr
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


def test_even_window_count_fails():
    rows = [{"step": step, "window": window, "codes": [0, 0, 0], "level": 0.0, "q": [1.8, 1.8, 1.8]}
            for step in range(8) for window in (1, 2)]
    with pytest.raises(post.OffsetError, match="ties"):
        post.replay_search(rows, 1.8)


def test_threshold_after_each_history():
    levels = [5.0, 1.7, 1.2, 1.9, 1.75, 0.8, 1.0]
    bits = [1, 0, 1, 1, 0, 0, 1]
    after = post.after_history(levels, bits)
    assert after[0] == pytest.approx((0.9, 0.1, False))
    assert after[1] == pytest.approx((1.825, 0.075, False))
    assert post.after_history(levels[:3], bits[:3]) == {0: None, 1: None}

    log = post.read_log(CASES / "known.txt")
    log["trials"] = [{"count": count, "window": 7 + count, "input": level / 2, "level": level,
                      "q": [1.8 * bit, 1.8 * bit, 1.8 * bit]} for count, (level, bit) in enumerate(zip(levels, bits))]
    _, result = post.residuals(log)
    assert result["d"]["overall"] == pytest.approx((1.75, 0.375, True))
    assert result["d"]["threshold"][0] == pytest.approx(1.825)
    mirrored = [{**trial, "level": -trial["level"], "q": [1.8 - q for q in trial["q"]]} for trial in log["trials"]]
    log["trials"] = mirrored
    _, result = post.residuals(log)
    assert result["d"]["threshold"][0] == pytest.approx(-1.825)

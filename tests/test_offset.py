import subprocess
import sys
from pathlib import Path

import pytest

import offset_post as post

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "offset_post.py"
ONE, ZERO = "1.79999", "-2.1E-05"

# SEARCH AND VERIFY CASE
# Samplers d, ep and en need codes of about +6.5, -3.2 and +2.5. The en sampler's step at +2
# decides 0 by a majority, so the search ends at +1 and the verify walks it to +2.
SEARCH = [
    ((0, 0, 0), ("1111", "0000", "1010")),
    ((64, -64, 64), ("0000", "1111", "0000")),
    ((32, -32, 32), ("0000", "1111", "0000")),
    ((16, -16, 16), ("0000", "1111", "0000")),
    ((8, -8, 8), ("0000", "1111", "0000")),
    ((4, -4, 4), ("1111", "1111", "0000")),
    ((6, -2, 2), ("1111", "0000", "0001")),
    ((7, -3, 1), ("0000", "0000", "1111")),
]
VERIFY = [
    ((6, -3, 1), ("1111", "0000", "1111")),
    ((7, -4, 2), ("0000", "1111", "1111")),
    ((6, -3, 2), ("1111", "0000", "1111")),
    ((7, -4, 3), ("0000", "1111", "0000")),
]
FINAL = "final 6 -3 2 1 1 1"

# levels in mV and decisions of d, ep, en: thresholds 3.0, -5.2 and 0.4 mV
TRIALS = [
    (24.0, "111"), (12.0, "111"), (0.0, "010"), (-12.0, "000"), (-6.0, "000"), (-5.4, "000"),
    (-5.0, "010"), (2.8, "011"), (3.2, "111"), (0.2, "010"), (0.6, "011"),
]


def phase_rows(kind, number, codes, decisions):
    rows = []
    for vote in range(4):
        q = [ONE if bits[vote] == "1" else ZERO for bits in decisions]
        rows.append(f"{kind} {number} {vote + 1} {' '.join(str(c) for c in codes)} 0.01 {' '.join(q)}")
    return rows


def log_text(search=SEARCH, verify=VERIFY, final=FINAL, trials=TRIALS):
    lines = ["bench offset", "supply 1.8"]
    for step, (codes, decisions) in enumerate(search):
        lines += phase_rows("sar", step, codes, decisions)
    for number, (codes, decisions) in enumerate(verify):
        lines += phase_rows("verify", number, codes, decisions)
    lines.append(final)
    for count, (level, bits) in enumerate(trials):
        q = [ONE if bit == "1" else ZERO for bit in bits]
        lines.append(f"trial {count} {7 + count} {level / 2:.4f} {level:.4f} {' '.join(q)}")
    lines.append("end")
    return "\n".join(lines) + "\n"


def run_text(tmp_path, text):
    (tmp_path / post.LOG_NAME).write_text(text)
    return subprocess.run([sys.executable, SCRIPT, "--dir", tmp_path], capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_known_search_verify_and_thresholds(tmp_path):
    done = run_text(tmp_path, log_text())
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert [found["code_d"], found["code_ep"], found["code_en"]] == [6, -3, 2]
    assert found["residual_d_mv"] == pytest.approx(3.0)
    assert found["residual_ep_mv"] == pytest.approx(-5.2)
    assert found["residual_en_mv"] == pytest.approx(0.4)
    assert found["residual_mv"] == pytest.approx(5.2)
    assert "not verified" not in done.stdout


def test_worst_sampler_first(tmp_path):
    swapped = [(-level, "".join("1" if bit == "0" else "0" for bit in bits)) for level, bits in TRIALS]
    done = run_text(tmp_path, log_text(trials=swapped))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["residual_d_mv"] == pytest.approx(-3.0)
    assert found["residual_ep_mv"] == pytest.approx(5.2)
    assert found["residual_mv"] == pytest.approx(5.2)


def test_search_starts_at_plus_zero_and_ties_count_as_ones(tmp_path):
    (tmp_path / post.LOG_NAME).write_text(log_text())
    log = post.read_log(tmp_path / post.LOG_NAME)
    assert log["search"][0]["codes"] == [(1, 0)] * 3
    assert post.replay_search(log["search"], 1.8) == [(1, 6), (0, 3), (1, 1)]


def test_sign_of_zero_is_checked(tmp_path):
    search = [((0, 0, 0), ("1111", "0000", "0000"))]
    search += [((64 >> step, -(64 >> step), -(64 >> step)), ("0000", "1111", "1111")) for step in range(7)]
    verify = [((0, "-0", "-0"), ("1111", "0000", "0000")), ((1, -1, -1), ("0000", "1111", "1111"))]
    done = run_text(tmp_path, log_text(search=search, verify=verify, final="final 0 -0 -0 1 1 1"))
    assert done.returncode == 0, done.stderr
    assert "code_ep = -0" in done.stdout
    done = run_text(tmp_path, log_text(search=search, verify=verify, final="final 0 0 -0 1 1 1"))
    assert done.returncode != 0
    assert "the logic gives" in done.stderr


def test_one_lsb_beyond():
    assert post.across((1, 5), False) == (1, 6)
    assert post.across((1, 5), True) == (1, 4)
    assert post.across((0, 5), True) == (0, 6)
    assert post.across((0, 5), False) == (0, 4)
    assert post.across((1, 0), True) == (0, 1)
    assert post.across((0, 0), False) == (1, 1)
    assert post.across((1, 127), False) == (1, 127)


def verify_rows(rounds):
    return [{"number": number, "vote": vote + 1, "codes": list(codes),
             "q": [1.8 if bits[vote] == "1" else 0.0 for bits in decisions]}
            for number, (codes, decisions) in enumerate(rounds) for vote in range(4)]


def test_end_of_range_is_never_verified():
    held = [(1, 127), (0, 3), (1, 2)]
    rounds = []
    for number in range(post.VERIFY_ROUNDS):
        if number % 2 == 0:
            rounds.append((held, ("1111", "0000", "1111")))
        else:
            rounds.append(([(1, 127), (0, 4), (1, 3)], ("1111", "1111", "0000")))
    assert post.replay_verify(verify_rows(rounds), held, 1.8) == (held, [0, 1, 1])
    with pytest.raises(post.OffsetError, match="unverified"):
        post.replay_verify(verify_rows(rounds[:4]), held, 1.8)


def test_walk_moves_the_held_code():
    held = [(1, 6), (0, 3), (1, 1)]
    as_codes = [([(0 if c < 0 else 1, abs(c)) for c in codes], bits) for codes, bits in VERIFY]
    codes, verified = post.replay_verify(verify_rows(as_codes), held, 1.8)
    assert codes == [(1, 6), (0, 3), (1, 2)]
    assert verified == [1, 1, 1]
    with pytest.raises(post.OffsetError, match="went on"):
        post.replay_verify(verify_rows(as_codes + as_codes[2:]), held, 1.8)


def test_threshold_midpoint_and_order():
    assert post.threshold([-4.0, 6.0, 1.0, 2.0], [0, 1, 0, 1]) == pytest.approx((1.5, 0.5, False))
    assert post.threshold([2.0, 1.0, 6.0, -4.0], [1, 0, 1, 0]) == pytest.approx((1.5, 0.5, False))
    assert post.threshold([-1.0, -2.0, -9.0], [1, 1, 0]) == pytest.approx((-5.5, 3.5, False))


def test_overlap_keeps_the_end_farther_from_zero(tmp_path):
    assert post.threshold([3.2, 2.6, -1.0, 5.0], [0, 1, 0, 1]) == pytest.approx((3.2, 0.3, True))
    assert post.threshold([-2.6, -3.2, -5.0, 1.0], [0, 1, 0, 1]) == pytest.approx((-3.2, 0.3, True))


def test_threshold_after_each_history():
    levels = [5.0, 1.7, 1.2, 1.9, 1.75, 0.8, 1.0]
    bits = [1, 0, 1, 1, 0, 0, 1]
    after = post.after_history(levels, bits)
    assert after[0] == pytest.approx((0.9, 0.1, False))
    assert after[1] == pytest.approx((1.825, 0.075, False))
    assert post.after_history(levels[:3], bits[:3]) == {0: None, 1: None}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("1.79999", "0.9", 1), "undecided"),
    (lambda text: text.replace("\nend\n", "\n"), "stopped before the end"),
    (lambda text: text.replace("trial 3 10 -6.0000", "trial 3 10 -6.0x00"), "unreadable number"),
    (lambda text: text.replace("final 6 -3 2 1 1 1", "final 6 -3 3 1 1 1"), "the logic gives"),
    (lambda text: text.replace("final 6 -3 2 1 1 1", "final 6 -3 2 1 1 0"), "verify flags"),
    (lambda text: text.replace("sar 5 4 4 -4 4", "sar 5 4 4 -4 5"), "the logic gives"),
    (lambda text: text.replace("sar 3 4 ", "sar 3 5 "), "votes"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("verify 3")) + "\n",
     "verify rounds"),
    (lambda text: text.replace("bench offset", "bench other"), "not an offset bench log"),
])
def test_broken_logs_fail(tmp_path, change, message):
    text = change(log_text())
    assert text != log_text()
    done = run_text(tmp_path, text)
    assert done.returncode != 0
    assert message in done.stderr
    assert "residual_mv" not in done.stdout


def test_outside_the_trials_fails(tmp_path):
    trials = [(level, bits[0] + "0" + bits[2]) for level, bits in TRIALS]
    done = run_text(tmp_path, log_text(trials=trials))
    assert done.returncode != 0
    assert "no trial decided 1" in done.stderr


def test_missing_log_and_folder_fail(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--dir", tmp_path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no bench log" in done.stderr
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0

import subprocess
import sys
from pathlib import Path

import pytest

import offset_post as post

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "offset_post.py"
ONE, ZERO = "1.79999", "-2.1E-05"
LEVEL = -0.2
EQUALISED = (-0.25, -0.15)

# CURVE CASE
# Three mV a code on every sampler. At +0 the thresholds of d, ep and en are 20.3, -9.0 and 1.0 mV,
# so against -0.2 mV the logic ends at -5, +2 and -0 (ladder codes 122, 130 and 127), all verified.
STAGE_0 = ((128, 128, 128), (20.3, -9.0, 1.0))
STAGE_1 = ((123, 130, 127), (5.3, -3.0, -2.0))
STAGE_2 = ((122, 130, 127), (2.6, -3.2, -0.9))
FINAL = "final -5 2 -0 1 1 1"

# equalised votes of d, ep and en in each run, on the curve's side
VOTES = (("00", "11", "00"), ("00", "11", "11"), ("00", "11", "11"))


def trial_rows(stage, thresholds):
    """Trials 0.3 mV either side of each threshold, alternating sides."""
    levels = []
    for threshold in thresholds:
        levels += [threshold + 0.3, threshold - 0.3]
    rows = []
    for count, level in enumerate(levels):
        q = [ONE if level > threshold else ZERO for threshold in thresholds]
        rows.append(f"trial {stage} {count} {6 + count} {level / 2:.4f} {level:.4f} {' '.join(q)}")
    return rows


def equalised_rows(stage, votes, levels):
    first = 2 if stage == 0 else 4
    return [f"equalised {stage} {first + row} {levels[row]} "
            f"{' '.join(ONE if bits[row] == '1' else ZERO for bits in votes)}" for row in range(2)]


def log_text(stages=(STAGE_0, STAGE_1, STAGE_2), curves=None, final=FINAL, level=LEVEL, equalised=EQUALISED,
             votes=VOTES):
    curves = curves if curves is not None else stages[:2]
    lines = ["bench offset", "stage 0 128 128 128", "supply 1.8"]
    lines += equalised_rows(0, votes[0], equalised)
    lines.append(f"level {level}")
    for number, (codes, thresholds) in enumerate(stages):
        if number > 0:
            lines.append(f"stage {number} {' '.join(str(code) for code in codes)}")
            lines += equalised_rows(number, votes[number], (level, level))
        lines += trial_rows(number, thresholds)
        if number < 2:
            curve_codes, curve_values = curves[number]
            lines.append(f"curve {number} {' '.join(str(code) for code in curve_codes)} "
                         f"{' '.join(str(value) for value in curve_values)}")
        if number == 1:
            lines.append(final)
    lines.append("end")
    return "\n".join(lines) + "\n"


def run_text(tmp_path, text):
    (tmp_path / post.LOG_NAME).write_text(text)
    return subprocess.run([sys.executable, SCRIPT, "--dir", tmp_path], capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in text.splitlines() if " = " in line}


def test_known_codes_and_residuals(tmp_path):
    done = run_text(tmp_path, log_text())
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert [found["code_d"], found["code_ep"], found["code_en"]] == ["-5", "2", "-0"]
    assert float(found["residual_d_mv"]) == pytest.approx(2.6)
    assert float(found["residual_ep_mv"]) == pytest.approx(-3.2)
    assert float(found["residual_en_mv"]) == pytest.approx(-0.9)
    assert float(found["residual_mv"]) == pytest.approx(3.2)
    assert "curve step 3.000 mV" in done.stdout
    assert "not verified" not in done.stdout
    assert "against the curve's side" not in done.stdout


def test_search_ending_on_stage_1_codes_measures_there(tmp_path):
    stage_1 = ((122, 130, 127), (2.3, -3.0, -2.0))
    done = run_text(tmp_path, log_text(stages=(STAGE_0, stage_1)))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert [found["code_d"], found["code_ep"], found["code_en"]] == ["-5", "2", "-0"]
    assert float(found["residual_d_mv"]) == pytest.approx(2.3)
    assert float(found["residual_mv"]) == pytest.approx(3.0)


def test_equalised_votes_where_a_run_had_the_code(tmp_path):
    # ep's votes at +2 say its threshold is above the level, against the curve's -3.0 mV, so
    # the logic ends at +1 and verifies there against +2
    votes = (VOTES[0], ("00", "00", "11"), VOTES[2])
    stage_2 = ((122, 129, 127), (2.6, -3.2, -0.9))
    done = run_text(tmp_path, log_text(stages=(STAGE_0, STAGE_1, stage_2), votes=votes, final="final -5 1 -0 1 1 1"))
    assert done.returncode == 0, done.stderr
    assert "code_ep = 1" in done.stdout
    done = run_text(tmp_path, log_text(votes=votes))
    assert done.returncode != 0
    assert "the logic gives -5 1 -0" in done.stderr


def test_final_votes_against_the_curve_are_noted(tmp_path):
    votes = (VOTES[0], VOTES[1], ("11", "11", "11"))
    done = run_text(tmp_path, log_text(votes=votes))
    assert done.returncode == 0, done.stderr
    assert "sampler d at its final code voted [1, 1]" in done.stdout
    assert "sampler ep at its final code" not in done.stdout


def test_tied_votes_count_as_not_above():
    assert post.above([0, 1]) is False
    assert post.above([0, 0]) is True
    assert post.above([0, 0, 1, 1]) is False
    assert post.above([0, 0, 0, 1]) is True


@pytest.mark.parametrize("thresholds, worst", [
    ((3.5, -2.6, -1.9), 3.5), ((2.6, -3.5, -1.9), 3.5), ((2.6, -1.9, -3.5), 3.5), ((-1.9, 2.6, 3.5), 3.5),
])
def test_worst_sampler_in_any_place(tmp_path, thresholds, worst):
    done = run_text(tmp_path, log_text(stages=(STAGE_0, STAGE_1, (STAGE_2[0], thresholds))))
    assert done.returncode == 0, done.stderr
    assert float(figures(done.stdout)["residual_mv"]) == pytest.approx(worst)


def test_curve_of_half_or_swapped_step_gives_other_codes():
    curves = [{"codes": list(codes), "thresholds": list(values)} for codes, values in (STAGE_0, STAGE_1)]
    decide = post.on_line(curves, LEVEL)
    assert post.verify(decide, post.search(decide))[:2] == ([(0, 5), (1, 2), (0, 0)], [1, 1, 1])
    halved = [dict(curves[0]), {"codes": curves[1]["codes"], "thresholds": [12.8, -6.0, -0.5]}]
    decide = post.on_line(halved, LEVEL)
    assert post.search(decide) == [(0, 12), (1, 5), (0, 0)]
    swapped = [dict(curves[0]), {"codes": curves[1]["codes"], "thresholds": [35.3, -15.0, 4.0]}]
    decide = post.on_line(swapped, LEVEL)
    codes, verified, rounds = post.verify(decide, post.search(decide))
    assert codes == [(0, 127), (1, 127), (0, 127)]
    assert verified == [0, 0, 0]
    assert rounds == post.VERIFY_ROUNDS


def table(decisions):
    """Decisions from a table of (sampler, code) to the vote strings that successive calls give."""
    calls = {}

    def decide(index, code):
        key = (index, code)
        answers = decisions[key]
        taken = calls.get(key, 0)
        calls[key] = taken + 1
        return [int(bit) for bit in answers[min(taken, len(answers) - 1)]]
    return decide


def test_search_starts_at_plus_zero_and_ties_count_as_not_above():
    decisions = {(index, (1, 0)): ["1111"] for index in range(3)}
    for index, below in enumerate((6, 3, 1)):
        for magnitude in range(1, 128):
            decisions[(index, (1, magnitude))] = ["1111" if magnitude <= below else "0000"]
    decisions[(2, (1, 2))] = ["0011"]
    assert post.search(table(decisions)) == [(1, 6), (1, 3), (1, 2)]


def test_one_lsb_beyond():
    assert post.across((1, 5), False) == (1, 6)
    assert post.across((1, 5), True) == (1, 4)
    assert post.across((0, 5), True) == (0, 6)
    assert post.across((0, 5), False) == (0, 4)
    assert post.across((1, 0), True) == (0, 1)
    assert post.across((0, 0), False) == (1, 1)
    assert post.across((1, 127), False) == (1, 127)


def test_end_of_range_is_never_verified():
    decisions = {(0, (1, 127)): ["1111"], (1, (0, 3)): ["0000"], (1, (0, 4)): ["1111"],
                 (2, (1, 2)): ["1111"], (2, (1, 3)): ["0000"]}
    codes, verified, rounds = post.verify(table(decisions), [(1, 127), (0, 3), (1, 2)])
    assert codes == [(1, 127), (0, 3), (1, 2)]
    assert verified == [0, 1, 1]
    assert rounds == post.VERIFY_ROUNDS


def test_walk_moves_the_held_code_and_stops_when_all_verified():
    decisions = {(0, (1, 6)): ["1111"], (0, (1, 7)): ["0000"],
                 (1, (0, 3)): ["0000"], (1, (0, 4)): ["1111"],
                 (2, (1, 1)): ["1111"], (2, (1, 2)): ["1111"], (2, (1, 3)): ["0000"]}
    codes, verified, rounds = post.verify(table(decisions), [(1, 6), (0, 3), (1, 1)])
    assert codes == [(1, 6), (0, 3), (1, 2)]
    assert verified == [1, 1, 1]
    assert rounds == 4


def test_threshold_midpoint_and_order():
    assert post.threshold([-4.0, 6.0, 1.0, 2.0], [0, 1, 0, 1]) == pytest.approx((1.5, 0.5, False))
    assert post.threshold([2.0, 1.0, 6.0, -4.0], [1, 0, 1, 0]) == pytest.approx((1.5, 0.5, False))
    assert post.threshold([-1.0, -2.0, -9.0], [1, 1, 0]) == pytest.approx((-5.5, 3.5, False))


def test_overlap_keeps_the_end_farther_from_zero():
    assert post.threshold([3.2, 2.6, -1.0, 5.0], [0, 1, 0, 1]) == pytest.approx((3.2, 0.3, True))
    assert post.threshold([-2.6, -3.2, -5.0, 1.0], [0, 1, 0, 1]) == pytest.approx((-3.2, 0.3, True))
    assert post.midpoint([3.2, 2.6, -1.0, 5.0], [0, 1, 0, 1]) == pytest.approx(2.9)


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
    (lambda text: text.replace("bench offset", "bench other"), "not an offset bench log"),
    (lambda text: text.replace("trial 1 3 9 -1.6500 -3.3000", "trial 1 3 9 -1.6500 -3.3x00"), "unreadable number"),
    (lambda text: text.replace("trial 1 3 9", "trial 1 4 9"), "trials out of order"),
    (lambda text: text.replace("level -0.2", "level -0.1"), "equalised level"),
    (lambda text: text.replace("equalised 1 4", "equalised 1 3"), "equalised windows"),
    (lambda text: text.replace("equalised 2 5", "equalised 1 5"), "equalised window outside its stage"),
    (lambda text: text.replace("stage 0 128 128 128", "stage 0 128 128 127"), "expected +0"),
    (lambda text: text.replace("curve 1 123 130 127 5.3", "curve 1 123 130 127 10.6"), "its trials give"),
    (lambda text: text.replace("curve 1 123 130 127", "curve 1 124 130 127"), "its stage ran at"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("curve 0")) + "\n",
     "curve point 1 out of order"),
    (lambda text: text.replace(FINAL, "final -5 2 0 1 1 1"), "the logic gives"),
    (lambda text: text.replace(FINAL, "final 5 -2 -0 1 1 1"), "the logic gives"),
    (lambda text: text.replace(FINAL, "final -5 2 -0 1 0 1"), "verify flags"),
    (lambda text: text.replace("stage 2 122 130 127", "stage 2 122 131 127"), "final codes are"),
    (lambda text: text.replace("stage 2 122", "stage 3 122"), "out of order"),
])
def test_broken_logs_fail(tmp_path, change, message):
    text = change(log_text())
    assert text != log_text()
    done = run_text(tmp_path, text)
    assert done.returncode != 0
    assert message in done.stderr
    assert "residual_mv" not in done.stdout


def test_no_stage_at_the_final_codes_fails(tmp_path):
    done = run_text(tmp_path, log_text(stages=(STAGE_0, STAGE_1)))
    assert done.returncode != 0
    assert "no stage at the final ladder codes" in done.stderr


def test_unbracketed_sampler_fails(tmp_path):
    lines = log_text().splitlines()
    text = "\n".join(line.rsplit(" ", 1)[0] + " " + ZERO if line.startswith("trial 2") else line
                     for line in lines) + "\n"
    done = run_text(tmp_path, text)
    assert done.returncode != 0
    assert "sampler en: no trial decided 1" in done.stderr


def test_missing_log_and_folder_fail(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--dir", tmp_path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no bench log" in done.stderr
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0

#!/usr/bin/env python3
"""Residual offsets of the three samplers after the offset search and verify, from the offset bench's log."""
import argparse
import math
import os
import sys
from pathlib import Path

SAMPLERS = ("d", "ep", "en")
SEARCH_STEPS = 8
MAGNITUDE_BITS = 7
LARGEST = (1 << MAGNITUDE_BITS) - 1
VOTES = 4
VERIFY_ROUNDS = 6             # three rounds beyond the held code before the logic's time-out
LOW, HIGH = 0.2, 0.8          # decided levels of q, fractions of the supply
LOG_NAME = "offset_trials.txt"
HISTORY_SPREAD_MV = 1.0       # a threshold after one history counts when bracketed this closely


class OffsetError(Exception):
    pass


def _numbers(fields, count, where):
    if len(fields) != count:
        raise OffsetError(f"{where}: {len(fields)} fields, expected {count}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise OffsetError(f"{where}: unreadable number") from None
    if not all(math.isfinite(value) for value in values):
        raise OffsetError(f"{where}: unreadable number")
    return values


def _whole(value, where):
    if value != int(value):
        raise OffsetError(f"{where}: {value} is not whole")
    return int(value)


def _code(value, where):
    """Sign and magnitude of a printed code, where -0 is the negative zero."""
    magnitude = _whole(abs(value), where)
    if magnitude > LARGEST:
        raise OffsetError(f"{where}: code {value:g} out of range")
    return (0 if math.copysign(1.0, value) < 0 else 1, magnitude)


def _flag(value, where):
    if value not in (0.0, 1.0):
        raise OffsetError(f"{where}: flag {value:g} is not 0 or 1")
    return int(value)


def _window_row(values, where):
    return {"number": _whole(values[0], where), "vote": _whole(values[1], where),
            "codes": [_code(value, where) for value in values[2:5]],
            "level": values[5], "q": values[6:9]}


def read_log(path):
    """Supply, search and verify rows, final codes, verify flags and trial rows of one run."""
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"no bench log {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["bench", "offset"]:
        raise OffsetError(f"{path}: not an offset bench log")
    if lines[-1] != ["end"]:
        raise OffsetError(f"{path}: the run stopped before the end of its log")
    log = {"supply": None, "search": [], "verify": [], "final": None, "verified": None, "trials": []}
    for number, fields in enumerate(lines[1:-1], start=2):
        where = f"{path}:{number}"
        kind, rest = fields[0], fields[1:]
        if kind == "supply":
            (log["supply"],) = _numbers(rest, 1, where)
        elif kind == "sar":
            log["search"].append(_window_row(_numbers(rest, 9, where), where))
        elif kind == "verify":
            log["verify"].append(_window_row(_numbers(rest, 9, where), where))
        elif kind == "final":
            values = _numbers(rest, 6, where)
            log["final"] = [_code(value, where) for value in values[:3]]
            log["verified"] = [_flag(value, where) for value in values[3:]]
        elif kind == "trial":
            values = _numbers(rest, 7, where)
            log["trials"].append({"count": _whole(values[0], where), "window": _whole(values[1], where),
                                  "input": values[2], "level": values[3], "q": values[4:7]})
        else:
            raise OffsetError(f"{where}: unknown record {kind!r}")
    if log["supply"] is None or log["supply"] <= 0:
        raise OffsetError(f"{path}: no supply")
    if log["final"] is None:
        raise OffsetError(f"{path}: no final codes")
    return log


def decision(volts, supply):
    if volts < LOW * supply:
        return 0
    if volts > HIGH * supply:
        return 1
    raise OffsetError(f"q undecided at {volts:.3f} V")


def signed(code):
    sign, magnitude = code
    return magnitude if sign else -magnitude


def text(code):
    return ("" if code[0] else "-") + str(code[1])


def _phases(rows, count, what):
    """Rows grouped by phase number, each phase with votes 1 to VOTES in order."""
    numbers = sorted({row["number"] for row in rows})
    if numbers != list(range(len(numbers))) or not count[0] <= len(numbers) <= count[1]:
        raise OffsetError(f"{what} {numbers}, expected 0 to between {count[0] - 1} and {count[1] - 1}")
    phases = []
    for number in numbers:
        own = [row for row in rows if row["number"] == number]
        if [row["vote"] for row in own] != list(range(1, VOTES + 1)):
            raise OffsetError(f"{what} {number}: votes {[row['vote'] for row in own]}, expected 1 to {VOTES}")
        phases.append(own)
    return phases


def _check_codes(own, expected, where):
    for row in own:
        if row["codes"] != expected:
            raise OffsetError(f"{where}: codes {' '.join(text(code) for code in row['codes'])}, "
                              f"the logic gives {' '.join(text(code) for code in expected)}")


def above(own, index, supply):
    """Majority of the counted decisions below the input's level; a tie counts as not above."""
    ones = sum(decision(row["q"][index], supply) for row in own)
    return 2 * ones < VOTES


def across(code, threshold_above):
    """One LSB beyond a code toward the other decision, with no step past the end of the range."""
    sign, magnitude = code
    away = threshold_above != sign
    if away:
        return code if magnitude == LARGEST else (sign, magnitude + 1)
    if magnitude == 0:
        return (1 - sign, 1)
    return (sign, magnitude - 1)


def replay_search(rows, supply):
    """Codes of the logic's sign-magnitude search from the logged decisions, checked against the
    codes that the bench applied. The search starts at +0."""
    codes = [(1, 0)] * len(SAMPLERS)
    for step, own in enumerate(_phases(rows, (SEARCH_STEPS, SEARCH_STEPS), "search steps")):
        weight = 0 if step == 0 else 1 << (MAGNITUDE_BITS - step)
        trial = [(sign, magnitude + weight) for sign, magnitude in codes]
        _check_codes(own, trial, f"search step {step}")
        for index in range(len(SAMPLERS)):
            threshold_above = above(own, index, supply)
            if step == 0:
                codes[index] = (int(not threshold_above), 0)
            elif threshold_above != trial[index][0]:
                codes[index] = trial[index]
    return codes


def replay_verify(rows, codes, supply):
    """Held codes and verify flags after the logic's verify rounds. Even rounds count at the held
    code, odd rounds one LSB beyond it. A round beyond in which no decision differs from the held
    code's majority walks the held code there, and one that differs verifies the sampler."""
    codes = list(codes)
    phases = _phases(rows, (2, VERIFY_ROUNDS), "verify rounds")
    if len(phases) % 2:
        raise OffsetError(f"{len(phases)} verify rounds, expected an even count")
    held_above = [False] * len(SAMPLERS)
    beyond = list(codes)
    verified = [0] * len(SAMPLERS)
    for number, own in enumerate(phases):
        if number % 2 == 0:
            _check_codes(own, codes, f"verify round {number}")
            for index in range(len(SAMPLERS)):
                held_above[index] = above(own, index, supply)
                beyond[index] = across(codes[index], held_above[index])
            continue
        _check_codes(own, beyond, f"verify round {number}")
        for index in range(len(SAMPLERS)):
            if verified[index]:
                continue
            bits = [decision(row["q"][index], supply) for row in own]
            toggles = any(bit == int(held_above[index]) for bit in bits)
            if toggles and beyond[index] != codes[index]:
                verified[index] = 1
            elif not toggles:
                codes[index] = beyond[index]
        if all(verified) and number < len(phases) - 1:
            raise OffsetError(f"verify went on after round {number}, where every sampler was verified")
    if not all(verified) and len(phases) != VERIFY_ROUNDS:
        raise OffsetError(f"verify stopped after {len(phases)} rounds with a sampler unverified")
    return codes, verified


def threshold(levels, decisions):
    """Output level (mV) at which a sampler's decision flips, half the width of the interval
    that holds it, and whether decisions overlap. Where they overlap, the overlap's end farther
    from zero stands."""
    zeros = [level for level, bit in zip(levels, decisions) if bit == 0]
    ones = [level for level, bit in zip(levels, decisions) if bit == 1]
    if not ones:
        raise OffsetError(f"no trial decided 1, threshold above {max(zeros):.2f} mV")
    if not zeros:
        raise OffsetError(f"no trial decided 0, threshold below {min(ones):.2f} mV")
    top_zero, bottom_one = max(zeros), min(ones)
    if top_zero < bottom_one:
        return (top_zero + bottom_one) / 2, (bottom_one - top_zero) / 2, False
    worst = top_zero if abs(top_zero) >= abs(bottom_one) else bottom_one
    return worst, (top_zero - bottom_one) / 2, True


def after_history(levels, decisions):
    """Thresholds after a decision of 0 and after a 1, each from the trials that follow one, or
    None where those trials do not bracket it."""
    found = {}
    for before in (0, 1):
        own = [index for index in range(1, len(levels)) if decisions[index - 1] == before]
        bits = [decisions[index] for index in own]
        found[before] = threshold([levels[index] for index in own], bits) if 0 in bits and 1 in bits else None
    return found


def residuals(log):
    """Final codes, verify flags, and for each sampler the threshold in use farthest from zero:
    over all trials, and over the trials after a 0 and after a 1 where those bracket it closely,
    since a decision shifts the next one's threshold."""
    searched = replay_search(log["search"], log["supply"])
    final, verified = replay_verify(log["verify"], searched, log["supply"])
    if final != log["final"]:
        raise OffsetError(f"final codes {' '.join(text(code) for code in log['final'])}, "
                          f"the logic gives {' '.join(text(code) for code in final)}")
    if verified != log["verified"]:
        raise OffsetError(f"verify flags {log['verified']}, the logic gives {verified}")
    trials = log["trials"]
    if len(trials) < 2:
        raise OffsetError(f"{len(trials)} trials, at least 2 needed")
    if [trial["count"] for trial in trials] != list(range(len(trials))):
        raise OffsetError("trials out of order")
    levels = [trial["level"] for trial in trials]
    result = {}
    for index, name in enumerate(SAMPLERS):
        bits = [decision(trial["q"][index], log["supply"]) for trial in trials]
        try:
            overall = threshold(levels, bits)
        except OffsetError as error:
            raise OffsetError(f"sampler {name}: {error}") from None
        history = after_history(levels, bits)
        candidates = [overall] + [found for found in history.values() if found and found[1] <= HISTORY_SPREAD_MV]
        result[name] = {"threshold": max(candidates, key=lambda found: abs(found[0])),
                        "overall": overall, "after": history}
    return final, verified, result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        final, verified, result = residuals(read_log(Path(folder) / LOG_NAME))
    except OffsetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, code in zip(SAMPLERS, final):
        print(f"code_{name} = {text(code)}")
    for name, flag in zip(SAMPLERS, verified):
        if not flag:
            print(f"note: sampler {name} was not verified, so the logic raises its wire's fail bit")
    for name in SAMPLERS:
        value, spread, overlap = result[name]["threshold"]
        print(f"residual_{name}_mv = {value:.3f}")
        if overlap:
            print(f"note: sampler {name} decided both ways over {2 * spread:.3f} mV; the end farther from zero stands")
        else:
            print(f"note: sampler {name} flips within {spread:.3f} mV of that level")
        after = result[name]["after"]
        for before in (0, 1):
            if after[before]:
                print(f"note: sampler {name} after a {before} flips at {after[before][0]:.3f} "
                      f"within {after[before][1]:.3f} mV")
    print(f"residual_mv = {max(abs(found['threshold'][0]) for found in result.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

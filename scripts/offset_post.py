#!/usr/bin/env python3
"""Residual offsets of the three samplers after the logic's offset search and verify, replayed on
each sampler's threshold curve, from the offset bench's log."""
import argparse
import math
import os
import sys
from pathlib import Path

SAMPLERS = ("d", "ep", "en")
SEARCH_STEPS = 8
MAGNITUDE_BITS = 7
LARGEST = (1 << MAGNITUDE_BITS) - 1
VOTES = 4                     # counted decisions a step, as the logic takes them
EQUALISED_VOTES = 2           # equalised windows a run gives at its codes
VERIFY_ROUNDS = 6             # three rounds beyond the held code before the logic's time-out
STAGES = 3
LOW, HIGH = 0.2, 0.8          # decided levels of q, fractions of the supply
LOG_NAME = "offset_trials.txt"
HISTORY_SPREAD_MV = 1.0       # a threshold after one history counts when bracketed this closely
ROUNDING_MV = 0.002           # the deck prints levels it has rounded to 1 uV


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


def _ladder(value, where):
    code = _whole(value, where)
    if not 0 <= code <= 2 * LARGEST + 1:
        raise OffsetError(f"{where}: ladder code {code} out of range")
    return code


def _flag(value, where):
    if value not in (0.0, 1.0):
        raise OffsetError(f"{where}: flag {value:g} is not 0 or 1")
    return int(value)


def read_log(path):
    """Supply, each stage's codes, equalised windows and trials, the equalised level, the curve
    points, final codes and verify flags of one run."""
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"no bench log {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["bench", "offset"]:
        raise OffsetError(f"{path}: not an offset bench log")
    if lines[-1] != ["end"]:
        raise OffsetError(f"{path}: the run stopped before the end of its log")
    log = {"supply": None, "level": None, "stages": [], "curves": [],
           "final": None, "verified": None}
    for number, fields in enumerate(lines[1:-1], start=2):
        where = f"{path}:{number}"
        kind, rest = fields[0], fields[1:]
        if kind == "supply":
            (log["supply"],) = _numbers(rest, 1, where)
        elif kind == "equalised":
            values = _numbers(rest, 6, where)
            if not log["stages"] or _whole(values[0], where) != len(log["stages"]) - 1:
                raise OffsetError(f"{where}: equalised window outside its stage")
            log["stages"][-1]["equalised"].append({"window": _whole(values[1], where), "level": values[2],
                                                   "q": values[3:]})
        elif kind == "level":
            (log["level"],) = _numbers(rest, 1, where)
        elif kind == "stage":
            values = _numbers(rest, 4, where)
            if _whole(values[0], where) != len(log["stages"]):
                raise OffsetError(f"{where}: stage {values[0]:g} out of order")
            log["stages"].append({"codes": [_ladder(value, where) for value in values[1:]], "trials": [],
                                  "equalised": []})
        elif kind == "trial":
            values = _numbers(rest, 8, where)
            if not log["stages"] or _whole(values[0], where) != len(log["stages"]) - 1:
                raise OffsetError(f"{where}: trial outside its stage")
            log["stages"][-1]["trials"].append({"count": _whole(values[1], where), "window": _whole(values[2], where),
                                                "input": values[3], "level": values[4], "q": values[5:]})
        elif kind == "curve":
            values = _numbers(rest, 7, where)
            if _whole(values[0], where) != len(log["curves"]):
                raise OffsetError(f"{where}: curve point {values[0]:g} out of order")
            log["curves"].append({"codes": [_ladder(value, where) for value in values[1:4]],
                                  "thresholds": values[4:]})
        elif kind == "final":
            values = _numbers(rest, 6, where)
            log["final"] = [_code(value, where) for value in values[:3]]
            log["verified"] = [_flag(value, where) for value in values[3:]]
        else:
            raise OffsetError(f"{where}: unknown record {kind!r}")
    if log["supply"] is None or log["supply"] <= 0:
        raise OffsetError(f"{path}: no supply")
    if log["level"] is None:
        raise OffsetError(f"{path}: no equalised level")
    if len(log["curves"]) != 2:
        raise OffsetError(f"{path}: {len(log['curves'])} curve points a sampler, expected 2")
    if log["final"] is None:
        raise OffsetError(f"{path}: no final codes")
    if not 2 <= len(log["stages"]) <= STAGES:
        raise OffsetError(f"{path}: {len(log['stages'])} stages, expected 2 or 3")
    return log


def decision(volts, supply):
    if volts < LOW * supply:
        return 0
    if volts > HIGH * supply:
        return 1
    raise OffsetError(f"q undecided at {volts:.3f} V")


def text(code):
    return ("" if code[0] else "-") + str(code[1])


def ladder(code):
    """Offset-binary ladder code: +m at 128 + m, -m at 127 - m."""
    sign, magnitude = code
    return LARGEST + 1 + magnitude if sign else LARGEST - magnitude


# LOGIC'S SEARCH
# decide(index, code) gives the counted decisions of a sampler at a sign-magnitude code.

def above(bits):
    """Majority of the counted decisions below the input's level; a tie counts as not above."""
    return 2 * sum(bits) < len(bits)


def across(code, threshold_above):
    """One LSB beyond a code toward the other decision, with no step past the end of the range."""
    sign, magnitude = code
    away = threshold_above != sign
    if away:
        return code if magnitude == LARGEST else (sign, magnitude + 1)
    if magnitude == 0:
        return (1 - sign, 1)
    return (sign, magnitude - 1)


def search(decide):
    """Codes at the end of the logic's sign-magnitude search, which starts at +0."""
    codes = [(1, 0)] * len(SAMPLERS)
    for step in range(SEARCH_STEPS):
        weight = 0 if step == 0 else 1 << (MAGNITUDE_BITS - step)
        trial = [(sign, magnitude + weight) for sign, magnitude in codes]
        for index in range(len(SAMPLERS)):
            threshold_above = above(decide(index, trial[index]))
            if step == 0:
                codes[index] = (int(not threshold_above), 0)
            elif threshold_above != trial[index][0]:
                codes[index] = trial[index]
    return codes


def verify(decide, codes):
    """Held codes, verify flags and rounds run of the logic's verify. Even rounds count at the held
    code, odd rounds one LSB beyond it. A round beyond in which no decision differs from the held
    code's majority walks the held code there, and one that differs verifies the sampler. Rounds
    go on until every sampler is verified or the time-out."""
    codes = list(codes)
    verified = [0] * len(SAMPLERS)
    rounds = 0
    while rounds < VERIFY_ROUNDS and not all(verified):
        held_above = [above(decide(index, code)) for index, code in enumerate(codes)]
        beyond = [across(code, held) for code, held in zip(codes, held_above)]
        for index in range(len(SAMPLERS)):
            if verified[index]:
                continue
            toggles = any(bit == int(held_above[index]) for bit in decide(index, beyond[index]))
            if toggles and beyond[index] != codes[index]:
                verified[index] = 1
            elif not toggles:
                codes[index] = beyond[index]
        rounds += 2
    return codes, verified, rounds


def on_line(curves, level, measured=None):
    """Decisions of the logic's counted windows: the equalised votes where a run had the code
    (measured, by sampler and ladder code), else on the line through the sampler's two curve
    points, every vote alike, 1 where the threshold lies below the equalised level."""
    measured = measured or {}

    def decide(index, code):
        if (index, ladder(code)) in measured:
            return measured[(index, ladder(code))]
        (from_code, from_mv), (to_code, to_mv) = [(curve["codes"][index], curve["thresholds"][index])
                                                  for curve in curves]
        slope = (to_mv - from_mv) / (to_code - from_code)
        threshold = from_mv + slope * (ladder(code) - from_code)
        return [0 if threshold > level else 1] * EQUALISED_VOTES
    return decide


def equalised_votes(stage, supply, windows):
    """Decisions of the given equalised windows of a stage, one list a sampler."""
    rows = stage["equalised"]
    if [row["window"] for row in rows] != list(windows):
        raise OffsetError(f"equalised windows {[row['window'] for row in rows]}, expected {list(windows)}")
    return [[decision(row["q"][index], supply) for row in rows] for index in range(len(SAMPLERS))]


# THRESHOLDS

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


def midpoint(levels, decisions):
    """Middle of the highest level decided 0 and the lowest decided 1, as the deck takes a curve
    point."""
    threshold(levels, decisions)
    zeros = [level for level, bit in zip(levels, decisions) if bit == 0]
    ones = [level for level, bit in zip(levels, decisions) if bit == 1]
    return (max(zeros) + min(ones)) / 2


def after_history(levels, decisions):
    """Thresholds after a decision of 0 and after a 1, each from the trials that follow one, or
    None where those trials do not bracket it."""
    found = {}
    for before in (0, 1):
        own = [index for index in range(1, len(levels)) if decisions[index - 1] == before]
        bits = [decisions[index] for index in own]
        found[before] = threshold([levels[index] for index in own], bits) if 0 in bits and 1 in bits else None
    return found


def _trial_bits(trials, index, supply):
    return [decision(trial["q"][index], supply) for trial in trials]


def _check_trials(stage, number):
    trials = stage["trials"]
    if len(trials) < 2:
        raise OffsetError(f"stage {number}: {len(trials)} trials, at least 2 needed")
    if [trial["count"] for trial in trials] != list(range(len(trials))):
        raise OffsetError(f"stage {number}: trials out of order")
    windows = [trial["window"] for trial in trials]
    if any(later <= earlier for earlier, later in zip(windows, windows[1:])):
        raise OffsetError(f"stage {number}: trial windows out of order")


def residuals(log):
    """Final codes, verify flags, curve slopes, and for each sampler the threshold in use farthest
    from zero at the final code: over all its trials, and over the trials after a 0 and after a 1
    where those bracket it closely, since a decision shifts the next one's threshold."""
    supply, stages, curves = log["supply"], log["stages"], log["curves"]

    # equalised level and votes
    level = sum(row["level"] for row in stages[0]["equalised"]) / max(1, len(stages[0]["equalised"]))
    votes = [equalised_votes(stage, supply, (2, 3) if number == 0 else (4, 5))
             for number, stage in enumerate(stages)]
    if abs(level - log["level"]) > ROUNDING_MV:
        raise OffsetError(f"equalised level {log['level']:.3f} mV, its windows give {level:.3f} mV")

    # curve points
    if stages[0]["codes"] != [LARGEST + 1] * len(SAMPLERS):
        raise OffsetError(f"stage 0 at ladder codes {stages[0]['codes']}, expected +0")
    for number, curve in enumerate(curves):
        stage = stages[number]
        _check_trials(stage, number)
        if curve["codes"] != stage["codes"]:
            raise OffsetError(f"curve point {number} at ladder codes {curve['codes']}, its stage ran at {stage['codes']}")
        levels = [trial["level"] for trial in stage["trials"]]
        for index, name in enumerate(SAMPLERS):
            try:
                found = midpoint(levels, _trial_bits(stage["trials"], index, supply))
            except OffsetError as error:
                raise OffsetError(f"stage {number}, sampler {name}: {error}") from None
            if abs(found - curve["thresholds"][index]) > ROUNDING_MV:
                raise OffsetError(f"stage {number}, sampler {name}: curve point {curve['thresholds'][index]:.3f} mV, "
                                  f"its trials give {found:.3f} mV")
    for index, name in enumerate(SAMPLERS):
        if curves[1]["codes"][index] == curves[0]["codes"][index]:
            raise OffsetError(f"sampler {name}: both curve points at ladder code {curves[0]['codes'][index]}")

    # search and verify on the curve and the votes
    measured = {}
    for number in (0, 1):
        for index in range(len(SAMPLERS)):
            measured[(index, stages[number]["codes"][index])] = votes[number][index]
    decide = on_line(curves, log["level"], measured)
    final, verified, _ = verify(decide, search(decide))
    if final != log["final"]:
        raise OffsetError(f"final codes {' '.join(text(code) for code in log['final'])}, "
                          f"the logic gives {' '.join(text(code) for code in final)}")
    if verified != log["verified"]:
        raise OffsetError(f"verify flags {log['verified']}, the logic gives {verified}")

    # residual at the final codes
    final_ladder = [ladder(code) for code in final]
    if len(stages) == STAGES:
        if final_ladder == stages[1]["codes"]:
            raise OffsetError("stage 2 ran at stage 1's codes")
    elif final_ladder != stages[1]["codes"]:
        raise OffsetError(f"no stage at the final ladder codes {final_ladder}")
    last = stages[-1]
    if last["codes"] != final_ladder:
        raise OffsetError(f"residual trials at ladder codes {last['codes']}, the final codes are {final_ladder}")
    _check_trials(last, len(stages) - 1)
    levels = [trial["level"] for trial in last["trials"]]
    result = {}
    for index, name in enumerate(SAMPLERS):
        bits = _trial_bits(last["trials"], index, supply)
        try:
            overall = threshold(levels, bits)
        except OffsetError as error:
            raise OffsetError(f"sampler {name}: {error}") from None
        history = after_history(levels, bits)
        candidates = [overall] + [found for found in history.values() if found and found[1] <= HISTORY_SPREAD_MV]
        (from_code, from_mv), (to_code, to_mv) = [(curve["codes"][index], curve["thresholds"][index])
                                                  for curve in curves]
        result[name] = {"threshold": max(candidates, key=lambda found: abs(found[0])),
                        "overall": overall, "after": history,
                        "step": (to_mv - from_mv) / (to_code - from_code),
                        "final_votes": votes[-1][index],
                        "curve_above": above(on_line(curves, log["level"])(index, final[index]))}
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
        log = read_log(Path(folder) / LOG_NAME)
        final, verified, result = residuals(log)
    except OffsetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, code in zip(SAMPLERS, final):
        print(f"code_{name} = {text(code)}")
    for name, flag in zip(SAMPLERS, verified):
        if not flag:
            print(f"note: sampler {name} was not verified, so the logic raises its wire's fail bit")
    for name in SAMPLERS:
        found = result[name]
        value, spread, overlap = found["threshold"]
        print(f"residual_{name}_mv = {value:.3f}")
        print(f"note: sampler {name} curve step {found['step']:.3f} mV a code")
        if above(found["final_votes"]) != found["curve_above"]:
            print(f"note: sampler {name} at its final code voted {found['final_votes']} with the outputs "
                  f"equalised, against the curve's side")
        if overlap:
            print(f"note: sampler {name} decided both ways over {2 * spread:.3f} mV; the end farther from zero stands")
        else:
            print(f"note: sampler {name} flips within {spread:.3f} mV of that level")
        for before in (0, 1):
            if found["after"][before]:
                print(f"note: sampler {name} after a {before} flips at {found['after'][before][0]:.3f} "
                      f"within {found['after'][before][1]:.3f} mV")
    print(f"residual_mv = {max(abs(found['threshold'][0]) for found in result.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

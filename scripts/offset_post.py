#!/usr/bin/env python3
"""Residual offsets of the three samplers after the offset search, from the offset bench's log."""
import argparse
import os
import sys
from pathlib import Path

SAMPLERS = ("d", "ep", "en")
SEARCH_STEPS = 8
MAGNITUDE_BITS = 7
LOW, HIGH = 0.2, 0.8          # decided levels of q, fractions of the supply
LOG_NAME = "offset_trials.txt"
HISTORY_SPREAD_MV = 1.0       # a threshold after one history counts when bracketed this closely


class OffsetError(Exception):
    pass


def _numbers(fields, count, where, kinds):
    if len(fields) != count:
        raise OffsetError(f"{where}: {len(fields)} fields, expected {count}")
    try:
        return [kind(float(field)) if kind is int else float(field) for field, kind in zip(fields, kinds)]
    except ValueError:
        raise OffsetError(f"{where}: unreadable number") from None


def _whole(value, where):
    if value != int(value):
        raise OffsetError(f"{where}: code {value} is not whole")
    return int(value)


def read_log(path):
    """Supply, search rows, final codes and trial rows of one run."""
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"no bench log {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["bench", "offset"]:
        raise OffsetError(f"{path}: not an offset bench log")
    if lines[-1] != ["end"]:
        raise OffsetError(f"{path}: the run stopped before the end of its log")
    log = {"supply": None, "search": [], "final": None, "trials": []}
    for number, fields in enumerate(lines[1:-1], start=2):
        where = f"{path}:{number}"
        kind, rest = fields[0], fields[1:]
        if kind == "supply":
            (log["supply"],) = _numbers(rest, 1, where, [float])
        elif kind == "sar":
            values = _numbers(rest, 9, where, [float] * 9)
            log["search"].append({"step": _whole(values[0], where), "window": _whole(values[1], where),
                                  "codes": [_whole(value, where) for value in values[2:5]],
                                  "level": values[5], "q": values[6:9]})
        elif kind == "final":
            log["final"] = [_whole(value, where) for value in _numbers(rest, 3, where, [float] * 3)]
        elif kind == "trial":
            values = _numbers(rest, 7, where, [float] * 7)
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


def replay_search(rows, supply):
    """Codes of the sign-magnitude search from the logged decisions, checked against the codes
    that the bench applied. Each step takes the majority of its counted windows."""
    steps = sorted({row["step"] for row in rows})
    if steps != list(range(SEARCH_STEPS)):
        raise OffsetError(f"search steps {steps}, expected 0 to {SEARCH_STEPS - 1}")
    windows = None
    sign = [0] * len(SAMPLERS)
    magnitude = [0] * len(SAMPLERS)
    for step in steps:
        own = [row for row in rows if row["step"] == step]
        numbers = [row["window"] for row in own]
        if numbers != list(range(1, len(own) + 1)):
            raise OffsetError(f"search step {step}: windows {numbers}")
        if windows is None:
            windows = len(own)
            if windows % 2 == 0:
                raise OffsetError(f"{windows} counted windows leave ties")
        elif len(own) != windows:
            raise OffsetError(f"search step {step}: {len(own)} windows, expected {windows}")
        weight = 0 if step == 0 else 1 << (MAGNITUDE_BITS - step)
        trial = [value + weight for value in magnitude]
        expected = [(1 if s else -1) * value for s, value in zip(sign, trial)]
        for row in own:
            if row["codes"] != expected:
                raise OffsetError(f"search step {step}: codes {row['codes']}, the search gives {expected}")
        for index in range(len(SAMPLERS)):
            ones = sum(decision(row["q"][index], supply) for row in own)
            majority = int(2 * ones > windows)
            if step == 0:
                sign[index] = majority
            elif majority == sign[index]:
                magnitude[index] = trial[index]
    return [(1 if s else -1) * value for s, value in zip(sign, magnitude)]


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
    """Final codes, and for each sampler the threshold in use farthest from zero: over all trials,
    and over the trials after a 0 and after a 1 where those bracket it closely, since a decision
    shifts the next one's threshold."""
    final = replay_search(log["search"], log["supply"])
    if final != log["final"]:
        raise OffsetError(f"final codes {log['final']}, the search gives {final}")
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
    return final, result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        final, result = residuals(read_log(Path(folder) / LOG_NAME))
    except OffsetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, code in zip(SAMPLERS, final):
        print(f"code_{name} = {code}")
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

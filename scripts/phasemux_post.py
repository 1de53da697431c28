#!/usr/bin/env python3
"""Phase steps, glitches, select margin, delay and duty cycle from the phasemux bench waveforms."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

PERIOD_PS = 1250.0
PHASES = 16
WIDTH_SLACK_PS = 40.0
STEP_PS = PERIOD_PS / PHASES
DIVIDE = 4
COLUMNS = ("time", "v(p0)", "v(clk)", "v(int_a)", "v(div)",
           "v(g3)", "v(g2)", "v(g1)", "v(g0)", "v(vdd_mux)")
LOW, HIGH = 0.2, 0.8          # full-swing thresholds, fraction of the supply
SETTLED_PS = 2.0 * PERIOD_PS  # int_a edges measured in the last two cycles of a code
MIN_CODE_PS = 4.0 * PERIOD_PS
SPREAD_PS = 5.0               # edges of one code must agree within this
# level 0 pairs of phases 4g,4g+1 switch on s0a, pairs 4g+2,4g+3 on s0b
SELECTS = ("s0a", "s0b", "s1", "s2", "s3")
SELECT_COLUMNS = (("time",)
                  + tuple(f"v(xmux.{name})" for name in SELECTS)
                  + tuple(f"v(xmux.{name}_n)" for name in SELECTS)
                  + tuple(f"v(p{k})" for k in range(1, PHASES))
                  + tuple(f"v(xmux.n0_{i})" for i in range(8))
                  + tuple(f"v(xmux.m{i})" for i in range(4))
                  + ("v(xmux.n2_0)", "v(xmux.n2_1)"))
# inputs of each tree level by Gray address shifted right by the level; the restore
# inverter after level 1 carries the phases inverted into levels 2 and 3
PHASE_AT = {k ^ (k >> 1): k for k in range(PHASES)}
LEVEL_INPUTS = {
    0: [f"v(p{PHASE_AT[address]})" for address in range(PHASES)],
    1: [f"v(xmux.n0_{i})" for i in range(8)],
    2: [f"v(xmux.m{i})" for i in range(4)],
    3: ["v(xmux.n2_0)", "v(xmux.n2_1)"],
}
INVERTED = {0: False, 1: False, 2: True, 3: True}


class BenchError(Exception):
    pass


def read_waves(path, columns=COLUMNS):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise BenchError(f"empty waveform file {path}")
        missing = [name for name in columns if name not in names]
        if missing:
            raise BenchError(f"{path}: columns missing: {' '.join(missing)}")
        try:
            table = np.loadtxt(handle, ndmin=2, comments=None)
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from None
    if table.size and table.shape[1] != len(names):
        raise BenchError(f"{path}: {table.shape[1]} fields, expected {len(names)}")
    if len(table) < 100:
        raise BenchError(f"{path}: only {len(table)} time points")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: non-finite values")
    step = np.diff(table[:, names.index("time")])
    if np.any(step < 0):
        raise BenchError(f"{path}: time goes backwards")
    # wrdata rounds time to its digits, so two close points can print alike
    table = table[np.concatenate((step > 0, [True]))]
    waves = {name: table[:, names.index(name)] for name in columns}
    waves["time"] = waves["time"] * 1e12
    return waves


def crossing(time, wave, index, level):
    """Time where the wave crosses level between samples index-1 and index."""
    t0, t1 = time[index - 1], time[index]
    v0, v1 = wave[index - 1], wave[index]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(time, wave, supply):
    """Full-swing edges as (time at mid-supply, +1 or -1), and the count of runts.

    An edge goes from below 20 % to above 80 % of the supply or back. An excursion
    that leaves one band and returns to it without reaching the other is a runt.
    """
    low, mid, high = LOW * supply, 0.5 * supply, HIGH * supply
    zone = np.where(wave < low, 0, np.where(wave > high, 2, 1))
    found = []
    runts = 0
    state = zone[0] if zone[0] != 1 else None
    left = False
    last_mid = None
    # only samples where the zone changes or the wave crosses mid-supply can move the state
    before, after = wave[:-1], wave[1:]
    moved = (zone[1:] != zone[:-1]) | ((before - mid) * (after - mid) < 0) | ((after == mid) & (before != mid))
    for index in np.flatnonzero(moved) + 1:
        if (wave[index - 1] - mid) * (wave[index] - mid) < 0 or (wave[index] == mid != wave[index - 1]):
            last_mid = crossing(time, wave, index, mid)
        here = zone[index]
        if here == 1:
            if state is not None:
                left = True
            continue
        if state is None:
            state = here
            left = False
            continue
        if here == state:
            if left:
                runts += 1
            left = False
            continue
        if last_mid is not None:
            found.append((last_mid, 1 if here == 2 else -1))
        state = here
        left = False
    return found, runts


def edge_errors(rises, period):
    """Extra, missing and misplaced rising edges against a clock of this period."""
    errors = 0
    if len(rises) < 2:
        return 1
    reference = rises[0]
    for edge in rises[1:]:
        interval = edge - reference
        cycles = round(interval / period)
        if cycles == 0:
            errors += 1
            continue
        errors += cycles - 1
        if abs(interval - cycles * period) > 0.25 * period:
            errors += 1
        reference = edge
    return errors


def width_errors(edges, period, slack):
    """High and low pulses that are cut or stretched beyond one step (plus slack) from half a
    period: a select change inside the wrong window leaves such a pulse with no extra edge."""
    errors = 0
    shortest = period / 2 - STEP_PS - slack
    longest = period / 2 + STEP_PS + slack
    for (start, _), (stop, _) in zip(edges, edges[1:]):
        if not shortest <= stop - start <= longest:
            errors += 1
    return errors


def wrap(value, period=PERIOD_PS):
    """Value folded into (-period/2, period/2]."""
    folded = math.fmod(value + period / 2, period)
    if folded <= 0:
        folded += period
    return folded - period / 2


def circular_mean(values, period=PERIOD_PS):
    angles = np.asarray(values) * 2 * math.pi / period
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return (mean * period / (2 * math.pi)) % period


def code_segments(waves, supply):
    """(start, end, code index) for every held Gray code, in order."""
    bits = [waves[f"v(g{bit})"] > supply / 2 for bit in (3, 2, 1, 0)]
    gray = bits[0] * 8 + bits[1] * 4 + bits[2] * 2 + bits[3] * 1
    binary = gray.copy()
    shift = gray >> 1
    while np.any(shift):
        binary ^= shift
        shift >>= 1
    time = waves["time"]
    change = np.flatnonzero(np.diff(binary)) + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [len(time) - 1]))
    segments = []
    for start, end in zip(starts, ends):
        segments.append((time[start], time[end], int(binary[start])))
    return segments


def phase_of(edge_times, p0_rises, period=PERIOD_PS):
    """Phases of edges against the preceding p0 rising edge."""
    p0 = np.asarray(p0_rises)
    phases = []
    for edge in edge_times:
        index = np.searchsorted(p0, edge) - 1
        if index < 0:
            continue
        phases.append((edge - p0[index]) % period)
    return phases


def settled_phase(rises, p0_rises, start, end, what):
    window = [edge for edge in rises if end - SETTLED_PS <= edge < end]
    phases = phase_of(window, p0_rises)
    if len(phases) < 2:
        raise BenchError(f"{what}: fewer than two edges settled in code held {start:.0f} to {end:.0f} ps")
    mean = circular_mean(phases)
    spread = max(abs(wrap(phase - mean)) for phase in phases)
    if spread > SPREAD_PS:
        raise BenchError(f"{what}: edges spread {spread:.1f} ps in code held {start:.0f} to {end:.0f} ps")
    return mean


def gray(code):
    return code ^ (code >> 1)


def crossings(time, wave, level, start, stop):
    """Times where the wave crosses level, either way, between start and stop."""
    above = wave > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        moment = crossing(time, wave, index, level)
        if start <= moment <= stop:
            found.append(moment)
    return found


def low_windows(time, first, second, level, inverted):
    """(start, end) of every stretch where both waves carry a low phase."""
    states = []
    for wave in (first, second):
        states.append(wave > level if inverted else wave < level)
    both = states[0] & states[1]
    windows = []
    change = np.flatnonzero(both[1:] != both[:-1]) + 1
    bounds = np.concatenate(([0], change, [len(time)]))
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if not both[begin]:
            continue
        if begin == 0:
            opened = time[0]
        else:
            opened = max(crossing(time, wave, begin, level)
                         for wave, state in zip((first, second), states)
                         if state[begin] and not state[begin - 1])
        if end == len(time):
            closed = time[-1]
        else:
            closed = min(crossing(time, wave, end, level)
                         for wave, state in zip((first, second), states)
                         if state[end - 1] and not state[end])
        windows.append((opened, closed))
    return windows


def select_margin(time, selects, inputs, inverted, supply, start, stop):
    """Margin of one select change inside the window where both phases at its level are low.

    The change runs from the first to the last mid-supply crossing of the select pair after
    start. The margin is the smaller distance from it to the window's edges, negative when
    it leaves the window.
    """
    level = supply / 2
    moves = []
    for wave in selects:
        found = crossings(time, wave, level, start, stop)
        if not found:
            raise BenchError(f"select did not move between {start:.0f} and {stop:.0f} ps")
        moves.append(found[0])
    first, last = min(moves), max(moves)
    windows = low_windows(time, inputs[0], inputs[1], level, inverted)
    if not windows:
        raise BenchError(f"the phases at the select change near {first:.0f} ps are never both low")
    return max(min(first - opened, closed - last) for opened, closed in windows)


def select_name(bit, code):
    """Select pair that moves when the Gray bit changes from this code."""
    if bit:
        return f"s{bit}"
    return "s0a" if code % 4 < 2 else "s0b"


def select_margins(waves, segments, supply):
    """Select margin of every code change, with the level and the codes."""
    time = waves["time"]
    margins = []
    for (_, _, old), (begin, stop, new) in zip(segments, segments[1:]):
        changed = gray(old) ^ gray(new)
        if changed == 0 or changed & (changed - 1):
            raise BenchError(f"code {old} to {new} changes more than one Gray bit")
        bit = changed.bit_length() - 1
        name = select_name(bit, old)
        selects = (waves[f"v(xmux.{name})"], waves[f"v(xmux.{name}_n)"])
        names = LEVEL_INPUTS[bit]
        inputs = (waves[names[gray(old) >> bit]], waves[names[gray(new) >> bit]])
        margin = select_margin(time, selects, inputs, INVERTED[bit], supply, begin, stop)
        margins.append((margin, bit, old, new))
    return margins


def merge(waves, select):
    if len(waves["time"]) != len(select["time"]) or not np.allclose(waves["time"], select["time"]):
        raise BenchError("the two waveform files have different time points")
    merged = dict(waves)
    merged.update(select)
    return merged


def analyse(waves, detail=None):
    time = waves["time"]
    supply = float(np.median(waves["v(vdd_mux)"]))
    if not 1.0 < supply < 2.5:
        raise BenchError(f"supply {supply} V out of range")
    p0_edges, p0_runts = edges(time, waves["v(p0)"], supply)
    clk_edges, _ = edges(time, waves["v(clk)"], supply)
    int_edges, _ = edges(time, waves["v(int_a)"], supply)
    div_edges, _ = edges(time, waves["v(div)"], supply)
    p0_rises = [t for t, sense in p0_edges if sense > 0]
    clk_rises = [t for t, sense in clk_edges if sense > 0]
    int_rises = [t for t, sense in int_edges if sense > 0]
    div_rises = [t for t, sense in div_edges if sense > 0]
    if p0_runts or edge_errors(p0_rises, PERIOD_PS):
        raise BenchError("the bench phase p0 is not a clean clock")

    segments = [segment for segment in code_segments(waves, supply)
                if segment[1] - segment[0] >= MIN_CODE_PS]
    if len(segments) < 2:
        raise BenchError("fewer than two held codes")

    # glitches from the first settled edge on
    begin = segments[0][1] - SETTLED_PS
    clk_rises_run = [t for t in clk_rises if t >= begin]
    div_rises_run = [t for t in div_rises if t >= begin]
    clk_runts_run = edges(time[time >= begin], waves["v(clk)"][time >= begin], supply)[1]
    div_runts_run = edges(time[time >= begin], waves["v(div)"][time >= begin], supply)[1]
    clk_edges_run = [edge for edge in clk_edges if edge[0] >= begin]
    glitches = (clk_runts_run + div_runts_run
                + edge_errors(clk_rises_run, PERIOD_PS)
                + edge_errors(div_rises_run, DIVIDE * PERIOD_PS)
                + width_errors(clk_edges_run, PERIOD_PS, WIDTH_SLACK_PS))

    # phase of int_a and clk in every code
    int_phase = []
    clk_phase = []
    duty = []
    for start, end, code in segments:
        int_phase.append(settled_phase(int_rises, p0_rises, start, end, "int_a"))
        clk_phase.append(settled_phase(clk_rises, p0_rises, start, end, "clk"))
        falls = [t for t, sense in clk_edges if sense < 0 and end - SETTLED_PS <= t < end]
        rises = [t for t in clk_rises if end - SETTLED_PS - PERIOD_PS <= t < end]
        for fall in falls:
            before = [t for t in rises if t < fall]
            if before:
                duty.append((fall - before[-1]) / PERIOD_PS * 100)

    steps = []
    covered = set()
    for index in range(1, len(segments)):
        old, new = segments[index - 1][2], segments[index][2]
        change = wrap(int_phase[index] - int_phase[index - 1])
        if new == (old + 1) % PHASES:
            steps.append(change)
            covered.add((old, "up"))
        elif new == (old - 1) % PHASES:
            steps.append(-change)
            covered.add((new, "down"))
        else:
            raise BenchError(f"code {old} to {new} is not a single step")
    absent = [f"{k}{sense}" for k in range(PHASES) for sense in ("up", "down")
              if (k, sense) not in covered]
    if absent:
        raise BenchError("steps not covered: " + " ".join(absent))

    delays = []
    for (start, end, code), phase in zip(segments, clk_phase):
        delays.append((phase - code * STEP_PS) % PERIOD_PS)
    if not duty:
        raise BenchError("no clk cycle for the duty cycle")
    margins = select_margins(waves, segments, supply)
    if detail is not None:
        detail.extend(margins)
    return {
        "select_margin_ps": min(margin for margin, *_ in margins),
        "step_min_ps": min(steps),
        "step_max_ps": max(steps),
        "glitches": glitches,
        "clk_delay_min_ps": min(delays),
        "clk_delay_max_ps": max(delays),
        "clk_duty_min_pct": min(duty),
        "clk_duty_max_pct": max(duty),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("waves", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/phasemux.txt)")
    parser.add_argument("select", nargs="?", help="select wrdata file (default: phasemux_select.txt beside it)")
    parser.add_argument("--steps", action="store_true", help="print the select margin of every step")
    args = parser.parse_args(argv)
    path = args.waves
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("phasemux_post: no waveform file and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = Path(folder) / "phasemux.txt"
    select = args.select or Path(path).parent / "phasemux_select.txt"
    detail = []
    try:
        waves = merge(read_waves(path), read_waves(select, SELECT_COLUMNS))
        figures = analyse(waves, detail)
    except BenchError as error:
        print(f"phasemux_post: {error}", file=sys.stderr)
        return 1
    if args.steps:
        for margin, bit, old, new in detail:
            print(f"# step {old:2d} to {new:2d}, level {bit}: select margin {margin:7.1f} ps")
    for name, value in figures.items():
        if name == "glitches":
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.2f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())

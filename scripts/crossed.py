#!/usr/bin/env python3
import argparse
import math
import re
import resource
import subprocess
import sys
import tomllib
import traceback
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import corner  # noqa: E402
import integrator_char as ic  # noqa: E402
import phasemux_post  # noqa: E402
import s21  # noqa: E402
import sampler_char  # noqa: E402
import test_channel  # noqa: E402
import test_clkgen  # noqa: E402
import test_deser  # noqa: E402
import test_driver  # noqa: E402
import thresholds  # noqa: E402

BUILD = ROOT / "build" / "crossed"
DOC = ROOT / "doc" / "crossed_corners.rst"
COMMAND = "make crossed"
NETLISTS = ROOT / "netlists"
JOBS = 3
BLOCKS = ("driver", "channel", "clkgen", "deser", "integrator", "sampler", "phasemux")
# The trim DACs stay schematic beside the sampler, so every sampler bench needs both.
SAMPLER_CELLS = ("letnull_sampler", "letnull_trimdac")

# LIMITS

EDGE_MIN_PS, EDGE_MAX_PS = 20.0, 250.0
ROUT_MIN, ROUT_MAX = 60.0, 95.0
DUTY_MAX_PS = test_driver.DUTY_LIMIT * 1e12
LOSS_MIN_DB, LOSS_MAX_DB = 1.9, 2.1
WIDTH_MIN_PS, WIDTH_MAX_PS = 545.0, 605.0
GAP_MIN_PS, GAP_MAX_PS = 25.0, 90.0
HOLD_MAX_PS = 230.0
PRECHARGE_MIN_PS = 420.0
OPEN_MARGIN_PS = 30.0
SAMPLER_LAG_MAX_PS = 20.0
LAUNCH_MAX_PS = 600.0
CODES = (-40, 20, 40)
STEP_TT_MV = 4.0
RANGE_OF_V0 = 1.25
LINEARITY_CODES = 3.0
RESOLVE_MV = 5.0
CLK_TO_Q_MAX_PS = 400.0
MUX_STEP_MIN_PS, MUX_STEP_MAX_PS = 40.0, 120.0
SELECT_MARGIN_PS = 50.0

# A crossed corner takes the hold floor and the bench timing of the locked corner of its process.
LOCKED_OF_PROCESS = {"ss": "ss_hot", "ff": "ff_cold", "tt": "tt"}
HOLD_MIN_PS = {"tt": 130.0, "ss_hot": 150.0, "ff_cold": 110.0}

Check = namedtuple("Check", "name value limit passed")
Recorded = namedtuple("Recorded", "figures result")   # a row kept from the earlier record
Run = namedtuple("Run", "command blocks cpu_minutes")


class CrossedError(RuntimeError):
    pass


def crossed_corners():
    return corner.crossed()


def locked_of(name):
    return LOCKED_OF_PROCESS[crossed_corners()[name]["process"]]


def vdd_of(name):
    return crossed_corners()[name]["vdd"]


def within(value, low=-math.inf, high=math.inf):
    return bool(np.isfinite(value) and low <= value <= high)


# DRIVER

def driver(name, folder):
    edges = test_driver.EDGES
    body = test_driver.edge_body()
    edge_folder = folder / "edge"
    edge_folder.mkdir(parents=True, exist_ok=True)
    found = simulate_driver(edge_folder, name, body, edges)
    rout_folder = folder / "rout"
    rout_folder.mkdir(parents=True, exist_ok=True)
    found.update(simulate_driver(rout_folder, name, test_driver.ROUT_BODY, ["rout_low", "rout_high"]))
    duty_folder = folder / "duty"
    duty_folder.mkdir(parents=True, exist_ok=True)
    try:
        spread = test_driver.duty_run(duty_folder, name)["pad_far"]["spread"] * 1e12
    except (pytest.fail.Exception, ValueError) as error:
        raise CrossedError(f"duty cycle: {str(error).splitlines()[0]}") from None
    worst = max(found[edge] for edge in edges) * 1e12
    fastest = min(found[edge] for edge in edges) * 1e12
    return [
        Check("pad edge 10-90 %", f"{fastest:.0f} to {worst:.0f} ps", f"{EDGE_MIN_PS:.0f} to {EDGE_MAX_PS:.0f} ps",
              within(fastest, EDGE_MIN_PS) and within(worst, high=EDGE_MAX_PS)),
        Check("ones less zeros at the far pad", f"{spread:+.1f} ps", f"within {DUTY_MAX_PS:.0f} ps",
              within(abs(spread), high=DUTY_MAX_PS)),
        Check("output resistance", f"{found['rout_low']:.0f} / {found['rout_high']:.0f} ohm",
              f"{ROUT_MIN:.0f} to {ROUT_MAX:.0f} ohm, judged at tt only", None),
    ]


def simulate_driver(folder, name, body, names):
    try:
        return test_driver.simulate(folder, name, body, names)
    except pytest.fail.Exception as error:
        raise CrossedError(str(error).splitlines()[0]) from None


# CHANNEL

def channel(name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corner.header(name))
    deck = f"""channel loss
.include header.spice
.include {test_channel.TRACE}
Vsrc src 0 dc 0 ac 1
{test_channel.PORTS}
.control
set num_threads=1
ac lin 3 700meg 900meg
wrdata ac.txt v(v_out) v(src)
.endc
.end
"""
    run_deck(folder, "ac", deck)
    frequency, (v_out, v_source) = s21.read_ac(folder / "ac.txt", 2)
    loss = s21.loss_db(frequency, s21.s21(v_out, v_source), 800e6)
    judged = crossed_corners()[name]["temp"] == 25
    return [Check("loss at 800 MHz", f"{loss:.2f} dB", f"{LOSS_MIN_DB} to {LOSS_MAX_DB} dB at 25 C",
                  within(loss, LOSS_MIN_DB, LOSS_MAX_DB) if judged else None)]


def run_deck(folder, name, text, timeout=900):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise CrossedError(f"ngspice {name} failed, see {folder / (name + '.log')}")
    return log


# CLOCK GENERATOR

def clock_timing(waves, vdd, after=test_clkgen.SETTLE):
    """Window, gap, hold, precharge and opening margin of both halves, in ps, from int and rst."""
    time = waves["time"]

    def edges(node, rising):
        found = test_clkgen.crossings(time, waves[f"v({node})"], vdd / 2, rising)
        return found[found > after]

    result = {}
    for half in "ab":
        int_rise, int_fall = edges(f"int_{half}", True), edges(f"int_{half}", False)
        rst_rise, rst_fall = edges(f"rst_{half}", True), edges(f"rst_{half}", False)
        result[f"width_{half}"] = test_clkgen.delays(int_rise, int_fall) * 1e12
        result[f"hold_{half}"] = test_clkgen.delays(int_fall, rst_rise) * 1e12
        result[f"precharge_{half}"] = test_clkgen.delays(rst_rise, rst_fall) * 1e12
        result[f"open_{half}"] = test_clkgen.delays(rst_fall, int_rise) * 1e12
        if "v(smp_a)" in waves:
            result[f"lag_{half}"] = test_clkgen.nearest(int_fall, edges(f"smp_{half}", True)) * 1e12
    for first, second in (("a", "b"), ("b", "a")):
        result[f"gap_{first}{second}"] = test_clkgen.delays(edges(f"int_{first}", False),
                                                            edges(f"int_{second}", True)) * 1e12
    for key, values in result.items():
        if len(values) == 0:
            raise CrossedError(f"no {key} interval in the run")
    return result


def spread(result, prefix):
    values = np.concatenate([values for key, values in result.items() if key.startswith(prefix)])
    return float(values.min()), float(values.max())


def clkgen(name, folder):
    stop = test_clkgen.STOP
    deck = (test_clkgen.clkgen_bench(name, stop, test_clkgen.START, test_clkgen.SYNC, test_clkgen.SLIPS)
            + test_clkgen.control(stop, "clkgen.txt", test_clkgen.VECTORS))
    waves = finish(test_clkgen.start_run(deck, folder, "clkgen"), folder, "clkgen", "clkgen.txt", stop)
    result = clock_timing(waves, vdd_of(name))
    hold_floor = HOLD_MIN_PS[locked_of(name)]
    width, gap, hold = spread(result, "width"), spread(result, "gap"), spread(result, "hold")
    precharge, opening, lag = spread(result, "precharge"), spread(result, "open"), spread(result, "lag")
    checks = [
        Check("window", f"{width[0]:.0f} to {width[1]:.0f} ps", f"{WIDTH_MIN_PS:.0f} to {WIDTH_MAX_PS:.0f} ps",
              within(width[0], WIDTH_MIN_PS) and within(width[1], high=WIDTH_MAX_PS)),
        Check("gap", f"{gap[0]:.0f} to {gap[1]:.0f} ps", f"{GAP_MIN_PS:.0f} to {GAP_MAX_PS:.0f} ps",
              within(gap[0], GAP_MIN_PS) and within(gap[1], high=GAP_MAX_PS)),
        Check("hold", f"{hold[0]:.0f} to {hold[1]:.0f} ps", f"{hold_floor:.0f} to {HOLD_MAX_PS:.0f} ps",
              within(hold[0], hold_floor) and within(hold[1], high=HOLD_MAX_PS)),
        Check("precharge", f"{precharge[0]:.0f} ps", f"above {PRECHARGE_MIN_PS:.0f} ps",
              within(precharge[0], PRECHARGE_MIN_PS)),
        Check("precharge end to window", f"{opening[0]:.0f} ps", f"above {OPEN_MARGIN_PS:.0f} ps",
              within(opening[0], OPEN_MARGIN_PS)),
        Check("sampler clock lag", f"{lag[0]:.2f} to {lag[1]:.1f} ps", f"0 to {SAMPLER_LAG_MAX_PS:.0f} ps",
              within(lag[0], 0.0) and within(lag[1], high=SAMPLER_LAG_MAX_PS)),
    ]
    return checks, {"hold_ps": hold[0]}


def finish(process, folder, name, output, stop):
    try:
        return test_clkgen.finish_run(process, folder, name, output, stop)
    except AssertionError as error:
        raise CrossedError(str(error).splitlines()[0]) from None


# DESERIALISER

def launch_delays(time, div, outputs, vdd):
    """Delay of every output change after the last div rise before it (ps); changes before the
    first div rise are left out."""
    div_rise = test_clkgen.crossings(time, div, vdd / 2, True)
    if div_rise.size == 0:
        raise CrossedError("div never rises")
    found = []
    for wave in outputs:
        for rising in (True, False):
            for edge in test_clkgen.crossings(time, wave, vdd / 2, rising):
                before = div_rise[div_rise < edge]
                if before.size:
                    found.append((edge - before[-1]) * 1e12)
    return np.array(found)


def deser(name, folder):
    vdd = vdd_of(name)
    stop = test_deser.STOP
    pre = 6e-9
    deck = (test_clkgen.clkgen_bench(name, pre, test_deser.START, test_deser.SYNC, ())
            + test_clkgen.control(pre, "pre.txt", ["v(smp_a)"]))
    waves = finish(test_clkgen.start_run(deck, folder, "pre"), folder, "pre", "pre.txt", pre)
    rise = test_clkgen.crossings(waves["time"], waves["v(smp_a)"], vdd / 2, True)
    if rise.size == 0:
        raise CrossedError("smp_a never rises in the delay run")
    delay = (rise[-1] - test_deser.START - test_clkgen.PERIOD / 2) % test_clkgen.PERIOD
    launch = test_deser.LAUNCH[locked_of(name)]
    deck, bits, launches = test_deser.deser_bench(name, delay, launch)
    waves = finish(test_clkgen.start_run(deck, folder, "deser"), folder, "deser", "deser.txt", stop)

    time = waves["time"]
    div_rise = test_clkgen.crossings(time, waves["v(div)"], vdd / 2, True)
    div_rise = div_rise[div_rise + 4 * test_clkgen.PERIOD < stop]
    errors = 0
    words = 0
    for half, shift_clock in (("a", "smp_b"), ("b", "smp_a")):
        shift = test_clkgen.crossings(time, waves[f"v({shift_clock})"], vdd / 2, True)
        expected = test_deser.expected_words(div_rise, shift, bits[half], launches[half])
        for edge, wanted in zip(div_rise, expected):
            words += 1
            try:
                if test_deser.read_word(waves, half, edge + 1.5e-9, vdd) != wanted:
                    errors += 1
            except ValueError:
                errors += 1
    slips = int(np.count_nonzero(np.isclose(np.diff(div_rise), 5 * test_clkgen.PERIOD, atol=20e-12)))
    outputs = [waves[f"v(q{half}{k})"] for half in "ab" for k in range(4)]
    delays = launch_delays(time, waves["v(div)"], outputs, vdd)
    if delays.size == 0:
        raise CrossedError("no output change after div")
    return [
        Check("word errors", f"{errors} of {words}", "0", errors == 0 and words >= 10),
        Check("slips seen", f"{slips}", f"{len(test_deser.SLIPS)}", slips == len(test_deser.SLIPS)),
        Check("launch after div", f"{delays.max():.0f} ps", f"below {LAUNCH_MAX_PS:.0f} ps",
              within(delays.max(), high=LAUNCH_MAX_PS)),
    ]


# RECEIVER INPUT AND INTEGRATOR

def handover_extremes(centred, late, early):
    """Worst ratios of the hand-over budget: lowest centred, highest lost, lowest full bit."""
    centred_min = min((value for values in centred.values() for value in values), default=math.nan)
    lost, full = [], []
    for table, side in ((late, 1), (early, 3)):
        for key, values in table.items():
            own = key[2]
            if key[side] != own:
                lost += values
            if key[1] == own and key[3] == own:
                full += values
    return centred_min, max(lost, default=math.nan), min(full, default=math.nan)


def data_trim(name, folder, case, guess):
    """Data delay that centres the generator's windows on the bits, from a short run."""
    stream, _ = ic.line_stream(1)
    shifts = [guess] * len(stream)
    waves, edges = ic.run(folder, name, stream, shifts, case)
    return guess + ic.centring(waves, ic.corner_vdd(name), edges, guess)


def integrator(name, folder):
    with open(ROOT / "tests" / "cases" / "integrator" / "handover.toml", "rb") as handle:
        case = tomllib.load(handle)
    limits = case["limits"]
    guess = case["data_trim"][locked_of(name)]
    case["data_trim"] = {name: data_trim(name, folder / "trim", case, guess)}
    # inner nodes go to the run folder for reading a miss
    result = ic.characterise(folder / "handover", name, case, inner=True)
    full = result["full"]
    level = min(abs(value) for value in full.values()) * 1e3
    centred, lost, full_bit = handover_extremes(*(result["ratios"][segment] for segment in ic.SEGMENTS))
    misses = ic.handover_misses(*(result["ratios"][segment] for segment in ic.SEGMENTS),
                                centred_min=limits["centred_min"], lost_max=limits["lost_max"],
                                full_min=limits["full_min"])
    memory = max(abs(value - 1) for segment in ic.SEGMENTS
                 for key, values in result["ratios"][segment].items() if key[1] == key[2] == key[3]
                 for value in values)
    widths = [value * 1e12 for value in result["width"].values()]
    commons = [common for _, _, common in result["all_levels"].values()]
    drop = result["vdd"] - min(commons)
    equalised = max(abs(value) for value in result["equalised"]) * 1e3
    return [
        Check("V0", f"{level:.0f} mV", f"at least {limits['full_level_min'] * 1e3:.0f} mV",
              within(level, limits["full_level_min"] * 1e3)),
        Check("centred", f"{centred:.3f}", f"at least {limits['centred_min']:.2f}",
              within(centred, limits["centred_min"])),
        Check("lost", f"{lost:.3f}", f"at most {limits['lost_max']:.2f}", within(lost, high=limits["lost_max"])),
        Check("full, offset", f"{full_bit:.3f}", f"at least {limits['full_min']:.2f}",
              within(full_bit, limits["full_min"])),
        Check("hand-over misses", f"{len(misses)}", "0", not misses),
        Check("memory", f"{memory:.3f}", f"at most {limits['memory_max']:.2f}", within(memory, high=limits["memory_max"])),
        Check("centring", f"{result['centring'] * 1e12:+.1f} ps", f"within {limits['centring_max'] * 1e12:.0f} ps",
              within(abs(result["centring"]), high=limits["centring_max"])),
        Check("window", f"{min(widths):.0f} to {max(widths):.0f} ps",
              f"{limits['width_min'] * 1e12:.0f} to {limits['width_max'] * 1e12:.0f} ps",
              within(min(widths), limits["width_min"] * 1e12) and within(max(widths), high=limits["width_max"] * 1e12)),
        Check("common-mode drop", f"{drop:.3f} V", f"at most {limits['common_drop_max']:.2f} V",
              within(drop, high=limits["common_drop_max"])),
        Check("equalised", f"{equalised:.1f} mV", f"at most {limits['equalised_max'] * 1e3:.0f} mV",
              within(equalised, high=limits["equalised_max"] * 1e3)),
    ]


# SAMPLER

def threshold_figures(codes, values, one_mv, zero_mv):
    """Step (mV a code), range ends from the line through the codes (mV) and their limits."""
    step = thresholds.step_mv(codes, values)
    keep = np.isfinite(values)
    offset = float(np.polyfit(np.asarray(codes)[keep], np.asarray(values)[keep], 1)[1])
    return {"step": step, "high": offset + 127 * step, "low": offset - 127 * step,
            "high_limit": RANGE_OF_V0 * one_mv, "low_limit": RANGE_OF_V0 * zero_mv,
            "linearity": thresholds.worst_deviation(codes, values)}


def threshold_cells():
    return list(thresholds.CELLS) + [cell for cell in SAMPLER_CELLS if cell not in thresholds.CELLS]


def cells_text(cells):
    return "".join((NETLISTS / f"{cell}.spice").read_text() for cell in cells)


def sampler(name, folder, hold_ps):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner.header(name))
    cells = folder / "cells.spice"
    cells.write_text(cells_text(threshold_cells()))
    try:
        found = thresholds.thresholds_in_use(header, cells, vdd_of(name), CODES, folder / "thresholds")
    except thresholds.ThresholdError as error:
        raise CrossedError(f"thresholds: {error}") from None
    values = found.thresholds_mv
    reached = all(np.isfinite(values))
    figures = threshold_figures(CODES, values, found.v0_one_mv, found.v0_zero_mv)
    checks = [
        Check("thresholds reached", " / ".join(f"{value:.1f}" for value in values) + " mV",
              "all codes within reach", reached),
        Check("step", f"{figures['step']:.2f} mV", f"at most {STEP_TT_MV:.0f} mV, judged at tt only", None),
        Check("step sign", "positive" if figures["step"] > 0 else "negative", "positive", figures["step"] > 0),
        Check("range", f"{figures['low']:.0f} to {figures['high']:.0f} mV",
              f"beyond {figures['low_limit']:.0f} to {figures['high_limit']:.0f} mV (1.25 V0)",
              figures["high"] >= figures["high_limit"] and figures["low"] <= figures["low_limit"]),
        Check("linearity", f"{figures['linearity']:.2f} codes", f"at most {LINEARITY_CODES:.0f} codes",
              within(figures["linearity"], high=LINEARITY_CODES)),
    ]
    if hold_ps is None:
        checks.append(Check("resolve 5 mV", "no hold figure", "clock generator run needed", False))
        return checks
    resolve_folder = folder / "resolve"
    resolve_folder.mkdir(parents=True, exist_ok=True)
    try:
        timing = sampler_char.timing(corner.header(name), cells_text(SAMPLER_CELLS),
                                     resolve_folder, vin_mv=RESOLVE_MV, hold_ps=hold_ps)
    except sampler_char.SamplerCharError as error:
        raise CrossedError(f"resolve: {error}") from None
    resolve = max(timing[tag]["resolve_ps"] for tag in "ab")
    clk_to_q = max(timing[tag]["clk_to_q_ps"] for tag in "ab")
    correct = all(timing[tag]["correct"] for tag in "ab")
    checks += [
        Check("resolve 5 mV", f"{resolve:.0f} ps", f"below the hold, {hold_ps:.0f} ps",
              correct and within(resolve, high=hold_ps)),
        Check("clock to q", f"{clk_to_q:.0f} ps", f"below {CLK_TO_Q_MAX_PS:.0f} ps",
              within(clk_to_q, high=CLK_TO_Q_MAX_PS)),
    ]
    return checks


# PHASE MUX

def phasemux_deck(name):
    title, rest = (ROOT / "benches" / "phasemux.sp").read_text().split("\n", 1)
    return (f"{title}\n{corner.header(name)}.include {NETLISTS / 'letnull_phasemux.spice'}\n"
            f".include {NETLISTS / 'letnull_clkgen.spice'}\n{rest}")


def phasemux(name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("phasemux.txt", "phasemux_select.txt"):
        (folder / stale).unlink(missing_ok=True)
    run_deck(folder, "phasemux", phasemux_deck(name), timeout=1800)
    try:
        waves = phasemux_post.merge(phasemux_post.read_waves(folder / "phasemux.txt"),
                                    phasemux_post.read_waves(folder / "phasemux_select.txt",
                                                             phasemux_post.SELECT_COLUMNS))
        found = phasemux_post.analyse(waves)
    except phasemux_post.BenchError as error:
        raise CrossedError(f"phase mux: {error}") from None
    return [
        Check("steps", f"{found['step_min_ps']:.0f} to {found['step_max_ps']:.0f} ps",
              f"{MUX_STEP_MIN_PS:.0f} to {MUX_STEP_MAX_PS:.0f} ps",
              within(found["step_min_ps"], MUX_STEP_MIN_PS) and within(found["step_max_ps"], high=MUX_STEP_MAX_PS)),
        Check("glitches", f"{found['glitches']}", "0", found["glitches"] == 0),
        Check("select margin", f"{found['select_margin_ps']:.0f} ps", f"at least {SELECT_MARGIN_PS:.0f} ps",
              within(found["select_margin_ps"], SELECT_MARGIN_PS)),
    ]


# TABLE

def verdict(checks):
    """pass, or fail with the names of the judged checks that missed."""
    missed = [check.name for check in checks if check.passed is False]
    if missed:
        return "fail: " + ", ".join(missed)
    return "pass" if any(check.passed is True for check in checks) else "not judged"


def figures_text(checks):
    parts = []
    for check in checks:
        mark = "" if check.passed is not False else " (miss)"
        parts.append(f"{check.name} {check.value}{mark} [{check.limit}]")
    return "; ".join(parts)


def row_text(outcome):
    """Figures and result of a row: checks, a bench error text, or a recorded row."""
    if isinstance(outcome, Recorded):
        return outcome.figures, outcome.result
    if isinstance(outcome, str):
        # run folders by their path in the project, wherever it was cloned
        return f"bench failed: {outcome.replace(str(ROOT) + '/', '')}", "fail: bench"
    return figures_text(outcome), verdict(outcome)


def table_rst(rows):
    """rows: (block, corner, checks, an error text or a recorded row)."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 12 12 64 12", "",
             "   * - Block", "     - Corner", "     - Figures [limits]", "     - Result"]
    for block, name, outcome in rows:
        figures, result = row_text(outcome)
        lines += [f"   * - {block}", f"     - {name}", f"     - {figures}", f"     - {result}"]
    return "\n".join(lines) + "\n"


def row_failed(outcome):
    return row_text(outcome)[1].startswith("fail")


BENCHES = """\
.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Bench
   * - driver
     - The pad-edge deck of the driver's test (two bench inverters, data driver, both neighbours' drivers, the channel and a receiver input at each far pad), once with a single pulse for the edges and once with 52 bits, a pattern and its complement, for the widths of ones and zeros at the far pad's mid-supply crossings, and its DC output-resistance deck.
   * - channel
     - The trace with 50 ohm ports, AC at 700, 800 and 900 MHz. The loss is judged at 25 C only, because the limit is the channel's loss at 25 C.
   * - clkgen
     - The clock generator's test bench, 46 ns with sync and two slips, its own loads.
   * - deser
     - The deserialiser's test bench (clock generator and two deserialisers, 40 ns, one slip) after a 6 ns run that places the sampler clock.
   * - integrator
     - The hand-over bench of ``scripts/integrator_char.py`` with the clock generator in place, the receiver input and both integrators. A short run first sets the data delay that centres the windows.
   * - sampler
     - Thresholds in use for codes -40, 20 and 40 on a receiver half with its clock generator (``scripts/thresholds.py``), and the resolve bench of ``scripts/sampler_char.py`` with the hold measured on the clock generator's bench at the same corner.
   * - phasemux
     - ``benches/phasemux.sp`` (16 bench phases, the phase mux and the clock generator, every step up and down) and ``scripts/phasemux_post.py``.
"""


def runs_text(runs):
    if len(runs) == 1:
        return (f"They were written by the run ``{runs[0].command}``,\nwhose decks and waveforms stay in "
                f"``build/crossed``, and which took {runs[0].cpu_minutes:.1f} CPU minutes of ngspice.")
    lines = ["The rows of each block were written by the run named for it below, whose decks and",
             "waveforms stay in ``build/crossed``. The CPU minutes of ngspice are those of the whole run.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Blocks", "     - Run", "     - CPU minutes"]
    for run in runs:
        lines += [f"   * - {', '.join(run.blocks)}", f"     - ``{run.command}``", f"     - {run.cpu_minutes:.1f}"]
    return "\n".join(lines)


def document(rows, corners, runs):
    """runs: the Run of each block group in rows, the latest last."""
    failed = [(block, name) for block, name, outcome in rows if row_failed(outcome)]
    corner_lines = []
    for name, entry in corners.items():
        passives = f", res and cap {entry['res']}" if "res" in entry else ""
        corner_lines.append(f"   * - {name}\n     - {entry['process']}\n     - {entry['vdd']} V\n"
                            f"     - {entry['temp']} C{passives}")
    text = f"""Crossed corners
===============

This file is written by ``{COMMAND}`` (``python3 scripts/crossed.py``), which runs the shortest
bench of each block once at each crossed corner, on the netlists of this release, and judges the
figures against the limits that the blocks' own tests apply at the locked corners.
Every figure below comes from a schematic block run in ngspice at the corner named in its row,
none from the model. {runs_text(runs)}

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
{chr(10).join(corner_lines)}

Benches
-------

{BENCHES}
A crossed corner takes the bench settings and the hold floor of the locked corner with the same
process (ss_hot for ss, ff_cold for ff): the deserialiser bench's sampler-output launch and the
clock generator's shortest hold (150 ps for ss, 110 ps for ff). The integrator's V0 floor of
120 mV, set at ss_hot, is applied at every crossed corner. The driver's output resistance and the
sampler's 4 mV step are judged at tt by the blocks' tests, so they are stated here and not judged.
A bench that fails to run is recorded as a failed row.

Results
-------

{table_rst(rows)}
"""
    if failed:
        text += "\nRows that failed: " + ", ".join(f"{block} at {name}" for block, name in failed) + ".\n"
    else:
        text += "\nEvery row passed.\n"
    return text


def read_record(text):
    """Rows (block, corner) -> Recorded and the runs of a document written by document()."""
    rows = {}
    results = text.split("\nResults\n-------\n", 1)
    if len(results) != 2:
        raise CrossedError("no Results section in the record")
    cells = re.findall(r"^   \* - (.*)\n     - (.*)\n     - (.*)\n     - (.*)$", results[1], re.M)
    for block, name, figures, result in cells:
        if block != "Block":
            rows[(block, name)] = Recorded(figures, result)
    if not rows:
        raise CrossedError("no rows in the record")
    single = re.search(r"written by the run ``(.*?)``,\s*whose decks.*?took ([0-9.]+) CPU minutes", text, re.S)
    if single:
        blocks = tuple(dict.fromkeys(block for block, _ in rows))
        return rows, [Run(single[1], blocks, float(single[2]))]
    table = re.findall(r"^   \* - (.*)\n     - ``(.*)``\n     - ([0-9.]+)$", text, re.M)
    if not table:
        raise CrossedError("the record names no run")
    return rows, [Run(command, tuple(blocks.split(", ")), float(minutes)) for blocks, command, minutes in table]


def merged(record, rows, blocks, run):
    """The record with every row of blocks replaced by rows, and run named for them."""
    kept, runs = record
    fresh = {(block, name): outcome for block, name, outcome in rows}
    names = list(dict.fromkeys([name for _, name in kept] + [name for _, name, _ in rows]))
    out = []
    for block in BLOCKS:
        for name in names:
            if (block, name) in fresh:
                out.append((block, name, fresh[(block, name)]))
            elif block not in blocks and (block, name) in kept:
                out.append((block, name, kept[(block, name)]))
    earlier = [Run(old.command, tuple(block for block in old.blocks if block not in blocks), old.cpu_minutes)
               for old in runs]
    return out, [old for old in earlier if old.blocks] + [run]


# RUN

def guarded(function, *arguments):
    try:
        return function(*arguments)
    except CrossedError as error:
        return str(error)
    except Exception as error:  # noqa: BLE001
        traceback.print_exc()
        return f"{type(error).__name__}: {error}"


def recorded_command(arguments):
    """The run's command line as the document names it. Where the document is written does not
    change its figures, so --output is left out."""
    kept, skip = [], False
    for word in arguments:
        if skip:
            skip = False
        elif word == "--output":
            skip = True
        elif not word.startswith("--output="):
            kept.append(word)
    return " ".join(["python3 scripts/crossed.py"] + kept)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", default=",".join(BLOCKS))
    parser.add_argument("--corners", default=",".join(crossed_corners()))
    parser.add_argument("--output", default=str(DOC))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--update", action="store_true",
                        help="replace only the rows of --blocks in the record at --output")
    args = parser.parse_args(argv)
    blocks = [block for block in args.blocks.split(",") if block]
    names = [name for name in args.corners.split(",") if name]
    unknown = [block for block in blocks if block not in BLOCKS] + [name for name in names if name not in crossed_corners()]
    if unknown:
        parser.error(f"unknown block or corner: {' '.join(unknown)}")
    # a garbled record stops the run before any bench
    record = read_record(Path(args.output).read_text()) if args.update else None
    BUILD.mkdir(parents=True, exist_ok=True)

    def folder(block, name):
        path = BUILD / block / name
        path.mkdir(parents=True, exist_ok=True)
        return path

    results = {}
    holds = {}

    def clock_job(name):
        outcome = guarded(clkgen, name, folder("clkgen", name))
        if isinstance(outcome, tuple):
            outcome, extra = outcome
            holds[name] = extra["hold_ps"]
        return outcome

    simple = {"driver": driver, "channel": channel, "deser": deser, "integrator": integrator}
    # the phase mux and sampler netlists go last
    first = [block for block in ("integrator", "deser", "clkgen", "driver", "channel") if block in blocks]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for block in first:
            for name in names:
                if block == "clkgen":
                    futures[(block, name)] = pool.submit(clock_job, name)
                else:
                    futures[(block, name)] = pool.submit(guarded, simple[block], name, folder(block, name))
        if "sampler" in blocks and "clkgen" not in blocks:
            for name in names:
                futures[("clkgen", name)] = pool.submit(clock_job, name)
        for key, future in futures.items():
            results[key] = future.result()
            print(f"{key[0]} {key[1]}: {summary(results[key])}", flush=True)
        later = {}
        for name in names:
            if "phasemux" in blocks:
                later[("phasemux", name)] = pool.submit(guarded, phasemux, name, folder("phasemux", name))
            if "sampler" in blocks:
                later[("sampler", name)] = pool.submit(guarded, sampler, name, folder("sampler", name), holds.get(name))
        for key, future in later.items():
            results[key] = future.result()
            print(f"{key[0]} {key[1]}: {summary(results[key])}", flush=True)

    rows = [(block, name, results[(block, name)]) for block in BLOCKS if block in blocks for name in names]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
    run = Run(recorded_command(sys.argv[1:] if argv is None else argv), tuple(blocks), cpu_minutes)
    if record is None:
        rows, runs = rows, [run]
    else:
        rows, runs = merged(record, rows, blocks, run)
    corners = {name: crossed_corners()[name] for name in dict.fromkeys(name for _, name, _ in rows)}
    Path(args.output).write_text(document(rows, corners, runs))
    print(f"{cpu_minutes:.1f} CPU minutes; wrote {args.output}")
    return 1 if any(row_failed(outcome) for _, _, outcome in rows) else 0


def summary(outcome):
    if isinstance(outcome, str):
        return f"bench failed: {outcome}"
    return f"{verdict(outcome)}; {figures_text(outcome)}"


if __name__ == "__main__":
    sys.exit(main())

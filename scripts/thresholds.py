#!/usr/bin/env python3
"""Sampler thresholds in use, on a receiver half with its clock generator and a servoed input."""
import argparse
import math
import os
import subprocess
import sys
import threading
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402
import ladder_code  # noqa: E402
import lanemeas as lm  # noqa: E402
import rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 625e-12
PERIOD = 2 * UI
EDGE = 50e-12
START = 0.5e-9
KINDS = ("d", "ep", "en")
HALVES = ("a", "b")
SHIFT = {"a": 0.0, "b": UI}   # half B integrates while the clock is low

# The servo brings a level within microvolts of the trip, where the drawn sampler can take most
# of a UI to regenerate. Its output latch holds a decision until the half's next sampling
# instant, so the decision is read just before it.
READ = PERIOD - 60e-12
MAX_TURNS = 9
CELLS = ["letnull_integrator", "letnull_sampler", "letnull_trimdac", "letnull_clkgen"]
TRIM_ROUTE_FF = 5.0       # each trim net, DAC into the half, as in letnull_rx

# bench
BIAS_UA = 5.75             # constant part of each half's bias into ibias
BIAS_SUPPLY_OHMS = 450e3   # each half's part from the receiver supply
REF_OHMS = 10e3
SOURCE_OHMS = 1e3
SOURCE_FF = 30.0
SERVO_FF = 1000.0

# schedule, in clock cycles
FULL_CYCLES = 2            # full one, then full zero, for V0
SERVO_CYCLES = 12          # per sampler
SETTLE_CYCLES = 1          # first servo windows left out of the fit
FIRST_STEP = 0.15          # input step of the first servo cycle (V)
STEP_RATIO = 0.65          # each later step is this fraction of the one before
RESET_PS = 60.0            # servo node grounded at the start of each sampler's turn
MISPLACED = 2              # decisions allowed on the wrong side while the servo dithers

InUse = namedtuple("InUse", "thresholds_mv v0_one_mv v0_zero_mv misplaced")


class ThresholdError(RuntimeError):
    pass


def code_bits(code):
    """Ladder pins t7..t0 of a signed code."""
    try:
        return ladder_code.ladder_bits(code)
    except ladder_code.CodeError as error:
        raise ThresholdError(f"sampler {error}") from None


def defines(path, name):
    """Whether a netlist file holds a subcircuit of this name."""
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            return True
    return False


def half_include(cells):
    """Include line of the schematic half, empty where the cells already hold a drawn one. A
    missing cells file is left to ngspice, which fails on its include."""
    if Path(cells).is_file() and defines(cells, "letnull_rxhalf"):
        return ""
    return f".include {ROOT}/netlists/letnull_rxhalf.spice\n"


def bias(halves, supply="vdd_rx"):
    """The bias of `halves` receiver halves that share ibias: a constant current, and a resistor
    from the receiver supply, which lets the tail current follow the supply as the threshold
    step does."""
    return (f"Ibias {supply} ibias {BIAS_UA * halves:g}u\n"
            f"Rbias {supply} ibias {BIAS_SUPPLY_OHMS / halves:g}\n")


def trim_dacs(samplers, vdd="vdd_rx", vss="0"):
    """A letnull_trimdac for each sampler named, its code pins PREFIX_t7..t0 and its outputs
    PREFIX_tp and PREFIX_tn, with the route estimate of the receiver on each output."""
    text = ""
    for sampler in samplers:
        pins = " ".join(ladder_code.pin_names(sampler))
        text += f"Xtrim_{sampler} {pins} {sampler}_tp {sampler}_tn {vdd} {vss} letnull_trimdac\n"
        text += (f"Cw_{sampler}_tp {sampler}_tp {vss} {TRIM_ROUTE_FF:g}f\n"
                 f"Cw_{sampler}_tn {sampler}_tn {vss} {TRIM_ROUTE_FF:g}f\n")
    return text


def schedule(count):
    """Start of each sampler's servo turn, in cycles from START; the full-level cycles come first."""
    return [2 * FULL_CYCLES + index * SERVO_CYCLES for index in range(count)]


def clock_pwl(name, node, stop, vdd):
    points = [(0.0, 0.0)]
    rise = START
    while rise < stop:
        for edge, before, after in ((rise, 0.0, vdd), (rise + UI, vdd, 0.0)):
            points += [(edge - EDGE / 2, before), (edge + EDGE / 2, after)]
        rise += PERIOD
    body = " ".join(f"{time:.4e} {value:.4f}" for time, value in points)
    return f"V{name} {node} 0 pwl({body})\n"


# DECK

def node(kind, half):
    """Sampler output or input of a half; half A keeps the bare names."""
    return kind if half == "a" else f"{kind}_b"


def code_pins(half, codes, turns, vdd):
    """Code pins of the three samplers of a half. Sampler k takes codes k, k + 3, ... in its
    turns; a pin that changes is driven by a PWL source and switches as the sampler's turn ends,
    two turns before it is read again, so its ladder has settled."""
    text = ""
    pins = []
    for index, kind in enumerate(KINDS):
        own = codes[index::3] or [0]
        ends = [START + (begin + SERVO_CYCLES) * PERIOD - PERIOD / 4 + SHIFT[half] for begin in turns[index::3]]
        names = ladder_code.pin_names(node(kind, half))
        levels = list(zip(*(code_bits(code) for code in own)))
        for pin, bits in zip(names, levels):
            if len(set(bits)) == 1:
                text += f"R{pin} {pin} {'code_hi' if bits[0] else 'code_lo'} 1k\n"
                continue
            points = [(0.0, bits[0])]
            for end, before, after in zip(ends, bits, bits[1:]):
                if before != after:
                    points += [(end, before), (end + EDGE, after)]
            body = " ".join(f"{time:.4e} {vdd * level:.4f}" for time, level in points)
            text += f"V{pin} {pin} 0 pwl({body})\n"
        pins.append(" ".join(names))
    return text, pins


def half_text(half, codes, turns, vdd):
    """Input, servo, codes and receiver half of one half; its schedule runs SHIFT[half] after
    half A's."""
    shift = SHIFT[half]
    full = vdd / 5
    suffix = "" if half == "a" else "_b"

    # full levels land mid-way through the other half's window, as data would
    points = [(0.0, full)]
    edge = START + FULL_CYCLES * PERIOD - PERIOD / 4 + shift
    points += [(edge - EDGE / 2, full), (edge + EDGE / 2, -full)]
    edge = START + 2 * FULL_CYCLES * PERIOD - PERIOD / 4 + shift
    points += [(edge - EDGE / 2, -full), (edge + EDGE / 2, 0.0)]
    body = " ".join(f"{time:.4e} {value:.5f}" for time, value in points)
    text = f"\n* INPUT OF HALF {half.upper()}\n"
    text += f"Vfull{suffix} full{suffix} 0 pwl({body})\n"
    text += (f"Bin{suffix} in_src{suffix} ref V = v(full{suffix}) + v(servo{suffix})\n"
             f"Rin{suffix} in_src{suffix} in{suffix} {SOURCE_OHMS}\nCin{suffix} in{suffix} 0 {SOURCE_FF}f\n")

    # Each sampler in turn steers the servo node: a one lowers the input, a zero raises it, by
    # steps that shrink geometrically, so the level closes in on its flip like a search. The node
    # is grounded as a turn begins and waits one cycle for the sampler's first decision, since
    # its output still holds the last decision of the turn before. The pump follows the output
    # through a tanh, since a hard switch on an output that hangs near mid-rail while the
    # sampler is slow to decide stalls the time step.
    current = FIRST_STEP * SERVO_FF * 1e-15 / PERIOD
    tau = PERIOD / math.log(1 / STEP_RATIO)
    terms = []
    resets = []
    for index, begin in enumerate(turns):
        first = START + begin * PERIOD - PERIOD / 4 + shift
        pump = first + PERIOD
        last = first + SERVO_CYCLES * PERIOD
        output = node(KINDS[index % 3], half)
        terms.append(f"(time > {pump:.4e} && time < {last:.4e} ? "
                     f"-tanh((v({output}) - {vdd / 2:.3f}) / 0.05) * exp(-(time - {pump:.4e}) / {tau:.4e}) : 0)")
        resets.append(f"(time > {first - RESET_PS * 1e-12:.4e} && time < {first:.4e} ? 1 : 0)")
    text += (f"Bservo{suffix} 0 servo{suffix} I = {current:.4e} * ({' + '.join(terms)}) "
             f"- v(servo{suffix}) * 0.1 * ({' + '.join(resets)})\n")
    text += f"Cservo{suffix} servo{suffix} 0 {SERVO_FF}f\nRservo{suffix} servo{suffix} 0 1e9\n"

    pins_text, _ = code_pins(half, codes, turns, vdd)
    outputs = " ".join(node(kind, half) for kind in KINDS)
    text += f"\n* CODES OF HALF {half.upper()}\n" + pins_text
    samplers = [node(kind, half) for kind in KINDS]
    trims = " ".join(f"{sampler}_tp {sampler}_tn" for sampler in samplers)
    text += f"\n* TRIM DACS OF HALF {half.upper()}\n" + trim_dacs(samplers)
    text += f"""
* RECEIVER HALF {half.upper()}
Xhalf{suffix} in{suffix} ref int_{half} rst_{half} equ smp_{half} ibias
+ {trims}
+ {outputs} vdd_rx 0 letnull_rxhalf
"""
    text += "".join(f"C{name} {name} 0 5f\n" for name in outputs.split())
    return text


def deck(header, cells, vdd, codes, halves=("a",)):
    """Deck text and stop time: the codes in turns on the d, ep and en samplers in rotation,
    the same codes on each half named."""
    codes = list(codes)
    if not 1 <= len(codes) <= MAX_TURNS:
        raise ThresholdError(f"one to {MAX_TURNS} codes a run")
    halves = tuple(halves)
    if not halves or len(set(halves)) != len(halves) or any(half not in HALVES for half in halves):
        raise ThresholdError(f"halves {halves!r}: a or b, each once")
    turns = schedule(len(codes))
    cycles = turns[-1] + SERVO_CYCLES
    stop = START + (cycles + 1) * PERIOD + max(SHIFT[half] for half in halves)
    text = f"* sampler thresholds in use\n.include {header}\n.include {cells}\n" + half_include(cells)
    text += f"""
* SUPPLIES, REFERENCE AND BIAS
Vrx vdd_rx 0 {vdd}
Vbench vdd_b 0 {vdd}
Rref1 vdd_b ref {REF_OHMS}
Rref2 ref 0 {REF_OHMS}
Cref ref 0 2p
{bias(len(halves)).rstrip()}
Rhi code_hi vdd_b 100
Rlo code_lo 0 100
Rsync sync vdd_b 1k
Rslip slip 0 1k
Requ equ 0 1k

* CLOCK
"""
    text += clock_pwl("clock", "src_c", stop, vdd)
    text += """.subckt bench_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv
Xbc1 src_c bc1 vdd_b 0 bench_inv
Xbc2 bc1 clk vdd_b 0 bench_inv
Xgen clk sync slip int_a rst_a smp_a int_b rst_b smp_b div vdd_rx 0 letnull_clkgen
"""
    if "b" not in halves:
        text += "Cint_b int_b 0 10f\nCrst_b rst_b 0 12f\nCsmp_b smp_b 0 45f\n"
    if "a" not in halves:
        text += "Cint_a int_a 0 10f\nCrst_a rst_a 0 12f\nCsmp_a smp_a 0 45f\n"
    text += "Cdiv div 0 25f\n"
    for half in halves:
        text += half_text(half, codes, turns, vdd)
    return text, stop


def saves(half):
    suffix = "" if half == "a" else "_b"
    return ([f"v(smp_{half})", f"v(xhalf{suffix}.outp)", f"v(xhalf{suffix}.outn)"]
            + [f"v({node(kind, half)})" for kind in KINDS])


SAVES = saves("a")


# NGSPICE

def batch(deck, folder, log, timeout=None):
    """Runs ngspice in batch on a deck in its folder with its output to log; returns the exit
    code, whether the timeout stopped it, and the run's own CPU seconds."""
    with open(log, "w") as out:
        try:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                       stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            raise ThresholdError("ngspice not found") from error
        stopped = threading.Event()

        def stop():
            stopped.set()
            process.kill()

        timer = threading.Timer(timeout, stop) if timeout else None
        if timer:
            timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            if timer:
                timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, stopped.is_set(), usage.ru_utime + usage.ru_stime


# ANALYSIS

def windows(time, smp, outp, outn, vdd):
    """Sampling instants and the integrator's differential level at each (V)."""
    instants = lm.crossings(time, smp, vdd / 2, "rise")
    instants = instants[instants < time[-1] - UI]
    if instants.size == 0:
        raise ThresholdError("no sampling instant in the run")
    return instants, lm.sample(time, outp, instants) - lm.sample(time, outn, instants)


def analyse(time, smp, outp, outn, outputs, vdd, count, shift=0.0):
    """InUse from the waveforms of one half in one run; outputs maps d, ep, en to their q
    waveforms, and shift is the half's delay on half A's schedule. A threshold beyond the
    integrator's reach (the servo never saw the sampler flip) is nan."""
    instants, level = windows(time, smp, outp, outn, vdd)
    cycle = np.floor((instants - START - shift) / PERIOD).astype(int)
    turns = schedule(count)
    if cycle.max() < turns[-1] + SERVO_CYCLES - 1:
        raise ThresholdError(f"run ended after cycle {cycle.max()}")

    def at(index):
        found = level[cycle == index]
        if found.size != 1:
            raise ThresholdError(f"{found.size} sampling instants in cycle {index}")
        return float(found[0]) * 1e3

    one = at(FULL_CYCLES - 1)
    zero = at(2 * FULL_CYCLES - 1)
    if not one > 0 > zero:
        raise ThresholdError(f"full levels {one:.1f} and {zero:.1f} mV have the wrong signs")
    found = []
    misplaced = []
    for index, begin in enumerate(turns):
        kind = KINDS[index % 3]
        pick = (cycle >= begin + SETTLE_CYCLES) & (cycle < begin + SERVO_CYCLES)
        reads = lm.sample(time, outputs[kind], instants[pick] + READ)
        if np.any((reads > 0.2 * vdd) & (reads < 0.8 * vdd)):
            raise ThresholdError(f"{kind} sampler undecided at a read")
        decisions = (reads > vdd / 2).astype(int)
        if decisions.all() or not decisions.any():
            found.append(float("nan"))
            misplaced.append(0)
            continue
        try:
            value, wrong = lm.threshold(level[pick] * 1e3, decisions)
        except lm.MeasureError as error:
            # A threshold just past a full level: the servo pins the level there and the sampler
            # dithers once or twice. Many decisions on the wrong side mean a swapped sampler.
            if min(decisions.sum(), (1 - decisions).sum()) <= MISPLACED:
                found.append(float("nan"))
                misplaced.append(0)
                continue
            raise ThresholdError(f"{kind} sampler: decisions on the wrong side of any threshold ({error})") from error
        if wrong > MISPLACED:
            raise ThresholdError(f"{kind} sampler: {wrong} decisions on the wrong side of its threshold")
        found.append(value)
        misplaced.append(wrong)
    return InUse(found, one, zero, misplaced)


def run(header, cells, vdd, codes, workdir, name, halves=("a",)):
    """One run; InUse of each half named, by half."""
    workdir = Path(workdir) / name
    workdir.mkdir(parents=True, exist_ok=True)
    text, stop = deck(header, cells, vdd, codes, halves)
    vectors = [vector for half in halves for vector in saves(half)]
    # Without the shunts the operating point at ff_cold found no solution and the transient
    # operating point stalled; trtol=1 because with the default the trip moved by 30 mV at a
    # 20 ps step against 5 ps and 2 ps.
    control = (".options klu trtol=1 rshunt=1e12\n.control\nset num_threads=1\n"
               f"tran 20e-12 {stop:.4e}\nwrite {name}.raw {' '.join(vectors)}\nrusage all\n.endc\n.end\n")
    (workdir / f"{name}.sp").write_text(text + control)
    raw = workdir / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    code, stopped, seconds = batch(f"{name}.sp", workdir, workdir / f"{name}.log", timeout=900)
    if stopped:
        raise ThresholdError(f"ngspice run {name} timed out")
    log = (workdir / f"{name}.log").read_text(errors="replace")
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()
              or "simulation interrupted" in line.lower()]
    if code != 0 or errors or not raw.is_file():
        raise ThresholdError(f"ngspice run {name} failed: {errors[:3] or code}")
    print(f"ngspice run {name}: {seconds:.1f} CPU s", flush=True)
    data = rawfile.read(raw)
    for vector in vectors:
        if vector not in data:
            raise ThresholdError(f"{vector} missing from {raw}")
    return {half: analyse_half(data, half, vdd, len(codes)) for half in halves}


def analyse_half(data, half, vdd, count):
    smp, outp, outn, *outputs = saves(half)
    return analyse(data["time"], data[smp], data[outp], data[outn],
                   {kind: data[vector] for kind, vector in zip(KINDS, outputs)}, vdd, count, SHIFT[half])


def prepare(corner, workdir, temp=None, half=None, vdd=None):
    """Header and cell files for a corner of the limits file, optionally at another temperature
    and supply, and with the text of a drawn half's extracted netlist ahead of the schematics."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    text = corners.header(corner)
    vdd = corners.corners()[corner]["vdd"] if vdd is None else vdd
    lines = text.splitlines()
    if temp is not None:
        lines = [f".temp {temp}" if line.startswith(".temp ") else line for line in lines]
    lines = [f".param vdd={vdd}" if line.startswith(".param vdd=") else line for line in lines]
    header = workdir / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    cells = workdir / "cells.spice"
    cells.write_text((half or "") + "".join((ROOT / "netlists" / f"{cell}.spice").read_text() for cell in CELLS))
    return header, cells, vdd


def thresholds_in_use(header, cells, vdd, codes, workdir, jobs=1):
    """Thresholds in use (mV, nan beyond the integrator's reach) of the given codes, three to a
    run on the d, ep and en samplers, with the full-bit levels of the first run."""
    codes = [int(code) for code in codes]
    if not codes:
        raise ThresholdError("no codes")
    groups = [codes[index:index + 3] for index in range(0, len(codes), 3)]
    names = ["codes_" + "_".join(f"{code:+d}".replace("+", "p").replace("-", "n") for code in group)
             for group in groups]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda item: run(header, cells, vdd, item[0], workdir, item[1])["a"],
                                zip(groups, names)))
    found = [value for result in results for value in result.thresholds_mv]
    wrong = [value for result in results for value in result.misplaced]
    return InUse(found, results[0].v0_one_mv, results[0].v0_zero_mv, wrong)


def thresholds_by_half(header, cells, vdd, codes, workdir, name="halves"):
    """Thresholds in use of both halves, each on its own clock phase, all codes in one run."""
    codes = [int(code) for code in codes]
    if not codes:
        raise ThresholdError("no codes")
    return run(header, cells, vdd, codes, workdir, name, HALVES)


# FIGURES

def step_mv(codes, values):
    """Least-squares slope (mV per code) through the reached thresholds."""
    codes, values = _reached(codes, values)
    return float(np.polyfit(codes, values, 1)[0])


def worst_deviation(codes, values):
    """Largest distance of a reached threshold from the straight line through them, in steps."""
    codes, values = _reached(codes, values)
    slope, offset = np.polyfit(codes, values, 1)
    return float(np.max(np.abs(values - (slope * codes + offset))) / abs(slope))


def _reached(codes, values):
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape:
        raise ThresholdError("codes and thresholds of unequal length")
    keep = np.isfinite(values)
    if keep.sum() < 2 or np.unique(codes[keep]).size < 2:
        raise ThresholdError("fewer than two thresholds within reach")
    return codes[keep], values[keep]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--codes", default="-127,-64,0,64,127")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--dir", default=str(ROOT / "build" / "thresholds"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--halves", action="store_true", help="both halves in one run, each on its own clock phase")
    args = parser.parse_args()
    folder = Path(args.dir) / (args.corner if args.temp is None else f"{args.corner}_{args.temp:g}")
    header, cells, vdd = prepare(args.corner, folder, args.temp)
    codes = [int(item) for item in args.codes.split(",") if item]
    if args.halves:
        results = thresholds_by_half(header, cells, vdd, codes, folder)
    else:
        results = {"a": thresholds_in_use(header, cells, vdd, codes, folder, args.jobs)}
    for half, result in results.items():
        print(f"v0_one_{half}_mv = {result.v0_one_mv:.1f}")
        print(f"v0_zero_{half}_mv = {result.v0_zero_mv:.1f}")
        for code, value, wrong in zip(codes, result.thresholds_mv, result.misplaced):
            print(f"half {half} code {code:+4d} threshold {value:8.1f} mV, {wrong} misplaced")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"thresholds failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

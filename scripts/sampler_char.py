#!/usr/bin/env python3
"""Trip point, DAC step and timing of letnull_sampler on its letnull_trimdac from short ngspice runs."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402,F401  (points ngspice at the project's init file, as sign-off runs it)
import ladder_code  # noqa: E402

PERIOD_PS = 1250.0
HIGH_PS = 625.0
FIRST_RISE_PS = 1000.0
INPUT_SETTLE_PS = 400.0      # levels change this long before each clock rise
READ_DELAY_PS = 550.0        # q is read this long after each clock rise, clk still high
EDGE_PS = 50.0
SOURCE_OHM = 1000.0
SOURCE_CAP_FF = 50.0
LOAD_FF = 4.0
TRIM_ROUTE_FF = 5.0          # each trim net, DAC into the half, as in letnull_rx
COARSE_SPAN_MV = 800.0
STEPS = (32, 48)             # 50 mV, then 1.56 mV steps over 1.5 coarse steps
WARMUP = 8                   # the DAC gate nodes settle over these cycles before the staircase
HOLD_PS = 150.0
HOLD_BY_CORNER_PS = {"tt": 149.0, "ss_hot": 203.0, "ff_cold": 110.0}   # clock generator, hold before precharge

DEVICES = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
LADDER_PINS = range(7, -1, -1)


class SamplerCharError(RuntimeError):
    pass


def header_vdd(header_text):
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header_text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise SamplerCharError("header must set .param vdd exactly once")
    return float(found[0])


def code_bits(code):
    """Ladder pins t7..t0 of a signed code; the text "-0" is the negative zero."""
    try:
        return ladder_code.ladder_bits(code)
    except ladder_code.CodeError as error:
        raise SamplerCharError(str(error)) from None


def offset_binary(code):
    try:
        return ladder_code.ladder_code(code)
    except ladder_code.CodeError as error:
        raise SamplerCharError(str(error)) from None


def code_tag(code):
    try:
        sign, magnitude = ladder_code.sign_and_magnitude(code)
    except ladder_code.CodeError as error:
        raise SamplerCharError(str(error)) from None
    return ("p" if sign else "n") + str(magnitude)


def _mos(name, drain, gate, source, kind, width):
    bulk = "vss_b" if kind == "n" else "vdd_b"
    junction = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"X{name} {drain} {gate} {source} {bulk} {DEVICES[kind]} w={width} l=0.15 "
            f"ad={junction:.4g} as={junction:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def _pwl(points):
    body = " ".join(f"{time:.1f}p {value:.6g}" for time, value in points)
    return "PWL(" + body + ")"


def clock_pwl(cycles, vdd):
    points = [(0.0, 0.0)]
    for index in range(cycles):
        rise = FIRST_RISE_PS + index * PERIOD_PS
        points += [(rise - EDGE_PS / 2, 0.0), (rise + EDGE_PS / 2, vdd),
                   (rise + HIGH_PS - EDGE_PS / 2, vdd), (rise + HIGH_PS + EDGE_PS / 2, 0.0)]
    return _pwl(points)


def level_pwl(levels, base):
    """Staircase: level k is applied before clock rise k and held through it."""
    points = [(0.0, base(levels[0]))]
    for index, level in enumerate(levels):
        if index == 0:
            continue
        change = FIRST_RISE_PS + index * PERIOD_PS - INPUT_SETTLE_PS
        points += [(change - EDGE_PS / 2, base(levels[index - 1])), (change + EDGE_PS / 2, base(level))]
    return _pwl(points)


def clock_buffer(source, out, vdd_node="vdd_b"):
    return [
        _mos("CB1N", "clkb", source, "vss_b", "n", 1.0), _mos("CB1P", "clkb", source, vdd_node, "p", 2.0),
        _mos("CB2N", out, "clkb", "vss_b", "n", 2.0), _mos("CB2P", out, "clkb", vdd_node, "p", 4.0),
    ]


def code_sources(code, vdd, suffix=""):
    return [f"Vt{bit}{suffix} t{bit}{suffix} 0 {vdd * value}" for bit, value in zip(LADDER_PINS, code_bits(code))]


def _port_list(suffix):
    return " ".join(f"t{bit}{suffix}" for bit in LADDER_PINS)


def trimmed_sampler(name, suffix, inp, inn, clk, q, vdd, vss="vss_b"):
    """A sampler on its own trim DAC, whose code pins are t7..t0 with the suffix; the trim nets
    carry the receiver's route estimate. The DAC takes the bench supply, so a current read in
    the sampler's supply leaves out the ladders' standing current."""
    tp, tn = f"tp{suffix}", f"tn{suffix}"
    return [f"Xtrim{suffix} {_port_list(suffix)} {tp} {tn} vdd_b {vss} letnull_trimdac",
            f"Cw_tp{suffix} {tp} 0 {TRIM_ROUTE_FF:g}f", f"Cw_tn{suffix} {tn} 0 {TRIM_ROUTE_FF:g}f",
            f"X{name} {inp} {inn} {clk} {tp} {tn} {q} {vdd} {vss} letnull_sampler"]


def require_cells(netlist_text):
    """The netlist text must define both the sampler and its trim DAC."""
    found = {fields[1].lower() for fields in (line.split() for line in netlist_text.splitlines())
             if len(fields) > 1 and fields[0].lower() == ".subckt"}
    missing = [cell for cell in ("letnull_sampler", "letnull_trimdac") if cell not in found]
    if missing:
        raise SamplerCharError(f"netlist text holds no {' or '.join(missing)}")


def trip_deck(header_text, netlist_text, code, levels_mv, vcm, vdd, data_path):
    # trtol=1: with the default the trip at code 64 came out 6 % higher at a 10 ps step
    require_cells(netlist_text)
    levels = [levels_mv[0]] * WARMUP + list(levels_mv)
    cycles = len(levels)
    stop = FIRST_RISE_PS + (cycles - 1) * PERIOD_PS + READ_DELAY_PS + 100.0
    lines = ["* letnull_sampler trip staircase", header_text, netlist_text,
             f"Vsup vdd_b 0 {vdd}", "Vgnd vss_b 0 0",
             f"Vclk clkr 0 {clock_pwl(cycles, vdd)}"]
    lines += clock_buffer("clkr", "clk")
    lines += [f"Vinp srcp 0 {level_pwl(levels, lambda mv: vcm + mv / 2000.0)}",
              f"Vinn srcn 0 {level_pwl(levels, lambda mv: vcm - mv / 2000.0)}",
              f"Rsp srcp inp {SOURCE_OHM}", f"Rsn srcn inn {SOURCE_OHM}",
              f"Csp inp 0 {SOURCE_CAP_FF}f", f"Csn inn 0 {SOURCE_CAP_FF}f"]
    lines += code_sources(code, vdd)
    lines += trimmed_sampler("dut", "", "inp", "inn", "clk", "q", "vdd_b")
    lines += [f"Cload q 0 {LOAD_FF}f",
              ".options trtol=1",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {stop:.0f}p", f"wrdata {data_path} v(q) v(clk)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, workdir, name):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.cir"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SamplerCharError("ngspice not found") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SamplerCharError(f"ngspice run {name} failed with code {result.returncode}, see {log}")
    text = result.stdout + result.stderr
    for pattern in (r"^Error", r"doAnalyses", r"simulation\(s\) aborted", r"Timestep too small"):
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            raise SamplerCharError(f"ngspice run {name} reported a failure, see {log}")
    return log


def read_table(path, names):
    """Read a wrdata table written with a single scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise SamplerCharError(f"missing simulation output {path}")
    rows = path.read_text().strip().splitlines()
    if len(rows) < 3:
        raise SamplerCharError(f"simulation output {path} is too short")
    heading = rows[0].split()
    if [item.lower() for item in heading] != ["time"] + [name.lower() for name in names]:
        raise SamplerCharError(f"unexpected columns {heading} in {path}")
    try:
        data = np.array([[float(value) for value in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise SamplerCharError(f"unparsed line in {path}") from error
    if data.ndim != 2 or data.shape[1] != len(heading) or not np.all(np.isfinite(data)):
        raise SamplerCharError(f"garbled table in {path}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SamplerCharError(f"time is not monotonic in {path}")
    return {name: data[:, index] for index, name in enumerate(heading)}


def rising_edges(time, wave, threshold):
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decisions(time, clk, q, vdd, cycles):
    """q read READ_DELAY_PS after each clock rise, as 0 or 1."""
    edges = rising_edges(time, clk, vdd / 2)
    if len(edges) != cycles:
        raise SamplerCharError(f"found {len(edges)} clock rises, expected {cycles}")
    read = np.interp(edges + READ_DELAY_PS * 1e-12, time, q)
    if np.any((read > 0.2 * vdd) & (read < 0.8 * vdd)):
        raise SamplerCharError("q undecided at a read time")
    return [int(value > vdd / 2) for value in read]


def crossing(levels_mv, bits):
    """Level between the last 0 and the first 1 of an ascending staircase."""
    levels_mv = list(levels_mv)
    if len(levels_mv) != len(bits) or len(bits) < 2:
        raise SamplerCharError("levels and decisions do not match")
    if np.any(np.diff(levels_mv) <= 0):
        raise SamplerCharError("levels must ascend")
    if any(value not in (0, 1) for value in bits):
        raise SamplerCharError("decisions must be 0 or 1")
    flips = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if bits[0] == 1 and bits[-1] == 1:
        raise SamplerCharError("trip point lies below the staircase")
    if bits[0] == 0 and bits[-1] == 0:
        raise SamplerCharError("trip point lies above the staircase")
    if bits[0] == 1:
        raise SamplerCharError("q falls as the input rises, polarity swapped")
    if len(flips) != 1:
        raise SamplerCharError(f"decisions change {len(flips)} times across the staircase")
    index = flips[0]
    return levels_mv[index - 1], levels_mv[index]


def _staircase(header_text, netlist_text, code, levels_mv, vcm, vdd, workdir, name):
    workdir = Path(workdir)
    data = workdir / f"{name}.dat"
    if data.exists():
        data.unlink()
    run_ngspice(trip_deck(header_text, netlist_text, code, levels_mv, vcm, vdd, data.name), workdir, name)
    table = read_table(data, ["v(q)", "v(clk)"])
    bits = decisions(table["time"], table["v(clk)"], table["v(q)"], vdd, len(levels_mv) + WARMUP)
    return crossing(levels_mv, bits[WARMUP:])


def trip_mv(header_text, netlist_text, code, workdir, vcm=None):
    """Differential input (mV) above which q = 1, to within 0.8 mV (last step 75/48 mV)."""
    vdd = header_vdd(header_text)
    if vcm is None:
        vcm = vdd - 0.15
    tag = f"trip_c{code_tag(code)}_cm{round(vcm * 1000)}"
    low, high = -COARSE_SPAN_MV, COARSE_SPAN_MV
    for stage, steps in enumerate(STEPS):
        levels = np.linspace(low, high, steps + 1)
        low, high = _staircase(header_text, netlist_text, code, levels, vcm, vdd, workdir, f"{tag}_s{stage}")
        # A trip right on a coarse level can land on either side of it in the finer run.
        margin = (high - low) / 4
        low, high = low - margin, high + margin
    return (low + high) / 2


HISTORY_RUN = 6              # forced decisions before each trial
HISTORY_SPAN_MV = 12.0       # trials cover the trip +- this, in 1 mV steps
HISTORY_FORCE_MV = 250.0     # forcing level, this far from the trip


def history_trip_mv(header_text, netlist_text, code, workdir, before, centre_mv, vcm=None):
    """Trip (mV) when every trial follows a run of forced decisions equal to before (0 or 1)."""
    if before not in (0, 1):
        raise SamplerCharError("before must be 0 or 1")
    vdd = header_vdd(header_text)
    if vcm is None:
        vcm = vdd - 0.15
    trials = list(np.arange(centre_mv - HISTORY_SPAN_MV, centre_mv + HISTORY_SPAN_MV + 0.5, 1.0))
    force = centre_mv + (HISTORY_FORCE_MV if before else -HISTORY_FORCE_MV)
    levels = []
    for trial in trials:
        levels += [force] * HISTORY_RUN + [trial]
    name = f"history{before}_c{code_tag(code)}"
    workdir = Path(workdir)
    data = workdir / f"{name}.dat"
    if data.exists():
        data.unlink()
    run_ngspice(trip_deck(header_text, netlist_text, code, levels, vcm, vdd, data.name), workdir, name)
    table = read_table(data, ["v(q)", "v(clk)"])
    bits = decisions(table["time"], table["v(clk)"], table["v(q)"], vdd, len(levels) + WARMUP)[WARMUP:]
    step = HISTORY_RUN + 1
    forced = [bit for index, bit in enumerate(bits) if index % step != HISTORY_RUN]
    if any(bit != before for bit in forced):
        raise SamplerCharError("forcing level did not force the decision")
    low, high = crossing(trials, bits[HISTORY_RUN::step])
    return (low + high) / 2


def history_mv(header_text, netlist_text, code, workdir, vcm=None):
    """Trip after ones less trip after zeros, around the staircase trip of the code."""
    centre = trip_mv(header_text, netlist_text, code, workdir, vcm)
    after_ones = history_trip_mv(header_text, netlist_text, code, workdir, 1, centre, vcm)
    after_zeros = history_trip_mv(header_text, netlist_text, code, workdir, 0, centre, vcm)
    return after_ones - after_zeros


def lsb_mv(header_text, netlist_text, workdir, codes=(-64, 64), vcm=None):
    """DAC step from the trip points of two codes."""
    first, second = codes
    if first == second:
        raise SamplerCharError("two different codes are needed")
    trips = [trip_mv(header_text, netlist_text, code, workdir, vcm) for code in codes]
    return (trips[1] - trips[0]) / (second - first)


# TRIM GATES UNDER MISMATCH

def mismatch_header(header_text, seed):
    """Header with device mismatch on and the given seed."""
    lines = header_text.splitlines()
    switch = [index for index, line in enumerate(lines) if re.match(r"\s*\.param\s+MC_MM_SWITCH\s*=", line, re.I)]
    seeds = [index for index, line in enumerate(lines) if re.match(r"\s*\.option\s+seed\s*=", line, re.I)]
    if len(switch) != 1 or len(seeds) != 1:
        raise SamplerCharError("header must set MC_MM_SWITCH and the seed once each")
    lines[switch[0]] = ".param MC_MM_SWITCH=1"
    lines[seeds[0]] = f".option seed={int(seed)}"
    return "\n".join(lines) + "\n"


def gate_split_mv(header_text, netlist_text, codes, workdir, name="gates", vcm=None):
    """Held trim-gate difference v(gp) - v(gn) (mV) at each code, from operating points with the
    clock low; it falls as the code rises."""
    require_cells(netlist_text)
    vdd = header_vdd(header_text)
    if vcm is None:
        vcm = vdd - 0.15
    codes = list(codes)
    if not codes:
        raise SamplerCharError("no codes")
    lines = ["* letnull_sampler trim gates", header_text, netlist_text,
             f"Vsup vdd_b 0 {vdd}", "Vgnd vss_b 0 0", "Vclk clk 0 0", f"Vinp inp 0 {vcm}", f"Vinn inn 0 {vcm}"]
    lines += code_sources(0, vdd)
    lines += trimmed_sampler("dut", "", "inp", "inn", "clk", "q", "vdd_b")
    lines += [f"Cload q 0 {LOAD_FF}f", ".control", "set num_threads=1"]
    for index, code in enumerate(codes):
        lines += [f"alter vt{bit} dc = {vdd * value}" for bit, value in zip(LADDER_PINS, code_bits(code))]
        lines += ["op", f"echo gates {index} $&v(xdut.gp) $&v(xdut.gn)"]
    lines += ["quit", ".endc", ".end"]
    log = run_ngspice("\n".join(lines) + "\n", workdir, name)
    return read_gates(log, len(codes))


def read_gates(log, count):
    rows = [line.split() for line in Path(log).read_text().splitlines() if line.startswith("gates ")]
    if [row[1] for row in rows] != [str(index) for index in range(count)] or any(len(row) != 4 for row in rows):
        raise SamplerCharError(f"expected {count} gate rows in {log}")
    try:
        values = [1000 * (float(row[2]) - float(row[3])) for row in rows]
    except ValueError:
        raise SamplerCharError(f"unparsed gate row in {log}") from None
    if not all(np.isfinite(values)):
        raise SamplerCharError(f"unparsed gate row in {log}")
    return values


# TIMING, KICKBACK AND ENERGY

def timing_deck(header_text, netlist_text, vin_mv, vcm, vdd, data_path, code=0, hold_ps=HOLD_PS, centre_mv=0.0):
    """Samplers a and b decide +vin and -vin about centre_mv after the opposite decision, c holds
    +vin on 50 fF alone."""
    require_cells(netlist_text)
    rise = FIRST_RISE_PS + PERIOD_PS
    precharge = rise + hold_ps
    change = rise - INPUT_SETTLE_PS
    stop = rise + 2 * PERIOD_PS
    lines = ["* letnull_sampler resolve, clk-to-q, kickback and energy", header_text, netlist_text,
             f"Vsup vdd_b 0 {vdd}", "Vgnd vss_b 0 0", f"Vclk clkr 0 {clock_pwl(3, vdd)}"]
    lines += clock_buffer("clkr", "clk")
    lines.append(_mos("PRN", "prb", "prr", "vss_b", "n", 1.0))
    lines.append(_mos("PRP", "prb", "prr", "vdd_b", "p", 2.0))
    lines.append(f"Vpr prr 0 {_pwl([(0, 0), (precharge - EDGE_PS / 2, 0), (precharge + EDGE_PS / 2, vdd)])}")
    for tag, sign, ohm in (("a", 1, SOURCE_OHM), ("b", -1, SOURCE_OHM), ("c", 1, 100e3)):
        lines += [f"Vck{tag} clk ck{tag} 0", f"Vdd{tag} vdd_b dd{tag} 0"]
        for side, polarity in (("p", 1), ("n", -1)):
            level = vcm + polarity * (centre_mv + sign * vin_mv) / 2000.0
            if tag == "c":
                source = f"{level:.6f}"
            else:
                before = vcm + polarity * (centre_mv - sign * vin_mv) / 2000.0
                source = _pwl([(0, before), (change - EDGE_PS / 2, before), (change + EDGE_PS / 2, level)])
            lines += [f"Vi{side}{tag} src{side}{tag} 0 {source}",
                      f"Ri{side}{tag} src{side}{tag} in{side}{tag} {ohm}",
                      f"Ci{side}{tag} in{side}{tag} 0 {SOURCE_CAP_FF}f",
                      _mos(f"PC{side}{tag}", f"in{side}{tag}", "prb", "vdd_b", "p", 2.0)]
        lines += code_sources(code, vdd, tag)
        lines += trimmed_sampler(f"dut{tag}", tag, f"inp{tag}", f"inn{tag}", f"ck{tag}", f"q{tag}", f"dd{tag}")
        lines += [f"Cload{tag} q{tag} 0 {LOAD_FF}f"]
    vectors = ["v(clk)", "v(qa)", "v(qb)", "v(xduta.op)", "v(xduta.on)", "v(xdutb.op)", "v(xdutb.on)",
               "v(inpc)", "v(innc)", "i(vdda)", "i(vcka)"]
    lines += [".options trtol=1", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.0f}p", f"wrdata {data_path} " + " ".join(vectors), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def _integral(values, time):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def first_crossing(time, wave, threshold, start, rising):
    mask = time >= start
    time, wave = time[mask], wave[mask]
    above = wave > threshold
    change = np.nonzero(above[1:] != above[:-1])[0]
    change = [index for index in change if above[index + 1] == rising]
    if not change:
        return None
    index = change[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


BALANCE_PS = 3.0             # a and b resolve this close at the centre
BALANCE_RUNS = 5
BALANCE_STEP_MV = 0.5        # second centre, from the staircase trip


def balanced(difference, start, step=BALANCE_STEP_MV, tolerance=BALANCE_PS, runs=BALANCE_RUNS):
    """Centre at which difference(centre), falling with the centre, is within tolerance of zero,
    by secant steps from start; the centre and what difference returned there."""
    centres = [start, start + step]
    found = [difference(start)]
    if abs(found[0][0]) <= tolerance:
        return start, found[0][1]
    found.append(difference(centres[1]))
    while abs(found[-1][0]) > tolerance:
        if len(found) >= runs:
            raise SamplerCharError(f"a and b still {found[-1][0]:.1f} ps apart after {runs} runs")
        slope = (found[-1][0] - found[-2][0]) / (centres[-1] - centres[-2])
        if not slope < 0:
            raise SamplerCharError("resolve times do not follow the centre")
        centres.append(centres[-1] - found[-1][0] / slope)
        found.append(difference(centres[-1]))
    return centres[-1], found[-1][1]


def timing(header_text, netlist_text, workdir, vin_mv=5.0, vcm=None, code=0, hold_ps=HOLD_PS, centre_mv=None):
    """Resolve time (outputs vdd/2 apart), clk-to-q, kickback, energy per decision and clock charge,
    with a and b deciding vin either side of centre_mv, or else of the level where they resolve
    equally fast."""
    if centre_mv is not None:
        return timing_run(header_text, netlist_text, workdir, vin_mv, vcm, code, hold_ps, centre_mv)

    # No code trims to zero: -0 and +0 lie half a step either side of it, and the staircase's
    # trip is 0.8 mV coarse, worth 15 ps at ss_cold.
    def difference(centre):
        result = timing_run(header_text, netlist_text, workdir, vin_mv, vcm, code, hold_ps, centre)
        return result["a"]["resolve_ps"] - result["b"]["resolve_ps"], result

    start = trip_mv(header_text, netlist_text, code, workdir, vcm)
    return balanced(difference, start)[1]


def timing_run(header_text, netlist_text, workdir, vin_mv, vcm, code, hold_ps, centre_mv):
    vdd = header_vdd(header_text)
    if vcm is None:
        vcm = vdd - 0.15
    workdir = Path(workdir)
    data = workdir / "timing.dat"
    if data.exists():
        data.unlink()
    deck, vectors = timing_deck(header_text, netlist_text, vin_mv, vcm, vdd, data.name, code, hold_ps, centre_mv)
    run_ngspice(deck, workdir, "timing")
    table = read_table(data, vectors)
    time = table["time"]
    edges = rising_edges(time, table["v(clk)"], vdd / 2)
    if len(edges) != 3:
        raise SamplerCharError(f"found {len(edges)} clock rises, expected 3")
    rise = edges[1]
    result = {"centre_mv": centre_mv}
    for tag, expected in (("a", 1), ("b", 0)):
        split = np.abs(table[f"v(xdut{tag}.op)"] - table[f"v(xdut{tag}.on)"])
        resolved = first_crossing(time, split, vdd / 2, rise, True)
        q_edge = first_crossing(time, table[f"v(q{tag})"], vdd / 2, rise, bool(expected))
        before = np.interp(rise, time, table[f"v(q{tag})"]) > vdd / 2
        held = np.interp(rise + (PERIOD_PS - 200.0) * 1e-12, time, table[f"v(q{tag})"]) > vdd / 2
        if resolved is None or q_edge is None:
            raise SamplerCharError(f"sampler {tag} did not resolve")
        result[tag] = {
            "correct": before != bool(expected) and held == bool(expected),
            "resolve_ps": (resolved - rise) * 1e12,
            "clk_to_q_ps": (q_edge - rise) * 1e12,
        }
    window = (time >= rise - 50e-12) & (time <= rise + hold_ps * 1e-12)
    kick_p = table["v(inpc)"][window] - np.interp(rise - 50e-12, time, table["v(inpc)"])
    kick_n = table["v(innc)"][window] - np.interp(rise - 50e-12, time, table["v(innc)"])
    result["kick_cm_mv"] = 1000 * max(np.max(np.abs(kick_p)), np.max(np.abs(kick_n)))
    result["kick_diff_mv"] = 1000 * np.max(np.abs(kick_p - kick_n))
    cycle = (time >= rise - 100e-12) & (time <= rise + (PERIOD_PS - 100.0) * 1e-12)
    result["energy_fj"] = vdd * _integral(table["i(vdda)"][cycle], time[cycle]) * 1e15
    clock_cycle = (time >= rise - 100e-12) & (time <= rise + (HIGH_PS - 100.0) * 1e-12)
    charge = _integral(table["i(vcka)"][clock_cycle], time[clock_cycle])
    result["clk_cap_ff"] = abs(charge) / vdd * 1e15
    return result


def input_cap_ff(header_text, netlist_text, workdir, vcm=None):
    """Small-signal capacitance at inp, clock low (precharge) and clock high (latched)."""
    require_cells(netlist_text)
    vdd = header_vdd(header_text)
    if vcm is None:
        vcm = vdd - 0.15
    workdir = Path(workdir)
    result = {}
    for state, clk in (("precharge", 0.0), ("evaluate", vdd)):
        data = workdir / f"cap_{state}.dat"
        if data.exists():
            data.unlink()
        lines = ["* letnull_sampler input capacitance", header_text, netlist_text,
                 f"Vsup vdd_b 0 {vdd}", "Vgnd vss_b 0 0", f"Vclk clk 0 {clk}",
                 f"Vinp inp 0 dc {vcm + 0.01} ac 1", f"Vinn inn 0 {vcm - 0.01}"]
        lines += code_sources(0, vdd)
        lines += trimmed_sampler("dut", "", "inp", "inn", "clk", "q", "vdd_b")
        lines += [f"Cload q 0 {LOAD_FF}f", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "ac lin 1 100meg 100meg", "let cin = imag(i(vinp))/(2*pi*100e6)",
                  f"wrdata {data.name} cin", "quit", ".endc", ".end"]
        run_ngspice("\n".join(lines) + "\n", workdir, f"cap_{state}")
        rows = data.read_text().split("\n") if data.is_file() else []
        if len(rows) < 2:
            raise SamplerCharError(f"missing capacitance output {data}")
        try:
            value = float(rows[1].split()[1])
        except (IndexError, ValueError) as error:
            raise SamplerCharError(f"unparsed capacitance line in {data}") from error
        result[state] = abs(value) * 1e15
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("workdir")
    parser.add_argument("--codes", default="0,64,-64,127,-127")
    parser.add_argument("--vcm", type=float)
    parser.add_argument("--timing", action="store_true")
    parser.add_argument("--hold-ps", type=float, default=HOLD_PS)
    parser.add_argument("--timing-code", type=int, default=0)
    args = parser.parse_args()
    header_text = Path(args.header).read_text()
    netlist_text = Path(args.netlist).read_text()
    for code in [item.strip() for item in args.codes.split(",") if item.strip()]:
        print(f"code {code:>4} trip {trip_mv(header_text, netlist_text, code, args.workdir, args.vcm):8.2f} mV",
              flush=True)
    if args.timing:
        print(timing(header_text, netlist_text, args.workdir, vcm=args.vcm, code=args.timing_code,
                     hold_ps=args.hold_ps))
        print(input_cap_ff(header_text, netlist_text, args.workdir, vcm=args.vcm))


if __name__ == "__main__":
    sys.exit(main())

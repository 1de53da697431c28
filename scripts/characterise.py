#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402
import ladder_code  # noqa: E402
import lanemeas as lm  # noqa: E402
import rawfile  # noqa: E402
import thresholds  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 625e-12
PERIOD = 2 * UI
STEP = PERIOD / 16
EDGE = 50e-12
START = 0.5e-9
SQUARING = 6.0   # tanh gain on the bench clock sines
MUX_GRID = 2e-12   # mux output period, resampled for the level run
SAMPLERS = ["da", "epa", "ena", "db", "epb", "enb"]
CELLS = ["letnull_driver", "letnull_rxin", "letnull_integrator", "letnull_sampler", "letnull_trimdac",
         "letnull_phasemux", "letnull_clkgen", "letnull_deser"]
HALVES = ("a", "b")
HISTORIES = [f"{value:03b}" for value in range(8)]

# bench, as in the lane
REF_OHMS = 10e3           # each leg of the bench reference divider

# integrator levels
PATTERN = [int(bit) for bit in "000010010110111100"]   # windows 1..16 hold every history at both parities
LEAD = [0, 0]
PULSE_BITS = [0] * 4 + [1] + [0]   # the zeros of the first segment follow, so the one stays isolated
OFFSET_STEPS = (-3, -2, -1, 0, 1, 2, 3)
SHIFT_STEPS = tuple(range(-4, 4))   # data moves, a whole UI in steps, so every grid offset lies between two measured ones
PULSE_SPAN = 2.5e-9
PULSE_STEP = 5e-12

# clock table: one Gray step every CODE_CYCLES periods; edges read in the last period of each,
# since a new select moves the output only after the flop's rising edge and the latch's fall
CODE_CYCLES = 3
CODE_START = 2e-9
THRESHOLD_CODES = (-127, -48, -32, -16, 0, 16, 32, 48, 127)
RUN_CODES = (-48, 0, 48)   # the others come from the line through these, which all seven met within 1 LSB
NEAR_CODES = {-48: (-16, 16, 32), 48: (-32, -16, 16)}   # second run where an end lies beyond reach
BENCH_CODES = {"da": 0, "epa": 64, "ena": -64, "db": 0, "epb": 64, "enb": -64}   # levels and clock runs

NOISE = {
    "input_mv_rms": 1.0,
    "jitter_ps_rms": 2.0,
    "basis": ("assumed, not simulated: ngspice's devices are silent in transient and no noise "
              "analysis was run. 1.0 mV rms at the integrator's differential output, where the "
              "model adds it, is about two and a half times the kT/C noise of the two 50 fF "
              "integration nodes (0.41 mV at 25 C); 2.0 ps rms of clock jitter is an allowance for "
              "the phase distribution, which the bench feeds without jitter."),
}


class CharError(RuntimeError):
    pass


# WORKSPACE

@dataclass
class Setup:
    header: Path
    cells: Path
    workdir: Path
    vdd: float
    corner: str
    process: str
    temp: float

    def includes(self, receiver=True):
        text = f".include {self.header}\n.include {self.cells}\n" + thresholds.half_include(self.cells)
        if receiver and not thresholds.defines(self.cells, "letnull_rx"):
            text += f".include {ROOT}/netlists/letnull_rx.spice\n"
        return text + f".include {ROOT}/channel/letnull_channel.spice\n" + BENCH_CELLS


BENCH_CELLS = """
* BENCH CELLS
.subckt bench_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv
.subckt bench_buf a y vdd vss
X1 a m vdd vss bench_inv
X2 m y vdd vss bench_inv
.ends bench_buf
"""


def workspace(corner=None, folder=None, sub="char"):
    """Header, cells and work folder: from signoff's environment, or for a corner of the limits
    file when run by hand."""
    if corner:
        table = corners.corners()
        if corner not in table:
            raise CharError(f"no corner {corner!r} in the limits file")
        workdir = Path(folder or ROOT / "build" / sub / corner).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        header = workdir / "header.spice"
        header.write_text(corners.header(corner))
        cells = workdir / "cells.spice"
        cells.write_text("".join((ROOT / "netlists" / f"{cell}.spice").read_text() for cell in CELLS))
        entry = table[corner]
        return Setup(header, cells, workdir, float(entry["vdd"]), corner, entry["process"],
                     float(entry["temp"]))
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                "SIGNOFF_CORNER", "SIGNOFF_PROCESS"):
        if not os.environ.get(key):
            raise CharError(f"{key} is not set; give --corner to run without signoff")
    workdir = Path(folder or os.environ["SIGNOFF_DIR"]).resolve() / sub
    workdir.mkdir(parents=True, exist_ok=True)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[key]).is_file():
            raise CharError(f"{key} names no file: {os.environ[key]}")
    return Setup(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), workdir,
                 float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"],
                 os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"]))


def ngspice(folder, name, deck_file="run.sp", raw=None):
    """Runs one deck in its folder and returns its CPU seconds; any error line fails the run."""
    raw = Path(folder) / (raw or f"{name}.raw")
    if raw.exists():
        raw.unlink()
    log_file = Path(folder) / f"{name}.log"
    try:
        code, _, seconds = thresholds.batch(deck_file, folder, log_file)
    except thresholds.ThresholdError as error:
        raise CharError(str(error)) from None
    log = log_file.read_text(errors="replace")
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower() or "aborted" in line.lower()]
    if code != 0 or errors or not raw.is_file():
        raise CharError(f"ngspice failed in {folder}: {errors[:3] or code}")
    print(f"ngspice run {name}: {seconds:.1f} CPU s", flush=True)
    return seconds


def control(name, saves, stop):
    return (f"\n.options klu\n.save {' '.join(saves)}\n.control\nset num_threads=1\n"
            f"tran 20p {stop:.4e}\nwrite {name}.raw\nrusage all\n.endc\n.end\n")


def run(setup, name, deck, saves, stop):
    folder = setup.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck + control(name, saves, stop))
    ngspice(folder, name)
    data = rawfile.read(folder / f"{name}.raw")
    missing = [vector for vector in saves if vector.lower() not in data]
    if missing:
        raise CharError(f"{name}: {missing[:3]} missing from the raw file")
    return data


# SOURCES

def data_pwl(name, node, bits, start, volts, delay=0.0):
    """Bits from `start`, one UI each, EDGE transitions centred on the boundaries; `delay` is
    one value or one per bit (the edge before bit n moves by delay[n])."""
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise CharError("data bits must be 0 or 1")
    delays = np.broadcast_to(np.asarray(delay, dtype=float), (len(bits),))
    points = [(0.0, volts * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = start + index * UI + delays[index]
            if edge - EDGE / 2 <= points[-1][0]:
                raise CharError(f"{name}: edge of bit {index} overlaps the one before")
            points.append((edge - EDGE / 2, volts * bits[index - 1]))
            points.append((edge + EDGE / 2, volts * bits[index]))
    body = " ".join(f"{time:.5e} {value:.4f}" for time, value in points)
    return f"V{name} {node} 0 pwl({body})\n"


def sine(name, node, volts, rise):
    """800 MHz clock rising through mid-supply at `rise` (and every PERIOD): a sine squared by a
    tanh into 70 ps edges, which a bench buffer then takes to real ones. A bare sine's slow
    edges turned the buffer's trip point and edge asymmetry into duty-cycle error (28 ps more high
    than low time at tt, 44 ps at ff_cold), which the phase mux passed on to the clock generator.
    Unlike a PWL clock it puts no breakpoints in the run."""
    omega = 2 * math.pi / PERIOD
    return (f"B{name} {node} 0 V = {volts / 2:.4f} * (1 + tanh({SQUARING:g} * "
            f"sin({omega:.6e} * (time - {rise:.5e}))))\n")


def gray(index):
    return index ^ (index >> 1)


def code_bits(code):
    """Ladder pins t7..t0 of a signed code."""
    try:
        return ladder_code.ladder_bits(code)
    except ladder_code.CodeError as error:
        raise CharError(f"sampler {error}") from None


def code_resistors(codes, prefixes=SAMPLERS):
    text = ""
    for sampler in prefixes:
        for pin, bit in zip(ladder_code.pin_names(sampler), code_bits(codes[sampler])):
            text += f"R{pin} {pin} {'code_hi' if bit else 'code_lo'} 1k\n"
    return text


# HALVES

def halves_text(vdd="vdd_rx", shared=False):
    """Both receiver halves with a trim DAC for each sampler, as letnull_rx places them; the
    code pins stay for the caller to drive. Shared, half B's samplers take the trim nets of half
    A's samplers of their kind, each net with both routes' estimates, and only half A's pins
    remain."""
    placed = [sampler for sampler in SAMPLERS if not (shared and sampler.endswith("b"))]
    text = thresholds.trim_dacs(placed, vdd)
    for half in HALVES:
        samplers = [kind + half for kind in ("d", "ep", "en")]
        nets = [kind + ("a" if shared else half) for kind in ("d", "ep", "en")]
        trims = " ".join(f"{net}_tp {net}_tn" for net in nets)
        if shared and half == "b":
            text += "".join(f"Cw_{sampler}_{side} {net}_{side} 0 {thresholds.TRIM_ROUTE_FF:g}f\n"
                            for sampler, net in zip(samplers, nets) for side in ("tp", "tn"))
        text += (f"X{half} rxo ref int_{half} rst_{half} equ smp_{half} ibias\n+ {trims}\n"
                 f"+ {' '.join(samplers)} {vdd} 0 letnull_rxhalf\n")
    return text


def supplies(vdd):
    return (f"Vrx vdd_rx 0 {vdd}\nVdrv vdd_drv 0 {vdd}\nVck vdd_ck 0 {vdd}\n"
            f"Vph vdd_ph 0 {vdd}\nVnb vdd_nb 0 {vdd}\nVbench vdd_b 0 {vdd}\n"
            f"Rref1 vdd_b ref {REF_OHMS:g}\nRref2 ref 0 {REF_OHMS:g}\nCref ref 0 2p\n"
            + thresholds.bias(len(HALVES)) + "Rhi code_hi vdd_b 100\nRlo code_lo 0 100\n")


def receiver_pins(cell="letnull_rx", prefix="xdut"):
    phases = " ".join(f"p{i}" for i in range(16))
    codes = "\n".join("+ " + " ".join(ladder_code.pin_names(s)) for s in SAMPLERS)
    outputs = "\n".join(f"+ {s}_q3 {s}_q2 {s}_q1 {s}_q0" for s in SAMPLERS)
    text = f"X{prefix[1:]} pad ref ibias equ sync slip g3 g2 g1 g0\n+ {phases}\n{codes}\n{outputs}\n+ div vdd_rx 0 {cell}\n"
    text += "".join(f"Cq_{s}{b} {s}_q{b} 0 5f\n" for s in SAMPLERS for b in range(4))
    return text + "Cdiv_logic div 0 5f\n"


# LEVEL RUN

def level_bits():
    """Bits and the data delay of each bit: an isolated one for the pulse response, then one
    segment per offset step, each the lead-in and the pattern with the data moved by that step."""
    bits = list(PULSE_BITS)
    delays = [0.0] * len(bits)
    segments = []
    for steps in SHIFT_STEPS:
        first = len(bits)
        bits += LEAD + PATTERN
        delays += [-steps * STEP] * (len(LEAD) + len(PATTERN))
        segments.append((first, steps))
    bits += LEAD
    delays += [delays[-1]] * len(LEAD)
    return bits, np.array(delays), segments


def filesource(name, nodes, file):
    """Sources that replay the columns of a text file (time first) without breakpoints."""
    count = len(nodes)
    return (f"A{name} [{' '.join(f'%v({node})' for node in nodes)}] {name}_file\n"
            f".model {name}_file filesource (file=\"{file}\" amploffset=[{' '.join(['0'] * count)}] "
            f"amplscale=[{' '.join(['1'] * count)}] timeoffset=0 timescale=1 timerelative=false amplstep=false)\n")


def mux_period(time, clk, vdd, after):
    """One period of the mux output, from a quarter period after its first rise past `after`:
    times from 0 to PERIOD on a 2 ps grid, and the rise's place in it."""
    rises = lm.crossings(time, clk, vdd / 2, "rise")
    rises = rises[rises >= after]
    if rises.size == 0 or rises[0] + 1.25 * PERIOD > time[-1]:
        raise CharError("the clock run holds no whole period of the mux output after its last code")
    start = rises[0] + PERIOD / 4
    grid = np.arange(0.0, PERIOD, MUX_GRID)
    return grid, np.interp(start + grid, time, clk), rises[0] + PERIOD - start


def tiled_clock(period, first_rise, stop):
    """The period repeated from time 0 to `stop`, rising through mid-supply at first_rise and
    every PERIOD after it."""
    grid, values, rise = period
    offset = (first_rise - rise) % PERIOD - PERIOD
    times, points = [], []
    while offset < stop:
        times.append(offset + grid)
        points.append(values)
        offset += PERIOD
    times, points = np.concatenate(times), np.concatenate(points)
    keep = times > 0
    return np.concatenate([[0.0], times[keep]]), np.concatenate([[np.interp(0.0, times, points)], points[keep]])


def level_deck(setup, clock_period, clock_delay, folder):
    vdd = setup.vdd
    bits, delays, _ = level_bits()
    stop = START + (len(bits) + 1) * UI
    deck = "* integrator levels, pulse response and path delays\n" + setup.includes(receiver=False)
    deck += "\n* SUPPLIES, REFERENCE, BIAS AND CODES\n" + supplies(vdd)
    deck += "Rsync sync vdd_b 1k\nRslip slip 0 1k\nRequ equ 0 1k\n"
    if any(BENCH_CODES[kind + "a"] != BENCH_CODES[kind + "b"] for kind in ("d", "ep", "en")):
        raise CharError("the halves share trim DACs in the level run, so their bench codes must agree")
    deck += code_resistors(BENCH_CODES, [sampler for sampler in SAMPLERS if sampler.endswith("a")])
    deck += "\n* DATA, NEIGHBOURS STILL\n" + data_pwl("data", "src_d", bits, START, vdd, delays)
    deck += """Xbd1 src_d bd1 vdd_b 0 bench_inv
Xbd2 bd1 tx_d vdd_b 0 bench_inv
Xtxd tx_d pad_tx vdd_drv 0 letnull_driver
Vleft src_l 0 0
Xbl1 src_l bl1 vdd_b 0 bench_inv
Xbl2 bl1 tx_l vdd_b 0 bench_inv
Xtxl tx_l l_tx vdd_nb 0 letnull_driver
Vright src_r 0 0
Xbr1 src_r br1 vdd_b 0 bench_inv
Xbr2 br1 tx_r vdd_b 0 bench_inv
Xtxr tx_r r_tx vdd_nb 0 letnull_driver
Xch l_tx pad_tx r_tx l_pad pad r_pad 0 letnull_channel
Xinl l_pad ref l_rxo vdd_nb 0 letnull_rxin
Cl_rxo l_rxo 0 20f
Xinr r_pad ref r_rxo vdd_nb 0 letnull_rxin
Cr_rxo r_rxo 0 20f
Xin pad ref rxo vdd_rx 0 letnull_rxin
Cw_rxo rxo 0 6f

* FORWARDED CLOCK
"""
    deck += sine("clock", "src_c", vdd, START)
    deck += """Xbc1 src_c bc1 vdd_b 0 bench_inv
Xbc2 bc1 tx_c vdd_b 0 bench_inv
Xtxc tx_c ck_tx vdd_ck 0 letnull_driver
Rqa qa 0 75
Rqb qb 0 75
Xchc qa ck_tx qb qa_far ck_pad qb_far 0 letnull_channel
Xinc ck_pad ref ck_rxo vdd_nb 0 letnull_rxin
Cck_rxo ck_rxo 0 20f

* MUX OUTPUT, REPLAYED
* One period of the mux output at the clock run's last code, repeated, and placed as code 0's
* output would be: p0's rise, one phase buffer and the mux's delay later. The clock generator's
* input inverter is set for the mux's slow edges, and a sharp bench clock here left the halves'
* windows up to 40 ps apart and V0 off by 3 to 4 %. This run reads its windows and sampling
* instants directly; the clock table comes from the clock run.
"""
    times, values = tiled_clock(clock_period, START + clock_delay, stop + PERIOD)
    np.savetxt(Path(folder) / "clock.txt", np.column_stack([times, values]), fmt="%.12e")
    deck += filesource("clk", ["clk"], "clock.txt")
    deck += """
* RECEIVER HALVES
Cw_clk clk 0 3f
Xgen clk sync slip int_a rst_a smp_a int_b rst_b smp_b div vdd_rx 0 letnull_clkgen
"""
    # The halves share the DACs of equal codes, which cuts a fifth of the run. Nothing here reads
    # a decision, and the table moved by 0.7 mV at tt against a DAC for each sampler.
    deck += halves_text(shared=True)
    deck += """* deserialiser inputs and clock pins as capacitors, three flops on each sampler clock
Cl_int_a int_a 0 3f
Cl_int_b int_b 0 3f
Cl_rst_a rst_a 0 3f
Cl_rst_b rst_b 0 3f
Cl_smp_a smp_a 0 20f
Cl_smp_b smp_b 0 20f
Cl_div div 0 25f
"""
    for sampler in SAMPLERS:
        deck += f"Cl_{sampler} {sampler} 0 7f\n"
    return deck, stop


LEVEL_SAVES = ["v(src_d)", "v(tx_d)", "v(rxo)", "v(ref)", "v(tx_c)", "v(ck_pad)",
               "v(int_a)", "v(int_b)", "v(smp_a)", "v(smp_b)",
               "v(xa.outp)", "v(xa.outn)", "v(xb.outp)", "v(xb.outn)"]


def edges_both(time, value, level):
    return np.sort(np.concatenate([lm.crossings(time, value, level, "rise"),
                                   lm.crossings(time, value, level, "fall")]))


def matched_delay(sources, targets, skip=1):
    """Median delay from each source edge to the first target edge after it."""
    sources = np.asarray(sources, dtype=float)
    targets = np.asarray(targets, dtype=float)
    delays = []
    for edge in sources[skip:]:
        later = targets[targets > edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 2:
        raise CharError("too few edges to measure a delay")
    return float(np.median(delays))


def pulse_response(time, received, edge, span=PULSE_SPAN, step=PULSE_STEP):
    """Received level (V) on a grid from the driver-input edge of an isolated one, less the
    all-zero level just before that edge."""
    time = np.asarray(time, dtype=float)
    received = np.asarray(received, dtype=float)
    if time.shape != received.shape or time.size < 2:
        raise CharError("pulse waveform missing or of unequal length")
    if edge < time[0] or edge + span > time[-1]:
        raise CharError("pulse span lies outside the run")
    grid = edge + np.arange(0.0, span + step / 2, step)
    base = float(np.interp(edge, time, received))
    return np.interp(grid, time, received) - base


def window_rows(instants, centres, halves, levels, bit_edges, data_delay, bits, usable):
    """One row (half, history, offset, level) for each window whose bit is usable.

    Bit n leaves the driver input at bit_edges[n] and is centred at the receiver input
    data_delay + UI / 2 later; a window belongs to the bit whose centre lies nearest its own,
    and offset = window centre - bit centre (late positive)."""
    centres_at_rx = np.asarray(bit_edges, dtype=float) + data_delay + UI / 2
    rows = []
    for instant, centre, half, level in zip(instants, centres, halves, levels):
        index = int(np.argmin(np.abs(centres_at_rx - centre)))
        if not usable[index] or index == 0 or index + 1 >= len(bits):
            continue
        history = f"{bits[index - 1]}{bits[index]}{bits[index + 1]}"
        rows.append((half, history, float(centre - centres_at_rx[index]), float(level)))
    return rows


def level_table(rows, grid):
    """Level for each half and history on the offset grid, interpolated between the measured
    offsets. A grid point outside a history's measured offsets, or a history with fewer than
    two offsets, fails."""
    table = {}
    for half in HALVES:
        table[half] = {}
        for history in HISTORIES:
            found = sorted((offset, level) for h, hist, offset, level in rows if h == half and hist == history)
            if len(found) < 2:
                raise CharError(f"half {half}, history {history}: {len(found)} windows")
            offsets = np.array([item[0] for item in found])
            levels = np.array([item[1] for item in found])
            if grid[0] < offsets[0] - 1e-15 or grid[-1] > offsets[-1] + 1e-15:
                raise CharError(f"half {half}, history {history}: offsets {offsets[0] * 1e12:.0f} to "
                                f"{offsets[-1] * 1e12:.0f} ps do not span the grid")
            table[half][history] = np.interp(grid, offsets, levels)
    return table


def window_edges(time, data, vdd, half):
    """Sampling instants of one half with the window that each closes (centre)."""
    mid = vdd / 2
    instants = lm.crossings(time, data[f"v(smp_{half})"], mid, "rise")
    rises = lm.crossings(time, data[f"v(int_{half})"], mid, "rise")
    falls = lm.crossings(time, data[f"v(int_{half})"], mid, "fall")
    keep = []
    centres = []
    for instant in instants:
        before = falls[falls <= instant + 50e-12]
        if before.size == 0:
            continue
        fall = before[-1]
        opened = rises[rises < fall]
        if opened.size == 0:
            continue
        keep.append(instant)
        centres.append((opened[-1] + fall) / 2)
    return np.array(keep), np.array(centres)


def analyse_levels(setup, data):
    vdd = setup.vdd
    time = data["time"]
    mid = vdd / 2
    bits, delays, segments = level_bits()
    ref = float(np.median(data["v(ref)"]))
    received = data["v(rxo)"] - data["v(ref)"]

    # path delays, from the segment steps that left the data in place
    tx_edges = edges_both(time, data["v(tx_d)"], mid)
    src_edges = edges_both(time, data["v(src_d)"], mid)
    bench_data = matched_delay(src_edges, tx_edges)
    rx_edges = edges_both(time, data["v(rxo)"], ref)
    data_delay = matched_delay(tx_edges, rx_edges)
    tx_clock = lm.crossings(time, data["v(tx_c)"], mid, "rise")
    clock_delay = matched_delay(tx_clock, lm.crossings(time, data["v(ck_pad)"], mid, "rise"))
    src_clock = START + PERIOD * np.arange(0, int(time[-1] / PERIOD) + 1)
    bench_clock = matched_delay(src_clock, tx_clock)

    # pulse response: the isolated one's driver-input edge
    first_one = PULSE_BITS.index(1)
    edge = START + first_one * UI + bench_data
    pulse = pulse_response(time, received, edge)

    # windows
    bit_edges = START + np.arange(len(bits)) * UI + delays + bench_data
    usable = np.zeros(len(bits), dtype=bool)
    for first, _ in segments:
        usable[first + len(LEAD) + 1:first + len(LEAD) + len(PATTERN) - 1] = True
    rows = []
    for half in HALVES:
        instants, centres = window_edges(time, data, vdd, half)
        instants_ok = instants < time[-1] - 10e-12
        levels = (lm.sample(time, data[f"v(x{half}.outp)"], instants[instants_ok])
                  - lm.sample(time, data[f"v(x{half}.outn)"], instants[instants_ok]))
        rows += window_rows(instants[instants_ok], centres[instants_ok], [half] * int(instants_ok.sum()),
                            levels, bit_edges, data_delay, bits, usable)
    return {"data_delay": data_delay, "clock_delay": clock_delay, "bench_data": bench_data,
            "bench_clock": bench_clock, "pulse": pulse, "rows": rows}


# CLOCK RUN

def code_schedule():
    """Code change times and the read window of each code's edges."""
    changes = [CODE_START + index * CODE_CYCLES * PERIOD for index in range(16)]
    reads = [(change + (CODE_CYCLES - 0.5) * PERIOD, change + (CODE_CYCLES + 0.5) * PERIOD)
             for change in changes]
    return changes, reads


def gray_pwl(bit, vdd):
    changes, _ = code_schedule()
    points = [(0.0, 0.0)]
    level = 0
    for index, change in enumerate(changes[1:], start=1):
        new = (gray(index) >> bit) & 1
        if new != level:
            points += [(change - EDGE / 2, vdd * level), (change + EDGE / 2, vdd * new)]
            level = new
    body = " ".join(f"{time:.5e} {value:.4f}" for time, value in points)
    return f"Vg{bit} g{bit}_src 0 pwl({body})\nRg{bit} g{bit}_src g{bit} 1k\n"


def clock_receiver():
    """The receiver with its deserialisers replaced by capacitors on their clock pins: they are a
    third of its devices, and only their clock pins load the edges this run reads."""
    lines = []
    for line in (ROOT / "netlists" / "letnull_rx.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            line = line.replace(fields[1], "letnull_rx_clock", 1)
        if fields and fields[0][0] in "Xx" and fields[-1] == "letnull_deser":
            continue
        if fields and fields[0].lower().startswith(".ends"):
            lines += ["", "* DESERIALISER CLOCK PINS", "Cl_smp_a smp_a vss 12f", "Cl_smp_b smp_b vss 12f",
                      "Cl_div div vss 25f"]
            lines += [f"Rq_{sampler}{bit} {sampler}_q{bit} vss 1meg" for sampler in SAMPLERS for bit in range(4)]
            line = ".ends letnull_rx_clock"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "letnull_rx_clock" not in text or "letnull_deser" in text or text.count(" letnull_rxhalf\n") != 2:
        raise CharError("letnull_rx.spice: receiver subcircuit, its deserialisers or its halves not found")
    return text


def clock_deck(setup):
    vdd = setup.vdd
    _, reads = code_schedule()
    stop = reads[-1][1] + 1.5 * PERIOD   # a whole period of the last code for the level run
    deck = "* clock table: the receiver, its phase code walked through all 16 codes\n"
    deck += setup.includes(receiver=False)
    deck += clock_receiver()
    deck += "\n* SUPPLIES, REFERENCE, BIAS AND CODES\n" + supplies(vdd)
    deck += "Rsync sync vdd_b 1k\nRslip slip 0 1k\nRequ equ 0 1k\n"
    deck += code_resistors(BENCH_CODES)
    deck += "".join(gray_pwl(bit, vdd) for bit in range(4))
    deck += "\n* PAD AT A STILL ZERO, THROUGH THE DRIVER'S IMPEDANCE\nVpad pad_src 0 0\nRpad pad_src pad 70\nCpad pad 0 150f\n"
    deck += "\n* BENCH PHASES\n"
    for index in range(16):
        deck += sine(f"p{index}", f"src_p{index}", vdd, START + index * STEP)
        deck += f"Xph{index} src_p{index} p{index} vdd_ph 0 bench_buf\n"
    return deck + "\n* RECEIVER\n" + receiver_pins("letnull_rx_clock"), stop


CLOCK_SAVES = ["v(p0)", "v(xdut.clk)", "v(xdut.int_a)", "v(xdut.int_b)", "v(xdut.smp_a)", "v(xdut.smp_b)"]
CLOCK_EDGES = (("int_a", "rise", "int_rise_ps", "a"), ("int_a", "fall", "int_fall_ps", "a"),
               ("smp_a", "rise", "smp_ps", "a"), ("int_b", "rise", "int_rise_ps", "b"),
               ("int_b", "fall", "int_fall_ps", "b"), ("smp_b", "rise", "smp_ps", "b"))


def clock_table(p0_rises, edges, reads):
    """Edges of each code relative to p0's rising edge (s, in [0, PERIOD)).

    edges maps (signal, edge) to crossing times; reads gives each code's read window, two and a
    half to three and a half periods after its change. The window is widened a little and the
    last edge of each kind in it taken, so an edge on its boundary is still found. A code whose int_a rise did not move from the code before by a quarter of a nominal step to
    three steps has not taken effect, or the mux skipped a phase, and fails."""
    p0_rises = np.asarray(p0_rises, dtype=float)
    if p0_rises.size < 2:
        raise CharError("p0 has too few rising edges")
    table = {half: {"int_rise_ps": [], "int_fall_ps": [], "smp_ps": []} for half in HALVES}
    for code, (begin, end) in enumerate(reads):
        for signal, edge, key, half in CLOCK_EDGES:
            times = np.asarray(edges[(signal, edge)], dtype=float)
            inside = times[(times >= begin - 0.2 * PERIOD) & (times < end + 0.1 * PERIOD)]
            if inside.size == 0:
                raise CharError(f"code {code}: no {signal} {edge} edge in its read window")
            inside = inside[-1:]
            before = p0_rises[p0_rises <= inside[0]]
            if before.size == 0:
                raise CharError(f"code {code}: no p0 edge before {signal}")
            table[half][key].append(float((inside[0] - before[-1]) % PERIOD))
    rises = np.array(table["a"]["int_rise_ps"])
    steps = np.mod(np.diff(rises) + PERIOD / 2, PERIOD) - PERIOD / 2
    outside = np.nonzero((steps < STEP / 4) | (steps > 3 * STEP))[0]
    if outside.size:
        code = int(outside[0])
        raise CharError(f"int_a moves {steps[code] * 1e12:.0f} ps from code {code} to {code + 1}: "
                        "the code did not take effect in its window, or the mux skipped a phase")
    return {half: {key: [value * 1e12 for value in values] for key, values in kinds.items()}
            for half, kinds in table.items()}


def analyse_clock(setup, data):
    time = data["time"]
    mid = setup.vdd / 2
    _, reads = code_schedule()
    edges = {(signal, edge): lm.crossings(time, data[f"v(xdut.{signal})"], mid, edge)
             for signal, edge, _, _ in CLOCK_EDGES}
    p0 = lm.crossings(time, data["v(p0)"], mid, "rise")
    sources = START + PERIOD * np.arange(0, int(time[-1] / PERIOD) + 1)
    phase_buffer = matched_delay(sources, p0)
    period = mux_period(time, data["v(xdut.clk)"], setup.vdd, reads[-1][0])
    # the last code selects p15: its delay through the mux places the level run's clock as code 0
    rise = lm.crossings(time, data["v(xdut.clk)"], mid, "rise")
    rise = rise[rise >= reads[-1][0]][0]
    mux_delay = (rise - p0[p0 <= rise][-1] - (len(reads) - 1) * STEP) % PERIOD
    return clock_table(p0, edges, reads), phase_buffer, (period, mux_delay)


# THRESHOLDS

def threshold_table(codes, values):
    """Thresholds against code with the unreached ones (nan) filled from the least-squares line
    through the reached ones; fails when fewer than three are reached or when the result does
    not rise with code."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or codes.size < 9:
        raise CharError("at least nine codes with one threshold each")
    if np.any(np.diff(codes) <= 0):
        raise CharError("codes must ascend")
    reached = np.isfinite(values)
    if reached.sum() < 3:
        raise CharError(f"only {int(reached.sum())} thresholds within the integrator's reach")
    slope, offset = np.polyfit(codes[reached], values[reached], 1)
    filled = np.where(reached, values, slope * codes + offset)
    if np.any(np.diff(filled) <= 0):
        raise CharError("thresholds do not rise with code")
    return filled.tolist(), reached.tolist(), float(slope)


def measure_thresholds(setup):
    """Thresholds in use of each half on its own clock phase, at RUN_CODES in one run; nan for
    the codes left to the line. Where an end code lies beyond the integrator's reach (a trim range
    pushed off centre), a second run takes three codes on the side still in reach."""
    codes = list(RUN_CODES)
    found = thresholds.thresholds_by_half(setup.header, setup.cells, setup.vdd, codes, setup.workdir / "thresholds")
    values = {half: dict(zip(codes, found[half].thresholds_mv)) for half in HALVES}
    lost = sorted({code for half in HALVES for code, value in values[half].items() if not np.isfinite(value)})
    more = sorted({near for code in lost for near in NEAR_CODES.get(code, NEAR_CODES[-48] + NEAR_CODES[48])})
    if more:
        again = thresholds.thresholds_by_half(setup.header, setup.cells, setup.vdd, more,
                                              setup.workdir / "thresholds", name="near")
        for half in HALVES:
            values[half].update(zip(more, again[half].thresholds_mv))
    return {half: spread(sorted(values[half]), [values[half][code] for code in sorted(values[half])])
            for half in HALVES}


def spread(codes, values):
    """Measured thresholds onto THRESHOLD_CODES, nan where a code was not run."""
    if len(codes) != len(values):
        raise CharError(f"{len(values)} thresholds for {len(codes)} codes")
    measured = dict(zip(codes, values))
    return [measured.get(code, float("nan")) for code in THRESHOLD_CODES]


# PARAMETER FILE

def sampler_tables(threshold_values):
    """Sampler table and threshold step (mV per code) of each half from its own thresholds."""
    missing = [half for half in HALVES if half not in threshold_values]
    if missing:
        raise CharError(f"no thresholds of half {', '.join(missing)}")
    samplers, steps = {}, {}
    for half in HALVES:
        filled, reached, slope = threshold_table(THRESHOLD_CODES, threshold_values[half])
        samplers[half] = {"codes": list(THRESHOLD_CODES), "threshold_mv": [round(v, 3) for v in filled],
                          "measured": reached}
        steps[half] = round(slope, 4)
    return samplers, steps


def parameters(setup, levels, clock, phase_buffer, threshold_values):
    grid = np.array(OFFSET_STEPS) * STEP
    table = level_table(levels["rows"], grid)
    samplers, steps = sampler_tables(threshold_values)
    return {
        "corner": setup.corner, "process": setup.process, "vdd": setup.vdd, "temp": setup.temp,
        "source": "schematic",
        "ui_ps": UI * 1e12,
        "data_delay_ps": round(levels["data_delay"] * 1e12, 2),
        "clock_delay_ps": round(levels["clock_delay"] * 1e12, 2),
        "pulse": {"step_ps": PULSE_STEP * 1e12, "mv": [round(v * 1e3, 3) for v in levels["pulse"]]},
        "integrator": {
            "offsets_ps": [round(v * 1e12, 3) for v in grid],
            **{half: {history: [round(v * 1e3, 3) for v in table[half][history]] for history in HISTORIES}
               for half in HALVES},
        },
        "samplers": samplers,
        "clock": {half: {key: [round(v, 2) for v in values] for key, values in clock[half].items()}
                  for half in HALVES},
        "noise": NOISE,
        "bench": {
            "data_buffer_ps": round(levels["bench_data"] * 1e12, 2),
            "clock_buffer_ps": round(levels["bench_clock"] * 1e12, 2),
            "phase_buffer_ps": round(phase_buffer * 1e12, 2),
            "threshold_step_mv": steps,
        },
    }


def table_changes(before, after):
    """Largest change of each table and delay from one parameter file to another, in its own
    unit (mV or ps); a table missing from either, or of another shape, fails."""
    def values(params, path):
        item = params
        for key in path:
            if not isinstance(item, dict) or key not in item:
                raise CharError(f"no {'.'.join(path)} in a parameter file")
            item = item[key]
        return np.asarray(item, dtype=float)

    tables = {"pulse_mv": [("pulse", "mv")],
              "integrator_mv": [("integrator", half, history) for half in HALVES for history in HISTORIES],
              "threshold_mv": [("samplers", half, "threshold_mv") for half in HALVES],
              "clock_ps": [("clock", half, key) for half in HALVES
                           for key in ("int_rise_ps", "int_fall_ps", "smp_ps")],
              "data_delay_ps": [("data_delay_ps",)], "clock_delay_ps": [("clock_delay_ps",)],
              "bench_ps": [("bench", key) for key in ("data_buffer_ps", "clock_buffer_ps", "phase_buffer_ps")],
              "threshold_step_mv": [("bench", "threshold_step_mv", half) for half in HALVES]}
    changes = {}
    for name, paths in tables.items():
        largest = 0.0
        for path in paths:
            old, new = values(before, path), values(after, path)
            if old.shape != new.shape:
                raise CharError(f"{'.'.join(path)}: {old.size} values against {new.size}")
            difference = new - old
            if name == "clock_ps":
                difference = (difference + PERIOD * 1e12 / 2) % (PERIOD * 1e12) - PERIOD * 1e12 / 2
            largest = max(largest, float(np.max(np.abs(difference))))
        changes[name] = largest
    return changes


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def characterise(setup, jobs=2):
    """Runs the blocks at the corner (at most `jobs` ngspice processes) and returns the
    parameters and the CPU seconds of all its ngspice runs."""
    before = cpu_seconds()

    def clock_then_levels():
        deck, stop = clock_deck(setup)
        clock_result, phase_buffer, (period, mux_delay) = analyse_clock(
            setup, run(setup, "clock", deck, CLOCK_SAVES, stop))
        folder = setup.workdir / "levels"
        folder.mkdir(parents=True, exist_ok=True)
        deck, stop = level_deck(setup, period, phase_buffer + mux_delay, folder)
        return clock_result, phase_buffer, analyse_levels(setup, run(setup, "levels", deck, LEVEL_SAVES, stop))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        threshold_future = pool.submit(measure_thresholds, setup)
        chain = pool.submit(clock_then_levels)
        clock_result, phase_buffer, levels = chain.result()
        threshold_values = threshold_future.result()
    params = parameters(setup, levels, clock_result, phase_buffer, threshold_values)
    return params, cpu_seconds() - before


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run without signoff at this corner of the limits file")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("-o", "--output", help="parameter file (default params.json in the work folder)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--compare", help="earlier parameter file: print the largest change of each table")
    args = parser.parse_args()
    setup = workspace(args.corner, args.dir)
    began = clock.time()
    params, seconds = characterise(setup, args.jobs)
    output = Path(args.output or setup.workdir / "params.json")
    output.write_text(json.dumps(params, indent=1) + "\n")
    print(f"char_cpu_s = {seconds:.1f}")
    print(f"char_wall_s = {clock.time() - began:.1f}")
    print(f"data_delay_ps = {params['data_delay_ps']:.1f}")
    print(f"clock_delay_ps = {params['clock_delay_ps']:.1f}")
    print(f"parameters: {output}")
    if args.compare:
        for name, change in table_changes(json.loads(Path(args.compare).read_text()), params).items():
            print(f"largest change {name} = {change:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"characterisation failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Transistor lane of one wire at one corner: block runs, code choice, PRBS7 run, phase-detector runs."""
import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402
import lanemeas as lm  # noqa: E402
import prbs  # noqa: E402
import rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 625e-12
PERIOD = 2 * UI
STEP = PERIOD / 16
EDGE = 50e-12
SAMPLERS = ["da", "epa", "ena", "db", "epb", "enb"]
CELLS = ["letnull_driver", "letnull_rxin", "letnull_integrator", "letnull_sampler",
         "letnull_phasemux", "letnull_clkgen", "letnull_deser"]

# bench set-up
START = 0.5e-9            # first data bit and first forwarded-clock edge at the source
SYNC = 4e-9               # divider start
SETTLE = 14e-9            # words before this are not compared
IBIAS_OHMS = 102e3        # bench resistor from the receiver supply into ibias, both halves
REF_OHMS = 10e3           # each leg of the bench reference divider
NEIGHBOUR_OFFSETS = (41, 87)
VREF_RATIO = 0.80
PD_STEPS = 1.5


class LaneError(RuntimeError):
    pass


# DECK PIECES

def pwl(name, node, bits, start, volts, delay=0.0):
    """Bits from `start`, one UI each, with EDGE transitions centred on the boundaries."""
    points = [(0.0, volts * bits[0])]
    level = bits[0]
    for index, bit in enumerate(bits[1:], start=1):
        if bit != level:
            edge = start + delay + index * UI
            points.append((edge - EDGE / 2, volts * level))
            points.append((edge + EDGE / 2, volts * bit))
            level = bit
    body = " ".join(f"{time:.4e} {value:.4f}" for time, value in points)
    return f"V{name} {node} 0 pwl({body})\n"


def clock_pwl(name, node, first_rise, stop, volts):
    """800 MHz square wave whose rising edges are centred at first_rise + j * PERIOD."""
    points = [(0.0, 0.0)]
    count = int((stop - first_rise) / PERIOD) + 2
    shift = math.floor(first_rise / PERIOD) + 1
    for cycle in range(-shift, count):
        rise = first_rise + cycle * PERIOD
        fall = rise + UI
        for edge, before, after in ((rise, 0.0, volts), (fall, volts, 0.0)):
            if edge - EDGE / 2 > points[-1][0]:
                points.append((edge - EDGE / 2, before))
                points.append((edge + EDGE / 2, after))
    body = " ".join(f"{time:.4e} {value:.4f}" for time, value in points)
    return f"V{name} {node} 0 pwl({body})\n"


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


def code_bits(code):
    """Signed code to (s, m6..m0): code >= 0 sets s = 1."""
    if not -127 <= code <= 127:
        raise LaneError(f"sampler code {code} out of range")
    sign = 1 if code >= 0 else 0
    magnitude = abs(code)
    return [sign] + [(magnitude >> bit) & 1 for bit in range(6, -1, -1)]


def gray(index):
    return index ^ (index >> 1)


class Setup:
    def __init__(self, header, cells, workdir, vdd, jobs):
        self.header = header
        self.cells = cells
        self.workdir = Path(workdir)
        self.vdd = vdd
        self.jobs = jobs

    def includes(self, parents=True):
        text = f".include {self.header}\n.include {self.cells}\n"
        if parents:
            text += f".include {ROOT}/netlists/letnull_rxhalf.spice\n"
            text += f".include {ROOT}/netlists/letnull_rx.spice\n"
        text += f".include {ROOT}/channel/letnull_channel.spice\n"
        return text + BENCH_CELLS

    def supplies(self):
        vdd = self.vdd
        return (f"Vrx vdd_rx 0 {vdd}\nVdrv vdd_drv 0 {vdd}\nVck vdd_ck 0 {vdd}\n"
                f"Vph vdd_ph 0 {vdd}\nVnb vdd_nb 0 {vdd}\nVbench vdd_b 0 {vdd}\n")

    def run(self, name, deck, saves, stop, step=20e-12):
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        control = ("\n.options klu\n.control\nset num_threads=1\n"
                   f"tran {step:.3e} {stop:.4e}\n"
                   f"write {name}.raw {' '.join(saves)}\n.endc\n.end\n")
        (folder / f"{name}.sp").write_text(deck + control)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                capture_output=True, text=True)
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        raw = folder / f"{name}.raw"
        failed = result.returncode != 0 or not raw.is_file()
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if line.lower().startswith("error") or "simulation interrupted" in line.lower()
                  or "timestep too small" in line.lower()]
        if failed or errors:
            raise LaneError(f"ngspice failed in {folder}: {errors[:3] or result.returncode}")
        return rawfile.read(raw)


# CHARACTERISATION

def path_delays(setup):
    """Source-to-receiver delays of the data path and the forwarded-clock path, and the
    bench phase buffer's own delay."""
    vdd = setup.vdd
    bits = [0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1]
    stop = START + len(bits) * UI
    deck = "* path delays\n" + setup.includes(parents=False) + setup.supplies()
    deck += pwl("data", "src_d", bits, START, vdd)
    deck += clock_pwl("clock", "src_c", START, stop, vdd)
    deck += clock_pwl("phase", "src_p", START, stop, vdd)
    deck += f"""
Rref1 vdd_b ref {REF_OHMS}
Rref2 ref 0 {REF_OHMS}
Cref ref 0 2p
Xbd1 src_d bd1 vdd_b 0 bench_inv
Xbd2 bd1 tx_d vdd_b 0 bench_inv
Xtxd tx_d pad_tx vdd_drv 0 letnull_driver
Xbc1 src_c bc1 vdd_b 0 bench_inv
Xbc2 bc1 tx_c vdd_b 0 bench_inv
Xtxc tx_c ck_tx vdd_ck 0 letnull_driver
Rqa qa 0 75
Rqb qb 0 75
Xchd qa pad_tx qb qa_far pad qb_far 0 letnull_channel
Xchc qa ck_tx qb qa_far2 ck_pad qb_far2 0 letnull_channel
Xin pad ref rxo vdd_rx 0 letnull_rxin
Crxo rxo 0 30f
Xinc ck_pad ref ck_rxo vdd_rx 0 letnull_rxin
Cckrxo ck_rxo 0 30f
Xph src_p p0 vdd_ph 0 bench_buf
Cp0 p0 0 10f
"""
    data = setup.run("paths", deck, ["v(src_d)", "v(rxo)", "v(ref)", "v(src_c)", "v(ck_pad)",
                                      "v(src_p)", "v(p0)"], stop)
    time = data["time"]
    half = vdd / 2
    source_edges = np.sort(np.concatenate([lm.crossings(time, data["v(src_d)"], half, "rise"),
                                           lm.crossings(time, data["v(src_d)"], half, "fall")]))
    ref = float(np.median(data["v(ref)"]))
    received = np.sort(np.concatenate([lm.crossings(time, data["v(rxo)"], ref, "rise"),
                                       lm.crossings(time, data["v(rxo)"], ref, "fall")]))
    data_delay = matched_delay(source_edges, received)
    clock_delay = matched_delay(lm.crossings(time, data["v(src_c)"], half, "rise"),
                                lm.crossings(time, data["v(ck_pad)"], half, "rise"))
    buffer_delay = matched_delay(lm.crossings(time, data["v(src_p)"], half, "rise"),
                                 lm.crossings(time, data["v(p0)"], half, "rise"))
    return {"data_ps": data_delay * 1e12, "clock_ps": clock_delay * 1e12,
            "phase_buffer_ps": buffer_delay * 1e12}


def matched_delay(sources, targets):
    """Mean delay from each source edge to the first target edge after it, skipping the first
    two edges while the bench settles."""
    delays = []
    for edge in sources[2:]:
        later = targets[targets > edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 2:
        raise LaneError("too few edges to measure a delay")
    return float(np.mean(delays))


def lane_deck(setup, title, bits, phase_code, codes, delays, data_delay=0.0, neighbours=True,
              pad_static=False, stop=None):
    vdd = setup.vdd
    stop = stop or START + len(bits) * UI
    deck = f"* {title}\n" + setup.includes() + setup.supplies()
    deck += f"""
* BENCH REFERENCE AND BIAS
Rref1 vdd_b ref {REF_OHMS}
Rref2 ref 0 {REF_OHMS}
Cref ref 0 2p
Rbias vdd_rx ibias {IBIAS_OHMS}
Rhi code_hi vdd_b 100
Rlo code_lo 0 100
Vsync sync_src 0 pwl(0 0 {SYNC:.4e} 0 {SYNC + EDGE:.4e} {vdd})
Xsy1 sync_src sy1 vdd_b 0 bench_inv
Xsy2 sy1 sync vdd_b 0 bench_inv
Rslip slip 0 1k
Requ equ 0 1k
"""
    # codes through bench resistors
    for pin, bit in zip(["g3", "g2", "g1", "g0"], [(gray(phase_code) >> b) & 1 for b in (3, 2, 1, 0)]):
        deck += f"R{pin} {pin} {'code_hi' if bit else 'code_lo'} 1k\n"
    for sampler in SAMPLERS:
        names = [f"{sampler}_s"] + [f"{sampler}_m{b}" for b in range(6, -1, -1)]
        for pin, bit in zip(names, code_bits(codes[sampler])):
            deck += f"R{pin} {pin} {'code_hi' if bit else 'code_lo'} 1k\n"

    deck += "\n* DATA AND NEIGHBOURS\n"
    if pad_static:
        deck += "Vpad pad_src 0 0\n"
    else:
        deck += pwl("data", "src_d", bits, START, vdd, data_delay)
    sent = np.array(bits)
    left = np.roll(prbs.prbs7(len(bits) + 127), -NEIGHBOUR_OFFSETS[0])[:len(bits)]
    right = np.roll(prbs.prbs7(len(bits) + 127), -NEIGHBOUR_OFFSETS[1])[:len(bits)]
    if neighbours:
        deck += pwl("left", "src_l", left.tolist(), START, vdd, data_delay)
        deck += pwl("right", "src_r", right.tolist(), START, vdd, data_delay)
    else:
        deck += "Vleft src_l 0 0\nVright src_r 0 0\n"
    source = "pad_src" if pad_static else "src_d"
    deck += f"""Xbd1 {source} bd1 vdd_b 0 bench_inv
Xbd2 bd1 tx_d vdd_b 0 bench_inv
Xtxd tx_d pad_tx vdd_drv 0 letnull_driver
Xbl1 src_l bl1 vdd_b 0 bench_inv
Xbl2 bl1 tx_l vdd_b 0 bench_inv
Xtxl tx_l l_tx vdd_nb 0 letnull_driver
Xbr1 src_r br1 vdd_b 0 bench_inv
Xbr2 br1 tx_r vdd_b 0 bench_inv
Xtxr tx_r r_tx vdd_nb 0 letnull_driver
Xch l_tx pad_tx r_tx l_pad pad r_pad 0 letnull_channel
Xinl l_pad ref l_rxo vdd_nb 0 letnull_rxin
Cl_rxo l_rxo 0 20f
Xinr r_pad ref r_rxo vdd_nb 0 letnull_rxin
Cr_rxo r_rxo 0 20f

* FORWARDED CLOCK
"""
    deck += clock_pwl("clock", "src_c", START, stop, vdd)
    deck += f"""Xbc1 src_c bc1 vdd_b 0 bench_inv
Xbc2 bc1 tx_c vdd_b 0 bench_inv
Xtxc tx_c ck_tx vdd_ck 0 letnull_driver
Rqa qa 0 75
Rqb qb 0 75
Xchc qa ck_tx qb qa_far ck_pad qb_far 0 letnull_channel
Xinc ck_pad ref ck_rxo vdd_nb 0 letnull_rxin
Cck_rxo ck_rxo 0 20f

* BENCH PHASES
"""
    align = START + (delays["clock_ps"] - delays["phase_buffer_ps"]) * 1e-12
    for index in range(16):
        deck += clock_pwl(f"p{index}", f"src_p{index}", align + index * STEP, stop, vdd)
        deck += f"Xph{index} src_p{index} p{index} vdd_ph 0 bench_buf\n"

    phases = " ".join(f"p{i}" for i in range(16))
    code_pins = "\n".join("+ " + " ".join([f"{s}_s"] + [f"{s}_m{b}" for b in range(6, -1, -1)])
                          for s in SAMPLERS)
    outputs = "\n".join(f"+ {s}_q3 {s}_q2 {s}_q1 {s}_q0" for s in SAMPLERS)
    deck += f"""
* RECEIVER
Xdut pad ref ibias equ sync slip g3 g2 g1 g0
+ {phases}
{code_pins}
{outputs}
+ div vdd_rx 0 letnull_rx
"""
    for sampler in SAMPLERS:
        for bit in range(4):
            deck += f"Cq_{sampler}{bit} {sampler}_q{bit} 0 5f\n"
    deck += "Cdiv_logic div 0 5f\n"
    return deck, sent


SAVES_CLOCK = ["v(p0)", "v(xdut.int_a)", "v(xdut.int_b)", "v(xdut.smp_a)", "v(xdut.smp_b)"]


def lane_saves():
    saves = ["v(p0)", "v(pad)", "v(xdut.rxo)", "v(ref)", "v(div)",
             "v(xdut.int_a)", "v(xdut.int_b)", "v(xdut.smp_a)", "v(xdut.smp_b)",
             "v(xdut.xa.outp)", "v(xdut.xa.outn)", "v(xdut.xb.outp)", "v(xdut.xb.outn)",
             "i(vrx)", "i(vdrv)", "i(vck)", "i(vph)"]
    saves += [f"v(xdut.{s})" for s in SAMPLERS]
    saves += [f"v({s}_q{b})" for s in SAMPLERS for b in range(4)]
    return saves


def clock_timing(setup, delays, phase_code):
    """Edges of int_a and int_b against p0's rising edge, for one phase code (ps, 0..1250)."""
    codes = {sampler: 0 for sampler in SAMPLERS}
    stop = 10e-9
    bits = [0] * int(stop / UI)
    deck, _ = lane_deck(setup, f"clock path, code {phase_code}", bits, phase_code, codes, delays,
                        neighbours=False, pad_static=True, stop=stop)
    data = setup.run(f"clock{phase_code:02d}", deck, SAVES_CLOCK, stop)
    time = data["time"]
    half = setup.vdd / 2
    p0 = lm.crossings(time, data["v(p0)"], half, "rise")
    p0 = p0[p0 > stop - 4 * PERIOD]
    timing = {}
    for name, edge in (("int_a", "rise"), ("int_a", "fall"), ("int_b", "rise"), ("int_b", "fall"),
                       ("smp_a", "rise"), ("smp_b", "rise")):
        edges = lm.crossings(time, data[f"v(xdut.{name})"], half, edge)
        edges = edges[edges > p0[0]]
        if edges.size < 3:
            raise LaneError(f"{name} has too few edges at code {phase_code}")
        offsets = [(e - p0[p0 <= e][-1]) for e in edges[:3]]
        timing[f"{name}_{edge}_ps"] = float(np.median(offsets)) * 1e12
    return timing


def wrap(value, span):
    return (value + span / 2) % span - span / 2


def predicted(timing, steps):
    """Edges of another code, moved by whole nominal steps."""
    return {key: (value + steps * STEP * 1e12) % (PERIOD * 1e12) for key, value in timing.items()}


def choose_phase(delays, timings):
    """Code whose two windows sit closest to the bit centres at the receiver.

    p0 rises with the forwarded clock at the far pad, which left the source with the first
    bit's leading edge, so a window centred at c after p0 sits c + clock delay - data delay
    after that edge as the data reach the integrators; the bit centre is UI / 2 after it.
    `timings` maps codes to their edges."""
    best = None
    for code, timing in sorted(timings.items()):
        offsets = []
        for half in ("a", "b"):
            rise = timing[f"int_{half}_rise_ps"]
            fall = timing[f"int_{half}_fall_ps"]
            if fall < rise:
                fall += PERIOD * 1e12
            centre = (rise + fall) / 2
            offsets.append(wrap(centre + delays["clock_ps"] - delays["data_ps"] - UI * 1e12 / 2,
                                UI * 1e12))
        score = max(abs(value) for value in offsets)
        if best is None or score < best[0]:
            best = (score, code, offsets)
    return best[1], best[2]


# LANE RUNS

def decisions(setup, data):
    """Per window: time, half, integrator level at the sampling instant, and the three
    sampler outputs read just before the next window of that half closes."""
    time = data["time"]
    half = setup.vdd / 2
    rows = []
    for name in ("a", "b"):
        instants = lm.crossings(time, data[f"v(xdut.smp_{name})"], half, "rise")
        instants = instants[(instants > SETTLE - 4e-9) & (instants < time[-1] - PERIOD)]
        level = (lm.sample(time, data[f"v(xdut.x{name}.outp)"], instants)
                 - lm.sample(time, data[f"v(xdut.x{name}.outn)"], instants))
        read = instants + UI
        outputs = [lm.sample(time, data[f"v(xdut.{kind}{name})"], read) > half
                   for kind in ("d", "ep", "en")]
        for index, instant in enumerate(instants):
            rows.append((instant, name, level[index], int(outputs[0][index]),
                         int(outputs[1][index]), int(outputs[2][index])))
    rows.sort()
    return rows


def deserialised(setup, data):
    """Bits from the six deserialisers, read 100 ps before each div rising edge, oldest
    first, interleaved half A then half B within each pair."""
    time = data["time"]
    half = setup.vdd / 2
    edges = lm.crossings(time, data["v(div)"], half, "rise")
    edges = edges[edges > SETTLE]
    if edges.size < 4:
        raise LaneError("div has too few edges")
    reads = edges - 100e-12
    words = {}
    for sampler in ("da", "db"):
        columns = [lm.sample(time, data[f"v({sampler}_q{b})"], reads) > half for b in (3, 2, 1, 0)]
        words[sampler] = np.array(columns, dtype=int).T
    streams = []
    for first, second in (("da", "db"), ("db", "da")):
        bits = np.empty((edges.size, 8), dtype=int)
        bits[:, 0::2] = words[first]
        bits[:, 1::2] = words[second]
        streams.append(bits.reshape(-1))
    return streams


def lane_run(setup, name, sent_bits, phase_code, codes, delays, data_delay=0.0):
    deck, sent = lane_deck(setup, name, sent_bits, phase_code, codes, delays, data_delay)
    return setup.run(name, deck, lane_saves(), START + len(sent_bits) * UI), sent


def aligned(rows, sent):
    """Window rows aligned to the sent bits by the data decisions."""
    decided = np.array([row[3] for row in rows])
    errors, count, offset = prbs.compare(decided, sent)
    bits = sent[offset:offset + count]
    return bits, errors


def levels_by_half(rows, bits):
    result = {}
    for name in ("a", "b"):
        pick = [index for index, row in enumerate(rows) if row[1] == name]
        levels = np.array([rows[index][2] for index in pick])
        own = np.array([bits[index] for index in pick])
        # full bits need both neighbours in time, which lie in the other half
        neighbours_equal = np.array([0 < index < len(bits) - 1 and bits[index - 1] == bits[index] == bits[index + 1]
                                     for index in pick])
        ones = levels[(own == 1) & neighbours_equal]
        zeros = levels[(own == 0) & neighbours_equal]
        if ones.size == 0 or zeros.size == 0:
            raise LaneError(f"half {name}: no full ones or zeros")
        result[name] = (float(ones.mean()), float(zeros.mean()))
    return result


def save_traces(setup, data, rows, bits, path):
    """Integrator differential output around each sampling instant, for the eye plot."""
    time = data["time"]
    grid = np.linspace(-800e-12, 300e-12, 221)
    traces = []
    for row in rows:
        instant, name = row[0], row[1]
        window = instant + grid
        if window[0] < time[0] or window[-1] > time[-1]:
            raise LaneError("trace window outside the run")
        traces.append(np.interp(window, time, data[f"v(xdut.x{name}.outp)"])
                      - np.interp(window, time, data[f"v(xdut.x{name}.outn)"]))
    np.savez_compressed(path, grid=grid, traces=np.array(traces), bits=np.asarray(bits),
                        halves=np.array([row[1] for row in rows]))


def threshold_deck(setup, codes, swing):
    """One receiver half with its clock generator, its input stepped once a cycle through the
    given offsets from ref, so each sampler's threshold is seen in use on the integrator."""
    vdd = setup.vdd
    cycles = len(swing)
    stop = START + (cycles + 3) * PERIOD
    deck = "* sampler thresholds in use\n" + setup.includes() + setup.supplies()
    deck += f"""
Rref1 vdd_b ref {REF_OHMS}
Rref2 ref 0 {REF_OHMS}
Cref ref 0 2p
Rbias vdd_rx ibias {2 * IBIAS_OHMS}
Rhi code_hi vdd_b 100
Rlo code_lo 0 100
Rsync sync vdd_b 1k
Rslip slip 0 1k
Requ equ 0 1k
"""
    deck += clock_pwl("clock", "src_c", START, stop, vdd)
    deck += """Xbc1 src_c bc1 vdd_b 0 bench_inv
Xbc2 bc1 clk vdd_b 0 bench_inv
Xgen clk sync slip int_a rst_a smp_a int_b rst_b smp_b div vdd_rx 0 letnull_clkgen
Cint_b int_b 0 10f
Crst_b rst_b 0 12f
Csmp_b smp_b 0 45f
Cdiv div 0 25f
"""
    # input steps land mid-way through the other half's window
    points = [(0.0, swing[0])]
    for index, offset in enumerate(swing[1:], start=1):
        edge = START + index * PERIOD - PERIOD / 4
        points += [(edge - EDGE / 2, swing[index - 1]), (edge + EDGE / 2, offset)]
    body = " ".join(f"{time:.4e} {value:.5f}" for time, value in points)
    deck += f"Vstep in_src ref pwl({body})\nRin in_src in 1k\nCin in 0 30f\n"
    pins = []
    for sampler in ("d", "ep", "en"):
        names = [f"{sampler}_s"] + [f"{sampler}_m{b}" for b in range(6, -1, -1)]
        for pin, bit in zip(names, code_bits(codes[sampler])):
            deck += f"R{pin} {pin} {'code_hi' if bit else 'code_lo'} 1k\n"
        pins.append(" ".join(names))
    deck += f"""Xhalf in ref int_a rst_a equ smp_a ibias
+ {pins[0]}
+ {pins[1]}
+ {pins[2]}
+ d ep en vdd_rx 0 letnull_rxhalf
Cd d 0 5f
Cep ep 0 5f
Cen en 0 5f
"""
    return deck, stop


def threshold_sweep(setup, name, codes, swing):
    """(level, d, ep, en) for each window of the sweep, level in volts."""
    deck, stop = threshold_deck(setup, codes, swing)
    data = setup.run(name, deck, ["v(smp_a)", "v(xhalf.outp)", "v(xhalf.outn)", "v(d)", "v(ep)",
                                  "v(en)"], stop)
    time = data["time"]
    half = setup.vdd / 2
    instants = lm.crossings(time, data["v(smp_a)"], half, "rise")
    instants = instants[(instants > START + PERIOD) & (instants < time[-1] - UI)]
    level = (lm.sample(time, data["v(xhalf.outp)"], instants)
             - lm.sample(time, data["v(xhalf.outn)"], instants))
    outputs = {kind: (lm.sample(time, data[f"v({kind})"], instants + UI) > half).astype(int)
               for kind in ("d", "ep", "en")}
    # the window closing at an instant integrated the step applied in that clock cycle
    index = np.floor((instants - START) / PERIOD).astype(int)
    keep = index < len(swing)
    if keep.sum() < len(swing) - 2:
        raise LaneError(f"{name}: {keep.sum()} windows for {len(swing)} input steps")
    outputs = {kind: value[keep] for kind, value in outputs.items()}
    return level[keep], outputs, np.asarray(swing)[index[keep]]


def thresholds(setup, name, codes):
    """Thresholds in use (mV) of the data, +error and -error samplers at the given codes: a
    coarse sweep over the whole input swing, then a fine sweep across the two coarse input
    steps that bracket each flip. Near the full-bit level the integrator is nearly flat, so
    the fine steps are placed by input, not by level. Where the fine sweep misses its flip,
    the coarse threshold stands and a note says so."""
    coarse = list(np.linspace(-0.32, 0.32, 56))
    pitch = coarse[1] - coarse[0]
    level, outputs, offsets = threshold_sweep(setup, f"{name}_coarse", codes, coarse)
    fine = []
    result = {}
    spans = {}
    for kind in ("d", "ep", "en"):
        result[kind] = lm.threshold(level * 1e3, outputs[kind])[0]
        at, _ = lm.threshold(offsets, outputs[kind])
        spans[kind] = (at - 1.5 * pitch, at + 1.5 * pitch)
        fine += list(np.linspace(*spans[kind], 25))
    level, outputs, offsets = threshold_sweep(setup, f"{name}_fine", codes, fine)
    for kind in ("d", "ep", "en"):
        low, high = spans[kind]
        own = (offsets >= low - 1e-6) & (offsets <= high + 1e-6)
        try:
            result[kind], _ = lm.threshold(level[own] * 1e3, outputs[kind][own])
        except lm.MeasureError as error:
            print(f"note: {name}, {kind} sampler: fine sweep gave no threshold ({error}); "
                  f"the coarse one, {result[kind]:.1f} mV, stands")
    return result


def nearest_codes(points, targets):
    """Signed codes for target thresholds (mV) by linear interpolation through measured
    (code, threshold) points of one sampler kind."""
    chosen = {}
    for name, target in targets.items():
        known = sorted(points[name[:2] if name[:2] in ("ep", "en") else "d"].items(),
                       key=lambda item: item[1])
        volts = np.array([volt for _, volt in known])
        codes = np.array([code for code, _ in known], dtype=float)
        chosen[name] = int(np.clip(round(float(np.interp(target, volts, codes,
                                                         left=None, right=None))), -127, 127))
        if target < volts[0] or target > volts[-1]:
            slope = (codes[-1] - codes[0]) / (volts[-1] - volts[0])
            edge = 0 if target < volts[0] else -1
            chosen[name] = int(np.clip(round(codes[edge] + (target - volts[edge]) * slope), -127, 127))
    return chosen


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run without signoff at this corner of the limits file")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--bits", type=int, default=290, help="bits sent in the main lane run")
    parser.add_argument("--pd-bits", type=int, default=180, help="bits sent in each phase-detector run")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LETNULL_JOBS", "3")))
    parser.add_argument("--skip-pd", action="store_true", help="main run only")
    args = parser.parse_args()

    if args.corner:
        workdir = Path(args.dir or ROOT / "build" / "lane" / args.corner)
        workdir.mkdir(parents=True, exist_ok=True)
        header = workdir / "header.spice"
        header.write_text(corners.header(args.corner))
        cells = workdir / "cells.spice"
        cells.write_text("".join((ROOT / "netlists" / f"{cell}.spice").read_text() for cell in CELLS))
        vdd = corners.corners()[args.corner]["vdd"]
        corner_name = args.corner
    else:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if not os.environ.get(key):
                raise LaneError(f"{key} is not set; give --corner to run without signoff")
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(args.dir or os.environ["SIGNOFF_DIR"]) / "lane"
        workdir.mkdir(parents=True, exist_ok=True)
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner_name = os.environ.get("SIGNOFF_CORNER", "?")
    setup = Setup(header, cells, workdir, vdd, args.jobs)
    header_text = header.read_text()
    cells_text = cells.read_text()
    print(f"lane at {corner_name}: phase and sampler codes are chosen by this bench from block runs "
          "at the corner, since the logic and the model are not built yet")

    # BLOCK RUNS AND CODES
    delays = path_delays(setup)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        first = pool.submit(thresholds, setup, "thresholds64", {"d": 0, "ep": 64, "en": -64})
        timings = {0: clock_timing(setup, delays, 0)}
        guess, _ = choose_phase(delays, {code: predicted(timings[0], code) for code in range(16)})
        around = [(guess + step) % 16 for step in (-1, 0, 1)]
        measured = pool.map(lambda code: (code, clock_timing(setup, delays, code)),
                            [code for code in around if code not in timings])
        timings.update(dict(measured))
        found = first.result()
    points = {"d": {0: found["d"]}, "ep": {0: found["d"], 64: found["ep"]},
              "en": {0: found["d"], -64: found["en"]}}
    lsb = (found["ep"] - found["en"]) / 128
    if lsb <= 0:
        raise LaneError(f"sampler DAC step in use is not positive: {lsb} mV")
    offset_mv = found["d"]
    phase_code, window_offsets = choose_phase(delays, {code: timings[code] for code in around})
    rises = timings[phase_code]
    window_ps = ((rises["int_a_fall_ps"] - rises["int_a_rise_ps"]) % (PERIOD * 1e12)
                 + (rises["int_b_fall_ps"] - rises["int_b_rise_ps"]) % (PERIOD * 1e12)) / 2
    data_code = int(np.clip(round(-offset_mv / lsb), -127, 127))
    nominal = 250.0 * VREF_RATIO
    codes = {"da": data_code, "db": data_code}
    codes.update(nearest_codes(points, {"epa": nominal, "epb": nominal,
                                        "ena": -nominal, "enb": -nominal}))

    # MAIN RUN
    sent_bits = prbs.prbs7(args.bits).tolist()
    reference = prbs.prbs7(args.bits + 127)
    data, _ = lane_run(setup, "main", sent_bits, phase_code, codes, delays)
    streams = deserialised(setup, data)
    errors, bit_count, _ = min(prbs.compare(stream, reference) for stream in streams)
    rows = decisions(setup, data)
    window_bits, _ = aligned(rows, reference)
    levels = np.array([row[2] for row in rows])
    eye = lm.eye_height(levels, window_bits)
    centre_ps = lm.window_offset_ps(levels, window_bits, window_ps)
    full = levels_by_half(rows, window_bits)
    time = data["time"]
    start, stop = SETTLE, time[-1] - PERIOD
    joules = (lm.energy(time, data["i(vrx)"], vdd, start, stop)
              + lm.energy(time, data["i(vdrv)"], vdd, start, stop)
              + lm.energy(time, data["i(vph)"], vdd, start, stop)
              + lm.energy(time, data["i(vck)"], vdd, start, stop) / 16)
    energy_pj = joules / ((stop - start) / UI) * 1e12
    save_traces(setup, data, rows, window_bits, workdir / "eye.npz")

    print(f"data_path_ps = {delays['data_ps']:.1f}")
    print(f"clock_path_ps = {delays['clock_ps']:.1f}")
    print(f"phase_code = {phase_code}")
    print(f"window_ps = {window_ps:.1f}")
    print(f"window_offset_a_ps = {window_offsets[0]:.1f}")
    print(f"window_offset_b_ps = {window_offsets[1]:.1f}")
    print(f"sampler_lsb_in_use_mv = {lsb:.3f}")
    print(f"sampler_offset_mv = {offset_mv:.2f}")
    for name in ("a", "b"):
        print(f"v0_one_{name}_mv = {full[name][0] * 1e3:.1f}")
        print(f"v0_zero_{name}_mv = {full[name][1] * 1e3:.1f}")
    print("main run codes: " + json.dumps(codes))
    print(f"errors = {errors}")
    print(f"bits = {bit_count}")
    print(f"eye_height_mv = {eye * 1e3:.1f}")
    print(f"energy_pj_per_bit = {energy_pj:.3f}")
    print(f"measured_centre_ps = {centre_ps:.1f}")
    sys.stdout.flush()
    if args.skip_pd:
        return

    # PHASE-DETECTOR RUNS
    # error samplers at VREF_RATIO of each half's full-bit levels from the main run, found by
    # threshold runs at the estimated codes and one secant step, and the data 1.5 steps late
    # and early of the window centre measured there
    targets = {}
    for name in ("a", "b"):
        targets[f"ep{name}"] = VREF_RATIO * full[name][0] * 1e3
        targets[f"en{name}"] = VREF_RATIO * full[name][1] * 1e3
    estimate = nearest_codes(points, targets)
    with ThreadPoolExecutor(max_workers=2) as pool:
        checks = list(pool.map(lambda name: thresholds(setup, f"thresholds_{name}", {
            "d": data_code, "ep": estimate[f"ep{name}"], "en": estimate[f"en{name}"]}), ("a", "b")))
    for name, check in zip(("a", "b"), checks):
        points["ep"][estimate[f"ep{name}"]] = check["ep"]
        points["en"][estimate[f"en{name}"]] = check["en"]
        print(f"threshold_ep{name}_mv = {check['ep']:.1f}")
        print(f"threshold_en{name}_mv = {check['en']:.1f}")
    codes.update(nearest_codes(points, targets))
    print("phase-detector codes: " + json.dumps(codes) + ", targets (mV): "
          + json.dumps({key: round(value, 1) for key, value in targets.items()}))
    shift = PD_STEPS * STEP
    pd_bits = prbs.prbs7(args.pd_bits).tolist()
    runs = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {direction: pool.submit(lane_run, setup, f"pd_{direction}", pd_bits, phase_code,
                                          codes, delays, centre_ps * 1e-12 + sign * shift)
                   for direction, sign in (("early", 1), ("late", -1))}
        for direction, future in futures.items():
            pd_data, _ = future.result()
            pd_rows = decisions(setup, pd_data)
            decided = [row[3] for row in pd_rows]
            error_bits = lm.error_bits([row[4] for row in pd_rows], [row[5] for row in pd_rows])
            early, late = lm.pd_updates(decided, error_bits)
            count = len(decided) - 3
            runs.append((early, late, count, direction))
            print(f"pd_{direction}_run: early {early}, late {late}, of {count} bits")
    rate, right = lm.pd_figures(runs)
    print(f"pd_updates_per_bit = {rate:.3f}")
    print(f"pd_right_pct = {right:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"lane failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Receiver input and both integrators on a stepped line: levels, hand-over and inner nodes."""
import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner import header  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 625e-12
PERIOD = 2 * UI
STEP = PERIOD / 16
EDGE = 180e-12                # data ramp, about 145 ps from 10 to 90 %
CLOCK_EDGE = 50e-12
CLOCK_LEAD = 87e-12           # nominal bench buffer delay
GENERATOR_LEAD = 238e-12      # clk to int rising at tt; the corner's data trim does the rest
WINDOW_MARGIN = 25e-12        # int opens about 25 ps into its bit and closes as far before its end
SAMPLE_DELAY = 40e-12         # sampling instant after int falls through vdd/2
START = 2e-9

# Every three-bit history is centred once on an even and once on an odd line bit in
# bits 1 to 16. The pattern starts and ends with zeros, so segments join without an edge.
PATTERN = [0, 0, 0, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 1, 1, 1, 0, 0]
CHECKED = range(1, 17)

INNER = ["tail", "dn", "dp", "short", "rstb", "intb"]


class BenchError(RuntimeError):
    pass


# MEASUREMENT

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (single scale) by name, time first."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"simulation output missing: {path}")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    if head != ["time"] + list(names):
        raise ValueError(f"unexpected columns {head} in {path}")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(head):
            raise ValueError(f"garbled line in {path}: {line!r}")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if len(rows) < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"too few or non-finite samples in {path}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"time not increasing in {path}")
    return {name: data[:, index] for index, name in enumerate(head)}


def crossings(time, signal, level, rising):
    """Linearly interpolated times where signal crosses level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def sample_at(time, signal, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise ValueError("no sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("sampling instant outside the simulated span")
    return np.interp(instants, time, signal)


def window_levels(time, outp, outn, clock, vdd, delay=SAMPLE_DELAY):
    """Differential and common-mode output at each sampling instant (int falling plus delay)."""
    falls = crossings(time, clock, vdd / 2, rising=False)
    if falls.size == 0:
        raise ValueError("int never falls")
    instants = falls + delay
    instants = instants[instants <= time[-1]]
    differential = sample_at(time, outp - outn, instants)
    common = sample_at(time, (outp + outn) / 2, instants)
    return instants, differential, common


def line_levels(waves, vdd, count):
    """Level of every line bit from the half that integrated it: {index: (half, level, common)}.
    A window belongs to the bit whose end lies nearest its close."""
    result = {}
    for half, offset in (("a", 0), ("b", 1)):
        instants, differential, common = window_levels(
            waves["time"], waves[f"v(outp{half})"], waves[f"v(outn{half})"],
            waves[f"v(int{half})"], vdd)
        closes = instants - SAMPLE_DELAY
        index = np.round((closes - START - UI + WINDOW_MARGIN) / UI).astype(int)
        for bit, level, middle in zip(index, differential, common):
            if bit % 2 != offset:
                raise ValueError(f"half {half} window closed at bit {bit}")
            if 0 <= bit < count:
                result[int(bit)] = (half, float(level), float(middle))
    return result


def histories(stream, levels, first, last):
    """(half, previous, own, next) -> levels of the bits first..last-1 of the stream."""
    table = {}
    for index in range(first, last):
        if index not in levels:
            raise ValueError(f"no window for bit {index}")
        half, level, _ = levels[index]
        key = (half, stream[index - 1], stream[index], stream[index + 1])
        table.setdefault(key, []).append(level)
    return table


def full_levels(table):
    """V0 of each half and sign: the mean level of bits whose neighbours both equal them."""
    result = {}
    for half in ("a", "b"):
        for bit in (0, 1):
            values = table.get((half, bit, bit, bit))
            if not values:
                raise ValueError(f"no full {bit} in half {half}")
            result[(half, bit)] = float(np.mean(values))
    return result


def ratios(table, full):
    """Each bit's level over the V0 of its half and sign, keyed like the history table."""
    result = {}
    for key, values in table.items():
        half, _, own, _ = key
        reference = full[(half, own)]
        if (reference > 0) != (own == 1):
            raise ValueError(f"full {own} of half {half} has the wrong sign: {reference}")
        result[key] = [value / reference for value in values]
    return result


def handover_misses(centred, late, early, centred_min=0.90, lost_max=0.70, full_min=0.90):
    """Misses of the hand-over budget as text, from the ratio tables of three runs: centred,
    data late (earlier neighbour present at the window start) and data early."""
    misses = []
    for key, values in centred.items():
        for value in values:
            if value < centred_min:
                misses.append(f"centred {key}: {value:.3f} < {centred_min}")
    for name, table, side in (("late", late, 1), ("early", early, 3)):
        for key, values in table.items():
            own = key[2]
            for value in values:
                if key[side] != own and value > lost_max:
                    misses.append(f"{name} {key}: {value:.3f} > {lost_max}")
                if key[1] == own and key[3] == own and value < full_min:
                    misses.append(f"{name} {key}: {value:.3f} < {full_min}")
    return misses


def data_lag(time, received, ref, edges):
    """Mean delay from the data source's edges to the receiver output crossing ref."""
    signal = received - ref
    seen = np.sort(np.concatenate([crossings(time, signal, 0.0, True),
                                   crossings(time, signal, 0.0, False)]))
    if seen.size < len(edges):
        raise ValueError(f"{seen.size} crossings for {len(edges)} edges")
    lags = []
    for edge in edges:
        later = seen[seen > edge - 50e-12]
        if later.size == 0:
            raise ValueError(f"no crossing after the edge at {edge}")
        lags.append(later[0] - edge)
    return float(np.mean(lags))


def window_edges(time, clock, vdd):
    """(rise, fall) pairs of a clock at vdd/2."""
    rises = crossings(time, clock, vdd / 2, rising=True)
    falls = crossings(time, clock, vdd / 2, rising=False)
    if rises.size == 0 or falls.size == 0:
        raise ValueError("clock never switches")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    return rises[:count], falls[:count]


def clock_edges(waves, vdd):
    """Mean int and rst timing of both halves at vdd/2 (s): where a window opens within its
    bit, its width, the hold from its close to the precharge, and the precharge."""
    time = waves["time"]
    result = {}
    for half, offset in (("a", 0.0), ("b", UI)):
        rises, falls = window_edges(time, waves[f"v(int{half})"], vdd)
        reset_rises, reset_falls = window_edges(time, waves[f"v(rst{half})"], vdd)
        phase = rises - START - offset
        result[f"open_{half}"] = float(np.mean(phase - np.round(phase / PERIOD) * PERIOD))
        result[f"window_{half}"] = float(np.mean(falls - rises))
        holds = [reset_rises[reset_rises > fall][0] - fall for fall in falls
                 if np.any(reset_rises > fall)]
        if not holds:
            raise ValueError(f"no precharge after a window of half {half}")
        result[f"hold_{half}"] = float(np.mean(holds))
        result[f"precharge_{half}"] = float(np.mean(reset_falls - reset_rises))
    return result


def window_centres(time, clock, vdd):
    rises, falls = window_edges(time, clock, vdd)
    return (rises + falls) / 2


def window_width(time, clock, vdd):
    rises, falls = window_edges(time, clock, vdd)
    return float(np.mean(falls - rises))


def centring(waves, vdd, edges, shift):
    """Mean offset of the half-A window centres from their bit centres at the receiver output;
    shift is the data source's delay, which the lag does not see."""
    time = waves["time"]
    lag = data_lag(time, waves["v(in)"], waves["v(ref)"], edges)
    centres = window_centres(time, waves["v(inta)"], vdd)
    index = np.round((centres - START - UI / 2 - lag) / UI)
    return float(np.mean(centres - (START + index * UI + UI / 2 + lag + shift)))


# BENCH

def line_stream(segments, preamble=(1, 0, 1, 1), tail=(0, 1)):
    """Line bits: a preamble, the pattern once per segment, a tail. Returns the stream and
    the first bit of each segment."""
    stream = list(preamble)
    firsts = []
    for _ in range(segments):
        if len(stream) % 2:
            stream.append(stream[-1])
        firsts.append(len(stream))
        stream += PATTERN
    stream += list(tail)
    return stream, firsts


def edges_of(stream, shifts):
    """Times of the data source's edges; shifts[i] is the delay applied to the edge before bit i."""
    return [(START + index * UI + shifts[index], stream[index - 1], stream[index])
            for index in range(1, len(stream)) if stream[index] != stream[index - 1]]


def data_pwl(edges, first):
    """The line idles at mid-level until the first bit, so ref starts near its settled value."""
    points = [(0.0, 0.5), (START / 2, 0.5), (START / 2 + EDGE, first)]
    for edge, before, after in edges:
        points.append((edge - EDGE / 2, before))
        points.append((edge + EDGE / 2, after))
    return points


def pulse_pwl(intervals, lead=CLOCK_LEAD):
    points = [(0.0, 0)]
    for rise, fall in intervals:
        points += [(rise - lead, 0), (rise - lead + CLOCK_EDGE, 1),
                   (fall - lead, 1), (fall - lead + CLOCK_EDGE, 0)]
    return points


def pwl_text(points):
    """PWL pairs with logic levels 0, 0.5 and 1 written as 0, vdd/2 and vdd."""
    names = {0: "0", 0.5: "{vdd/2}", 1: "{vdd}"}
    return " ".join(f"{t * 1e12:.1f}p {names[level]}" for t, level in points)


def half_timing(count, timing, half):
    """int and rst intervals of one half at vdd/2, placed as the clock generator places them
    (timing: one corner's table of its edges in this bench)."""
    offset = 0.0 if half == "a" else UI
    integrate, precharge = [], []
    for index in range(-1, (count + 1) // 2 + 1):
        rise = START + offset + index * PERIOD + timing[f"open_{half}"]
        fall = rise + timing[f"window_{half}"]
        if index >= 0:
            integrate.append((rise, fall))
        precharge.append((fall + timing[f"hold_{half}"],
                          fall + timing[f"hold_{half}"] + timing[f"precharge_{half}"]))
    return integrate, precharge


def buffered_pwl(intervals, rise_lead, fall_lead):
    """PWL source times that put a bench buffer's output edges at the given instants; the leads
    are the buffer's delays to its output rising and falling through vdd/2."""
    points = [(0.0, 0)]
    for rise, fall in intervals:
        start, end = rise - rise_lead, fall - fall_lead
        points += [(start - CLOCK_EDGE / 2, 0), (start + CLOCK_EDGE / 2, 1),
                   (end - CLOCK_EDGE / 2, 1), (end + CLOCK_EDGE / 2, 0)]
    return points


def clock_timing(count):
    """High intervals of the selected clock: half A's windows open on bits 0, 2, 4 and so on.
    The clock starts a period early so that the generator's precharge has settled."""
    return [(START + index * PERIOD + WINDOW_MARGIN - GENERATOR_LEAD,
             START + index * PERIOD + UI + WINDOW_MARGIN - GENERATOR_LEAD)
            for index in range(-1, (count + 1) // 2 + 1)]


def generator_lines(count, case):
    return [
        "",
        "* CLOCK GENERATOR",
        f"Vclk clk_src 0 pwl({pwl_text(pulse_pwl(clock_timing(count)))})",
        "Vsync sync_src 0 0",
        "XBC clk_src clk vdd 0 clock_buffer",
        "XBS sync_src sync vdd 0 bench_buffer",
        "XBL sync_src slip vdd 0 bench_buffer",
        "Vgen vgen 0 {vdd}",
        "XGEN clk sync slip inta rsta smpa intb rstb smpb div vgen 0 letnull_clkgen",
        f"Csmpa smpa 0 {case['sampler_clock_load']}",
        f"Csmpb smpb 0 {case['sampler_clock_load']}",
        f"Cdiv div 0 {case['divider_load']}",
    ]


def pwl_clock_lines(count, timing):
    lines = ["", "* CLOCK GENERATOR'S EDGES"]
    for half in ("a", "b"):
        integrate, precharge = half_timing(count, timing, half)
        lines += [
            f"Vint{half} int{half}_src 0 "
            f"pwl({pwl_text(buffered_pwl(integrate, timing['int_rise_lead'], timing['int_fall_lead']))})",
            f"Vrst{half} rst{half}_src 0 "
            f"pwl({pwl_text(buffered_pwl(precharge, timing['rst_rise_lead'], timing['rst_fall_lead']))})",
            f"XBI{half} int{half}_src int{half} vdd 0 window_buffer",
            f"XBR{half} rst{half}_src rst{half} vdd 0 bench_buffer",
        ]
    return lines


def build_deck(corner_header, stream, shifts, case, equalise_from=None, inner=False,
               stop_extra=0.6e-9, blocks=None, timing=None):
    """timing None: the clock generator drives int and rst; else PWL sources through bench
    buffers reproduce its edges from one corner's table."""
    blocks = blocks or {name: ROOT / "netlists" / f"{name}.spice"
                        for name in ("letnull_rxin", "letnull_integrator", "letnull_clkgen")}
    count = len(stream)
    stop = START + count * UI + stop_extra
    edges = edges_of(stream, shifts)
    load = case["sampler_load"]
    lines = [
        "* receiver input and both integrators",
        f".include {corner_header}",
        f".include {blocks['letnull_rxin']}",
        f".include {blocks['letnull_integrator']}",
        f".include {blocks['letnull_clkgen']}",
        "",
        ".subckt bench_buffer a y vdd vss",
        "XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        "XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        "XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ".ends",
        "",
        "* stronger than bench_buffer, so the selected clock keeps its duty cycle at ss_hot",
        ".subckt clock_buffer a y vdd vss",
        "XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        ".ends",
        "",
        "* last two stages of the clock generator's window path",
        ".subckt window_buffer a y vdd vss",
        "XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38",
        "XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        ".ends",
        "",
        "Vdd vdd 0 {vdd}",
        "Vdda vdda 0 {vdd}",
        "Vddb vddb 0 {vdd}",
        "",
        "* DATA, DRIVER AND TRACE STAND-IN",
        f"Vdata src 0 pwl({pwl_text(data_pwl(edges, stream[0]))})",
        f"Rdrive src pad {case['source_ohms']}",
        f"Ctrace pad 0 {case['trace_load']}",
        "",
        "* REFERENCE AND BIAS",
        f"Rref1 vdd ref {case['ref_top']}",
        f"Rref2 ref 0 {case['ref_bottom']}",
        f"Cref ref 0 {case['ref_filter']}",
        f"Ibias vdd ibias {case['bias_current']}",
        f"Rbias vdd ibias {case['bias_resistor']}",
        "",
        "XRX pad ref in vdd 0 letnull_rxin",
        "Cw_in in 0 6f",
    ]
    if timing is None:
        lines += generator_lines(count, case)
    else:
        lines += pwl_clock_lines(count, timing)
    for half, offset in (("a", 0.0), ("b", UI)):
        equalise = [(START + offset + equalise_from * UI - 300e-12, stop + 1e-9)] \
            if equalise_from is not None else []
        lines += [
            "",
            f"* HALF {half.upper()}",
            f"Vequ{half} equ{half}_src 0 pwl({pwl_text(pulse_pwl(equalise))})",
            f"XBE{half} equ{half}_src equ{half} vdd 0 bench_buffer",
            f"XI{half} in ref int{half} rst{half} equ{half} outp{half} outn{half} ibias "
            f"vdd{half} 0 letnull_integrator",
            f"Csamp_p{half} outp{half} 0 {load}",
            f"Csamp_n{half} outn{half} 0 {load}",
            f"Cwire_p{half} outp{half} 0 4f",
            f"Cwire_n{half} outn{half} 0 4f",
            f"Cwire_int{half} int{half} 0 3f",
            f"Cwire_rst{half} rst{half} 0 3f",
        ]
    columns = columns_of(inner)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "option method=gear",
        f"tran 2p {stop * 1e9:.3f}n 0 1.5p",
        "wrdata bench.dat " + " ".join(columns),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", [edge for edge, _, _ in edges]


def columns_of(inner=False):
    columns = ["v(outpa)", "v(outna)", "v(inta)", "v(rsta)", "v(outpb)", "v(outnb)", "v(intb)", "v(rstb)",
               "v(pad)", "v(in)", "v(ref)", "v(ibias)", "i(vdda)"]
    if inner:
        columns += [f"v(xi{half}.{node})" for half in ("a", "b") for node in INNER]
    return columns


def run(folder, corner, stream, shifts, case, equalise_from=None, inner=False, timeout=300,
        blocks=None, timing=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner_header = folder / f"{corner}.spice"
    corner_header.write_text(header(corner))
    deck, edges = build_deck(corner_header, stream, shifts, case, equalise_from, inner,
                             blocks=blocks, timing=timing)
    (folder / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    # ngspice sometimes loses its time step where the edges of several sources meet; one
    # rerun with a finer step goes through.
    if result.returncode != 0 and "Timestep too small" in result.stdout + result.stderr:
        (folder / "bench.sp").write_text(deck.replace(" 0 1.5p\n", " 0 1p\n"))
        result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed ({result.returncode}), see {folder / 'bench.log'}")
    return read_wrdata(folder / "bench.dat", columns_of(inner)), edges


def corner_vdd(corner):
    for line in header(corner).splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=")[1])
    raise ValueError(f"no vdd in the {corner} header")


SEGMENTS = ("centred", "late", "early")


def segment_shifts(stream, firsts, trim, offset):
    """Per-bit data delay: the corner's trim plus +offset (late) or -offset (early) in the
    late and early segments."""
    shifts = [trim] * len(stream)
    for name, first in zip(SEGMENTS, firsts):
        sign = {"centred": 0, "late": 1, "early": -1}[name]
        for index in range(first, len(stream)):
            shifts[index] = trim + sign * offset
    return shifts


def characterise(folder, corner, case, inner=False, blocks=None, timing=None):
    """One run with the three segments and the equalised tail, clocked by the clock generator
    or, given one corner's timing table, by PWL sources that reproduce it. Returns the ratio
    tables, the full levels, the centring, the clock edges, the equalised levels and the waves."""
    stream, firsts = line_stream(len(SEGMENTS))
    equalise_from = len(stream)
    stream += [1, 0, 0, 1, 1, 0, 1, 0]
    trim = case["data_trim"][corner]
    shifts = segment_shifts(stream, firsts, trim, case["offset_steps"] * STEP)
    waves, edges = run(folder, corner, stream, shifts, case, equalise_from, inner, blocks=blocks,
                       timing=timing)
    vdd = corner_vdd(corner)
    levels = line_levels(waves, vdd, len(stream))
    tables = {}
    for name, first in zip(SEGMENTS, firsts):
        tables[name] = histories(stream, levels, first + CHECKED.start, first + CHECKED.stop)
    full = full_levels(tables["centred"])
    result = {name: ratios(table, full) for name, table in tables.items()}
    centred_edges = [edge for edge in edges if edge < START + firsts[1] * UI]
    offset = centring(waves, vdd, centred_edges, trim)
    equalised = [levels[index][1] for index in range(equalise_from + 2, len(stream))]
    width = {half: window_width(waves["time"], waves[f"v(int{half})"], vdd) for half in ("a", "b")}
    return {"ratios": result, "full": full, "levels": tables, "centring": offset, "width": width,
            "clock": clock_edges(waves, vdd),
            "equalised": equalised, "waves": waves, "stream": stream, "firsts": firsts,
            "vdd": vdd, "all_levels": levels}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--case", default=str(ROOT / "tests" / "cases" / "integrator" /
                                               "handover.toml"))
    parser.add_argument("--folder", default=None)
    parser.add_argument("--pwl", action="store_true",
                        help="clock from the case's PWL timing instead of the clock generator")
    args = parser.parse_args()
    with open(args.case, "rb") as handle:
        case = tomllib.load(handle)
    folder = Path(args.folder or ROOT / "build" / "integrator" / args.corner)
    timing = case["clock"][args.corner] if args.pwl else None
    result = characterise(folder, args.corner, case, inner=True, timing=timing)
    full = result["full"]
    print(f"{args.corner}: centring {result['centring'] * 1e12:+.1f} ps, "
          f"int {result['width']['a'] * 1e12:.1f} / {result['width']['b'] * 1e12:.1f} ps")
    print("  clock (ps): " + " ".join(f"{name} {value * 1e12:.1f}"
                                      for name, value in result["clock"].items()))
    for (half, bit), value in sorted(full.items()):
        print(f"  V0 half {half} {bit}: {value * 1e3:+.1f} mV")
    for name in SEGMENTS:
        print(f"  {name}")
        for key, values in sorted(result["ratios"][name].items()):
            print(f"    {key}: " + " ".join(f"{value:.3f}" for value in values))
    misses = handover_misses(*(result["ratios"][name] for name in SEGMENTS))
    print("  equalised (mV): " + " ".join(f"{value * 1e3:.1f}" for value in result["equalised"]))
    print(f"  {len(misses)} misses")
    for miss in misses:
        print("    " + miss)


if __name__ == "__main__":
    main()

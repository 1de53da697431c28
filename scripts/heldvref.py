#!/usr/bin/env python3
"""Phase-detector updates on codes trained at one supply and temperature, held at another."""
import argparse
import json
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise as ch  # noqa: E402
import lane  # noqa: E402
import lanemeas as lm  # noqa: E402
import prbs  # noqa: E402
import rawfile  # noqa: E402
import thresholds as th  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = ch.UI
STEP = ch.STEP
START = ch.START
SAMPLERS = ch.SAMPLERS

# training as the logic does it, VREF_RATIO after reset
RATIO = 205

# bench
TRACE_OHMS = 200          # stands in for the trace, as in the rxhalf bench
PAD_FF = 150
CLOCK_RISE = 2.0e-9       # first rise of p0
TIMING_BITS = 40
RUN_BITS = 150            # one PRBS7 period after SETTLE, and the windows around it
SETTLE = 6e-9
PD_STEPS = 1.5
SAVES = (lane.PD_SAVES + ["v(xdut.int_a)", "v(xdut.int_b)", "v(xdut.rxo)", "v(ref)"])

# threshold run: codes in turns on d, ep and en, two turns each, both halves
LINE_CODES = (0, 24, -24, 0, 48, -48)


class HeldError(RuntimeError):
    pass


@dataclass
class Condition:
    name: str
    temp: float
    vdd: float


@dataclass
class Files:
    header: Path
    cells: Path
    vdd: float


# TRAINING

def line(codes, values):
    """Slope (mV a code) and threshold at code 0 of one sampler, through its reached thresholds."""
    return th.step_mv(codes, values), float(np.polyfit(*th._reached(codes, values), 1)[1])


def trained_code(slope, intercept, full_mv, smallest_mv, minus=False, ratio=RATIO):
    """Code of an error sampler after training, as the logic forms it: the offset search ends
    where the threshold is zero, the level search where it reaches the full-bit level, both as
    codes, and Vref lies ratio/256 of the way out, at least three quarters of it and at least
    one code short of the smallest full-bit level. The -error sampler counts down."""
    if not all(math.isfinite(value) for value in (slope, intercept, full_mv, smallest_mv)):
        raise HeldError("training needs finite levels and a finite threshold line")
    if slope <= 0:
        raise HeldError(f"threshold falls with code ({slope:.3f} mV a code)")
    sign = -1 if minus else 1
    if sign * full_mv <= 0 or sign * smallest_mv <= 0:
        raise HeldError(f"full-bit levels {full_mv:.1f} and {smallest_mv:.1f} mV on the wrong side")

    def code_at(level):
        return int(round((level - intercept) / slope))

    offset = code_at(0.0)
    full = sign * (code_at(full_mv) - offset)
    smallest = sign * (code_at(smallest_mv) - offset)
    floor = full - (full >> 2)
    if smallest - 1 < floor:
        raise HeldError(f"no Vref between three quarters of the full level ({floor}) and the smallest ({smallest})")
    chosen = min(max((ratio * full) >> 8, floor), smallest - 1)
    return int(np.clip(offset + sign * chosen, -127, 127))


def centred_code(slope, intercept, one_mv, zero_mv):
    """Data sampler's code, centred between the full one and zero levels."""
    return int(np.clip(round(((one_mv + zero_mv) / 2 - intercept) / slope), -127, 127))


def codes_from(lines, levels):
    """Codes of the six samplers from each half's threshold lines and full-bit levels.
    lines: sampler name to (slope, intercept); levels: half to (one, zero, smallest one,
    smallest zero) in mV."""
    codes = {}
    for half in ch.HALVES:
        one, zero, smallest_one, smallest_zero = levels[half]
        codes["d" + half] = centred_code(*lines["d" + half], one, zero)
        codes["ep" + half] = trained_code(*lines["ep" + half], one, smallest_one)
        codes["en" + half] = trained_code(*lines["en" + half], zero, smallest_zero, minus=True)
    return codes


def measured_lines(files, folder):
    """Threshold line of each sampler of both halves, each on its own clock phase. The data
    samplers take their slope from the error samplers of their half."""
    found = th.thresholds_by_half(files.header, files.cells, files.vdd, LINE_CODES, folder, "lines")
    lines = {}
    for half, result in found.items():
        values = result.thresholds_mv
        for index, kind in enumerate(("d", "ep", "en")):
            lines[kind + half] = (LINE_CODES[index::3], values[index::3])
        for kind in ("ep", "en"):
            lines[kind + half] = line(*lines[kind + half])
        slope = (lines["ep" + half][0] + lines["en" + half][0]) / 2
        d_codes, d_values = lines["d" + half]
        lines["d" + half] = (slope, float(np.nanmean(d_values)) - slope * float(np.mean(d_codes)))
    return lines


# DECK

def prepare(condition, folder, half_text):
    """Header and cells at the condition's temperature and supply, typical process; the input
    divider, the driver and the mux join the threshold runs' cells."""
    header, cells, vdd = th.prepare("tt", folder, condition.temp, half_text, condition.vdd)
    with open(cells, "a") as handle:
        for cell in ("letnull_rxin", "letnull_driver", "letnull_phasemux"):
            handle.write((ROOT / "netlists" / f"{cell}.spice").read_text())
    return Files(header, cells, vdd)


def deck(files, folder, bits, delay, codes, clock=None):
    """The receiver with its deserialisers as pin loads and its trim DACs held at the codes, and
    its data from the driver through a resistor into the pad. Its mux runs on the bench phases at
    code 0, or, given a clock (times and values), that mux output is replayed in its place. The
    mux's slow edges set the halves' windows, which a sharp bench clock left 40 ps apart."""
    folder = Path(folder)
    vdd = files.vdd
    (folder / "receiver.spice").write_text(lane.still_trimdacs(codes, Path(files.cells).read_text())
                                           + lane.replay_receiver(still=True, mux=clock is None))
    setup = ch.Setup(files.header, files.cells, folder, vdd, "tt", "tt", 0.0)
    text = "* held codes: receiver on a driven pad\n" + lane.models_text(setup, folder / "receiver.spice")
    text += "\n* SUPPLIES, REFERENCE, BIAS AND CODE RAILS\n" + ch.supplies(vdd)
    text += "Rsync sync vdd_b 1k\nRslip slip 0 1k\nRequ equ 0 1k\n"
    text += "\n* DATA\n" + ch.data_pwl("data", "src_d", bits, START, vdd, delay)
    text += (f"Xbd1 src_d bd1 vdd_b 0 bench_inv\nXbd2 bd1 tx_d vdd_b 0 bench_inv\n"
             f"Xtx tx_d pad_tx vdd_drv 0 letnull_driver\nCtx pad_tx 0 {PAD_FF}f\n"
             f"Rtrace pad_tx pad {TRACE_OHMS}\nCpad pad 0 {PAD_FF}f\n")
    if clock is None:
        text += "\n* BENCH PHASES, CODE 0\n"
        for index in range(16):
            text += ch.sine(f"p{index}", f"src_p{index}", vdd, CLOCK_RISE + index * STEP)
            text += f"Xph{index} src_p{index} p{index} vdd_ph 0 bench_buf\n"
        text += "".join(f"Rg{bit} g{bit} code_lo 1k\n" for bit in range(4))
        text += "\n* RECEIVER\nXdut pad ref ibias equ sync slip g3 g2 g1 g0\n"
        text += "+ " + " ".join(f"p{index}" for index in range(16)) + "\n"
    else:
        np.savetxt(folder / "clock.txt", np.column_stack(clock), fmt="%.12e")
        text += "\n* MUX OUTPUT OF THE TIMING RUN\n" + ch.filesource("clocks", ("selected",), "clock.txt")
        text += "\n* RECEIVER\nXdut pad ref ibias equ sync slip selected\n"
    text += "".join("+ " + " ".join(ch.ladder_code.pin_names(s)) + "\n" for s in SAMPLERS)
    text += "+ vdd_rx 0 letnull_rx_replay\n"
    text += "\n* CODES " + " ".join(f"{name} {codes[name]}" for name in SAMPLERS) + "\n"
    return text + ch.code_resistors(codes)


def run(files, folder, name, bits, delay, codes, options="", clock=None):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    stop = START + len(bits) * UI
    saves = SAVES + (["v(xdut.clk)"] if clock is None else [])
    text = deck(files, folder, bits, delay, codes, clock) + lane.run_text(name, saves, stop, options) + ".end\n"
    (folder / f"{name}.sp").write_text(text)
    try:
        seconds = lane.simulate(folder, name, f"{name}.sp")
    except lane.LaneError as error:
        raise HeldError(str(error)) from None
    data = rawfile.read(folder / f"{name}.raw")
    missing = [vector for vector in saves if vector.lower() not in data]
    if missing:
        raise HeldError(f"{name}: {missing[:3]} missing from the raw file")
    print(f"ngspice run {name}: {seconds:.0f} CPU s", flush=True)
    return data, seconds


# MEASUREMENTS

def window_timing(data, vdd):
    """Mean window length (ps) and the offset (ps, late positive) of half A's window centres
    from the nearest bit centre at the receiver divider's output."""
    time = data["time"]
    rises = lm.crossings(time, data["v(xdut.int_a)"], vdd / 2, "rise")
    falls = lm.crossings(time, data["v(xdut.int_a)"], vdd / 2, "fall")
    centres, lengths = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] - rise < 2 * UI:
            centres.append((rise + later[0]) / 2)
            lengths.append(later[0] - rise)
    signal = data["v(xdut.rxo)"] - data["v(ref)"]
    edges = np.sort(np.concatenate([lm.crossings(time, signal, 0.0, "rise"),
                                    lm.crossings(time, signal, 0.0, "fall")]))
    if len(centres) < 4 or edges.size < 4:
        raise HeldError("too few windows or data edges to time the run")
    offsets = []
    for centre in centres:
        before = edges[edges < centre]
        if before.size:
            offsets.append((centre - before[-1]) % UI - UI / 2)
    return float(np.mean(lengths)) * 1e12, float(np.median(offsets)) * 1e12


def lane_figures(data, vdd, reference, window_ps):
    """Rows, bits, full-bit levels of each half (mV: one, zero, smallest one, largest zero) and
    the window centre (ps, late positive) from the side levels."""
    rows = lane.decisions(data, vdd, SETTLE)
    bits, errors = lane.aligned(rows, reference)
    levels = np.array([row[2] for row in rows])
    halves = np.array([row[1] for row in rows])
    full = np.zeros(levels.size, dtype=bool)
    full[1:-1] = (bits[:-2] == bits[1:-1]) & (bits[2:] == bits[1:-1])
    found = {}
    for half in ch.HALVES:
        ones = levels[full & (halves == half) & (bits == 1)]
        zeros = levels[full & (halves == half) & (bits == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise HeldError(f"half {half}: no full ones or no full zeros")
        found[half] = (ones.mean() * 1e3, zeros.mean() * 1e3, ones.min() * 1e3, zeros.max() * 1e3)
    centre = lm.window_offset_ps(levels, bits, window_ps)
    return rows, bits, errors, found, centre


def centred(files, folder, condition, codes):
    """A timing run with the mux, then a run on its replayed output with the data centred on the
    windows; returns its figures, the data delay, the window length and the clock."""
    sent = prbs.prbs7(RUN_BITS).tolist()
    reference = prbs.prbs7(RUN_BITS + 127)
    timing, _ = run(files, folder, f"timing_{condition.name}", sent[:TIMING_BITS], 0.0, codes)
    window_ps, offset_ps = window_timing(timing, files.vdd)
    try:
        period = ch.mux_period(timing["time"], timing["v(xdut.clk)"], files.vdd, CLOCK_RISE + 2 * ch.PERIOD)
    except ch.CharError as error:
        raise HeldError(str(error)) from None
    first = lm.crossings(timing["time"], timing["v(xdut.clk)"], files.vdd / 2, "rise")
    first = first[first >= CLOCK_RISE + 2 * ch.PERIOD][0]
    clock = ch.tiled_clock(period, first, START + RUN_BITS * UI + ch.PERIOD)
    delay = offset_ps * 1e-12
    data, _ = run(files, folder, f"centre_{condition.name}", sent, delay, codes, clock=clock)
    rows, bits, errors, levels, centre_ps = lane_figures(data, files.vdd, reference, window_ps)
    return {"delay": delay + centre_ps * 1e-12, "window_ps": window_ps, "levels": levels,
            "errors": errors, "bits": len(bits), "centre_ps": centre_ps, "clock": clock}


def pd_runs(files, folder, condition, codes, delay, clock, jobs):
    """Updates of the two runs with the data 1.5 steps late and early of the centre."""
    sent = prbs.prbs7(RUN_BITS).tolist()
    runs = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {direction: pool.submit(run, files, folder, f"pd_{direction}_{condition.name}", sent,
                                          delay + sign * PD_STEPS * STEP, codes, lane.PD_OPTIONS, clock)
                   for direction, sign in (("early", 1), ("late", -1))}
        for direction, future in futures.items():
            data, _ = future.result()
            early, late, count = lane.pd_counts(lane.decisions(data, files.vdd, SETTLE))
            runs.append((early, late, count, direction))
    return runs


def restoring_per_bit(runs):
    """Updates a bit that point back to the centre, in the worse of the offset runs; a run is
    (early, late, bits, direction) as lanemeas.pd_figures takes it."""
    rates = []
    for early, late, bits, direction in runs:
        if bits <= 0 or direction not in ("early", "late"):
            raise HeldError(f"run of {bits} bits, direction {direction!r}")
        rates.append((early if direction == "early" else late) / bits)
    if not rates:
        raise HeldError("no phase-detector runs")
    return min(rates)


def held(train, hold, folder, half_text, jobs=2):
    """Trains the codes at `train`, holds them at `hold`, and returns the figures."""
    folder = Path(folder)
    train_files = prepare(train, folder / train.name, half_text)
    hold_files = prepare(hold, folder / hold.name, half_text)
    start = {name: 0 for name in SAMPLERS}
    start.update({"epa": 48, "ena": -48, "epb": 48, "enb": -48})

    # TRAINING
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        lines_future = pool.submit(measured_lines, train_files, folder / train.name)
        trained = centred(train_files, folder / train.name, train, start)
        lines = lines_future.result()
    codes = codes_from(lines, trained["levels"])

    # HELD
    running = centred(hold_files, folder / hold.name, hold, codes)
    runs = pd_runs(hold_files, folder / hold.name, hold, codes, running["delay"], running["clock"], jobs)
    rate, right = lm.pd_figures(runs)
    restoring = restoring_per_bit(runs)
    threshold_codes = [codes[name] for name in ("da", "epa", "ena")]
    in_use = th.thresholds_in_use(hold_files.header, hold_files.cells, hold_files.vdd, threshold_codes,
                                  folder / hold.name)
    one, zero, smallest_one, largest_zero = running["levels"]["a"]
    return {
        "codes": codes,
        "window_ps": running["window_ps"],
        "train_levels_mv": trained["levels"],
        "hold_levels_mv": running["levels"],
        "hold_errors": running["errors"],
        "hold_bits": running["bits"],
        "runs": runs,
        "pd_updates_per_bit": rate,
        "pd_right_pct": right,
        "pd_restoring_per_bit": restoring,
        "plus_ratio": in_use.thresholds_mv[1] / one,
        "minus_ratio": in_use.thresholds_mv[2] / zero,
        "plus_smallest_ratio": smallest_one / one,
        "minus_smallest_ratio": largest_zero / zero,
    }


GRID_TEMPS = (-40.0, 25.0, 125.0)
GRID_SUPPLIES = (1.71, 1.8, 1.89)
GRID_CODE = 40


def ratio_grid(folder, half_text, jobs=2):
    """Threshold of the error samplers at a fixed code against the full-bit level of a run, at
    every temperature and supply of the grid, typical process. A code trained to ratio r at A
    sits near r * ratio(B) / ratio(A) of V0 at B."""
    conditions = [Condition(f"t{temp:g}_v{vdd:g}", temp, vdd) for temp in GRID_TEMPS for vdd in GRID_SUPPLIES]
    codes = {name: 0 for name in SAMPLERS}
    codes.update({"epa": GRID_CODE, "ena": -GRID_CODE, "epb": GRID_CODE, "enb": -GRID_CODE})

    def one(condition):
        files = prepare(condition, Path(folder) / condition.name, half_text)
        levels = centred(files, Path(folder) / condition.name, condition, codes)["levels"]["a"]
        in_use = th.thresholds_in_use(files.header, files.cells, files.vdd, [0, GRID_CODE, -GRID_CODE],
                                      Path(folder) / condition.name)
        return {"temp": condition.temp, "vdd": condition.vdd, "one_mv": levels[0], "zero_mv": levels[1],
                "plus_ratio": in_use.thresholds_mv[1] / levels[0], "minus_ratio": in_use.thresholds_mv[2] / levels[1]}

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        rows = list(pool.map(one, conditions))
    return rows, {sign: held_range([row[f"{sign}_ratio"] for row in rows]) for sign in ("plus", "minus")}


def held_range(ratios, ratio=RATIO):
    """Smallest and largest threshold against V0 of a code trained to ratio/256 at one condition
    and held at another, from each condition's threshold of one code against its V0."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size < 2 or not np.all(np.isfinite(ratios)) or not np.all(ratios > 0):
        raise HeldError(f"ratios {ratios} not all positive and finite")
    held = ratio / 256 * ratios[:, None] / ratios[None, :]
    return float(held.min()), float(held.max())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--train", default="-40,1.89", help="temperature and supply of training")
    parser.add_argument("--hold", default="125,1.71", help="temperature and supply the codes are held at")
    parser.add_argument("--half", help="extracted netlist of the drawn half (default: schematic)")
    parser.add_argument("--dir", default=str(ROOT / "build" / "heldvref"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--grid", action="store_true", help="ratio of a fixed code's threshold to V0 over "
                        "temperature and supply, in place of the held run")
    args = parser.parse_args()
    half_text = Path(args.half).read_text() if args.half else None
    if args.grid:
        folder = Path(args.dir) / "grid"
        if folder.exists():
            shutil.rmtree(folder)
        rows, held_ratios = ratio_grid(folder, half_text, args.jobs)
        for row in rows:
            print(f"{row['temp']:6.0f} C {row['vdd']:.2f} V  one {row['one_mv']:6.1f} mV  zero {row['zero_mv']:6.1f} mV  "
                  f"threshold at +{GRID_CODE} / V0 {row['plus_ratio']:.3f}  at -{GRID_CODE} / V0 {row['minus_ratio']:.3f}")
        for sign, (low, high) in held_ratios.items():
            print(f"{sign} error sampler, trained at {RATIO}/256 anywhere, held anywhere: "
                  f"{low:.3f} to {high:.3f} of V0")
        return
    conditions = []
    for name, text in (("train", args.train), ("hold", args.hold)):
        temp, vdd = (float(item) for item in text.split(","))
        conditions.append(Condition(name, temp, vdd))
    folder = Path(args.dir)
    if folder.exists():
        shutil.rmtree(folder)
    result = held(*conditions, folder, half_text, args.jobs)
    print(json.dumps({key: value for key, value in result.items()}, indent=1, default=float))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"heldvref failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

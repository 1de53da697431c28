#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise as ch  # noqa: E402
import ladder_code  # noqa: E402
import lanemeas as lm  # noqa: E402
import prbs  # noqa: E402
import rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "lane.sp"
REPLAY_DECK = ROOT / "benches" / "lane_pd.sp"
MODEL = ROOT / "build" / "model" / "letnull_model"
UI = ch.UI
PERIOD = ch.PERIOD
STEP = ch.STEP
EDGE = ch.EDGE
START = ch.START
SAMPLERS = ch.SAMPLERS

# bench set-up
SYNC = 3e-9               # divider start
SETTLE = 12e-9            # windows and energy before this are not counted
STALE_LOADS = 2           # the first two loads after sync hold bits from before it
PD_SETTLE = 3e-9          # windows before this are not counted in the phase-detector runs
NEIGHBOUR_OFFSETS = (41, 87)
PD_STEPS = 1.5
MAIN_BITS = 278           # 32 words, 256 bits, compared after the stale loads at every corner
PD_BITS = 136             # one PRBS7 period counted after PD_SETTLE
MODEL_SEED = 1


class LaneError(RuntimeError):
    pass


# MODEL

def model_binary():
    """The model, built first where missing; a failed build fails the bench."""
    if not MODEL.is_file():
        result = subprocess.run(["make", "-s", "-C", str(ROOT / "model")], capture_output=True, text=True)
        if result.returncode != 0 or not MODEL.is_file():
            raise LaneError("the model does not build: "
                            + (result.stderr.strip().splitlines() or ["no output"])[-1])
    return MODEL


def model(arguments, folder):
    result = subprocess.run([str(model_binary())] + arguments, cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"model_{arguments[0]}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LaneError(f"letnull_model {arguments[0]} failed: "
                        + (result.stderr.strip().splitlines() or [f"exit {result.returncode}"])[-1])
    return result.stdout


def figures(text, names):
    """name = number lines of a model's output; a missing or unparsed one fails."""
    found = {}
    for line in text.splitlines():
        name, sign, value = line.partition("=")
        if sign and name.strip() in names:
            try:
                found[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError) as error:
                raise LaneError(f"unparsed line from the model: {line!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise LaneError(f"the model printed no {', '.join(missing)}")
    return found


def read_codes(path):
    """Trained phase and sampler codes from the model's code file."""
    try:
        table = json.loads(Path(path).read_text())
        phase = table["phase"]
        codes = {name: table["codes"][name] for name in SAMPLERS}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LaneError(f"code file {path}: {error}") from error
    if not isinstance(phase, int) or not 0 <= phase <= 15:
        raise LaneError(f"code file {path}: phase {phase!r} is not 0..15")
    for name, code in codes.items():
        if not isinstance(code, int) or not -127 <= code <= 127:
            raise LaneError(f"code file {path}: {name} code {code!r} is not -127..127")
    return phase, codes


# GENERATED INCLUDE

def sources(vdd, bench, clock_delay_ps, bits, phase, codes, data_delay=0.0, stop=None, driven=True):
    """Sources and codes of one run. The data leave the bench buffers at the driver input at
    START + bench data delay + n UI (+ data_delay), the forwarded clock rises there with every
    other one, and p0 rises clock_delay later, as the received clock does. A run on replayed
    waveforms (driven False) takes only the divider start and the sampler codes."""
    stop = stop or START + len(bits) * UI
    missing = [name for name in SAMPLERS if name not in codes]
    missing += [name for name in ("data_buffer_ps", "clock_buffer_ps", "phase_buffer_ps") if name not in bench]
    if missing:
        raise LaneError(f"no {', '.join(missing)} for the lane's sources")
    if not 0 <= phase <= 15:
        raise LaneError(f"phase code {phase} out of range")
    launch = START + bench["data_buffer_ps"] * 1e-12
    left = np.roll(prbs.prbs7(len(bits) + 127), -NEIGHBOUR_OFFSETS[0])[:len(bits)]
    right = np.roll(prbs.prbs7(len(bits) + 127), -NEIGHBOUR_OFFSETS[1])[:len(bits)]
    text = (f"* BENCH VALUES OF THE BLOCK RUNS\n.param ref_ohms={ch.REF_OHMS:g} "
            f"bias_amps={2 * ch.thresholds.BIAS_UA * 1e-6:g} bias_ohms={ch.thresholds.BIAS_SUPPLY_OHMS / 2:g}\n")
    if driven:
        text += "\n* DATA AND NEIGHBOURS\n"
        text += ch.data_pwl("data", "src_d", bits, START, vdd, data_delay)
        text += ch.data_pwl("left", "src_l", left.tolist(), START, vdd, data_delay)
        text += ch.data_pwl("right", "src_r", right.tolist(), START, vdd, data_delay)
        text += "\n* FORWARDED CLOCK\n"
        text += ch.sine("clock", "src_c", vdd, launch - bench["clock_buffer_ps"] * 1e-12)
        text += "\n* BENCH PHASES\n"
        p0 = launch + clock_delay_ps * 1e-12 - bench["phase_buffer_ps"] * 1e-12
        for index in range(16):
            text += ch.sine(f"p{index}", f"src_p{index}", vdd, p0 + index * STEP)
    text += f"\n* DIVIDER START\nVsync sync_src 0 pwl(0 0 {SYNC:.4e} 0 {SYNC + EDGE:.4e} {vdd})\n"
    if driven:
        text += f"\n* PHASE CODE {phase}\n"
        for bit in (3, 2, 1, 0):
            level = (ch.gray(phase) >> bit) & 1
            text += f"Rg{bit} g{bit} {'code_hi' if level else 'code_lo'} 1k\n"
    text += "\n* SAMPLER CODES " + " ".join(f"{name} {codes[name]}" for name in SAMPLERS) + "\n"
    text += ch.code_resistors(codes)
    return text, stop


def defines(text, cell):
    return re.search(rf"^[ \t]*\.subckt[ \t]+{cell}(?=\s)", text, re.IGNORECASE | re.MULTILINE) is not None


def models_text(setup, receiver=None):
    """Includes of a run. The half and the trim DAC come from the schematics only where the
    cells file does not define them, so a drawn, extracted half in the sign-off netlist stands
    in both halves beside the schematic trim DACs."""
    receiver = receiver or ROOT / "netlists" / "letnull_rx.spice"
    try:
        cells = Path(setup.cells).read_text()
    except OSError as error:
        raise LaneError(f"cells file: {error}") from error
    text = f".include {setup.header}\n.include {setup.cells}\n"
    for parent in ("letnull_trimdac", "letnull_rxhalf"):
        if not defines(cells, parent):
            text += f".include {ROOT}/netlists/{parent}.spice\n"
    return text + f".include {receiver}\n.include {ROOT}/channel/letnull_channel.spice\n" + ch.BENCH_CELLS


def run_text(name, saves, stop, options=""):
    return (f".save {' '.join(saves)}\n{options}.control\nset num_threads=1\ntran 20p {stop:.4e}\n"
            f"write {name}.raw\nrusage all\n.endc\n")


# The error samplers decide bits within a few mV of their trip in these runs, and at the default
# trtol the latch's regeneration is stepped so coarsely that the decision follows the step
# control. The threshold runs of the characterisation use trtol=1 for the same reason.
PD_OPTIONS = ".options trtol=1\n"
# The trace's lumped sections ring, and at the default tolerances their small fluxes set the time
# step of the whole main run: the drivers and traces alone took as many steps as the whole lane.
# Looser relative and charge tolerances take about 30 % of its iterations out. At tt and ss_hot
# they moved the eye height by under 0.6 % and the model agreement by under a point.
MAIN_OPTIONS = ".options reltol=2e-3 chgtol=1e-13\n"

# pads of the wire, its neighbours and the forwarded clock, and the mux output, recorded in the
# main run for the phase-detector runs
PADS = ("pad", "l_pad", "r_pad")
REPLAYED = [f"v({name})" for name in PADS] + ["v(ck_pad)", "v(xdut.clk)"]

MAIN_SAVES = (["v(div)", "v(xdut.smp_a)", "v(xdut.smp_b)", "v(xdut.xa.outp)", "v(xdut.xa.outn)",
               "v(xdut.xb.outp)", "v(xdut.xb.outn)", "i(vrx)", "i(vdrv)", "i(vck)", "i(vph)"]
              + [f"v(xdut.{s})" for s in SAMPLERS] + [f"v({s}_q{b})" for s in ("da", "db") for b in range(4)]
              + REPLAYED)
PD_SAVES = (["v(xdut.smp_a)", "v(xdut.smp_b)", "v(xdut.xa.outp)", "v(xdut.xa.outn)",
             "v(xdut.xb.outp)", "v(xdut.xb.outn)"] + [f"v(xdut.{s})" for s in SAMPLERS])


# REPLAY

DESERIALISER_FF = {"smp": 12, "div": 25, "data": 7}   # pin loads, as the characterisation's runs take them


def replay_receiver(source=None, still=False, mux=False):
    """The receiver with the output of its phase mux as a port, for the replay, and its
    deserialisers replaced by the loads of their pins; with still, each trim DAC is the one that
    still_trimdacs holds at its sampler's code. With mux, the mux stays and its phase and code
    pins are ports in place of its output."""
    source = Path(source or ROOT / "netlists" / "letnull_rx.spice")
    held = set()
    if mux:
        lines = [".subckt letnull_rx_replay pad ref ibias equ sync slip g3 g2 g1 g0",
                 "+ " + " ".join(f"p{index}" for index in range(16))]
    else:
        lines = [".subckt letnull_rx_replay pad ref ibias equ sync slip clk"]
    lines += ["+ " + " ".join(ladder_code.pin_names(sampler))
              for sampler in SAMPLERS]
    lines.append("+ vdd vss")
    inside = continuing = found_mux = False
    deserialisers = 0
    for line in source.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1].lower() == "letnull_rx"
            continuing = True
            continue
        if not inside:
            continue
        if fields and fields[0] == "+" and continuing:
            continue
        continuing = False
        if fields and fields[0][0] in "Xx" and fields[-1] == "letnull_phasemux":
            found_mux = True
            if not mux:
                continue
        if fields and fields[0][0] in "Xx" and fields[-1] == "letnull_deser":
            deserialisers += 1
            continue
        if still and fields and fields[0][0] in "Xx" and fields[-1] == "letnull_trimdac":
            sampler = fields[1].rpartition("_t")[0]
            if sampler not in SAMPLERS:
                raise LaneError(f"{source.name}: trim DAC {fields[0]} on no sampler's code pins")
            held.add(sampler)
            line = line[:line.rindex("letnull_trimdac")] + f"letnull_trimdac_{sampler}"
        if fields and fields[0].lower().startswith(".ends"):
            lines += ["", "* DESERIALISER PINS",
                      f"Cl_smp_a smp_a vss {DESERIALISER_FF['smp']:g}f", f"Cl_smp_b smp_b vss {DESERIALISER_FF['smp']:g}f",
                      f"Cl_div div vss {DESERIALISER_FF['div']:g}f"]
            lines += [f"Cl_{sampler} {sampler} vss {DESERIALISER_FF['data']:g}f" for sampler in SAMPLERS]
            lines.append(".ends letnull_rx_replay")
            inside = False
            continue
        lines.append(line)
    if not found_mux or deserialisers != len(SAMPLERS) or lines[-1] != ".ends letnull_rx_replay":
        raise LaneError(f"{source.name}: receiver, its mux or its {len(SAMPLERS)} deserialisers not found")
    if still and held != set(SAMPLERS):
        raise LaneError(f"{source.name}: trim DACs of {', '.join(sorted(set(SAMPLERS) - held))} not found")
    return "\n".join(lines) + "\n"


TRIM_DRIVERS = re.compile(r"^XMD[NP][0-7][NP]$", re.IGNORECASE)
DRIVER_OHMS = 260.0   # on-resistance of a ladder driver, which the legs are cut to


def subcircuit(text, cell):
    """Lines of one subcircuit, its header's continuation lines included."""
    lines = []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1].lower() == cell
        if inside:
            lines.append(line)
            if fields and fields[0].lower().startswith(".ends"):
                return lines
    raise LaneError(f"no subcircuit {cell}")


def still_trimdacs(codes, cells=None):
    """One trim DAC for each sampler, held at its code, with the ladder drivers replaced by their
    on-resistance to the rail each one holds (pin t_i drives cp_i through one inverter and cn_i
    through two). The codes do not change in a run, and the drivers are most of the DAC's
    transistors. The DAC comes from the cells text where it defines one."""
    if cells is None or not defines(cells, "letnull_trimdac"):
        cells = (ROOT / "netlists" / "letnull_trimdac.spice").read_text()
    source = subcircuit(cells, "letnull_trimdac")
    missing = [sampler for sampler in SAMPLERS if sampler not in codes]
    if missing:
        raise LaneError(f"no code for {', '.join(missing)}")
    text = ""
    for sampler in SAMPLERS:
        try:
            pins = ladder_code.ladder_bits(codes[sampler])
        except ladder_code.CodeError as error:
            raise LaneError(f"trim DAC of {sampler}: {error}") from None
        name = f"letnull_trimdac_{sampler}"
        lines = []
        dropped = 0
        for line in source:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                line = line.replace(fields[1], name, 1)
            elif fields and TRIM_DRIVERS.match(fields[0]):
                dropped += 1
                continue
            elif fields and fields[0].lower().startswith(".ends"):
                lines.append(f"\n* LADDER DRIVERS HELD AT CODE {codes[sampler]}")
                for bit, level in zip(range(7, -1, -1), pins):
                    lines.append(f"Rd_cn{bit} cn{bit} {'vdd' if level else 'vss'} {DRIVER_OHMS:g}")
                    lines.append(f"Rd_cp{bit} cp{bit} {'vss' if level else 'vdd'} {DRIVER_OHMS:g}")
                line = f".ends {name}"
            lines.append(line)
        if dropped != 32:
            raise LaneError(f"letnull_trimdac: {dropped} ladder driver transistors, 32 expected")
        text += "\n".join(lines) + "\n"
    return text


def replay_files(recorded, shift, stop, folder):
    """Replay sources: the recorded pads of the wire and its neighbours `shift` later, and the
    forwarded clock's pad and the mux output as they were. Filesource interpolates without
    breakpoints, so the recorded points do not cut the time step as a PWL source's would."""
    time = np.asarray(recorded.get("time", []), dtype=float)
    missing = [vector for vector in REPLAYED if vector not in recorded]
    if missing or time.size < 2:
        raise LaneError(f"the recorded run lacks {', '.join(missing) or 'time points'}")
    if stop - shift > time[-1] or stop > time[-1]:
        raise LaneError(f"the recording ends at {time[-1] * 1e9:.2f} ns, short of this run")
    folder = Path(folder)
    later = time + shift
    grid = np.concatenate([[0.0], later[later > 0]])
    columns = [np.interp(grid - shift, time, recorded[f"v({name})"]) for name in PADS]
    np.savetxt(folder / "pads.txt", np.column_stack([grid] + columns), fmt="%.12e")
    np.savetxt(folder / "clock.txt", np.column_stack([time, recorded["v(ck_pad)"], recorded["v(xdut.clk)"]]),
               fmt="%.12e")
    return (f"* PADS, DATA AND NEIGHBOURS {shift * 1e12:+.1f} ps LATER THAN IN THE MAIN RUN\n"
            + ch.filesource("pads", PADS, "pads.txt")
            + "\n* FORWARDED CLOCK'S PAD AND MUX OUTPUT\n"
            + ch.filesource("clocks", ("ck_pad", "selected"), "clock.txt"))


def simulate(folder, name, deck):
    """Runs one deck in its folder and returns the CPU seconds of that ngspice process alone, so
    two runs at once are told apart; an error line, a failed exit or a missing raw file fails."""
    folder = Path(folder)
    raw = folder / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError as error:
        raise LaneError("ngspice not found") from error
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if line.lower().startswith("error") or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower() or "aborted" in line.lower()]
    if process.returncode != 0 or errors or not raw.is_file():
        raise LaneError(f"ngspice failed in {folder}: {errors[:3] or process.returncode}")
    return usage.ru_utime + usage.ru_stime


def lane_run(setup, params, name, bits, phase, codes, saves, data_delay=0.0, options="", recorded=None):
    """One run through the drivers and traces, or, given the main run, of the receiver alone on
    its recorded pads and mux output with the data data_delay later and its trim DACs held."""
    folder = setup.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    text, stop = sources(setup.vdd, params["bench"], params["clock_delay_ps"], bits, phase, codes,
                         data_delay, driven=recorded is None)
    if recorded is None:
        deck = "lane.sp"
        shutil.copyfile(DECK, folder / deck)
        (folder / "lane_models.spice").write_text(models_text(setup))
    else:
        deck = "lane_pd.sp"
        shutil.copyfile(REPLAY_DECK, folder / deck)
        (folder / "letnull_rx_replay.spice").write_text(still_trimdacs(codes, Path(setup.cells).read_text())
                                                         + replay_receiver(still=True))
        (folder / "lane_models.spice").write_text(models_text(setup, folder / "letnull_rx_replay.spice"))
        (folder / "lane_replay.spice").write_text(replay_files(recorded, data_delay, stop, folder))
    (folder / "lane_sources.spice").write_text(text)
    (folder / "lane_run.spice").write_text(run_text(name, saves, stop, options))
    seconds = simulate(folder, name, deck)
    data = rawfile.read(folder / f"{name}.raw")
    missing = [vector for vector in saves if vector.lower() not in data]
    if missing:
        raise LaneError(f"{name}: {missing[:3]} missing from the raw file")
    return data, seconds


# MEASUREMENTS

def decisions(data, vdd, first):
    """Per window after `first`: time, half, integrator level at the sampling instant, and the
    three sampler outputs read one UI later, while the next window of that half is open."""
    time = data["time"]
    mid = vdd / 2
    rows = []
    for name in ("a", "b"):
        instants = lm.crossings(time, data[f"v(xdut.smp_{name})"], mid, "rise")
        instants = instants[(instants > first) & (instants < time[-1] - PERIOD)]
        level = (lm.sample(time, data[f"v(xdut.x{name}.outp)"], instants)
                 - lm.sample(time, data[f"v(xdut.x{name}.outn)"], instants))
        read = instants + UI
        outputs = [lm.sample(time, data[f"v(xdut.{kind}{name})"], read) > mid for kind in ("d", "ep", "en")]
        for index, instant in enumerate(instants):
            rows.append((instant, name, level[index], int(outputs[0][index]),
                         int(outputs[1][index]), int(outputs[2][index])))
    rows.sort()
    if len(rows) < 8:
        raise LaneError("too few sampling instants")
    return rows


def deserialised(data, vdd):
    """Bits from the data deserialisers, read 100 ps before each div rising edge from the third
    after sync, oldest first, interleaved half A then half B within each pair, and the other way
    round. Where the loads fall against a fixed time follows the phase code, so they are counted
    from sync."""
    time = data["time"]
    mid = vdd / 2
    edges = lm.crossings(time, data["v(div)"], mid, "rise")
    edges = edges[edges > SYNC + EDGE][STALE_LOADS:]
    if edges.size < 4:
        raise LaneError("div has too few edges")
    reads = edges - 100e-12
    words = {}
    for sampler in ("da", "db"):
        columns = [lm.sample(time, data[f"v({sampler}_q{b})"], reads) > mid for b in (3, 2, 1, 0)]
        words[sampler] = np.array(columns, dtype=int).T
    streams = []
    for first, second in (("da", "db"), ("db", "da")):
        bits = np.empty((edges.size, 8), dtype=int)
        bits[:, 0::2] = words[first]
        bits[:, 1::2] = words[second]
        streams.append(bits.reshape(-1))
    return streams


def aligned(rows, sent):
    """Sent bits lined up with the window rows by the data decisions."""
    decided = np.array([row[3] for row in rows])
    errors, count, offset = prbs.compare(decided, sent)
    return np.asarray(sent)[offset:offset + count], errors


def margin(levels, bits):
    """Smallest level signed by its bit."""
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if levels.size == 0 or levels.shape != bits.shape or not np.isin(bits, (0, 1)).all():
        raise LaneError("levels and bits missing or of unequal length")
    return float(np.min(np.where(bits == 1, levels, -levels)))


def margin_error_pct(model_mv, transistor_mv):
    if not np.isfinite(model_mv) or not np.isfinite(transistor_mv):
        raise LaneError("margin is not a number")
    if transistor_mv <= 0:
        raise LaneError(f"the transistor lane's margin is {transistor_mv:.1f} mV: no open eye to compare")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


def full_by_half(levels, bits, halves):
    """Mean level of full ones and full zeros (both neighbours in time equal to the bit) of each
    half; the neighbours of a window lie in the other half."""
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    halves = np.asarray(halves)
    if not levels.shape == bits.shape == halves.shape or levels.size < 3:
        raise LaneError("levels, bits and halves missing or of unequal length")
    full = np.zeros(levels.size, dtype=bool)
    full[1:-1] = (bits[:-2] == bits[1:-1]) & (bits[2:] == bits[1:-1])
    result = {}
    for half in ("a", "b"):
        ones = levels[full & (halves == half) & (bits == 1)]
        zeros = levels[full & (halves == half) & (bits == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise LaneError(f"half {half}: no full ones or no full zeros")
        result[half] = (float(ones.mean()), float(zeros.mean()))
    return result


def window_length_ps(params, phase):
    lengths = []
    for half in ("a", "b"):
        table = params["clock"][half]
        lengths.append((table["int_fall_ps"][phase] - table["int_rise_ps"][phase]) % (PERIOD * 1e12))
    return float(np.mean(lengths))


def energy_pj(data, vdd):
    time = data["time"]
    start, stop = SETTLE, time[-1] - PERIOD
    joules = (lm.energy(time, data["i(vrx)"], vdd, start, stop)
              + lm.energy(time, data["i(vdrv)"], vdd, start, stop)
              + lm.energy(time, data["i(vph)"], vdd, start, stop)
              + lm.energy(time, data["i(vck)"], vdd, start, stop) / 16)
    return joules / ((stop - start) / UI) * 1e12


def save_traces(data, rows, bits, path):
    """Integrator differential output around each sampling instant, for the eye plot."""
    time = data["time"]
    grid = np.linspace(-800e-12, 300e-12, 221)
    traces = []
    for row in rows:
        window = row[0] + grid
        if window[0] < time[0] or window[-1] > time[-1]:
            continue
        traces.append(np.interp(window, time, data[f"v(xdut.x{row[1]}.outp)"])
                      - np.interp(window, time, data[f"v(xdut.x{row[1]}.outn)"]))
    np.savez_compressed(path, grid=grid, traces=np.array(traces), bits=np.asarray(bits)[:len(traces)],
                        halves=np.array([row[1] for row in rows])[:len(traces)])


def pd_counts(rows):
    decided = [row[3] for row in rows]
    error_bits = lm.error_bits([row[4] for row in rows], [row[5] for row in rows])
    early, late = lm.pd_updates(decided, error_bits)
    return early, late, len(decided) - 3


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


# BENCH

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run without signoff at this corner of the limits file")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--params", help="by hand: parameter file of an earlier characterisation at this corner")
    parser.add_argument("--codes", help="by hand: code file in the model's format, in place of training")
    parser.add_argument("--skip-pd", action="store_true", help="main run only")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default 2)")
    args = parser.parse_args()

    setup = ch.workspace(args.corner, args.dir, sub="lane")
    vdd = setup.vdd
    model_binary()
    began = clock.time()

    # CHARACTERISATION AND TRAINING
    cpu = cpu_seconds()
    if args.params:
        params_path = Path(args.params).resolve()
        params = json.loads(params_path.read_text())
        char_cpu = 0.0
    else:
        params, char_cpu = ch.characterise(setup, max(1, args.jobs))
        params_path = setup.workdir / "params.json"
        params_path.write_text(json.dumps(params, indent=1) + "\n")
    if args.codes:
        codes_path = Path(args.codes).resolve()
        phase, codes = read_codes(codes_path)
        print(f"lane at {setup.corner} on codes from {codes_path}, not trained by the model: "
              f"phase {phase}, " + json.dumps(codes))
    else:
        codes_path = setup.workdir / "codes.json"
        trained = model(["train", "--params", str(params_path), "--seed", str(MODEL_SEED),
                         "--codes-out", str(codes_path)], setup.workdir)
        train_cycles = figures(trained, ["train_cycles"])["train_cycles"]
        phase, codes = read_codes(codes_path)
        print(f"lane at {setup.corner} on the model's trained codes: phase {phase}, " + json.dumps(codes))
        print(f"model_train_cycles = {train_cycles:.0f}")

    # MAIN RUN
    sent = prbs.prbs7(MAIN_BITS).tolist()
    reference = prbs.prbs7(MAIN_BITS + 127)
    data, main_cpu = lane_run(setup, params, "main", sent, phase, codes, MAIN_SAVES, options=MAIN_OPTIONS)
    print(f"main_cpu_s = {main_cpu:.0f}")
    print(f"main_time_points = {data['time'].size}")
    errors, bit_count, _ = min(prbs.compare(stream, reference) for stream in deserialised(data, vdd))
    rows = decisions(data, vdd, SETTLE - 4e-9)
    window_bits, _ = aligned(rows, reference)
    levels = np.array([row[2] for row in rows])
    eye = lm.eye_height(levels, window_bits)
    transistor_margin = margin(levels, window_bits) * 1e3
    window_ps = window_length_ps(params, phase)
    centre_ps = lm.window_offset_ps(levels, window_bits, window_ps)
    full = full_by_half(levels, window_bits, [row[1] for row in rows])
    energy = energy_pj(data, vdd)
    save_traces(data, rows, window_bits, setup.workdir / "eye.npz")

    # MODEL ON THE SAME BITS
    bits_file = setup.workdir / "main_bits.txt"
    bits_file.write_text("".join(str(bit) for bit in window_bits) + "\n")
    replay = model(["replay", "--params", str(params_path), "--codes", str(codes_path),
                    "--bits", str(bits_file), "--first-half", rows[0][1]], setup.workdir)
    model_margin = figures(replay, ["margin_mv", "eye_height_mv"])
    agreement = margin_error_pct(model_margin["margin_mv"], transistor_margin)

    print(f"window_ps = {window_ps:.1f}")
    for half in ("a", "b"):
        print(f"v0_one_{half}_mv = {full[half][0] * 1e3:.1f}")
        print(f"v0_zero_{half}_mv = {full[half][1] * 1e3:.1f}")
    print(f"errors = {errors}")
    print(f"bits = {bit_count}")
    print(f"eye_height_mv = {eye * 1e3:.1f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"measured_centre_ps = {centre_ps:.1f}")
    print(f"margin_transistors_mv = {transistor_margin:.1f}")
    print(f"margin_model_mv = {model_margin['margin_mv']:.1f}")
    print(f"eye_height_model_mv = {model_margin['eye_height_mv']:.1f}")
    print(f"margin_error_pct = {agreement:.1f}")
    sys.stdout.flush()
    if args.skip_pd:
        return

    # PHASE-DETECTOR RUNS
    # The receiver on the pads and mux output of the main run, the data 1.5 steps late and early
    # of the window centre measured there. Its trim DACs are held by resistors, since their
    # drivers were 40 % of these runs' transistors and never switch.
    pd_sent = prbs.prbs7(PD_BITS).tolist()
    runs = []
    pd_cpu = 0.0
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {direction: pool.submit(lane_run, setup, params, f"pd_{direction}", pd_sent, phase, codes,
                                          PD_SAVES, centre_ps * 1e-12 + sign * PD_STEPS * STEP, PD_OPTIONS,
                                          recorded=data)
                   for direction, sign in (("early", 1), ("late", -1))}
        for direction, future in futures.items():
            pd_data, seconds = future.result()
            early, late, count = pd_counts(decisions(pd_data, vdd, PD_SETTLE))
            runs.append((early, late, count, direction))
            pd_cpu += seconds
            print(f"pd_{direction}_run: early {early}, late {late}, of {count} bits")
            print(f"pd_{direction}_cpu_s = {seconds:.0f}")
            print(f"pd_{direction}_time_points = {pd_data['time'].size}")
    rate, right = lm.pd_figures(runs)
    print(f"pd_updates_per_bit = {rate:.3f}")
    print(f"pd_right_pct = {right:.1f}")

    print(f"char_cpu_s = {char_cpu:.0f}")
    print(f"pd_cpu_s = {pd_cpu:.0f}")
    print(f"runs_cpu_s = {main_cpu + pd_cpu:.0f}")
    print(f"lane_cpu_s = {cpu_seconds() - cpu:.0f}")
    print(f"lane_wall_s = {clock.time() - began:.0f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"lane failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

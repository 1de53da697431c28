import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from corner import corners, header  # noqa: E402

CASES = ROOT / "tests" / "cases" / "clkgen"
NETLISTS = ROOT / "netlists"
PERIOD = 1250e-12
UI = PERIOD / 2
EDGE = 50e-12
STEP = "5p"
MAX_STEP = "10p"
TIMEOUT = 600
CORNERS = ("ss_hot", "ff_cold")  # divider and deserialiser
WINDOW_CORNERS = ("tt",) + CORNERS

BENCH_INVERTER = """.subckt bench_inverter a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
"""


# WAVEFORM HELPERS

def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if names[0] != "time" or not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: time column missing or not increasing")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, rising):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def delays(starts, ends):
    """Time from each start to the first end after it; starts with no later end are dropped."""
    out = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            out.append(later[0] - start)
    return np.array(out)


def nearest(starts, ends):
    """Signed time from each start to the nearest end (negative when the end comes first)."""
    return np.array([ends[np.argmin(np.abs(ends - start))] - start for start in starts])


def transition(time, value, vdd, rising):
    """Mean 10 to 90 % edge time."""
    low, high = 0.1 * vdd, 0.9 * vdd
    if rising:
        return delays(crossings(time, value, low, True), crossings(time, value, high, True)).mean()
    return delays(crossings(time, value, high, False), crossings(time, value, low, False)).mean()


# BENCH

def pwl(name, node, points):
    body = " ".join(f"{time * 1e12:.3f}p {{vdd*{level}}}" for time, level in points)
    return f"V{name} {node} 0 PWL({body})\n"


def clock_source(node, start, count):
    points = [(0, 0)]
    for cycle in range(count):
        time = start + cycle * PERIOD
        points += [(time, 0), (time + EDGE, 1), (time + PERIOD / 2, 1), (time + PERIOD / 2 + EDGE, 0)]
    return pwl("clk", node, points)


def level_source(name, node, changes):
    points, level = [(0, 0)], 0
    for time, new in changes:
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    return pwl(name, node, points)


def buffered(name, source):
    """Two bench inverters from an ideal source to a real-edged port."""
    return (f"Xbench_{name}1 {name}_src {name}_mid vbench 0 bench_inverter\n"
            f"Xbench_{name}2 {name}_mid {name} vbench 0 bench_inverter\n") + source


def clkgen_bench(corner, stop, start, sync_time, slips, loads=True):
    deck = [f"letnull_clkgen bench {corner}", header(corner).rstrip(),
            f".include {NETLISTS / 'letnull_clkgen.spice'}", BENCH_INVERTER.rstrip(),
            "Vbench vbench 0 {vdd}", "Vgen vgen 0 {vdd}"]
    deck.append(buffered("clk", clock_source("clk_src", start, int(stop / PERIOD) + 1)).rstrip())
    deck.append(buffered("sync", level_source("sync", "sync_src", [(sync_time, 1)])).rstrip())
    changes = []
    for rise, fall in slips:
        changes += [(rise, 1), (fall, 0)]
    deck.append(buffered("slip", level_source("slip", "slip_src", changes)).rstrip())
    deck.append("Xgen clk sync slip int_a rst_a smp_a int_b rst_b smp_b div vgen 0 letnull_clkgen")
    deck.append("* integrator window switches and dump gates, precharge, wire")
    deck += ["Cload_int_a int_a 0 16f", "Cload_int_b int_b 0 16f",
             "Cload_rst_a rst_a 0 12f", "Cload_rst_b rst_b 0 12f"]
    if loads:
        deck += ["* three sampler clocks and a deserialiser clock, six deserialisers",
                 "Cload_smp_a smp_a 0 45f", "Cload_smp_b smp_b 0 45f", "Cload_div div 0 25f"]
    return "\n".join(deck) + "\n"


def control(stop, output, vectors):
    # Steps of up to 10 ps move the edges by under 0.7 ps against 5 ps steps, at two thirds
    # of the cost or less. The raw points are written, because interp output goes wrong
    # once the step is longer than the print step.
    return (f".option klu\n.tran {STEP} {stop * 1e12:.0f}p 0 {MAX_STEP}\n.control\nset num_threads=1\nrun\n"
            f"set wr_singlescale\nset wr_vecnames\nwrdata {output} {' '.join(vectors)}\n.endc\n.end\n")


def start_run(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cir").write_text(deck)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.cir"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_run(process, folder, name, output, stop):
    code = process.wait(timeout=TIMEOUT)
    log = (folder / f"{name}.log").read_text()
    assert code == 0, f"ngspice failed on {name}:\n{log[-2000:]}"
    waves = read_waves(folder / output)
    assert waves["time"][-1] >= 0.999 * stop, f"{name} stopped at {waves['time'][-1]}"
    return waves


# CLOCK GENERATOR RUN

STOP = 42e-9        # the second slip's long divider period ends near 40.4 ns
START = 500e-12
SYNC = 5e-9
SLIPS = ((18e-9, 28e-9), (34e-9, 36.6e-9))
SETTLE = 6e-9
VECTORS = ["v(clk)", "v(int_a)", "v(rst_a)", "v(smp_a)", "v(int_b)", "v(rst_b)", "v(smp_b)", "v(div)"]


class Runs(dict):
    """One simulation a corner, started by the first test that asks for that corner. A run
    that failed fails every later test of its corner without running again."""

    def __init__(self, simulate):
        super().__init__()
        self.simulate = simulate
        self.failed = {}

    def __missing__(self, corner):
        if corner in self.failed:
            raise self.failed[corner]
        try:
            self[corner] = self.simulate(corner)
        except Exception as error:
            self.failed[corner] = error
            raise
        return self[corner]


def main_run(tmp_path_factory, corner):
    folder = tmp_path_factory.mktemp(corner)
    deck = clkgen_bench(corner, STOP, START, SYNC, SLIPS) + control(STOP, "clkgen.txt", VECTORS)
    return finish_run(start_run(deck, folder, "clkgen"), folder, "clkgen", "clkgen.txt", STOP)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return Runs(lambda corner: main_run(tmp_path_factory, corner))


def edges(waves, corner, name, rising, after=SETTLE):
    vdd = corners()[corner]["vdd"]
    times = crossings(waves["time"], waves[f"v({name})"], vdd / 2, rising)
    return times[times > after]


# SIZE

def mos_count(path):
    count = 0
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and "fet_01v8" in fields[5]:
            count += 1
    return count


def test_transistor_budget(tmp_path):
    assert 50 < mos_count(NETLISTS / "letnull_clkgen.spice") <= 110
    (tmp_path / "two.spice").write_text(
        "XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
        "XR1 a b vss sky130_fd_pr__res_high_po w=0.35 l=1\n")
    assert mos_count(tmp_path / "two.spice") == 2
    with pytest.raises(FileNotFoundError):
        mos_count(tmp_path / "absent.spice")


# HELPER CHECKS ON KNOWN SIGNALS

def test_helpers_on_known_square():
    waves = read_waves(CASES / "square.txt")
    time, a, b = waves["time"], waves["v(a)"], waves["v(b)"]
    rise, fall = crossings(time, a, 0.9, True), crossings(time, a, 0.9, False)
    assert np.allclose(rise, [100e-12, 1100e-12, 2100e-12], atol=0.5e-12)
    assert np.allclose(delays(rise, fall), 300e-12, atol=0.5e-12)
    assert np.allclose(delays(fall, rise)[:2], 700e-12, atol=0.5e-12)
    assert np.allclose(np.diff(rise), 1000e-12, atol=0.5e-12)
    brise = crossings(time, b, 0.9, True)
    assert np.allclose(nearest(rise, brise), 100e-12, atol=0.5e-12)
    assert np.allclose(nearest(brise, rise), -100e-12, atol=0.5e-12)
    assert transition(time, a, 1.8, True) == pytest.approx(16e-12, abs=0.5e-12)
    assert transition(time, b, 1.8, False) == pytest.approx(32e-12, abs=0.5e-12)


def test_helpers_reject_bad_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_waves(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        read_waves(CASES / "garbled.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        read_waves(tmp_path / "empty.txt")


# WINDOWS, HOLD AND PRECHARGE

@pytest.mark.parametrize("corner", WINDOW_CORNERS)
@pytest.mark.parametrize("half", "ab")
def test_window(runs, corner, half):
    waves = runs[corner]
    rise, fall = edges(waves, corner, f"int_{half}", True), edges(waves, corner, f"int_{half}", False)
    width = delays(rise, fall)
    assert len(width) >= 25
    assert width.min() > 545e-12 and width.max() < 605e-12, width


@pytest.mark.parametrize("corner", WINDOW_CORNERS)
def test_gap_between_windows(runs, corner):
    waves = runs[corner]
    for first, second in (("a", "b"), ("b", "a")):
        gap = delays(edges(waves, corner, f"int_{first}", False), edges(waves, corner, f"int_{second}", True))
        assert len(gap) >= 25
        assert gap.min() > 25e-12 and gap.max() < 90e-12, (first, gap)


@pytest.mark.parametrize("corner", WINDOW_CORNERS)
def test_window_centres_alike(runs, corner):
    # the model places both halves' windows at one offset from their clock edges
    waves = runs[corner]
    offsets = {}
    for half, opening in (("a", True), ("b", False)):
        rise, fall = edges(waves, corner, f"int_{half}", True), edges(waves, corner, f"int_{half}", False)
        width = delays(rise, fall)
        centres = rise[:len(width)] + width / 2
        clock = edges(waves, corner, "clk", opening, after=0)
        offsets[half] = np.array([centre - clock[clock < centre][-1] for centre in centres]) - UI / 2
    assert abs(offsets["a"].mean() - offsets["b"].mean()) < 10e-12, offsets
    assert np.ptp(offsets["a"]) < 2e-12 and np.ptp(offsets["b"]) < 2e-12, offsets


@pytest.mark.parametrize("corner", WINDOW_CORNERS)
@pytest.mark.parametrize("half", "ab")
def test_sampler_clock(runs, corner, half):
    waves = runs[corner]
    int_fall = edges(waves, corner, f"int_{half}", False)
    smp_rise, smp_fall = edges(waves, corner, f"smp_{half}", True), edges(waves, corner, f"smp_{half}", False)
    lag = nearest(int_fall, smp_rise)
    assert lag.min() >= 0 and lag.max() < 20e-12, lag
    assert delays(smp_rise, smp_fall).min() > 300e-12


@pytest.mark.parametrize("corner", WINDOW_CORNERS)
@pytest.mark.parametrize("half", "ab")
def test_hold_and_precharge(runs, corner, half):
    waves = runs[corner]
    int_rise, int_fall = edges(waves, corner, f"int_{half}", True), edges(waves, corner, f"int_{half}", False)
    rst_rise, rst_fall = edges(waves, corner, f"rst_{half}", True), edges(waves, corner, f"rst_{half}", False)
    hold = delays(int_fall, rst_rise)
    shortest = {"tt": 130e-12, "ss_hot": 150e-12, "ff_cold": 110e-12}[corner]
    assert hold.min() > shortest and hold.max() < 230e-12, hold
    margin = delays(rst_fall, int_rise)
    assert margin.min() > 30e-12, margin
    assert delays(rst_rise, rst_fall).min() > 420e-12


# DIVIDER

@pytest.mark.parametrize("corner", CORNERS)
def test_divider_start_and_slip(runs, corner):
    waves = runs[corner]
    vdd = corners()[corner]["vdd"]
    div = waves["v(div)"]
    held = (waves["time"] > SYNC - 1e-9) & (waves["time"] < SYNC + PERIOD)
    assert div[held].max() < 0.1 * vdd
    rise = edges(waves, corner, "div", True, after=0)
    assert SYNC < rise[0] < SYNC + 6 * PERIOD
    periods = np.round(np.diff(rise) / PERIOD, 2)
    assert len(periods) >= 6
    swallowed = np.nonzero(periods == 5)[0]
    assert np.all((periods == 4) | (periods == 5)), periods
    assert len(swallowed) == len(SLIPS), periods
    for (start, _), index in zip(SLIPS, swallowed):
        assert start < rise[index + 1] < start + 2 * 4 * PERIOD


@pytest.mark.parametrize("corner", CORNERS)
def test_divider_between_sampler_clocks(runs, corner):
    waves = runs[corner]
    smp_a = edges(waves, corner, "smp_a", True, after=0)
    smp_b = edges(waves, corner, "smp_b", True, after=0)
    for edge in edges(waves, corner, "div", True, after=0):
        after_a = edge - smp_a[smp_a < edge][-1]
        assert 200e-12 < after_a < 370e-12, after_a
        assert smp_b[smp_b > edge][0] - edge > 250e-12


# BEHIND THE PHASE MUX
# The mux's clk has slow edges whose duty cycle at mid-supply moves with the corner, and the
# input inverter's trip point turns that into a difference between the halves' windows. A
# sharp bench clock hides it, so the windows are also measured on the mux's output.

MUX_CORNERS = WINDOW_CORNERS
MUX_START = 4e-9
MUX_CYCLES = 4      # periods per code; a new code moves clk up to two and a half periods after it is set
MUX_STOP = MUX_START + 16 * MUX_CYCLES * PERIOD + PERIOD / 2
PHASE_START = 500e-12
SQUARING = 6.0
WINDOW_BALANCE = 6e-12

PHASE_BUFFER = """.subckt bench_phase_buffer a y vdd vss
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
"""


def gray(index):
    return index ^ (index >> 1)


def code_changes():
    return [MUX_START + index * MUX_CYCLES * PERIOD for index in range(16)]


def phase_source(index):
    # sines squared by a tanh: no breakpoints, and 50 % duty cycle at the buffer
    omega = 2 * np.pi / PERIOD
    rise = PHASE_START + index * PERIOD / 16
    return (f"Bp{index} p{index}_src 0 V = {{vdd}} / 2 * (1 + tanh({SQUARING:g} * "
            f"sin({omega:.6e} * (time - {rise:.5e}))))\n"
            f"Xbp{index} p{index}_src p{index} vbench 0 bench_phase_buffer\n")


def code_source(bit):
    changes = [(time, (gray(index) >> bit) & 1) for index, time in enumerate(code_changes())]
    return level_source(f"g{bit}", f"g{bit}_src", changes[1:]) + f"Rg{bit} g{bit}_src g{bit} 1k\n"


def mux_bench(corner):
    deck = [f"letnull_clkgen behind the phase mux {corner}", header(corner).rstrip(),
            f".include {NETLISTS / 'letnull_phasemux.spice'}",
            f".include {NETLISTS / 'letnull_clkgen.spice'}", PHASE_BUFFER.rstrip(),
            "Vbench vbench 0 {vdd}", "Vmux vmux 0 {vdd}", "Vgen vgen 0 {vdd}",
            "Rsync sync vbench 1k", "Rslip slip 0 1k"]
    deck += [phase_source(index).rstrip() for index in range(16)]
    deck += [code_source(bit).rstrip() for bit in range(4)]
    phases = " ".join(f"p{index}" for index in range(16))
    deck.append(f"Xmux {phases} g3 g2 g1 g0 clk vmux 0 letnull_phasemux")
    deck.append("Cw_clk clk 0 3f")
    deck.append("Xgen clk sync slip int_a rst_a smp_a int_b rst_b smp_b div vgen 0 letnull_clkgen")
    deck += ["Cload_int_a int_a 0 16f", "Cload_int_b int_b 0 16f",
             "Cload_rst_a rst_a 0 12f", "Cload_rst_b rst_b 0 12f",
             "Cload_smp_a smp_a 0 45f", "Cload_smp_b smp_b 0 45f", "Cload_div div 0 25f"]
    return "\n".join(deck) + "\n"


def code_windows(time, int_a, int_b, vdd):
    """Window of each half for each code: two successive windows alike within 2 ps, the last
    such pair among those that close between one and four and a half periods after the change.
    The step to a new code lengthens or cuts the window it falls in."""
    widths = {"a": [], "b": []}
    for change in code_changes():
        begin, end = change + PERIOD, change + (MUX_CYCLES + 1.5) * PERIOD
        for half, wave in (("a", int_a), ("b", int_b)):
            rise, fall = crossings(time, wave, vdd / 2, True), crossings(time, wave, vdd / 2, False)
            closing = [edge for edge in fall[(fall >= begin) & (fall < end)] if np.any(rise < edge)]
            found = [edge - rise[rise < edge][-1] for edge in closing]
            settled = [(first + second) / 2 for first, second in zip(found, found[1:])
                       if abs(first - second) < 2e-12]
            if not settled:
                raise ValueError(f"no settled window of half {half} after the code change at {change}")
            widths[half].append(settled[-1])
    return {half: np.array(values) for half, values in widths.items()}


def mux_run(tmp_path_factory, corner):
    folder = tmp_path_factory.mktemp(f"mux_{corner}")
    deck = mux_bench(corner) + control(MUX_STOP, "mux.txt", ["v(clk)", "v(int_a)", "v(int_b)"])
    return finish_run(start_run(deck, folder, "mux"), folder, "mux", "mux.txt", MUX_STOP)


@pytest.fixture(scope="module")
def mux_runs(tmp_path_factory):
    return Runs(lambda corner: mux_run(tmp_path_factory, corner))


def test_code_windows_known_signal():
    time = np.arange(0, MUX_STOP + 4 * PERIOD, 1e-12)
    phase = (time - 100e-12) % PERIOD
    int_a = np.where(phase < 570e-12, 1.8, 0.0)
    int_b = np.where((phase >= UI + 40e-12) & (phase < UI + 600e-12), 1.8, 0.0)
    # a code step in one window of each code lengthens it by 78 ps
    for change in code_changes():
        end = 670e-12 + np.ceil((change + 2 * PERIOD - 670e-12) / PERIOD) * PERIOD
        int_a = np.where((time >= end - 1e-12) & (time < end + 78e-12), 1.8, int_a)
    widths = code_windows(time, int_a, int_b, 1.8)
    assert np.allclose(widths["a"], 570e-12, atol=2e-12)
    assert np.allclose(widths["b"], 560e-12, atol=2e-12)
    with pytest.raises(ValueError):
        code_windows(time, int_a, 0 * int_b, 1.8)


# each corner's run is a test group of its own, so that parallel workers share them
@pytest.mark.parametrize("corner", [pytest.param(corner, marks=pytest.mark.xdist_group(f"clkgen_mux_{corner}"))
                                    for corner in MUX_CORNERS])
def test_windows_alike_behind_mux(mux_runs, corner):
    waves = mux_runs[corner]
    vdd = corners()[corner]["vdd"]
    widths = code_windows(waves["time"], waves["v(int_a)"], waves["v(int_b)"], vdd)
    difference = widths["a"] - widths["b"]
    assert abs(difference.mean()) < WINDOW_BALANCE, difference
    for half in "ab":
        assert widths[half].min() > 545e-12 and widths[half].max() < 605e-12, (half, widths[half])

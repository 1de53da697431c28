import contextlib
import io
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import phasemux_post as post  # noqa: E402

PERIOD = 1250.0
SUPPLY = 1.8
HOLD = 8100.0
START = 12000.0
CODES = list(range(16)) + [0] + list(range(15, 0, -1)) + [0]
NOMINAL = [PERIOD / 16] * 16


# SYNTHETIC WAVEFORMS
def trapezoids(grid, rises, falls, edge=40.0):
    """Rail-to-rail pulses with linear edges, low outside them."""
    points_t = [grid[0]]
    points_v = [0.0]
    for rise, fall in zip(rises, falls):
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [0.0, SUPPLY, SUPPLY, 0.0]
    points_t.append(max(grid[-1], points_t[-1]) + 1.0)
    points_v.append(0.0)
    return np.interp(grid, points_t, points_v)


def stepped_rises(codes, steps, delay, stop, lag_cycles=3):
    """Rising edges of a clock that takes each code's phase a few cycles after it is set."""
    offsets = [delay + sum(steps[:k]) for k in range(16)]
    changes = [START + i * HOLD for i in range(1, len(codes))]
    rises = []
    edge = 1000.0 + offsets[codes[0]]
    phase = offsets[codes[0]]
    while edge < stop + PERIOD:
        rises.append(edge)
        active = sum(1 for change in changes if change + lag_cycles * PERIOD <= edge)
        target = offsets[codes[active]]
        shift = post.wrap(target - phase)
        phase = target
        edge += PERIOD + shift
    return rises


def binary(gray):
    code = 0
    while gray:
        code ^= gray
        gray >>= 1
    return code


def write_selects(path, grid, codes, changes, select_at, skew, lag):
    """Select pairs and tree level inputs with no tree delay, beside the main file.

    lag delays the named select pairs (s0a, s0b, s1 to s3) on every change.

    A step's select moves select_at ps into the window where both of its phases are low,
    which opens 78.125 ps after the earlier phase falls and lasts 546.875 ps.
    """
    phases = []
    for k in range(16):
        rises = np.arange(1000.0 + k * PERIOD / 16, grid[-1] + PERIOD, PERIOD)
        phases.append(trapezoids(grid, rises, rises + PERIOD / 2))
    moves = []
    for index, change in enumerate(changes):
        old, new = codes[index], codes[index + 1]
        earlier = old if new == (old + 1) % 16 else new
        fall = 1000.0 + earlier * PERIOD / 16 + PERIOD / 2
        fall += PERIOD * math.ceil((change + PERIOD - fall) / PERIOD)
        moves.append(fall + PERIOD / 16 + select_at.get(index, 546.875 / 2))
    held = np.zeros(len(grid), dtype=int)
    for move, code in zip(moves, codes[1:]):
        held[grid >= move] = code ^ (code >> 1)
    held[grid < moves[0]] = codes[0] ^ (codes[0] >> 1)
    columns = {}
    for name in post.SELECTS:
        bit = int(name[1])
        delay = lag.get(name, 0.0)
        bits = [((codes[0] ^ (codes[0] >> 1)) >> bit) & 1]
        times, values = [grid[0]], [bits[0] * SUPPLY]
        for move, code in zip(moves, codes[1:]):
            value = ((code ^ (code >> 1)) >> bit) & 1
            if value != bits[-1]:
                times += [move + delay - 10.0, move + delay + 10.0]
                values += [bits[-1] * SUPPLY, value * SUPPLY]
            bits.append(value)
        times.append(grid[-1])
        values.append(values[-1])
        level = np.interp(grid, times, values)
        columns[name] = level
        late = np.array(times) + np.where(np.arange(len(times)) > 0, skew, 0.0)
        complement = np.interp(grid, late, values)
        columns[f"{name}_n"] = SUPPLY - complement
    phase_index = np.array([binary(address) for address in range(16)])
    stack = np.vstack(phases)
    rows = np.arange(len(grid))
    for bit, names in ((1, [f"n0_{i}" for i in range(8)]), (2, [f"m{i}" for i in range(4)]),
                       (3, ["n2_0", "n2_1"])):
        for i, name in enumerate(names):
            address = (i << bit) | (held & ((1 << bit) - 1))
            wave = stack[phase_index[address], rows]
            columns[name] = SUPPLY - wave if bit >= 2 else wave
    names = (["time"] + [f"v(xmux.{name})" for name in post.SELECTS]
             + [f"v(xmux.{name}_n)" for name in post.SELECTS]
             + [f"v(p{k})" for k in range(1, 16)] + [f"v(xmux.n0_{i})" for i in range(8)]
             + [f"v(xmux.m{i})" for i in range(4)] + ["v(xmux.n2_0)", "v(xmux.n2_1)"])
    table = np.column_stack([grid * 1e-12] + [columns[name] for name in post.SELECTS]
                            + [columns[f"{name}_n"] for name in post.SELECTS] + phases[1:]
                            + [columns[name] for name in [f"n0_{i}" for i in range(8)]]
                            + [columns[f"m{i}"] for i in range(4)] + [columns["n2_0"], columns["n2_1"]])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def write_waves(path, steps=NOMINAL, delay=180.0, runt_at=None, drop_div=None,
                drop_clk=None, reverse=False, short_high=None, select_at=None, skew=10.0, lag=None,
                selects_from=None):
    """Main file, and the select file beside it, or a copy of selects_from (the selects follow
    CODES and the select timing only)."""
    stop = START + len(CODES) * HOLD
    grid = np.arange(0.0, stop, 5.0)
    p0_rises = np.arange(1000.0, stop - PERIOD, PERIOD)
    codes = [(16 - code) % 16 if reverse else code for code in CODES]
    clk_rises = stepped_rises(codes, list(steps), delay, stop)
    int_a = trapezoids(grid, [r + 40 for r in clk_rises], [r + 40 + PERIOD / 2 for r in clk_rises])
    kept = [rise for index, rise in enumerate(clk_rises) if index != drop_clk]
    highs = [349.0 if index == short_high else PERIOD / 2 for index in range(len(kept))]
    clk = trapezoids(grid, kept, [rise + high for rise, high in zip(kept, highs)])
    if runt_at is not None:
        clk += 0.8 * np.clip(1 - np.abs(grid - runt_at) / 30.0, 0, None)
    div_rises = [rise + 60 for rise in clk_rises[::4]]
    div_falls = [rise + 2 * PERIOD for rise in div_rises]
    if drop_div is not None:
        del div_rises[drop_div], div_falls[drop_div]
    div = trapezoids(grid, div_rises, div_falls)
    p0 = trapezoids(grid, p0_rises, p0_rises + PERIOD / 2)
    columns = {"p0": p0, "clk": clk, "int_a": int_a, "div": div}
    changes = [START + i * HOLD for i in range(1, len(CODES))]
    for bit in (3, 2, 1, 0):
        levels = [((code ^ (code >> 1)) >> bit) & 1 for code in CODES]
        times, values = [0.0], [levels[0] * SUPPLY]
        for change, before, after in zip(changes, levels, levels[1:]):
            if before != after:
                times += [change, change + 50]
                values += [before * SUPPLY, after * SUPPLY]
        times.append(stop)
        values.append(values[-1])
        columns[f"g{bit}"] = np.interp(grid, times, values)
    names = ["time", "v(p0)", "v(clk)", "v(int_a)", "v(div)",
             "v(g3)", "v(g2)", "v(g1)", "v(g0)", "v(vdd_mux)"]
    table = np.column_stack([grid * 1e-12, p0, clk, int_a, div, columns["g3"], columns["g2"],
                             columns["g1"], columns["g0"], np.full_like(grid, SUPPLY)])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    select = Path(path).parent / "phasemux_select.txt"
    if selects_from:
        shutil.copy(selects_from, select)
    else:
        write_selects(select, grid, CODES, changes, select_at or {}, skew, lag or {})
    return clk_rises


def parse(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def figures(path):
    """The script's main, run in this process, because a new interpreter for each case costs more
    than the case."""
    out, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(errors):
        code = post.main([str(path)])
    return code, parse(out.getvalue()), errors.getvalue()


def figures_from_command(path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "phasemux_post.py"), str(path)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, parse(result.stdout), result.stderr


def nominal_selects(nominal):
    return nominal[0].parent / "phasemux_select.txt"


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    """Nominal steps, written once. Cases that garble them work on a copy."""
    folder = tmp_path_factory.mktemp("nominal")
    rises = write_waves(folder / "phasemux.txt")
    return folder / "phasemux.txt", rises


def copy_of(nominal, folder):
    path, _ = nominal
    for name in (path.name, "phasemux_select.txt"):
        shutil.copy(path.parent / name, folder / name)
    return folder / path.name


# MEASUREMENT ON KNOWN WAVEFORMS
def test_clean_nominal_steps(nominal):
    code, values, errors = figures_from_command(nominal[0])
    assert code == 0, errors
    assert values["step_min_ps"] == pytest.approx(78.125, abs=0.5)
    assert values["step_max_ps"] == pytest.approx(78.125, abs=0.5)
    assert values["glitches"] == 0
    assert values["clk_delay_min_ps"] == pytest.approx(180, abs=1)
    assert values["clk_delay_max_ps"] == pytest.approx(180, abs=1)
    assert values["clk_duty_min_pct"] == pytest.approx(50, abs=0.5)
    assert values["select_margin_ps"] == pytest.approx(546.875 / 2 - 10, abs=1)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_steps_either_order(tmp_path, nominal, order):
    steps = [78.125] * 16
    steps[2] -= 30.0
    steps[11] += 30.0
    steps = steps[::order]
    path = tmp_path / "phasemux.txt"
    write_waves(path, steps=steps, selects_from=nominal_selects(nominal))
    code, values, errors = figures(path)
    assert code == 0, errors
    assert values["step_min_ps"] == pytest.approx(48.125, abs=0.5)
    assert values["step_max_ps"] == pytest.approx(108.125, abs=0.5)
    assert values["glitches"] == 0


def test_step_sign(tmp_path, nominal):
    path = tmp_path / "phasemux.txt"
    write_waves(path, reverse=True, selects_from=nominal_selects(nominal))
    code, values, errors = figures(path)
    assert code == 0, errors
    assert values["step_max_ps"] == pytest.approx(-78.125, abs=0.5)


def test_runt_counted(tmp_path, nominal):
    path = tmp_path / "phasemux.txt"
    write_waves(path, runt_at=nominal[1][100] + 900.0, selects_from=nominal_selects(nominal))
    code, values, errors = figures(path)
    assert code == 0, errors
    assert values["glitches"] == 1


# a cut pulse also leaves a long low after it, and a missing clk edge a long low across it
@pytest.mark.parametrize("fault, expected", [
    ({"short_high": 120}, 2),
    ({"drop_div": 40}, 1),
    ({"drop_clk": 145}, 2),
])
def test_broken_clock_counted(tmp_path, nominal, fault, expected):
    path = tmp_path / "phasemux.txt"
    write_waves(path, **fault, selects_from=nominal_selects(nominal))
    code, values, errors = figures(path)
    assert code == 0, errors
    assert values["glitches"] == expected


# the complement select moves 10 ps after the true one, so a late margin is 10 ps less
@pytest.mark.parametrize("select_at", [
    {3: 60.0, 20: 546.875 - 100.0},
    {3: 546.875 - 70.0, 20: 90.0},
])
def test_select_margin_worst_either_order(tmp_path, select_at):
    path = tmp_path / "phasemux.txt"
    write_waves(path, select_at=select_at)
    code, values, errors = figures(path)
    assert code == 0, errors
    assert values["select_margin_ps"] == pytest.approx(60.0, abs=1)


@pytest.mark.parametrize("select_at", [{10: -30.0}, {25: 546.875 + 20.0}])
def test_select_outside_window_negative(tmp_path, select_at):
    path = tmp_path / "phasemux.txt"
    write_waves(path, select_at=select_at)
    code, values, errors = figures(path)
    assert code == 0, errors
    assert values["select_margin_ps"] == pytest.approx(-30.0, abs=1)


# each level 0 pair is measured on its own select: lag one and only its steps lose margin
@pytest.mark.parametrize("name", ["s0a", "s0b"])
def test_select_margin_level_zero_pairs(tmp_path, name):
    path = tmp_path / "phasemux.txt"
    write_waves(path, lag={name: 200.0})
    code, values, errors = figures(path)
    assert code == 0, errors
    assert values["select_margin_ps"] == pytest.approx(546.875 / 2 - 210.0, abs=1)


def test_select_name_by_pair():
    assert [post.select_name(0, code) for code in (0, 1, 2, 3, 12, 13, 14, 15)] == [
        "s0a", "s0a", "s0b", "s0b", "s0a", "s0a", "s0b", "s0b"]
    assert [post.select_name(bit, 5) for bit in (1, 2, 3)] == ["s1", "s2", "s3"]


@pytest.mark.parametrize("inverted", [False, True])
def test_select_margin_known_window(inverted):
    time = np.arange(0.0, 2000.0, 1.0)
    first = trapezoids(time, [-1000.0, 1000.0], [300.0, 1625.0])
    second = trapezoids(time, [-1000.0, 800.0], [0.0, 1425.0])
    select = trapezoids(time, [350.0], [5000.0], edge=20.0)
    complement = SUPPLY - trapezoids(time, [370.0], [5000.0], edge=20.0)
    if inverted:
        first, second = SUPPLY - first, SUPPLY - second
    inputs = (first, second)
    margin = post.select_margin(time, (select, complement), inputs, inverted, SUPPLY, 100.0, 1500.0)
    assert margin == pytest.approx(50.0, abs=0.5)
    late = trapezoids(time, [760.0], [5000.0], edge=20.0)
    margin = post.select_margin(time, (late, SUPPLY - late), inputs, inverted, SUPPLY, 100.0, 1500.0)
    assert margin == pytest.approx(40.0, abs=0.5)


def test_select_that_never_moves_fails():
    time = np.arange(0.0, 2000.0, 1.0)
    still = np.zeros_like(time)
    phase = trapezoids(time, [1000.0], [1625.0])
    with pytest.raises(post.BenchError):
        post.select_margin(time, (still, still + SUPPLY), (phase, phase), False, SUPPLY, 0.0, 2000.0)


def test_edge_errors_order():
    clean = [1250.0 * n for n in range(10)]
    assert post.edge_errors(clean, 1250.0) == 0
    assert post.edge_errors(clean[:4] + clean[5:], 1250.0) == 1
    assert post.edge_errors(sorted(clean + [3000.0]), 1250.0) == 1


# BAD INPUT
def test_missing_file_fails(tmp_path):
    code, values, _ = figures_from_command(tmp_path / "absent.txt")
    assert code != 0
    assert not values


def test_garbled_file_fails(tmp_path, nominal):
    path = copy_of(nominal, tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, values, _ = figures(path)
    assert code != 0
    assert not values


def test_truncated_row_fails(tmp_path, nominal):
    path = copy_of(nominal, tmp_path)
    lines = path.read_text().splitlines()
    lines[700] = " ".join(lines[700].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    code, values, _ = figures(path)
    assert code != 0


def test_missing_column_fails(tmp_path, nominal):
    path = copy_of(nominal, tmp_path)
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(div)", "v(dvi)")
    path.write_text("\n".join(lines) + "\n")
    code, values, _ = figures(path)
    assert code != 0


def test_missing_select_file_fails(tmp_path, nominal):
    path = copy_of(nominal, tmp_path)
    (tmp_path / "phasemux_select.txt").unlink()
    code, values, _ = figures(path)
    assert code != 0
    assert not values


def test_garbled_select_file_fails(tmp_path, nominal):
    path = copy_of(nominal, tmp_path)
    select = tmp_path / "phasemux_select.txt"
    lines = select.read_text().splitlines()
    lines[900] = lines[900].replace("e", "#", 2)
    select.write_text("\n".join(lines) + "\n")
    code, values, _ = figures(path)
    assert code != 0
    assert not values


def test_select_file_of_other_run_fails(tmp_path, nominal):
    path = copy_of(nominal, tmp_path)
    select = tmp_path / "phasemux_select.txt"
    lines = select.read_text().splitlines()
    select.write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    code, values, _ = figures(path)
    assert code != 0


def test_short_run_fails(tmp_path, nominal):
    path = copy_of(nominal, tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    code, values, _ = figures(path)
    assert code != 0


# MUX ON TRANSISTORS
def gate_widths(netlist):
    """Total device width on each gate node of the mux, in um."""
    widths = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM"):
            continue
        width = next(float(field[2:]) for field in fields if field.startswith("w="))
        widths[fields[2]] = widths.get(fields[2], 0.0) + width
    return widths


# q3 reaches the latches through two small gates; at ss 1.71 V -40 C, 8.5 um of gate on it put
# s0a 2 ps outside its window, and 4.1 um left 104 ps
def test_q3_carries_little():
    widths = gate_widths(ROOT / "netlists" / "letnull_phasemux.spice")
    assert len(widths) > 40
    assert 1.0 < widths["q3"] <= 6.0
    assert widths.get("hck", 0) > 0 and widths.get("jck", 0) > 0


def mux_deck(header, netlist, waves):
    """Code 15, 0, 15: the wrap in both directions, mux alone with a clock load, phases and
    solver as in the phasemux bench."""
    lines = ["phase mux wrap", f".include {header}", f".include {netlist}",
             "Vmux vdd_mux 0 {vdd}", "Vbuf vdd_buf 0 {vdd}",
             ".subckt bench_buffer in out vdd vss",
             "XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
             "XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
             "XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             ".ends"]
    for k in range(16):
        centre = (1025 + k * 78.125) * 1e-12
        lines.append(f"Bp{k} src{k} 0 V = {{vdd}} / 2 * (1 + tanh(11 * sin({2 * math.pi / 1250e-12:.6e} * (time - {centre:.6e}))))")
        lines.append(f"Xbp{k} src{k} p{k} vdd_buf 0 bench_buffer")
    lines.append("Vg3 gsrc3 0 PWL(0 {vdd} 9.3n {vdd} 9.35n 0 18.7n 0 18.75n {vdd})")
    lines.append("Xbg3 gsrc3 g3 vdd_buf 0 bench_buffer")
    for bit in (2, 1, 0):
        lines.append(f"Vg{bit} g{bit} 0 0")
    ports = " ".join(f"p{k}" for k in range(16))
    lines.append(f"Xmux {ports} g3 g2 g1 g0 clk vdd_mux 0 letnull_phasemux")
    lines.append("Cl_clk clk 0 12f")
    lines += [".options klu bypass=1", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", "tran 20p 28n 0 15p",
              f"wrdata {waves} v(p0) v(clk) v(g3) v(vdd_mux)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_mux_wrap_on_transistors(tmp_path):
    import corner
    header = tmp_path / "tt.spice"
    header.write_text(corner.header("tt"))
    waves = tmp_path / "wrap.txt"
    deck = tmp_path / "wrap.sp"
    deck.write_text(mux_deck(header, ROOT / "netlists" / "letnull_phasemux.spice", waves))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:]
    text = waves.read_text().splitlines()
    names = text[0].split()
    table = np.array([[float(field) for field in line.split()] for line in text[1:]])
    time = table[:, 0] * 1e12
    column = {name: table[:, index] for index, name in enumerate(names)}
    supply = float(np.median(column["v(vdd_mux)"]))
    clk_edges, clk_runts = post.edges(time[time > 5000], column["v(clk)"][time > 5000], supply)
    assert clk_runts == 0
    clk_rises = [t for t, sense in clk_edges if sense > 0]
    assert post.edge_errors(clk_rises, PERIOD) == 0
    p0_rises = [t for t, sense in post.edges(time, column["v(p0)"], supply)[0] if sense > 0]
    phase_15 = post.settled_phase(clk_rises, p0_rises, 5000, 9300, "clk")
    phase_0 = post.settled_phase(clk_rises, p0_rises, 9300, 18700, "clk")
    phase_back = post.settled_phase(clk_rises, p0_rises, 18700, 28000, "clk")
    assert 40 <= post.wrap(phase_0 - phase_15) <= 120
    assert 40 <= post.wrap(phase_0 - phase_back) <= 120


def test_time_order(tmp_path, nominal):
    path = copy_of(nominal, tmp_path)
    lines = path.read_text().splitlines()
    repeated = lines[:800] + [lines[800]] + lines[800:]
    path.write_text("\n".join(repeated) + "\n")
    code, values, errors = figures(path)
    assert code == 0, errors
    assert values["glitches"] == 0
    lines[800], lines[801] = lines[801], lines[800]
    path.write_text("\n".join(lines) + "\n")
    code, values, _ = figures(path)
    assert code != 0

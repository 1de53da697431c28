import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from corner import header  # noqa: E402

UI = 625e-12
PERIOD = 2 * UI
EDGE = 180e-12                # data ramp, about 145 ps from 10 to 90 %
CLOCK_EDGE = 50e-12
CLOCK_LEAD = 87e-12           # bench buffer delay at ss_hot, so windows sit centred on the bits
WINDOW_MARGIN = 25e-12        # int opens 25 ps into its bit and closes 25 ps before its end
HOLD = 150e-12
PRECHARGE = 475e-12
SAMPLE_DELAY = 40e-12         # sampling instant after int falls through vdd/2
START = 2e-9
CASE = ROOT / "tests" / "cases" / "integrator" / "histories.toml"


def load_case(path=CASE):
    with open(path, "rb") as handle:
        case = tomllib.load(handle)
    for key in ("corner", "preamble", "histories", "equalised", "bias_resistor", "sampler_load"):
        if key not in case:
            raise KeyError(f"{key} missing from {path}")
    return case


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


# BENCH

def stream_from_own(own):
    """Line bits for half A's own bits, each bit of half B equal to the next own bit."""
    stream = []
    for index, bit in enumerate(own):
        stream.append(bit)
        stream.append(own[index + 1] if index + 1 < len(own) else bit)
    return stream


def data_pwl(stream, shift=0.0):
    points = [(0.0, stream[0])]
    for index in range(1, len(stream)):
        if stream[index] != stream[index - 1]:
            edge = START + index * UI + shift
            points.append((edge - EDGE / 2, stream[index - 1]))
            points.append((edge + EDGE / 2, stream[index]))
    return points


def pulse_pwl(intervals, lead=CLOCK_LEAD):
    points = [(0.0, 0)]
    for rise, fall in intervals:
        points += [(rise - lead, 0), (rise - lead + CLOCK_EDGE, 1),
                   (fall - lead, 1), (fall - lead + CLOCK_EDGE, 0)]
    return points


def pwl_text(points):
    """PWL pairs with logic levels written as 0 and vdd."""
    return " ".join(f"{t * 1e12:.1f}p {'{vdd}' if level else '0'}" for t, level in points)


def half_timing(count, offset):
    """int and rst intervals of one half, offset by 0 (half A) or one UI (half B)."""
    integrate, precharge = [], []
    for index in range(-1, count):
        bit_start = START + offset + index * PERIOD
        fall = bit_start + UI - WINDOW_MARGIN
        if index >= 0:
            integrate.append((bit_start + WINDOW_MARGIN, fall))
        precharge.append((fall + HOLD, fall + HOLD + PRECHARGE))
    return integrate, precharge


def build_deck(corner_header, own, equalise_from, bias_resistor, sampler_load, data_shift=0.0,
               stop_extra=0.6e-9):
    netlists = ROOT / "netlists"
    stream = stream_from_own(own)
    count = len(own)
    stop = START + count * PERIOD + stop_extra
    lines = [
        "* integrator with receiver input, both halves",
        f".include {corner_header}",
        f".include {netlists / 'letnull_rxin.spice'}",
        f".include {netlists / 'letnull_integrator.spice'}",
        "",
        ".subckt bench_buffer a y vdd vss",
        "XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        "XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        "XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ".ends",
        "",
        "Vdd vdd 0 {vdd}",
        "Vdda vdda 0 {vdd}",
        "Vddb vddb 0 {vdd}",
        "Vddbias vddbias 0 {vdd}",
        "",
        "* DATA, DRIVER AND TRACE STAND-IN",
        f"Vdata src 0 pwl({pwl_text(data_pwl(stream, data_shift))})",
        "Rdrive src pad 75",
        "Ctrace pad 0 300f",
        "",
        "* REFERENCE AND BIAS",
        "Rref1 vdd ref 20k",
        "Rref2 ref 0 20k",
        f"Rbiasa vddbias ibiasa {bias_resistor}",
        f"Rbiasb vddbias ibiasb {bias_resistor}",
        "",
        "XRX pad ref in vdd 0 letnull_rxin",
    ]
    for half, offset in (("a", 0.0), ("b", UI)):
        integrate, precharge = half_timing(count, offset)
        equalise = [(START + offset + equalise_from * PERIOD - 300e-12, stop + 1e-9)] \
            if equalise_from is not None else []
        lines += [
            "",
            f"* HALF {half.upper()}",
            f"Vint{half} int{half}_src 0 pwl({pwl_text(pulse_pwl(integrate))})",
            f"Vrst{half} rst{half}_src 0 pwl({pwl_text(pulse_pwl(precharge))})",
            f"Vequ{half} equ{half}_src 0 pwl({pwl_text(pulse_pwl(equalise))})",
            f"XBI{half} int{half}_src int{half} vdd 0 bench_buffer",
            f"XBR{half} rst{half}_src rst{half} vdd 0 bench_buffer",
            f"XBE{half} equ{half}_src equ{half} vdd 0 bench_buffer",
            f"XI{half} in ref int{half} rst{half} equ{half} outp{half} outn{half} ibias{half} "
            f"vdd{half} 0 letnull_integrator",
            f"Csamp_p{half} outp{half} 0 {sampler_load}",
            f"Csamp_n{half} outn{half} 0 {sampler_load}",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran 2p {stop * 1e9:.3f}n 0 4p",
        "wrdata bench.dat v(outpa) v(outna) v(inta) v(rsta) v(outpb) v(outnb) v(intb) "
        "v(pad) v(in) v(ref) i(vdda) i(vddbias)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


COLUMNS = ["v(outpa)", "v(outna)", "v(inta)", "v(rsta)", "v(outpb)", "v(outnb)", "v(intb)",
           "v(pad)", "v(in)", "v(ref)", "i(vdda)", "i(vddbias)"]


def run_bench(folder, corner, own, equalise_from, bias_resistor, sampler_load, data_shift=0.0,
              timeout=600):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner_header = folder / f"{corner}.spice"
    corner_header.write_text(header(corner))
    deck = build_deck(corner_header, own, equalise_from, bias_resistor, sampler_load, data_shift)
    (folder / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed ({result.returncode}), see {folder / 'bench.log'}")
    return read_wrdata(folder / "bench.dat", COLUMNS)


def corner_vdd(corner):
    for line in header(corner).splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=")[1])
    raise ValueError(f"no vdd in the {corner} header")


def history_levels(waves, own, vdd, first=2):
    """Half A's level for each own bit with its (n-2, n-1, n, n+1) history."""
    time = waves["time"]
    instants, differential, common = window_levels(time, waves["v(outpa)"], waves["v(outna)"],
                                                   waves["v(inta)"], vdd)
    if len(instants) < len(own):
        raise ValueError(f"{len(instants)} windows for {len(own)} own bits")
    levels = {}
    for index in range(first, len(own) - 1):
        key = tuple(own[index - 2:index + 2])
        levels.setdefault(key, []).append((differential[index], common[index]))
    return instants, differential, common, levels


def window_centring(waves, vdd, count):
    """Offset of each half-A window centre from its bit centre at the receiver output."""
    time = waves["time"]
    rises = crossings(time, waves["v(inta)"], vdd / 2, rising=True)[:count]
    falls = crossings(time, waves["v(inta)"], vdd / 2, rising=False)[:count]
    lag = data_lag(waves, vdd)
    centres = START + np.arange(count) * PERIOD + UI / 2 + lag
    return (rises + falls) / 2 - centres


def data_lag(waves, vdd):
    """Mean delay from the data source's edge to the receiver output crossing ref."""
    time = waves["time"]
    signal = waves["v(in)"] - waves["v(ref)"]
    edges = np.sort(np.concatenate([crossings(time, signal, 0.0, True),
                                    crossings(time, signal, 0.0, False)]))
    offsets = (edges - START) / UI
    nearest = np.round(offsets)
    return float(np.mean((offsets - nearest) * UI))


# MEASUREMENT CHECKS ON KNOWN SIGNALS

def clock_wave(time, intervals, vdd=1.8, edge=20e-12):
    """Clock high over each (rise, fall), with linear edges centred on the given instants."""
    points_t, points_v = [time[0]], [0.0]
    for rise, fall in intervals:
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [0.0, vdd, vdd, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def test_window_levels_known_signal():
    time = np.linspace(0, 10e-9, 20001)
    falls = np.array([1.0e-9, 3.5e-9, 6.0e-9, 8.5e-9])
    clock = clock_wave(time, [(fall - 0.6e-9, fall) for fall in falls])
    expected = np.array([0.20, -0.15, 0.05, -0.30])
    differential = np.interp(time, falls + SAMPLE_DELAY, expected)
    outp, outn = 1.5 + differential / 2, 1.5 - differential / 2
    instants, measured, common = window_levels(time, outp, outn, clock, 1.8)
    assert np.allclose(instants, falls + SAMPLE_DELAY, atol=1e-14)
    assert np.allclose(measured, expected, atol=1e-6)
    assert np.allclose(common, 1.5, atol=1e-9)
    # a swapped output pair flips every sign
    _, swapped, _ = window_levels(time, outn, outp, clock, 1.8)
    assert np.allclose(swapped, -expected, atol=1e-6)


def test_window_levels_ignores_rising_edges():
    time = np.linspace(0, 4e-9, 4001)
    clock = clock_wave(time, [(1e-9, 2e-9)])
    ramp = np.interp(time, [0, 1e-9 + SAMPLE_DELAY, 2e-9 + SAMPLE_DELAY, 4e-9],
                     [0.0, 0.1, 0.4, 0.4])
    _, differential, _ = window_levels(time, 1.8 + ramp, 1.8 + 0 * ramp, clock, 1.8)
    assert differential.size == 1
    assert differential[0] == pytest.approx(0.4, abs=1e-6)


def test_history_levels_known_signal():
    own = [1, 0, 0, 0, 0, 1, 1, 1, 1, 0]
    time = np.linspace(0, START + (len(own) + 1) * PERIOD, 40001)
    falls = START + np.arange(len(own)) * PERIOD + UI - WINDOW_MARGIN
    clock = clock_wave(time, [(fall - 575e-12, fall) for fall in falls])
    value = np.array([0.25 if bit else -0.2 for bit in own])
    value[4] *= 2.0
    differential = np.interp(time, falls + SAMPLE_DELAY, value)
    waves = {"time": time, "v(outpa)": 1.6 + differential / 2,
             "v(outna)": 1.6 - differential / 2, "v(inta)": clock}
    _, _, _, levels = history_levels(waves, own, 1.8)
    assert levels[(0, 0, 0, 0)][0][0] == pytest.approx(-0.2, abs=1e-4)
    assert levels[(0, 0, 0, 1)][0][0] == pytest.approx(-0.4, abs=1e-4)
    assert levels[(1, 1, 1, 1)][0][0] == pytest.approx(0.25, abs=1e-4)
    assert levels[(1, 1, 1, 0)][0][0] == pytest.approx(0.25, abs=1e-4)
    assert levels[(0, 0, 0, 0)][0][1] == pytest.approx(1.6, abs=1e-9)


@pytest.mark.parametrize("error", [12e-12, -7e-12])
def test_window_centring_known_signal(error):
    count, lag = 4, 15e-12
    time = np.linspace(0, START + (count + 1) * PERIOD, 80001)
    stream = [1, 0, 0, 1, 1, 0, 1, 0, 0, 1]
    points_t, points_v = [time[0]], [0.3]
    for index in range(1, len(stream)):
        if stream[index] != stream[index - 1]:
            edge = START + index * UI + lag
            points_t += [edge - 1e-12, edge + 1e-12]
            points_v += [0.6 * stream[index - 1] - 0.3, 0.6 * stream[index] - 0.3]
    points_t.append(time[-1])
    points_v.append(0.6 * stream[-1] - 0.3)
    data = np.interp(time, points_t, points_v)
    windows = [(START + index * PERIOD + WINDOW_MARGIN + lag + error,
                START + index * PERIOD + UI - WINDOW_MARGIN + lag + error) for index in range(count)]
    waves = {"time": time, "v(in)": 0.9 + data, "v(ref)": 0.9 + 0 * time,
             "v(inta)": clock_wave(time, windows)}
    assert data_lag(waves, 1.8) == pytest.approx(lag, abs=0.2e-12)
    assert np.allclose(window_centring(waves, 1.8, count), error, atol=0.5e-12)


def test_measurement_rejects_missing_and_garbled_output(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.dat", ["v(a)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n" + "".join(f"{i}e-12 0.1\n" for i in range(20)) + "3e-11\n")
    with pytest.raises(ValueError):
        read_wrdata(garbled, ["v(a)"])
    wrong = tmp_path / "wrong.dat"
    wrong.write_text("time v(b)\n" + "".join(f"{i}e-12 0.1\n" for i in range(20)))
    with pytest.raises(ValueError):
        read_wrdata(wrong, ["v(a)"])
    nan = tmp_path / "nan.dat"
    nan.write_text("time v(a)\n" + "".join(f"{i}e-12 nan\n" for i in range(20)))
    with pytest.raises(ValueError):
        read_wrdata(nan, ["v(a)"])
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        window_levels(time, time * 0, time * 0, time * 0, 1.8)
    with pytest.raises(ValueError):
        sample_at(time, time, [2e-9])


# SS_HOT RUN

@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    case = load_case()
    checked = case["preamble"] + case["histories"]
    own = checked + case["equalised"]
    folder = tmp_path_factory.mktemp("integrator")
    waves = run_bench(folder, case["corner"], own, len(checked), case["bias_resistor"],
                      case["sampler_load"])
    vdd = corner_vdd(case["corner"])
    # the first equalised bit stands as the later neighbour of the last checked bit
    _, _, common, levels = history_levels(waves, checked + own[len(checked):len(checked) + 1], vdd)
    return case, own, waves, vdd, common, levels


def test_case_is_ss_hot():
    assert load_case()["corner"] == "ss_hot"


def test_windows_centred_on_bits(case_run):
    case, own, waves, vdd, _, _ = case_run
    offsets = window_centring(waves, vdd, len(own))
    assert np.all(np.abs(offsets) < case["limits"]["centring_max"]), offsets


def test_levels_sign_and_size(case_run):
    case, _, _, vdd, common, levels = case_run
    limits = case["limits"]
    assert len(levels) == 16
    for key, values in levels.items():
        for differential, _ in values:
            assert (differential > 0) == (key[2] == 1), (key, differential)
    assert levels[(1, 1, 1, 1)][0][0] >= limits["full_level_min"]
    assert -levels[(0, 0, 0, 0)][0][0] >= limits["full_level_min"]
    assert vdd - common[2:].min() <= limits["common_drop_max"]


def test_previous_bits_leave_no_memory(case_run):
    case, _, _, _, _, levels = case_run
    one = levels[(1, 1, 1, 1)][0][0]
    zero = levels[(0, 0, 0, 0)][0][0]
    full = (one - zero) / 2
    # full bits only: bit n+1 equals bit n, and bit n-1 of half B equals bit n by construction
    for key, values in levels.items():
        if key[2] != key[3]:
            continue
        reference = one if key[2] else zero
        for differential, _ in values:
            assert abs(differential - reference) <= case["limits"]["memory_max"] * full, \
                (key, differential, reference)


def test_equalised_outputs(case_run):
    case, own, waves, vdd, _, _ = case_run
    _, differential, _ = window_levels(waves["time"], waves["v(outpa)"], waves["v(outna)"],
                                       waves["v(inta)"], vdd)
    # the first window after equ rises is skipped
    start = len(case["preamble"]) + len(case["histories"]) + 1
    equalised = differential[start:len(own)]
    assert equalised.size == len(case["equalised"]) - 1
    assert np.all(np.abs(equalised) <= case["limits"]["equalised_max"]), equalised

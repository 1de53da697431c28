import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import integrator_char as ic  # noqa: E402

CASE = ROOT / "tests" / "cases" / "integrator" / "handover.toml"
CORNERS = ["tt", "ss_hot", "ff_cold"]


def load_case(path=CASE):
    with open(path, "rb") as handle:
        case = tomllib.load(handle)
    for key in ("source_ohms", "trace_load", "ref_top", "ref_bottom", "ref_filter",
                "bias_current", "bias_resistor", "sampler_load", "sampler_clock_load", "divider_load",
                "offset_steps", "data_trim", "clock", "limits"):
        if key not in case:
            raise KeyError(f"{key} missing from {path}")
    return case


# KNOWN SIGNALS

def clock_wave(time, intervals, vdd=1.8, edge=20e-12):
    """Clock high over each (rise, fall), with linear edges centred on the given instants."""
    points_t, points_v = [time[0]], [0.0]
    for rise, fall in intervals:
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [0.0, vdd, vdd, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def windows_of(count, offset):
    return [(ic.START + offset + index * ic.PERIOD + ic.WINDOW_MARGIN,
             ic.START + offset + index * ic.PERIOD + ic.UI - ic.WINDOW_MARGIN)
            for index in range(count)]


def two_half_waves(levels_a, levels_b):
    """Both halves' outputs stepping to the given levels at each sampling instant."""
    count = max(len(levels_a), len(levels_b))
    time = np.linspace(0, ic.START + (2 * count + 2) * ic.UI, 60001)
    waves = {"time": time}
    for half, offset, levels in (("a", 0.0, levels_a), ("b", ic.UI, levels_b)):
        windows = windows_of(len(levels), offset)
        instants = np.array([fall for _, fall in windows]) + ic.SAMPLE_DELAY
        differential = np.interp(time, instants, levels)
        waves[f"v(int{half})"] = clock_wave(time, windows)
        waves[f"v(outp{half})"] = 1.6 + differential / 2
        waves[f"v(outn{half})"] = 1.6 - differential / 2
    return waves


# MEASUREMENT CHECKS

def test_window_levels_known_signal():
    time = np.linspace(0, 10e-9, 20001)
    falls = np.array([1.0e-9, 3.5e-9, 6.0e-9, 8.5e-9])
    clock = clock_wave(time, [(fall - 0.6e-9, fall) for fall in falls])
    expected = np.array([0.20, -0.15, 0.05, -0.30])
    differential = np.interp(time, falls + ic.SAMPLE_DELAY, expected)
    outp, outn = 1.5 + differential / 2, 1.5 - differential / 2
    instants, measured, common = ic.window_levels(time, outp, outn, clock, 1.8)
    assert np.allclose(instants, falls + ic.SAMPLE_DELAY, atol=1e-14)
    assert np.allclose(measured, expected, atol=1e-6)
    assert np.allclose(common, 1.5, atol=1e-9)
    _, swapped, _ = ic.window_levels(time, outn, outp, clock, 1.8)
    assert np.allclose(swapped, -expected, atol=1e-6)


def test_line_levels_map_windows_to_bits():
    waves = two_half_waves([0.25, -0.20, 0.10], [-0.15, 0.30, -0.05])
    levels = ic.line_levels(waves, 1.8, 6)
    assert sorted(levels) == [0, 1, 2, 3, 4, 5]
    assert [levels[index][0] for index in range(6)] == ["a", "b", "a", "b", "a", "b"]
    assert [round(levels[index][1], 4) for index in range(6)] == \
        [0.25, -0.15, -0.20, 0.30, 0.10, -0.05]
    assert levels[2][2] == pytest.approx(1.6, abs=1e-9)


def test_line_levels_reject_a_window_of_the_wrong_half():
    waves = two_half_waves([0.25, -0.20], [-0.15, 0.30])
    # half A's clock moved by one bit closes its windows on odd bits
    waves["v(inta)"] = np.interp(waves["time"] - ic.UI, waves["time"], waves["v(inta)"])
    with pytest.raises(ValueError):
        ic.line_levels(waves, 1.8, 4)


def test_ratios_against_full_levels():
    stream = [1, 1, 1, 1, 0, 0, 0, 0, 1, 0, 1, 1, 1, 1]
    levels = {index: ("a" if index % 2 == 0 else "b",
                      (0.2 if stream[index] else -0.1) * (0.8 if index in (8, 9) else 1.0), 1.6)
              for index in range(len(stream))}
    table = ic.histories(stream, levels, 1, len(stream) - 1)
    full = ic.full_levels(table)
    assert full == {("a", 0): pytest.approx(-0.1), ("a", 1): pytest.approx(0.2),
                    ("b", 0): pytest.approx(-0.1), ("b", 1): pytest.approx(0.2)}
    result = ic.ratios(table, full)
    assert result[("a", 0, 1, 0)] == [pytest.approx(0.8)]
    assert result[("b", 1, 0, 1)] == [pytest.approx(0.8)]
    assert result[("b", 1, 1, 0)] == [pytest.approx(1.0)]


def test_full_levels_need_every_half_and_sign():
    with pytest.raises(ValueError):
        ic.full_levels({("a", 0, 0, 0): [-0.1], ("a", 1, 1, 1): [0.2], ("b", 1, 1, 1): [0.2]})
    # a full zero measured positive is a swapped output pair
    with pytest.raises(ValueError):
        ic.ratios({("a", 0, 0, 0): [0.1]}, {("a", 0): 0.1, ("a", 1): 0.2})


def test_histories_need_every_bit():
    with pytest.raises(ValueError):
        ic.histories([0, 1, 0, 1], {1: ("b", 0.1, 1.6)}, 1, 3)


@pytest.mark.parametrize("first, second", [(0.71, 0.65), (0.65, 0.71)])
def test_handover_misses_pick_the_worst_in_both_orders(first, second):
    late = {("a", 0, 1, 0): [first], ("b", 1, 0, 0): [second], ("a", 1, 1, 1): [0.95]}
    misses = ic.handover_misses({}, late, {})
    assert len(misses) == 1
    assert "0.710" in misses[0]


def test_handover_misses_read_the_offset_side():
    # late data: the earlier neighbour counts; early data: the later one
    assert ic.handover_misses({}, {("a", 1, 1, 0): [0.80]}, {}) == []
    assert len(ic.handover_misses({}, {}, {("a", 1, 1, 0): [0.80]})) == 1
    assert ic.handover_misses({}, {}, {("b", 0, 1, 1): [0.80]}) == []
    assert len(ic.handover_misses({}, {("b", 0, 1, 1): [0.80]}, {})) == 1
    assert len(ic.handover_misses({("a", 1, 0, 1): [0.89]}, {}, {})) == 1
    assert len(ic.handover_misses({}, {("a", 0, 0, 0): [0.89]}, {})) == 1
    assert ic.handover_misses({("a", 1, 0, 1): [0.91]}, {("a", 0, 0, 0): [0.91]}, {}) == []


@pytest.mark.parametrize("error", [12e-12, -7e-12])
def test_centring_and_width_known_signal(error):
    lag, shift = 15e-12, 4e-12
    stream = [1, 0, 0, 1, 1, 0, 1, 0, 0, 1]
    time = np.linspace(0, ic.START + (len(stream) + 1) * ic.UI, 80001)
    edges = [ic.START + index * ic.UI + shift for index in range(1, len(stream))
             if stream[index] != stream[index - 1]]
    points_t, points_v = [time[0]], [0.6 * stream[0] - 0.3]
    for index in range(1, len(stream)):
        if stream[index] != stream[index - 1]:
            edge = ic.START + index * ic.UI + shift + lag
            points_t += [edge - 1e-12, edge + 1e-12]
            points_v += [0.6 * stream[index - 1] - 0.3, 0.6 * stream[index] - 0.3]
    points_t.append(time[-1])
    points_v.append(0.6 * stream[-1] - 0.3)
    data = np.interp(time, points_t, points_v)
    windows = [(rise + lag + shift + error, fall + lag + shift + error)
               for rise, fall in windows_of(4, 0.0)]
    waves = {"v(in)": 0.9 + data, "v(ref)": 0.9 + 0 * time, "v(inta)": clock_wave(time, windows),
             "time": time}
    assert ic.data_lag(time, waves["v(in)"], waves["v(ref)"], edges) == \
        pytest.approx(lag, abs=0.2e-12)
    assert ic.centring(waves, 1.8, edges, shift) == pytest.approx(error, abs=0.5e-12)
    assert ic.window_width(time, waves["v(inta)"], 1.8) == pytest.approx(575e-12, abs=0.2e-12)


def test_data_lag_needs_every_edge():
    time = np.linspace(0, 4e-9, 4001)
    with pytest.raises(ValueError):
        ic.data_lag(time, 0.9 + 0 * time, 0.9 + 0 * time, [1e-9, 2e-9])


def test_stream_covers_every_history_in_both_halves():
    stream, firsts = ic.line_stream(len(ic.SEGMENTS))
    assert len(firsts) == 3
    for first in firsts:
        seen = {(tuple(stream[index - 1:index + 2]), index % 2)
                for index in range(first + ic.CHECKED.start, first + ic.CHECKED.stop)}
        assert len(seen) == 16
    # segments join inside a run, so a change of data shift moves no edge
    for first in firsts[1:]:
        assert stream[first - 1] == stream[first]


def test_segment_shifts_sign():
    stream, firsts = ic.line_stream(len(ic.SEGMENTS))
    shifts = ic.segment_shifts(stream, firsts, 2e-12, 100e-12)
    assert shifts[firsts[0]] == pytest.approx(2e-12)
    assert shifts[firsts[1]] == pytest.approx(102e-12)
    assert shifts[firsts[2]] == pytest.approx(-98e-12)
    edges = ic.edges_of([0, 1, 1, 0], [0.0, 5e-12, 0.0, -5e-12])
    assert [round((edge - ic.START) * 1e12, 3) for edge, _, _ in edges] == [630.0, 1870.0]


def test_measurement_rejects_missing_and_garbled_output(tmp_path):
    with pytest.raises(FileNotFoundError):
        ic.read_wrdata(tmp_path / "absent.dat", ["v(a)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n" + "".join(f"{i}e-12 0.1\n" for i in range(20)) + "3e-11\n")
    with pytest.raises(ValueError):
        ic.read_wrdata(garbled, ["v(a)"])
    wrong = tmp_path / "wrong.dat"
    wrong.write_text("time v(b)\n" + "".join(f"{i}e-12 0.1\n" for i in range(20)))
    with pytest.raises(ValueError):
        ic.read_wrdata(wrong, ["v(a)"])
    nan = tmp_path / "nan.dat"
    nan.write_text("time v(a)\n" + "".join(f"{i}e-12 nan\n" for i in range(20)))
    with pytest.raises(ValueError):
        ic.read_wrdata(nan, ["v(a)"])
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        ic.window_levels(time, time * 0, time * 0, time * 0, 1.8)
    with pytest.raises(ValueError):
        ic.sample_at(time, time, [2e-9])


def test_case_names_every_corner():
    case = load_case()
    assert sorted(case["data_trim"]) == sorted(CORNERS)
    assert sorted(case["clock"]) == sorted(CORNERS)
    names = {f"{kind}_{half}" for kind in ("open", "window", "hold", "precharge") for half in "ab"}
    names |= {f"{node}_{edge}_lead" for node in ("int", "rst") for edge in ("rise", "fall")}
    for corner in CORNERS:
        assert set(case["clock"][corner]) == names, corner


def test_clock_edges_known_signal():
    timing = {"open_a": 30e-12, "window_a": 570e-12, "hold_a": 150e-12, "precharge_a": 470e-12,
              "open_b": 20e-12, "window_b": 560e-12, "hold_b": 160e-12, "precharge_b": 460e-12}
    time = np.linspace(0, ic.START + 12 * ic.UI, 60001)
    waves = {"time": time}
    for half in "ab":
        integrate, precharge = ic.half_timing(10, timing, half)
        waves[f"v(int{half})"] = clock_wave(time, integrate)
        waves[f"v(rst{half})"] = clock_wave(time, precharge)
    measured = ic.clock_edges(waves, 1.8)
    for name, value in timing.items():
        assert measured[name] == pytest.approx(value, abs=0.3e-12), name
    # a missing precharge fails
    waves["v(rstb)"] = 0 * time
    with pytest.raises(ValueError):
        ic.clock_edges(waves, 1.8)


def test_bench_fails_without_its_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        ic.characterise(tmp_path / "run", "tt", load_case())


# HAND-OVER AT EACH CORNER

@pytest.mark.parametrize("corner", CORNERS)
def test_handover_budget(corner, tmp_path):
    case = load_case()
    limits = case["limits"]
    timing = case["clock"][corner]
    result = ic.characterise(tmp_path / corner, corner, case, timing=timing)
    problems = []

    if abs(result["centring"]) > limits["centring_max"]:
        problems.append(f"windows off the bit centres by {result['centring'] * 1e12:.1f} ps")
    for name, value in result["clock"].items():
        if abs(value - timing[name]) > limits["clock_tolerance"]:
            problems.append(f"{name} {value * 1e12:.1f} ps, clock generator {timing[name] * 1e12:.1f} ps")
    for half, value in result["width"].items():
        if not limits["width_min"] <= value <= limits["width_max"]:
            problems.append(f"int {half} high for {value * 1e12:.1f} ps")

    full = result["full"]
    if corner == "ss_hot":
        for key, value in full.items():
            if abs(value) < limits["full_level_min"]:
                problems.append(f"V0 {key} {value * 1e3:.1f} mV")

    # full bits whose bit n-2 differs carry any memory of it
    for name in ic.SEGMENTS:
        for key, values in result["ratios"][name].items():
            if key[1] == key[2] == key[3]:
                for value in values:
                    if abs(value - 1) > limits["memory_max"]:
                        problems.append(f"{name} full bit {key} at {value:.3f} of V0")

    problems += ic.handover_misses(*(result["ratios"][name] for name in ic.SEGMENTS),
                                   centred_min=limits["centred_min"],
                                   lost_max=limits["lost_max"], full_min=limits["full_min"])

    commons = [common for _, _, common in result["all_levels"].values()]
    if result["vdd"] - min(commons) > limits["common_drop_max"]:
        problems.append(f"output common mode {min(commons):.3f} V")
    if max(abs(level) for level in result["equalised"]) > limits["equalised_max"]:
        problems.append(f"equalised outputs {result['equalised']}")

    assert not problems, "\n".join(problems)

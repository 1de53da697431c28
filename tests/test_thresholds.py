import functools
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import thresholds as th  # noqa: E402

VDD = 1.8
CODES = (-40, 20, 40)
STEP_TT_MV = 4.0
RANGE_OF_V0 = 1.25
LINEARITY_CODES = 3.0
RATIO_SPREAD = 0.10


# SYNTHETIC RUNS

def synthetic(levels_mv, thresholds_mv, polarity=1, shift=0.0):
    """Waveforms of one run: a sampling instant per cycle with the given levels, and each
    sampler's output from its own threshold; thresholds_mv has one value a turn, the turns
    rotating over d, ep and en."""
    cycles = len(levels_mv)
    time = np.arange(0.0, th.START + (cycles + 1) * th.PERIOD + shift, 5e-12)
    smp = np.zeros_like(time)
    outp = np.full_like(time, 1.8)
    outn = np.full_like(time, 1.8)
    outputs = {kind: np.zeros_like(time) for kind in th.KINDS}
    turns = th.schedule(len(thresholds_mv))
    for cycle, level in enumerate(levels_mv):
        instant = th.START + cycle * th.PERIOD + th.UI + 40e-12 + shift
        high = (time >= instant) & (time < instant + 300e-12)
        smp[high] = VDD
        span = (time >= instant - 200e-12) & (time < instant + 200e-12)
        outp[span] = 1.8 + level / 2000
        outn[span] = 1.8 - level / 2000
        for index, (begin, threshold) in enumerate(zip(turns, thresholds_mv)):
            if len(thresholds_mv) > 3 and not begin <= cycle < begin + th.SERVO_CYCLES:
                continue
            above = level > threshold if polarity > 0 else level <= threshold
            outputs[th.KINDS[index % 3]][time >= instant + 150e-12] = VDD * above
    return time, smp, outp, outn, outputs


def servo_levels(thresholds_mv, one=280.0, zero=-250.0):
    """Levels the servo would visit: full levels, then a halving search around each threshold."""
    levels = [one] * th.FULL_CYCLES + [zero] * th.FULL_CYCLES
    for threshold in thresholds_mv:
        level, step = 0.0, 120.0
        for _ in range(th.SERVO_CYCLES):
            levels.append(level)
            level += -step if level > threshold else step
            step *= th.STEP_RATIO
    return levels


def analysed(levels, thresholds, polarity=1, count=3):
    time, smp, outp, outn, outputs = synthetic(levels, thresholds, polarity)
    return th.analyse(time, smp, outp, outn, outputs, VDD, count)


def test_known_thresholds_are_found():
    thresholds = [12.3, 150.0, -201.0]
    result = analysed(servo_levels(thresholds), thresholds)
    assert result.v0_one_mv == pytest.approx(280.0, abs=0.1)
    assert result.v0_zero_mv == pytest.approx(-250.0, abs=0.1)
    for found, wanted in zip(result.thresholds_mv, thresholds):
        assert found == pytest.approx(wanted, abs=1.0)
    assert result.misplaced == [0, 0, 0]


# BOTH HALVES

HALF_THRESHOLDS = {"a": [12.0, 150.0, -201.0, -60.0, 95.0, 3.0, -150.0],
                   "b": [5.0, 141.0, -208.0, -66.0, 88.0, -4.0, -157.0]}


def half_data(thresholds):
    """Raw-file vectors of a run of both halves, half B on its own phase, UI after half A."""
    data = {}
    for half, values in thresholds.items():
        time, smp, outp, outn, outputs = synthetic(servo_levels(values), values, shift=th.SHIFT[half])
        names = th.saves(half)
        data["time"] = time
        for name, wave in zip(names, [smp, outp, outn] + [outputs[kind] for kind in th.KINDS]):
            data[name] = wave
    # half A's waveforms on half B's longer time axis
    length = len(data["time"])
    for name in th.saves("a"):
        data[name] = np.pad(data[name], (0, length - len(data[name])), mode="edge")
    return data


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_each_half_reads_its_own_thresholds(order):
    first, second = order
    thresholds = {"a": HALF_THRESHOLDS[first], "b": HALF_THRESHOLDS[second]}
    data = half_data(thresholds)
    for half in th.HALVES:
        result = th.analyse_half(data, half, VDD, len(thresholds[half]))
        assert result.thresholds_mv == pytest.approx(thresholds[half], abs=1.0)
        assert result.v0_one_mv == pytest.approx(280.0, abs=0.1)
        assert result.v0_zero_mv == pytest.approx(-250.0, abs=0.1)


def test_garbled_half_b_fails():
    data = half_data(HALF_THRESHOLDS)
    data["v(xhalf_b.outp)"] = data["v(xhalf_b.outp)"].copy()
    data["v(xhalf_b.outp)"][len(data["time"]) // 2] = np.nan
    assert th.analyse_half(data, "a", VDD, 7).thresholds_mv == pytest.approx(HALF_THRESHOLDS["a"], abs=1.0)
    with pytest.raises(Exception):
        th.analyse_half(data, "b", VDD, 7)
    del data["v(d_b)"]
    with pytest.raises(KeyError):
        th.analyse_half(data, "b", VDD, 7)


SUFFIX = {"u": 1e-6, "k": 1e3, "": 1.0}


def bias_values(text, halves=1):
    """Current and supply resistance into ibias of `halves` halves, from a deck's Ibias and
    Rbias lines, scaled to one half."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0] in ("Ibias", "Rbias") and fields[2] == "ibias":
            number, suffix = re.fullmatch(r"([0-9.eE+-]+)([uk]?)", fields[3]).groups()
            found[fields[0]] = float(number) * SUFFIX[suffix]
    if set(found) != {"Ibias", "Rbias"}:
        raise ValueError(f"Ibias and Rbias into ibias not both found: {sorted(found)}")
    return found["Ibias"] / halves, found["Rbias"] * halves


def test_bias_values_of_a_known_deck():
    assert bias_values("Ibias v ibias 11.5u\nRbias v ibias 225k\n", 2) == pytest.approx((5.75e-6, 450e3))
    with pytest.raises(ValueError):
        bias_values("Rbias v ibias 225k\n")


@pytest.mark.parametrize("bench", ["offset.sp", "rxhalf.sp"])
def test_hand_written_benches_take_the_bias_of_one_half(bench):
    """The benches of one half are plain decks; their bias is the one that thresholds.bias gives."""
    expected = bias_values(th.bias(1))
    assert expected == pytest.approx((th.BIAS_UA * 1e-6, th.BIAS_SUPPLY_OHMS))
    assert bias_values((ROOT / "benches" / bench).read_text()) == pytest.approx(expected)


def test_deck_of_both_halves():
    codes = [-48, -32, -16, 0, 16, 32, 48]
    text, stop = th.deck(Path("header.spice"), Path("cells.spice"), VDD, codes, th.HALVES)
    turns = th.schedule(len(codes))
    assert stop == pytest.approx(th.START + (turns[-1] + th.SERVO_CYCLES + 1) * th.PERIOD + th.UI)
    assert "Xhalf in ref int_a rst_a equ smp_a ibias" in text
    assert "Xhalf_b in_b ref int_b rst_b equ smp_b ibias" in text
    assert "Csmp_b" not in text and "Csmp_a" not in text
    assert f"Ibias vdd_rx ibias {2 * th.BIAS_UA:g}u" in text
    # d takes -48, 0, 48: its top ladder pin rises as its first turn ends, half B one UI later
    for half, node in (("a", "d_t7"), ("b", "d_b_t7")):
        line = next(line for line in text.splitlines() if line.startswith(f"V{node} "))
        points = [float(item) for item in line.split("pwl(")[1].rstrip(")").split()]
        end = th.START + (turns[0] + th.SERVO_CYCLES) * th.PERIOD - th.PERIOD / 4 + th.SHIFT[half]
        assert points[:6] == pytest.approx([0.0, 0.0, end, 0.0, end + th.EDGE, VDD], abs=1e-12)
    # en takes -16 (0110 1111) and 32 (1010 0000): t5 stays high and t4 low
    assert "Ren_b_t5 en_b_t5 code_hi" in text and "Ren_b_t4 en_b_t4 code_lo" in text
    assert "Ven_b_t6 en_b_t6 0 pwl(" in text and "Ven_b_t0 en_b_t0 0 pwl(" in text
    assert "v(en_b) -" in text and "v(servo_b)" in text
    for bad in (("c",), ("a", "a"), ()):
        with pytest.raises(th.ThresholdError):
            th.deck(Path("header.spice"), Path("cells.spice"), VDD, codes, bad)


def test_factor_of_two_is_caught():
    result = analysed(servo_levels([40.0, 80.0, -80.0]), [40.0, 80.0, -80.0])
    assert result.thresholds_mv[0] != pytest.approx(20.0, abs=5.0)
    assert result.thresholds_mv[1] == pytest.approx(2 * result.thresholds_mv[0], abs=2.0)


def test_swapped_polarity_raises():
    thresholds = [10.0, 100.0, -100.0]
    with pytest.raises(th.ThresholdError, match="wrong side"):
        analysed(servo_levels(thresholds), thresholds, polarity=-1)


def test_threshold_beyond_reach_is_nan():
    levels = servo_levels([10.0, 100.0, -100.0])
    result = analysed(levels, [10.0, 900.0, -100.0])
    assert np.isnan(result.thresholds_mv[1])
    assert np.isfinite(result.thresholds_mv[0]) and np.isfinite(result.thresholds_mv[2])


def test_threshold_at_a_full_level_is_nan():
    # The servo pins the level at the full zero, and the sampler dithers there once.
    thresholds = [10.0, 100.0, -100.0]
    levels = servo_levels(thresholds)
    time, smp, outp, outn, outputs = synthetic(levels, thresholds)
    start = th.schedule(3)[1]
    instants = th.START + np.arange(len(levels)) * th.PERIOD + th.UI + 40e-12
    for cycle in range(start, start + th.SERVO_CYCLES):
        decided = time >= instants[cycle] + 150e-12
        outputs["ep"][decided] = VDD * (cycle != start + 5)
    result = th.analyse(time, smp, outp, outn, outputs, VDD, 3)
    assert np.isnan(result.thresholds_mv[1])
    assert result.thresholds_mv[0] == pytest.approx(10.0, abs=8.0)


def test_swapped_full_levels_raise():
    levels = servo_levels([10.0, 100.0, -100.0], one=-250.0, zero=280.0)
    with pytest.raises(th.ThresholdError, match="wrong signs"):
        analysed(levels, [10.0, 100.0, -100.0])


def test_short_run_raises():
    levels = servo_levels([10.0, 100.0, -100.0])[:-4]
    with pytest.raises(th.ThresholdError, match="run ended"):
        analysed(levels, [10.0, 100.0, -100.0])


def test_undecided_output_raises():
    thresholds = [10.0, 100.0, -100.0]
    time, smp, outp, outn, outputs = synthetic(servo_levels(thresholds), thresholds)
    outputs["ep"][:] = VDD / 2
    with pytest.raises(th.ThresholdError, match="undecided"):
        th.analyse(time, smp, outp, outn, outputs, VDD, 3)


def test_run_without_clock_raises():
    thresholds = [10.0, 100.0, -100.0]
    time, smp, outp, outn, outputs = synthetic(servo_levels(thresholds), thresholds)
    with pytest.raises(th.ThresholdError, match="no sampling instant"):
        th.analyse(time, np.zeros_like(smp), outp, outn, outputs, VDD, 3)


def test_garbled_level_raises():
    thresholds = [10.0, 100.0, -100.0]
    time, smp, outp, outn, outputs = synthetic(servo_levels(thresholds), thresholds)
    outp[len(outp) // 2] = np.nan
    with pytest.raises(Exception):
        th.analyse(time, smp, outp, outn, outputs, VDD, 3)


@pytest.mark.parametrize("code, bits", [(0, [1] + [0] * 7), (-1, [0] + [1] * 6 + [0]), (127, [1] * 8),
                                        (-64, [0, 0] + [1] * 6)])
def test_code_bits(code, bits):
    assert th.code_bits(code) == bits


def test_code_out_of_range_raises():
    with pytest.raises(th.ThresholdError):
        th.code_bits(-128)


def test_deck_sets_codes_and_turns():
    text, stop = th.deck(Path("header.spice"), Path("cells.spice"), VDD, [5, -3])
    # +5 is 1000 0101 and -3 is 0111 1100
    assert "Rd_t7 d_t7 code_hi" in text and "Rd_t0 d_t0 code_hi" in text and "Rd_t2 d_t2 code_hi" in text
    assert "Rd_t1 d_t1 code_lo" in text
    assert "Rep_t7 ep_t7 code_lo" in text and "Rep_t2 ep_t2 code_hi" in text and "Rep_t1 ep_t1 code_lo" in text
    assert "Ren_t7 en_t7 code_hi" in text and "v(ep) -" in text and "v(en) -" not in text
    assert stop == pytest.approx(th.START + (2 * th.FULL_CYCLES + 2 * th.SERVO_CYCLES + 1) * th.PERIOD)
    with pytest.raises(th.ThresholdError):
        th.deck(Path("header.spice"), Path("cells.spice"), VDD, list(range(th.MAX_TURNS + 1)))


# FIGURES

def test_step_of_a_known_line():
    codes = [-64, 32, 64]
    values = [2.0 + 3.1 * code for code in codes]
    assert th.step_mv(codes, values) == pytest.approx(3.1)
    assert th.step_mv(codes, [-value for value in values]) == pytest.approx(-3.1)


@pytest.mark.parametrize("bent", [0, 2])
def test_worst_deviation_in_either_place(bent):
    codes = [-64, 0, 32, 64]
    values = [3.0 * code for code in codes]
    values[bent] += 30.0
    other = list(values)
    other[bent] -= 30.0
    assert th.worst_deviation(codes, values) > 1.5
    assert th.worst_deviation(codes, other) < 0.01


def test_figures_need_two_reached_thresholds():
    with pytest.raises(th.ThresholdError):
        th.step_mv([10, 20], [30.0, float("nan")])
    with pytest.raises(th.ThresholdError):
        th.step_mv([10, 20, 30], [1.0, 2.0])


def test_failing_ngspice_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.include /nonexistent/nokit.spice\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    with pytest.raises(th.ThresholdError):
        th.run(header, cells, VDD, [0], tmp_path, "broken")


# TRANSISTOR RUNS

@functools.lru_cache(maxsize=None)
def measured(half, corner, temp=None, codes=CODES):
    if shutil.which("ngspice") is None:
        raise th.ThresholdError("ngspice not found")
    folder = ROOT / "build" / "tests" / "thresholds" / (corner if temp is None else f"{corner}_{temp}")
    header, cells, vdd = th.prepare(corner, folder, temp, half)
    return th.thresholds_in_use(header, cells, vdd, codes, folder)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_thresholds_in_use(corner, extracted_half):
    result = measured(extracted_half, corner)
    values = result.thresholds_mv
    assert all(np.isfinite(values)), f"threshold beyond the integrator's reach: {values}"
    step = th.step_mv(CODES, values)
    if corner == "tt":
        assert 0 < step <= STEP_TT_MV
    # The integrator cannot hold a level much beyond V0, so the ends of the range come from the
    # line through the codes within its reach, and the linearity check stands for the rest.
    offset = float(np.polyfit(CODES, values, 1)[1])
    assert offset + 127 * step >= RANGE_OF_V0 * result.v0_one_mv
    assert offset - 127 * step <= RANGE_OF_V0 * result.v0_zero_mv
    assert th.worst_deviation(CODES, values) <= LINEARITY_CODES


def test_ratio_to_v0_over_temperature(extracted_half):
    reference = measured(extracted_half, "tt")
    nominal = [reference.thresholds_mv[0] / reference.v0_zero_mv, reference.thresholds_mv[2] / reference.v0_one_mv]
    ratios = {}
    for temp in (-40, 125):
        result = measured(extracted_half, "tt", temp, (CODES[0], CODES[2]))
        ratios[temp] = [result.thresholds_mv[0] / result.v0_zero_mv, result.thresholds_mv[1] / result.v0_one_mv]
    for temp, values in ratios.items():
        for value, centre in zip(values, nominal):
            assert abs(value / centre - 1) <= RATIO_SPREAD, f"{temp} C: {value:.3f} against {centre:.3f}"

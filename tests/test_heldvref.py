import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import heldvref as hv  # noqa: E402

UI = hv.UI
VDD = 1.8

# the specification's phase-detector rows, the update rate counted on the updates toward the
# centre, and Vref between 0.75 V0 and the smallest full bit
UPDATE_RATE = 0.35
RIGHT_PCT = 95.0
VREF_FLOOR = 0.75


# TRAINING

def test_trained_code_of_a_known_line():
    # 3.5 mV a code through 7 mV at code 0: offset code -2, the full level 60 codes out
    assert hv.trained_code(3.5, 7.0, 210.0, 190.0) == -2 + (205 * 60 >> 8)
    assert hv.trained_code(3.5, 7.0, -200.0, -185.0, minus=True) == -2 - (205 * 57 >> 8)


def test_step_of_half_or_twice_moves_the_code():
    code = hv.trained_code(3.5, 0.0, 210.0, 200.0)
    assert hv.trained_code(7.0, 0.0, 210.0, 200.0) == pytest.approx(code / 2, abs=1)
    assert hv.trained_code(1.75, 0.0, 210.0, 200.0) == pytest.approx(code * 2, abs=1)


def test_vref_stays_under_the_smallest_full_bit():
    # 60 codes full, the smallest full bit 48 codes out: Vref one code short of it
    assert hv.trained_code(2.0, 0.0, 120.0, 96.0) == 47
    with pytest.raises(hv.HeldError, match="no Vref"):
        hv.trained_code(2.0, 0.0, 120.0, 80.0)


@pytest.mark.parametrize("arguments", [(-3.5, 0.0, 210.0, 190.0, False), (3.5, 0.0, -210.0, -190.0, False),
                                       (3.5, 0.0, 210.0, 190.0, True), (3.5, float("nan"), 210.0, 190.0, False)])
def test_garbled_training_raises(arguments):
    *values, minus = arguments
    with pytest.raises(hv.HeldError):
        hv.trained_code(*values, minus=minus)


def test_centred_code():
    assert hv.centred_code(3.5, 7.0, 210.0, -200.0) == -1
    assert hv.centred_code(3.5, 0.0, 250.0, -200.0) == 7
    assert hv.centred_code(3.5, 0.0, 200.0, -250.0) == -7


def test_codes_of_both_halves():
    lines = {"da": (3.5, 0.0), "epa": (3.5, 7.0), "ena": (3.5, 7.0),
             "db": (3.0, 0.0), "epb": (3.0, 0.0), "enb": (3.0, 0.0)}
    levels = {"a": (210.0, -200.0, 190.0, -185.0), "b": (180.0, -180.0, 170.0, -170.0)}
    codes = hv.codes_from(lines, levels)
    assert codes == {"da": 1, "epa": 46, "ena": -47, "db": 0, "epb": 48, "enb": -48}


@pytest.mark.parametrize("ratios", [(0.5, 0.55), (0.55, 0.5)])
def test_held_range_in_either_order(ratios):
    low, high = hv.held_range(list(ratios) + [0.52])
    assert low == pytest.approx(205 / 256 / 1.1)
    assert high == pytest.approx(205 / 256 * 1.1)


@pytest.mark.parametrize("ratios", [[0.5], [0.5, float("nan")], [0.5, -0.5]])
def test_held_range_of_garbled_ratios_raises(ratios):
    with pytest.raises(hv.HeldError):
        hv.held_range(ratios)


@pytest.mark.parametrize("runs, rate", [([(40, 3, 100, "early"), (2, 30, 100, "late")], 0.30),
                                         ([(2, 30, 100, "late"), (40, 3, 100, "early")], 0.30),
                                         ([(3, 40, 100, "early"), (30, 2, 100, "late")], 0.02)])
def test_restoring_updates_of_the_worse_run(runs, rate):
    assert hv.restoring_per_bit(runs) == pytest.approx(rate)


@pytest.mark.parametrize("runs", [[], [(1, 1, 0, "early")], [(1, 1, 10, "sideways")]])
def test_restoring_updates_of_garbled_runs_raise(runs):
    with pytest.raises(hv.HeldError):
        hv.restoring_per_bit(runs)


# TIMING

def timing_run(offset_ps, length_ps=560.0):
    """Half A's window every 1250 ps, its centre offset_ps after the centre of a bit at the
    divider output, whose data alternate every two bits."""
    time = np.arange(0.0, 30e-9, 2e-12)
    bits = (np.floor(time / UI).astype(int) // 2) % 2
    rxo = 0.9 + 0.18 * (2 * bits - 1)
    window = np.zeros_like(time)
    for centre in np.arange(UI / 2 + 2 * UI, 28e-9, 2 * UI) + offset_ps * 1e-12:
        window[np.abs(time - centre) < length_ps * 0.5e-12] = VDD
    return {"time": time, "v(xdut.int_a)": window, "v(xdut.rxo)": rxo, "v(ref)": np.full_like(time, 0.9)}


@pytest.mark.parametrize("offset", [-140.0, 35.0])
def test_window_timing_of_a_known_offset(offset):
    length, found = hv.window_timing(timing_run(offset), VDD)
    assert length == pytest.approx(560.0, abs=5.0)
    assert found == pytest.approx(offset, abs=5.0)


def test_window_timing_without_data_raises():
    run = timing_run(0.0)
    run["v(xdut.rxo)"] = run["v(ref)"].copy()
    with pytest.raises(hv.HeldError):
        hv.window_timing(run, VDD)
    del run["v(xdut.int_a)"]
    with pytest.raises(KeyError):
        hv.window_timing(run, VDD)


# TRANSISTOR RUNS

@pytest.mark.xdist_group("heldvref")
def test_cold_trained_codes_held_hot(extracted_half):
    """Codes trained at -40 C and 1.89 V, held at 125 C and 1.71 V, typical process."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    folder = ROOT / "build" / "tests" / "heldvref"
    if folder.exists():
        shutil.rmtree(folder)
    result = hv.held(hv.Condition("train", -40.0, 1.89), hv.Condition("hold", 125.0, 1.71), folder,
                     extracted_half)
    print(json.dumps(result, indent=1, default=float))
    assert result["hold_errors"] == 0
    for sign in ("plus", "minus"):
        ratio = result[f"{sign}_ratio"]
        assert VREF_FLOOR <= ratio < result[f"{sign}_smallest_ratio"], f"held {sign} Vref at {ratio:.3f} V0"
    assert result["pd_restoring_per_bit"] >= UPDATE_RATE
    assert result["pd_right_pct"] >= RIGHT_PCT

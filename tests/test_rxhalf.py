import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import prbs  # noqa: E402
import rawfile  # noqa: E402
import rxhalf_post as post  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rxhalf"
DECK = ROOT / "benches" / "rxhalf.sp"
UI = post.UI
STEP = 5e-12


# SYNTHETIC RUN
# Half A's windows sit on the even bits at the integrator input, which lags the source by
# DELAY. Between windows the difference takes a value of its own, so a level read at the
# wrong instant or on the falling sampler edge gives another eye.

START = 1e-9
DELAY = 110e-12
WINDOW = 560e-12
SAMPLE_AFTER = 40e-12      # sampler edge after the window closes
SAMPLE_HIGH = 500e-12
EDGE = 40e-12


def ramp(time, start, stop, low, high):
    """low before start, high after stop, linear between."""
    return low + (high - low) * np.clip((time - start) / (stop - start), 0.0, 1.0)


def synthetic(levels, bits, vdd=1.8, swing=0.36):
    """Waveforms of a run whose window k holds bit 2k and reads levels[k] at its sampler edge."""
    count = len(levels)
    sent = np.zeros(2 * count, dtype=int)
    sent[0::2] = bits
    sent[1::2] = prbs.prbs7(count, seed=0x5A)     # half B's bits
    time = np.arange(0.0, START + (2 * count + 2) * UI, STEP)
    source = np.full(time.size, vdd * sent[0], dtype=float)
    for index in range(1, sent.size):
        if sent[index] != sent[index - 1]:
            edge = START + index * UI
            after = time >= edge - EDGE / 2
            source[after] = ramp(time[after], edge - EDGE / 2, edge + EDGE / 2,
                                 vdd * sent[index - 1], vdd * sent[index])
    delayed = np.interp(time - DELAY, time, source, left=source[0])
    reference = np.full(time.size, vdd / 2)
    received = reference + swing * (delayed / vdd - 0.5)
    window = np.zeros(time.size)
    clock = np.zeros(time.size)
    difference = np.zeros(time.size)
    for k in range(count):
        centre = START + DELAY + (2 * k + 0.5) * UI
        opens, closes = centre - WINDOW / 2, centre + WINDOW / 2
        sampled = closes + SAMPLE_AFTER
        window += ramp(time, opens - EDGE / 2, opens + EDGE / 2, 0, vdd) \
            - ramp(time, closes - EDGE / 2, closes + EDGE / 2, 0, vdd)
        clock += ramp(time, sampled - EDGE / 2, sampled + EDGE / 2, 0, vdd) \
            - ramp(time, sampled + SAMPLE_HIGH - EDGE / 2, sampled + SAMPLE_HIGH + EDGE / 2, 0, vdd)
        held = (time >= closes - 100e-12) & (time < sampled + 100e-12)
        difference[held] = levels[k]
        late = (time >= sampled + 100e-12) & (time < sampled + SAMPLE_HIGH + 100e-12)
        difference[late] = 0.05 - 2 * levels[k]
    return {"time": time, "v(vdd_rx)": np.full(time.size, vdd), "v(src_d)": source,
            "v(in)": received, "v(ref)": reference, "v(int_a)": window, "v(smp_a)": clock,
            "v(xdut.outp)": vdd - 0.3 + difference / 2, "v(xdut.outn)": vdd - 0.3 - difference / 2}


def known_levels(count=140, worst_one_first=True):
    """PRBS7 bits and their levels: ones from 0.20 V up, zeros from -0.18 V down, one worst one
    (0.15 V) and one worst zero (-0.11 V) placed early or late, and false levels in the skipped
    windows. The known eye is 260 mV."""
    bits = prbs.prbs7(count, seed=0x35)
    levels = np.where(bits == 1, 0.20 + 0.01 * (np.arange(count) % 5),
                      -0.18 - 0.01 * (np.arange(count) % 4))
    ones = np.nonzero(bits[post.SKIP_WINDOWS:] == 1)[0] + post.SKIP_WINDOWS
    zeros = np.nonzero(bits[post.SKIP_WINDOWS:] == 0)[0] + post.SKIP_WINDOWS
    early, late = (ones[0], zeros[-1]) if worst_one_first else (zeros[0], ones[-1])
    for index in (early, late):
        levels[index] = 0.15 if bits[index] else -0.11
    levels[:post.SKIP_WINDOWS] = np.where(bits[:post.SKIP_WINDOWS] == 1, -0.3, 0.3)
    return levels, bits


def write_raw(path, data):
    names = list(data)
    points = data["time"].size
    header = ["Title: synthetic rxhalf run", "Date: none", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    table = np.column_stack([data[name] for name in names]).astype("<f8")
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


# EYE MEASUREMENT

@pytest.mark.parametrize("worst_one_first", [True, False])
def test_known_eye(worst_one_first):
    levels, bits = known_levels(worst_one_first=worst_one_first)
    figures = post.measure(synthetic(levels, bits))
    assert figures["eye_height_mv"] == pytest.approx(260.0, abs=0.01)
    assert figures["eye_worst_one_mv"] == pytest.approx(150.0, abs=0.01)
    assert figures["eye_worst_zero_mv"] == pytest.approx(-110.0, abs=0.01)
    assert figures["eye_windows"] == 140 - post.SKIP_WINDOWS
    assert abs(figures["eye_window_offset_ps"]) < 3


def test_swapped_outputs_give_a_closed_eye():
    """Swapped, the worst one is the largest one negated: -0.24 - 0.21 V."""
    levels, bits = known_levels()
    data = synthetic(levels, bits)
    data["v(xdut.outp)"], data["v(xdut.outn)"] = data["v(xdut.outn)"], data["v(xdut.outp)"]
    assert post.measure(data)["eye_height_mv"] == pytest.approx(-450.0, abs=0.01)


def test_inverted_data_gives_a_closed_eye():
    levels, bits = known_levels()
    data = synthetic(levels, bits)
    data["v(src_d)"] = 1.8 - data["v(src_d)"]
    data["v(in)"] = 2 * data["v(ref)"] - data["v(in)"]
    assert post.measure(data)["eye_height_mv"] < 0


def test_levels_scale_with_the_difference():
    levels, bits = known_levels()
    assert post.measure(synthetic(2 * levels, bits))["eye_height_mv"] == pytest.approx(520.0, abs=0.01)


def test_reads_on_the_rising_sampler_edge():
    """At the falling edge the difference is 0.05 V - 2 x level, so reading there gives
    (0.05 - 2 x 0.24) - (0.05 + 2 x 0.21) V."""
    levels, bits = known_levels()
    data = synthetic(levels, bits)
    data["v(smp_a)"] = 1.8 - data["v(smp_a)"]
    assert post.measure(data)["eye_height_mv"] == pytest.approx(-900.0, abs=0.01)


def test_bits_follow_the_source():
    """With the data one UI later every window reads half B's bit."""
    levels, bits = known_levels()
    data = synthetic(levels, bits)
    for name in ("v(src_d)", "v(in)"):
        data[name] = np.interp(data["time"] - UI, data["time"], data[name], left=data[name][0])
    assert post.measure(data)["eye_height_mv"] < 0


def test_first_windows_are_skipped():
    levels, bits = known_levels()
    levels[post.SKIP_WINDOWS] = 0.12 if bits[post.SKIP_WINDOWS] else -0.09
    assert post.measure(synthetic(levels, bits))["eye_height_mv"] < 260.0 - 1


def test_too_few_windows_fail():
    levels, bits = known_levels(count=post.SKIP_WINDOWS + post.LEAST_WINDOWS - 1)
    with pytest.raises(post.EyeError, match="windows"):
        post.measure(synthetic(levels, bits))


def test_window_off_its_bit_fails():
    levels, bits = known_levels()
    data = synthetic(levels, bits)
    for name in ("v(int_a)", "v(smp_a)"):
        data[name] = np.interp(data["time"] - 0.45 * UI, data["time"], data[name], left=0)
    with pytest.raises(post.EyeError, match="centre"):
        post.measure(data)


def test_missing_vector_fails():
    levels, bits = known_levels()
    data = synthetic(levels, bits)
    del data["v(xdut.outn)"]
    with pytest.raises(post.EyeError, match="outn"):
        post.measure(data)


def test_main_prints_figures(tmp_path, capsys):
    levels, bits = known_levels()
    write_raw(tmp_path / post.RAW_NAME, synthetic(levels, bits))
    assert post.main(["rxhalf_post.py", str(tmp_path)]) == 0
    assert "eye_height_mv = 260" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["garbled.raw.txt", None])
def test_main_fails_on_garbled_or_missing_raw(tmp_path, capsys, case):
    if case:
        shutil.copy(CASES / case, tmp_path / post.RAW_NAME)
    assert post.main(["rxhalf_post.py", str(tmp_path)]) == 1
    assert "eye_height_mv" not in capsys.readouterr().out


# BENCH DECK

def deck_source():
    """Points of the deck's data source, its repeat start and its delay."""
    text = DECK.read_text()
    match = re.search(r"^Vdata\s+src_d\s+0\s+pwl\((.*?)\)\s*r=(\S+)\s+td=(\S+)", text,
                      re.MULTILINE | re.DOTALL)
    assert match, "no repeated PWL data source in the deck"
    tokens = match.group(1).replace("+", " ").split()
    times = [float(token.rstrip("p")) * 1e-12 for token in tokens[0::2]]
    values = [1 if token == "{vdd}" else 0 for token in tokens[1::2]]
    assert all(token in ("0", "{vdd}") for token in tokens[1::2])
    return np.array(times), np.array(values), match.group(2), float(match.group(3).rstrip("p")) * 1e-12


def test_deck_sends_prbs7():
    times, values, repeat, _ = deck_source()
    assert repeat == "0"
    assert times[-1] == pytest.approx(prbs.PERIOD * UI)
    middles = (np.arange(prbs.PERIOD) + 0.5) * UI
    sent = np.interp(middles, times, values).round().astype(int)
    reference = prbs.prbs7(2 * prbs.PERIOD)
    assert any(np.array_equal(sent, reference[shift:shift + prbs.PERIOD]) for shift in range(prbs.PERIOD))
    assert values[0] == values[-1]
    edges = times[1:-1].reshape(-1, 2).mean(axis=1)
    assert np.allclose(edges / UI, np.round(edges / UI), atol=1e-6)


def test_deck_runs_long_enough():
    _, _, _, delay = deck_source()
    stop = re.search(r"^tran\s+\S+\s+(\S+)n\s*$", DECK.read_text(), re.MULTILINE)
    assert stop, "no transient in the deck"
    bits = (float(stop.group(1)) * 1e-9 - delay) / UI
    assert bits >= 2 * (post.SKIP_WINDOWS + post.LEAST_WINDOWS)
    assert post.LEAST_WINDOWS * 2 >= 254

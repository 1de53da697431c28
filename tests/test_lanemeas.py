import re
from pathlib import Path

import numpy as np
import pytest

import lanemeas as lm


def square(period=1e-9, rise=100e-12, cycles=4, step=1e-12):
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    value = np.clip(phase / rise, 0, 1)
    value = np.where(phase > period / 2, np.clip(1 - (phase - period / 2) / rise, 0, 1), value)
    return time, value


def test_crossings_known_edges():
    time, value = square()
    rises = lm.crossings(time, value, 0.5, "rise")
    falls = lm.crossings(time, value, 0.5, "fall")
    assert np.allclose(rises[:3], [50e-12, 1.05e-9, 2.05e-9], atol=1e-13)
    assert np.allclose(falls[:3], [550e-12, 1.55e-9, 2.55e-9], atol=1e-13)


def test_crossings_bad_input():
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1, 2], [0, 1, 0], 0.5, "both")


def test_sample_and_range():
    assert lm.sample([0, 1, 2], [0, 2, 4], [0.5, 1.5]).tolist() == [1.0, 3.0]
    with pytest.raises(lm.MeasureError):
        lm.sample([0, 1, 2], [0, 2, 4], [3.0])


def test_eye_height_worst_in_both_orders():
    assert lm.eye_height([0.30, 0.20, -0.25, -0.10], [1, 1, 0, 0]) == pytest.approx(0.30)
    assert lm.eye_height([0.20, 0.30, -0.10, -0.25], [1, 1, 0, 0]) == pytest.approx(0.30)
    assert lm.eye_height([-0.10, 0.25, -0.2, 0.2], [0, 1, 0, 1]) == pytest.approx(0.30)
    with pytest.raises(lm.MeasureError):
        lm.eye_height([0.1, 0.2], [1, 1])
    with pytest.raises(lm.MeasureError):
        lm.eye_height([0.1], [1, 0])


def test_full_and_side_levels():
    bits = [0, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0]
    levels = [-0.25, -0.25, -0.20, 0.18, 0.25, 0.22, -0.1, 0.1, 0.2, -0.15, -0.25]
    one, zero = lm.full_levels(levels, bits)
    assert one == pytest.approx(0.25)
    assert zero == pytest.approx(-0.25)
    early, late = lm.side_levels(levels, bits)
    # earlier neighbour alone differs at 3, 7 and 9, later neighbour alone at 2, 5 and 8
    assert early == pytest.approx((0.18 + 0.10 + 0.15) / 3)
    assert late == pytest.approx((0.20 + 0.22 + 0.20) / 3)


def test_window_offset_sign():
    bits = [0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 0, 0]
    late_window = [-0.25, -0.125, 0.25, 0.25, 0.125, -0.25, -0.25, -0.125, 0.25, 0.125, -0.25, -0.25]
    # a late window halves the bits before a transition: offset = 575/2 * 0.125 / 0.25
    assert lm.window_offset_ps(late_window, bits, 575) == pytest.approx(143.75)
    early_window = [-0.25, -0.25, 0.125, 0.25, 0.25, -0.125, -0.25, -0.25, 0.125, 0.25, -0.125, -0.25]
    assert lm.window_offset_ps(early_window, bits, 575) == pytest.approx(-143.75)


def test_energy_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -2e-3)
    assert lm.energy(time, current, 1.8, 2e-9, 7e-9) == pytest.approx(1.8e-11)
    with pytest.raises(lm.MeasureError):
        lm.energy(time, current, 1.8, 5e-9, 11e-9)


def late_clock_errors(data):
    # a late window loses the level of every bit whose later neighbour differs
    return [1 if n + 1 >= len(data) or data[n + 1] == data[n] else 0 for n in range(len(data))]


def early_clock_errors(data):
    return [1 if n == 0 or data[n - 1] == data[n] else 0 for n in range(len(data))]


def test_truth_table_directions():
    import prbs
    data = prbs.prbs7(1000).tolist()
    early, late = lm.pd_updates(data, late_clock_errors(data))
    assert early == 0
    assert late / (len(data) - 3) == pytest.approx(0.5, abs=0.02)
    early, late = lm.pd_updates(data, early_clock_errors(data))
    assert late == 0
    assert early / (len(data) - 3) == pytest.approx(0.5, abs=0.02)
    centred = [1] * len(data)
    assert lm.pd_updates(data, centred) == (0, 0)


def test_truth_table_rows():
    # D(n-2..n+1) = 0 0 0 1 with E(n-1), E(n) = 1 0: late at n = 2
    assert lm.pd_updates([0, 0, 0, 1], [1, 1, 0, 1]) == (0, 1)
    # D(n-2..n) = 1 0 0 with E = 0 1: early at n = 2
    assert lm.pd_updates([1, 0, 0, 0], [1, 0, 1, 1]) == (1, 0)


def test_error_bits():
    # full one: both samplers 1; full zero: both 0; lost level: +error 0, -error 1
    assert lm.error_bits([1, 0, 0], [1, 0, 1]).tolist() == [1, 1, 0]
    with pytest.raises(lm.MeasureError):
        lm.error_bits([1, 0], [1])


def test_pd_figures_worst_in_both_orders():
    runs = [(40, 2, 100, "early"), (1, 45, 100, "late")]
    rate, right = lm.pd_figures(runs)
    assert rate == pytest.approx(0.42)
    assert right == pytest.approx(100 * 40 / 42)
    rate2, right2 = lm.pd_figures(runs[::-1])
    assert (rate2, right2) == (rate, right)
    # the direction decides which count is right
    assert lm.pd_figures([(2, 40, 100, "early")])[1] == pytest.approx(100 * 2 / 42)
    with pytest.raises(lm.MeasureError):
        lm.pd_figures([])
    with pytest.raises(lm.MeasureError):
        lm.pd_updates([0, 1, 0], [1, 1, 1])


def test_threshold_known_value_and_order():
    levels = np.linspace(-0.3, 0.3, 61)
    decisions = (levels > 0.105).astype(int)
    found, misplaced = lm.threshold(levels, decisions)
    assert found == pytest.approx(0.105, abs=0.006)
    assert misplaced == 0
    shuffled = np.random.default_rng(1).permutation(61)
    assert lm.threshold(levels[shuffled], decisions[shuffled]) == (found, 0)
    # a negative threshold keeps its sign
    assert lm.threshold(levels, (levels > -0.2).astype(int))[0] == pytest.approx(-0.2, abs=0.006)


def test_threshold_noisy_and_bad_inputs():
    levels = np.linspace(-0.1, 0.1, 21)
    decisions = (levels > 0.0).astype(int)
    decisions[9] = 1
    found, misplaced = lm.threshold(levels, decisions)
    assert abs(found) <= 0.011 and misplaced == 1
    with pytest.raises(lm.MeasureError):
        lm.threshold(levels, np.ones(21, dtype=int))
    with pytest.raises(lm.MeasureError):
        lm.threshold(levels, decisions[:5])
    with pytest.raises(lm.MeasureError):
        lm.threshold(levels, np.full(21, 2))
    # a decision that falls with level has no 0-to-1 threshold inside the sweep
    with pytest.raises(lm.MeasureError):
        lm.threshold(levels, (levels < 0.0).astype(int))


# LANE BENCH

CASES = Path(__file__).resolve().parent / "cases" / "lane"


def test_margin_worst_signed_level_in_both_orders():
    import lane
    assert lane.margin([0.30, 0.12, -0.25, -0.20], [1, 1, 0, 0]) == pytest.approx(0.12)
    assert lane.margin([-0.20, -0.25, 0.12, 0.30], [0, 0, 1, 1]) == pytest.approx(0.12)
    # a zero above its threshold side gives a negative margin
    assert lane.margin([0.30, 0.05], [1, 0]) == pytest.approx(-0.05)
    with pytest.raises(lane.LaneError):
        lane.margin([0.1, 0.2], [1])
    with pytest.raises(lane.LaneError):
        lane.margin([], [])


def test_margin_error_known_and_bad():
    import lane
    assert lane.margin_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane.margin_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.margin_error_pct(200.0, 100.0) == pytest.approx(100.0)
    assert lane.margin_error_pct(100.0, 200.0) == pytest.approx(50.0)
    for model, transistors in ((100.0, 0.0), (100.0, -5.0), (float("nan"), 100.0)):
        with pytest.raises(lane.LaneError):
            lane.margin_error_pct(model, transistors)


def test_pd_counts_from_decision_rows():
    import lane
    import prbs
    data = prbs.prbs7(200).tolist()
    errors = late_clock_errors(data)
    # a lost level is +error 0 and -error 1; a full level sets both to the bit
    rows = [(n, "ab"[n % 2], 0.0, bit, bit if error else 0, bit if error else 1)
            for n, (bit, error) in enumerate(zip(data, errors))]
    early, late, count = lane.pd_counts(rows)
    assert early == 0 and count == 197
    assert late / count == pytest.approx(0.5, abs=0.05)
    rows = [(n, "ab"[n % 2], 0.0, bit, bit if error else 0, bit if error else 1)
            for n, (bit, error) in enumerate(zip(data, early_clock_errors(data)))]
    early, late, _ = lane.pd_counts(rows)
    assert late == 0 and early > 80


def test_read_codes_known_and_bad():
    import lane
    phase, codes = lane.read_codes(CASES / "codes.json")
    assert phase == 5
    assert codes == {"da": -5, "epa": 71, "ena": -66, "db": 3, "epb": 69, "enb": -70}
    for name in ("codes_missing.json", "codes_out_of_range.json", "codes_bad_phase.json",
                 "codes_garbled.json", "no_such_file.json"):
        with pytest.raises(lane.LaneError):
            lane.read_codes(CASES / name)


def test_model_figures_parsed_or_failed():
    import lane
    names = ["train_cycles", "latency_ns", "latency_spread_ui", "peak_memory_mb"]
    found = lane.figures((CASES / "model_bench.txt").read_text(), names)
    assert found == {"train_cycles": 742, "latency_ns": 21.3, "latency_spread_ui": 1, "peak_memory_mb": 41.5}
    with pytest.raises(lane.LaneError):
        lane.figures((CASES / "model_bench_garbled.txt").read_text(), names)
    with pytest.raises(lane.LaneError):
        lane.figures((CASES / "model_bench_missing.txt").read_text(), names)
    with pytest.raises(lane.LaneError):
        lane.figures("", names)


BENCH = {"data_buffer_ps": 40.0, "clock_buffer_ps": 90.0, "phase_buffer_ps": 70.0}


def sine_rise(text, name):
    rise = re.search(rf"^B{name} \S+ 0 V = .*\(time - (\S+)\)\)\)\)$", text, re.M).group(1)
    return float(rise) % 1250e-12


def test_generated_sources_codes_and_alignment():
    import lane
    import characterise as ch
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    codes = {"da": -5, "epa": 71, "ena": -66, "db": 3, "epb": 69, "enb": -70}
    text, stop = lane.sources(1.8, BENCH, 350.0, bits, 5, codes)
    assert stop == pytest.approx(ch.START + 8 * ch.UI)
    # phase 5 is Gray 0111
    assert re.search(r"^Rg3 g3 code_lo 1k$", text, re.M)
    for bit in (2, 1, 0):
        assert re.search(rf"^Rg{bit} g{bit} code_hi 1k$", text, re.M)
    # -5: ladder code 0111 1010
    assert re.search(r"^Rda_t7 da_t7 code_lo 1k$", text, re.M)
    assert re.search(r"^Rda_t2 da_t2 code_lo 1k$", text, re.M)
    assert re.search(r"^Rda_t1 da_t1 code_hi 1k$", text, re.M)
    assert re.search(r"^Rda_t0 da_t0 code_lo 1k$", text, re.M)
    assert re.search(r"^Repa_t7 epa_t7 code_hi 1k$", text, re.M)
    assert len(re.findall(r"^Bp\d+ src_p\d+ 0 V = ", text, re.M)) == 16
    # the lane's bias and reference resistors are those of the block runs
    assert f"bias_amps={2 * ch.thresholds.BIAS_UA * 1e-6:g}" in text and f"ref_ohms={ch.REF_OHMS:g}" in text
    assert "{bias_amps}" in lane.DECK.read_text() and "{ref_ohms}" in lane.DECK.read_text()
    # the clock reaches the driver with the data, p0 rises 350 ps after it, p_i steps 78.125 ps
    launch = ch.START + 40e-12
    assert sine_rise(text, "clock") == pytest.approx((launch - 90e-12) % 1250e-12, abs=0.01e-12)
    assert sine_rise(text, "p0") == pytest.approx((launch + 350e-12 - 70e-12) % 1250e-12, abs=0.01e-12)
    assert sine_rise(text, "p5") == pytest.approx((launch + 280e-12 + 5 * 78.125e-12) % 1250e-12, abs=0.01e-12)
    data = re.search(r"^Vdata src_d 0 pwl\((.*)\)$", text, re.M).group(1).split()
    assert float(data[2]) == pytest.approx(ch.START + ch.UI - 25e-12)
    late, _ = lane.sources(1.8, BENCH, 350.0, bits, 5, codes, data_delay=117e-12)
    data = re.search(r"^Vdata src_d 0 pwl\((.*)\)$", late, re.M).group(1).split()
    assert float(data[2]) == pytest.approx(ch.START + ch.UI + 117e-12 - 25e-12)


def test_generated_sources_bad_codes():
    import lane
    import characterise as ch
    codes = {"da": -5, "epa": 171, "ena": -66, "db": 3, "epb": 69, "enb": -70}
    with pytest.raises(ch.CharError):
        lane.sources(1.8, BENCH, 350.0, [0, 1, 0, 1], 5, codes)
    codes["epa"] = 71
    with pytest.raises(lane.LaneError):
        lane.sources(1.8, BENCH, 350.0, [0, 1, 0, 1], 16, codes)
    with pytest.raises(lane.LaneError):
        lane.sources(1.8, {"data_buffer_ps": 40.0}, 350.0, [0, 1, 0, 1], 5, codes)
    del codes["enb"]
    with pytest.raises(lane.LaneError):
        lane.sources(1.8, BENCH, 350.0, [0, 1, 0, 1], 5, codes)


def test_deck_includes_the_generated_files():
    import lane
    deck = lane.DECK.read_text()
    for name in ("lane_models.spice", "lane_sources.spice", "lane_run.spice"):
        assert f".include {name}" in deck
    assert "set num_threads=1" in lane.run_text("main", ["v(div)"], 1e-7)
    assert ".save v(div)" in lane.run_text("main", ["v(div)"], 1e-7)
    # the phase-detector runs keep trtol=1, and the main run's tolerances stay out of them
    pd = lane.run_text("pd_early", ["v(xdut.smp_a)"], 1e-7, lane.PD_OPTIONS)
    assert re.search(r"^\.options trtol=1$", pd, re.M) and "reltol" not in pd and "chgtol" not in pd
    assert "trtol" not in lane.MAIN_OPTIONS


def test_full_levels_by_half_use_neighbours_in_time():
    import lane
    bits = [0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0]
    halves = ["a", "b"] * 8 + ["a"]
    levels = [-0.05, -0.19, -0.25, 0.05, 0.05, 0.20, 0.26, -0.05, -0.05, -0.21, -0.23, 0.05,
              0.05, 0.22, 0.28, -0.05, -0.05]
    full = lane.full_by_half(levels, bits, halves)
    assert full["a"] == pytest.approx((0.27, -0.24))
    assert full["b"] == pytest.approx((0.21, -0.20))
    with pytest.raises(lane.LaneError):
        lane.full_by_half([0.1, -0.1] * 4, [1, 0] * 4, ["a", "b"] * 4)
    with pytest.raises(lane.LaneError):
        lane.full_by_half(levels[:-1], bits, halves)


def test_sources_of_a_replayed_run_hold_only_the_divider_start_and_codes():
    import lane
    codes = {"da": -5, "epa": 71, "ena": -66, "db": 3, "epb": 69, "enb": -70}
    text, _ = lane.sources(1.8, BENCH, 350.0, [0, 1, 1, 0], 5, codes, 117e-12, driven=False)
    assert "Vdata" not in text and "Bclock" not in text and "Bp0" not in text and "Rg3" not in text
    assert re.search(r"^Vsync sync_src 0 pwl", text, re.M)
    assert re.search(r"^Repa_t7 epa_t7 code_hi 1k$", text, re.M)


def test_replay_receiver_takes_the_mux_output_and_drops_the_deserialisers():
    import lane
    text = lane.replay_receiver()
    header = re.match(r"(\.subckt .*?)\n(?!\+)", text, re.S).group(1).replace("+", " ").split()
    assert header[:9] == [".subckt", "letnull_rx_replay", "pad", "ref", "ibias", "equ", "sync", "slip", "clk"]
    assert "letnull_phasemux" not in text and "letnull_deser" not in text
    assert "letnull_clkgen" in text and text.count("letnull_rxhalf") == 2
    assert re.search(r"^Cl_smp_a smp_a vss 12f$", text, re.M) and re.search(r"^Cl_enb enb vss 7f$", text, re.M)
    assert text.rstrip().endswith(".ends letnull_rx_replay")
    # the deck's instance has as many nodes as the replay receiver's ports
    deck = lane.REPLAY_DECK.read_text()
    instance = re.search(r"^Xdut (.*?)letnull_rx_replay$", deck, re.M | re.S).group(1)
    assert len(instance.replace("+", " ").split()) == len(header) - 2
    for name in ("lane_models.spice", "lane_sources.spice", "lane_replay.spice", "lane_run.spice"):
        assert f".include {name}" in deck


def test_replay_receiver_of_a_garbled_netlist_fails(tmp_path):
    import lane
    source = tmp_path / "letnull_rx.spice"
    text = (Path(lane.ROOT) / "netlists" / "letnull_rx.spice").read_text()
    source.write_text(text.replace("letnull_phasemux", "other_mux"))
    with pytest.raises(lane.LaneError):
        lane.replay_receiver(source)
    source.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Xsenb")))
    with pytest.raises(lane.LaneError):
        lane.replay_receiver(source)


def recorded_run(stop=20e-9):
    time = np.linspace(0, stop, 4001)
    step = np.clip((time - 5e-9) / 50e-12, 0, 1)
    run = {"time": time, "v(pad)": 1.8 * step, "v(l_pad)": 0.5 * step, "v(r_pad)": 0.2 * step,
           "v(ck_pad)": 1.8 * step, "v(xdut.clk)": 0.9 * step}
    return run


@pytest.mark.parametrize("shift", [117e-12, -117e-12])
def test_replayed_pads_move_by_the_shift_and_the_clocks_do_not(tmp_path, shift):
    import lane
    text = lane.replay_files(recorded_run(), shift, 15e-9, tmp_path)
    pads = np.loadtxt(tmp_path / "pads.txt")
    clocks = np.loadtxt(tmp_path / "clock.txt")
    assert pads[0, 0] == 0.0 and np.all(np.diff(pads[:, 0]) > 0)
    edge = lm.crossings(pads[:, 0], pads[:, 1], 0.9)[0]
    assert edge == pytest.approx(5.025e-9 + shift, abs=0.1e-12)
    assert lm.crossings(pads[:, 0], pads[:, 2], 0.25)[0] == pytest.approx(edge, abs=0.1e-12)
    assert lm.crossings(clocks[:, 0], clocks[:, 1], 0.9)[0] == pytest.approx(5.025e-9, abs=0.1e-12)
    assert lm.crossings(clocks[:, 0], clocks[:, 2], 0.45)[0] == pytest.approx(5.025e-9, abs=0.1e-12)
    assert "Apads [%v(pad) %v(l_pad) %v(r_pad)] pads_file" in text
    assert "Aclocks [%v(ck_pad) %v(selected)] clocks_file" in text
    assert 'file="pads.txt"' in text and 'file="clock.txt"' in text


def test_replay_of_a_short_or_incomplete_recording_fails(tmp_path):
    import lane
    with pytest.raises(lane.LaneError):
        lane.replay_files(recorded_run(stop=10e-9), 117e-12, 15e-9, tmp_path)
    with pytest.raises(lane.LaneError):
        lane.replay_files(recorded_run(), -117e-12, 19.95e-9, tmp_path)
    run = recorded_run()
    del run["v(xdut.clk)"]
    with pytest.raises(lane.LaneError):
        lane.replay_files(run, 117e-12, 15e-9, tmp_path)
    with pytest.raises(lane.LaneError):
        lane.replay_files({}, 117e-12, 15e-9, tmp_path)


def deserialiser_waves(first_edge, words, stale):
    """div rising every 5 ns from first_edge, and q pins that hold word k's nibbles from just
    after edge k-1; the loads listed in stale hold ones in place of their bits."""
    import lane
    time = np.arange(0, first_edge + 5e-9 * len(words) + 1e-9, 10e-12)
    phase = (time - first_edge) % 5e-9
    div = np.where(phase < 2.5e-9, 1.8, 0.0)
    div[time < first_edge - 10e-12] = 0.0
    data = {"time": time, "v(div)": div}
    index = np.clip(np.floor((time - first_edge) / 5e-9).astype(int) + 1, 0, len(words) - 1)
    for half, offset in (("da", 0), ("db", 1)):
        for bit in range(4):
            level = np.array([1 if k in stale else word[2 * (3 - bit) + offset] for k, word in enumerate(words)])
            data[f"v({half}_q{bit})"] = 1.8 * level[index]
    assert lane.SYNC < first_edge
    return data


@pytest.mark.parametrize("first_edge", [7.5e-9, 11.9e-9, 12.6e-9])
def test_deserialised_skips_the_stale_loads_wherever_they_fall(first_edge):
    import lane
    rng = np.random.default_rng(3)
    words = [list(rng.integers(0, 2, 8)) for _ in range(8)]
    data = deserialiser_waves(first_edge, words, stale={0, 1})
    streams = lane.deserialised(data, 1.8)
    # the loads at the first two edges are left out, half A's nibble first in the first stream
    expected = np.concatenate(words[2:len(words)])
    assert np.array_equal(streams[0][:expected.size], expected)
    swapped = np.array(words[2:]).reshape(-1, 4, 2)[:, :, ::-1].reshape(-1)
    assert np.array_equal(streams[1][:swapped.size], swapped)


def test_deserialised_without_edges_fails():
    import lane
    data = deserialiser_waves(7.5e-9, [[0] * 8] * 4, stale=set())
    with pytest.raises(lane.LaneError):
        lane.deserialised(data, 1.8)


def includes(text):
    return [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".include ")]


def test_models_take_the_half_and_trim_dac_from_the_cells_where_defined(tmp_path):
    import lane
    from types import SimpleNamespace
    cells = tmp_path / "cells.spice"
    setup = SimpleNamespace(header=tmp_path / "header.spice", cells=cells)
    schematic_half = f"{lane.ROOT}/netlists/letnull_rxhalf.spice"
    schematic_dac = f"{lane.ROOT}/netlists/letnull_trimdac.spice"

    # schematic cells only: both parents from the netlists, the half after the DAC and before the receiver
    cells.write_text(".subckt letnull_sampler inp inn clk tp tn q vdd vss\n.ends\n")
    found = includes(lane.models_text(setup))
    assert found[:2] == [str(setup.header), str(cells)]
    assert found.index(schematic_dac) < found.index(schematic_half) < found.index(f"{lane.ROOT}/netlists/letnull_rx.spice")

    # a drawn, extracted half in the cells file, spelt in capitals, stands in both halves
    cells.write_text(".SUBCKT LETNULL_RXHALF in ref int rst equ smp ibias d_tp d_tn\n.ENDS\n"
                     ".subckt letnull_trimdac t7 t6 t5 t4 t3 t2 t1 t0 tp tn vdd vss\n.ends\n")
    found = includes(lane.models_text(setup))
    assert schematic_half not in found and schematic_dac not in found

    # a longer name or a comment does not count as the half
    cells.write_text(".subckt letnull_rxhalf_still in\n.ends\n* .subckt letnull_rxhalf in\n")
    assert schematic_half in includes(lane.models_text(setup))

    cells.unlink()
    with pytest.raises(lane.LaneError):
        lane.models_text(setup)


def test_replay_receiver_keeps_the_six_trim_dacs():
    import lane
    text = lane.replay_receiver()
    assert len(re.findall(r"^Xt\S+ .* letnull_trimdac$", text, re.M)) == 6
    assert re.search(r"^Xa rxo ref int_a rst_a equ smp_a ibias da_tp da_tn epa_tp epa_tn ena_tp ena_tn$", text, re.M)


def test_still_trimdacs_hold_each_ladder_at_its_code():
    import lane
    codes = {"da": -1, "epa": 49, "ena": -45, "db": 3, "epb": 127, "enb": -127}
    text = lane.still_trimdacs(codes)
    for sampler in lane.SAMPLERS:
        body = text[text.index(f".subckt letnull_trimdac_{sampler} "):text.index(f".ends letnull_trimdac_{sampler}")]
        assert not re.search(r"^XMD", body, re.M)
        assert len(re.findall(r"^XR", body, re.M)) == 34
        assert len(re.findall(r"^Rd_c[np][0-7] c[np][0-7] (vdd|vss) 260$", body, re.M)) == 16
    # -1 is ladder code 0111 1110: t7 and t0 low, so cn7 and cn0 to vss and cp7 and cp0 to vdd
    da = text[:text.index(".ends letnull_trimdac_da")]
    assert re.search(r"^Rd_cn7 cn7 vss 260$", da, re.M) and re.search(r"^Rd_cp7 cp7 vdd 260$", da, re.M)
    assert re.search(r"^Rd_cn6 cn6 vdd 260$", da, re.M) and re.search(r"^Rd_cp6 cp6 vss 260$", da, re.M)
    assert re.search(r"^Rd_cn0 cn0 vss 260$", da, re.M) and re.search(r"^Rd_cp0 cp0 vdd 260$", da, re.M)
    # +127 is all ones, -127 all zeros
    epb = text[text.index(".subckt letnull_trimdac_epb"):text.index(".ends letnull_trimdac_epb")]
    assert len(re.findall(r"^Rd_cn\d cn\d vdd", epb, re.M)) == 8
    enb = text[text.index(".subckt letnull_trimdac_enb"):text.index(".ends letnull_trimdac_enb")]
    assert len(re.findall(r"^Rd_cn\d cn\d vss", enb, re.M)) == 8


def test_still_trimdacs_from_the_cells_text_and_bad_inputs():
    import lane
    codes = {"da": -1, "epa": 49, "ena": -45, "db": 3, "epb": 49, "enb": -45}
    source = (Path(lane.ROOT) / "netlists" / "letnull_trimdac.spice").read_text()
    marked = source.replace("* WIRE ESTIMATES", "Cmark tp vss 1f\n* WIRE ESTIMATES")
    assert lane.still_trimdacs(codes, marked).count("Cmark tp vss 1f") == 6
    assert "Cmark" not in lane.still_trimdacs(codes, "* no trim DAC here\n")
    # a DAC whose drivers are not all found fails
    short = "\n".join(line for line in source.splitlines() if not line.startswith("XMDN3P"))
    with pytest.raises(lane.LaneError):
        lane.still_trimdacs(codes, short)
    with pytest.raises(lane.LaneError):
        lane.still_trimdacs({**codes, "epa": 128}, source)
    with pytest.raises(lane.LaneError):
        lane.still_trimdacs({name: codes[name] for name in ("da", "epa")}, source)


def test_replay_receiver_with_held_trim_dacs():
    import lane
    text = lane.replay_receiver(still=True)
    for sampler in lane.SAMPLERS:
        assert len(re.findall(rf"^Xt{sampler} {sampler}_t7 .* {sampler}_tp {sampler}_tn vdd vss letnull_trimdac_{sampler}$",
                              text, re.M)) == 1
    assert not re.search(r"letnull_trimdac$", text, re.M)


def test_simulate_returns_its_own_cpu_and_fails_without_a_raw_file(tmp_path):
    import lane
    deck = "* rc\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1n 1u\nwrite rc.raw\n.endc\n.end\n"
    (tmp_path / "rc.sp").write_text(deck)
    seconds = lane.simulate(tmp_path, "rc", "rc.sp")
    assert 0 <= seconds < 10 and (tmp_path / "rc.raw").is_file()
    (tmp_path / "none.sp").write_text(deck.replace("write rc.raw\n", ""))
    with pytest.raises(lane.LaneError):
        lane.simulate(tmp_path, "none", "none.sp")
    (tmp_path / "bad.sp").write_text(deck.replace("tran 1n 1u", "tran 1n"))
    with pytest.raises(lane.LaneError):
        lane.simulate(tmp_path, "bad", "bad.sp")

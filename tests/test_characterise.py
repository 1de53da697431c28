import json
import math
import re

import numpy as np
import pytest

import characterise as ch

PS = 1e-12
NOMINAL = ch.ROOT / "tests" / "cases" / "model" / "nominal.json"


def pwl_points(line):
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    values = [float(item) for item in body]
    return list(zip(values[0::2], values[1::2]))


def test_data_pwl_edges_and_delays():
    points = pwl_points(ch.data_pwl("d", "n", [0, 1, 1, 0], 1e-9, 1.8))
    # edges before bits 1 and 3, 50 ps wide, centred on the boundaries
    assert [time for time, _ in points[1:]] == pytest.approx([1600 * PS, 1650 * PS, 2850 * PS, 2900 * PS])
    assert [value for _, value in points] == [0.0, 0.0, 1.8, 1.8, 0.0]
    late = pwl_points(ch.data_pwl("d", "n", [0, 1, 1, 0], 1e-9, 1.8, [0, 100 * PS, 0, -50 * PS]))
    assert late[1][0] == pytest.approx(1700 * PS)
    assert late[3][0] == pytest.approx(2800 * PS)


def test_data_pwl_bad_input():
    with pytest.raises(ch.CharError):
        ch.data_pwl("d", "n", [0, 2, 1], 1e-9, 1.8)
    with pytest.raises(ch.CharError):
        ch.data_pwl("d", "n", [], 1e-9, 1.8)
    with pytest.raises(ch.CharError):
        ch.data_pwl("d", "n", [0, 1, 0], 1e-9, 1.8, [0, 0, -600 * PS])


def clock_wave(line):
    """Python function of a bench clock source line."""
    found = re.search(r"V = ([0-9.]+) \* \(1 \+ tanh\(([0-9.]+) \* sin\(([0-9.e+-]+) \* \(time - ([0-9.e+-]+)\)\)\)\)", line)
    half, gain, omega, rise = (float(item) for item in found.groups())
    return lambda time: half * (1 + math.tanh(gain * math.sin(omega * (time - rise))))


@pytest.mark.parametrize("rise", [0.0, 300 * PS, 1100 * PS, 2 * ch.PERIOD + 40 * PS])
def test_clock_rises_through_mid_supply_at_the_given_time(rise):
    value = clock_wave(ch.sine("p", "n", 1.8, rise))
    for time in (rise, rise + ch.PERIOD):
        assert value(time) == pytest.approx(0.9, abs=1e-3)
        assert value(time - 5 * PS) < 0.9 < value(time + 5 * PS)
    # falls half a period later, so the duty cycle is even
    assert value(rise + ch.UI) == pytest.approx(0.9, abs=1e-3)
    assert value(rise + ch.UI - 5 * PS) > 0.9 > value(rise + ch.UI + 5 * PS)
    assert value(rise - ch.PERIOD / 4) < 0.01 and value(rise + ch.PERIOD / 4) > 1.79


def test_clock_edge_time():
    value = clock_wave(ch.sine("p", "n", 1.8, 0.0))
    grid = np.arange(-200 * PS, 200 * PS, 0.1 * PS)
    levels = np.array([value(time) for time in grid])
    edge = grid[np.argmax(levels > 1.62)] - grid[np.argmax(levels > 0.18)]
    assert 60 * PS < edge < 90 * PS


def test_code_bits_are_the_ladder_code():
    assert ch.code_bits(-5) == [0, 1, 1, 1, 1, 0, 1, 0]
    assert ch.code_bits(5) == [1, 0, 0, 0, 0, 1, 0, 1]
    assert ch.code_bits(0) == [1] + [0] * 7
    assert ch.code_bits(-127) == [0] * 8
    assert "Rda_t7 da_t7 code_lo 1k" in ch.code_resistors({"da": -5}, ["da"])
    for bad in (128, -128, 2.5):
        with pytest.raises(ch.CharError):
            ch.code_bits(bad)


def test_matched_delay_known_and_too_few():
    sources = np.arange(10) * 1e-9
    assert ch.matched_delay(sources, sources + 230 * PS) == pytest.approx(230 * PS)
    with pytest.raises(ch.CharError):
        ch.matched_delay(sources[:2], sources[:2] + 1 * PS)


def test_pulse_response_subtracts_the_zero_level():
    time = np.arange(0, 6e-9, 1 * PS)
    edge = 1e-9
    received = np.where((time > edge + 300 * PS) & (time < edge + 925 * PS), 0.05, -0.25)
    pulse = ch.pulse_response(time, received, edge, span=2e-9, step=5 * PS)
    assert pulse[0] == pytest.approx(0.0)
    assert pulse.max() == pytest.approx(0.30)
    assert np.argmax(pulse) * 5 == pytest.approx(305, abs=5)
    assert pulse[-1] == pytest.approx(0.0)
    with pytest.raises(ch.CharError):
        ch.pulse_response(time, received, 5e-9, span=2e-9)
    with pytest.raises(ch.CharError):
        ch.pulse_response(time, received[:-1], edge)


def synthetic_level(half, history, offset):
    # a late window loses level where the next bit differs, an early one where the previous does
    previous, current, following = (int(bit) for bit in history)
    sign = 1 if current else -1
    loss = 0.0
    if offset > 0 and following != current:
        loss = offset / (600 * PS)
    if offset < 0 and previous != current:
        loss = -offset / (600 * PS)
    return sign * 0.25 * (1 - loss) + (0.01 if half == "b" else 0.0)


def synthetic_rows(shifts=range(-4, 4)):
    bits, delays, segments = ch.level_bits()
    edges = np.arange(len(bits)) * ch.UI + delays
    data_delay = 300 * PS
    centres_rx = edges + data_delay + ch.UI / 2
    usable = np.ones(len(bits), dtype=bool)
    instants, centres, halves, levels = [], [], [], []
    base = {"a": 20 * PS, "b": -30 * PS}
    for window in range(2, len(bits) - 2):
        half = "a" if window % 2 == 0 else "b"
        centre = window * ch.UI + data_delay + ch.UI / 2 + base[half]
        index = int(np.argmin(np.abs(centres_rx - centre)))
        history = f"{bits[index - 1]}{bits[index]}{bits[index + 1]}"
        instants.append(centre + 400 * PS)
        centres.append(centre)
        halves.append(half)
        levels.append(synthetic_level(half, history, centre - centres_rx[index]))
    return ch.window_rows(instants, centres, halves, levels, edges, data_delay, bits, usable)


def test_level_table_known_answer_and_order():
    rows = synthetic_rows()
    grid = np.array(ch.OFFSET_STEPS) * ch.STEP
    table = ch.level_table(rows, grid)
    for half in ch.HALVES:
        for history in ch.HISTORIES:
            expected = [synthetic_level(half, history, offset) for offset in grid]
            assert table[half][history] == pytest.approx(expected, abs=0.03)
    # a late window on 0 1 0 keeps less than a full one
    late = list(grid).index(grid[-1])
    assert table["a"]["010"][late] < 0.2 < table["a"]["011"][late]
    assert table["a"]["110"][late] > -0.2 > table["a"]["100"][late]
    assert ch.level_table(rows[::-1], grid)["b"]["101"] == pytest.approx(table["b"]["101"])


def test_level_table_missing_history_or_span_fails():
    rows = synthetic_rows()
    grid = np.array(ch.OFFSET_STEPS) * ch.STEP
    with pytest.raises(ch.CharError):
        ch.level_table([row for row in rows if not (row[0] == "b" and row[1] == "011")], grid)
    with pytest.raises(ch.CharError):
        ch.level_table(rows, np.array([-500 * PS, 0.0, 500 * PS]))


def test_level_bits_cover_every_history_at_both_parities():
    bits, delays, segments = ch.level_bits()
    assert len(segments) == 8
    for first, steps in segments:
        assert delays[first] == pytest.approx(-steps * ch.STEP)
        seen = set()
        for k in range(first + 3, first + len(ch.LEAD) + len(ch.PATTERN) - 1):
            seen.add((k % 2, bits[k - 1], bits[k], bits[k + 1]))
        assert len(seen) == 16


def clock_edges(offsets_ps, step_ps=78.0, skip=None):
    _, reads = ch.code_schedule()
    p0 = np.arange(0, 80e-9, ch.PERIOD)
    edges = {}
    for signal, edge, key, half in ch.CLOCK_EDGES:
        times = []
        for code, (begin, end) in enumerate(reads):
            used = code - 1 if skip == code else code
            offset = (offsets_ps[(signal, edge)] + used * step_ps) * PS
            period_start = p0[p0 <= begin][-1]
            time = period_start + offset % ch.PERIOD
            if time < begin:
                time += ch.PERIOD
            times.append(time)
        edges[(signal, edge)] = np.array(times)
    return p0, edges, reads


OFFSETS = {("int_a", "rise"): 300.0, ("int_a", "fall"): 880.0, ("smp_a", "rise"): 905.0,
           ("int_b", "rise"): 925.0, ("int_b", "fall"): 255.0, ("smp_b", "rise"): 280.0}


def test_clock_table_known_edges():
    p0, edges, reads = clock_edges(OFFSETS)
    table = ch.clock_table(p0, edges, reads)
    assert table["a"]["int_rise_ps"][0] == pytest.approx(300.0, abs=0.01)
    assert table["a"]["int_rise_ps"][5] == pytest.approx(690.0, abs=0.01)
    assert table["b"]["int_fall_ps"][3] == pytest.approx(489.0, abs=0.01)
    # wraps into [0, 1250)
    assert table["a"]["int_rise_ps"][15] == pytest.approx((300 + 15 * 78) % 1250, abs=0.01)
    assert all(0 <= value < 1250 for half in table.values() for values in half.values() for value in values)


def test_clock_table_code_not_taken_or_edges_missing_fails():
    p0, edges, reads = clock_edges(OFFSETS, skip=7)
    with pytest.raises(ch.CharError):
        ch.clock_table(p0, edges, reads)
    p0, edges, reads = clock_edges(OFFSETS)
    edges[("smp_b", "rise")] = edges[("smp_b", "rise")][:-1]
    with pytest.raises(ch.CharError):
        ch.clock_table(p0, edges, reads)
    p0, edges, reads = clock_edges(OFFSETS)
    edges[("int_a", "rise")] = np.delete(edges[("int_a", "rise")], 9)
    with pytest.raises(ch.CharError):
        ch.clock_table(p0, edges, reads)


def test_clock_table_edge_on_the_window_start():
    # an edge a hair before the read window opens, with the next one a period later
    p0, edges, reads = clock_edges(OFFSETS)
    begin = reads[11][0]
    edges[("int_a", "fall")][11] = begin - 0.001 * PS
    edges[("int_a", "fall")] = np.sort(np.append(edges[("int_a", "fall")], begin + ch.PERIOD - 0.002 * PS))
    table = ch.clock_table(p0, edges, reads)
    expected = ((begin + ch.PERIOD - 0.002 * PS) - p0[p0 <= begin + ch.PERIOD][-1]) % ch.PERIOD
    assert table["a"]["int_fall_ps"][11] == pytest.approx(expected * 1e12, abs=0.01)


def test_threshold_table_fills_unreached_from_the_line():
    codes = [-127, -96, -64, -32, 0, 32, 64, 96, 127]
    values = [float("nan"), float("nan"), -125.0, -61.0, 3.0, 67.0, 131.0, float("nan"), float("nan")]
    filled, reached, slope = ch.threshold_table(codes, values)
    assert slope == pytest.approx(2.0)
    assert filled[0] == pytest.approx(3.0 - 254.0)
    assert filled[-1] == pytest.approx(3.0 + 254.0)
    assert filled[4] == 3.0
    assert reached == [False, False, True, True, True, True, True, False, False]


def test_threshold_table_bad_inputs():
    codes = [-127, -96, -64, -32, 0, 32, 64, 96, 127]
    nan = float("nan")
    with pytest.raises(ch.CharError):
        ch.threshold_table(codes, [nan] * 7 + [1.0, 2.0])
    with pytest.raises(ch.CharError):
        ch.threshold_table(codes, [-250, -190, -125, -61, 3, 2, 131, 195, 258])
    with pytest.raises(ch.CharError):
        ch.threshold_table(codes[:8], [1, 2, 3, 4, 5, 6, 7, 8])
    with pytest.raises(ch.CharError):
        ch.threshold_table(codes[::-1], list(range(9)))


def test_workspace_needs_signoff_or_a_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ch.CharError):
        ch.workspace()
    with pytest.raises(ch.CharError):
        ch.workspace("nokit")


# THRESHOLDS OF EACH HALF

HALF_A = [float("nan"), -160.8, -106.4, -59.0, 6.9, 60.4, 109.6, 164.5, float("nan")]
HALF_B = [float("nan"), -150.2, -99.0, -50.3, 10.1, 52.0, 98.7, 151.3, float("nan")]


def test_spread_places_codes_and_leaves_line_codes_empty():
    codes = [-48, -32, -16, 0, 16, 32, 48]
    values = ch.spread(codes, [float(code) * 3 for code in codes])
    assert np.isnan(values[0]) and np.isnan(values[-1])
    assert values[1:-1] == pytest.approx([code * 3.0 for code in codes])
    values = ch.spread(list(ch.RUN_CODES), [-150.0, 2.0, 160.0])
    assert values[1] == -150.0 and values[4] == 2.0 and values[7] == 160.0
    assert sum(np.isfinite(values)) == 3
    with pytest.raises(ch.CharError):
        ch.spread(codes, [1.0] * (len(codes) - 1))


def fake_runs(monkeypatch, offset_mv, reach_mv=200.0):
    """Threshold runs of a line 3.4 mV a code with its centre at offset_mv, nan beyond reach; the
    codes of each run are recorded."""
    runs = []

    def by_half(header, cells, vdd, codes, workdir, name="halves"):
        runs.append(list(codes))
        result = {}
        for half, skew in (("a", 0.0), ("b", 4.0)):
            values = [3.4 * code + offset_mv + skew for code in codes]
            values = [value if abs(value) < reach_mv else float("nan") for value in values]
            result[half] = ch.thresholds.InUse(values, 230.0, -210.0, [0] * len(codes))
        return result

    monkeypatch.setattr(ch.thresholds, "thresholds_by_half", by_half)
    return runs


@pytest.mark.parametrize("offset_mv, second", [(0.0, None), (-90.0, [-16, 16, 32]), (90.0, [-32, -16, 16])])
def test_thresholds_run_again_on_the_side_in_reach(monkeypatch, tmp_path, offset_mv, second):
    runs = fake_runs(monkeypatch, offset_mv)
    setup = ch.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, "tt", "tt", 25.0)
    found = ch.measure_thresholds(setup)
    assert runs[0] == list(ch.RUN_CODES)
    assert runs[1:] == ([second] if second else [])
    samplers, steps = ch.sampler_tables(found)
    for half, skew in (("a", 0.0), ("b", 4.0)):
        assert steps[half] == pytest.approx(3.4)
        assert samplers[half]["threshold_mv"] == pytest.approx(
            [3.4 * code + offset_mv + skew for code in ch.THRESHOLD_CODES])
        assert sum(samplers[half]["measured"]) == (3 if second is None else 5)


@pytest.mark.parametrize("first, second", [(HALF_A, HALF_B), (HALF_B, HALF_A)])
def test_each_half_gets_its_own_sampler_table(first, second):
    samplers, steps = ch.sampler_tables({"a": first, "b": second})
    for half, values in (("a", first), ("b", second)):
        table = samplers[half]
        assert table["codes"] == list(ch.THRESHOLD_CODES)
        assert table["threshold_mv"][1:-1] == pytest.approx(values[1:-1], abs=1e-3)
        assert table["measured"] == [False] + [True] * 7 + [False]
        slope = np.polyfit(ch.THRESHOLD_CODES[1:-1], values[1:-1], 1)[0]
        assert steps[half] == pytest.approx(slope, abs=1e-3)
        assert table["threshold_mv"][-1] == pytest.approx(slope * 127 + np.polyfit(
            ch.THRESHOLD_CODES[1:-1], values[1:-1], 1)[1], abs=1e-2)
    assert samplers["a"]["threshold_mv"] != samplers["b"]["threshold_mv"]


def test_sampler_tables_missing_or_garbled_half_fails():
    with pytest.raises(ch.CharError):
        ch.sampler_tables({"a": HALF_A})
    with pytest.raises(ch.CharError):
        ch.sampler_tables({"a": HALF_A, "b": HALF_B[::-1][:-1] + [1.0]})
    with pytest.raises(ch.CharError):
        ch.sampler_tables({"a": HALF_A, "b": HALF_B[:-1]})


def test_clock_receiver_drops_the_deserialisers_only(tmp_path, monkeypatch):
    text = ch.clock_receiver()
    receiver = (ch.ROOT / "netlists" / "letnull_rx.spice").read_text()
    assert text.startswith(".subckt letnull_rx_clock ") and text.rstrip().endswith(".ends letnull_rx_clock")
    assert "letnull_deser" not in text
    for line in receiver.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XxCc" and fields[-1] != "letnull_deser":
            assert line in text
    assert "Cl_smp_a smp_a vss 12f" in text and "Cl_div div vss 25f" in text
    assert "+ da epa ena vdd vss letnull_rxhalf" in text and "+ db epb enb vdd vss letnull_rxhalf" in text
    assert text.count("letnull_trimdac") == 6
    assert len([line for line in text.splitlines() if line.startswith("Rq_")]) == 24
    # a receiver without its deserialisers or subcircuit line fails
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "letnull_rx.spice").write_text("* nothing\n")
    monkeypatch.setattr(ch, "ROOT", tmp_path)
    with pytest.raises(ch.CharError):
        ch.clock_receiver()



def test_halves_get_a_trim_dac_for_each_sampler():
    text = ch.halves_text()
    lines = text.splitlines()
    dacs = [line.split() for line in lines if line.startswith("Xtrim_")]
    assert len(dacs) == 6
    for sampler, fields in zip(ch.SAMPLERS, dacs):
        assert fields[1:9] == [f"{sampler}_t{bit}" for bit in range(7, -1, -1)]
        assert fields[9:] == [f"{sampler}_tp", f"{sampler}_tn", "vdd_rx", "0", "letnull_trimdac"]
        assert f"Cw_{sampler}_tp {sampler}_tp 0 5f" in lines and f"Cw_{sampler}_tn {sampler}_tn 0 5f" in lines
    assert "Xb rxo ref int_b rst_b equ smp_b ibias" in lines
    assert "+ db_tp db_tn epb_tp epb_tn enb_tp enb_tn" in lines and "+ db epb enb vdd_rx 0 letnull_rxhalf" in lines
    assert text.count("letnull_rxhalf") == 2


def test_shared_halves_take_half_a_trim_nets():
    text = ch.halves_text(shared=True)
    lines = text.splitlines()
    assert [line.split()[0] for line in lines if line.startswith("Xtrim_")] == ["Xtrim_da", "Xtrim_epa", "Xtrim_ena"]
    assert "+ da_tp da_tn epa_tp epa_tn ena_tp ena_tn" in lines and "+ db epb enb vdd_rx 0 letnull_rxhalf" in lines
    assert lines.count("+ da_tp da_tn epa_tp epa_tn ena_tp ena_tn") == 2
    # each shared net keeps both routes
    assert "Cw_da_tp da_tp 0 5f" in lines and "Cw_db_tp da_tp 0 5f" in lines and "Cw_enb_tn ena_tn 0 5f" in lines
    nodes = {node for line in lines for node in line.split()[1:]}
    assert "db_t7" not in nodes and "db_tp" not in nodes and "enb_tn" not in nodes


def test_level_deck_needs_equal_bench_codes(tmp_path, monkeypatch):
    setup = ch.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, "tt", "tt", 25.0)
    (tmp_path / "cells.spice").write_text("")
    period = (np.arange(0.0, ch.PERIOD, ch.MUX_GRID), np.zeros(int(round(ch.PERIOD / ch.MUX_GRID))), 0.3e-9)
    deck, _ = ch.level_deck(setup, period, 0.2e-9, tmp_path)
    assert "Rda_t7 da_t7 code_hi 1k" in deck and "Rdb_t7" not in deck
    assert "Repa_t6 epa_t6 code_hi 1k" in deck and "Rena_t6 ena_t6 code_lo 1k" in deck
    monkeypatch.setitem(ch.BENCH_CODES, "epb", 32)
    with pytest.raises(ch.CharError):
        ch.level_deck(setup, period, 0.2e-9, tmp_path)


def test_includes_take_the_half_from_the_cells_when_drawn(tmp_path):
    cells = tmp_path / "cells.spice"
    setup = ch.Setup(tmp_path / "header.spice", cells, tmp_path, 1.8, "tt", "tt", 25.0)
    cells.write_text(".subckt letnull_sampler inp inn clk tp tn q vdd vss\n.ends\n")
    text = setup.includes()
    assert "netlists/letnull_rxhalf.spice" in text and "netlists/letnull_rx.spice" in text
    assert "netlists/letnull_rx.spice" not in setup.includes(receiver=False)
    cells.write_text(".SUBCKT letnull_rxhalf in ref int rst\n.ends\n")
    text = setup.includes()
    assert "netlists/letnull_rxhalf.spice" not in text and "netlists/letnull_rx.spice" in text


def square_clock(time, rise, high):
    """Trapezoid clock of PERIOD rising through mid-supply at rise (mod PERIOD), 100 ps edges."""
    phase = (time - rise + 50e-12) % ch.PERIOD
    up = np.clip(phase / 100e-12, 0, 1)
    down = np.clip((phase - high) / 100e-12, 0, 1)
    return 1.8 * (up - down)


def test_mux_period_starts_a_quarter_after_a_rise():
    time = np.arange(0, 20e-9, 1e-12)
    clk = square_clock(time, 0.3e-9, 600e-12)
    grid, values, rise = ch.mux_period(time, clk, 1.8, 10e-9)
    assert grid[0] == 0 and grid[-1] < ch.PERIOD and np.allclose(np.diff(grid), ch.MUX_GRID)
    assert rise == pytest.approx(0.75 * ch.PERIOD, abs=2e-12)
    assert np.interp(rise, grid, values) == pytest.approx(0.9, abs=0.02)
    assert values[0] == pytest.approx(1.8) and values.min() == pytest.approx(0.0)


def test_mux_period_needs_a_whole_period():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(ch.CharError):
        ch.mux_period(time, square_clock(time, 0.3e-9, 600e-12), 1.8, 4.5e-9)
    with pytest.raises(ch.CharError):
        ch.mux_period(time, np.zeros_like(time), 1.8, 0.0)


@pytest.mark.parametrize("first_rise", [0.2e-9, 1.9e-9])
def test_tiled_clock_rises_where_asked(first_rise):
    time = np.arange(0, 20e-9, 1e-12)
    period = ch.mux_period(time, square_clock(time, 0.3e-9, 600e-12), 1.8, 10e-9)
    times, values = ch.tiled_clock(period, first_rise, 12e-9)
    assert times[0] == 0 and times[-1] >= 12e-9 and np.all(np.diff(times) > 0)
    rises = ch.lm.crossings(times, values, 0.9, "rise")
    assert np.allclose(rises, first_rise % ch.PERIOD + ch.PERIOD * np.arange(len(rises)), atol=2e-12)
    falls = ch.lm.crossings(times, values, 0.9, "fall")
    assert np.allclose((falls - rises[0]) % ch.PERIOD, 600e-12, atol=2e-12)


def parameter_file():
    params = json.loads(NOMINAL.read_text())
    params["bench"] = {"data_buffer_ps": 51.4, "clock_buffer_ps": 53.5, "phase_buffer_ps": 77.1,
                       "threshold_step_mv": {"a": 3.45, "b": 3.35}}
    return params


def test_table_changes_known_answer_and_wrap():
    before = parameter_file()
    after = parameter_file()
    after["integrator"]["b"]["101"][3] += 2.5
    after["samplers"]["a"]["threshold_mv"][0] -= 4.0
    after["clock"]["a"]["smp_ps"][2] = (before["clock"]["a"]["smp_ps"][2] + 1248.0) % 1250.0   # 2 ps early
    after["data_delay_ps"] += 1.0
    changes = ch.table_changes(before, after)
    assert changes["integrator_mv"] == pytest.approx(2.5)
    assert changes["threshold_mv"] == pytest.approx(4.0)
    assert changes["clock_ps"] == pytest.approx(2.0)
    assert changes["data_delay_ps"] == pytest.approx(1.0)
    assert changes["pulse_mv"] == 0.0 and changes["clock_delay_ps"] == 0.0
    assert ch.table_changes(after, before)["integrator_mv"] == pytest.approx(2.5)
    del after["clock"]["b"]
    with pytest.raises(ch.CharError):
        ch.table_changes(before, after)
    after = parameter_file()
    after["pulse"]["mv"] = after["pulse"]["mv"][:-1]
    with pytest.raises(ch.CharError):
        ch.table_changes(before, after)

import math

import numpy as np
import pytest

import crossed

VDD = 1.8
PERIOD = 1250e-12


# SYNTHETIC CLOCKS

def pulses(time, intervals, edge=20e-12):
    points_t, points_v = [time[0]], [0.0]
    for rise, fall in intervals:
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def generator_waves(width=570e-12, hold=160e-12, precharge=450e-12, lag=10e-12, cycles=12):
    """int, rst and smp of both halves; half b runs half a period after half a."""
    time = np.arange(0, (cycles + 2) * PERIOD, 1e-12)
    waves = {"time": time}
    for half, offset in (("a", 0.0), ("b", PERIOD / 2)):
        opens = 1e-9 + offset + np.arange(cycles) * PERIOD
        waves[f"v(int_{half})"] = pulses(time, [(start, start + width) for start in opens])
        waves[f"v(rst_{half})"] = pulses(time, [(start + width + hold, start + width + hold + precharge)
                                                for start in opens])
        waves[f"v(smp_{half})"] = pulses(time, [(start + width + lag, start + width + lag + 400e-12)
                                                for start in opens])
    return waves


# CLOCK GENERATOR FIGURES

def test_clock_timing_of_known_edges():
    result = crossed.clock_timing(generator_waves(), VDD, after=0)
    assert crossed.spread(result, "width") == pytest.approx((570.0, 570.0), abs=0.5)
    assert crossed.spread(result, "hold") == pytest.approx((160.0, 160.0), abs=0.5)
    assert crossed.spread(result, "precharge") == pytest.approx((450.0, 450.0), abs=0.5)
    assert crossed.spread(result, "gap") == pytest.approx((55.0, 55.0), abs=0.5)
    assert crossed.spread(result, "open") == pytest.approx((70.0, 70.0), abs=0.5)
    assert crossed.spread(result, "lag") == pytest.approx((10.0, 10.0), abs=0.5)


def test_clock_timing_catches_a_doubled_hold_and_an_early_sampler():
    result = crossed.clock_timing(generator_waves(hold=320e-12, precharge=300e-12, lag=-15e-12), VDD, after=0)
    assert crossed.spread(result, "hold")[0] == pytest.approx(320.0, abs=0.5)
    assert crossed.spread(result, "lag")[0] == pytest.approx(-15.0, abs=0.5)


def test_spread_picks_both_ends_in_either_order():
    assert crossed.spread({"hold_a": np.array([150.0, 140.0]), "hold_b": np.array([170.0])}, "hold") == (140.0, 170.0)
    assert crossed.spread({"hold_a": np.array([170.0]), "hold_b": np.array([140.0, 150.0])}, "hold") == (140.0, 170.0)


def test_clock_timing_without_a_precharge_fails():
    waves = generator_waves()
    waves["v(rst_b)"] = 0 * waves["time"]
    with pytest.raises(crossed.CrossedError):
        crossed.clock_timing(waves, VDD, after=0)


# DESERIALISER LAUNCH

def test_launch_after_div():
    time = np.arange(0, 20e-9, 1e-12)
    div = pulses(time, [(2e-9, 4.5e-9), (7e-9, 9.5e-9), (12e-9, 14.5e-9)])
    early = pulses(time, [(2.2e-9, 7.15e-9)])
    late = pulses(time, [(7.45e-9, 12.3e-9)])
    delays = crossed.launch_delays(time, div, [early, late], VDD)
    assert sorted(np.round(delays)) == [150.0, 200.0, 300.0, 450.0]
    assert crossed.launch_delays(time, div, [late, early], VDD).max() == pytest.approx(450.0, abs=0.5)


def test_launch_without_div_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(crossed.CrossedError):
        crossed.launch_delays(time, 0 * time, [pulses(time, [(1e-9, 2e-9)])], VDD)


# HAND-OVER RATIOS

def test_handover_extremes_read_the_offset_side():
    centred = {("a", 0, 1, 0): [0.93, 0.91], ("b", 1, 1, 1): [1.0]}
    late = {("a", 0, 1, 1): [0.62], ("a", 1, 1, 0): [0.97], ("b", 0, 0, 0): [0.95]}
    early = {("b", 1, 1, 0): [0.66], ("b", 0, 1, 1): [0.99], ("a", 1, 1, 1): [0.93]}
    assert crossed.handover_extremes(centred, late, early) == (0.91, 0.66, 0.93)


@pytest.mark.parametrize("first, second", [(0.71, 0.65), (0.65, 0.71)])
def test_handover_extremes_in_either_order(first, second):
    late = {("a", 0, 1, 0): [first, second], ("a", 1, 1, 1): [0.95, 0.92]}
    assert crossed.handover_extremes({("a", 1, 1, 1): [first, second]}, late, {}) == (0.65, 0.71, 0.92)


def test_handover_extremes_of_empty_tables_are_nan():
    assert all(math.isnan(value) for value in crossed.handover_extremes({}, {}, {}))


# SAMPLER FIGURES

def test_threshold_figures_of_a_known_line():
    codes = (-40, 20, 40)
    values = [5.0 + 3.0 * code for code in codes]
    figures = crossed.threshold_figures(codes, values, 300.0, -280.0)
    assert figures["step"] == pytest.approx(3.0)
    assert figures["high"] == pytest.approx(5.0 + 381.0)
    assert figures["low"] == pytest.approx(5.0 - 381.0)
    assert figures["high_limit"] == pytest.approx(375.0)
    assert figures["low_limit"] == pytest.approx(-350.0)
    assert figures["linearity"] == pytest.approx(0.0, abs=1e-9)


def test_threshold_figures_need_two_reached_codes():
    with pytest.raises(Exception):
        crossed.threshold_figures((-40, 20, 40), [float("nan"), float("nan"), 100.0], 300.0, -280.0)


# TABLE

def test_verdict_names_the_misses_only():
    checks = [crossed.Check("window", "540 ps", "545 to 605 ps", False),
              crossed.Check("gap", "50 ps", "25 to 90 ps", True),
              crossed.Check("loss", "2.6 dB", "at 25 C", None)]
    assert crossed.verdict(checks) == "fail: window"
    assert crossed.verdict(checks[1:]) == "pass"
    text = crossed.figures_text(checks)
    assert "window 540 ps (miss) [545 to 605 ps]" in text
    assert "loss 2.6 dB [at 25 C]" in text


def test_table_rows_and_bench_errors():
    rows = [("driver", "ss_cold", [crossed.Check("pad edge", "180 ps", "20 to 250 ps", True)]),
            ("phasemux", "ss_cold", "ngspice phasemux failed")]
    text = crossed.table_rst(rows)
    lines = text.splitlines()
    assert lines[0] == ".. list-table::"
    assert "   * - driver" in lines and "     - pass" in lines
    assert "     - bench failed: ngspice phasemux failed" in lines and "     - fail: bench" in lines


CORNERS = {"ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40},
           "ff_hot_low": {"process": "ff", "vdd": 1.71, "temp": 125}}


def test_document_lists_failed_rows():
    rows = [("clkgen", "ss_cold", [crossed.Check("hold", "246 ps", "150 to 230 ps", False)])]
    text = crossed.document(rows, CORNERS, [crossed.Run("python3 scripts/crossed.py", ("clkgen",), 1.0)])
    assert "make crossed" in text.split("\n\n")[1]
    assert "Rows that failed: clkgen at ss_cold." in text


def test_document_names_the_run():
    rows = [("deser", "ss_cold", [crossed.Check("word errors", "0 of 12", "0", True)])]
    run = crossed.Run("python3 scripts/crossed.py --blocks deser --jobs 2", ("deser",), 2.5)
    intro = crossed.document(rows, CORNERS, [run]).split("\n\n")[1]
    assert "``python3 scripts/crossed.py --blocks deser --jobs 2``" in intro
    assert "schematic block run" in intro and "2.5 CPU minutes" in intro
    assert "Every row passed." in crossed.document(rows, CORNERS, [run])


# RECORD UPDATE

def earlier_record():
    rows = [("driver", "ss_cold", [crossed.Check("pad edge", "180 ps", "20 to 250 ps", True)]),
            ("driver", "ff_hot_low", [crossed.Check("pad edge", "190 ps", "20 to 250 ps", True)]),
            ("clkgen", "ss_cold", [crossed.Check("precharge", "405 ps", "above 420 ps", False)]),
            ("phasemux", "ff_hot_low", "ngspice phasemux failed")]
    run = crossed.Run("python3 scripts/crossed.py --jobs 2", ("driver", "clkgen", "phasemux"), 39.1)
    return crossed.document(rows, CORNERS, [run])


def test_record_reads_back_its_rows_and_run():
    rows, runs = crossed.read_record(earlier_record())
    assert rows[("driver", "ss_cold")] == crossed.Recorded("pad edge 180 ps [20 to 250 ps]", "pass")
    assert rows[("clkgen", "ss_cold")].result == "fail: precharge"
    assert rows[("phasemux", "ff_hot_low")].result == "fail: bench"
    assert len(rows) == 4
    assert runs == [crossed.Run("python3 scripts/crossed.py --jobs 2", ("driver", "clkgen", "phasemux"), 39.1)]


def test_update_replaces_only_the_rerun_block():
    fresh = [("driver", "ss_cold", [crossed.Check("pad edge", "170 ps", "20 to 250 ps", True)]),
             ("driver", "ff_hot_low", [crossed.Check("pad edge", "260 ps", "20 to 250 ps", False)])]
    run = crossed.Run("python3 scripts/crossed.py --blocks driver --update", ("driver",), 1.5)
    rows, runs = crossed.merged(crossed.read_record(earlier_record()), fresh, ["driver"], run)
    assert [(block, name) for block, name, _ in rows] == [("driver", "ss_cold"), ("driver", "ff_hot_low"),
                                                          ("clkgen", "ss_cold"), ("phasemux", "ff_hot_low")]
    assert rows[1][2] == fresh[1][2] and rows[2][2].result == "fail: precharge"
    assert runs == [crossed.Run("python3 scripts/crossed.py --jobs 2", ("clkgen", "phasemux"), 39.1), run]
    text = crossed.document(rows, CORNERS, runs)
    assert "Rows that failed: driver at ff_hot_low, clkgen at ss_cold, phasemux at ff_hot_low." in text
    assert "pad edge 180 ps" not in text and "pad edge 260 ps (miss)" in text
    again_rows, again_runs = crossed.read_record(text)
    assert again_runs == runs and len(again_rows) == 4


def test_update_of_a_garbled_record_fails():
    with pytest.raises(crossed.CrossedError):
        crossed.read_record("Crossed corners\n===============\n\nno table here\n")
    without_run = earlier_record().replace("written by the run", "made by")
    with pytest.raises(crossed.CrossedError):
        crossed.read_record(without_run)


def test_failing_deck_raises(tmp_path):
    with pytest.raises(crossed.CrossedError):
        crossed.run_deck(tmp_path, "broken", "* broken\nXbad a b nosuchmodel\n.control\nop\n.endc\n.end\n")


def test_recorded_command_leaves_out_the_output():
    assert crossed.recorded_command(["--jobs", "2", "--output", "x.rst"]) == "python3 scripts/crossed.py --jobs 2"
    assert crossed.recorded_command(["--output=x.rst", "--blocks", "sampler"]) == \
        "python3 scripts/crossed.py --blocks sampler"
    assert crossed.recorded_command([]) == "python3 scripts/crossed.py"


def test_failed_bench_names_its_folder_in_the_project():
    text = crossed.table_rst([("sampler", "ff_hot_low", f"run failed, see {crossed.ROOT}/build/crossed/x.log")])
    assert "see build/crossed/x.log" in text and str(crossed.ROOT) not in text and "fail: bench" in text


# SAMPLER CELLS

def test_sampler_benches_take_the_trim_dac():
    text = crossed.cells_text(crossed.SAMPLER_CELLS).lower()
    assert ".subckt letnull_sampler " in text and ".subckt letnull_trimdac " in text


@pytest.mark.parametrize("cells", [["letnull_integrator", "letnull_sampler", "letnull_clkgen"],
                                   ["letnull_trimdac", "letnull_sampler", "letnull_clkgen"]])
def test_threshold_cells_hold_the_trim_dac_once(monkeypatch, cells):
    monkeypatch.setattr(crossed.thresholds, "CELLS", cells)
    found = crossed.threshold_cells()
    assert found[:len(cells)] == cells
    assert found.count("letnull_trimdac") == 1 and found.count("letnull_sampler") == 1


def test_missing_cell_fails():
    with pytest.raises(FileNotFoundError):
        crossed.cells_text(["letnull_nosuchcell"])


def test_committed_record_reads_back():
    rows, runs = crossed.read_record(crossed.DOC.read_text())
    assert len(rows) == len(crossed.BLOCKS) * len(crossed.crossed_corners())
    assert sorted(block for run in runs for block in run.blocks) == sorted(crossed.BLOCKS)

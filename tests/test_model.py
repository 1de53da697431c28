import json
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
KNOWN = CASES / "known.json"


def run(model, *args):
    return subprocess.run([str(model), *map(str, args)], capture_output=True, text=True, cwd=ROOT, timeout=600)


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def replay(model, bits, params=KNOWN, codes=CASES / "codes.json", *extra):
    return run(model, "replay", "--params", params, "--codes", codes, "--bits", bits, *extra)


# REFUSALS

@pytest.mark.parametrize("command", [
    ["train", "--codes-out", "/dev/null"],
    ["bench"],
    ["logic"],
    ["stamps"],
    ["replay", "--codes", CASES / "codes.json", "--bits", CASES / "bits.txt"],
])
def test_missing_parameter_file_is_refused(model, command):
    result = run(model, command[0], "--params", CASES / "absent.json", *command[1:])
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("garbled.json", "JSON: unexpected end"),
    ("short_row.json", "integrator.a.011 has 2 values for 3 offsets"),
    ("nokit.json", "not a SKY130 process corner"),
    ("no_integrator.json", "has no integrator table"),
    ("no_clock.json", "has no clock.a table"),
])
def test_bad_parameter_file_is_refused(model, case, message):
    for command in (["logic"], ["bench"], ["stamps"], ["replay", "--codes", CASES / "codes.json", "--bits", CASES / "bits.txt"]):
        result = run(model, command[0], "--params", CASES / case, *command[1:])
        assert result.returncode != 0
        assert message in result.stderr
        assert " = " not in result.stdout


@pytest.mark.parametrize("codes, message", [
    ("codes_out_of_range.json", "code 128 is out of range"),
    ("codes_bad_phase.json", "phase must be an integer 0..15"),
])
def test_bad_codes_are_refused(model, codes, message):
    result = replay(model, CASES / "bits.txt", KNOWN, CASES / codes)
    assert result.returncode != 0
    assert message in result.stderr


def test_garbled_bits_are_refused(model):
    result = replay(model, CASES / "bits_garbled.txt")
    assert result.returncode != 0
    assert "not 0 or 1" in result.stderr


def test_unknown_option_is_refused(model):
    result = run(model, "bench", "--params", KNOWN, "--speed", "2")
    assert result.returncode != 0
    assert "unknown option --speed" in result.stderr


# KNOWN ANSWERS

@pytest.mark.parametrize("half, history, offset, expected", [
    ("a", "001", 50, -220.0),     # between -240 and -200
    ("a", "001", -50, -245.0),    # between -250 and -240
    ("a", "001", 150, -200.0),    # held at the last offset
    ("a", "110", 50, 225.0),
    ("a", "110", -50, 250.0),
    ("b", "001", 50, -176.0),     # half b's table is 0.8 of half a's
])
def test_level_interpolation(model, half, history, offset, expected):
    result = run(model, "level", "--params", KNOWN, "--half", half, "--history", history, "--offset-ps", offset)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["level_mv"] == pytest.approx(expected, abs=1e-3)


# Windows sit 50 ps late in half a and 50 ps early in half b. The worst one is a middle
# bit in one list and an end bit in the other, and the worst zero moves the same way.
@pytest.mark.parametrize("bits, extra, margin, eye", [
    ("bits.txt", [], 172.0, 372.0),
    ("bits.txt", ["--first-half", "b"], 176.0, 352.0),
    ("bits_reversed.txt", [], 176.0, 372.0),
])
def test_margin_known_answer(model, bits, extra, margin, eye):
    result = replay(model, CASES / bits, KNOWN, CASES / "codes.json", *extra)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["margin_mv"] == pytest.approx(margin, abs=1e-3)
    assert values["eye_height_mv"] == pytest.approx(eye, abs=1e-3)
    assert values["bits_compared"] == 8
    assert "half a: window centre 50.0 ps" in result.stdout
    assert "half b: window centre -50.0 ps" in result.stdout


# LANE EQUATIONS WITHOUT THE LOGIC

# In late_loss.json a window that runs late takes the next bit's level and an early one
# loses nothing. Phase 2 puts the windows 184 ps early and phase 7 207 ps late, so only
# phase 7 errs, on the bits followed by a different bit (half of them). The nibbles of
# both halves, read half A first, must give back the sent bits in order.
@pytest.mark.parametrize("phase, low, high", [(2, 0.0, 0.0), (7, 0.4, 0.6)])
def test_lane_errors_follow_the_window(model, phase, low, high):
    result = run(model, "lane", "--params", CASES / "late_loss.json", "--phase", phase)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["bits_compared"] > 50000
    assert low <= values["bit_errors"] / values["bits_compared"] <= high
    assert values["deser_errors"] == 0
    assert values["order_errors"] == 0


def test_logic_bench_reports_every_case(model):
    result = run(model, "logic", "--params", CASES / "nominal.json")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["cases"] == 10
    assert values["failures"] == len(re.findall(r"^  \S+: FAIL ", result.stdout, re.M))
    assert len(re.findall(r"^case ", result.stdout, re.M)) == 10
    assert re.search(r"^case retrain .*: 65 trainings, latency ", result.stdout, re.M)


# LATENCY OVER THE TRAININGS

# Wire 0 takes 22.793 and 24.043 ns (2 UI apart), wires 1 and 2 each move by 1 UI.
def latency_table(tmp_path, lines):
    path = tmp_path / "table.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", ["as written", "lines reversed", "wires reversed"])
def test_latency_summary_known_answer(model, tmp_path, order):
    lines = (CASES / "latencies.txt").read_text().split("\n")[:-1]
    if order == "lines reversed":
        lines = lines[::-1]
    if order == "wires reversed":
        lines = [" ".join(line.split()[::-1]) for line in lines]
    result = run(model, "latency", "--table", latency_table(tmp_path, lines))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["trainings"] == 3
    assert values["trainings_short"] == 0
    assert values["latency_ns"] == pytest.approx(24.043)
    assert values["latency_spread_ui"] == pytest.approx(2.0)


def test_latency_summary_skips_a_wire_without_words(model, tmp_path):
    result = run(model, "latency", "--table", latency_table(tmp_path, ["22.793 22.793", "- 24.043"]))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["trainings_short"] == 1
    assert values["latency_ns"] == pytest.approx(24.043)
    assert values["latency_spread_ui"] == pytest.approx(2.0)


@pytest.mark.parametrize("table, message", [
    ("latencies_garbled.txt", "'22.7x3' is not a latency in ns"),
    ("latencies_uneven.txt", "line 2 has 1 wires, the first line 2"),
    ("absent.txt", "cannot read latency table"),
])
def test_garbled_latency_table_is_refused(model, table, message):
    result = run(model, "latency", "--table", CASES / table)
    assert result.returncode != 0
    assert message in result.stderr
    assert "latency_ns" not in result.stdout


def test_empty_latency_table_is_refused(model, tmp_path):
    result = run(model, "latency", "--table", latency_table(tmp_path, ["", "  "]))
    assert result.returncode != 0
    assert "holds no training" in result.stderr


# The sweep: the first training and 64 retrains at drifts within 120 ps, with a far-die
# reset before every fourth. Its figures are the worst and the spread of the lines it prints.
def test_bench_sweep_reports_the_worst_training(model):
    result = run(model, "bench", "--params", CASES / "nominal.json")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    lines = re.findall(r"^training +(\d+): drift +([+-]\d+\.\d) ps(, far reset at phase \d)?, .*"
                       r"latency (\d+\.\d+) to (\d+\.\d+) ns", result.stdout, re.M)
    assert values["trainings"] == len(lines) == 65
    assert sum(1 for line in lines if line[2]) == 16
    assert all(abs(float(line[1])) <= 120 for line in lines)
    assert len({float(line[1]) for line in lines}) > 32
    highs = [float(line[4]) for line in lines]
    lows = [float(line[3]) for line in lines]
    assert values["latency_ns"] == pytest.approx(max(highs), abs=1e-3)
    assert values["latency_spread_ui"] >= (max(lows) - min(lows)) / 0.625 - 1e-3
    # one far-to-near timing gives one word boundary, whatever the sync outcomes
    assert values["latency_spread_ui"] == 0


# The nominal table puts the receiver input 200 ps after the driver and wire 0's skew
# within 20 ps of that. The word register follows its capture edge by one word clock
# period, the 16 bits take 16 UI less the part of the first bit before its window, and
# the stamps add up to the latency that the checker measures for the word.
def test_stamps_follow_one_word_to_the_register(model):
    result = run(model, "stamps", "--params", CASES / "nominal.json")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    rows = ["stamp_input_ns", "stamp_bits_ns", "stamp_sampler_ns", "stamp_deserialiser_ns", "stamp_capture_ns",
            "stamp_word_ns"]
    assert values["stamp_input_ns"] == pytest.approx(0.200, abs=0.020)
    assert 9.4 < values["stamp_bits_ns"] < 10.7
    assert 0 <= values["stamp_sampler_ns"] < 0.1
    assert 0 < values["stamp_deserialiser_ns"] <= 1.5
    assert 0.1 <= values["stamp_capture_ns"] <= 5.0
    assert values["stamp_word_ns"] == pytest.approx(5.0, abs=1e-6)
    assert sum(values[row] for row in rows) == pytest.approx(values["latency_ns"], abs=1e-3)
    assert values["stamp_total_ns"] == pytest.approx(values["latency_ns"], abs=1e-3)


# CALIBRATION FAILURE

@pytest.mark.parametrize("shift, flagged", [(0.0, 1), (-0.3, 0), (0.3, 0)])
def test_off_centre_trim_range_clears_the_flag(model, tmp_path, shift, flagged):
    params = json.loads((CASES / "nominal.json").read_text())
    for half in ("a", "b"):
        table = params["samplers"][half]["threshold_mv"]
        offset = shift * (table[-1] - table[0]) / 2
        params["samplers"][half]["threshold_mv"] = [value + offset for value in table]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    result = run(model, "bench", "--params", path)
    assert result.returncode == 0, result.stderr
    assert len(re.findall(r"^calibration run: offset [+-]\d", result.stdout, re.M)) == 2
    values = figures(result.stdout)
    assert values["cal_fail_flagged"] == flagged
    assert values["cal_fail_others"] == 0

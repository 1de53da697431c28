import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sampler_char as char  # noqa: E402
import thresholds as th  # noqa: E402
from corner import header  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sampler"
SAMPLER = ROOT / "netlists" / "letnull_sampler.spice"
TRIMDAC = ROOT / "netlists" / "letnull_trimdac.spice"
NETLIST = SAMPLER.read_text() + TRIMDAC.read_text()
VDD = 1.8
LSB_TT_MV = 3.5            # nominal DAC step at tt
IN_USE_CM_TT = 1.83        # integrator outputs as the samplers fire at tt, pumped above vdd by their precharge


# SYNTHETIC WAVEFORMS

def synthetic_run(trip_mv, levels_mv, polarity=1):
    """Clock and q as the staircase bench would write them, for a given trip point."""
    cycles = len(levels_mv)
    time = np.arange(0.0, (char.FIRST_RISE_PS + cycles * char.PERIOD_PS) * 1e-12, 5e-12)
    clk = np.zeros_like(time)
    q = np.zeros_like(time)
    for index, level in enumerate(levels_mv):
        rise = (char.FIRST_RISE_PS + index * char.PERIOD_PS) * 1e-12
        clk[(time >= rise) & (time < rise + char.HIGH_PS * 1e-12)] = VDD
        bit = (level > trip_mv) if polarity > 0 else (level <= trip_mv)
        q[time >= rise + 200e-12] = VDD * bit
    return time, clk, q


def test_known_crossing_is_found():
    levels = np.linspace(-100.0, 100.0, 65)
    time, clk, q = synthetic_run(12.3, levels)
    bits = char.decisions(time, clk, q, VDD, len(levels))
    low, high = char.crossing(levels, bits)
    assert low < 12.3 <= high
    assert high - low == pytest.approx(200.0 / 64)


def test_factor_of_two_is_caught():
    levels = np.linspace(-100.0, 100.0, 65)
    time, clk, q = synthetic_run(40.0, levels)
    low, high = char.crossing(levels, char.decisions(time, clk, q, VDD, len(levels)))
    assert not low < 20.0 <= high


def test_swapped_polarity_raises():
    levels = np.linspace(-100.0, 100.0, 65)
    time, clk, q = synthetic_run(5.0, levels, polarity=-1)
    with pytest.raises(char.SamplerCharError, match="polarity"):
        char.crossing(levels, char.decisions(time, clk, q, VDD, len(levels)))


def test_missing_clock_edge_raises():
    levels = np.linspace(-100.0, 100.0, 17)
    time, clk, q = synthetic_run(5.0, levels)
    with pytest.raises(char.SamplerCharError, match="clock rises"):
        char.decisions(time, clk, q, VDD, len(levels) + 1)


def test_trip_outside_staircase_raises():
    levels = np.linspace(-100.0, 100.0, 17)
    with pytest.raises(char.SamplerCharError, match="above"):
        char.crossing(levels, [0] * len(levels))
    with pytest.raises(char.SamplerCharError, match="below"):
        char.crossing(levels, [1] * len(levels))


def test_several_flips_raise():
    levels = np.linspace(-100.0, 100.0, 8)
    with pytest.raises(char.SamplerCharError, match="change 3 times"):
        char.crossing(levels, [0, 0, 1, 0, 1, 1, 1, 1])


def test_undecided_q_raises():
    levels = np.linspace(-100.0, 100.0, 9)
    time, clk, q = synthetic_run(5.0, levels)
    q[:] = VDD / 2
    with pytest.raises(char.SamplerCharError, match="undecided"):
        char.decisions(time, clk, q, VDD, len(levels))


@pytest.mark.parametrize("code, bits", [
    (0, "10000000"), (64, "11000000"), (-64, "00111111"), (-1, "01111110"), (127, "11111111"),
    (-5, "01111010")])
def test_code_mapping(code, bits):
    assert char.code_bits(code) == [int(bit) for bit in bits]


def test_code_out_of_range_raises():
    with pytest.raises(char.SamplerCharError):
        char.code_bits(128)
    with pytest.raises(char.SamplerCharError):
        char.code_bits("-x")
    with pytest.raises(char.SamplerCharError):
        char.code_tag("-x")


def test_negative_zero():
    assert char.code_bits("-0") == [0] + [1] * 7
    assert char.code_bits("+0") == char.code_bits(0) == [1] + [0] * 7
    assert char.code_tag("-0") == "n0" and char.code_tag(0) == "p0"


def test_pins_are_the_ladder_bits():
    assert SAMPLER.read_text().splitlines()[0].split() == [
        ".subckt", "letnull_sampler", "inp", "inn", "clk", "tp", "tn", "q", "vdd", "vss"]
    assert TRIMDAC.read_text().splitlines()[0].split() == [
        ".subckt", "letnull_trimdac", "t7", "t6", "t5", "t4", "t3", "t2", "t1", "t0", "tp", "tn", "vdd", "vss"]
    sources = char.code_sources(-5, 1.8, "a")
    assert sources[0] == "Vt7a t7a 0 0.0" and sources[-1] == "Vt0a t0a 0 0.0" and sources[1] == "Vt6a t6a 0 1.8"
    assert char._port_list("a").split() == [f"t{bit}a" for bit in range(7, -1, -1)]


def test_sampler_sits_on_its_own_trim_dac():
    lines = char.trimmed_sampler("duta", "a", "inpa", "inna", "cka", "qa", "dda")
    assert lines[0].split() == ["Xtrima"] + [f"t{bit}a" for bit in range(7, -1, -1)] + [
        "tpa", "tna", "vdd_b", "vss_b", "letnull_trimdac"]
    assert "Cw_tpa tpa 0 5f" in lines and "Cw_tna tna 0 5f" in lines
    assert lines[-1] == "Xduta inpa inna cka tpa tna qa dda vss_b letnull_sampler"


def test_netlist_without_the_trim_dac_fails(tmp_path):
    for text in (SAMPLER.read_text(), TRIMDAC.read_text(), ""):
        with pytest.raises(char.SamplerCharError, match="holds no"):
            char.trip_deck(".param vdd=1.8\n", text, 0, [0.0, 1.0], 1.65, 1.8, "trip.dat")
        with pytest.raises(char.SamplerCharError, match="holds no"):
            char.input_cap_ff(".param vdd=1.8\n", text, tmp_path)
    char.require_cells(NETLIST)


def test_transistors_and_ladder_drive():
    devices = {}
    for path in (SAMPLER, TRIMDAC):
        devices[path] = {line.split()[0]: line.split()[1:5] for line in path.read_text().splitlines()
                         if line.startswith(("XM", "XR"))}
    assert sum(name.startswith("XM") for name in devices[SAMPLER]) == 23
    assert sum(name.startswith("XM") for name in devices[TRIMDAC]) == 32
    assert devices[SAMPLER]["XMTP"][1] == "gp" and devices[SAMPLER]["XMTN"][1] == "gn"
    assert devices[SAMPLER]["XRPO"][:2] == ["tp", "gp"] and devices[SAMPLER]["XRNO"][:2] == ["tn", "gn"]
    # t_i drives ladder P's leg through one inverter and ladder N's through two, so tn rises with the code
    dac = devices[TRIMDAC]
    for bit in range(8):
        for kind in "NP":
            assert dac[f"XMDP{bit}{kind}"][:2] == [f"cp{bit}", f"t{bit}"]
            assert dac[f"XMDN{bit}{kind}"][:2] == [f"cn{bit}", f"cp{bit}"]
        assert dac[f"XRPL{bit}"][0] == f"cp{bit}" and dac[f"XRNL{bit}"][0] == f"cn{bit}"
    assert dac["XRPL7"][1] == "tp" and dac["XRNL7"][1] == "tn"


@pytest.mark.parametrize("code, ladder", [
    ("-0", 127), (0, 128), (1, 129), (-1, 126), (-127, 0), (127, 255), (-5, 122), (64, 192), (-64, 63)])
def test_offset_binary(code, ladder):
    assert char.offset_binary(code) == ladder


def test_mismatch_header():
    text = char.mismatch_header(".param MC_MM_SWITCH=0\n.option seed=1\n.param vdd=1.8\n", 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text and "seed=1\n" not in text
    with pytest.raises(char.SamplerCharError):
        char.mismatch_header(".param vdd=1.8\n", 7)


def test_gate_rows(tmp_path):
    log = tmp_path / "gates.log"
    log.write_text("noise\ngates 0 1.62 1.61\ngates 1 1.60 1.63\n")
    assert char.read_gates(log, 2) == pytest.approx([10.0, -30.0])
    for text in ("gates 0 1.62 1.61\n", "gates 0 1.62 1.61\ngates 2 1.6 1.6\n", "gates 0 1.62\ngates 1 1 1\n",
                 "gates 0 1.62 x\ngates 1 1 1\n"):
        log.write_text(text)
        with pytest.raises(char.SamplerCharError):
            char.read_gates(log, 2)


def resolve_difference(trip_mv, tau_ps=30.0):
    """a less b resolve time for inputs 5 mV either side of a centre, for a given trip."""
    def difference(centre):
        a = 200.0 - tau_ps * np.log(5.0 + centre - trip_mv)
        b = 200.0 - tau_ps * np.log(5.0 - centre + trip_mv)
        return a - b, centre
    return difference


@pytest.mark.parametrize("trip", [2.6, -1.9])
def test_balanced_centre_finds_the_trip(trip):
    centre, last = char.balanced(resolve_difference(trip), trip + 0.8)
    assert centre == pytest.approx(trip, abs=0.1)
    assert last == centre


def test_balanced_centre_raises_when_resolve_ignores_the_input():
    with pytest.raises(char.SamplerCharError):
        char.balanced(lambda centre: (10.0, centre), 0.0)
    with pytest.raises(char.SamplerCharError):
        char.balanced(lambda centre: (10.0 + centre, centre), 0.0)


# OUTPUT FILES

def test_table_case_is_read():
    table = char.read_table(CASES / "good.dat", ["v(q)", "v(clk)"])
    assert table["time"][-1] == pytest.approx(3e-9)
    assert table["v(q)"][2] == pytest.approx(1.8)


@pytest.mark.parametrize("case", ["garbled.dat", "short.dat", "columns.dat", "absent.dat"])
def test_bad_table_raises(case):
    with pytest.raises(char.SamplerCharError):
        char.read_table(CASES / case, ["v(q)", "v(clk)"])


def test_header_without_vdd_raises():
    with pytest.raises(char.SamplerCharError):
        char.header_vdd(".temp 25\n")
    assert char.header_vdd(".temp 25\n.param vdd=1.71\n") == pytest.approx(1.71)


def test_history_needs_a_previous_decision(tmp_path):
    with pytest.raises(char.SamplerCharError, match="before"):
        char.history_trip_mv(".param vdd=1.8\n", "", 0, tmp_path, 2, 0.0)


def test_failing_ngspice_raises(tmp_path):
    with pytest.raises(char.SamplerCharError):
        char.run_ngspice("* broken deck\nXbad a b nosuchmodel\n.control\ntran 1p 1n\nquit\n.endc\n.end\n",
                         tmp_path, "broken")


# TRANSISTOR RUNS

def test_dac_step_sign_and_size_at_tt(tmp_path):
    text = header("tt")
    netlist = NETLIST
    # at the level the samplers see in use; 1.65 V never occurs there
    zero = char.trip_mv(text, netlist, 0, tmp_path, vcm=IN_USE_CM_TT)
    plus = char.trip_mv(text, netlist, 64, tmp_path, vcm=IN_USE_CM_TT)
    step = (plus - zero) / 64
    assert 2.8 <= step <= 4.0


def test_range_at_ss_hot(tmp_path):
    text = header("ss_hot")
    netlist = NETLIST
    high = char.trip_mv(text, netlist, 127, tmp_path)
    low = char.trip_mv(text, netlist, -127, tmp_path)
    assert high >= 360.0
    assert low <= -360.0


def test_history_at_code_100_at_tt(tmp_path):
    text = header("tt")
    netlist = NETLIST
    centre = char.trip_mv(text, netlist, 100, tmp_path)
    after_ones = char.history_trip_mv(text, netlist, 100, tmp_path, 1, centre)
    after_zeros = char.history_trip_mv(text, netlist, 100, tmp_path, 0, centre)
    assert abs(after_ones - after_zeros) <= 2 * LSB_TT_MV


def test_five_millivolts_resolve_in_hold_at_ss_hot(tmp_path):
    hold = char.HOLD_BY_CORNER_PS["ss_hot"]
    result = char.timing(header("ss_hot"), NETLIST, tmp_path, vin_mv=5.0, hold_ps=hold)
    for tag in ("a", "b"):
        assert result[tag]["correct"]
        assert result[tag]["resolve_ps"] < hold
        assert result[tag]["clk_to_q_ps"] < 400.0


def test_zeros_one_step_apart_under_mismatch(tmp_path):
    # With ladders swapped onto the trim gates by the sign, -0 and +0 lay up to 9 steps apart
    # under mismatch, either way round.
    text = header("tt")
    netlist = NETLIST
    step = 0.2 * char.header_vdd(text) / 128 * 1000
    for seed in range(1, 7):
        split = char.gate_split_mv(char.mismatch_header(text, seed), netlist, [-1, "-0", 0, 1], tmp_path, f"gates{seed}")
        steps = [(low - high) / step for low, high in zip(split, split[1:])]
        assert 0.8 <= steps[0] <= 1.2 and 0.8 <= steps[2] <= 1.2, f"seed {seed}: steps {steps}"
        assert -0.5 <= steps[1] <= 2.5, f"seed {seed}: -0 to +0 is {steps[1]:.2f} steps"


# THRESHOLDS IN USE ACROSS THE TRIM DAC'S MOVE

PRE_SPLIT = tomllib.loads((CASES / "pre_split_thresholds.toml").read_text())


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_thresholds_unmoved_by_the_separate_trim_dac(corner, tmp_path, monkeypatch, extracted_half):
    monkeypatch.setattr(th, "SERVO_CYCLES", PRE_SPLIT["servo_cycles"])
    codes = PRE_SPLIT["codes"]
    before = PRE_SPLIT[corner]["thresholds_mv"]
    step = (before[-1] - before[0]) / (codes[-1] - codes[0])
    header_file, cells, vdd = th.prepare(corner, tmp_path, half=extracted_half)
    found = th.thresholds_in_use(header_file, cells, vdd, codes, tmp_path)
    assert found.v0_one_mv == pytest.approx(PRE_SPLIT[corner]["v0_one_mv"], rel=0.02)
    assert found.v0_zero_mv == pytest.approx(PRE_SPLIT[corner]["v0_zero_mv"], rel=0.02)
    for code, old, new in zip(codes, before, found.thresholds_mv):
        assert abs(new - old) <= step, f"code {code:+d}: {new:.1f} mV against {old:.1f} mV before, step {step:.2f} mV"

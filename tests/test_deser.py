import numpy as np
import pytest

from test_clkgen import (CORNERS, NETLISTS, PERIOD, SETTLE, Runs, buffered, clkgen_bench, control, corners,
                         crossings, delays, finish_run, level_source, read_waves, start_run)

CASES = NETLISTS.parent / "tests" / "cases" / "clkgen"
STOP = 40e-9
START = 500e-12
SYNC = 5e-9
SLIPS = ((24e-9, 27e-9),)
# sampler output after its own sampler clock: latest at the slow corner, earliest at the fast one
LAUNCH = {"ss_hot": 300e-12, "ff_cold": 150e-12}
SEED = 7
RAIL = 0.15


def sampler_delay(corner, folder):
    """Delay from each falling edge of the clock source to the rising edge of smp_a."""
    stop = 6e-9
    deck = clkgen_bench(corner, stop, START, SYNC, ()) + control(stop, "pre.txt", ["v(smp_a)"])
    waves = finish_run(start_run(deck, folder, "pre"), folder, "pre", "pre.txt", stop)
    rise = crossings(waves["time"], waves["v(smp_a)"], corners()[corner]["vdd"] / 2, True)
    return (rise[-1] - START - PERIOD / 2) % PERIOD


def deser_bench(corner, delay, launch_delay, stop=STOP, probes=()):
    cycles = int(stop / PERIOD) + 1
    rng = np.random.RandomState(SEED)
    bits = {"a": rng.randint(0, 2, cycles), "b": rng.randint(0, 2, cycles)}
    smp_a = START + PERIOD / 2 + delay + np.arange(cycles) * PERIOD
    launch = {"a": smp_a + launch_delay, "b": smp_a + PERIOD / 2 + launch_delay}
    deck = clkgen_bench(corner, stop, START, SYNC, SLIPS, loads=False).replace(
        ".include", ".options klu\n.include", 1)
    deck += "\n".join([
        "Vdeser vdeser 0 {vdd}",
        "* two sampler clocks, four more deserialisers",
        "Cload_smp_a smp_a 0 57f", "Cload_smp_b smp_b 0 57f", "Cload_div div 0 20f",
        f".include {NETLISTS / 'letnull_deser.spice'}",
        "Xdeser_a din_a smp_b div qa3 qa2 qa1 qa0 vdeser 0 letnull_deser",
        "Xdeser_b din_b smp_a div qb3 qb2 qb1 qb0 vdeser 0 letnull_deser",
        "* capture flops of the logic",
    ] + [f"Cload_q{half}{k} q{half}{k} 0 5f" for half in "ab" for k in range(4)]) + "\n"
    for half in "ab":
        changes = list(zip(launch[half], bits[half]))
        deck += buffered(f"din_{half}", level_source(f"din_{half}", f"din_{half}_src", changes))
    vectors = ["v(smp_a)", "v(smp_b)", "v(div)", "v(din_a)", "v(din_b)"]
    vectors += [f"v(q{half}{k})" for half in "ab" for k in range(4)] + ["i(vdeser)"] + list(probes)
    return deck + control(stop, "deser.txt", vectors), bits, launch


def deser_run(tmp_path_factory, corner):
    folder = tmp_path_factory.mktemp(corner)
    delay = sampler_delay(corner, folder)
    deck, bits, launch = deser_bench(corner, delay, LAUNCH[corner])
    return finish_run(start_run(deck, folder, "deser"), folder, "deser", "deser.txt", STOP), bits, launch


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return Runs(lambda corner: deser_run(tmp_path_factory, corner))


# each corner's runs are a test group of their own, so that parallel workers share them
BY_CORNER = [pytest.param(corner, marks=pytest.mark.xdist_group(f"deser_{corner}")) for corner in CORNERS]


# WORD CHECKS

def expected_words(div_rise, shift, bits, launch):
    """Four bits last shifted in before each div rise, oldest first."""
    shifted = []
    for edge in shift:
        sent = np.nonzero(launch < edge)[0]
        shifted.append(bits[sent[-1]] if len(sent) else 0)
    words = []
    for edge in div_rise:
        last = np.nonzero(shift < edge)[0][-4:]
        words.append([int(shifted[index]) for index in last])
    return words


def read_word(waves, half, time, vdd):
    """Outputs at a time, oldest first; a level away from both rails is an error."""
    index = np.searchsorted(waves["time"], time)
    levels = [waves[f"v(q{half}{k})"][index] for k in (3, 2, 1, 0)]
    for level in levels:
        if RAIL * vdd < level < (1 - RAIL) * vdd:
            raise ValueError(f"output at {level:.3f} V at {time:.3e} s")
    return [int(level > vdd / 2) for level in levels]


def word_errors(waves, corner, bits, launch, stop=STOP):
    """Words that differ from the bits sent, per half, as (div edge, got, expected)."""
    vdd = corners()[corner]["vdd"]
    time = waves["time"]
    div_rise = crossings(time, waves["v(div)"], vdd / 2, True)
    div_rise = div_rise[div_rise + 4 * PERIOD < stop]
    errors = {}
    for half, shift_clock in (("a", "smp_b"), ("b", "smp_a")):
        shift = crossings(time, waves[f"v({shift_clock})"], vdd / 2, True)
        expected = expected_words(div_rise, shift, bits[half], launch[half])
        got = [read_word(waves, half, edge + 1.5e-9, vdd) for edge in div_rise]
        errors[half] = [(edge, a, b) for edge, a, b in zip(div_rise, got, expected) if a != b]
    return div_rise, errors


def test_expected_words_on_known_sequence():
    shift = np.arange(10) * 1.0 + 0.5
    launch = np.arange(10) * 1.0
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0])
    assert expected_words(np.array([4.7, 8.7]), shift, bits, launch) == [[0, 0, 1, 1], [1, 0, 1, 0]]
    # a bit launched just after its shift edge belongs to the next edge
    late = launch + 0.6
    assert expected_words(np.array([4.7, 8.7]), shift, bits, late) == [[1, 0, 0, 1], [1, 1, 0, 1]]


def test_read_word_on_known_levels():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    waves = {"time": time, "v(qx3)": np.array([0, 1.8, 1.8, 0.9]), "v(qx2)": np.zeros(4),
             "v(qx1)": np.full(4, 1.8), "v(qx0)": np.array([1.8, 0.05, 0.05, 0.05])}
    assert read_word(waves, "x", 1.0, 1.8) == [1, 0, 1, 0]
    assert read_word(waves, "x", 0.0, 1.8) == [0, 0, 1, 1]
    with pytest.raises(ValueError):
        read_word(waves, "x", 3.0, 1.8)


def test_waves_reader_fails_on_bad_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_waves(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        read_waves(CASES / "garbled.txt")


@pytest.mark.parametrize("corner", BY_CORNER)
def test_sampler_output_timing(runs, corner):
    waves, _, _ = runs[corner]
    vdd = corners()[corner]["vdd"]
    for half, own in (("a", "smp_a"), ("b", "smp_b")):
        clock = crossings(waves["time"], waves[f"v({own})"], vdd / 2, True)
        din = waves[f"v(din_{half})"]
        change = np.sort(np.concatenate([crossings(waves["time"], din, vdd / 2, rising) for rising in (True, False)]))
        lag = np.array([edge - clock[clock < edge][-1] for edge in change if edge > SETTLE])
        assert len(lag) > 5
        assert lag.min() > 100e-12 and lag.max() < 450e-12, lag


@pytest.mark.parametrize("corner", BY_CORNER)
def test_words(runs, corner):
    waves, bits, launch = runs[corner]
    div_rise, errors = word_errors(waves, corner, bits, launch)
    assert len(div_rise) >= 5
    assert np.count_nonzero(np.isclose(np.diff(div_rise), 5 * PERIOD, atol=20e-12)) == len(SLIPS)
    assert errors == {"a": [], "b": []}


@pytest.mark.parametrize("corner", BY_CORNER)
@pytest.mark.parametrize("half", "ab")
def test_outputs_change_only_after_div(runs, corner, half):
    waves, _, _ = runs[corner]
    vdd = corners()[corner]["vdd"]
    time = waves["time"]
    div_rise = crossings(time, waves["v(div)"], vdd / 2, True)
    for k in range(4):
        q = waves[f"v(q{half}{k})"]
        for edge in np.concatenate([crossings(time, q, vdd / 2, rising) for rising in (True, False)]):
            assert edge < div_rise[0] or delays(div_rise[div_rise < edge][-1:], np.array([edge]))[0] < 600e-12

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import corner  # noqa: E402

DRIVER = ROOT / "netlists" / "letnull_driver.spice"
CHANNEL = ROOT / "channel" / "letnull_channel.spice"
RXIN = ROOT / "netlists" / "letnull_rxin.spice"

BENCH_INVERTER = """.subckt bench_inverter a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter
"""

ROUT_BODY = """Vdd vdd 0 {vdd}
Xlow 0 out_low vdd 0 letnull_driver
Xhigh vdd out_high vdd 0 letnull_driver
Ilow 0 out_low 0
Ihigh 0 out_high 0
.control
set num_threads=1
dc Ilow -1m 1m 2m
let rout_low = (v(out_low)[1] - v(out_low)[0]) / 2m
print rout_low
dc Ihigh -1m 1m 2m
let rout_high = (v(out_high)[1] - v(out_high)[0]) / 2m
print rout_high
.endc"""


def simulate(folder, corner_name, body, names):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / "header.spice").write_text(corner.header(corner_name))
    deck = folder / "driver.sp"
    deck.write_text(f"driver bench\n.include header.spice\n.include {DRIVER}\n.include {RXIN}\n.include {CHANNEL}\n{BENCH_INVERTER}{body}\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        pytest.fail(f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    found = {}
    for line in run.stdout.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(?:\s|$)", line, re.I)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        pytest.fail(f"no value for {missing} in:\n{run.stdout[-3000:]}")
    return found


UNIT = 625e-12
SOURCE_EDGE = 50e-12

# One-bit pulses of both signs, runs of two to four, and then the complement, so every pattern
# of neighbouring bits is sent as a one and as a zero and the channel's memory cancels.
PATTERN = [0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1, 1, 1, 0, 1, 1, 0]
DUTY_BITS = [0, 0] + PATTERN + [1 - bit for bit in PATTERN] + [0, 0]
DUTY_LIMIT = 15e-12


def bits_source(bits, unit=UNIT, edge=SOURCE_EDGE):
    """PWL points for a bit sequence starting at zero; each bit starts at its index times unit."""
    points = ["0 0"]
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            start = index * unit
            levels = ("0", "{vdd}")
            points.append(f"{start:g} {levels[level]} {start + edge:g} {levels[bit]}")
            level = bit
    return "pwl(" + " ".join(points) + ")"


# Data pass two bench inverters before the driver. The neighbours' drivers hold a low and b
# high, and every far pad carries a receiver input with its reference divider, as in the lane.
def link(source):
    return f"""Vdd vdd 0 {{vdd}}
Vdata vdd_data 0 {{vdd}}
Vbench vdd_bench 0 {{vdd}}
Vsrc src 0 {source}
XB1 src s1 vdd 0 bench_inverter
XB2 s1 din vdd 0 bench_inverter
Vin_sense din din_driver 0
Xdata din_driver pad_near vdd_data 0 letnull_driver
Xa 0 a_near vdd 0 letnull_driver
Xb vdd b_near vdd 0 letnull_driver
Xchannel a_near pad_near b_near a_far pad_far b_far 0 letnull_channel
Rref1 vdd_bench ref 10k
Rref2 ref 0 10k
Cref ref 0 2p
Xrx pad_far ref rx_out vdd 0 letnull_rxin
Xrx_a a_far ref a_out vdd 0 letnull_rxin
Xrx_b b_far ref b_out vdd 0 letnull_rxin
Crx_out rx_out 0 20f
Crx_a a_out 0 20f
Crx_b b_out 0 20f
"""


# Data rise at 1 ns and fall at 3 ns at the source.
LINK = link("pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)")


EDGES = ["near_rise", "near_fall", "far_rise", "far_fall"]


def edge_body():
    """The link deck with 10-90 % measures of the pad edges at both ends."""
    measures = []
    for edge in EDGES:
        pad = "pad_near" if edge.startswith("near") else "pad_far"
        if edge.endswith("rise"):
            measures.append(f".meas tran {edge} trig v({pad}) val={{0.1*vdd}} rise=1 targ v({pad}) val={{0.9*vdd}} rise=1")
        else:
            measures.append(f".meas tran {edge} trig v({pad}) val={{0.9*vdd}} fall=1 targ v({pad}) val={{0.1*vdd}} fall=1")
    return LINK + "\n".join(measures) + "\n.control\nset num_threads=1\ntran 1p 5n\n.endc"

def test_pad_edge_at_ss_hot(tmp_path):
    found = simulate(tmp_path, "ss_hot", edge_body(), EDGES)
    for edge in EDGES:
        assert 20e-12 < found[edge] <= 250e-12, (edge, found[edge])


def test_output_resistance_at_tt(tmp_path):
    found = simulate(tmp_path, "tt", ROUT_BODY, ["rout_low", "rout_high"])
    assert 60 <= found["rout_low"] <= 95
    assert 60 <= found["rout_high"] <= 95


def test_input_load_and_energy_at_tt(tmp_path):
    body = LINK + """.meas tran q_in integ i(vin_sense) from=0.9n to=2.9n
.meas tran q_rise integ i(vdata) from=0.9n to=2.9n
.meas tran q_fall integ i(vdata) from=2.9n to=4.9n
.meas tran c_in param='q_in/vdd'
.meas tran energy_rise param='-q_rise*vdd'
.meas tran energy_fall param='-q_fall*vdd'
.meas tran energy_transition param='(energy_rise+energy_fall)/2'
.control
set num_threads=1
tran 1p 5n
.endc"""
    found = simulate(tmp_path, "tt", body, ["c_in", "energy_rise", "energy_fall", "energy_transition"])
    assert 1e-15 < found["c_in"] < 10e-15
    # A rising edge draws at least the channel's 0.9 pF from the supply.
    assert 0.9e-12 * 1.8**2 < found["energy_rise"] < 1.5 * 0.9e-12 * 1.8**2
    assert 0 < found["energy_fall"] < 0.3 * found["energy_rise"]


# DUTY CYCLE AT THE FAR PAD

def runs(bits):
    """(bit, length) of every run between the first and the last transition."""
    found = []
    index = 1
    while index < len(bits) and bits[index] == bits[0]:
        index += 1
    while index < len(bits):
        start = index
        while index < len(bits) and bits[index] == bits[start]:
            index += 1
        if index < len(bits):
            found.append((bits[start], index - start))
    return found


def crossing_times(time, wave, level):
    """Times of every crossing of level, by linear interpolation, and whether each rises."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def width_spread(time, wave, level, bits, unit=UNIT):
    """Mean excess width of the ones, of the zeros, and ones less zeros (s) of a received wave.
    The crossings must match the transitions of bits one for one."""
    expected = runs(bits)
    times, rising = crossing_times(np.asarray(time), np.asarray(wave), level)
    if len(times) != len(expected) + 1:
        raise ValueError(f"{len(times)} crossings for {len(expected) + 1} transitions")
    excess = {0: [], 1: []}
    for (bit, length), start, end, start_rises in zip(expected, times[:-1], times[1:], rising):
        if bool(start_rises) != (bit == 1):
            raise ValueError(f"a {'rise' if start_rises else 'fall'} where a run of {bit}s starts")
        width = end - start
        if round(width / unit) != length:
            raise ValueError(f"a run of {length} bits {width * 1e12:.0f} ps wide")
        excess[bit].append(width - length * unit)
    ones, zeros = float(np.mean(excess[1])), float(np.mean(excess[0]))
    return {"ones": ones, "zeros": zeros, "spread": ones - zeros}


DUTY_NODES = ["din", "pad_near", "pad_far"]


def duty_run(folder, corner_name, nodes=DUTY_NODES, bits=DUTY_BITS):
    """Widths of ones and zeros at each node of the data's own polarity (s), from the pad-edge
    deck driven with bits."""
    stop = (len(bits) + 1) * UNIT
    vectors = " ".join(f"v({node})" for node in nodes)
    body = (link(bits_source(bits)) + f".control\nset num_threads=1\ntran 1p {stop:g}\n"
            f"wrdata duty.txt {vectors}\n.endc")
    (folder / "duty.txt").unlink(missing_ok=True)
    simulate(folder, corner_name, body, [])
    if not (folder / "duty.txt").exists():
        pytest.fail(f"no waves of {vectors} written")
    data = np.loadtxt(folder / "duty.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(nodes):
        pytest.fail(f"duty.txt holds {data.shape} values for {len(nodes)} nodes")
    # the receiver input's reference sits at mid-supply
    vdd = {**corner.crossed(), **corner.corners()}[corner_name]["vdd"]
    return {node: width_spread(data[:, 0], data[:, 2 * column + 1], vdd / 2, bits)
            for column, node in enumerate(nodes)}


def received(bits, rise_delay, fall_delay, unit=UNIT, edge=100e-12, step=1e-12, vdd=1.8):
    """Linear edges centred on each transition time plus the delay of their direction."""
    time = np.arange(0, (len(bits) + 2) * unit, step)
    points_t, points_v = [0.0], [bits[0] * vdd]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            centre = index * unit + (rise_delay if bits[index] else fall_delay)
            points_t += [centre - edge / 2, centre + edge / 2]
            points_v += [bits[index - 1] * vdd, bits[index] * vdd]
    points_t.append(time[-1])
    points_v.append(bits[-1] * vdd)
    return time, np.interp(time, points_t, points_v)


def test_bits_source_edges():
    assert bits_source([0, 1, 1, 0], unit=1e-9, edge=0.1e-9) == "pwl(0 0 1e-09 0 1.1e-09 {vdd} 3e-09 {vdd} 3.1e-09 0)"


def test_runs_between_the_first_and_last_transition():
    assert runs([0, 0, 1, 0, 1, 1, 1, 0, 0]) == [(1, 1), (0, 1), (1, 3)]
    assert runs([1, 1, 1]) == []


def test_width_spread_of_late_falls():
    time, wave = received(DUTY_BITS, 10e-12, 30e-12)
    found = width_spread(time, wave, 0.9, DUTY_BITS)
    assert found["ones"] == pytest.approx(20e-12, abs=0.1e-12)
    assert found["zeros"] == pytest.approx(-20e-12, abs=0.1e-12)
    assert found["spread"] == pytest.approx(40e-12, abs=0.2e-12)


def test_width_spread_of_late_rises_has_the_other_sign():
    time, wave = received(DUTY_BITS, 30e-12, 10e-12)
    assert width_spread(time, wave, 0.9, DUTY_BITS)["spread"] == pytest.approx(-40e-12, abs=0.2e-12)


def test_width_spread_catches_the_complement():
    time, wave = received([1 - bit for bit in DUTY_BITS], 10e-12, 10e-12)
    with pytest.raises(ValueError, match="where a run"):
        width_spread(time, wave, 0.9, DUTY_BITS)


def test_width_spread_catches_a_lost_bit():
    time, wave = received(DUTY_BITS, 10e-12, 10e-12)
    bits = list(DUTY_BITS)
    bits[3] = 1 - bits[3]
    with pytest.raises(ValueError):
        width_spread(time, wave, 0.9, bits)


def test_width_spread_of_a_flat_wave_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError, match="crossings"):
        width_spread(time, 0 * time, 0.9, DUTY_BITS)


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot", "ff_cold"])
def test_ones_and_zeros_equally_wide_at_the_far_pad(tmp_path, corner_name):
    found = duty_run(tmp_path, corner_name)
    figures = {node: round(value["spread"] * 1e12, 1) for node, value in found.items()}
    print(corner_name, "ones less zeros, ps:", figures)
    assert abs(found["pad_far"]["spread"]) <= DUTY_LIMIT, figures

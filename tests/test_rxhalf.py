import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import ladder_code  # noqa: E402
import prbs  # noqa: E402
import rxhalf_post as post  # noqa: E402
from corner import corners, header  # noqa: E402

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


def synthetic(levels, bits, vdd=1.8, swing=0.36, decided=None):
    """Waveforms of a run whose window k holds bit 2k and reads levels[k] at its sampler edge;
    the data sampler decides bits, or decided where given, 150 ps after the edge."""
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
    decided = np.asarray(bits if decided is None else decided)
    q = np.full(time.size, vdd * (1 - decided[0]))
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
        q[time >= sampled + 150e-12] = vdd * decided[k]
    return {"time": time, "v(vdd_rx)": np.full(time.size, vdd), "v(src_d)": source,
            "v(in)": received, "v(ref)": reference, "v(int_a)": window, "v(smp_a)": clock,
            "v(xdut.outp)": vdd - 0.3 + difference / 2, "v(xdut.outn)": vdd - 0.3 - difference / 2,
            "v(d)": q}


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
    assert figures["data_errors"] == 0
    assert figures["data_bits"] == 140 - post.SKIP_WINDOWS - 1


def test_data_errors_counted():
    levels, bits = known_levels()
    decided = bits.copy()
    for index in (post.SKIP_WINDOWS, 60, 100):
        decided[index] = 1 - decided[index]
    decided[post.SKIP_WINDOWS - 1] = 1 - decided[post.SKIP_WINDOWS - 1]    # skipped
    assert post.measure(synthetic(levels, bits, decided=decided))["data_errors"] == 3
    stuck = post.measure(synthetic(levels, bits, decided=np.ones_like(bits)))
    assert stuck["data_errors"] == np.count_nonzero(bits[post.SKIP_WINDOWS:-1] == 0)
    assert stuck["eye_height_mv"] == pytest.approx(260.0, abs=0.01)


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


# TRIM COUPLING
# The data sampler's threshold is searched twice in one run at ss_hot, once in windows that
# follow a one decision and once in windows that follow a zero decision, by interleaved
# bisections on the input: one, trial, zero, trial. Each trial's level is read at its sampling
# instant, so the integrator's memory of the last bit is no part of the difference. A decision
# couples into the trim gates, which sit behind 16 kohm, and a disturbance there moves the
# threshold by about 1.2 times as much. The bound is a sixth of the 12 mV offset limit.

COUPLING_CORNER = "ss_hot"
COUPLING_BOUND_MV = 2.0
RESOLUTION_MV = 0.2
SEARCH_CODES = {"d": -1, "ep": 39, "en": -35}   # the lane's half A codes at ss_hot
PRESET_VOLTS = 0.18       # a full bit at the pair, the input divider's swing
SEARCH_SPAN = (-0.06, 0.06)
SETTLE_WINDOWS = 8
ROUNDS = 12
READ_DELAY = 450e-12      # q read, and the input changed, before the next window opens
TRIALS_NAME = "coupling_trials.txt"

COUPLING_BENCH = """
* BENCH CELLS
.subckt bench_stage a y vdd vss wn=1 wp=2
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w='wp' l=0.15 ad='0.29*wp' as='0.29*wp' pd='2*wp+0.58' ps='2*wp+0.58'
XN y a vss vss sky130_fd_pr__nfet_01v8 w='wn' l=0.15 ad='0.29*wn' as='0.29*wn' pd='2*wn+0.58' ps='2*wn+0.58'
.ends bench_stage

* SUPPLIES, REFERENCE AND BIAS
Vrx vdd_rx 0 {vdd}
Vbench vdd_b 0 {vdd}
Rref1 vdd_b ref 10k
Rref2 ref 0 10k
Cref ref 0 2p
Ibias vdd_rx ibias 5.75u
Rbias vdd_rx ibias 450k
Rhi code_hi vdd_b 100
Rlo code_lo 0 100
Requ equ 0 1k

* INPUT
* A level held around ref through the input divider's impedance at 1 GHz, changed between windows
Vstep in_src ref dc 0.18
Rin in_src in 1k
Cin in 0 30f

* CLOCKS, AS IN THE RXHALF BENCH
Vint int_src 0 pulse({vdd} 0 1.7019n 110p 110p 460.4p 1.25n)
Vrst rst_src 0 pulse(0 {vdd} 1.6356n 110p 110p 668.1p 1.25n)
Vsmp smp_src 0 pulse({vdd} 0 1.0401n 90p 120p 505.3p 1.25n)
Xint int_src int_a vdd_b 0 bench_stage wn=2.4 wp=6
Xrst rst_src rst_a vdd_b 0 bench_stage wn=1.5 wp=4.5
Xsmp smp_src smp_a vdd_b 0 bench_stage wn=5 wp=12.5
Cw_int int_a 0 3f
Cw_rst rst_a 0 3f
Cflops rst_a 0 8f
Cw_smp smp_a 0 5f
Cdes_b smp_a 0 36f

* RECEIVER HALF AND NEXT STAGES
Xdut in ref int_a rst_a equ smp_a ibias d_tp d_tn ep_tp ep_tn en_tp en_tn d ep en vdd_rx 0
+ letnull_rxhalf
Cdes_d d 0 9f
Cdes_ep ep 0 9f
Cdes_en en 0 9f
"""

COUPLING_CONTROL = """
.options klu
.control
set num_threads=1
* Threshold runs take trtol=1, or the step pattern follows the previous window.
option trtol=1
save v(smp_a) v(xdut.outp) v(xdut.outn) v(d)
let supply = {supply}
let half = supply / 2
let period = 1.25e-9
let read_delay = {read_delay}
let settle = {settle}
let windows = settle + 4 * {rounds} + 1
let low = vector(2)
let high = vector(2)
let trial = vector(2)
let low[0] = {low}
let low[1] = {low}
let high[0] = {high}
let high[1] = {high}
let inputs = vector(windows + 2)
let levels = vector(windows + 2)
let first_smp = 0
let window = 0
let last = 0
let role = 0
let history = 0
let input = {preset}
let inputs[0] = input
let t_edge = 0
let t_from = 0
let t_stop = 0
let t_read = 0
let decided = 0
let shown_input = 0
let shown_level = 0
echo "window role history input level q" > {trials}

* Window w is read at the stop after its sampler edge. Its decision stays on q through the
* precharge, so it is read just before the next window's edge, at the stop after that one.
stop when time gt 1.6e-9
tran 20p {stop:.4e}
meas tran smp_first when v(smp_a)=$&half rise=1 > /dev/null
let first_smp = smp_first
let inputs[1] = input
while window lt windows
  let window = window + 1
  let t_edge = first_smp + window * period
  let t_stop = t_edge + read_delay
  delete all
  stop when time gt $&t_stop
  resume
  let t_from = t_edge - period / 2
  meas tran smp_edge when v(smp_a)=$&half rise=1 td=$&t_from > /dev/null
  meas tran out_p find v(xdut.outp) at=$&smp_edge > /dev/null
  meas tran out_n find v(xdut.outn) at=$&smp_edge > /dev/null
  let levels[window] = out_p - out_n
  let t_read = smp_edge - 30e-12
  meas tran q find v(d) at=$&t_read > /dev/null
  let decided = q gt half

  * DECISION OF THE WINDOW BEFORE
  let last = window - 1
  let role = last - settle - 4 * floor((last - settle) / 4)
  let history = 0
  if last lt settle
    let role = -1
  end
  if last ge settle
    if role eq 1 or role eq 3
      let history = (3 - role) / 2
      if decided
        let high[history] = trial[history]
      else
        let low[history] = trial[history]
      end
    end
  end
  if last ge 1
    let shown_input = inputs[last]
    let shown_level = levels[last]
    echo "$&last $&role $&history $&shown_input $&shown_level $&q" >> {trials}
  end

  * INPUT OF THE NEXT WINDOW
  let role = window + 1 - settle - 4 * floor((window + 1 - settle) / 4)
  let input = {preset} * (1 - 2 * floor((window + 1) / 2) + 2 * floor(window / 2))
  if window + 1 ge settle
    if role eq 0
      let input = {preset}
    end
    if role eq 2
      let input = -{preset}
    end
    if role eq 1 or role eq 3
      let history = (3 - role) / 2
      let trial[history] = (low[history] + high[history]) / 2
      let input = trial[history]
    end
  end
  let inputs[window + 1] = input
  alter vstep dc = $&input
end
.endc
.end
"""


class CouplingError(RuntimeError):
    pass


def ladder_pins(prefix, code):
    pins = ladder_code.pin_names(prefix)
    bits = ladder_code.ladder_bits(code)
    lines = [f"R{pin} {pin} {'code_hi' if bit else 'code_lo'} 1k" for pin, bit in zip(pins, bits)]
    lines.append(f"Xt{prefix} {' '.join(pins)} {prefix}_tp {prefix}_tn vdd_rx 0 letnull_trimdac")
    lines += [f"Cw_{prefix}_tp {prefix}_tp 0 5f", f"Cw_{prefix}_tn {prefix}_tn 0 5f"]
    return "\n".join(lines) + "\n"


def coupling_deck(half_netlist, corner=COUPLING_CORNER):
    supply = float(corners()[corner]["vdd"])
    windows = SETTLE_WINDOWS + 4 * ROUNDS
    text = f"Receiver half: threshold after a one and after a zero\n{header(corner)}"
    text += half_netlist + (ROOT / "netlists" / "letnull_trimdac.spice").read_text()
    text += COUPLING_BENCH
    text += "\n* TRIM DACS\n" + "".join(ladder_pins(name, code) for name, code in SEARCH_CODES.items())
    text += COUPLING_CONTROL.format(
        supply=supply, read_delay=READ_DELAY, settle=SETTLE_WINDOWS, rounds=ROUNDS,
        low=SEARCH_SPAN[0], high=SEARCH_SPAN[1], preset=PRESET_VOLTS, trials=TRIALS_NAME,
        stop=2e-9 + (windows + 2) * 1.25e-9)
    return text


def read_trials(path):
    """Rows of the trial file: window, role, history, input (V), level (V), q (V)."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("window"):
        raise CouplingError(f"{path}: no trial header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CouplingError(f"{path}:{number}: unreadable trial {line!r}") from None
        if len(values) != 6 or not np.all(np.isfinite(values)):
            raise CouplingError(f"{path}:{number}: trial {line!r} is not six numbers")
        rows.append(values)
    if not rows:
        raise CouplingError(f"{path}: no trials")
    return np.array(rows)


def thresholds(rows, supply, settle=SETTLE_WINDOWS):
    """Threshold (mV of level) after a zero and after a one, and the width of each bracket;
    every preset must have decided as meant and every trial clearly."""
    rows = rows[rows[:, 0] >= settle]
    if rows.size == 0:
        raise CouplingError("no windows after the settling ones")
    role, history, level, q = rows[:, 1], rows[:, 2], rows[:, 4], rows[:, 5]
    decided = q > supply / 2
    if np.any((q > 0.2 * supply) & (q < 0.8 * supply)):
        raise CouplingError("a decision was still unresolved when read")
    if not np.all(decided[role == 0]) or np.any(decided[role == 2]):
        raise CouplingError("a preset window did not decide as meant")
    found = {}
    for value, name in ((0, "zero"), (1, "one")):
        trial = ((role == 1) | (role == 3)) & (history == value)
        ones = level[trial & decided]
        zeros = level[trial & ~decided]
        if ones.size == 0 or zeros.size == 0:
            raise CouplingError(f"the threshold after a {name} lies outside the search span")
        if zeros.max() >= ones.min():
            raise CouplingError(f"after a {name}, a level decided zero lies above one decided one")
        found[name] = (500 * (zeros.max() + ones.min()), 1e3 * (ones.min() - zeros.max()))
    return found


def run_coupling(folder, half_netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "coupling.sp").write_text(coupling_deck(half_netlist))
    result = subprocess.run(["ngspice", "-b", "coupling.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    (folder / "coupling.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        raise CouplingError(f"ngspice failed in {folder}: {errors[:3] or result.returncode}")
    return read_trials(folder / TRIALS_NAME)



# The schematic run at ss_hot recorded in the case file: thresholds bracketed within 0.037 mV.
SCHEMATIC_AFTER_ZERO_MV = -1.967
SCHEMATIC_AFTER_ONE_MV = -3.4865


def test_thresholds_of_a_recorded_run():
    found = thresholds(read_trials(CASES / "trials_schematic_ss_hot.txt"), 1.71)
    assert found["zero"][0] == pytest.approx(SCHEMATIC_AFTER_ZERO_MV, abs=1e-4)
    assert found["one"][0] == pytest.approx(SCHEMATIC_AFTER_ONE_MV, abs=1e-4)
    assert found["zero"][1] == pytest.approx(0.036, abs=1e-3)


def test_thresholds_follow_the_history_column():
    rows = read_trials(CASES / "trials_schematic_ss_hot.txt")
    trials = (rows[:, 1] == 1) | (rows[:, 1] == 3)
    rows[trials, 2] = 1 - rows[trials, 2]
    found = thresholds(rows, 1.71)
    assert found["one"][0] == pytest.approx(SCHEMATIC_AFTER_ZERO_MV, abs=1e-4)
    assert found["zero"][0] == pytest.approx(SCHEMATIC_AFTER_ONE_MV, abs=1e-4)


def test_thresholds_scale_with_the_level():
    rows = read_trials(CASES / "trials_schematic_ss_hot.txt")
    rows[:, 4] *= 2
    assert thresholds(rows, 1.71)["one"][0] == pytest.approx(2 * SCHEMATIC_AFTER_ONE_MV, abs=1e-4)


@pytest.mark.parametrize("fault, message", [("preset", "preset"), ("span", "outside"),
                                            ("late", "unresolved"), ("order", "lies above")])
def test_thresholds_refuse_bad_runs(fault, message):
    rows = read_trials(CASES / "trials_schematic_ss_hot.txt")
    if fault == "preset":
        rows[np.nonzero(rows[:, 1] == 2)[0][0], 5] = 1.71
    elif fault == "span":
        rows[rows[:, 1] == 1, 5] = 0.0
    elif fault == "late":
        rows[-1, 5] = 0.9
    else:
        one = np.nonzero((rows[:, 1] == 1) & (rows[:, 5] > 1))[0][0]
        rows[one, 4] = -0.05
    with pytest.raises(CouplingError, match=message):
        thresholds(rows, 1.71)


def test_trial_file_garbled_or_missing(tmp_path):
    (tmp_path / "garbled.txt").write_text("window role history input level q\n9 1 1 0 x 1.7\n")
    with pytest.raises(CouplingError, match="unreadable"):
        read_trials(tmp_path / "garbled.txt")
    (tmp_path / "empty.txt").write_text("window role history input level q\n")
    with pytest.raises(CouplingError, match="no trials"):
        read_trials(tmp_path / "empty.txt")
    with pytest.raises(FileNotFoundError):
        read_trials(tmp_path / "missing.txt")


def test_trim_coupling_on_the_extracted_half(tmp_path, extracted_half):
    """The data sampler's threshold after a one and after a zero decision, drawn half, ss_hot."""
    rows = run_coupling(tmp_path, extracted_half)
    found = thresholds(rows, float(corners()[COUPLING_CORNER]["vdd"]))
    for name in ("zero", "one"):
        assert found[name][1] <= RESOLUTION_MV, f"threshold after a {name} bracketed to {found[name][1]:.3f} mV"
    shift = found["one"][0] - found["zero"][0]
    print(f"threshold after a zero {found['zero'][0]:.3f} mV, after a one {found['one'][0]:.3f} mV")
    assert abs(shift) <= COUPLING_BOUND_MV, f"threshold moves {shift:.2f} mV with the last decision"


# LAYOUT PICTURE

def test_layout_picture(tmp_path):
    import klayout.db as db
    import plot_layout
    layout = db.Layout()
    top = layout.create_cell("demo")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 6000, 300))
    top.shapes(layout.layer(69, 20)).insert(db.Box(4000, 0, 4300, 3000))
    top.shapes(layout.layer(68, 5)).insert(db.Text("outp", db.Trans(db.Point(500, 150))))
    layout.write(str(tmp_path / "demo.gds"))
    assert plot_layout.main([str(tmp_path / "demo.gds"), str(tmp_path / "demo.png"), "--width", "400"]) == 0
    image = (tmp_path / "demo.png").read_bytes()
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(image[16:20], "big") == 400
    assert plot_layout.main([str(tmp_path / "missing.gds"), str(tmp_path / "missing.png")]) == 1
    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    assert plot_layout.main([str(tmp_path / "garbled.gds"), str(tmp_path / "garbled.png")]) == 1
    assert not (tmp_path / "missing.png").exists()

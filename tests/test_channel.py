import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import corner  # noqa: E402
import s21  # noqa: E402

TRACE = ROOT / "channel" / "letnull_trace.spice"


# ONE-POLE REFERENCE
# A shunt C at a 50 ohm load fed from 50 ohm gives S21 = 1 / (1 + j w 25 C).

def rc_s21(frequency, tau):
    return 1 / (1 + 2j * np.pi * frequency * tau)


def ramp_step(t, tau, rise):
    t = np.asarray(t, dtype=float)
    inside = (t - tau * (1 - np.exp(-np.clip(t, 0, None) / tau))) / rise
    after = 1 - tau / rise * (np.exp(-(t - rise) / tau) - np.exp(-t / tau))
    return np.where(t <= 0, 0.0, np.where(t < rise, inside, after))


def rc_pulse(t, tau, amplitude, width, rise, start):
    return amplitude / 2 * (ramp_step(t - start, tau, rise) - ramp_step(t - start - width, tau, rise))


def test_s21_from_node_voltages():
    source = np.array([1.0, 2.0, 1j])
    out = np.array([0.5, 0.5, 0.25j])
    assert np.allclose(s21.s21(out, source), [1.0, 0.5, 0.5])
    assert np.allclose(s21.s21_db(out, source), [0.0, -6.0206, -6.0206], atol=1e-4)


def test_loss_interpolates_and_is_positive():
    frequency = np.array([0.0, 1e9, 2e9])
    response = 10 ** (np.array([0.0, -4.0, -6.0]) / 20)
    assert s21.loss_db(frequency, response, 0.8e9) == pytest.approx(3.2, abs=1e-9)
    assert s21.loss_db(frequency, response, 1.5e9) == pytest.approx(5.0, abs=1e-9)


def test_loss_of_one_pole_at_its_corner():
    tau = 25 * 4e-12
    frequency = np.linspace(0, 5e9, 5001)
    corner_frequency = 1 / (2 * np.pi * tau)
    assert s21.loss_db(frequency, rc_s21(frequency, tau), corner_frequency) == pytest.approx(3.0103, abs=1e-3)


def test_fft_pulse_of_one_pole_matches_analytic():
    tau = 100e-12
    frequency = np.arange(0, 200e9 + 1, 20e6)
    time, voltage = s21.pulse_response_fft(frequency, rc_s21(frequency, tau), amplitude=1.0, rise=30e-12, start=1e-9)
    expected = rc_pulse(time, tau, 1.0, s21.UI, 30e-12, 1e-9)
    assert np.max(np.abs(voltage - expected)) < 0.005 * np.max(expected)
    assert time[np.argmax(voltage)] == pytest.approx(time[np.argmax(expected)], abs=5e-12)


def test_fft_pulse_catches_wrong_sign_and_edge():
    tau = 100e-12
    frequency = np.arange(0, 200e9 + 1, 20e6)
    time, voltage = s21.pulse_response_fft(frequency, rc_s21(frequency, tau), rise=30e-12, start=1e-9)
    expected = rc_pulse(time, tau, 1.0, s21.UI, 30e-12, 1e-9)
    _, mirrored = s21.pulse_response_fft(frequency, np.conj(rc_s21(frequency, tau)), rise=30e-12, start=1e-9)
    assert np.max(np.abs(mirrored - expected)) > 0.1 * np.max(expected)
    doubled = rc_pulse(time, tau, 2.0, s21.UI, 30e-12, 1e-9)
    assert np.max(np.abs(voltage - doubled)) > 0.3 * np.max(expected)
    late = rc_pulse(time, tau, 1.0, s21.UI, 30e-12, 1.05e-9)
    assert np.max(np.abs(voltage - late)) > 0.2 * np.max(expected)


def test_tran_resampling():
    time = np.array([0.0, 1e-9, 3e-9])
    voltage = np.array([0.0, 1.0, -1.0])
    grid, resampled = s21.pulse_response_tran(time, voltage, 0.5e-9, 2e-9)
    assert np.allclose(grid, [0, 0.5e-9, 1e-9, 1.5e-9, 2e-9])
    assert np.allclose(resampled, [0, 0.5, 1.0, 0.5, 0.0])


def test_mismatch_is_symmetric():
    first = np.array([0.0, 1.0, 0.5])
    second = np.array([0.0, 0.9, 0.5])
    assert s21.pulse_mismatch(first, second) == pytest.approx((0.1, np.sqrt(0.01 / 3)))
    assert s21.pulse_mismatch(second, first) == pytest.approx((0.1, np.sqrt(0.01 / 3)))


def test_bad_inputs_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        s21.read_ac(tmp_path / "missing.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 0 1 0\n1e6 0.5 nan? 1e6 1 0\n")
    with pytest.raises(ValueError):
        s21.read_ac(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0\n1e6 0.5 0\n")
    with pytest.raises(ValueError):
        s21.read_ac(short, 2)
    skewed = tmp_path / "skewed.txt"
    skewed.write_text("0 1 0 0 1 0\n1e6 0.5 0 2e6 1 0\n")
    with pytest.raises(ValueError):
        s21.read_ac(skewed, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        s21.read_tran(empty, 1)
    with pytest.raises(ValueError):
        s21.s21([1.0], [0.0])
    with pytest.raises(ValueError):
        s21.s21([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        s21.loss_db([0.0, 1e9], [1.0, 0.5], 2e9)
    with pytest.raises(ValueError):
        s21.pulse_response_fft(np.arange(1, 11) * 1e9, np.ones(10))
    with pytest.raises(ValueError):
        s21.pulse_response_fft(np.r_[0, np.arange(2, 11)] * 1e9, np.ones(10))
    with pytest.raises(ValueError):
        s21.pulse_response_tran([0.0, 1e-9], [0.0, 1.0], 1e-10, 2e-9)
    with pytest.raises(ValueError):
        s21.pulse_mismatch([0.0, 0.0], [0.0, 0.0])


# LADDER IN NGSPICE

PORTS = """Rsrc src v_in 50
Rload v_out 0 50
Ra_in a_in 0 50
Ra_out a_out 0 50
Rb_in b_in 0 50
Rb_out b_out 0 50
Xtrace a_in v_in b_in a_out v_out b_out 0 letnull_trace
"""

STEP = 50e6
TOP = 100e9
RISE = 20e-12
START = 0.5e-9
STOP = 6e-9


def first_crossing(time, voltage):
    level = np.max(voltage) / 2
    index = int(np.argmax(voltage >= level))
    return np.interp(level, voltage[index - 1 : index + 1], time[index - 1 : index + 1])


def ngspice(folder, name, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or "error" in run.stdout.lower():
        pytest.fail(f"ngspice {name} failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")


def test_ladder_pulse_matches_fft_of_s21(tmp_path):
    (tmp_path / "header.spice").write_text(corner.header("tt"))
    points = int(round(TOP / STEP)) + 1
    ngspice(tmp_path, "ac", f"""ladder s21
.include header.spice
.include {TRACE}
Vsrc src 0 dc 0 ac 1
{PORTS}
.control
set num_threads=1
ac lin {points} 0 {TOP:g}
wrdata ac.txt v(v_out) v(src)
.endc
.end
""")
    ngspice(tmp_path, "tran", f"""ladder pulse
.include header.spice
.include {TRACE}
Vsrc src 0 pwl(0 0 {START:g} 0 {START + RISE:g} 1 {START + s21.UI:g} 1 {START + s21.UI + RISE:g} 0)
{PORTS}
.control
set num_threads=1
tran 0.5p {STOP:g} 0 0.5p
wrdata tran.txt v(v_out)
.endc
.end
""")

    frequency, (v_out, v_source) = s21.read_ac(tmp_path / "ac.txt", 2)
    response = s21.s21(v_out, v_source)
    assert frequency.size == points
    loss = s21.loss_db(frequency, response, 800e6)
    assert 1.9 <= loss <= 2.1

    time, fft_pulse = s21.pulse_response_fft(frequency, response, rise=RISE, start=START)
    keep = time <= STOP
    time_run, (tran_out,) = s21.read_tran(tmp_path / "tran.txt", 1)
    grid, tran_pulse = s21.pulse_response_tran(time_run, tran_out, time[1], STOP)
    fft_pulse = fft_pulse[keep][: grid.size]
    assert grid.size == fft_pulse.size

    # Tolerance: peaks within 1 %, RMS difference under 1 % of the peak, half-height crossings within 2 ps, no alignment.
    peak_error, rms_error = s21.pulse_mismatch(fft_pulse, tran_pulse)
    assert peak_error < 0.01
    assert rms_error < 0.01
    assert abs(first_crossing(grid, fft_pulse) - first_crossing(grid, tran_pulse)) < 2e-12
    assert 0.3 < np.max(tran_pulse) < 0.5

import numpy as np

UI = 625e-12


def _columns(path, count, complex_values):
    width = 3 if complex_values else 2
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                values = [float(word) for word in line.split()]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
            if len(values) != width * count:
                raise ValueError(f"{path}:{number}: {len(values)} columns, expected {width * count}")
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    scale = table[:, 0]
    for index in range(1, count):
        if not np.allclose(table[:, width * index], scale, rtol=1e-9, atol=0):
            raise ValueError(f"{path}: vector {index} has another sweep than vector 0")
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: sweep is not increasing")
    return scale, table, width


def read_ac(path, count):
    """Frequency and `count` complex vectors from an ngspice `wrdata` of an AC run."""
    scale, table, width = _columns(path, count, True)
    return scale, [table[:, width * index + 1] + 1j * table[:, width * index + 2] for index in range(count)]


def read_tran(path, count):
    """Time and `count` real vectors from an ngspice `wrdata` of a transient run."""
    scale, table, width = _columns(path, count, False)
    return scale, [table[:, width * index + 1] for index in range(count)]


def s21(v_out, v_source):
    """S21 of a two-port between a 50 ohm source and a 50 ohm load, from the source's open-circuit voltage."""
    v_out = np.asarray(v_out, dtype=complex)
    v_source = np.asarray(v_source, dtype=complex)
    if v_out.shape != v_source.shape or v_out.size == 0:
        raise ValueError("output and source vectors must be non-empty and of one length")
    if np.any(v_source == 0):
        raise ValueError("source voltage is zero at some frequency")
    return 2 * v_out / v_source


def s21_db(v_out, v_source):
    return 20 * np.log10(np.abs(s21(v_out, v_source)))


def loss_db(frequency, response, at):
    """Insertion loss in dB (positive) at `at`, interpolated linearly in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 2:
        raise ValueError("frequency and S21 must be of one length, at least two points")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not increasing")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(response == 0):
        raise ValueError("S21 is zero at some frequency")
    return -float(np.interp(at, frequency, 20 * np.log10(np.abs(response))))


def pulse_spectrum(frequency, amplitude=1.0, width=UI, rise=20e-12, start=0.0):
    """Fourier transform of a trapezoidal pulse with linear edges of `rise`, `width` between 50 % points.

    The pulse starts to rise at `start`, so its 50 % points are at start + rise/2 and start + rise/2 + width.
    """
    frequency = np.asarray(frequency, dtype=float)
    centre = start + rise / 2 + width / 2
    return amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * rise) * np.exp(-2j * np.pi * frequency * centre)


def pulse_response_fft(frequency, response, amplitude=1.0, width=UI, rise=20e-12, start=0.0):
    """Load voltage for a trapezoidal source pulse, from S21 on a uniform grid that starts at 0 Hz.

    The load sees S21/2 of the source's open-circuit voltage. Returns time and voltage over one period 1/df.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 8:
        raise ValueError("frequency and S21 must be of one length, at least eight points")
    if frequency[0] != 0:
        raise ValueError("the sweep must start at 0 Hz")
    step = frequency[1]
    if step <= 0 or not np.allclose(np.diff(frequency), step, rtol=1e-6, atol=0):
        raise ValueError("the sweep must be linear")
    if not np.all(np.isfinite(response)):
        raise ValueError("S21 holds a value that is not finite")
    points = 2 * (frequency.size - 1)
    dt = 1 / (points * step)
    spectrum = response / 2 * pulse_spectrum(frequency, amplitude, width, rise, start)
    # The DC and Nyquist bins of a real signal are real.
    spectrum[0] = spectrum[0].real
    spectrum[-1] = spectrum[-1].real
    voltage = np.fft.irfft(spectrum, n=points) / dt
    return np.arange(points) * dt, voltage


def pulse_response_tran(time, voltage, step, stop):
    """Transient output resampled on a uniform grid from 0 to `stop`."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise ValueError("time and voltage must be of one length, at least two points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    if time[0] > 0 or time[-1] < stop:
        raise ValueError(f"the run covers {time[0]:g} to {time[-1]:g} s, not 0 to {stop:g} s")
    grid = np.arange(0, stop + step / 2, step)
    return grid, np.interp(grid, time, voltage)


def pulse_mismatch(reference, other):
    """Peak difference and RMS difference of two pulse responses on one grid, both relative to the larger peak."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.shape != other.shape or reference.size == 0:
        raise ValueError("pulse responses must be non-empty and of one length")
    peak = max(np.max(np.abs(reference)), np.max(np.abs(other)))
    if peak == 0:
        raise ValueError("both pulse responses are zero")
    peak_error = abs(np.max(np.abs(reference)) - np.max(np.abs(other))) / peak
    rms_error = float(np.sqrt(np.mean((reference - other) ** 2))) / peak
    return float(peak_error), rms_error

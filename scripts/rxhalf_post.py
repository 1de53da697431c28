#!/usr/bin/env python3
"""Eye height of the receiver half at its sampling instant, from the rxhalf bench's raw file."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanemeas as lm  # noqa: E402
import rawfile  # noqa: E402

UI = 625e-12
RAW_NAME = "rxhalf.raw"
SKIP_WINDOWS = 8         # the first 16 bits, while bias, reference and trim gates settle
LEAST_WINDOWS = 127      # the half's bits of 254 sent, every PRBS7 position once
CENTRE_SLACK = UI / 4    # a window centre this far from its bit's centre fails the bench
READ_BEFORE = 30e-12     # the data sampler's decision is read just before its next clock edge

SUPPLY = "v(vdd_rx)"
SOURCE = "v(src_d)"
INPUT = "v(in)"
REFERENCE = "v(ref)"
WINDOW = "v(int_a)"
SAMPLE_CLOCK = "v(smp_a)"
OUTP = "v(xdut.outp)"
OUTN = "v(xdut.outn)"
DATA = "v(d)"
VECTORS = ("time", SUPPLY, SOURCE, INPUT, REFERENCE, WINDOW, SAMPLE_CLOCK, OUTP, OUTN, DATA)


class EyeError(ValueError):
    pass


def path_delay(time, source, received, half):
    """Median delay from each source edge to the next input edge of the same direction."""
    delays = []
    for edge in ("rise", "fall"):
        sent = lm.crossings(time, source, half, edge)
        came = lm.crossings(time, received, 0.0, edge)
        for instant in sent:
            later = came[came > instant]
            if later.size and later[0] - instant < UI:
                delays.append(later[0] - instant)
    if len(delays) < 8:
        raise EyeError(f"only {len(delays)} data edges reach the integrator input")
    return float(np.median(delays)), lm.crossings(time, source, half, "rise")


def windows(time, window, clock, half):
    """(centre, sampling instant) of every window: int high, then the next rise of smp."""
    rises = lm.crossings(time, window, half, "rise")
    falls = lm.crossings(time, window, half, "fall")
    samples = lm.crossings(time, clock, half, "rise")
    found = []
    for rise in rises:
        fall = falls[falls > rise]
        if not fall.size:
            break
        after = samples[samples > fall[0]]
        if not after.size:
            break
        if after[0] - fall[0] > UI:
            raise EyeError(f"no sampler clock within a UI of the window closing at {fall[0]:.4e} s")
        found.append(((rise + fall[0]) / 2, after[0]))
    return found


def decisions(time, data, clock, instants, half):
    """The data sampler's decision of each window (1, 0, or -1 where q sits between 20 and 80 %
    of the supply), read just before the next sampler edge; windows with no next edge are left out."""
    rises = lm.crossings(time, clock, half, "rise")
    reads = []
    for instant in instants:
        later = rises[rises > instant + UI / 2]
        if not later.size:
            break
        reads.append(later[0] - READ_BEFORE)
    q = lm.sample(time, data, np.array(reads))
    decided = np.where(q > 1.6 * half, 1, np.where(q < 0.4 * half, 0, -1))
    return decided


def measure(data):
    """Eye height and its worst one and zero (mV), the count of windows compared, and the data
    sampler's errors on them."""
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise EyeError(f"raw file lacks {', '.join(missing)}")
    time = data["time"]
    supply = float(np.median(data[SUPPLY]))
    if not 1.0 < supply < 2.5:
        raise EyeError(f"supply {supply:.3f} V is not a 1.8 V rail")
    half = supply / 2
    delay, source_rises = path_delay(time, data[SOURCE], data[INPUT] - data[REFERENCE], half)
    if not source_rises.size:
        raise EyeError("the data source never rises")
    grid = source_rises[0]
    found = windows(time, data[WINDOW], data[SAMPLE_CLOCK], half)[SKIP_WINDOWS:]
    if len(found) < LEAST_WINDOWS:
        raise EyeError(f"{len(found)} windows after the first {SKIP_WINDOWS}, at least "
                       f"{LEAST_WINDOWS} needed")
    centres = np.array([centre for centre, _ in found]) - delay
    off_centre = (centres - grid) % UI - UI / 2
    worst = float(np.max(np.abs(off_centre)))
    if worst > CENTRE_SLACK:
        raise EyeError(f"a window centre lies {worst * 1e12:.0f} ps from its bit's centre")
    bits = (lm.sample(time, data[SOURCE], centres) > half).astype(int)
    instants = np.array([instant for _, instant in found])
    levels = lm.sample(time, data[OUTP] - data[OUTN], instants)
    height = lm.eye_height(levels, bits)
    decided = decisions(time, data[DATA], data[SAMPLE_CLOCK], instants, half)
    if decided.size < LEAST_WINDOWS:
        raise EyeError(f"only {decided.size} data decisions could be read")
    return {"eye_height_mv": 1e3 * height,
            "eye_worst_one_mv": 1e3 * float(levels[bits == 1].min()),
            "eye_worst_zero_mv": 1e3 * float(levels[bits == 0].max()),
            "eye_windows": len(found),
            "eye_window_offset_ps": 1e12 * float(np.median(off_centre)),
            "data_errors": int(np.count_nonzero(decided != bits[:decided.size])),
            "data_bits": int(decided.size)}


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(rawfile.read(folder / RAW_NAME))
    except (ValueError, OSError) as error:
        print(f"rxhalf_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

import numpy as np
import pytest

import rawfile


def write_binary(path, names, table):
    header = ["Title: test", "Date: x", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes())


def test_binary_known_values(tmp_path):
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 1.5, 3.0], [2e-9, 0.25, 4.0]])
    write_binary(tmp_path / "a.raw", ["time", "v(a)", "i(vdd)"], table)
    data = rawfile.read(tmp_path / "a.raw")
    assert list(data) == ["time", "v(a)", "i(vdd)"]
    assert data["v(a)"].tolist() == [1.0, 1.5, 0.25]
    assert data["i(vdd)"][0] == -2.0


def test_short_or_missing_fails(tmp_path):
    table = np.zeros((4, 2))
    write_binary(tmp_path / "b.raw", ["time", "v(a)"], table)
    raw = (tmp_path / "b.raw").read_bytes()
    (tmp_path / "c.raw").write_bytes(raw[:-8])
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "c.raw")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "none.raw")
    (tmp_path / "d.raw").write_text("garbage\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "d.raw")


def test_ngspice_raw(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\nV1 a 0 pulse(0 1 0 1p 1p 1 2)\nR1 a b 1k\nC1 b 0 1p\n"
                    ".control\nset num_threads=1\ntran 10p 5n\nwrite rc.raw v(b)\n.endc\n.end\n")
    import subprocess
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = rawfile.read(tmp_path / "rc.raw")
    at = np.interp(1e-9, data["time"], data["v(b)"])
    assert at == pytest.approx(1 - np.exp(-1), abs=0.01)

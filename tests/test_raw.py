# ============================================================================
# test_raw.py : known-answer tests of the raw-file reader
# ============================================================================

import numpy as np
import pytest

from lovaq.raw import RawError, read, read_plots

TIME = np.array([0.0, 1e-9, 2e-9, 3e-9])
VOLTS = np.array([0.0, 0.3, 1.2, -0.05])


def header(points, flags="real", names=("time", "v(q)")):
    lines = ["Title: * known answer", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\n").encode()


def binary(points=len(TIME), volts=VOLTS):
    table = np.column_stack([TIME, volts]).astype("<f8")
    return header(points) + b"Binary:\n" + table.tobytes()


def ascii_file():
    rows = "".join(f" {index}\t{time:.15e}\n\t{volts:.15e}\n\n" for index, (time, volts) in enumerate(zip(TIME, VOLTS)))
    return header(len(TIME)) + b"Values:\n" + rows.encode()


# Whole files

def test_binary_values(tmp_path):
    path = tmp_path / "b.raw"
    path.write_bytes(binary())
    data = read(path)
    assert np.array_equal(data["time"], TIME)
    assert np.array_equal(data["v(q)"], VOLTS)


def test_ascii_values(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(ascii_file())
    assert np.allclose(read(path)["v(q)"], VOLTS, rtol=0, atol=1e-15)


def test_two_plots_keep_their_order(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(binary() + binary(volts=2 * VOLTS))
    assert len(read_plots(path)) == 2
    assert np.array_equal(read(path, 0)["v(q)"], VOLTS)
    assert np.array_equal(read(path)["v(q)"], 2 * VOLTS)


# Damaged files

def test_truncated_binary_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(binary()[:-8])
    with pytest.raises(RawError, match="cut short"):
        read(path)


def test_truncated_ascii_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(ascii_file()[:-40])
    with pytest.raises(RawError):
        read(path)


def test_header_only_fails(tmp_path):
    path = tmp_path / "head.raw"
    path.write_bytes(header(4)[:60])
    with pytest.raises(RawError):
        read(path)


def test_garbled_count_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(binary().replace(b"No. Points: 4", b"No. Points: four"))
    with pytest.raises(RawError, match="garbled"):
        read(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError):
        read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read(tmp_path / "absent.raw")

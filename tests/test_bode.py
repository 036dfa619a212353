"""Bode view of the loop gain."""

import math
import subprocess
import sys

import numpy as np
import pytest

from tiara.views import bode
from tiara.views.bode import PlotError, crossing, read_loop
from conftest import ROOT

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
GOOD_ROWS = [(1.0, 60.0, -0.1), (10.0, 59.9, -1.0), (100.0, 40.0, -45.0)]


def sweep(points_per_decade=40):
    return np.logspace(0, 9, 9 * points_per_decade + 1)


def pole_loop(freq, gain, *poles):
    loop = gain * np.ones_like(freq, dtype=complex)
    for pole in poles:
        loop /= 1 + 1j * freq / pole
    return 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def write_loop(path, rows, header="frequency loop_db loop_phase"):
    # write as ngspice wrdata does, with leading and trailing spaces
    lines = [f" {header}       "]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_corner(runs, name, gain, *poles):
    folder = runs / name
    folder.mkdir(parents=True)
    freq = sweep()
    mag, phase = pole_loop(freq, gain, *poles)
    return write_loop(folder / "loop.txt", zip(freq, mag, phase))


def test_read_good_file(tmp_path):
    freq, mag, phase = read_loop(write_loop(tmp_path / "loop.txt", GOOD_ROWS))
    print(f"good file: {freq.size} rows, {freq[0]:g} to {freq[-1]:g} Hz")
    assert freq.tolist() == [1.0, 10.0, 100.0]
    assert mag.tolist() == [60.0, 59.9, 40.0]
    assert phase.tolist() == [-0.1, -1.0, -45.0]


def test_read_missing_file(tmp_path):
    with pytest.raises(PlotError, match="absent.txt"):
        read_loop(tmp_path / "absent.txt")


@pytest.mark.parametrize("label, header, rows", [
    ("empty file", None, None),
    ("other names", "frequency mag phase", GOOD_ROWS),
    ("two names", "frequency loop_db", GOOD_ROWS),
    ("no header", "1.0 60.0 -0.1", GOOD_ROWS),
    ("short row", None, GOOD_ROWS[:2] + [(100.0, 40.0)]),
    ("long row", None, GOOD_ROWS[:2] + [(100.0, 40.0, -45.0, 1.0)]),
    ("one row", None, GOOD_ROWS[:1]),
    ("no rows", None, []),
    ("equal frequencies", None, [(1.0, 60.0, -0.1), (1.0, 59.9, -1.0)]),
    ("falling frequencies", None, [(10.0, 60.0, -0.1), (1.0, 59.9, -1.0), (100.0, 40.0, -45.0)]),
    ("zero frequency", None, [(0.0, 60.0, 0.0), (1.0, 59.9, -1.0)]),
])
def test_read_garbled_file(tmp_path, label, header, rows):
    path = tmp_path / "garbled.txt"
    if rows is None:
        path.write_text("")
    else:
        write_loop(path, rows, header or "frequency loop_db loop_phase")
    with pytest.raises(PlotError, match="garbled.txt") as caught:
        read_loop(path)
    print(f"{label}: {caught.value}")


@pytest.mark.parametrize("label, row", [
    ("word", " 1.0e+02  abc -4.5e+01"),
    ("nan", " 1.0e+02  nan -4.5e+01"),
    ("inf", " 1.0e+02  4.0e+01 inf"),
])
def test_read_non_numeric_row(tmp_path, label, row):
    path = write_loop(tmp_path / "garbled.txt", GOOD_ROWS[:2])
    path.write_text(path.read_text() + row + "\n")
    with pytest.raises(PlotError, match="garbled.txt line 4") as caught:
        read_loop(path)
    print(f"{label}: {caught.value}")


def test_crossing_one_pole():
    freq = sweep()
    mag, phase = pole_loop(freq, 1000, 1e3)
    point = crossing(freq, mag, phase)
    hand = 1e3 * math.sqrt(1000 ** 2 - 1)
    margin = 180 - math.degrees(math.atan(hand / 1e3))
    print(f"one pole: unity at {point.frequency / 1e6:.4f} MHz, {hand / 1e6:.4f} MHz by hand, "
          f"margin {point.phase_margin:.2f} deg, {margin:.2f} deg by hand")
    assert point.frequency == pytest.approx(hand, rel=1e-3)
    assert point.phase_margin == pytest.approx(margin, abs=0.1)


def test_crossing_two_poles():
    gain, first, second = 1e4, 100.0, 1.5e6
    freq = sweep()
    mag, phase = pole_loop(freq, gain, first, second)
    point = crossing(freq, mag, phase)

    # solve (1 + f^2/p1^2)(1 + f^2/p2^2) = A0^2 for f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    hand = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(hand / first) + math.atan(hand / second))
    print(f"two poles: unity at {point.frequency / 1e6:.4f} MHz, {hand / 1e6:.4f} MHz by hand, "
          f"margin {point.phase_margin:.2f} deg, {margin:.2f} deg by hand")
    assert point.frequency == pytest.approx(hand, rel=0.01)
    assert point.phase_margin == pytest.approx(margin, abs=1)


def test_crossing_at_last_point():
    freq = np.array([1e5, 1e6])
    point = crossing(freq, np.array([20.0, 0.0]), np.array([-90.0, -100.0]))
    print(f"last point at 0 dB: {point.frequency:g} Hz, margin {point.phase_margin:g} deg")
    assert point.frequency == pytest.approx(1e6)
    assert point.phase_margin == pytest.approx(80.0)


@pytest.mark.parametrize("label, mag", [
    ("ends just above 0 dB", [20.0, 10.0, 0.01]),
    ("stays below 0 dB", [-1.0, -5.0, -20.0]),
    ("rises through 0 dB", [-10.0, 0.0, 10.0]),
])
def test_crossing_without_fall(label, mag):
    with pytest.raises(PlotError, match="never falls") as caught:
        crossing([1e3, 1e4, 1e5], mag, [-90.0, -95.0, -100.0])
    print(f"{label}: {caught.value}")


def test_crossing_just_below_0_db():
    point = crossing([1e3, 1e4, 1e5], [20.0, 10.0, -0.01], [-90.0, -95.0, -100.0])
    print(f"ends just below 0 dB: {point.frequency:.1f} Hz")
    assert 1e4 < point.frequency < 1e5


@pytest.mark.parametrize("label, freq, mag, phase", [
    ("unequal lengths", [1.0, 10.0, 100.0], [10.0, -10.0], [0.0, -90.0]),
    ("one point", [1.0], [10.0], [0.0]),
    ("falling frequency", [10.0, 1.0], [10.0, -10.0], [0.0, -90.0]),
    ("nan magnitude", [1.0, 10.0, 100.0], [10.0, float("nan"), -10.0], [0.0, -45.0, -90.0]),
])
def test_crossing_bad_arrays(label, freq, mag, phase):
    with pytest.raises(PlotError) as caught:
        crossing(freq, mag, phase)
    print(f"{label}: {caught.value}")


def test_command_writes_png(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_corner(runs, "tt_room", 3000, 300.0, 4e6)
    write_corner(runs, "fs_hot", 1200, 800.0, 3e6)
    out = tmp_path / "bode.png"
    assert bode.main([str(out), str(runs), "tt_room", "fs_hot"]) == 0
    printed = capsys.readouterr().out
    data = out.read_bytes()
    print(printed, end="")
    assert data[:8] == PNG_SIGNATURE
    assert 5_000 < len(data) < 100_000
    assert printed.count("read ") == 2 and "wrote" in printed


def test_command_missing_corner(tmp_path):
    runs = tmp_path / "runs"
    write_corner(runs, "tt_room", 3000, 300.0, 4e6)
    out = tmp_path / "bode.png"
    result = subprocess.run([sys.executable, "-m", "tiara.views.bode", str(out), str(runs), "tt_room", "fs_hot"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 2
    assert "error:" in result.stderr and "fs_hot" in result.stderr
    assert not out.exists()


def test_command_loop_without_crossing(tmp_path):
    runs = tmp_path / "runs"
    write_corner(runs, "tt_room", 0.5, 1e3)
    assert bode.main([str(tmp_path / "bode.png"), str(runs), "tt_room"]) == 2

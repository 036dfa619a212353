"""Bode view of the loop gain."""

import subprocess
import sys

import numpy as np
import pytest

from tiara.views import bode
from tiara.views.bode import PlotError, bench_crossing, read_loop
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


def write_log(folder, unity_mhz, margin):
    # write the two figures as the ac bench prints them
    (folder / "run.log").write_text(f"dc_gain = 60\nunity_gain_freq = {unity_mhz}\nphase_margin = {margin}\n")


def write_corner(runs, name, gain, *poles, log=True):
    folder = runs / name
    folder.mkdir(parents=True)
    freq = sweep()
    mag, phase = pole_loop(freq, gain, *poles)
    if log:
        write_log(folder, 1.2, 65.0)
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


def test_bench_crossing_reads_the_printed_figures(tmp_path):
    write_log(tmp_path, 1.42579, 71.7926)
    point = bench_crossing(tmp_path)
    print(f"printed: {point.frequency / 1e6:.5f} MHz, {point.phase_margin:.4f} deg")
    assert point.frequency == pytest.approx(1.42579e6) and point.phase_margin == pytest.approx(71.7926)


@pytest.mark.parametrize("label, text", [
    ("no phase margin", "unity_gain_freq = 1.42579\n"),
    ("garbled figure", "unity_gain_freq = 1.42579\nphase_margin = \n"),
    ("empty log", ""),
])
def test_bench_crossing_refuses_a_bad_log(tmp_path, label, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(PlotError) as caught:
        bench_crossing(tmp_path)
    print(f"{label}: {caught.value}")


def test_bench_crossing_refuses_a_missing_log(tmp_path):
    with pytest.raises(PlotError, match="file missing"):
        bench_crossing(tmp_path)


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


def test_command_corner_without_log(tmp_path):
    runs = tmp_path / "runs"
    write_corner(runs, "tt_room", 3000, 300.0, 4e6, log=False)
    assert bode.main([str(tmp_path / "bode.png"), str(runs), "tt_room"]) == 2

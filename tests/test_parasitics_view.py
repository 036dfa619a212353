"""Parasitics study: netlist rewrites, the change table and bad inputs."""

import re

import pytest

from tiara.views import parasitics
from tiara.views.parasitics import StudyError
from conftest import ROOT, signoff
from test_compare_view import values_text

COMMIT = "abcdef1"
FETS = """.subckt amp VDD VSS INP OUT
X0 OUT INP VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=3
X1 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt as=1.16 ps=8.58 ad=0.5 pd=4 w=8 l=4
X2 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=9.3 w=9.3
Rw0 OUT OUT__1 28.2
Cw0 INP OUT 3.6e-15
cw1 OUT VSS 2e-15
.ends
"""


def test_junctions_set_to_zero():
    text, count = parasitics.without_junctions(FETS)
    lines = text.splitlines()
    print(text)
    assert count == 2
    for line in lines[1:3]:
        assert re.findall(r"\b(ad|as|pd|ps)=(\S+)", line) == [(key, "0") for key in re.findall(r"\b(ad|as|pd|ps)=", line)]
        assert line.endswith(("w=4 l=3", "w=8 l=4"))
    assert lines[3:] == FETS.splitlines()[3:]


@pytest.mark.parametrize("text, message", [
    (FETS.replace(" ps=4.29", ""), "without one ps= value"),
    (FETS.replace(" ad=0.5", " ad=0.5 ad=0.4"), "without one ad= value"),
    (FETS.replace(" w=4 l=3", "\n+ w=4 l=3"), "continuation lines"),
    ("".join(line + "\n" for line in FETS.splitlines() if "fet" not in line), "no fet"),
])
def test_bad_fets_fail(text, message):
    with pytest.raises(StudyError, match=message):
        parasitics.without_junctions(text)


def test_capacitors_dropped():
    text, dropped = parasitics.without_capacitors(FETS)
    assert dropped == 2
    assert "Cw0" not in text and "cw1" not in text and "Rw0" in text and "cap_mim" in text
    with pytest.raises(StudyError, match="no capacitor"):
        parasitics.without_capacitors(text)


def test_couplings_added_before_ends():
    text, added = parasitics.with_couplings(FETS, {("OUT", "INP"): 2.5e-15, ("INP", "VSS"): 1e-15})
    lines = text.splitlines()
    assert lines[-3:] == ["Ccouple_INP_VSS INP VSS 1e-15", "Ccouple_OUT_INP OUT INP 2.5e-15", ".ends"]
    assert len(added) == 2


@pytest.mark.parametrize("text, couplings, message", [
    (FETS, {("CZ", "OUT"): 1e-15}, "no net CZ"),
    (FETS, {("INP", "OUT"): 0.0}, "not above zero"),
    (FETS.replace(".ends", ""), {("INP", "OUT"): 1e-15}, "no .ends"),
])
def test_bad_couplings_fail(text, couplings, message):
    with pytest.raises(StudyError, match=message):
        parasitics.with_couplings(text, couplings)


def test_extracted_couplings_by_hand(extracted):
    # sum the capacitor cards between pieces of CZ and OUT, and of OUT and OUT1
    joined = extracted[1]
    sums = {("CZ", "OUT"): 0.0, ("OUT", "OUT1"): 0.0}
    for line in joined.read_text().splitlines():
        words = line.split()
        if line[:1] in "Cc" and len(words) == 4:
            key = tuple(sorted(word.split("__")[0].upper() for word in words[1:3]))
            if key in sums:
                sums[key] += float(words[3])
    found = parasitics.extracted_couplings(joined)
    print({key: f"{found[key] * 1e15:.2f} fF, {sums[key] * 1e15:.2f} fF by hand" for key in sums})
    assert found[("CZ", "OUT")] == pytest.approx(sums[("CZ", "OUT")], abs=1e-15)
    assert found[("OUT", "OUT1")] == pytest.approx(sums[("OUT", "OUT1")], abs=0.5e-15)
    assert 70e-15 < found[("CZ", "OUT")] < 90e-15


def test_variants_run_under_signoff_sim(extracted, built, tmp_path):
    # write the variants of the joined netlist with the built layout
    config = tmp_path / "opamp_nmos.toml"
    line = 'layout = "build/gds/{cell}.gds"'
    text = (ROOT / "signoff" / "opamp_nmos.toml").read_text()
    assert text.count(line) == 1
    config.write_text(text.replace(line, f'layout = "{built}/gds/{{cell}}.gds"'))
    parasitics.write_netlists(config, ROOT / "cells" / "opamp_nmos.spice", extracted[1], tmp_path / "netlists")

    # run the ac testbench on each at tt_room
    gb = {}
    for name, slot in list(parasitics.VARIANTS.items()) + [("schematic", "schematic")]:
        variant = config if name == "schematic" else tmp_path / "netlists" / f"{name}.toml"
        result = signoff("sim", variant, "ac", "--corner", "tt_room", "-j", "1", "--out", tmp_path / name,
                         *(["--schematic"] if slot == "schematic" else []))
        assert result.returncode == 0
        netlist = "layout" if slot == "extracted" else "schematic"
        values = parasitics.read_row_values(tmp_path / name / "spec" / "values.csv", "unity_gain_freq", netlist)
        gb[name] = values["tt_room"][0]
    print(gb)

    # the plates' 80 fF across Cc slow the loop; resistance alone does not
    assert 0.94 < gb["couplings"] / gb["schematic"] < 0.99
    assert gb["no_capacitors"] / gb["schematic"] == pytest.approx(1, abs=0.005)
    assert gb["no_junctions"] < gb["schematic"]


def test_config_without_its_line_fails():
    with pytest.raises(StudyError, match="no line extracted"):
        parasitics.config_for('schematic = "cells/{cell}.spice"\n', "extracted", "x.spice")
    assert 'schematic = "/tmp/x.spice"' in parasitics.config_for('schematic = "cells/{cell}.spice"\n', "schematic",
                                                                  "/tmp/x.spice")


def write_runs(tmp_path, changes=None):
    """Five runs at 10.0, with changes by (run, row, corner)."""
    for name, netlist, _ in parasitics.RUNS:
        text = values_text(netlist)
        for (run, row, where), value in (changes or {}).items():
            if run == name:
                old = f"\n{row},{where},10.0,"
                assert old in text
                text = text.replace(old, f"\n{row},{where},{value},")
        folder = tmp_path / name / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text(text)


def table(tmp_path, block="opamp_nmos", extra=()):
    out = tmp_path / "parasitics.rst"
    code = parasitics.main(["table", block, str(tmp_path), str(out), *extra, "--commit", COMMIT, "--run", "sim"])
    return code, out.read_text() if out.exists() else ""


TRAN_ROWS = ("thd", "thd_follower", "slew_rate", "settling_time")


def drop_tran(tmp_path, run):
    """Take the tran rows out of one run, as a run of the ac bench alone writes it."""
    path = tmp_path / run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if line.split(",")[0] not in TRAN_ROWS))


@pytest.mark.parametrize("low, high", [("tt_room", "ss_hot"), ("ss_hot", "tt_room")])
def test_change_span_by_hand(tmp_path, low, high):
    # 10 to 9.7 is -3.00 percent, 10 to 10.25 is +2.50 percent
    write_runs(tmp_path, {("couplings", "unity_gain_freq", low): 9.7, ("couplings", "unity_gain_freq", high): 10.25})
    code, text = table(tmp_path)
    line = [item for item in text.splitlines() if item.startswith("unity_gain_freq ")][0]
    print(line)
    assert code == 0
    assert line.split()[1:4] == ["-3.00", "to", "+2.50"]
    assert line.split()[4:] == ["+0.00"] * 3
    assert "\nsupply_current " in text and "\nslew_rate " in text
    assert "\ntail_current " not in text and "\ninput_offset " not in text and "\ntid_dc_gain " not in text


@pytest.mark.parametrize("block, make", [("opamp_nmos", "make parasitics"),
                                         ("opamp_pmos", "make parasitics BLOCK=opamp_pmos")])
def test_page_names_its_make_command(tmp_path, block, make):
    write_runs(tmp_path)
    code, text = table(tmp_path, block)
    assert code == 0
    assert f"rebuild with {make}." in text and f"Made by ``{make}`` at commit {COMMIT}" in text


def test_bench_not_run_reads_not_run(tmp_path):
    write_runs(tmp_path, {("no_capacitors", "unity_gain_freq", "tt_room"): 9.7})
    drop_tran(tmp_path, "no_capacitors")
    code, text = table(tmp_path, "opamp_pmos", ["--not-run", "no_capacitors:tran"])
    print(text)
    lines = {line.split()[0]: line for line in text.splitlines() if line and line.split()[0] in TRAN_ROWS + ("unity_gain_freq",)}
    assert code == 0
    assert all(lines[row].split()[1:5] == ["+0.00", "not", "run", "+0.00"] for row in TRAN_ROWS)
    assert lines["unity_gain_freq"].split()[1:5] == ["+0.00", "-3.00", "to", "+0.00"]
    assert "Not run: the tran testbench on the netlist Extracted, no capacitors" in text


def test_bench_missing_without_being_named_fails(tmp_path, capsys):
    write_runs(tmp_path)
    drop_tran(tmp_path, "no_capacitors")
    code, _ = table(tmp_path)
    assert code == 2 and "no values of row thd" in capsys.readouterr().err


def test_bench_named_but_run_fails(tmp_path, capsys):
    write_runs(tmp_path)
    code, _ = table(tmp_path, extra=["--not-run", "no_capacitors:tran"])
    assert code == 2 and "said not to run on no_capacitors" in capsys.readouterr().err


def test_garbled_run_of_a_bench_not_run_fails(tmp_path, capsys):
    write_runs(tmp_path)
    drop_tran(tmp_path, "no_capacitors")
    path = tmp_path / "no_capacitors" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where,value,unit,netlist", "row,where,value"))
    code, _ = table(tmp_path, "opamp_pmos", ["--not-run", "no_capacitors:tran"])
    assert code == 2 and "header" in capsys.readouterr().err


@pytest.mark.parametrize("item", ["extracted:tran", "schematic:ac", "no_capacitors:noise", "no_capacitors"])
def test_bad_not_run_fails(tmp_path, capsys, item):
    write_runs(tmp_path)
    code, _ = table(tmp_path, extra=["--not-run", item])
    assert code == 2 and "is not RUN:BENCH" in capsys.readouterr().err


def test_bad_runs_fail(tmp_path, capsys):
    write_runs(tmp_path, {("no_junctions", "phase_margin", "tt_room"): "6O.1"})
    code, _ = table(tmp_path)
    assert code == 2 and "not a number" in capsys.readouterr().err

    (tmp_path / "no_junctions" / "spec" / "values.csv").unlink()
    code, _ = table(tmp_path)
    assert code == 2 and "no_junctions" in capsys.readouterr().err


def test_run_of_the_wrong_netlist_fails(tmp_path, capsys):
    write_runs(tmp_path)
    path = tmp_path / "extracted" / "spec" / "values.csv"
    path.write_text(path.read_text().replace(",layout\n", ",schematic\n"))
    code, _ = table(tmp_path)
    assert code == 2 and "not the layout" in capsys.readouterr().err

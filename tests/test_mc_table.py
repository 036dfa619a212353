"""Monte Carlo offset table against hand values and bad inputs."""


import pytest

from tiara.results import Spread, read_spreads
from tiara.sizing import corners
from tiara.views import mc
from conftest import make_dry_run

HEADER = "row,where,value,unit,netlist\n"
SAMPLES = 500
COMMIT = "abcdef1"
RUN = "signoff sim signoff/opamp_nmos.toml offset --samples 500"
NAMES = [corner.name for corner in corners.locked()]


def values_text(spreads, samples=SAMPLES, netlist="layout"):
    """values.csv text with a (low, high) pair at each corner."""
    lines = [HEADER.rstrip()]
    for name, (low, high) in spreads.items():
        where = f"{name}, 3sigma of {samples} samples"
        lines += [f'input_offset,"{where}",{low},mV,{netlist}', f'input_offset,"{where}",{high},mV,{netlist}']
    return "\n".join(lines) + "\n"


def plain_spreads():
    return {name: (-3.0 - 0.1 * index, 3.0 + 0.1 * index) for index, name in enumerate(NAMES)}


def write_table(tmp_path, spreads, samples=SAMPLES, commit=COMMIT, text=None, block="opamp_nmos"):
    values = tmp_path / "values.csv"
    values.write_text(text if text is not None else values_text(spreads, samples))
    out = tmp_path / "mc.rst"
    code = mc.main(["table", block, str(values), str(out), "--samples", str(SAMPLES), "--commit", commit,
                    "--run", RUN])
    return code, out


def test_mean_and_sigma_by_hand(tmp_path):
    # mean - 3 sigma = -3 and mean + 3 sigma = 5 give mean 1 and sigma 4/3
    values = tmp_path / "values.csv"
    values.write_text(values_text({"tt_room": (-3.0, 5.0)}))
    spread = read_spreads(values, "input_offset")["tt_room"]
    print(f"mean {spread.mean}, sigma {spread.sigma}, {spread.samples} samples")
    assert spread.mean == pytest.approx(1.0, abs=1e-12)
    assert spread.sigma == pytest.approx(4 / 3, abs=1e-12)
    assert spread.samples == SAMPLES


def test_every_corner_holds(tmp_path):
    code, out = write_table(tmp_path, plain_spreads())
    text = out.read_text()
    print(text)
    assert code == 0
    assert "Every corner holds -8 to 8 mV." in text
    assert f"commit {COMMIT}" in text and RUN in text
    assert "on the extracted layout." in text
    assert "Sign-off itself runs 40 samples at tt_room." in text
    for name in NAMES:
        assert f"\n{name} " in text
    # the widest corner is the last, fs_hot, at -4.4 to 4.4 mV
    assert "least margin is 3.600 mV, at fs_hot" in text


@pytest.mark.parametrize("low, high", [(-3.0, 8.0), (-8.0, 3.0)])
def test_limit_itself_holds(tmp_path, low, high):
    spreads = plain_spreads()
    spreads["ss_hot"] = (low, high)
    code, out = write_table(tmp_path, spreads)
    print(f"ss_hot at {low} to {high} mV: exit {code}")
    assert code == 0
    assert "least margin is 0.000 mV, at ss_hot" in out.read_text()


@pytest.mark.parametrize("low, high", [(-3.0, 8.001), (-8.001, 3.0)])
def test_just_past_limit_misses(tmp_path, low, high):
    spreads = plain_spreads()
    spreads["sf_cold"] = (low, high)
    code, out = write_table(tmp_path, spreads)
    text = out.read_text()
    print(text)
    assert code == 1
    assert "The row misses at sf_cold." in text
    assert "least margin is -0.001 mV, at sf_cold" in text


@pytest.mark.parametrize("first, second", [("tt_cold", "ff_hot"), ("ff_hot", "tt_cold")])
def test_worst_is_nearest_limit_in_either_order(first, second):
    limits = mc.Limits(-8.0, 8.0, "mV")
    near = spread_of(first, -2.0, 7.5)
    far = spread_of(second, -7.0, 2.0)
    for order in ([near, far], [far, near]):
        found = mc.worst(order, limits)
        print(f"{[item.corner for item in order]}: worst {found.corner}")
        assert found.corner == first


def spread_of(name, low, high):
    return Spread(name, SAMPLES, low, high)


def test_missing_corner_fails(tmp_path, capsys):
    spreads = plain_spreads()
    del spreads["fs_cold"]
    code, out = write_table(tmp_path, spreads)
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and not out.exists()
    assert "fs_cold" in error


def test_short_run_fails(tmp_path, capsys):
    code, out = write_table(tmp_path, plain_spreads(), samples=40)
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and not out.exists()
    assert "not 500 samples" in error


def test_unlocked_corner_fails(tmp_path, capsys):
    spreads = plain_spreads()
    spreads["nokit_room"] = (-1.0, 1.0)
    code, out = write_table(tmp_path, spreads)
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and "nokit_room" in error


@pytest.mark.parametrize("edit, message", [
    (("3.0,mV", "3.O,mV"), "not a number"),
    (("3sigma of 500 samples", "sigma of 500 samples"), "3sigma of N samples"),
    (("row,where,value,unit,netlist", "row,where,value"), "header"),
])
def test_garbled_values_fail(tmp_path, capsys, edit, message):
    text = values_text(plain_spreads()).replace(*edit, 1)
    code, out = write_table(tmp_path, None, text=text)
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and message in error and not out.exists()


def test_schematic_run_says_so(tmp_path):
    code, out = write_table(tmp_path, None, text=values_text(plain_spreads(), netlist="schematic"))
    assert code == 0
    assert "on the schematic." in out.read_text()


def test_dual_page_names_its_make_command(tmp_path):
    code, out = write_table(tmp_path, None, text=values_text(plain_spreads(), netlist="schematic"), block="opamp_pmos")
    text = out.read_text()
    print(text[:700])
    assert code == 0
    assert text.startswith("Input offset of opamp_pmos over 500 mismatch samples\n")
    assert "rebuild with make mc BLOCK=opamp_pmos." in text
    assert f"Made by ``make mc BLOCK=opamp_pmos`` at commit {COMMIT}" in text and "on the schematic." in text


def test_nmos_page_names_plain_make_mc(tmp_path):
    _, out = write_table(tmp_path, plain_spreads())
    text = out.read_text()
    assert "rebuild with make mc.\n" in text and f"Made by ``make mc`` at commit {COMMIT}" in text


@pytest.mark.parametrize("block, command", [("opamp_nmos", "make mc"), ("opamp_pmos", "make mc BLOCK=opamp_pmos"),
                                            ("nokit", "make mc BLOCK=nokit")])
def test_make_command_adds_block_only_off_the_default(block, command):
    assert mc.make_command("mc", block) == command


@pytest.mark.parametrize("netlist, message", [("nokit", "unknown netlist 'nokit'"), ("", "not on one named netlist")])
def test_unknown_netlist_fails(tmp_path, capsys, netlist, message):
    code, out = write_table(tmp_path, None, text=values_text(plain_spreads(), netlist=netlist))
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and message in error and not out.exists()


def test_mixed_netlists_fail(tmp_path, capsys):
    text = values_text(plain_spreads()).replace("mV,layout", "mV,schematic", 1)
    code, out = write_table(tmp_path, None, text=text)
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and "['layout', 'schematic']" in error and not out.exists()


def test_missing_values_file_fails(tmp_path, capsys):
    out = tmp_path / "mc.rst"
    code = mc.main(["table", "opamp_nmos", str(tmp_path / "values.csv"), str(out), "--samples", "500", "--commit",
                    COMMIT, "--run", RUN])
    assert code == 2 and "file missing" in capsys.readouterr().err


@pytest.mark.parametrize("commit", ["", "HEAD", "abc"])
def test_bad_commit_refused(tmp_path, commit):
    with pytest.raises(SystemExit) as exit_info:
        write_table(tmp_path, plain_spreads(), commit=commit)
    assert exit_info.value.code == 2


def test_limits_from_locked_file():
    limits = mc.row_limits("opamp_nmos")
    print(limits)
    assert (limits.low, limits.high, limits.unit) == (-8.0, 8.0, "mV")
    assert (limits.samples, limits.corners) == (40, ("tt_room",))


def test_limits_without_row_fail(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "nokit.limits.toml").write_text('[[spec]]\nname = "dc_gain"\nmin = 60\n')
    with pytest.raises(mc.TableError, match="0 \\[\\[spec\\]\\] rows named input_offset"):
        mc.row_limits("nokit", root=tmp_path)


def test_corners_listed_in_order(capsys):
    assert mc.main(["corners", "opamp_nmos"]) == 0
    printed = capsys.readouterr().out.strip()
    print(printed)
    assert printed.split(",") == NAMES and len(NAMES) == 15


def test_unknown_block_has_no_corners(capsys):
    assert mc.main(["corners", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


# make targets by block
def dry_run(target, *arguments):
    return make_dry_run(target, *arguments)


@pytest.mark.parametrize("block", ["opamp_nmos", "opamp_pmos"])
def test_make_mc_runs_each_block_through_its_configuration(block):
    # the configuration, not the Makefile, decides whether a block runs on its layout or its schematic
    commands = dry_run("mc", f"BLOCK={block}")
    print(commands)
    assert commands.startswith("python3 -m tiara.build --out build\n")
    assert f"corners=$(python3 -m tiara.views.mc corners {block})" in commands
    assert f'run="signoff sim signoff/{block}.toml offset --samples 500 --corner $corners -j 3" &&' in commands
    assert f"build/mc/{block}/spec/values.csv doc/mc_{block}.rst" in commands
    assert "--schematic" not in commands


@pytest.mark.parametrize("block", ["opamp_nmos", "opamp_pmos"])
def test_make_tid_writes_each_blocks_views(block):
    commands = dry_run("tid", f"BLOCK={block}")
    print(commands)
    assert f'run="signoff sim signoff/{block}.toml tid --schematic -j 3"' in commands
    assert f"rm -rf build/signoff/{block}.sim.tid" in commands
    assert (f"tiara.views.tid_map {block} build/signoff/{block}.sim.tid/spec/tid doc/{block}_tid_table.rst"
            in commands)
    assert f"doc/{block}_tid.png doc/{block}_tid_points.csv --commit" in commands
    other = {"opamp_nmos": "opamp_pmos", "opamp_pmos": "opamp_nmos"}[block]
    assert other not in commands

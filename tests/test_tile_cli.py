"""udamp tile as a careless user meets it: every refusal quotes the option and the value as typed,
says why and what is accepted, exits 2 and writes nothing; the accepted sizes come from the kit's
own files; a tile run writes nothing into HOME (its tools get a HOME in the tile's folder) and
ends with one verdict line. One tile is built (the module's fixture); every limit is tested on the
check itself, just inside and just past it."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import conftest
from conftest import read_only_home
from udamp import design, kit, typed
from udamp.layout_flow import Step
from udamp.spec import REPO
from udamp.tile import capsize, flow, place
from udamp.tile.place import TileError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
TECH_JSON = Path("libs.tech") / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


def udamp(*argv: str, env: dict | None = None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "udamp.cli", *argv], cwd=REPO, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=env, timeout=900)


def refused(proc: subprocess.CompletedProcess, *words: str) -> None:
    """Exit 2, no traceback, nothing drawn, every word in the message."""
    assert proc.returncode == 2, (proc.returncode, proc.stdout[-400:], proc.stderr[-400:])
    assert "Traceback" not in proc.stderr and "[tile]" not in proc.stderr, proc.stderr
    for w in words:
        assert w in proc.stderr, (w, proc.stderr)



# ---------------------------------------------------------------- case 1: --name

def test_a_name_with_path_separators_is_refused_as_typed_and_nothing_is_written(tmp_path):
    out = tmp_path / "a" / "b"
    proc = udamp("tile", "pair", "--name", "../../escape", "--out", str(out))
    refused(proc, "--name '../../escape': it holds a path separator", "a cell name is a lower-case letter",
            "at most 64", "no path separators")
    assert list(tmp_path.iterdir()) == []


def test_a_cap_name_is_checked_as_typed_too(tmp_path):
    refused(udamp("tile", "cap", "--name", "Cap.1", "--out", str(tmp_path)), "--name 'Cap.1': it holds 'C'")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name", ["a", "a_", "a1", "pair_1_x", "a" * 64])
def test_a_cell_name_just_inside_the_rule_is_kept_as_given(name):
    assert place.check_name(name) == name
    assert place.pair(name=name).name == name


@pytest.mark.parametrize("name, why", [
    ("", "it is empty"), ("a" * 65, "it is 65 characters long"), ("_a", "it starts with '_'"),
    ("1a", "it starts with '1'"), ("aB", "it holds 'B'"), ("a.b", "it holds '.'"), ("a b", "it holds ' '"),
    ("a/b", "it holds a path separator"), ("a\\b", "it holds a path separator"), ("ab\n", "it holds '\\n'"),
    ("pp/pp/escape", "it holds a path separator")])
def test_a_cell_name_just_past_the_rule_is_refused_as_typed(name, why):
    with pytest.raises(TileError) as e:
        place.pair(name=name)
    assert str(e.value).startswith(f"--name {name!r}: {why}; a cell name is a lower-case letter")


def test_a_name_is_never_mended_a_made_one_is():
    """A dot in a name given is refused; the name made from the sizes has its dots as p."""
    with pytest.raises(TileError, match=r"--name 'pair_w2\.5': it holds '\.'"):
        place.pair(w=2.5e-6, name="pair_w2.5")
    assert place.pair(w=2.5e-6).name == "pair_nmos_abba4_w2p5_l1"


def test_an_out_that_is_a_file_is_refused_and_left_alone(tmp_path):
    out = tmp_path / "tiles"
    out.write_text("keep\n")
    refused(udamp("tile", "pair", "--out", str(out)), f"--out {out} is a file; give a folder")
    assert out.read_text() == "keep\n"


def test_an_out_that_cannot_be_written_is_refused(tmp_path):
    with read_only_home(tmp_path) as out:
        proc = udamp("tile", "cap", "--out", str(out))
        assert conftest.home_entries(out) == []
    refused(proc, f"--out {out}: cannot write {out / 'cap_20f_8u_1to1'}")


# ---------------------------------------------------------------- case 2: --ratio and --count

def test_a_ratio_with_an_empty_group_is_refused_for_that_reason(tmp_path):
    proc = udamp("tile", "cap", "--ratio", "1:0", "--out", str(tmp_path))
    refused(proc, "--ratio '1:0': a group of 0 units is no group", "each group holds at least one unit",
            "e.g. 1:1 or 1:7")
    assert "two whole numbers A:B" not in proc.stderr
    assert list(tmp_path.iterdir()) == []


def test_a_negative_ratio_is_refused_for_that_reason(tmp_path):
    refused(udamp("tile", "cap", "--ratio=-1:2", "--out", str(tmp_path)),
            "--ratio '-1:2': a group cannot hold a negative number of units")
    assert list(tmp_path.iterdir()) == []


def test_a_count_the_ratio_does_not_divide_names_both(tmp_path):
    refused(udamp("tile", "cap", "--count", "12", "--ratio", "1:7", "--out", str(tmp_path)),
            "--count 12 cannot hold --ratio '1:7'", "1 and 7 of every 8 units", "a multiple of 8 from 8 to 256")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("text, why", [
    ("1:0", "a group of 0 units is no group"), ("0:1", "a group of 0 units is no group"),
    ("0:0", "a group of 0 units is no group"), ("-1:2", "a group cannot hold a negative number of units"),
    ("1:-2", "a group cannot hold a negative number of units"),
    *((t, "is not two whole numbers A:B") for t in ("1:x", "abc", "1:2:3", "1:", ":1", "::", "", "1.5:1", "1-1",
                                                    "1 1", "١:١"))])
def test_each_bad_ratio_gets_its_own_reason_quoted_as_typed(text, why):
    with pytest.raises(TileError) as e:
        place.parse_ratio(text)
    message = str(e.value)
    assert message.startswith(f"--ratio {text!r}") and why in message and "e.g. 1:1 or 1:7" in message


@pytest.mark.parametrize("text, ratio", [("1:1", (1, 1)), ("1:7", (1, 7)), (" 2 : 14 ", (1, 7)), ("3:3", (1, 1))])
def test_a_ratio_just_inside_is_read_and_reduced(text, ratio):
    assert place.parse_ratio(text) == ratio


@pytest.mark.parametrize("count, ratio, why", [
    (7, "1:7", "--count 7 cannot hold --ratio '1:7'"), (9, "1:7", "--count 9 cannot hold --ratio '1:7'"),
    (12, " 2 : 14 ", "--count 12 cannot hold --ratio ' 2 : 14 '"),
    (2, "1:1", "--count 2: one unit against one cannot share a centroid"),
    (3, "1:1", "--count 3 cannot hold --ratio '1:1'"),
    (258, "1:1", "--count 258: the units of both groups together are from 2 to 256"),
    (257, "1:256", "--ratio '1:256' needs at least 257 units, more than the 256 a cap tile holds"),
    (0, "1:1", "--count 0: the units of both groups together are from 2 to 256"),
    (-4, "1:1", "--count -4: the units of both groups together are from 2 to 256")])
def test_a_count_just_past_its_limit_is_refused_with_the_count_and_the_ratio(count, ratio, why):
    with pytest.raises(TileError) as e:
        place.cap(20e-15, count, ratio, side_um=3.6)
    assert str(e.value).startswith(why)


@pytest.mark.parametrize("count, ratio", [(8, "1:7"), (16, "1:7"), (16, " 2 : 14 "), (4, "1:1"), (256, "1:1"),
                                          (256, "1:255"), (3, "1:2")])
def test_a_count_just_inside_its_limit_is_accepted(count, ratio):
    assert place.cap(20e-15, count, ratio, side_um=3.6).count == count


def test_the_count_is_quoted_as_typed():
    with pytest.raises(TileError, match=r"^--count \+09 cannot hold --ratio '1:1'"):
        place.cap(20e-15, typed.whole("+09"), "1:1", side_um=3.6)


# ---------------------------------------------------------------- case 3: negative and zero sizes

@pytest.mark.parametrize("argv, words", [
    (["pair", "--l", "-1u"], ["--l -1u:", "channel length of sg13_lv_nmos is from 0.13u",
                              "the kit's minimum length, sg13g2_tech.json", "to 10u"]),
    (["pair", "--l", "0"], ["--l 0:", "from 0.13u"]),
    (["pair", "--device", "sg13_lv_pmos", "--l=-0.5u"], ["--l -0.5u:", "channel length of sg13_lv_pmos"]),
    (["pair", "--w", "-2u"], ["--w -2u:", "width of one finger of sg13_lv_nmos is from 1.5u",
                              "the kit's own minimum width is 0.15u", "to 20u"]),
    (["pair", "--w", "0"], ["--w 0:", "from 1.5u"]),
    (["pair", "--fingers", "-2"], ["--fingers -2:", "at least 2", "an even count from 2 to 64"]),
    (["pair", "--fingers", "0"], ["--fingers 0:", "an even count from 2 to 64"]),
    (["cap", "--count", "-8"], ["--count -8:", "from 2 to 256", "--ratio '1:1' takes a multiple of 2 from 4 to 256"]),
    (["cap", "--count", "0"], ["--count 0:", "from 2 to 256"]),
    (["cap", "--unit", "-20f"], ["--unit -20f:", "a positive, finite number of farads", "from 9.024 fF",
                                 "to 8.449 pF"]),
    (["cap", "--unit", "0"], ["--unit 0:", "a positive, finite number of farads"])])
def test_a_negative_or_zero_value_is_refused_naming_option_value_and_range(tmp_path, argv, words):
    refused(udamp("tile", *argv, "--out", str(tmp_path)), *words)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_the_least_length_is_the_kits_and_is_accepted_just_there(device):
    """At the kit's minimum L the check passes; one grid step under it, it refuses."""
    min_w, min_l, source = place.kit_minimum_um(device)
    kf = design.kit_figures()
    assert (min_w, min_l) == (round(kf.min_w[device] * 1e6, 3), round(kf.min_l[device] * 1e6, 3)) == (0.15, 0.13)
    assert source == "sg13g2_tech.json"
    assert place.pair_size_um(device, 2e-6, typed.si("0.13u")) == (2.0, 0.13)
    with pytest.raises(TileError, match=rf"^--l 0\.125u: the channel length of {device} is from 0\.13u"):
        place.pair_size_um(device, 2e-6, typed.si("0.125u"))


@pytest.mark.parametrize("w, l, ok", [
    ("1.5u", "1u", True), ("1.495u", "1u", False), ("20u", "1u", True), ("20.005u", "1u", False),
    ("2u", "10u", True), ("2u", "10.005u", False), ("1500n", "130n", True), ("2u", "125n", False),
    ("2u", "0.1325u", False), ("2u", "1e400u", False), ("-1.5u", "1u", False), ("2u", "-0.13u", False)])
def test_each_size_limit_just_inside_and_just_past(w, l, ok):
    tw, tl = typed.si(w), typed.si(l)
    if ok:
        assert place.pair_size_um(NMOS, tw, tl) == (round(tw * 1e6, 3), round(tl * 1e6, 3))
        return
    with pytest.raises(TileError) as e:
        place.pair_size_um(NMOS, tw, tl)
    bad, option = (w, "--w") if not 1.5 <= round(tw * 1e6, 3) <= 20 else (l, "--l")
    assert str(e.value).startswith(f"{option} {bad}")   # as typed: 125n stays 125n


def test_an_off_grid_size_says_so():
    with pytest.raises(TileError, match=r"^--l 0\.1325u is off the grid: .* on the 0\.005 um grid"):
        place.pair_size_um(NMOS, 2e-6, typed.si("0.1325u"))


def test_a_size_udamp_passes_unparsed_is_shown_in_um():
    with pytest.raises(TileError, match=r"^--w 1\.495u: "):
        place.pair(w=1.495e-6)
    with pytest.raises(TileError, match=r"^--l nanu: "):
        place.pair(l=float("nan"))


@pytest.mark.parametrize("text, ok", [("2", True), ("64", True), ("1", False), ("0", False), ("-2", False),
                                      ("3", False), ("65", False), ("66", False), ("+04", True)])
def test_fingers_just_inside_and_just_past(text, ok):
    fingers = typed.whole(text)
    if ok:
        assert len(place.pair_row("ABBA", fingers)) == 2 * int(text)
        return
    with pytest.raises(TileError) as e:
        place.pair_row("ABBA", fingers)
    assert str(e.value).startswith(f"--fingers {text}") and "an even count from 2 to 64" in str(e.value)


def test_a_pattern_is_quoted_as_typed():
    with pytest.raises(TileError, match=r"^--pattern 'aabb': known patterns are ABBA, ABAB"):
        place.pair("aabb")


@pytest.mark.parametrize("text", ["-20f", "0", "-0", "1e400f"])
def test_a_unit_that_is_no_capacitance_is_refused_as_typed(text):
    with pytest.raises(TileError, match=rf"^--unit {text}: a unit capacitance is a positive, finite number"):
        capsize.side_for(typed.si(text))


def test_a_unit_just_past_each_side_is_refused_as_typed_and_just_inside_accepted():
    f = capsize.figures()
    assert capsize.side_for(typed.Typed(f.farad(f.min_side_um), "9.024f")) == f.min_side_um
    assert capsize.side_for(typed.Typed(f.farad(f.max_side_um), "8.449p")) == f.max_side_um
    with pytest.raises(TileError, match=r"^--unit 8\.9f needs a 2\.395 um cap_cmim, below .* from 9\.024 fF"):
        capsize.side_for(typed.Typed(f.farad(f.min_side_um - capsize.GRID_UM), "8.9f"))
    with pytest.raises(TileError, match=r"^--unit 8\.5p needs a 75\.005 um cap_cmim, above .* to 8\.449 pF"):
        capsize.side_for(typed.Typed(f.farad(f.max_side_um + capsize.GRID_UM), "8.5p"))


def test_no_kit_no_size_check(monkeypatch):
    monkeypatch.setenv("UDAMP_KIT", "nokit")
    with pytest.raises(kit.KitError, match="kit 'nokit' not found"):
        place.pair()


def _kit_with(tmp_path: Path, monkeypatch, params: dict) -> None:
    """nokit: the real kit's ngspice set-up and models, its PCell tech file with params changed
    (None removes one)."""
    real = kit.kit_root()
    root = tmp_path / "nokit"
    (root / "libs.tech").mkdir(parents=True)
    (root / "libs.tech" / "ngspice").symlink_to(real / "libs.tech" / "ngspice")
    data = json.loads((real / TECH_JSON).read_text())
    data["techParams"].update(params)
    data["techParams"] = {k: v for k, v in data["techParams"].items() if v is not None}
    (root / TECH_JSON).parent.mkdir(parents=True)
    (root / TECH_JSON).write_text(json.dumps(data, indent=1))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("UDAMP_KIT", "nokit")


def test_the_least_length_follows_the_kits_file(tmp_path, monkeypatch):
    _kit_with(tmp_path, monkeypatch, {"nmos_minL": "0.18u"})
    assert place.pair(l=0.18e-6).l_um == 0.18
    with pytest.raises(TileError, match=r"^--l 0\.175u: the channel length of sg13_lv_nmos is from 0\.18u"):
        place.pair(l=typed.si("0.175u"))


def test_a_kit_without_a_least_length_stops_the_check(tmp_path, monkeypatch):
    _kit_with(tmp_path, monkeypatch, {"nmos_minL": None})
    with pytest.raises(kit.KitError, match="nmos_minL not found"):
        place.pair()


# ---------------------------------------------------------------- cases 4 and 5: one tile built

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """udamp tile pair with a read-only, empty HOME."""
    parent = tmp_path_factory.mktemp("tile_cli")
    out = parent / "out"
    with read_only_home(parent) as home:
        proc = udamp("tile", "pair", "--out", str(out), env={**os.environ, "HOME": str(home)})
        entries = conftest.home_entries(home)
    return proc, out / "pair_nmos_abba4_w2_l1", entries


def test_the_read_only_home_cannot_be_written(tmp_path):
    with read_only_home(tmp_path) as home:
        with pytest.raises(OSError):
            (home / ".klayout").mkdir()
        assert conftest.home_entries(home) == []


def test_a_tile_run_passes_and_writes_nothing_into_a_read_only_home(built):
    """The exit code a normal HOME gives (every gate passes: 0), and the HOME still empty."""
    proc, _, entries = built
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    assert entries == []


def test_every_tool_of_the_tile_ran_with_the_tiles_own_home(built):
    """klayout -zz wrote its settings into the tile's HOME; every make recipe set it."""
    _, folder, _ = built
    assert (folder / "home" / ".klayout").is_dir()
    for target in ("gds", "drc", "lvs", "check", "pex"):
        log = (folder / f"make_tile-{target}.out").read_text()
        assert f"HOME={folder / 'home'} " in log, (target, log[:600])
        assert f"HOME={REPO / 'build'}" not in log, (target, log[:600])


def test_the_tile_run_ends_with_its_verdict(built):
    proc, folder, _ = built
    assert proc.stdout.rstrip().splitlines()[-1] == f"tile: {folder.name} passed gds, drc, lvs, check, pex"


def _built(*steps: tuple[str, bool]) -> flow.Built:
    b = flow.Built(place.pair(), Path("/nowhere"))
    b.steps = [Step(name, ok, "") for name, ok in steps]
    return b


GATES = ("drc", "lvs", "check", "pex")


@pytest.mark.parametrize("steps, line", [
    ((("gds", True), ("drc", True), ("lvs", True), ("check", True), ("pex", True)),
     "passed gds, drc, lvs, check, pex"),
    ((("gds", True), ("drc", True), ("lvs", False), ("check", True), ("pex", True)),
     "FAILED lvs; passed gds, drc, check, pex"),
    ((("gds", True), ("drc", False), ("lvs", True), ("check", True), ("pex", True)),
     "FAILED drc; passed gds, lvs, check, pex"),
    ((("gds", True), ("drc", True), ("lvs", True), ("check", True), ("pex", False)),
     "FAILED pex; passed gds, drc, lvs, check"),
    ((("gds", True), ("drc", False), ("lvs", True), ("check", True), ("pex", False)),
     "FAILED drc, pex; passed gds, lvs, check"),
    ((("gds", False),), "FAILED gds; not run: drc, lvs, check, pex"),
    ((), "FAILED; not run: drc, lvs, check, pex")])
def test_the_verdict_line_names_each_failed_gate_wherever_it_sits(steps, line):
    assert _built(*steps).verdict(GATES) == f"tile: pair_nmos_abba4_w2_l1 {line}"

"""udamp.pex: Magic's raw flat netlist wrapped as the udamp_ota cell. The fixture is Magic's output
(signoff/extract.tcl) for the small test cell drawn by cases/pex/make_test_gds.py: one nmos, one
pmos, one rppd and one cmim, with Magic's own port order (in_pos vss en vdd out ibias in_neg)."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from udamp import kit, pex

FIX = Path(__file__).parent / "fixtures" / "pex"
RAW = FIX / "test_ota_raw.spice"
SCH = Path(__file__).parent / "cases" / "pex" / "test_ota_sch.spice"
PORTS = ["in_pos", "in_neg", "out", "ibias", "en", "vdd", "vss"]


@pytest.fixture
def wrapped(tmp_path):
    out = tmp_path / "udamp_ota_pex.spice"
    assert pex.main(["wrap", str(RAW), str(out)]) == 0
    return out.read_text()


def _subckt_line(text):
    return next(line for line in text.splitlines() if line.lower().startswith(".subckt"))


def _wrap_fails(tmp_path, raw_text, capsys):
    """Exit 2, a message, and no OUT left behind (a stale OUT from an earlier run is removed)."""
    raw, out = tmp_path / "raw.spice", tmp_path / "out.spice"
    raw.write_text(raw_text)
    out.write_text("* stale netlist from an earlier run\n")
    assert pex.main(["wrap", str(raw), str(out)]) == 2
    assert not out.exists()
    return capsys.readouterr().err


def test_schematic_port_order_is_the_cells():
    assert pex.schematic_ports() == PORTS


def test_port_order_is_the_schematics_not_magics(wrapped):
    magic_order = _subckt_line(RAW.read_text()).split()[2:]
    assert magic_order != PORTS and sorted(magic_order) == sorted(PORTS)
    assert _subckt_line(wrapped).split() == [".subckt", "udamp_ota", *PORTS]
    assert wrapped.rstrip().endswith(".ends udamp_ota")


def test_device_counts_and_parasitics(wrapped):
    s = pex.summary(wrapped)
    assert s["devices"] == {"sg13_lv_nmos": 1, "sg13_lv_pmos": 1, "rppd": 1, "cap_cmim": 1}
    assert s["mos_fingers"] == {"sg13_lv_nmos": 1, "sg13_lv_pmos": 1}
    assert s["mos_w_total_m"]["sg13_lv_nmos"] == pytest.approx(2e-6)
    # 33 R lines and 41 C lines in the raw netlist, 4 of the C printed as 0 and dropped
    assert (s["parasitic_r"], s["parasitic_c"]) == (33, 37)
    assert s["parasitic_c_total_f"] == pytest.approx(7.342e-15, rel=1e-3)
    assert pex.describe(pex.summary(RAW.read_text())).startswith("4 devices")


def test_schematic_summary_counts_instances_and_fingers():
    """Counted again from the cell's X-lines by a regex, so a change of the cell keeps the test
    and a miscount still fails it."""
    text = pex.CELL_NETLIST.read_text()
    s = pex.summary(text)
    models = re.findall(r"(?m)^X.* (sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim) ", text)
    assert s["devices"] == {m: models.count(m) for m in set(models)} and models.count("cap_cmim") == 1
    for model in pex.MOS_MODELS:
        ng = re.findall(rf"(?m)^X\S+ (?:\S+ ){{4}}{model} .*\bng=(\d+)", text)
        assert len(ng) == s["devices"][model] and s["mos_fingers"][model] == sum(map(int, ng))
    assert (s["parasitic_r"], s["parasitic_c"], s["parasitic_c_total_f"]) == (0, 0, 0)


def test_device_lines_in_the_kits_form(wrapped):
    lines = [l.split() for l in wrapped.splitlines() if l.startswith("x")]
    by_model = {next(x for x in t if x in pex.TERMINALS): t for t in lines}
    mos = by_model["sg13_lv_nmos"]
    assert mos[5:9] == ["sg13_lv_nmos", "w=2u", "l=0.5u", "ng=1"] and "m=1" in mos and "as=0.68p" in mos
    rppd = by_model["rppd"]
    assert rppd[4] == "rppd" and "b=0" in rppd          # three nodes, b filled in
    assert by_model["cap_cmim"][3] == "cap_cmim"       # two nodes


def test_wrap_repeats_whatever_magics_cap_order(wrapped):
    """Magic lists coupling caps in hash order; the wrapped body must not depend on it."""
    lines = RAW.read_text().splitlines()
    caps = [l for l in lines if l.startswith("C")]
    shuffled = [l for l in lines if not l.startswith("C") and l != ".ends"] + caps[::-1] + [".ends"]
    again = pex.wrap("\n".join(shuffled), PORTS, source=str(RAW))
    assert again == wrapped


@pytest.mark.parametrize("how", ["dropped", "only_on_a_cap"])
def test_missing_port_fails(tmp_path, capsys, how):
    """en gone from the layout's labels, or its label on metal that touches nothing."""
    text = re.sub(r"\ben(\.\w+)?\b", "n_unlabelled", RAW.read_text())
    if how == "only_on_a_cap":
        text = text.replace("\n.ends", "\nC99 en vss 0.1f\n.ends")
    assert "port(s) en not connected" in _wrap_fails(tmp_path, text, capsys)


def test_empty_netlist_fails(tmp_path, capsys):
    text = "* NGSPICE file created from udamp_ota_flat.ext\n.subckt udamp_ota_flat vss\nC0 vss sub 1f\n.ends\n"
    assert "no devices" in _wrap_fails(tmp_path, text, capsys)


def test_missing_raw_fails(tmp_path, capsys):
    out = tmp_path / "out.spice"
    assert pex.main(["wrap", str(tmp_path / "nothing.spice"), str(out)]) == 2
    assert "no raw extraction" in capsys.readouterr().err and not out.exists()


def test_unknown_device_or_wrong_terminals_fail(tmp_path, capsys):
    text = RAW.read_text()
    assert "not one the wrapper knows" in _wrap_fails(tmp_path, text.replace(" rppd ", " rhigh "), capsys)
    two_node = re.sub(r"(?m)^(X\d+ \S+ \S+) \S+ rppd", r"\1 rppd", text)
    assert "rppd needs 3 nodes" in _wrap_fails(tmp_path, two_node, capsys)


def test_unflattened_netlist_fails(tmp_path, capsys):
    text = ".subckt rppd a b c\nR0 a b 1k\n.ends\n" + RAW.read_text()
    assert "not flattened" in _wrap_fails(tmp_path, text, capsys)


@pytest.mark.parametrize("text,value", [("0.41853f", 0.41853e-15), ("1meg", 1e6), ("2M", 2e-3),
                                        ("15.364", 15.364), ("4.18e-16", 4.18e-16), ("0.68p", 0.68e-12)])
def test_spice_numbers(text, value):
    assert pex.spice_number(text) == pytest.approx(value)


def test_wrapped_test_cell_simulates_like_its_schematic(tmp_path, wrapped):
    """The kit's models accept every wrapped line, and the op point matches the hand schematic
    within what 33 ohm of wiring and heads can move (measured: 1.2 mV on 0.248 V, 0.4 % on Idd)."""
    folder = tmp_path / "sim"
    folder.mkdir()
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "pex.spice").write_text(wrapped)
    shutil.copy(SCH, folder / "sch.spice")
    out = {}
    for dut in ("sch", "pex"):
        (folder / f"{dut}.cir").write_text("\n".join([
            f"* test cell op point, {dut}", ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
            ".lib cornerCAP.lib cap_typ", ".option rshunt=1e12", f".include {dut}.spice",
            "Vdd vdd 0 1.2", "Vss vss 0 0", "Ven en 0 0.6", "Vin inp 0 0.6", "Vib ibias 0 0.3",
            "Vinn inn 0 0.6", "Xdut inp inn out ibias en vdd vss udamp_ota", ".control",
            "set num_threads=1", "op", "echo FIGURE out_v $&v(out)", "echo FIGURE idd_a $&i(vdd)",
            ".endc", ".end", ""]))
        proc = subprocess.run([kit.require_tool("ngspice"), "-b", f"{dut}.cir"], cwd=folder,
                              env=kit.tool_env(), capture_output=True, text=True, timeout=120,
                              stdin=subprocess.DEVNULL)
        out[dut] = dict(re.findall(r"(?m)^FIGURE (\w+) (\S+)", proc.stdout))
        assert set(out[dut]) == {"out_v", "idd_a"}, proc.stdout + proc.stderr
    sch, post = ({k: float(v) for k, v in out[d].items()} for d in ("sch", "pex"))
    assert sch["out_v"] == pytest.approx(0.2482, abs=2e-3)
    assert post["out_v"] == pytest.approx(sch["out_v"], abs=5e-3)
    assert post["idd_a"] == pytest.approx(sch["idd_a"], rel=0.02)

"""The drain capacitance of a pair tile by a second method: ngspice on Magic's C-only netlist
(benches/tile_drain_c.cir, udamp.tile.drainsim) against the parser's sums (udamp.tile.parasitics).
The wiring must agree within SPEC.tiles.drain_c_agreement; a doctored netlist on the simulator's side (what a
parser bug would look like from the other) must not. One ngspice run at a time."""
import re
from pathlib import Path

import pytest

from udamp import sim, spec as specmod
from udamp.tile import drainsim, flow, parasitics, place

SPEC = specmod.load()
FIX = Path(__file__).parent / "fixtures" / "tile" / "pair_nmos_abba4_c.spice"
PARSED = parasitics.drain_caps(FIX)
# the fixture's capacitors from each drain to the body ring b (Magic's substrate node here)
DA_TO_B, DB_TO_B = ("C11", 0.96032e-15), ("C10", 0.91723e-15)


def _check(tmp_path: Path, text: str | None = None) -> drainsim.DrainC:
    """ngspice on the fixture, or on a doctored copy of it; the parser's figures stay the fixture's."""
    netlist = FIX
    if text is not None:
        netlist = tmp_path / "doctored_c.spice"
        netlist.write_text(text)
    sims = drainsim.check(SPEC, netlist, tmp_path / "run")
    return drainsim.DrainC(PARSED, sims.wiring, sims.total, SPEC.tiles.drain_c_agreement)


def _set_cap(text: str, name: str, farads: float) -> str:
    doctored, n = re.subn(rf"(?m)^({name} \S+ \S+) \S+$", rf"\g<1> {farads * 1e15:.9f}f", text)
    assert n == 1
    return doctored


# ---- the bench and its netlist as text

def test_bench_prints_its_four_figures_on_one_thread_and_takes_no_literal_corner():
    text = sim.bench_path(drainsim.BENCH).read_text()
    code = [l.strip() for l in text.splitlines() if l.strip() and not l.lstrip().startswith("*")]
    assert code[0] == ".include setup.spice" and "set num_threads=1" in code
    assert set(re.findall(r"(?m)^echo FIGURE (\w+) \$&(\w+)$", "\n".join(code))) == \
        {(f, f) for f in (*drainsim.WIRING.values(), *drainsim.TOTAL.values())}
    assert not any(l.startswith((".lib", ".temp")) for l in code)


def test_bench_netlist_drops_devices_from_the_wiring_and_keeps_every_cap_in_both():
    text = parasitics.bench_netlist(FIX)
    subckts = re.findall(r"(?ms)^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", text)
    (w_name, w_ports, w_body), (t_name, t_ports, t_body) = subckts
    assert (w_name, t_name) == (parasitics.BENCH_WIRING, parasitics.BENCH_TOTAL)
    assert w_ports.split() == t_ports.split() == list(parasitics.BENCH_PORTS)
    caps = [l for l in parasitics.logical_lines(FIX.read_text().lower()) if l.startswith("c")]
    assert w_body.splitlines() == caps
    assert [l for l in t_body.splitlines() if l.startswith("c")] == caps
    assert len([l for l in t_body.splitlines() if l.startswith("x")]) == 10


def test_bench_netlist_refuses_a_port_the_bench_would_leave_floating(tmp_path):
    odd = tmp_path / "odd_c.spice"
    odd.write_text(FIX.read_text().replace(" da db s\n", " da db s vdd\n", 1))
    with pytest.raises(parasitics.ParasiticsError, match="ports vdd are not a pair tile's"):
        parasitics.bench_netlist(odd)


def test_bench_netlist_refuses_a_netlist_without_both_drains(tmp_path):
    odd = tmp_path / "odd_c.spice"
    odd.write_text(re.sub(r"\bdb\b", "dx", FIX.read_text()))
    with pytest.raises(parasitics.ParasiticsError, match="no net 'db'"):
        parasitics.bench_netlist(odd)


# ---- ngspice on the fixture and on doctored copies

def test_simulated_wiring_equals_the_parsers_sums_and_devices_only_add(tmp_path):
    got = _check(tmp_path)
    assert got.disagreements() == []
    for d in parasitics.DRAINS:
        # the same capacitors summed twice: ngspice prints six digits
        assert got.wiring[d] == pytest.approx(PARSED[d], rel=1e-5, abs=0)
        # junction and overlap capacitance at 0 V: several femtofarads more, never less
        assert got.total[d] > got.wiring[d] + 1e-15


def test_a_doubled_coupling_cap_is_caught_on_both_drains(tmp_path):
    """C7 (da-db, 0.028 fF) is the smallest capacitor on either drain: about 1 % of each."""
    got = _check(tmp_path, _set_cap(FIX.read_text(), "C7", 2 * 0.02765e-15))
    assert [s.split(":")[0] for s in got.disagreements()] == ["da", "db"]


def test_swapped_drains_are_caught(tmp_path):
    swapped = re.sub(r"\bd[ab]\b", lambda m: {"da": "db", "db": "da"}[m.group(0)], FIX.read_text())
    got = _check(tmp_path, swapped)
    assert [s.split(":")[0] for s in got.disagreements()] == ["da", "db"]
    assert got.wiring["da"] == pytest.approx(PARSED["db"], rel=1e-5, abs=0)


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("times_bound, caught", [(1.05, True), (0.95, False)])
def test_agreement_bound_just_past_and_just_inside_on_each_side(tmp_path, side, times_bound, caught):
    """Each drain's cap to b moved so the simulated drain sits times_bound bounds from the parser's
    figure, above it (+1) or below it (-1)."""
    text = FIX.read_text()
    for d, (name, value) in zip(parasitics.DRAINS, (DA_TO_B, DB_TO_B)):
        simulated = PARSED[d] / (1 - side * times_bound * SPEC.tiles.drain_c_agreement)
        text = _set_cap(text, name, value + simulated - PARSED[d])
    got = _check(tmp_path, text)
    assert [s.split(":")[0] for s in got.disagreements()] == (["da", "db"] if caught else [])
    if caught:
        assert re.match(rf"da: parsed 2\.9136 fF, simulated [\d.]+ fF \({'-' if side > 0 else '[+]'}0\.10\d %, "
                        r"bound 0\.1 %\)$", got.disagreements()[0])


def test_a_lost_sign_or_a_zero_from_the_simulator_is_caught():
    """An ammeter read the wrong way round gives -C; an analysis that never ran, 0."""
    got = drainsim.DrainC(PARSED, {"da": -PARSED["da"], "db": 0.0}, {"da": 0.0, "db": 0.0}, SPEC.tiles.drain_c_agreement)
    assert got.disagreements() == [
        "da: parsed 2.9136 fF, simulated -2.9136 fF (+200.000 %, bound 0.1 %)",
        "db: parsed 2.6873 fF, simulated 0.0000 fF (+inf %, bound 0.1 %)"]


# ---- the pex step of the tile flow, Magic's netlist given (the fixture, balanced)

@pytest.fixture
def pex_step(tmp_path, monkeypatch):
    """flow.extract on a balanced copy of the fixture: db's cap to b raised to da's total."""
    tile = place.pair("ABBA", 4, True, "ptap")
    built = flow.Built(tile, tmp_path / tile.name)
    netlist = built.folder / "pex" / f"{tile.name}_c.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(_set_cap(FIX.read_text(), DB_TO_B[0], DB_TO_B[1] + PARSED["da"] - PARSED["db"]))
    monkeypatch.setattr(flow, "_make", lambda *args: None)   # Magic's output is already there
    return lambda: flow.extract(built, SPEC, "none")


def test_pex_step_keeps_its_first_line_and_adds_the_simulated_figures(pex_step):
    step = pex_step()
    assert step.passed, step.detail
    lines = step.detail.splitlines()
    assert lines[0] == "drain C: da 2.914 fF, db 2.914 fF, imbalance 0.00 % (limit 2 %)"
    assert lines[1].strip() == "ngspice, wiring: da 2.914 fF, db 2.914 fF (the parser's within 0.1 %)"
    assert re.fullmatch(r"ngspice, with devices \(information\): da (1\d\.\d{3}) fF, db (1\d\.\d{3}) fF, "
                        r"imbalance \d\.\d\d %", lines[2].strip())


def test_pex_step_fails_when_the_parser_doubles_both_drains(pex_step, monkeypatch):
    """Both drains doubled keep their balance, so the imbalance gate alone would pass them."""
    real = parasitics.drain_caps
    monkeypatch.setattr(parasitics, "drain_caps", lambda p: {d: 2 * c for d, c in real(p).items()})
    step = pex_step()
    assert not step.passed
    lines = step.detail.splitlines()
    assert lines[0] == "drain C: da 5.827 fF, db 5.827 fF, imbalance 0.00 % (limit 2 %)"
    assert lines[1].strip() == ("parser and ngspice disagree: da: parsed 5.8272 fF, simulated 2.9136 fF "
                                "(+100.000 %, bound 0.1 %); db: parsed 5.8272 fF, simulated 2.9136 fF "
                                "(+100.000 %, bound 0.1 %)")


@pytest.mark.parametrize("sign", [+1, -1], ids=["db_above", "db_below"])
@pytest.mark.parametrize("imbalance, passes", [(0.0199, True), (0.0201, False)])
def test_pex_step_imbalance_just_inside_and_past_on_each_side(tmp_path, monkeypatch, sign, imbalance, passes):
    """The drain balance gate on Magic's own netlist: db's cap to b set so the drains sit just
    inside or just past the spec's bound, db above da or below it; ngspice agrees either way."""
    r = imbalance
    c_db = PARSED["da"] * ((2 + r) / (2 - r) if sign > 0 else (2 - r) / (2 + r))
    tile = place.pair("ABBA", 4, True, "ptap")
    built = flow.Built(tile, tmp_path / tile.name)
    netlist = built.folder / "pex" / f"{tile.name}_c.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(_set_cap(FIX.read_text(), DB_TO_B[0], DB_TO_B[1] + c_db - PARSED["db"]))
    monkeypatch.setattr(flow, "_make", lambda *args: None)
    step = flow.extract(built, SPEC, "none")
    assert step.passed is passes and step.reported, step.detail
    assert f"imbalance {imbalance * 100:.2f} % (limit 2 %)" in step.detail.splitlines()[0]

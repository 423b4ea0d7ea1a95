"""Meaning of a hand-in's statements: the cell has the spec's ports in order; every X instance names
a kit device the benches load or a subckt of the file, with its node count and only the parameters
it declares (and `m` on a kit device, a parallel count ngspice takes on each of them); no name
shadows what the kit, ngspice or a bench defines; every value is a number, a param in scope or an
expression of them, and names nothing the instance's target defines itself (ngspice would read the
target's own value there). Every parameter the kit declares on a device has a class: drawn geometry,
pinned at its neutral value (the benches own mismatch and temperature), layout geometry (only in an
extraction), or refused with its reason (it moves the model away from what is drawn)."""
from __future__ import annotations

from collections import ChainMap, Counter
from functools import lru_cache

from .. import sim
from ..layout_checks import spice_number
from ..spec import Spec
from . import kitdevices, params
from .syntax import Instance, Netlist, Params, Rejected, Subckt, quote

# Names ngspice's expressions know by themselves
NGSPICE_NAMES = frozenset({"temper", "hertz", "time", "pi", "e", "boltz", "planck", "echarge", "kelvin"})
# The classes of every instance parameter of the devices a hand-in may place, from what the kit's
# model files do with each (a test fails when the kit declares one that is in no class).
# Drawn geometry: what a schematic gives. m is a parallel count: the kit's MOS pass it to the model's
# mult, its resistors to the r3_cmc instance, and ngspice multiplies cap_cmim's elements by it
# though that subckt does not declare it (its xschem symbol writes m=@m).
DRAWN = {"w": "width", "l": "length", "ng": "gate fingers (MOS)", "b": "bends (resistors)",
         "m": "parallel devices"}
# Kit parameters that belong to the benches, not to the drawn device: with mm_ok=0 a device draws
# no mismatch in offset_mc, and trise moves a device off the bench's temperature. A hand-in may
# write them only at the value that changes nothing.
PINNED = {"mm_ok": (1.0, "the kit's mismatch switch, on for offset_mc's Monte Carlo"),
          "trise": (0.0, "the device's temperature rise over the bench's temperature"),
          "rfmode": (0.0, "the kit's RF model switch (its own junction geometry)"),
          "pre_layout": (1.0, "the kit's pre-layout switch (it shifts the model's gate overlap and length)")}
# Geometry the kit computes from the drawn w, l, ng and b; an extraction writes what the layout drew.
# In a hand-in (a schematic) a tiny `as` or `z1` would shrink the junction capacitances and buy speed.
LAYOUT_PARAMS = {"as": "junction geometry", "ad": "junction geometry", "pd": "junction geometry",
                 "ps": "junction geometry (on rppd: the spacing of its bends)", "z1": "junction geometry",
                 "z2": "junction geometry", "wmin": "junction geometry"}
# Knobs that change the model away from the drawn device or the lab's conditions, at any value.
REFUSED = {
    "sf": "cap_cmim's scale factor: the model divides w and l by it to get microns, so any other value "
          "simulates another capacitor than the one drawn",
    "ic": "cap_cmim's initial voltage: the benches own the operating point",
    "sw_et": "the resistor model's self-heating switch: on, a resistor heats itself above the bench's temperature",
}


def param_class(name: str) -> str | None:
    """drawn, pinned, layout or refused; None for a parameter udamp has not classified."""
    for cls, table in (("drawn", DRAWN), ("pinned", PINNED), ("layout", LAYOUT_PARAMS), ("refused", REFUSED)):
        if name in table:
            return cls
    return None


def device_params(dev: kitdevices.KitDevice) -> frozenset[str]:
    """What an instance of a kit device may write: what the kit declares, and m on every device."""
    return dev.params | {"m"}


def cell(net: Netlist, spec: Spec) -> Subckt:
    cells = [s for s in net.top if isinstance(s, Subckt) and s.name == spec.cell]
    ports = " ".join(spec.ports)
    if not cells:
        raise Rejected(0, f"no .subckt {spec.cell}: a hand-in defines .subckt {spec.cell} {ports}")
    cell = cells[0]
    if [p.lower() for p in spec.ports] != cell.ports:
        raise Rejected(cell.line, f".subckt {spec.cell} has ports {quote(' '.join(cell.ports))}: "
                                  f"the spec's ports are {ports}, in this order")
    return cell


@lru_cache(maxsize=1)
def _bench_names(conditions: tuple[str, ...], setup: str) -> frozenset[str]:
    """Names the benches give values: the spec's conditions, the setup's .param and .csparam names
    (tran_points, mc_seed, ...), and the names every bench takes in braces."""
    names = set(conditions)
    for line in setup.splitlines():
        if line.startswith((".param", ".csparam")):
            names.update(kitdevices.PARAM_NAME.findall(line.lower()))
    for bench in sim.BENCH_DIR.glob("*.cir"):
        names |= sim.bench_parameters(bench.stem)
    return frozenset(n.lower() for n in names)


def forbidden(spec: Spec, kit: kitdevices.KitFacts) -> tuple[dict[str, str], dict[str, str]]:
    """Names a .param may not take, and names a subckt's own parameters may not take, each with
    what it would shadow. A .param takes no name the kit's loaded files declare; a subckt's
    parameters are its own, so only the kit's global names are barred there (a helper may take w, l)."""
    point = sim.Point(spec.mc_benches[0] if spec.mc_benches else "ol", next(iter(spec.corners)), 27.0)
    bench = _bench_names(tuple(spec.conditions), sim.render_setup(spec, point))
    common = {**{n: "an ngspice built-in" for n in NGSPICE_NAMES},
              **{n: "a math function" for n in params.FUNCTIONS},
              **{n: "a bench name (conditions, setup, bench parameters)" for n in bench}}
    kit_all = {n: "a parameter of the kit's model files" for n in kit.params}
    kit_global = {n: "a parameter of the kit's model files" for n in kit.global_params}
    # ngspice takes an instance's m= as its own multiplier: a subckt parameter m does not get the value
    multiplier = {"m": "ngspice's instance multiplier (an instance's m= does not reach a subckt parameter m)"}
    return {**kit_all, **common}, {**kit_global, **common, **multiplier}


def _check_names(line: int, pairs, forbidden: dict[str, str], what: str) -> None:
    for name, _ in pairs:
        if name in forbidden:
            raise Rejected(line, f"{what} {name} shadows {forbidden[name]}: choose another name")


def _value(line: int, name: str, value: str, scope) -> str:
    """A checked parameter value, normalised: a plain number as written, anything else in braces."""
    if params.PLAIN_NUMBER.fullmatch(value):
        return value
    where = f"parameter {name}={quote(value)}"
    try:
        params.parse(value, where, scope)
    except ValueError as e:
        raise Rejected(line, str(e)) from None
    # two names or numbers never stand side by side in an expression that parsed: no space is needed
    return "{" + "".join(t for _, t in params.lex(params.body(value), where)) + "}"


def _instance_params(inst: Instance, allowed: frozenset[str], own: frozenset[str], scope) -> list[tuple[str, str]]:
    """Checked, normalised values. `own`: the names the target defines itself; ngspice reads such a
    name in an instance's value as the target's own (rppd's kappa, a helper's default), so a value
    may name only its own parameter among them (w={w} reads the caller's w, as measured)."""
    out, seen = [], set()
    for name, value in inst.params:
        if name not in allowed:
            raise Rejected(inst.line, f"instance parameter {name} is not one {inst.target} declares "
                                      f"({' '.join(sorted(allowed)) or 'none'})")
        if name in seen:
            raise Rejected(inst.line, f"{inst.name} gives {name} twice: give each parameter once")
        seen.add(name)
        value = _value(inst.line, name, value, scope)
        shadowed = sorted(params.names(params.tree(value)) & own - {name})
        if shadowed:
            raise Rejected(inst.line, f"{inst.name} parameter {name}={quote(value)} names {shadowed[0]}, which "
                                      f"{inst.target} defines itself: ngspice reads it there as {inst.target}'s own "
                                      "value, not the one in scope; rename the param")
        out.append((name, value))
    return out


def _device_param_classes(inst: Instance, extracted: bool) -> None:
    """Each parameter of a kit device by its class: drawn geometry passes, a pinned one only at its
    neutral value, layout geometry only in an extraction, a refused one never."""
    for name, value in inst.params:
        cls = param_class(name)
        if cls == "pinned":
            want, what = PINNED[name]
            if not params.PLAIN_NUMBER.fullmatch(value) or spice_number(value) != want:
                raise Rejected(inst.line, f"{inst.target} parameter {name}={quote(value)}: {name} is {what}; "
                                          f"a hand-in leaves it at {want:g}")
        elif cls == "layout" and not extracted:
            raise Rejected(inst.line, f"{inst.target} parameter {name}: {LAYOUT_PARAMS[name]} "
                                      f"({' '.join(sorted(LAYOUT_PARAMS))}) is the kit's to compute from the drawn "
                                      "w, l, ng and b in a hand-in; only an extracted netlist carries it")
        elif cls == "refused":
            raise Rejected(inst.line, f"{inst.target} parameter {name}={quote(value)}: {name} is {REFUSED[name]}; "
                                      "a hand-in does not write it")
        elif cls is None:
            raise Rejected(inst.line, f"{inst.target} parameter {name} is one the kit declares but udamp has "
                                      "not classified (drawn, pinned, layout or refused): not accepted")


def _own_names(sub: Subckt) -> frozenset[str]:
    """The names a subckt defines itself: its parameters and its .param lines (ngspice lets an
    instance set either)."""
    return frozenset({n for n, _ in sub.params} | {n for item in sub.body if isinstance(item, Params)
                                                   for n, _ in item.pairs})


def _target(inst: Instance, net: Netlist, kit: kitdevices.KitFacts, own: dict[str, frozenset[str]]):
    """(nodes, parameters it may write, names it defines itself) of an instance's target."""
    devices = " ".join(kit.devices)
    if inst.target in kit.devices:
        dev = kit.devices[inst.target]
        return dev.nodes, device_params(dev), dev.names
    if inst.target in net.subckts:
        sub = net.subckts[inst.target]
        if any(n == "m" for n, _ in inst.params):
            raise Rejected(inst.line, f"m on {inst.name}, an instance of subckt {sub.name}: ngspice does not "
                                      "multiply a subckt (its m replaces the m of the devices inside, and a "
                                      "cap_cmim without m keeps 1); write m on the kit devices")
        return tuple(sub.ports), frozenset(n for n, _ in sub.params), own[sub.name]
    if inst.target in kit.subckts:
        raise Rejected(inst.line, f"{inst.target} is a kit subckt but not a device a hand-in may use ({devices})")
    raise Rejected(inst.line, f"{quote(inst.target)} is not an SG13G2 device the benches load ({devices}) "
                              "nor a subckt defined in this file")


def _instance(inst: Instance, net: Netlist, kit: kitdevices.KitFacts, scope, own_names) -> None:
    """Target, node count and parameters of one X instance; its values normalised in place."""
    nodes, allowed, own = _target(inst, net, kit, own_names)
    if len(inst.nodes) != len(nodes):
        raise Rejected(inst.line, f"{inst.name} gives {len(inst.nodes)} nodes to {inst.target}, "
                                  f"which has {len(nodes)} ({' '.join(nodes)})")
    inst.params = _instance_params(inst, allowed, own, scope)
    if inst.target in kit.devices:
        _device_param_classes(inst, net.extracted)


def check(net: Netlist, kit: kitdevices.KitFacts, forbidden) -> None:
    """Names and values of every .param, subckt line and instance, against what is in scope."""
    top_scope = {n: True for item in net.top if isinstance(item, Params) for n, _ in item.pairs}
    own = {sub.name: _own_names(sub) for sub in net.subckts.values()}
    for item in net.top:
        if isinstance(item, Params):
            _params(item, forbidden[0], top_scope)
        else:
            _subckt_semantics(item, net, kit, top_scope, forbidden, own)


def _params(item: Params, forbidden: dict[str, str], scope) -> None:
    _check_names(item.line, item.pairs, forbidden, ".param")
    item.pairs = [(n, _value(item.line, n, v, scope)) for n, v in item.pairs]


def _subckt_semantics(sub: Subckt, net: Netlist, kit, top_scope, forbidden, own) -> None:
    if sub.name in kit.subckts:
        raise Rejected(sub.line, f"subckt {sub.name} has the name of a kit subckt: choose another name")
    _check_names(sub.line, sub.params, forbidden[1], "subckt parameter")
    twice = [n for n, k in Counter(n for n, _ in sub.params).items() if k > 1]
    if twice:
        raise Rejected(sub.line, f"subckt {sub.name} lists parameter {twice[0]} twice: each parameter once")
    local = {n: True for item in sub.body if isinstance(item, Params) for n, _ in item.pairs}
    # a default may read the subckt's other parameters and .param lines (ngspice: in any order)
    scope = ChainMap(local, dict.fromkeys(n for n, _ in sub.params), top_scope)
    sub.params = [(n, _value(sub.line, n, v, scope)) for n, v in sub.params]
    for item in sub.body:
        if isinstance(item, Params):
            _params(item, forbidden[0], scope)
        elif isinstance(item, Instance):
            _instance(item, net, kit, scope, own)

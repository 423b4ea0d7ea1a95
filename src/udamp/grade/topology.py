"""The flattened cell, computed without flattening: subckts may not recurse, the device count, the
subckt instance count and the nesting depth stay within the spec's grading bounds (a small file must
not expand into a huge deck, nor into a huge walk for the parameter values), and every node has a DC
path to a port (a floating node leaves ngspice without an operating point)."""
from __future__ import annotations

from .syntax import Instance, Netlist, Parasitic, Params, Rejected, Subckt


def _children(sub: Subckt, net: Netlist) -> list[Instance]:
    return [i for i in sub.body if isinstance(i, Instance) and i.target in net.subckts]


def walk(roots, children) -> tuple[list[str], list[str] | None]:
    """The names the roots reach, each after the names it reaches, and the first cycle met (its
    first name repeated at the end) or None. Iterative: a chain of thousands of subckts or
    definitions must not exhaust Python's stack."""
    state: dict[str, int] = {}      # 1 = on the path being walked, 2 = done
    done: list[str] = []
    for root in roots:
        if root in state:
            continue
        state[root], stack = 1, [(root, iter(children(root)))]
        while stack:
            name, todo = stack[-1]
            nxt = next(todo, None)
            if nxt is None:
                state[name] = 2
                done.append(name)
                stack.pop()
            elif state.get(nxt) == 1:
                path = [n for n, _ in stack]
                return done, path[path.index(nxt):] + [nxt]
            elif nxt not in state:
                state[nxt] = 1
                stack.append((nxt, iter(children(nxt))))
    return done, None


def order(net: Netlist, roots: list[str]) -> list[str]:
    """The subckts the roots reach, children before parents; Rejected on a cycle."""
    done, cycle = walk(roots, lambda name: [i.target for i in _children(net.subckts[name], net)])
    if cycle:
        inst = next(i for i in _children(net.subckts[cycle[-2]], net) if i.target == cycle[-1])
        chain = " -> ".join(cycle if len(cycle) <= 8 else [*cycle[:4], "...", *cycle[-3:]])
        raise Rejected(inst.line, f"subckt {inst.target} instantiates itself ({chain}): subckts may not recurse")
    return done


def device_count(cell: Subckt, net: Netlist, order: list[str], limit: int) -> int:
    """Kit device instances once every subckt is expanded: counts multiply per subckt, nothing is
    built. Each instance counts once here, before its m is known (params counts m)."""
    count: dict[str, int] = {}
    for name in order:
        count[name] = sum(count.get(i.target, 1) for i in net.subckts[name].body if isinstance(i, Instance))
    return device_bound(cell, count[cell.name], limit)


def device_bound(cell: Subckt, devices: int, limit: int) -> int:
    if devices > limit:
        raise Rejected(cell.line, f"{cell.name} holds {devices} kit devices once every subckt is expanded: "
                                  f"at most {limit} (grading.max_devices; a device with m=4 counts 4)")
    return devices


def instance_count(cell: Subckt, net: Netlist, order: list[str], limit: int) -> int:
    """Subckt instances once every subckt is expanded, counted as devices are: the walk over them
    (params) is bounded by this. A cell within the device and depth bounds whose subckts each hold
    a kit device has at most max_devices x (max_depth - 1) of them; past that a subckt holds none."""
    count: dict[str, int] = {}
    for name in order:
        count[name] = sum(1 + count[i.target] for i in _children(net.subckts[name], net))
    if count[cell.name] > limit:
        raise Rejected(cell.line, f"{cell.name} holds {count[cell.name]} subckt instances once every subckt is "
                                  f"expanded: at most {limit} (grading.max_devices x grading.max_depth)")
    return count[cell.name]


def depth(cell: Subckt, net: Netlist, order: list[str], limit: int) -> None:
    """Subckt levels from the cell down to a kit device (the cell's own devices: 1)."""
    levels: dict[str, int] = {}
    for name in order:
        levels[name] = 1 + max((levels.get(i.target, 0) for i in net.subckts[name].body
                               if isinstance(i, Instance)), default=0)
    if levels[cell.name] > limit:
        raise Rejected(cell.line, f"{cell.name} nests subckts {levels[cell.name]} levels deep down to a kit "
                                  f"device: at most {limit} (grading.max_depth)")


class _Nets:
    """Union-find over one subckt's nodes."""

    def __init__(self):
        self.parent: dict[str, str] = {}

    def find(self, n: str) -> str:
        self.parent.setdefault(n, n)
        while self.parent[n] != n:
            self.parent[n] = self.parent[self.parent[n]]
            n = self.parent[n]
        return n

    def join(self, nodes: list[str]) -> None:
        for n in nodes[1:]:
            self.parent[self.find(n)] = self.find(nodes[0])


def _conduction(item, kit, groups: dict[str, list[list[int]]]) -> list:
    """The groups of an item's node positions that conduct to each other at DC."""
    if isinstance(item, Parasitic):
        return [[0, 1]] if item.name[0] == "r" else []
    if item.target in kit.devices:
        return kit.devices[item.target].conduction
    return groups[item.target]


def dc_paths(net: Netlist, order: list[str], kit) -> None:
    """Every node of every subckt the cell uses reaches a port of that subckt through conducting
    terminals (the ports of a used subckt that conduct to each other join in its parent); by
    induction every node of the flattened cell reaches a port of the cell. Nothing is flattened."""
    groups: dict[str, list[list[int]]] = {}
    for name in order:
        sub, nets, touched = net.subckts[name], _Nets(), {}
        for item in sub.body:
            if isinstance(item, Params):
                continue
            # an extraction's metal island that only parasitic capacitors touch is no circuit node
            if not (isinstance(item, Parasitic) and item.name[0] == "c"):
                for node in item.nodes:
                    touched.setdefault(node, item.line)
            for group in _conduction(item, kit, groups):
                nets.join([item.nodes[i] for i in group])
        _floating(sub, nets, touched)
        by_root: dict[str, list[int]] = {}
        for i, p in enumerate(sub.ports):
            by_root.setdefault(nets.find(p), []).append(i)
        groups[name] = [g for g in by_root.values() if len(g) > 1]


def _floating(sub: Subckt, nets: _Nets, touched: dict[str, int]) -> None:
    ported = {nets.find(p) for p in sub.ports}
    for node, line in sorted(touched.items(), key=lambda kv: kv[1]):
        if nets.find(node) not in ported:
            raise Rejected(line, f"node {node} in subckt {sub.name} has no DC path to a port of {sub.name} "
                                 "(gates, resistor bodies and capacitors do not conduct)")

"""The flattened cell, computed without flattening: subckts may not recurse, the device count and
nesting depth stay within the spec's grading bounds (a small file must not expand into a huge
deck), and every node has a DC path to a port (a floating node leaves ngspice without an
operating point)."""
from __future__ import annotations

from .syntax import Instance, Netlist, Parasitic, Params, Rejected, Subckt


def _children(sub: Subckt, net: Netlist) -> list[Instance]:
    return [i for i in sub.body if isinstance(i, Instance) and i.target in net.subckts]


def order(net: Netlist, roots: list[str]) -> list[str]:
    """The subckts the roots reach, children before parents; Rejected on a cycle. Iterative: a
    chain of a few thousand subckts must not exhaust Python's stack."""
    state: dict[str, int] = {}      # 1 = on the path being walked, 2 = done
    done: list[str] = []
    for root in roots:
        if root in state:
            continue
        state[root], stack = 1, [(root, iter(_children(net.subckts[root], net)))]
        while stack:
            name, todo = stack[-1]
            inst = next(todo, None)
            if inst is None:
                state[name] = 2
                done.append(name)
                stack.pop()
            elif state.get(inst.target) == 1:
                path = [n for n, _ in stack]
                cycle = path[path.index(inst.target):] + [inst.target]
                chain = " -> ".join(cycle if len(cycle) <= 8 else [*cycle[:4], "...", *cycle[-3:]])
                raise Rejected(inst.line, f"subckt {inst.target} instantiates itself ({chain}): "
                                          "subckts may not recurse")
            elif inst.target not in state:
                state[inst.target] = 1
                stack.append((inst.target, iter(_children(net.subckts[inst.target], net))))
    return done


def device_count(cell: Subckt, net: Netlist, order: list[str], limit: int) -> int:
    """Kit devices once every subckt is expanded: counts multiply per subckt, nothing is built."""
    count: dict[str, int] = {}
    for name in order:
        count[name] = sum(count.get(i.target, 1) for i in net.subckts[name].body if isinstance(i, Instance))
    if count[cell.name] > limit:
        raise Rejected(cell.line, f"{cell.name} holds {count[cell.name]} kit devices once every subckt is "
                                  f"expanded: at most {limit} (grading.max_devices)")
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

from dataclasses import dataclass, field

import klayout.db as db

from .description import Description, Group, Member
from .rows import Island, Isolation, Row, draw_stack

BODY = {"nmos": "vss", "pmos": "vdd"}


@dataclass
class Primitive:
    cell: db.Cell
    description: Description
    pins: list[tuple[str, str, object]] = field(default_factory=list)


def _units(first: str, second: str, fingers: int) -> list[str]:
    """Common-centroid order of two-finger units: A B B A, repeated."""
    if fingers < 4 or fingers % 4:
        raise ValueError(f"{fingers} fingers a device: a common-centroid row needs a multiple of 4")
    return [first, second, second, first] * (fingers // 4)


def _unit_island(order, source, drains, gates, dummies=True) -> Island:
    """Strips and gates of units that share one source net."""
    strips, gate_nets = [source], []
    for unit in order:
        strips += [drains[unit], source]
        gate_nets += [gates[unit], gates[unit]]
    if dummies:
        strips = [source] + strips + [source]
        gate_nets = [None] + gate_nets + [None]
    return Island(strips, gate_nets)


def _member(name, kind, gate, drain, source, fingers, ports):
    def net(value):
        return value if value in ports else "@" + value

    return Member(name, kind, net(gate), net(drain), net(source), fingers)


def mos(layout, name: str, kind: str, w: float, l: float, fingers: int) -> Primitive:
    if fingers < 1:
        raise ValueError(f"{name}: {fingers} fingers, a device needs at least one")
    strips = ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    row = Row(kind, w, l, [Island(strips, ["g"] * fingers)], {"g": "top"},
              top_tracks=["d"], bottom_tracks=["s"])
    ports = ["d", "g", "s", "b"]
    drawn = draw_stack(layout, name, [row], "b", ports)
    return Primitive(drawn.canvas.cell, Description(name, ports), drawn.pins)


def pair(layout, name: str, kind: str, w: float, l: float, fingers: int) -> Primitive:
    ports = ["inp", "inn", "outp", "outn", "tail", BODY[kind]]
    order = _units("a", "b", fingers)
    island = _unit_island(order, "tail", {"a": "outp", "b": "outn"}, {"a": "inp", "b": "inn"})
    row = Row(kind, w, l, [island], {"inp": "top", "inn": "bottom"},
              top_tracks=["outp"], bottom_tracks=["outn", "tail"])
    drawn = draw_stack(layout, name, [row], BODY[kind], ports)
    members = [
        _member("a", kind, "inp", "outp", "tail", fingers, ports),
        _member("b", kind, "inn", "outn", "tail", fingers, ports),
    ]
    return Primitive(drawn.canvas.cell, Description(name, ports, [Group("pair", "pair", members)]), drawn.pins)


def pair_iso(layout, name: str, kind: str, w: float, l: float, fingers: int) -> Primitive:
    """The pair of pair() in an isolated p-well, whose ring is the port body."""
    if kind != "nmos":
        raise ValueError(f"{name}: an isolated pair is nmos, not {kind}")
    ports = ["inp", "inn", "outp", "outn", "tail", "body", "vdd", "vss"]
    order = _units("a", "b", fingers)
    island = _unit_island(order, "tail", {"a": "outp", "b": "outn"}, {"a": "inp", "b": "inn"})
    row = Row(kind, w, l, [island], {"inp": "top", "inn": "bottom"},
              top_tracks=["outp"], bottom_tracks=["outn", "tail"])
    drawn = draw_stack(layout, name, [row], "body", ports, Isolation("vdd", "vss"))
    members = [
        _member("a", kind, "inp", "outp", "tail", fingers, ports),
        _member("b", kind, "inn", "outn", "tail", fingers, ports),
    ]
    return Primitive(drawn.canvas.cell, Description(name, ports, [Group("pair", "pair", members)]), drawn.pins)


def mirror(layout, name: str, kind: str, w: float, l: float, fingers: int) -> Primitive:
    rail = BODY[kind]
    ports = ["in", "out", rail]
    order = _units("ref", "out", fingers)
    island = _unit_island(order, rail, {"ref": "in", "out": "out"}, {"ref": "in", "out": "in"})
    row = Row(kind, w, l, [island], {"in": "top"}, top_tracks=["in", "out"], bottom_tracks=[rail])
    drawn = draw_stack(layout, name, [row], rail, ports)
    members = [
        _member("ref", kind, "in", "in", rail, fingers, ports),
        _member("out", kind, "in", "out", rail, fingers, ports),
    ]
    return Primitive(drawn.canvas.cell, Description(name, ports, [Group("mirror", "mirror", members)]), drawn.pins)


def cascode_mirror(layout, name: str, kind: str, w: float, l: float, fingers: int) -> Primitive:
    """Four-device cascode mirror: m1, m2 at the rail, m3, m4 above them."""
    rail = BODY[kind]
    ports = ["in", "out", rail]
    order = _units("m1", "m2", fingers)
    lower = Row(kind, w, l, [_unit_island(order, rail, {"m1": "a", "m2": "b"}, {"m1": "a", "m2": "a"})],
                {"a": "top"}, top_tracks=["a", "b"], bottom_tracks=[rail])

    # the cascodes have their own sources, so each run of equal units is an island
    islands = []
    for unit, count in _runs(_units("m3", "m4", fingers)):
        source, drain = ("a", "in") if unit == "m3" else ("b", "out")
        islands.append(_unit_island([unit] * count, source, {unit: drain}, {unit: "in"}))
    upper = Row(kind, w, l, islands, {"in": "top"}, top_tracks=["in", "out"], bottom_tracks=["a", "b"])

    drawn = draw_stack(layout, name, [lower, upper], rail, ports)
    groups = [
        Group("lower", "mirror", [_member("m1", kind, "a", "a", rail, fingers, ports),
                                  _member("m2", kind, "a", "b", rail, fingers, ports)]),
        Group("upper", "mirror", [_member("m3", kind, "in", "in", "a", fingers, ports),
                                  _member("m4", kind, "in", "out", "b", fingers, ports)]),
    ]
    return Primitive(drawn.canvas.cell, Description(name, ports, groups), drawn.pins)


def _runs(order):
    runs = []
    for unit in order:
        if runs and runs[-1][0] == unit:
            runs[-1][1] += 1
        else:
            runs.append([unit, 1])
    return runs

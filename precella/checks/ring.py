from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

from precella import tech
from precella.checks import Outcome, run
from precella.checks.extract import Extraction, Finger, NetRef, extract
from precella.description import Description


@dataclass
class Device:
    type: str
    gate: NetRef
    diffusion: tuple[NetRef, NetRef]
    fingers: list[Finger]

    @property
    def diode(self) -> bool:
        return self.gate in self.diffusion

    @property
    def region(self) -> db.Region:
        region = db.Region()
        for finger in self.fingers:
            region += finger.body_region
        return region.merged()

    def describe(self) -> str:
        first, second = self.diffusion
        text = f"{self.type} gate {self.gate.name} diffusion {first.name}/{second.name}, {len(self.fingers)} fingers"
        return text + (", diode" if self.diode else "")


@dataclass
class Found:
    kind: str
    net: NetRef
    devices: list[Device]

    def describe(self) -> str:
        on = "gate" if self.kind == "mirror" else "shared net"
        return f"{self.kind} on {on} {self.net.name}: " + "; ".join(device.describe() for device in self.devices)


@dataclass
class Ring:
    tap: db.Polygon
    holes: list[db.Region]
    closed: dict[str, list[bool]]

    def describe(self, dbu: float) -> str:
        box = self.tap.bbox().to_dtype(dbu)
        return f"tap ring ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def merge_devices(fingers: list[Finger]) -> list[Device]:
    devices: dict[tuple, Device] = {}
    for finger in fingers:
        if finger.is_dummy:
            continue
        key = (finger.type, finger.gate, finger.diffusion)
        if key not in devices:
            devices[key] = Device(finger.type, finger.gate, finger.diffusion, [])
        devices[key].fingers.append(finger)
    return list(devices.values())


def find_groups(devices: list[Device]) -> list[Found]:
    found = []
    mirrored = set()
    by_gate = defaultdict(list)
    for index, device in enumerate(devices):
        by_gate[(device.type, device.gate)].append(index)
    for (_, gate), indices in by_gate.items():
        if len(indices) >= 2 and any(devices[index].diode for index in indices):
            found.append(Found("mirror", gate, [devices[index] for index in indices]))
            mirrored.update(indices)

    by_net = defaultdict(list)
    for index, device in enumerate(devices):
        if device.diode or index in mirrored:
            continue
        for net in set(device.diffusion):
            by_net[(device.type, net)].append(index)
    seen = set()
    for (_, net), indices in sorted(by_net.items(), key=lambda item: item[0][1].id):
        members = frozenset(indices)
        if len(members) < 2 or members in seen:
            continue
        if len({devices[index].gate for index in indices}) < 2:
            continue
        seen.add(members)
        found.append(Found("pair", net, [devices[index] for index in sorted(members)]))
    return found


def _hole_region(polygon: db.Polygon, index: int) -> db.Region:
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def _encloses(part: db.Region, hole: db.Region) -> bool:
    for polygon in part.each():
        for index in range(polygon.holes()):
            if (hole - _hole_region(polygon, index)).is_empty():
                return True
    return False


def find_rings(extraction: Extraction) -> list[Ring]:
    metals = {"li": extraction.region(tech.LI), "met1": extraction.region(tech.MET1)}
    rings = []
    for polygon in extraction.region(tech.TAP).each():
        if polygon.holes() == 0:
            continue
        band = db.Region(polygon)
        holes = [_hole_region(polygon, index) for index in range(polygon.holes())]

        # only the metal over the tap counts, so straps into the ring neither close nor open it
        closed = {}
        for name, metal in metals.items():
            part = (metal & band).merged()
            closed[name] = [_encloses(part, hole) for hole in holes]
        rings.append(Ring(polygon, holes, closed))
    return rings


def _inside(device: Device, rings: list[Ring]) -> list[tuple[Ring, int]]:
    region = device.region
    return [(ring, index) for ring in rings for index, hole in enumerate(ring.holes)
            if (region - hole).is_empty()]


def check(gds_path, description_path) -> Outcome:
    outcome = Outcome("ring")
    description = Description.read(description_path)
    extraction = extract(gds_path, description.cell)
    dbu = extraction.dbu
    for problem in extraction.problems:
        outcome.fail(problem)

    rings = find_rings(extraction)
    for ring in rings:
        state = ", ".join(f"{name} {'closed' if all(flags) else 'open'}" for name, flags in ring.closed.items())
        outcome.note(f"{ring.describe(dbu)}: {state}")
        for name, flags in ring.closed.items():
            if not all(flags):
                outcome.fail(f"{ring.describe(dbu)}: the {name} over it is open")

    devices = merge_devices(extraction.fingers)
    groups = find_groups(devices)
    for group in groups:
        outcome.note(f"found {group.describe()}")
        for device in group.devices:
            containing = _inside(device, rings)
            first, second = device.diffusion
            name = (f"{group.kind} {group.net.name}, {device.type} gate {device.gate.name} "
                    f"diffusion {first.name}/{second.name}")
            if not containing:
                outcome.fail(f"{name}: not inside a closed tap ring")
                continue
            good = [ring for ring, index in containing if all(ring.closed[metal][index] for metal in ring.closed)]
            if good:
                innermost = min(good, key=lambda ring: ring.tap.bbox().area())
                outcome.note(f"{name}: inside {innermost.describe(dbu)}")
            else:
                open_metals = sorted({metal for ring, index in containing
                                      for metal, flags in ring.closed.items() if not flags[index]})
                outcome.fail(f"{name}: the {' and '.join(open_metals)} ring around it is open")

    described = ", ".join(f"{group.kind} {group.name}" for group in description.groups) or "none"
    outcome.note(f"{description.cell}: {len(groups)} pairs and mirrors found, "
                 f"{len(description.groups)} described ({described})")
    if len(groups) != len(description.groups):
        outcome.fail(f"{description.cell}: the layout holds {len(groups)} pairs and mirrors, "
                     f"the description {len(description.groups)}")
    outcome.details["groups"] = groups
    outcome.details["rings"] = rings
    return outcome


def main(argv=None) -> int:
    return run("ring", check, argv)


if __name__ == "__main__":
    raise SystemExit(main())

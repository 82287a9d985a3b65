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
    nets: dict[str, set[NetRef]]
    implant: str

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


def implant_of(band: db.Region, extraction: Extraction) -> str:
    """p+ in the substrate, n+ in n-well, or what else the tap is."""
    nwell = extraction.region(tech.NWELL)
    psdm = extraction.region(tech.PSDM)
    nsdm = extraction.region(tech.NSDM)
    if (band - psdm).is_empty() and (band & nsdm).is_empty() and (band & nwell).is_empty():
        return "p+ in the substrate"
    if (band - nsdm).is_empty() and (band & psdm).is_empty() and (band - nwell).is_empty():
        return "n+ in n-well"
    return "neither p+ in the substrate nor n+ in n-well"


def find_rings(extraction: Extraction) -> tuple[list[Ring], list[db.Polygon]]:
    """Closed tap rings, and tap shapes that look like rings but have no hole."""
    metals = {"li": extraction.region(tech.LI), "met1": extraction.region(tech.MET1)}
    nwell = extraction.region(tech.NWELL)
    rings = []
    open_taps = []
    for polygon in extraction.region(tech.TAP).each():
        if polygon.holes() == 0:
            if not polygon.is_box():
                open_taps.append(polygon)
            continue
        band = db.Region(polygon)
        holes = [_hole_region(polygon, index) for index in range(polygon.holes())]

        # only the metal over the tap counts, so straps into the ring neither close nor open it
        closed = {}
        nets = {}
        for name, metal in metals.items():
            part = (metal & band).merged()
            closed[name] = [_encloses(part, hole) for hole in holes]
            nets[name] = {extraction.net_at(name, piece) for piece in part.each()}
        nets["tap"] = {extraction.net_at("ntap", piece) for piece in (band & nwell).each()}
        nets["tap"] |= {extraction.net_at("ptap", piece) for piece in (band - nwell).each()}
        rings.append(Ring(polygon, holes, closed, nets, implant_of(band, extraction)))
    return rings, open_taps


def _innermost(region: db.Region, rings: list[Ring]) -> Ring | None:
    containing = [ring for ring in rings for hole in ring.holes if (region - hole).is_empty()]
    return min(containing, key=lambda ring: ring.tap.bbox().area()) if containing else None


EXPECTED_IMPLANT = {"nmos": "p+ in the substrate", "pmos": "n+ in n-well"}


def check_ring_contents(rings: list[Ring], devices: list[Device], dbu: float, outcome: Outcome):
    """Each ring must be one net, and its tap must suit the devices it holds."""
    for ring in rings:
        nets = set().union(*ring.nets.values())
        if None in nets or len(nets) != 1:
            parts = "; ".join(f"{name} on {', '.join(sorted(net.name if net else 'no net' for net in found))}"
                              for name, found in ring.nets.items())
            outcome.fail(f"{ring.describe(dbu)}: tap, li and met1 are not one net ({parts})")
    held: dict[int, set[str]] = defaultdict(set)
    for device in devices:
        ring = _innermost(device.region, rings)
        if ring is not None:
            held[id(ring)].add(device.type)
    for ring in rings:
        kinds = held.get(id(ring), set())
        if len(kinds) > 1:
            outcome.fail(f"{ring.describe(dbu)}: holds both nmos and pmos")
        for kind in sorted(kinds):
            if ring.implant != EXPECTED_IMPLANT[kind]:
                outcome.fail(f"{ring.describe(dbu)} around {kind} is {ring.implant}, "
                             f"it must be {EXPECTED_IMPLANT[kind]}")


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

    rings, open_taps = find_rings(extraction)
    for polygon in open_taps:
        box = polygon.bbox().to_dtype(dbu)
        outcome.fail(f"tap ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um is an open ring")
    for ring in rings:
        state = ", ".join(f"{name} {'closed' if all(flags) else 'open'}" for name, flags in ring.closed.items())
        outcome.note(f"{ring.describe(dbu)}: {state}, {ring.implant}")
        for name, flags in ring.closed.items():
            if not all(flags):
                outcome.fail(f"{ring.describe(dbu)}: the {name} over it is open")

    devices = merge_devices(extraction.fingers)
    check_ring_contents(rings, devices, dbu, outcome)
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

"""Port and matching description that every primitive returns with its cell.

A member names the nets of its terminals. A net is a port name, which is
labelled in the GDS, or a placeholder starting with '@' for an unlabelled
inner net; equal placeholders in one group stand for the same net. Source
and drain are interchangeable, as in the device.
"""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

GROUP_KINDS = ("pair", "mirror")
DEVICE_TYPES = ("nmos", "pmos")


@dataclass
class Member:
    name: str
    type: str
    gate: str
    drain: str
    source: str
    fingers: int


@dataclass
class Group:
    name: str
    kind: str
    members: list[Member]


@dataclass
class Description:
    cell: str
    ports: list[str]
    groups: list[Group] = field(default_factory=list)
    grid_um: float = 0.005

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=2) + "\n"

    def write(self, path):
        Path(path).write_text(self.to_json())

    @classmethod
    def from_dict(cls, data: dict) -> "Description":
        try:
            groups = [
                Group(g["name"], g["kind"], [Member(**m) for m in g["members"]])
                for g in data["groups"]
            ]
            description = cls(data["cell"], list(data["ports"]), groups, float(data["grid_um"]))
        except (KeyError, TypeError) as error:
            raise ValueError(f"description is incomplete: {error}") from error
        description.validate()
        return description

    @classmethod
    def read(cls, path) -> "Description":
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not a description: {error}") from error
        return cls.from_dict(data)

    def validate(self):
        if not isinstance(self.cell, str) or not all(isinstance(port, str) for port in self.ports):
            raise ValueError("cell and port names must be text")
        if self.grid_um <= 0:
            raise ValueError(f"{self.cell}: grid must be positive")
        if len({group.name for group in self.groups}) != len(self.groups):
            raise ValueError(f"{self.cell}: group names repeat")
        for group in self.groups:
            if group.kind not in GROUP_KINDS:
                raise ValueError(f"{self.cell}/{group.name}: unknown group kind {group.kind!r}")
            if len({member.name for member in group.members}) != len(group.members):
                raise ValueError(f"{self.cell}/{group.name}: member names repeat")
            if len(group.members) < 2:
                raise ValueError(f"{self.cell}/{group.name}: a matched group needs two members")
            for member in group.members:
                if member.type not in DEVICE_TYPES:
                    raise ValueError(f"{self.cell}/{group.name}/{member.name}: unknown type {member.type!r}")
                if not isinstance(member.fingers, int) or isinstance(member.fingers, bool):
                    raise ValueError(f"{self.cell}/{group.name}/{member.name}: finger count must be a whole number")
                if member.fingers < 1:
                    raise ValueError(f"{self.cell}/{group.name}/{member.name}: no fingers")
                for net in (member.gate, member.drain, member.source):
                    if not isinstance(net, str):
                        raise ValueError(f"{self.cell}/{group.name}/{member.name}: net names must be text")
                    if not net.startswith("@") and net not in self.ports:
                        raise ValueError(f"{self.cell}/{group.name}/{member.name}: {net!r} is no port")

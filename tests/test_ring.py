import subprocess
import sys
from pathlib import Path

import pytest

import drawing
from drawing import PAIR_PORTS, PITCH, RAIL_BASE, RAIL_PITCH, describe, pair_group
from precella import tech
from precella.checks import ring

ROOT = Path(__file__).resolve().parents[1]

EXTRA_GROUP = ("spare", "mirror", [
    ("r", "nmos", "outp", "outp", "vss", 2),
    ("o", "nmos", "outp", "outn", "vss", 2),
])


def run(capsys, gds, description):
    status = ring.main([str(gds), str(description)])
    lines = capsys.readouterr().out.splitlines()
    return status, lines


def pair_case(tmp_path, sketch, groups=None):
    gds = sketch.write(tmp_path / "pair_n.gds")
    description = describe(tmp_path / "pair_n.json", "pair_n", PAIR_PORTS,
                           [pair_group()] if groups is None else groups)
    return gds, description


def closed_pair(**options):
    sketch = drawing.pair()
    sketch.ring_around(**options)
    return sketch


def test_closed_ring_passes(tmp_path, capsys):
    gds, description = pair_case(tmp_path, closed_pair())
    outcome = ring.check(gds, description)
    assert outcome.passed, outcome.lines
    [group] = outcome.details["groups"]
    assert group.kind == "pair"
    assert group.net.name == "tail"
    assert sorted(device.gate.name for device in group.devices) == ["inn", "inp"]
    assert [len(device.fingers) for device in group.devices] == [2, 2]

    status, lines = run(capsys, gds, description)
    assert status == 0
    assert lines[-1] == "ring PASS"


def test_pmos_pair_in_nwell_ring_passes(tmp_path, capsys):
    sketch = drawing.pair(pmos=True)
    sketch.ring_around(nwell=True)
    gds, description = pair_case(tmp_path, sketch, [pair_group(kind="pmos")])
    status, lines = run(capsys, gds, description)
    assert status == 0, lines


@pytest.mark.parametrize("layer", ["tap", "li", "met1"])
@pytest.mark.parametrize("side", ["bottom", "left"])
def test_ring_with_segment_removed_fails(tmp_path, capsys, layer, side):
    gds, description = pair_case(tmp_path, closed_pair(omit={(layer, side)}))
    status, lines = run(capsys, gds, description)
    assert status != 0
    assert lines[-1] == "ring FAIL"
    if layer == "tap":
        assert any(line.endswith("not inside a closed tap ring") for line in lines)
    else:
        assert any(line.endswith(f"the {layer} over it is open") for line in lines)
        assert any(line.endswith(f"the {layer} ring around it is open") for line in lines)


def test_strap_into_ring_keeps_it_closed(tmp_path, capsys):
    sketch = closed_pair()
    box = sketch.bounds()
    for layer in (tech.LI, tech.MET1):
        sketch.box(layer, box.left + 0.25, -0.6, -PITCH + 0.1, -0.4)
    gds, description = pair_case(tmp_path, sketch)
    status, lines = run(capsys, gds, description)
    assert status == 0, lines


@pytest.mark.parametrize("enclosed, outside", [(0, "inn"), (1, "inp")])
def test_device_outside_ring_fails(tmp_path, capsys, enclosed, outside):
    sketch = drawing.side_by_side()
    top = RAIL_BASE + 5 * RAIL_PITCH
    sketch.ring(enclosed * PITCH - 1.0, -0.5, enclosed * PITCH + 1.0, top)
    gds, description = pair_case(tmp_path, sketch, [pair_group(fingers=1)])
    status, lines = run(capsys, gds, description)
    assert status != 0
    failures = [line for line in lines if line.startswith("FAIL")]
    assert len(failures) == 1
    assert f"gate {outside} " in failures[0]
    assert failures[0].endswith("not inside a closed tap ring")
    assert lines[-1] == "ring FAIL"


@pytest.mark.parametrize("groups", [[], [pair_group(), EXTRA_GROUP]], ids=["fewer", "more"])
def test_group_count_differs_fails(tmp_path, capsys, groups):
    gds, description = pair_case(tmp_path, closed_pair(), groups)
    status, lines = run(capsys, gds, description)
    assert status != 0
    assert f"FAIL pair_n: the layout holds 1 pairs and mirrors, the description {len(groups)}" in lines
    assert lines[-1] == "ring FAIL"


def test_cascode_mirrors_found(tmp_path, capsys):
    sketch = drawing.cascode()
    sketch.ring_around()
    gds = sketch.write(tmp_path / "cascode_n.gds")
    description = describe(tmp_path / "cascode_n.json", "cascode_n", ("in", "out", "vss"),
                           drawing.cascode_groups())
    outcome = ring.check(gds, description)
    assert outcome.passed, outcome.lines
    kinds = sorted((group.kind, len(group.devices)) for group in outcome.details["groups"])
    assert kinds == [("mirror", 2), ("mirror", 2)]


def test_pair_and_mirror_found_in_one_layout(tmp_path, capsys):
    sketch = drawing.Sketch("pair_n")
    for index, nets in enumerate([("inp", "tail", "outp"), ("inn", "tail", "outn"),
                                  ("bias", "vss", "bias"), ("bias", "vss", "tail")]):
        sketch.finger(index * PITCH, *nets)
    sketch.ring_around()
    ports = PAIR_PORTS + ("bias",)
    mirror = ("tail_mirror", "mirror", [("r", "nmos", "bias", "bias", "vss", 1),
                                        ("o", "nmos", "bias", "tail", "vss", 1)])
    gds = sketch.write(tmp_path / "pair_n.gds")
    description = describe(tmp_path / "pair_n.json", "pair_n", ports, [pair_group(fingers=1), mirror])
    outcome = ring.check(gds, description)
    assert outcome.passed, outcome.lines
    assert sorted(group.kind for group in outcome.details["groups"]) == ["mirror", "pair"]


@pytest.mark.parametrize("contacts, apart", [
    ((), "tap on $"),
    ((tech.LICON,), "met1 on $"),
    ((tech.MCON,), "tap on $"),
], ids=["none", "licon only", "mcon only"])
def test_ring_that_is_not_one_net_fails(tmp_path, capsys, contacts, apart):
    gds, description = pair_case(tmp_path, closed_pair(contacts=contacts))
    status, lines = run(capsys, gds, description)
    assert status != 0
    [failure] = [line for line in lines if line.startswith("FAIL")]
    assert "tap, li and met1 are not one net" in failure
    assert apart in failure
    assert lines[-1] == "ring FAIL"


@pytest.mark.parametrize("pmos, nwell, implant, found", [
    (False, False, tech.NSDM, "neither p+ in the substrate nor n+ in n-well"),
    (True, True, tech.PSDM, "neither p+ in the substrate nor n+ in n-well"),
    (True, False, tech.PSDM, "p+ in the substrate"),
], ids=["n+ around nmos", "p+ around pmos", "substrate ring around pmos"])
def test_ring_of_the_wrong_implant_fails(tmp_path, capsys, pmos, nwell, implant, found):
    sketch = drawing.pair(pmos=pmos)
    sketch.ring_around(nwell=nwell, implant=implant)
    kind = "pmos" if pmos else "nmos"
    gds, description = pair_case(tmp_path, sketch, [pair_group(kind=kind)])
    status, lines = run(capsys, gds, description)
    assert status != 0
    want = "p+ in the substrate" if kind == "nmos" else "n+ in n-well"
    assert any(line.endswith(f"around {kind} is {found}, it must be {want}") for line in lines), lines
    assert lines[-1] == "ring FAIL"


@pytest.mark.parametrize("side", ["right", "top"])
def test_open_tap_ring_around_no_device_fails(tmp_path, capsys, side):
    sketch = closed_pair()
    sketch.ring(30.0, 0.0, 34.0, 4.0, omit={(layer, side) for layer in ("tap", "li", "met1")})
    gds, description = pair_case(tmp_path, sketch)
    status, lines = run(capsys, gds, description)
    assert status != 0
    [failure] = [line for line in lines if line.startswith("FAIL")]
    assert failure.endswith("is an open ring")
    assert lines[-1] == "ring FAIL"


def test_closed_ring_around_no_device_passes(tmp_path, capsys):
    sketch = closed_pair()
    sketch.ring(30.0, 0.0, 34.0, 4.0)
    gds, description = pair_case(tmp_path, sketch)
    status, lines = run(capsys, gds, description)
    assert status == 0, lines


def test_missing_gds_fails(tmp_path, capsys):
    _, description = pair_case(tmp_path, closed_pair())
    status, lines = run(capsys, tmp_path / "absent.gds", description)
    assert status != 0
    assert lines[-1] == "ring FAIL"


def test_missing_description_fails(tmp_path, capsys):
    gds, _ = pair_case(tmp_path, closed_pair())
    status, lines = run(capsys, gds, tmp_path / "absent.json")
    assert status != 0
    assert lines[-1] == "ring FAIL"


def test_garbled_gds_fails(tmp_path, capsys):
    gds, description = pair_case(tmp_path, closed_pair())
    gds.write_bytes(gds.read_bytes()[:100])
    status, lines = run(capsys, gds, description)
    assert status != 0
    assert lines[-1] == "ring FAIL"


def test_garbled_description_fails(tmp_path, capsys):
    gds, description = pair_case(tmp_path, closed_pair())
    description.write_text(description.read_text()[:-20])
    status, lines = run(capsys, gds, description)
    assert status != 0
    assert lines[-1] == "ring FAIL"


def test_command_line(tmp_path):
    for sketch, passes in ((closed_pair(), True), (closed_pair(omit={("met1", "top")}), False)):
        gds, description = pair_case(tmp_path, sketch)
        result = subprocess.run([sys.executable, "-m", "precella.checks.ring", str(gds), str(description)],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert (result.returncode == 0) == passes, result.stdout + result.stderr
        assert result.stdout.splitlines()[-1] == ("ring PASS" if passes else "ring FAIL")

"""Storage node map tests"""

import re
from pathlib import Path

import pytest

from ocf import kit, specs

CASES = Path(__file__).parent / "cases" / "nodemap"
STORAGE = {
    "DFFHQNx1_ASAP7_75t_R": ["MH", "MS", "SH", "SS"],
    "DFFLQNx2_ASAP7_75t_R": ["MH", "MS", "SH", "SS"],
    "DHLx1_ASAP7_75t_R": ["MH", "net088"],
    "DLLx2_ASAP7_75t_R": ["MH", "net085"],
    "ICGx2_ASAP7_75t_R": ["MH", "MS"],
    "SDFHx1_ASAP7_75t_R": ["MH", "MS", "SH", "SS"],
}
SPLIT = {"DFFLQNx2_ASAP7_75t_R": 26, "DLLx2_ASAP7_75t_R": 18, "ICGx2_ASAP7_75t_R": 28}


def schematic_devices(cell):
    text = kit.schematic_path().read_text()
    body = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.M | re.S).group(0)
    devices = {}
    for line in body.splitlines()[1:-1]:
        name, drain, gate, source, bulk, model = line.split()[:6]
        nfin = int(re.search(r"nfin=(\d+)", line).group(1))
        devices[name] = (model, nfin, {drain, source})
    return devices


@pytest.mark.parametrize("cell", STORAGE)
def test_every_storage_node_maps(cell):
    sites = kit.storage_map(cell, STORAGE[cell])
    extracted = kit.extract_cell(cell)
    devices = schematic_devices(cell)
    assert len(sites) == 2 * len(STORAGE[cell])
    for (node, polarity), site in sites.items():
        model, nfin, diffusion = devices[site.device]
        assert model.startswith("nmos" if polarity == "101" else "pmos")
        assert node in diffusion and site.nfin == nfin
        assert re.search(rf"\s{re.escape(site.terminal)}\s", extracted)
    if cell in SPLIT:
        fingers = [f for _, f in kit.device_map(cell).values()]
        assert sum(len(f) for f in fingers) > len(fingers)
        assert len(re.findall(r"^NM", extracted, re.M)) == SPLIT[cell]


@pytest.mark.parametrize("cell", STORAGE)
def test_merged_nfin_is_the_schematic_nfin(cell):
    devices = schematic_devices(cell)
    mapped = kit.device_map(cell)
    assert mapped
    for name, (nfin, _) in mapped.items():
        assert nfin == devices[name][1], name


def test_flop_map_follows_the_schematic():
    cell = "DFFHQNx1_ASAP7_75t_R"
    sites = kit.storage_map(cell, ["MH"])
    nmos, pmos = sites["MH", "101"], sites["MH", "010"]
    assert (nmos.device, nmos.nfin, pmos.device, pmos.nfin) == ("MM4", 3, "MM1", 3)
    assert nmos.net == pmos.net

    # find the MH network and the gates of the MH to MS inverter on it
    lines = kit.extract_cell(cell).splitlines()
    network = next(l.split() for l in lines if l.startswith("x_PM_") and nmos.terminal in l.split())
    fingers = [kit.device_map(cell)[name][1][0] for name in ("MM6", "MM7")]
    gates = [l.split()[2] for l in lines if l.split()[0] in fingers]
    assert pmos.terminal in network and len(gates) == 2
    assert all(gate in network for gate in gates)


def test_latch_case_breaks_ties_in_natural_order():
    lines = kit.storage_map_lines("nokit_LAT", ["M", "Q"], CASES / "cells.sp", CASES / "cells.cdl")
    assert lines == [
        "nokit_LAT M 101 MM6 nfin=2 fingers=NM2 at N_M2_d",
        "nokit_LAT M 010 MM7 nfin=2 fingers=NM3 at N_M3_d",
        "nokit_LAT Q 101 MM2 nfin=2 fingers=NM4,NM5 at N_M4_s",
        "nokit_LAT Q 010 MM3 nfin=2 fingers=NM6 at N_M6_d",
    ]


def test_symmetric_nodes_are_ambiguous():
    with pytest.raises(kit.NodeMapError, match="nokit_SYM.* A is ambiguous"):
        kit.storage_map("nokit_SYM", ["A"], CASES / "cells.sp", CASES / "cells.cdl")


def test_missing_node_or_device_fails():
    with pytest.raises(kit.NodeMapError, match="nokit_LAT.* nokit is missing"):
        kit.storage_map("nokit_LAT", ["nokit"], CASES / "cells.sp", CASES / "cells.cdl")
    with pytest.raises(kit.NodeMapError, match="nokit_LAT.* M is missing"):
        kit.storage_map("nokit_LAT", ["M"], CASES / "lost.sp", CASES / "cells.cdl")
    with pytest.raises(kit.NodeMapError, match="nokit_LAT.* CLK has no NMOS"):
        kit.storage_map("nokit_LAT", ["CLK"], CASES / "cells.sp", CASES / "cells.cdl")


def test_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(kit.KitError, match="too short"):
        kit.storage_map("nokit_LAT", ["M"], CASES / "garbled.sp", CASES / "cells.cdl")
    with pytest.raises(kit.KitError, match="not found"):
        kit.storage_map("nokit_LAT", ["M"], tmp_path / "nokit.sp", CASES / "cells.cdl")
    with pytest.raises(kit.KitError, match="not found"):
        kit.storage_map("nokit_LAT", ["M"], CASES / "cells.sp", tmp_path / "nokit.cdl")
    (tmp_path / "binary.sp").write_bytes(b"\xff\xfe\x00\x81 nokit")
    with pytest.raises(kit.KitError, match="cannot be read"):
        kit.storage_map("nokit_LAT", ["M"], tmp_path / "binary.sp", CASES / "cells.cdl")


LATCHES = {cell.name: dict(cell.storage) for cell in specs.read_cells(Path(__file__).resolve().parents[1] / "cells.toml")}


def schematic_gates(cell):
    """Each schematic device's gate net and its two diffusion nets."""
    text = kit.schematic_path().read_text()
    body = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.M | re.S).group(0)
    return [(line.split()[2], {line.split()[1], line.split()[3]}) for line in body.splitlines()[1:-1]]


def drives(gates, source, target):
    reached = set().union(*(diffusion for gate, diffusion in gates if gate == source)) - {"VDD", "VSS"}
    return target in reached or any(target in diffusion and diffusion & reached for _, diffusion in gates)


@pytest.mark.parametrize("cell", STORAGE)
def test_every_node_has_the_other_node_of_its_loop(cell):
    print(f"partners of {cell}")
    sites = kit.storage_map(cell, STORAGE[cell], latches=LATCHES[cell])
    gates = schematic_gates(cell)
    extracted = kit.extract_cell(cell)
    for (node, polarity), site in sites.items():
        partner = site.partner
        assert partner in STORAGE[cell] and partner != node and LATCHES[cell][partner] == LATCHES[cell][node]
        assert sites[partner, polarity].partner == node
        # each node drives the other through a device gated by it, at most one stacked device away
        assert drives(gates, node, partner) and drives(gates, partner, node), (node, partner)
        assert site.partner_terminal == sites[partner, polarity].terminal
        assert re.search(rf"\s{re.escape(site.partner_terminal)}\s", extracted)


def test_a_node_outside_a_two_node_loop_has_no_partner():
    cell = "DFFHQNx1_ASAP7_75t_R"
    with pytest.raises(kit.NodeMapError, match="MH belongs to no latch"):
        kit.storage_map(cell, ["MH"], latches={"MS": "master"})
    with pytest.raises(kit.NodeMapError, match="3 storage nodes"):
        kit.storage_map(cell, ["MH"], latches={"MH": "master", "MS": "master", "SH": "master"})
    with pytest.raises(kit.NodeMapError, match="1 storage nodes"):
        kit.storage_map(cell, ["MH"], latches={"MH": "master", "MS": "slave"})

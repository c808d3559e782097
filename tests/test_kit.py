"""Kit netlist tests"""

from pathlib import Path

import pytest

from ocf import kit, pool

CASES = Path(__file__).parent / "cases"
CELL = "DFFHQNx1_ASAP7_75t_R"


def test_cell_is_extracted_with_its_parasitics():
    text = kit.extract_cell(CELL)
    subckts = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    print(f"{len(subckts)} subcircuits")
    assert subckts[-1] == CELL
    assert all(name.startswith(f"PM_{CELL}%") for name in subckts[:-1])
    assert len(subckts) > 10


def test_devices_renamed_without_width():
    devices = [line for line in kit.extract_cell(CELL).splitlines() if line[:1] in "MN"]
    assert len(devices) == 24
    assert all(line.startswith("NM") for line in devices)
    assert not any(" W=" in line.upper() for line in devices)
    assert all("nfin=" in line for line in devices)
    assert "$" not in kit.extract_cell(CELL)


def test_ports_and_area():
    assert kit.cell_ports(CELL) == ["VSS", "VDD", "CLK", "D", "QN"]
    assert kit.cell_area(CELL) == pytest.approx(1.08 * 0.27)


def test_unknown_cell_fails():
    with pytest.raises(kit.KitError, match="nokit_DFF"):
        kit.extract_cell("nokit_DFF")
    with pytest.raises(kit.KitError, match="nokit_DFF"):
        kit.cell_area("nokit_DFF")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(kit.KitError, match="not found"):
        kit.extract_cell(CELL, tmp_path / "nokit.sp")


def test_unknown_process_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.model_card("nokit")


def test_inverter_switches_both_ways(tmp_path):
    # an OSDI card that lost its type would make the PMOS an NMOS and leave Y low for A low
    (tmp_path / ".spiceinit").write_text(f"osdi {kit.osdi_path()}\nset num_threads=1\n")
    (tmp_path / "cell.sp").write_text(kit.extract_cell("INVx1_ASAP7_75t_R"))
    deck = (CASES / "invx1_levels.sp").read_text().format(card=kit.model_card("tt"))
    (tmp_path / "deck.sp").write_text(deck)
    out = pool.run_bounded(tmp_path, "deck.sp").stdout
    levels = dict(line.split()[1:3] for line in out.splitlines() if line.startswith("LEVEL"))
    print(f"Y for A low: {levels.get('low')} V, for A high: {levels.get('high')} V")
    assert float(levels["low"]) > 0.69
    assert float(levels["high"]) < 0.01

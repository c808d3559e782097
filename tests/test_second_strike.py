"""Second strike on DHLx1 node MH"""

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ocf import kit, liberty, pool, specs, strike
from ocf.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).parent / "cases" / "dhlx1_mh_strike.sp"
LIB = ROOT / "lib" / "tt_0p70v_25c" / "DHLx1_ASAP7_75t_R.lib"
CELL = {cell.name: cell for cell in specs.read_cells(ROOT / "cells.toml")}["DHLx1_ASAP7_75t_R"]
NODE, POLARITY = "MH", "101"
VDD = 0.7
TAU_FALL_PS = 20.0
MARGIN = 0.03
LEVEL_FRACTION = 0.10
CHARGE_TOLERANCE = 0.01
NAMES = ("hit_before", "part_before", "q_before", "hit_end", "part_end", "q_end", "charge_in")
CHARGE_PARAM = re.compile(r"\bcharge=\S+")


def written_qcrit(path):
    """The MH_101 group of the Liberty file and its charge at the deck's fall constant, in fC."""
    groups = [group for group in liberty.read_qcrit(path, CELL.name)
              if group["node"] == NODE and group["polarity"] == POLARITY]
    if len(groups) != 1:
        raise LookupError(f"{path}: {len(groups)} {NODE}_{POLARITY} groups in {CELL.name}, not one")
    group, = groups
    if TAU_FALL_PS not in group["tau_fall_ps"]:
        raise LookupError(f"{path}: {NODE}_{POLARITY} has no charge at a fall constant of {TAU_FALL_PS:g} ps")
    return group, group["qcrit_fc"][group["tau_fall_ps"].index(TAU_FALL_PS)]


def deck_text(text, charge_fc):
    """The deck with its strike charge set."""
    text, count = CHARGE_PARAM.subn(f"charge={charge_fc:.6g}f", text)
    if count != 1:
        raise ValueError(f"the deck sets its charge {count} times, not once")
    return text


def measured(stdout):
    """The deck's echoed values, every one present and a finite number."""
    values = {}
    for line in stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "value":
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise MeasureError(f"{words[1]} reads '{words[2]}', not a number") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"the run printed no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f"a value is not finite: {values}")
    return values


def stage(folder, charge_fc):
    """The deck, the model card, the cell with its struck terminals brought out and ngspice's start file."""
    site = kit.storage_map(CELL.name, CELL.storage_nodes, latches=dict(CELL.storage))[NODE, POLARITY]
    assert (site.node, site.partner) == (NODE, "net088")
    folder.mkdir(parents=True)
    netlist = strike.strike_netlist(CELL, site, folder / "kit").read_text()

    # the deck's instance takes the struck terminal, then its partner's, after the cell's own pins
    assert kit.cell_ports(CELL.name) == ["VSS", "VDD", "CLK", "D", "Q"]
    assert f".subckt {CELL.name} VSS VDD CLK D Q {site.terminal} {site.partner_terminal}\n" in netlist
    (folder / "cell.sp").write_text(netlist)

    (folder / "model.pm").symlink_to(kit.model_card("tt"))
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_path()}\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck_text(DECK.read_text(), charge_fc))
    return site


def strike_once(folder, charge_fc):
    site = stage(folder, charge_fc)
    start = time.monotonic()
    result = pool.run_bounded(folder, "deck.sp")
    seconds = time.monotonic() - start
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    values = measured(result.stdout)
    print(f"{charge_fc:.5g} fC on {site.terminal} (partner {site.partner_terminal}) in {seconds:.1f} s: "
          + ", ".join(f"{name} {values[name]:.4g}" for name in NAMES))
    return values


@pytest.fixture(scope="module")
def written():
    group, charge = written_qcrit(LIB)
    print(f"{LIB.name}: {NODE}_{POLARITY} at {TAU_FALL_PS:g} ps is {charge:g} fC, storing "
          f"{group['stored_state']}, {group['output_load_ff']:g} fF")
    return group, charge


@pytest.fixture(scope="module")
def runs(written, tmp_path_factory):
    _, charge = written
    charges = {"above": charge * (1 + MARGIN), "below": charge * (1 - MARGIN)}
    root = tmp_path_factory.mktemp("second_strike")

    # run both strikes at once, one core each
    print(f"striking {NODE} with {charges['above']:.5g} fC and {charges['below']:.5g} fC")
    with ThreadPoolExecutor(max_workers=2) as executor:
        futures = {side: executor.submit(strike_once, root / side, value) for side, value in charges.items()}
        return {side: (charges[side], future.result()) for side, future in futures.items()}


def near(value, level):
    return abs(value - level) <= LEVEL_FRACTION * VDD


def test_deck_matches_the_group(written):
    group, _ = written
    text = DECK.read_text()
    assert group["stored_state"] == 0
    assert f"load={group['output_load_ff']:g}f" in text
    assert f"tr={group['tau_rise_ps']:g}p" in text
    assert f"tf={TAU_FALL_PS:g}p" in text


@pytest.mark.parametrize("side", ["above", "below"])
def test_state_written_before_the_strike(runs, side):
    # storing 0 leaves MH high, its partner net088 low and Q low
    _, values = runs[side]
    assert near(values["hit_before"], VDD)
    assert near(values["part_before"], 0.0)
    assert near(values["q_before"], 0.0)


@pytest.mark.parametrize("side", ["above", "below"])
def test_charge_delivered(runs, side):
    charge, values = runs[side]
    assert values["charge_in"] * 1e15 == pytest.approx(charge, rel=CHARGE_TOLERANCE)


def test_charge_above_the_written_value_upsets(runs):
    _, values = runs["above"]
    assert near(values["hit_end"], 0.0)
    assert near(values["part_end"], VDD)


def test_charge_below_the_written_value_holds(runs):
    _, values = runs["below"]
    assert near(values["hit_end"], VDD)
    assert near(values["part_end"], 0.0)


def test_missing_or_garbled_values_fail():
    lines = [f"value {name} 0.5" for name in NAMES]
    assert measured("\n".join(lines))["charge_in"] == 0.5
    with pytest.raises(MeasureError, match="no hit_end"):
        measured("\n".join(line for line in lines if "hit_end" not in line))
    with pytest.raises(MeasureError, match="not a number"):
        measured("\n".join(lines).replace("part_end 0.5", "part_end ???"))
    with pytest.raises(MeasureError, match="not finite"):
        measured("\n".join(lines).replace("q_end 0.5", "q_end nan"))
    with pytest.raises(MeasureError, match="printed no"):
        measured("")


def test_missing_or_garbled_group_fails(tmp_path):
    text = LIB.read_text()
    group = re.compile(rf"ocf_critical_charge \({NODE}_{POLARITY}\) \{{.*?\}}\n", re.S)
    assert len(group.findall(text)) == 1

    # drop the group
    path = tmp_path / "dropped.lib"
    path.write_text(group.sub("", text))
    with pytest.raises(LookupError, match="0 MH_101 groups"):
        written_qcrit(path)

    # garble its charges
    path = tmp_path / "garbled.lib"
    path.write_text(group.sub(lambda m: m.group(0).replace("ocf_qcrit_fc : \"", "ocf_qcrit_fc : \"x"), text))
    with pytest.raises(liberty.LibertyError, match="cannot be read"):
        written_qcrit(path)

    # lose the file
    with pytest.raises(liberty.LibertyError, match="missing"):
        written_qcrit(tmp_path / "absent.lib")


def test_charge_set_exactly_once():
    assert "charge=1.01f" in deck_text(DECK.read_text(), 1.01)
    with pytest.raises(ValueError, match="0 times"):
        deck_text("title\n.end\n", 1.0)

"""Job pool tests"""

import functools
import json
import os
import re
import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from ocf import kit, pool

CASES = Path(__file__).parent / "cases"

RC_DECK = (CASES / "rc_step.sp").read_text()

RC_NETLIST = "r1 in out 1k\nc1 out 0 {cap}f\n"


def delay(run_dir, deck):
    time_s, volts = np.loadtxt(run_dir / "out.txt", unpack=True)
    crossing = np.argmax(volts >= 0.35)
    return {"t50_ps": float(time_s[crossing] - 20e-12) * 1e12}


def delay_counted(marker, run_dir, deck):
    with open(marker, "a") as stream:
        stream.write(f"{deck.name}\n")
    return delay(run_dir, deck)


def where(run_dir, deck):
    time.sleep(1.0)
    return {"pid": os.getpid(), "run_dir": str(run_dir)}


def broken(run_dir, deck):
    raise ValueError("no crossing")


def rc_deck(tmp_path, name="rc", cap=10, measure=delay, text=RC_DECK):
    netlist = tmp_path / f"rc_{cap}.sp"
    netlist.write_text(RC_NETLIST.format(cap=cap))
    return pool.Deck(name, text, (("rc.sp", str(netlist)),), measure)


# keys

def test_changed_module_changes_key(tmp_path):
    module = tmp_path / "measure_copy.py"
    shutil.copyfile(Path(kit.__file__), module)
    deck = pool.Deck("rc", RC_DECK, (), delay, (str(module),))
    before = pool.cache_key(deck)

    # flip one byte in place
    content = bytearray(module.read_bytes())
    content[-2] ^= 0x01
    module.write_bytes(bytes(content))
    assert pool.cache_key(deck) != before


def test_same_content_two_paths_same_key(tmp_path):
    first = tmp_path / "a" / "model.pm"
    second = tmp_path / "b" / "other_name.pm"
    for path in (first, second):
        path.parent.mkdir()
        path.write_text("* model card\n")
    key_first = pool.cache_key(pool.Deck("rc", RC_DECK, (("model.pm", str(first)),), delay, (str(first),)))
    key_second = pool.cache_key(pool.Deck("rc", RC_DECK, (("model.pm", str(second)),), delay, (str(second),)))
    assert key_first == key_second


# cache

def test_cache_hit_skips_ngspice(tmp_path):
    marker = tmp_path / "marker.txt"
    deck = rc_deck(tmp_path, measure=functools.partial(delay_counted, str(marker)))
    first, = pool.run([deck], 1, tmp_path / "cache", tmp_path / "runs")
    second, = pool.run([deck], 1, tmp_path / "cache", tmp_path / "runs")

    assert first.error is None and not first.cached
    assert 5 < first.values["t50_ps"] < 15
    assert second.cached and second.values == first.values
    assert second.cpu_s == 0.0 and second.cpu_s_stored == first.cpu_s
    assert marker.read_text().splitlines() == ["rc"]


@pytest.mark.parametrize("damage", ["truncated", "garbled", "fields", "key"])
def test_bad_entry_is_rerun(tmp_path, capsys, damage):
    deck = rc_deck(tmp_path)
    first, = pool.run([deck], 1, tmp_path / "cache", tmp_path / "runs")
    entry = tmp_path / "cache" / f"{first.key}.json"
    text = entry.read_text()

    # damage the entry
    if damage == "truncated":
        entry.write_text(text[: len(text) // 2])
    elif damage == "garbled":
        entry.write_bytes(b"\x00\xff" + text.encode()[2:])
    elif damage == "fields":
        entry.write_text(json.dumps({"key": first.key, "name": "rc"}))
    else:
        entry.write_text(text.replace(first.key, "0" * 64))

    capsys.readouterr()
    second, = pool.run([deck], 1, tmp_path / "cache", tmp_path / "runs")
    assert f"cache entry {entry.name}" in capsys.readouterr().err
    assert not second.cached and second.values == first.values
    assert json.loads(entry.read_text())["key"] == first.key


# failures

MISSING_MODEL = """missing model
v1 in 0 0.7
m1 out in 0 0 nosuchmodel
r1 in out 1k
.tran 1p 10p
.control
run
quit
.endc
.end
"""

TIMESTEP = """timestep too small
v1 in 0 pulse(0 1 1n 1f 1f 5n 10n)
b1 out 0 v = v(in) > 0.5 ? 1 : 0
r1 out x 1k
c1 x 0 1p
.options reltol=1e-9 abstol=1e-20 vntol=1e-15 chgtol=1e-25 method=gear
.tran 1p 5n 0 1p
.control
run
wrdata out.txt v(out)
quit
.endc
.end
"""

NO_SUCH_NODE = """initial condition on a node the netlist lacks
v1 in 0 0.7
r1 in out 1k
c1 out 0 1f
.ic v(out)=0.7 v(x1.nosuch)=0.3
.tran 1p 10p
.control
run
quit
.endc
.end
"""


# the timestep deck exits 0 because of its quit, so only the output shows the failure; ngspice only warns of an
# initial condition on a node that the netlist lacks, which would leave that node free
@pytest.mark.parametrize("text, first", [(MISSING_MODEL, "'Error on line 3"), (TIMESTEP, "'doAnalyses: TRAN:"),
                                         (NO_SUCH_NODE, "'Warning : IC on non-existent node")],
                         ids=["missing_model", "timestep", "no_such_node"])
def test_failed_run_is_error(tmp_path, text, first):
    deck = rc_deck(tmp_path, text=text)
    result, = pool.run([deck], 1, tmp_path / "cache", tmp_path / "runs")
    assert result.values is None and not result.cached
    assert result.error.startswith(f"ngspice reported {first}")
    assert not list((tmp_path / "cache").glob("*.json"))


def test_measure_raises_is_error(tmp_path):
    result, = pool.run([rc_deck(tmp_path, measure=broken)], 1, tmp_path / "cache", tmp_path / "runs")
    assert result.values is None and "measure broken failed: ValueError: no crossing" in result.error
    assert not list((tmp_path / "cache").glob("*.json"))


# workers

def test_two_workers_own_folders(tmp_path):
    decks = [rc_deck(tmp_path, f"rc{cap}", cap, where) for cap in (10, 20)]
    results = pool.run(decks, 2, tmp_path / "cache", tmp_path / "runs")
    assert [result.name for result in results] == ["rc10", "rc20"]

    pids = {result.values["pid"] for result in results}
    assert len(pids) == 2 and os.getpid() not in pids
    for result in results:
        assert Path(result.values["run_dir"]).name == f"w{result.values['pid']}"
        assert (Path(result.values["run_dir"]) / ".spiceinit").read_text().startswith("osdi /")


# every analysis runs under the time-point limit

def test_limit_is_armed_before_every_analysis():
    text = "* title\n.control\nforeach load 1 2\n  tran 1p 1n\n  reset\nend\nrun\n.endc\n.tran 1p 1n\n"
    bounded = pool.bounded(text)
    print(bounded)
    lines = bounded.splitlines()
    assert lines.count(f"  stop after {pool.TIME_POINT_LIMIT}") == 1 and lines.count(f"stop after {pool.TIME_POINT_LIMIT}") == 1
    assert lines[lines.index("  tran 1p 1n") - 1] == f"  stop after {pool.TIME_POINT_LIMIT}"
    assert lines[lines.index("run") - 1] == f"stop after {pool.TIME_POINT_LIMIT}"
    assert ".tran 1p 1n" in lines and lines[lines.index(".tran 1p 1n") - 1] != f"stop after {pool.TIME_POINT_LIMIT}"


LONG_RUN = """a run past the limit
v1 in 0 pulse(0 1 0 1p 1p 1p 2p)
r1 in out 1k
c1 out 0 1f
.control
set filetype=binary
tran 1e-15 1n 0 1e-15
write long.raw v(out)
quit 0
.endc
.end
"""


def test_run_past_the_limit_fails_and_is_not_cached(tmp_path):
    # a 1 fs step over 1 ns asks for a million time points
    deck = rc_deck(tmp_path, "past the limit", text=LONG_RUN)
    result, = pool.run([deck], 1, tmp_path / "cache", tmp_path / "runs")
    print(result.error)
    assert result.values is None and result.name == "past the limit"
    assert result.error.startswith(f"ngspice stopped the run at its limit of {pool.TIME_POINT_LIMIT} accepted "
                                   "time points")
    assert result.time_points == pool.TIME_POINT_LIMIT
    assert not list((tmp_path / "cache").glob("*.json"))
    record = [json.loads(line) for line in (tmp_path / "reports" / "time_points.jsonl").read_text().splitlines()]
    assert record == [{"name": "past the limit", "time_points": pool.TIME_POINT_LIMIT, "failed": True}]


def test_run_inside_the_limit_records_its_time_points(tmp_path):
    result, = pool.run([rc_deck(tmp_path)], 1, tmp_path / "cache", tmp_path / "runs")
    print(result.time_points)
    assert result.error is None and 0 < result.time_points < pool.TIME_POINT_LIMIT


@pytest.mark.parametrize("output, points", [(["No. of Data Rows : 120", "No. of Data Rows : 3000"], 3000),
                                            (["No. of Data Rows : 3000", "No. of Data Rows : 120"], 3000),
                                            (["No. of Data Rows : 120", "1 : condition met: stop  after 5000"], 5000),
                                            (["no rows here"], None)])
def test_time_points_are_the_largest_analysis(output, points):
    assert pool.time_points(output) == points


def test_every_ngspice_run_goes_through_the_limit():
    # the pool's own runs and run_bounded are the only places that start a simulation
    root = Path(__file__).resolve().parents[1]
    found = []
    for path in sorted(list((root / "ocf").glob("*.py")) + list((root / "tests").glob("*.py"))
                       + list((root / "scripts").glob("*.py"))):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if re.search(r"""["']ngspice["']\s*,\s*["']-b["']""", line) and "re.search" not in line:
                found.append((str(path.relative_to(root)), line.strip()))
    print(found)
    assert [where for where, _ in found] == ["ocf/pool.py", "ocf/pool.py"]
    assert all("bounded.sp" in line for _, line in found)


def test_pace_estimates_the_time_left_from_the_points_run(monkeypatch):
    clock = iter([100.0, 160.0, 220.0, 400.0])
    monkeypatch.setattr(pool.time, "monotonic", lambda: next(clock))
    pace = pool.Pace(40)
    pace.add(20, True)
    # points from the cache cost nothing, so they give no estimate
    assert pace.text() == "1 min 0 s elapsed, no estimate yet"
    pace.add(5, False)
    # 5 points run in 120 s, 15 left
    assert pace.text() == "2 min 0 s elapsed, about 6 min 0 s left"
    pace.add(15, False)
    assert pace.text() == "5 min 0 s elapsed"
    assert pool.duration(59.4) == "59 s" and pool.duration(61) == "1 min 1 s"

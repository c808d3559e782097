"""Measurements against ngspice .measure on the kit's INVx1"""

import itertools
from pathlib import Path

import pytest

from ocf import kit, pool
from ocf.measure import crossing, integrate, slew
from ocf.raw import read_raw

CASES = Path(__file__).parent / "cases"

CELL = "INVx1_ASAP7_75t_R"
VDD = 0.7
MID, LOW, HIGH = (round(fraction * VDD, 6) for fraction in (0.5, 0.1, 0.9))
SLEWS = ("5p", "20p", "80p", "320p")
LOADS = ("0.72f", "5.76f", "46.08f")
RISE_AFTER = 250e-12
FALL_AFTER = 1.2e-9
CHARGE_WINDOW = (250.5e-12, 1.1003e-9)
NAMES = ("dfall", "drise", "sfall", "srise", "qin")

# Cap the step at 0.25 ps because ngspice's INTEG switches to Simpson's rule on runs of equal
# steps, and at 1 ps that differs from the trapezoid by up to 0.3% across a 5 ps input edge.
MAX_STEP = "0.25p"

DECK = (CASES / "invx1_measure.sp").read_text()


@pytest.fixture(scope="module")
def inverter_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("invx1")
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_path()}\nset num_threads=1\n")
    deck = DECK.format(
        cell=CELL,
        card=kit.model_card("tt"),
        netlist=kit.extract_cell(CELL),
        vdd=VDD,
        mid=MID,
        low=LOW,
        high=HIGH,
        max_step=MAX_STEP,
        rise_after=RISE_AFTER,
        fall_after=FALL_AFTER,
        q0=CHARGE_WINDOW[0],
        q1=CHARGE_WINDOW[1],
        slews=" ".join(SLEWS),
        loads=" ".join(LOADS),
    )
    (folder / "inv.sp").write_text(deck)

    # run every point in one ngspice process
    print(f"running {len(SLEWS) * len(LOADS)} points of {CELL} in {folder}")
    result = pool.run_bounded(folder, "inv.sp")
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("result ")]
    expected = list(itertools.product(SLEWS, LOADS))
    assert [tuple(row[1:3]) for row in rows] == expected, result.stdout[-3000:]
    measured = [dict(zip(NAMES, map(float, row[3:]))) for row in rows]
    return measured, read_raw(folder / "inv.raw")


def ours(plot):
    t, a, y = plot["time"], plot["v(a)"], plot["v(y)"]
    return {
        "dfall": crossing(t, y, MID, "fall", after=RISE_AFTER) - crossing(t, a, MID, "rise", after=RISE_AFTER),
        "drise": crossing(t, y, MID, "rise", after=FALL_AFTER) - crossing(t, a, MID, "fall", after=FALL_AFTER),
        "sfall": slew(t, y, LOW, HIGH, "fall", after=RISE_AFTER),
        "srise": slew(t, y, LOW, HIGH, "rise", after=FALL_AFTER),
        "qin": integrate(t, plot["i(vin)"], *CHARGE_WINDOW),
    }


def test_one_plot_per_point(inverter_run):
    measured, plots = inverter_run
    assert len(plots) == len(measured) == len(SLEWS) * len(LOADS)
    assert all(p.plotname == "Transient Analysis" for p in plots)


def test_delay_and_slew_match(inverter_run):
    measured, plots = inverter_run
    for (slew_name, load), reference, plot in zip(itertools.product(SLEWS, LOADS), measured, plots):
        mine = ours(plot)
        print(f"{slew_name:>5} {load:>7} " + " ".join(f"{k} {mine[k]:.4e}/{reference[k]:.4e}" for k in NAMES[:4]))
        for name in NAMES[:4]:
            tolerance = max(0.1e-12, 1e-3 * abs(reference[name]))
            assert abs(mine[name] - reference[name]) <= tolerance, (slew_name, load, name)


def test_input_charge_matches(inverter_run):
    measured, plots = inverter_run
    for reference, plot in zip(measured, plots):
        mine = ours(plot)["qin"]
        assert mine == pytest.approx(reference["qin"], rel=1e-3, abs=0)


def test_output_swings_rail_to_rail(inverter_run):
    # A rising output shows that the PMOS card pulls up, so it is not simulated as an NMOS.
    _, plots = inverter_run
    for plot in plots:
        t, y = plot["time"], plot["v(y)"]
        assert y[(t > RISE_AFTER) & (t < FALL_AFTER)].min() < LOW
        assert y[t > FALL_AFTER].max() > HIGH
        assert y[-1] > HIGH

"""Critical charge"""

import math
import sys
from functools import partial
from pathlib import Path

from ocf import bisect, kit, pool, strike, timing
from ocf.specs import Strike, qcrit_key, strike_label
from ocf.strike import CHARGE_LIMIT_FC, IntegrityError

WIDTH = 0.01
FINE_WIDTH = 0.001
BRACKET_LIMIT = 12
BISECT_LIMIT = 20
FINE_BISECT_LIMIT = 30
# strikes below 1 times the result must not upset, the others must
MONOTONIC = (0.5, 0.98, 1.02, 2.0, 4.0)
TOLERANCE = 0.05
TOLERANCE_FC = 0.05
TIMESTEP_BOUND = 0.02
TIMESTEP_MARGIN = 0.002
QCRIT_MODULES = (str(Path(__file__).resolve()), str(strike.STRIKE_MODULE), str(Path(bisect.__file__).resolve()),
                 str(timing.TIMING_MODULE))
RULE = (f"bracket by halving and doubling from peak_ua, at most {BRACKET_LIMIT} steps and {CHARGE_LIMIT_FC:g} fC, "
        f"geometric bisection to {WIDTH:.0%}, monotonic at {', '.join(f'{f:g}' for f in MONOTONIC)} times, "
        f"charge within {strike.CHARGE_TOLERANCE:.0%} of the closed form, first excursion away from the held rail, "
        f"from the snapshot of the held state, upset when node and partner have flipped at the end, an end whose node "
        f"or partner is off its rails run again with {' and '.join(str(r) for r in strike.RECOVERY_EXTENSIONS)} "
        f"settle windows of recovery")


def start_fc(peak_ua, tau_rise_ps, tau_fall_ps):
    """The charge of the first strike of a search, I0 = peak_ua, capped at the charge limit."""
    return min(strike.total_charge(peak_ua * 1e-6, tau_rise_ps, tau_fall_ps) * 1e3, CHARGE_LIMIT_FC)


def tolerance_fc(value_fc):
    return max(TOLERANCE * value_fc, TOLERANCE_FC)


def model_value(tau_fall_ps, charges_fc, tau_fall):
    """The written model at one fall constant: piecewise linear between grid points, never extrapolated."""
    if len(tau_fall_ps) != len(charges_fc) or len(tau_fall_ps) < 2:
        raise ValueError("a model needs two or more fall constants, each with its charge")
    if not tau_fall_ps[0] <= tau_fall <= tau_fall_ps[-1]:
        raise ValueError(f"fall constant {tau_fall:g} ps lies outside the model's {tau_fall_ps[0]:g} to "
                         f"{tau_fall_ps[-1]:g} ps")
    upper = next(k for k in range(1, len(tau_fall_ps)) if tau_fall <= tau_fall_ps[k])
    lower = upper - 1
    share = (tau_fall - tau_fall_ps[lower]) / (tau_fall_ps[upper] - tau_fall_ps[lower])
    return charges_fc[lower] + share * (charges_fc[upper] - charges_fc[lower])


def rises(points):
    """Whether the bracket ends resolve a rise with the fall constant: each lower end above the upper end
    at the next smaller fall constant."""
    return len(points) > 1 and all(later["low_fc"] > earlier["high_fc"] for earlier, later in zip(points, points[1:]))


def search(striker, tau_fall_ps, first_fc, width=WIDTH, bisect_limit=BISECT_LIMIT, ceiling=CHARGE_LIMIT_FC):
    """The critical charge at one fall constant: bracket, bisection and the monotonicity strikes, none above the
    ceiling, which is the charge limit unless a lower one is given."""
    trials = []

    def upsets(charge_fc):
        upset = striker.upsets(charge_fc, tau_fall_ps)
        trials.append((charge_fc, upset))
        return upset

    outcome = bisect.amplitude(upsets, first_fc, width, BRACKET_LIMIT, bisect_limit, ceiling=ceiling)
    point = {"tau_fall_ps": tau_fall_ps, "low_fc": outcome.low, "high_fc": outcome.high, "qcrit_fc": None,
             "unstruck": []}
    if outcome.status == "open" and outcome.low is not None:
        # only a bracket that reached the ceiling shows the node out of reach
        reached = outcome.low >= ceiling * (1 - 1e-9)
        return {**point, "status": "out of reach" if reached else "open",
                "reason": f"no upset up to {outcome.low:.4g} fC"
                          + ("" if reached else f" after {BRACKET_LIMIT} doublings")}
    if not outcome.found:
        return {**point, "status": outcome.status, "reason": outcome.reason}

    # strike on both sides of the result; the bisection's own trials stand in for 0.98 and 1.02
    value = outcome.value
    for factor in MONOTONIC:
        charge = factor * value
        if charge > ceiling:
            # no strike goes above the ceiling, and the record says which were left out
            point["unstruck"].append(factor)
            continue
        near = [(x, upset) for x, upset in trials if min(charge, value) <= x <= max(charge, value) and x != value]
        if factor in (0.98, 1.02) and any(upset == (factor > 1) for x, upset in near):
            continue
        if upsets(charge) != (factor > 1):
            return {**point, "status": "non-monotonic",
                    "reason": f"a strike of {charge:.4g} fC ({factor:g} times {value:.4g} fC) "
                              f"{'does not upset' if factor > 1 else 'upsets'}"}
    return {**point, "status": "found", "qcrit_fc": value, "reason": ""}


def playback(striker, tau_fall_ps, value_fc):
    """Two strikes around a model value: above it by the tolerance must upset, below it must not."""
    margin = tolerance_fc(value_fc)
    high, low = value_fc + margin, value_fc - margin
    if high > CHARGE_LIMIT_FC:
        return {"tau_fall_ps": tau_fall_ps, "model_fc": value_fc, "passed": False,
                "reason": f"model {value_fc:.4g} fC plus its tolerance lies above the {CHARGE_LIMIT_FC:g} fC limit"}
    above = striker.upsets(high, tau_fall_ps)
    below = striker.upsets(low, tau_fall_ps) if low > 0 else False
    reasons = []
    if not above:
        reasons.append(f"a strike of {high:.4g} fC does not upset")
    if below:
        reasons.append(f"a strike of {low:.4g} fC upsets")
    return {"tau_fall_ps": tau_fall_ps, "model_fc": value_fc, "passed": not reasons, "reason": "; ".join(reasons)}


def plan_text(strike_entry, bench, extra=""):
    site = bench.site
    held = "".join(f", {pin} held at {level}" for pin, level in strike_entry.held)
    return (f"{strike_entry.node} {strike_entry.polarity}{held} at {site.terminal} ({site.device}, "
            f"nfin {site.nfin}), "
            f"partner {site.partner} at {site.partner_terminal}, output load {bench.load_ff:g} fF, "
            f"tau_rise {strike_entry.tau_rise_ps:g} ps, tau_fall {', '.join(f'{t:g}' for t in strike_entry.tau_fall_ps)} "
            f"ps, peak {strike_entry.peak_ua:g} uA, {RULE}{extra}")


def held_states(cell, corner, nodes, load_ff, steps=(strike.STEP_PS,), held=((),)):
    """The held states that strikes on these nodes start from: both stored values at each node's holding clock,
    under each set of held inputs."""
    clocks = sorted({cell.holding_clock(node) for node in nodes})
    return [strike.HeldState(cell, corner, load_ff, stored, clock, step, levels)
            for step in steps for levels in held for clock in clocks for stored in (0, 1)]


def entry_states(cell, corner, entries, load_ff, steps=(strike.STEP_PS,)):
    """The held states of these strikes of the spec: each strike's node under its own held inputs."""
    states = {}
    for entry in entries:
        for state in held_states(cell, corner, [entry.node], load_ff, steps, (entry.held,)):
            states.setdefault(state.name, state)
    return list(states.values())


def unit_states(cell, corner, strikes):
    """The held states of a unit's grid and of its timestep check, at the bench load."""
    entries = strikes.of(cell.name) if strikes else ()
    if not entries:
        return []
    load = strike.bench_load_ff(cell)
    return (entry_states(cell, corner, entries, load)
            + entry_states(cell, corner, entries[:1], load, (strike.STEP_PS / 2,)))


def take_snapshots(states, build, workers):
    """The snapshot record of each held state by name, with the ngspice CPU time of its run, or the first line of
    its error, from one pool."""
    unique = list({state.name: state for state in states}.values())
    decks = [state.deck(kit.write_cell(state.cell.name, Path(build) / "netlists")) for state in unique]
    if decks:
        print(f"ocf: {len(decks)} snapshots of held states", file=sys.stderr)
    results = pool.run(decks, workers=workers, cache_dir=Path(build) / "cache", run_root=Path(build) / "runs")
    return {deck.name: {**result.values, "cpu_s": result.cpu_s if not result.cached else result.cpu_s_stored or 0.0}
            if not result.error else result.error.splitlines()[0] for deck, result in zip(decks, results)}


def snapshot_cpu(snapshots, cell, corner):
    """ngspice CPU time of the snapshots of one unit."""
    prefix = f"{cell.name}/{corner.name}/"
    return sum(record.get("cpu_s", 0.0) for name, record in snapshots.items()
               if name.startswith(prefix) and isinstance(record, dict))


def group_load(cell, group):
    """The output load of a written group, which must be a load of the cell's delay index."""
    load = group["output_load_ff"]
    if not any(math.isclose(load, index, rel_tol=1e-9) for index in timing.loads_ff(cell.drive)):
        name = strike_label(group["node"], group["polarity"], group.get("held", ()))
        raise IntegrityError(f"{cell.name}: group {name} holds for {load:g} fF, which is "
                             f"not a load of the cell's index ({', '.join(f'{x:g}' for x in timing.loads_ff(cell.drive))})")
    return load


def bench(cell, corner, strike_entry, folder, snapshots, load_ff=None, step_ps=strike.STEP_PS, stored=None,
          clock=None, turn=True, edge=None):
    """The bench of one strike of the spec on the snapshot of its held state; every snapshot fault is an
    integrity error. The snapshot's clock is the node's holding level unless given, and turn and edge are those
    of a window bench (strike.held_bench)."""
    load = strike.bench_load_ff(cell) if load_ff is None else load_ff
    site = kit.storage_map(cell.name, cell.storage_nodes, latches=dict(cell.storage))[
        (strike_entry.node, strike_entry.polarity)]
    netlist = strike.strike_netlist(cell, site, folder)
    clock = cell.holding_clock(strike_entry.node) if clock is None else clock
    records = {}
    for value in ((0, 1) if stored is None else (stored,)):
        name = strike.HeldState(cell, corner, load, value, clock, step_ps, strike_entry.held, turn).name
        if name not in snapshots:
            raise IntegrityError(f"{cell.name} at {corner.name}, node {strike_entry.node}, polarity "
                                 f"{strike_entry.polarity}: no snapshot {name} was taken")
        records[value] = snapshots[name]
    return strike.held_bench(cell, corner, strike_entry.node, strike_entry.polarity, site, str(netlist),
                             strike_entry.tau_rise_ps, load, records, step_ps, stored, strike_entry.held,
                             strike_entry.origin, turn, edge)


def grid_deck(cell, corner, strike_entry, folder, unseen_tau_fall_ps, snapshots):
    """One job: the critical charge of one node and polarity at every fall constant of its grid, each search
    started from the one before, then the playback strikes of the model at the last unseen fall constant."""
    first = bench(cell, corner, strike_entry, folder, snapshots)
    playback_at = max(unseen_tau_fall_ps)
    plan = plan_text(strike_entry, first, f", playback at {playback_at:g} ps within {TOLERANCE:.0%} or {TOLERANCE_FC:g} fC")
    start = start_fc(strike_entry.peak_ua, strike_entry.tau_rise_ps, strike_entry.tau_fall_ps[0])
    text = strike.Striker(first, plan, folder).first_strike(start, strike_entry.tau_fall_ps[0])
    measure = partial(measure_grid, bench=first, plan=plan, strike_entry=strike_entry, playback_at=playback_at)
    return pool.Deck(name=f"{cell.name}/{corner.name}/qcrit/{strike_entry.label}", text=text,
                     files=first.files(), measure=measure, measure_modules=QCRIT_MODULES,
                     points=len(strike_entry.tau_fall_ps))


def measure_grid(run_dir, deck, *, bench, plan, strike_entry, playback_at):
    striker = strike.Striker(bench, plan, run_dir)
    striker.first_text = deck.text
    try:
        points = []
        first = start_fc(strike_entry.peak_ua, strike_entry.tau_rise_ps, strike_entry.tau_fall_ps[0])
        for tau_fall in strike_entry.tau_fall_ps:
            point = search(striker, tau_fall, first)
            points.append(point)
            if point["status"] == "found":
                first = min(point["qcrit_fc"], CHARGE_LIMIT_FC)

        # play the model back where it was not fitted
        check = None
        if all(point["status"] == "found" for point in points):
            value = model_value(strike_entry.tau_fall_ps, [point["qcrit_fc"] for point in points], playback_at)
            check = playback(striker, playback_at, value)
    except IntegrityError as err:
        return {"integrity": str(err)}
    return {"stored_state": bench.stored, "terminal": bench.site.terminal, "output_load_ff": bench.load_ff,
            "points": points, "playback": check, "rises": rises(points) if check else False,
            "cpu_s": striker.cpu_s, "runs": striker.runs}


def timestep_deck(cell, corner, strike_entry, folder, snapshots):
    """One job: the critical charge at the grid's smallest fall constant with the step limits as set and halved,
    each from its own snapshot, each bisected to 0.1%."""
    full = bench(cell, corner, strike_entry, folder, snapshots)
    half = bench(cell, corner, strike_entry, folder, snapshots, step_ps=strike.STEP_PS / 2, stored=full.stored)
    tau_fall = strike_entry.tau_fall_ps[0]
    plan = plan_text(strike_entry, full, f", timestep check at {tau_fall:g} ps: every step limit as set and halved, "
                                     f"bisected to {FINE_WIDTH:.1%}, bound {TIMESTEP_BOUND:.0%} less "
                                     f"{TIMESTEP_MARGIN:.1%}")
    start = start_fc(strike_entry.peak_ua, strike_entry.tau_rise_ps, tau_fall)
    text = strike.Striker(full, plan, folder).first_strike(start, tau_fall)
    points = {}
    for step_bench in (full, half):
        name = strike.HeldState(cell, corner, step_bench.load_ff, step_bench.stored, step_bench.clock,
                                step_bench.step_ps, step_bench.held).name
        points[step_bench.step_ps] = snapshots[name].get("time_points")
    measure = partial(measure_timestep, benches=(full, half), plan=plan, strike_entry=strike_entry,
                      snapshot_points=tuple(sorted(points.items())))
    return pool.Deck(name=f"{cell.name}/{corner.name}/timestep/{strike_entry.label}",
                     text=text, files=full.files(), measure=measure, measure_modules=QCRIT_MODULES, points=2)


def timestep_verdict(full_fc, half_fc, full_points, half_points):
    """The move of the critical charge when the step limits are halved, and whether it passes with the margin.
    The points are the accepted time points of each run and of its pulse; a halved run that takes no more of either,
    or whose counts are missing, has tested nothing and fails."""
    move = abs(half_fc - full_fc) / full_fc
    counts = (full_points or {}, half_points or {})
    tested = all(isinstance(count.get(key), int) for count in counts for key in ("run", "pulse")) and all(
        counts[1][key] > counts[0][key] for key in ("run", "pulse"))
    return move, move + TIMESTEP_MARGIN < TIMESTEP_BOUND and tested


def measure_timestep(run_dir, deck, *, benches, plan, strike_entry, snapshot_points):
    tau_fall = strike_entry.tau_fall_ps[0]
    snapshot_points = dict(snapshot_points)
    found = {}
    cpu_s = runs = 0
    try:
        first = start_fc(strike_entry.peak_ua, strike_entry.tau_rise_ps, tau_fall)
        for step_bench in benches:
            striker = strike.Striker(step_bench, plan, run_dir)
            if step_bench is benches[0]:
                striker.first_text = deck.text
            point = search(striker, tau_fall, first, FINE_WIDTH, FINE_BISECT_LIMIT)
            # the accepted time points of the upsetting strike at the result
            points = None
            if point["status"] == "found":
                verdict = striker.run(strike.amplitude_of(point["qcrit_fc"] * 1e-15, step_bench.tau_rise_ps * 1e-12,
                                                          tau_fall * 1e-12), tau_fall)
                points = {"run": verdict.points, "pulse": verdict.pulse_points}
            found[step_bench.step_ps] = {**point, "time_points": points,
                                         "snapshot_points": snapshot_points[step_bench.step_ps]}
            cpu_s += striker.cpu_s
            runs += striker.runs
            if point["status"] == "found":
                first = point["qcrit_fc"]
    except IntegrityError as err:
        return {"integrity": str(err)}
    full, half = (found[step_bench.step_ps] for step_bench in benches)
    result = {"tau_fall_ps": tau_fall, "full": full, "half": half, "cpu_s": cpu_s, "runs": runs}
    if full["status"] != "found" or half["status"] != "found":
        return {**result, "move": None, "passed": False}
    move, passed = timestep_verdict(full["qcrit_fc"], half["qcrit_fc"], full["time_points"], half["time_points"])
    return {**result, "move": move, "passed": passed}


def group_states(cell, corner, group):
    """The held states that the checks of one written group start from, at the group's own load."""
    return held_states(cell, corner, [group["node"]], group_load(cell, group),
                       held=(tuple(map(tuple, group.get("held", ()))),))


def check_deck(cell, corner, group, folder, kind, snapshots, at=None):
    """One job of written-model checks on one group: playback at a fall constant, or the strikes of a rise claim,
    at the group's own load."""
    entry = _entry(group)
    first = bench(cell, corner, entry, folder, snapshots, group_load(cell, group), stored=group["stored_state"])
    qcrit = ", ".join(f"{q:.5g}" for q in group["qcrit_fc"])
    plan = plan_text(entry, first, f", {kind} of the written model ({qcrit} fC)" + (f" at {at:g} ps" if at else ""))
    # the job's first run is its first strike: above the model for playback, the first claim strike otherwise,
    # never above the charge limit, since the pool runs it before the striker's own guard
    if kind == "playback":
        value = model_value(group["tau_fall_ps"], group["qcrit_fc"], at)
        charge, tau_fall = min(value + tolerance_fc(value), CHARGE_LIMIT_FC), at
    else:
        k = claim_pair(group["tau_fall_ps"], group["qcrit_fc"])
        charge, tau_fall = min(group["qcrit_fc"][k], CHARGE_LIMIT_FC), group["tau_fall_ps"][k]
    striker_text = strike.Striker(first, plan, folder).first_strike(charge, tau_fall)
    measure = partial(measure_check, bench=first, plan=plan, group=_frozen(group), kind=kind, at=at)
    return pool.Deck(name=f"{cell.name}/{corner.name}/{kind}/{entry.label}", text=striker_text,
                     files=first.files(), measure=measure, measure_modules=QCRIT_MODULES, points=1)


def _entry(group):
    return Strike("", group["node"], group["polarity"], group["tau_rise_ps"], tuple(group["tau_fall_ps"]), 0.0,
                  tuple(map(tuple, group.get("held", ()))))


def _frozen(group):
    return tuple(sorted((key, tuple(value) if isinstance(value, list) else value) for key, value in group.items()))


def measure_check(run_dir, deck, *, bench, plan, group, kind, at):
    group = dict(group)
    striker = strike.Striker(bench, plan, run_dir)
    try:
        striker.first_text = deck.text
        if kind == "playback":
            result = playback(striker, at, model_value(group["tau_fall_ps"], group["qcrit_fc"], at))
        else:
            result = claim(striker, group["tau_fall_ps"], group["qcrit_fc"])
    except IntegrityError as err:
        return {"integrity": str(err)}
    return {**result, "cpu_s": striker.cpu_s, "runs": striker.runs}


def claim_pair(tau_fall_ps, charges_fc):
    """The neighbouring fall constants of a claim whose written charges rise least, the claim's weakest step."""
    steps = list(range(len(tau_fall_ps) - 1))
    return min(steps, key=lambda k: (charges_fc[k + 1] / charges_fc[k], k))


def claim(striker, tau_fall_ps, charges_fc):
    """The two strikes of a rise claim, at the pair of fall constants where it rises least: the charge written
    at the smaller must upset there and must not at the larger."""
    k = claim_pair(tau_fall_ps, charges_fc)
    smaller, larger, charge = tau_fall_ps[k], tau_fall_ps[k + 1], charges_fc[k]
    reasons = []
    if not striker.upsets(charge, smaller):
        reasons.append(f"{charge:.5g} fC does not upset at {smaller:g} ps")
    if striker.upsets(charge, larger):
        reasons.append(f"{charge:.5g} fC upsets at {larger:g} ps")
    return {"passed": not reasons, "reason": "; ".join(reasons), "pair_ps": [smaller, larger]}


def unseen_deck(cell, corner, group, folder, unseen_tau_fall_ps, snapshots):
    """One job: the critical charge by direct bisection at the unseen fall constants, against the written model,
    at the group's own load."""
    entry = _entry(group)
    first = bench(cell, corner, entry, folder, snapshots, group_load(cell, group), stored=group["stored_state"])
    qcrit = ", ".join(f"{q:.5g}" for q in group["qcrit_fc"])
    plan = plan_text(entry, first, f", unseen points {', '.join(f'{t:g}' for t in unseen_tau_fall_ps)} ps bisected to "
                               f"{FINE_WIDTH:.1%} against the written model ({qcrit} fC)")
    first_model = model_value(group["tau_fall_ps"], group["qcrit_fc"], unseen_tau_fall_ps[0])
    text = strike.Striker(first, plan, folder).first_strike(min(first_model, CHARGE_LIMIT_FC), unseen_tau_fall_ps[0])
    measure = partial(measure_unseen, bench=first, plan=plan, group=_frozen(group),
                      unseen=tuple(unseen_tau_fall_ps))
    return pool.Deck(name=f"{cell.name}/{corner.name}/unseen/{entry.label}", text=text,
                     files=first.files(), measure=measure, measure_modules=QCRIT_MODULES, points=len(unseen_tau_fall_ps))


def fine_points(run_dir, deck, bench, plan, falls):
    """The searches of one job at the finer width, each at a fall constant from the charge given with it, and the
    striker that ran them; the job's own deck is its first strike."""
    striker = strike.Striker(bench, plan, run_dir)
    striker.first_text = deck.text
    points = [search(striker, tau_fall, min(charge, CHARGE_LIMIT_FC), FINE_WIDTH, bisect_limit=FINE_BISECT_LIMIT)
              for tau_fall, charge in falls]
    return points, striker


def measure_unseen(run_dir, deck, *, bench, plan, group, unseen):
    group = dict(group)
    # the error is read to the finer width, so that errors below 1% do not all read as none
    models = [model_value(group["tau_fall_ps"], group["qcrit_fc"], tau_fall) for tau_fall in unseen]
    try:
        found, striker = fine_points(run_dir, deck, bench, plan, list(zip(unseen, models)))
    except IntegrityError as err:
        return {"integrity": str(err)}
    points = []
    for model, point in zip(models, found):
        error = None if point["qcrit_fc"] is None else (model - point["qcrit_fc"]) / point["qcrit_fc"]
        points.append({**point, "model_fc": model, "error": error,
                       "within": None if error is None else abs(model - point["qcrit_fc"]) <= tolerance_fc(point["qcrit_fc"])})
    return {"points": points, "cpu_s": striker.cpu_s, "runs": striker.runs}


def fine_deck(cell, corner, strike_entry, folder, snapshots, load_ff, starts, stored=None):
    """One job of a study: the critical charge of one node and polarity at one load, bisected to 0.1% at each fall
    constant of starts (fall constant to the charge its search starts from)."""
    first = bench(cell, corner, strike_entry, folder, snapshots, load_ff, stored=stored)
    falls = tuple(sorted(starts.items()))
    plan = plan_text(strike_entry, first, f", study points {', '.join(f'{t:g}' for t, _ in falls)} ps bisected to "
                                      f"{FINE_WIDTH:.1%}")
    tau_fall, charge = falls[0]
    text = strike.Striker(first, plan, folder).first_strike(min(charge, CHARGE_LIMIT_FC), tau_fall)
    measure = partial(measure_fine, bench=first, plan=plan, falls=falls)
    return pool.Deck(name=f"{cell.name}/{corner.name}/fine/{strike_entry.label}_"
                          f"load{load_ff:g}", text=text, files=first.files(), measure=measure,
                     measure_modules=QCRIT_MODULES, points=len(falls))


def measure_fine(run_dir, deck, *, bench, plan, falls):
    try:
        points, striker = fine_points(run_dir, deck, bench, plan, falls)
    except IntegrityError as err:
        return {"integrity": str(err)}
    return {"stored_state": bench.stored, "output_load_ff": bench.load_ff, "points": points,
            "cpu_s": striker.cpu_s, "runs": striker.runs}


def key(cell, corner, node, polarity, held=()):
    return qcrit_key(cell.name, corner.name, node, polarity, held)


def assemble(cell, corner, strikes, grid_results, timestep_results):
    """The groups that the unit writes, its misses by key, the integrity errors, and the record of its runs."""
    integrity = [r.values["integrity"] for r in grid_results + timestep_results if r.values and "integrity" in r.values]
    if integrity:
        return [], {}, integrity, {}
    misses = {}

    # the timestep check holds for the unit's every group
    step_problem = None
    record = {"timestep": None, "groups": {}}
    for result in timestep_results:
        if result.error:
            step_problem = f"the timestep check failed to run ({result.error.splitlines()[0]})"
            continue
        values = result.values
        record["timestep"] = {"name": result.name, "move": values["move"], "passed": values["passed"],
                              "tau_fall_ps": values["tau_fall_ps"],
                              "full_fc": values["full"]["qcrit_fc"], "half_fc": values["half"]["qcrit_fc"],
                              "full_points": values["full"]["time_points"], "half_points": values["half"]["time_points"],
                              "full_snapshot_points": values["full"]["snapshot_points"],
                              "half_snapshot_points": values["half"]["snapshot_points"]}
        if not values["passed"]:
            move = "no result" if values["move"] is None else f"{values['move']:.2%}"
            counts = [values[run]["time_points"] or {} for run in ("full", "half")]
            step_problem = (f"halving the step limits moved the critical charge of {result.name} by {move} "
                            f"(time points {counts[0].get('run')} and {counts[1].get('run')}, in the pulse "
                            f"{counts[0].get('pulse')} and {counts[1].get('pulse')}), not below "
                            f"{TIMESTEP_BOUND - TIMESTEP_MARGIN:.1%} with more points of both at the halved limits")
    if not timestep_results:
        step_problem = "no timestep check was run for the unit"

    groups = []
    for entry, result in zip(strikes, grid_results):
        name = key(cell, corner, entry.node, entry.polarity, entry.held)
        if result.error:
            misses[name] = f"{result.name}: {result.error.splitlines()[0]}"
            continue
        values = result.values
        failed = [f"{p['tau_fall_ps']:g} ps {p['status']} ({p['reason']})" for p in values["points"]
                  if p["status"] != "found"]
        check = values["playback"]
        record["groups"][entry.label] = {"runs": values["runs"], "cpu_s": round(values["cpu_s"], 1),
                                                               "playback": check}
        if failed:
            misses[name] = "left out: " + "; ".join(failed)
        elif not check["passed"]:
            misses[name] = (f"left out: playback at {check['tau_fall_ps']:g} ps of the model value "
                            f"{check['model_fc']:.4g} fC fails: {check['reason']}")
        elif step_problem:
            misses[name] = f"left out: {step_problem}"
        else:
            groups.append({"node": entry.node, "polarity": entry.polarity, "held": entry.held,
                           "stored_state": values["stored_state"],
                           "tau_rise_ps": entry.tau_rise_ps, "output_load_ff": values["output_load_ff"], "tau_fall_ps": list(entry.tau_fall_ps),
                           "qcrit_fc": [p["qcrit_fc"] for p in values["points"]], "rises": values["rises"]})
    return groups, misses, [], record

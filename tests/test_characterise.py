import math
from pathlib import Path

import pytest

from ilka import characterise as ch
from ilka import liberty
from ilka import spice
from ilka.library import CELLS, Cell

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
EXTRACTED = ROOT / "build" / "extracted"

CORNER = ch.Corner("tt_test", "tt", 1.8, 25)
LOW = 0.1 * CORNER.vdd
HIGH = 0.9 * CORNER.vdd


def ideal(name):
    return Cell(name, "(A0)&CLK", ("A0",), "ck", "central", ())


def simulate(tmp_path, case, runs, cell=None, models=CASES / "no_models.lib", **levels):
    netlist = tmp_path / "netlist.spice"
    lines = [f".param {name}={value:.6g}" for name, value in levels.items()]
    lines.append(f'.include "{CASES / case}"')
    netlist.write_text("\n".join(lines) + "\n")
    cell = cell or ideal(Path(case).stem)
    deck = tmp_path / "deck.spice"
    deck.write_text(ch.deck_text(cell, CORNER, runs, netlist, models))
    return spice.results(spice.run(deck), ch.expected(runs))


# pass criteria of the bisections, just either side of each level

@pytest.mark.parametrize("kind, xlevel, works", [
    ("setup", LOW - 0.002, 1), ("setup", LOW + 0.002, 0),
    ("hold", HIGH + 0.002, 1), ("hold", HIGH - 0.002, 0),
    ("window", HIGH + 0.002, 1), ("window", HIGH - 0.002, 0),
    ("pulse_high", HIGH + 0.002, 1), ("pulse_high", HIGH - 0.002, 0),
])
def test_constraint_levels(tmp_path, kind, xlevel, works):
    run = ch.Run("r0", kind, pin="A0" if kind in ch.CONSTRAINTS else "CLK", state=() if kind in ch.CONSTRAINTS else ("A0",))
    values = simulate(tmp_path, "level_cell.spice", [run], xlevel=xlevel, dynlevel=0)
    assert values["r0", "pass_hi"] == works
    assert values["r0", "pass_lo"] == works


@pytest.mark.parametrize("xlevel, dynlevel, works", [
    (LOW - 0.002, HIGH + 0.002, 1),
    (LOW + 0.002, HIGH + 0.002, 0),
    (LOW - 0.002, HIGH - 0.002, 0),
])
def test_precharge_time_levels(tmp_path, xlevel, dynlevel, works):
    run = ch.Run("r0", "pulse_low", state=("A0",))
    values = simulate(tmp_path, "level_cell.spice", [run], xlevel=xlevel, dynlevel=dynlevel)
    assert values["r0", "pass_hi"] == works


def test_output_just_past_the_upper_slew_level_is_measured(tmp_path):
    run = ch.Run("r0", "evaluate", state=("A0",))
    values = simulate(tmp_path, "rising_cell.spice", [run], xlevel=0.802 * CORNER.vdd)
    assert values["r0", "slew"] > 0


def test_output_short_of_the_upper_slew_level_stops_the_run(tmp_path):
    run = ch.Run("r0", "evaluate", state=("A0",))
    with pytest.raises(spice.SimulationError, match="failed"):
        simulate(tmp_path, "rising_cell.spice", [run], xlevel=0.798 * CORNER.vdd)


# second calculations

def ramp_rc_delay(tau, ramp):
    """50% delay of an RC low-pass driven by a straight ramp, from the closed form."""
    def output(t):
        if t <= ramp:
            return (t - tau * (1 - math.exp(-t / tau))) / ramp
        return 1 - tau / ramp * (math.exp(-(t - ramp) / tau) - math.exp(-t / tau))
    low, high = 0.0, 20 * tau + ramp
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if output(middle) < 0.5 else (low, middle)
    return low - ramp / 2


def test_delay_of_an_ideal_rc(tmp_path):
    run = ch.Run("r0", "evaluate", clock_slew=0.01, load=0.005)
    values = simulate(tmp_path, "rc_cell.spice", [run])
    tau = 20e3 * 5e-15
    assert values["r0", "delay"] == pytest.approx(0.69 * tau, rel=0.03)
    assert values["r0", "delay"] == pytest.approx(ramp_rc_delay(tau, ch.ramp(0.01)), rel=0.01)

    # a 10%-90% rise of 2.2 tau is 1.39 tau between 20% and 80%
    assert values["r0", "slew"] == pytest.approx(math.log(4) * tau, rel=0.03)


def test_energy_of_a_capacitor_charged_from_the_supply(tmp_path):
    run = ch.Run("r0", "evaluate", clock_slew=0.04, load=0.002)
    values = simulate(tmp_path, "switch_cell.spice", [run])
    results = ch.Results(ideal("switch_cell"), CORNER)
    results.add([run], values)
    energy = results.points["evaluate", "CLK", (), run.grid]["energy"]

    # the load's C V2 is taken off, so what is left is the inner 3 fF
    assert energy == pytest.approx(3e-15 * CORNER.vdd ** 2 / ch.PF, rel=0.02)


def extracted_deck(cell, corner):
    netlist = EXTRACTED / f"{cell.name}.spice"
    assert netlist.is_file(), f"{netlist} is missing; run signoff extract signoff/ilka.toml"
    return ch.Deck(cell, corner, netlist, spice.models())


def run_extracted(deck, runs, path):
    text = deck.header()
    for run in runs:
        text += ch.run_lines(deck, run, {})
    path.write_text("\n".join(text + [".endc", ".end", ""]))
    return spice.results(spice.run(path), ch.expected(runs))


def test_bisection_against_a_direct_sweep(tmp_path):
    cell = CELLS["ilka_dor8_ck_1"]
    deck = extracted_deck(cell, ch.corners()[0])
    runs = [ch.Run("r0", "setup", pin="A0", clock_slew=0.04, input_slew=0.04, grid=(0, 0)),
            ch.Run("r1", "pulse_high", state=("A0",), clock_slew=0.04, input_slew=0.04, grid=(0,))]
    deck_path = tmp_path / "sweep.spice"
    bisected = run_extracted(deck, runs, deck_path)

    # the sweep, 2 ps apart over the last bisection step and beyond
    text = deck.header()
    expected = []
    sweeps = {}
    for run in runs:
        lo, hi = ch.bracket(run)
        step = (hi - lo) / 2 ** ch.BISECTION_STEPS
        found = bisected[run.id, "hi"]
        values = [found - step - 4e-12 + index * 2e-12 for index in range(int(step / 2e-12) + 5)]
        for index, value in enumerate(values):
            name = f"at{index}"
            text += ch.fixed_trial(deck, run, run.kind, f"{value:.6g}", name)
            expected.append((run.id, name))
        sweeps[run.id] = values
    deck_path.write_text("\n".join(text + [".endc", ".end", ""]))
    swept = spice.results(spice.run(deck_path), expected)

    for run in runs:
        lo, hi = ch.bracket(run)
        step = (hi - lo) / 2 ** ch.BISECTION_STEPS
        works = [value for index, value in enumerate(sweeps[run.id]) if swept[run.id, f"at{index}"] == 1]
        fails = [value for index, value in enumerate(sweeps[run.id]) if swept[run.id, f"at{index}"] == 0]
        assert works and fails, f"{run.kind}: the sweep does not cross the boundary"
        boundary = min(works)
        assert max(fails) < boundary, f"{run.kind}: the cell works below a value at which it fails"
        assert bisected[run.id, "hi"] - step - 2e-12 <= boundary <= bisected[run.id, "hi"] + 1e-15


def test_clock_arc_is_the_slowest_single_path(tmp_path):
    """Stands in for signoff's arcs item of ilka_dor8_ck_1 at ff_n40C_1v95, 40 ps and 18 fF, where
    signoff takes two high inputs as the slowest side state."""
    cell = CELLS["ilka_dor8_ck_1"]
    corner = next(corner for corner in ch.corners() if corner.name == "ff_n40C_1v95")
    i, j = ch.SLEWS.index(0.04), ch.LOADS.index(0.018)
    states = {"A0": ("A0",), "A7": ("A7",), "A4 and A7": ("A4", "A7")}
    runs = [ch.Run(f"r{index}", "evaluate", pin="CLK", state=state, clock_slew=0.04, load=0.018, grid=(i, j))
            for index, state in enumerate(states.values())]
    found = run_extracted(extracted_deck(cell, corner), runs, tmp_path / "arc.spice")
    delays = {name: found[run.id, "delay"] / ch.NS for name, run in zip(states, runs)}

    library = liberty.read(ROOT / "lib" / f"ilka__{corner.name}.lib")
    rising = liberty.arc(library.one("cell", cell.name).one("pin", "X"), "CLK", "rising_edge", cell.name)
    table = liberty.numbers(rising.one("cell_rise"), "cell_rise")[i][j]

    assert delays["A0"] > delays["A4 and A7"] and delays["A7"] > delays["A4 and A7"]
    assert ch.agrees(table, max(delays["A0"], delays["A7"]))


@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95"])
def test_ao21_clock_arc_covers_b1_with_a1_high(tmp_path, corner_name):
    """With B1 and A1 high, A1 joins the series node to dyn, and the table must cover that state."""
    cell = CELLS["ilka_dao21_dk_1"]
    corner = next(corner for corner in ch.corners() if corner.name == corner_name)
    i, j = ch.SLEWS.index(1.5), ch.LOADS.index(0.002)
    states = ch.one_path_states(cell)
    assert ("A1", "B1") in states
    runs = [ch.Run(f"r{number}", "evaluate", state=state, clock_slew=1.5, load=0.002, grid=(i, j))
            for number, state in enumerate(states)]
    found = run_extracted(extracted_deck(cell, corner), runs, tmp_path / "arc.spice")
    simulated = {run.state: {"delay": found[run.id, "delay"] / ch.NS, "slew": found[run.id, "slew"] / ch.NS}
                 for run in runs}

    library = liberty.read(ROOT / "lib" / f"ilka__{corner.name}.lib")
    rising = liberty.arc(library.one("cell", cell.name).one("pin", "X"), "CLK", "rising_edge", cell.name)
    table = {"delay": liberty.numbers(rising.one("cell_rise"), "cell_rise")[i][j],
             "slew": liberty.numbers(rising.one("rise_transition"), "rise_transition")[i][j]}

    slowest = ch.worst(list(simulated.values()))
    with_a1 = simulated["A1", "B1"]
    assert ch.agrees(table["delay"], slowest["delay"]) and ch.agrees(table["slew"], slowest["slew"]), \
        f"table {table}, slowest single-path state {slowest}"
    for figure in ("delay", "slew"):
        assert with_a1[figure] <= table[figure] or ch.agrees(with_a1[figure], table[figure]), \
            f"B1 with A1 high {with_a1}, table {table}"


# logic of the cell table

def test_groups_and_paths():
    or8 = CELLS["ilka_dor8_dk_1"]
    ao21 = CELLS["ilka_dao21_dk_1"]
    assert ch.groups(or8) == [("A0", "A1", "A2", "A3"), ("A4", "A5", "A6", "A7")]
    assert ch.paths(ao21) == [("B1",), ("A1", "A2")]
    assert ch.groups(ao21) == [("B1",), ("A1",), ("A2",)]
    assert ch.side_states(ao21, "B1") == [(), ("A1",), ("A2",)]
    assert ch.side_states(ao21, "A1") == [("A2",)]
    assert ch.side_states(or8, "A5") == [()]


def test_single_path_states_take_the_side_inputs():
    or8 = CELLS["ilka_dor8_dk_1"]
    ao21 = CELLS["ilka_dao21_dk_1"]
    assert ch.one_path_states(or8) == [(pin,) for pin in or8.inputs]
    assert ch.one_path_states(ao21) == [("B1",), ("A1", "A2"), ("A1", "B1"), ("A2", "B1")]
    assert ch.clock_table_states(or8) == [("A0",), ("A4",)]
    assert ch.clock_table_states(ao21) == ch.one_path_states(ao21)


def test_constraints_and_pulse_widths_are_planned_at_both_ends_of_the_load_range():
    plan = ch.first_plan(CELLS["ilka_dao21_dk_1"])
    bisections = [run for run in plan.runs if run.kind in ch.BRACKETS]
    assert {run.load for run in bisections} == set(ch.CONSTRAINT_LOADS)
    assert ch.CONSTRAINT_LOADS == (min(ch.LOADS), ch.MAX_CAPACITANCE)
    pulses = {run.state for run in bisections if run.kind in ch.PULSES}
    assert pulses == set(ch.one_path_states(CELLS["ilka_dao21_dk_1"]))
    checks = [run for run in ch.first_plan(CELLS["ilka_dor8_ck_1"]).runs if run.kind == "check"]
    assert {run.load for run in checks} == set(ch.CONSTRAINT_LOADS)

    # each follower at every constraint point of its leader
    points = len(ch.CONSTRAINTS) * len(ch.CONSTRAINT_SLEWS) ** 2 * len(ch.CONSTRAINT_LOADS)
    assert len([run for run in checks if run.pin == "A5"]) == points


def test_a_trial_runs_at_its_own_load():
    deck = ch.Deck(CELLS["ilka_dor8_ck_1"], CORNER, "netlist.spice", "models.lib")
    for load in ch.CONSTRAINT_LOADS:
        run = ch.Run("r0", "hold", pin="A0", load=load)
        assert f"alter cload = {load * ch.PF:.6g}" in ch.fixed_trial(deck, run, "hold", "1e-10", "ok")


# picks of the worst

@pytest.mark.parametrize("order", [(0.2, 0.3), (0.3, 0.2)])
def test_worst_takes_the_greatest_delay_in_either_order(order):
    candidates = [{"delay": value, "slew": value / 2} for value in order]
    assert ch.worst(candidates)["delay"] == 0.3
    assert ch.worst(candidates)["slew"] == 0.15


def test_worst_of_nothing_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.worst([])


@pytest.mark.parametrize("order", [(0.05, 0.08), (0.08, 0.05)])
def test_constraint_takes_the_greatest_over_side_states(order):
    results = ch.Results(CELLS["ilka_dao21_dk_1"], CORNER)
    for state, value in zip(((), ("A1",)), order):
        for i in range(2):
            for j in range(2):
                results.bisections["setup", "B1", state, (i, j)] = value
    assert results.constraint("setup", "B1", [(), ("A1",)]) == [[0.08, 0.08], [0.08, 0.08]]


@pytest.mark.parametrize("order", [(0.05, 0.08), (0.08, 0.05)])
def test_a_bisection_keeps_the_greater_load_value_in_either_order(order):
    results = ch.Results(CELLS["ilka_dor8_ck_1"], CORNER)
    for number, (load, value) in enumerate(zip(ch.CONSTRAINT_LOADS, order)):
        run = ch.Run(f"r{number}", "hold", pin="A0", load=load, grid=(0, 0))
        results.add([run], {(run.id, "lo"): 0.0, (run.id, "hi"): value * ch.NS,
                            (run.id, "pass_hi"): 1.0, (run.id, "pass_lo"): 0.0})
    key = ("hold", "A0", (), (0, 0))
    assert results.bisections[key] == pytest.approx(0.08)
    assert results.loads_taken("hold") == [ch.CONSTRAINT_LOADS[order.index(0.08)]]


def test_a_tie_names_no_load():
    results = ch.Results(CELLS["ilka_dor8_ck_1"], CORNER)
    for number, load in enumerate(ch.CONSTRAINT_LOADS):
        run = ch.Run(f"r{number}", "pulse_low", state=("A0",), load=load, grid=(0,))
        results.add([run], {(run.id, "lo"): 0.0, (run.id, "hi"): 0.3 * ch.NS,
                            (run.id, "pass_hi"): 1.0, (run.id, "pass_lo"): 0.0})
    assert results.loads_taken("pulse_low") == []


@pytest.mark.parametrize("outcomes", [((1, 0), (0, 0)), ((0, 0), (1, 0)), ((1, 0), (1, 1)), ((1, 1), (1, 0))])
def test_a_follower_shares_only_when_every_load_agrees(outcomes):
    results = ch.Results(CELLS["ilka_dor8_ck_1"], CORNER)
    for number, (load, (works, short)) in enumerate(zip(ch.CONSTRAINT_LOADS, outcomes)):
        run = ch.Run(f"r{number}", "check", pin="A1", load=load, grid=("check", "setup"))
        results.add([run], {(run.id, "pass_hi"): float(works), (run.id, "pass_lo"): float(short)})
    assert results.checks["setup", "A1", ()] != (True, False)


@pytest.mark.parametrize("order", [(0.3, 0.4), (0.4, 0.3)])
def test_pulse_width_takes_the_greatest_over_states_in_either_order(order):
    results = ch.Results(CELLS["ilka_dao21_dk_1"], CORNER)
    for state, value in zip((("B1",), ("A1", "A2")), order):
        for i in range(len(ch.CONSTRAINT_SLEWS)):
            results.bisections["pulse_high", "CLK", state, (i,)] = value
    assert results.pulse("pulse_high") == [0.4, 0.4]


def test_pulse_width_missing_at_one_slew_fails():
    results = ch.Results(CELLS["ilka_dao21_dk_1"], CORNER)
    results.bisections["pulse_low", "CLK", ("B1",), (0,)] = 0.3
    with pytest.raises(ch.CharacterisationError, match="no pulse_low"):
        results.pulse("pulse_low")


# sharing of tables

def filled(cell, follower_delays):
    results = ch.Results(cell, CORNER)
    for i in range(len(ch.SLEWS)):
        for j in range(len(ch.LOADS)):
            results.points["late", "A0", (), (i, j)] = {"delay": 0.2, "slew": 0.1, "energy": 0.01}
    for (i, j), delay in follower_delays.items():
        results.points["late", "A1", (), (i, j)] = {"delay": delay, "slew": 0.1, "energy": 0.01}
    return results


def test_followers_within_five_percent_share():
    cell = CELLS["ilka_dor8_ck_1"]
    results = filled(cell, {point: 0.209 for point in ch.GRID_CORNERS})
    assert ch.follower_agrees(results, "late", "A1", "A0", [()], [()])


@pytest.mark.parametrize("corner", ch.GRID_CORNERS)
def test_follower_off_at_one_grid_corner_gets_its_own_table(corner):
    cell = CELLS["ilka_dor8_ck_1"]
    delays = {point: 0.2 for point in ch.GRID_CORNERS}
    delays[corner] = 0.211
    results = filled(cell, delays)
    assert not ch.follower_agrees(results, "late", "A1", "A0", [()], [()])


def test_two_picoseconds_suffice_for_short_delays():
    cell = CELLS["ilka_dor8_ck_1"]
    results = filled(cell, {point: 0.2 for point in ch.GRID_CORNERS})
    for key in list(results.points):
        if key[1] == "A0":
            results.points[key] = {"delay": 0.02, "slew": 0.1, "energy": 0.0}
    for point in ch.GRID_CORNERS:
        results.points["late", "A1", (), point] = {"delay": 0.0219, "slew": 0.1, "energy": 0.0}
    assert ch.follower_agrees(results, "late", "A1", "A0", [()], [()])
    results.points["late", "A1", (), ch.GRID_CORNERS[2]]["delay"] = 0.0221
    assert not ch.follower_agrees(results, "late", "A1", "A0", [()], [()])


# ngspice output

def test_missing_value_fails():
    text = "ILKA r0 delay 1.2e-10\n"
    with pytest.raises(spice.SimulationError, match="no value for r0 slew"):
        spice.results(text, [("r0", "delay"), ("r0", "slew")])


@pytest.mark.parametrize("line", ["ILKA r0 delay ", "ILKA r0 delay 1.2e-1x0", "ILKA r0 delay nan"])
def test_garbled_value_fails(line):
    with pytest.raises(spice.SimulationError, match="no number"):
        spice.results(line + "\n", [("r0", "delay")])


def test_repeated_value_fails():
    with pytest.raises(spice.SimulationError, match="twice"):
        spice.results("ILKA r0 delay 1e-10\nILKA r0 delay 2e-10\n", [("r0", "delay")])


def test_error_lines_are_found():
    text = "No. of Data Rows : 10\nError: measure  r3_d  trig(TRIG) : out of interval\n meas tran r3_d failed!\n"
    assert len(spice.failures(text)) == 2
    assert spice.failures("No. of Data Rows : 10\nr3_d = 1e-10\n") == []


def test_ngspice_error_stops_the_run(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text("broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nmeas tran x find v(a) at=1n\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck)


def test_unknown_corner_file_fails(tmp_path):
    with pytest.raises(ch.CharacterisationError):
        ch.corners(tmp_path / "missing.toml")
    (tmp_path / "empty.toml").write_text('kind = "cells"\n')
    with pytest.raises(ch.CharacterisationError, match="no \\[\\[corner\\]\\]"):
        ch.corners(tmp_path / "empty.toml")


def alike(cell):
    """A first plan whose runs all give the same figures, and whose spot checks all share."""
    first = ch.first_plan(cell)
    results = ch.Results(cell, CORNER)
    for run in first.runs:
        if run.kind in ("evaluate", "precharge", "late"):
            results.points[run.kind, run.pin, run.state, run.grid] = {"delay": 0.2, "slew": 0.1, "energy": 0.01}
        elif run.kind == "check":
            results.checks[run.grid[1], run.pin, run.state] = (True, False)
    return first, results


def test_second_plan_gives_a_disagreeing_follower_its_own_table():
    cell = CELLS["ilka_dor8_ck_1"]
    first, results = alike(cell)
    results.points["late", "A2", (), ch.GRID_CORNERS[3]]["delay"] = 0.22

    second, own = ch.second_plan(cell, results, first)
    assert {run.pin for run in second.runs} == {"A2"}
    assert len([run for run in second.runs if run.kind == "late"]) == len(ch.SLEWS) * len(ch.LOADS)
    assert own["A2"] == {"late": True, "constraints": False}
    assert not any(flags["late"] or flags["constraints"] for pin, flags in own.items() if pin != "A2")


def test_second_plan_gives_a_follower_that_fails_the_shared_setup_its_own_constraints():
    cell = CELLS["ilka_dor8_ck_1"]
    first, results = alike(cell)

    # A5 also works short of the leader's lower end by the tolerance, so sharing would overstate its setup
    results.checks["setup", "A5", ()] = (True, True)
    second, own = ch.second_plan(cell, results, first)
    assert {run.pin for run in second.runs} == {"A5"}
    assert {run.kind for run in second.runs} == set(ch.CONSTRAINTS)
    assert own["A5"] == {"late": False, "constraints": True}

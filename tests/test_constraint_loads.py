import concurrent.futures
import os
from pathlib import Path

import pytest

from ilka import characterise as ch
from ilka import liberty, spice
from ilka.library import CELLS, DRAWN

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

# the proof load of the requirements, pF
PROOF_LOAD = 0.005

CONSTRAINT_KINDS = {
    "setup_rising": ("setup", "fall_constraint"),
    "hold_rising": ("hold", "fall_constraint"),
    "setup_falling": ("window", "rise_constraint"),
}
PULSE_KINDS = {"rise_constraint": "pulse_high", "fall_constraint": "pulse_low"}


def index(table, number):
    found = table.complex.get(f"index_{number}")
    if not found:
        raise liberty.LibertyError(f"{table.kind} has no index_{number}")
    return [float(value) for value in found[0][0].split(",")]


def allowed_loads(cell_group):
    """Least table load, the proof load and max_capacitance of X, in pF."""
    output = cell_group.one("pin", "X")
    least = index(liberty.arc(output, "CLK", "rising_edge", cell_group.name).one("cell_rise"), 2)[0]
    if "max_capacitance" not in output.attributes:
        raise liberty.LibertyError(f"{cell_group.name}: X has no max_capacitance")
    return (least, PROOF_LOAD, float(output.attributes["max_capacitance"]))


def trials(cell, library):
    """Every setup, hold, window and pulse-width value of a cell's Liberty, as a run and its value (s)
    at each allowed load, under every side state of the input or every single-path state for CLK."""
    group = library.one("cell", cell.name)
    loads = allowed_loads(group)
    found = []

    def add(kind, value, **settings):
        for load in loads:
            found.append((ch.Run(f"t{len(found)}", kind, load=load, **settings), value * ch.NS))

    for pin in cell.inputs:
        for timing_type, (kind, edge) in CONSTRAINT_KINDS.items():
            table = liberty.arc(group.one("pin", pin), "CLK", timing_type, cell.name).one(edge)
            rows = liberty.numbers(table, edge)
            for i, clock in enumerate(index(table, 1)):
                for j, data in enumerate(index(table, 2)):
                    for state in ch.side_states(cell, pin):
                        add(kind, rows[i][j], pin=pin, state=state, clock_slew=clock, input_slew=data)

    pulses = liberty.arc(group.one("pin", "CLK"), "CLK", "min_pulse_width", cell.name)
    for edge, kind in PULSE_KINDS.items():
        table = pulses.one(edge)
        row = liberty.numbers(table, edge)[0]
        for i, clock in enumerate(index(table, 1)):
            for state in ch.one_path_states(cell):
                add(kind, row[i], state=state, clock_slew=clock, input_slew=clock)
    return found


def describe(run, value):
    state = " ".join(run.state) or "nothing"
    return (f"{run.kind} {run.pin} ({state} high) at {value / ch.PS:.1f} ps, CLK {run.clock_slew} ns, "
            f"input {run.input_slew} ns, {run.load * 1000:g} fF")


def try_values(name, corner, position, folder):
    """The trials of one cell at one corner and one of its allowed loads that fail, in one ngspice process."""
    cell = CELLS[name]
    netlist = EXTRACTED / f"{name}.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing; run signoff extract signoff/ilka.toml")
    library = liberty.read(ROOT / "lib" / f"ilka__{corner.name}.lib")
    load = allowed_loads(library.one("cell", name))[position]
    found = [(run, value) for run, value in trials(cell, library) if run.load == load]
    deck = ch.Deck(cell, corner, netlist, spice.models())
    text = deck.header()
    for run, value in found:
        text += ch.fixed_trial(deck, run, run.kind, f"{value:.6g}", "ok")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}_{corner.name}_{position}.spice"
    path.write_text("\n".join(text + [".endc", ".end", ""]))
    values = spice.results(spice.run(path), [(run.id, "ok") for run, _ in found], source=str(path))
    return len(found), [describe(run, value) for run, value in found if values[run.id, "ok"] != 1]


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("constraint_loads")
    corners = [corner for corner in ch.corners() if corner.name in CORNERS]
    jobs = [(name, corner, position) for corner in corners for name in DRAWN for position in range(3)]
    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(name, corner.name, position): pool.submit(try_values, name, corner, position, folder)
                   for name, corner, position in jobs}
    return futures


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", DRAWN)
def test_every_constraint_holds_over_the_allowed_loads(outcomes, name, corner):
    count, failed = 0, []
    for position in range(3):
        part, missed = outcomes[name, corner, position].result()
        count += part
        failed += missed
    assert count > 0
    assert not failed, f"{len(failed)} of {count} trials fail:\n" + "\n".join(failed)


# the test's own reading of the Liberty

def test_a_missing_max_capacitance_fails(tmp_path):
    text = (ROOT / "lib" / "ilka__tt_025C_1v80.lib").read_text()
    changed = tmp_path / "changed.lib"
    changed.write_text("\n".join(line for line in text.splitlines() if "max_capacitance" not in line))
    group = liberty.read(changed).one("cell", "ilka_dor8_ck_1")
    with pytest.raises(liberty.LibertyError, match="max_capacitance"):
        allowed_loads(group)


def test_an_unknown_constraint_arc_fails(tmp_path):
    text = (ROOT / "lib" / "ilka__tt_025C_1v80.lib").read_text()
    changed = tmp_path / "changed.lib"
    changed.write_text(text.replace('timing_type : "hold_rising";', 'timing_type : "hold_gone";', 1))
    library = liberty.read(changed)
    with pytest.raises(liberty.LibertyError, match="hold_rising"):
        trials(CELLS[DRAWN[0]], library)


def test_trials_cover_every_pin_state_and_load():
    library = liberty.read(ROOT / "lib" / "ilka__tt_025C_1v80.lib")
    cell = CELLS["ilka_dao21_dk_1"]
    found = trials(cell, library)
    loads = allowed_loads(library.one("cell", cell.name))
    assert loads[0] < PROOF_LOAD < loads[2]

    # A1 and A2 one side state each, B1 three; four entries, three kinds; four single-path states
    # for each of two CLK slews and two pulse kinds; three loads each
    assert len(found) == (1 + 1 + 3) * 4 * 3 * 3 + 4 * 2 * 2 * 3
    assert {run.load for run, _ in found} == set(loads)

import importlib.util
import re
from pathlib import Path

import pytest

from ilka import spice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
PS = 1e-12

specification = importlib.util.spec_from_file_location("shuttle_chain", ROOT / "runs" / "shuttle" / "chain.py")
chain = importlib.util.module_from_spec(specification)
specification.loader.exec_module(chain)

# a CLK-to-X delay of the OR8 cell driving the next stage's CLK pin at tt_025C_1v80, narrower than a factor of two
STAGE_DELAY = (160 * PS, 310 * PS)


def present(*cells):
    for cell in cells:
        path = EXTRACTED / f"{cell}.spice"
        assert path.is_file(), f"{path.relative_to(ROOT)} is missing; run signoff extract signoff/ilka.toml"


# half-width copy of the output pull-up

PULLUP = "X1 X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2184 pd=2.2 as=0.2184 ps=2.2 w=0.84 l=0.15"
KEEPER = "X2 kmid X dyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.11 as=0.21 ps=1.34 w=0.84 l=0.15"


def standin(*devices):
    return "\n".join([f".subckt {chain.CELL} A0 CLK VGND VNB VPB VPWR X", *devices, f".ends {chain.CELL}", ""])


def test_slowed_copy_halves_every_output_pullup_finger_only():
    text = chain.slowed(standin(PULLUP, KEEPER, PULLUP.replace("X1 ", "X3 ")))
    assert f".subckt {chain.SLOW} " in text and f".ends {chain.SLOW}" in text
    for name in ("X1 ", "X3 "):
        pullup = next(line for line in text.splitlines() if line.startswith(name))
        sizes = dict(re.findall(r"(\w+)=(\S+)", pullup))
        assert {key: float(value) for key, value in sizes.items()} == pytest.approx(
            {"ad": 0.1092, "pd": 1.36, "as": 0.1092, "ps": 1.36, "w": 0.42, "l": 0.15})
    assert KEEPER in text


def test_slowed_copy_needs_an_output_pullup():
    with pytest.raises(spice.SimulationError, match="no output pull-up"):
        chain.slowed(standin(KEEPER))


# clock-edge chain at tt

@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    present(chain.CELL)
    deck, expected = chain.chain_deck(tmp_path_factory.mktemp("chain"), chain.corner("tt_025C_1v80"))
    return chain.simulate(deck, expected)


def test_chain_pulse_is_the_sum_of_the_stage_delays(edges):
    for stage in range(2, chain.STAGES + 1):
        assert STAGE_DELAY[0] < edges["chain", f"delay{stage}"] < STAGE_DELAY[1], stage
    pulse, total = edges["chain", "pulse"], edges["chain", "sum"]
    assert pulse == pytest.approx(total, rel=0.04)

    # what is left is the difference of the xor's two arcs
    arcs = edges["chain", "xor_arrival"] - edges["chain", "xor_launch"]
    assert pulse == pytest.approx(total + arcs, abs=1 * PS)


def change(edges, figure):
    return edges["slowed", figure] - edges["chain", figure]


def test_slowed_stage_is_50_to_200_ps_slower(edges):
    assert 50 * PS < change(edges, f"delay{chain.SLOWED}") < 200 * PS


def test_slowed_stage_hardly_moves_the_falling_edges(edges):
    # the output pfet only pulls X up, so the falling edges hardly move
    assert abs(change(edges, "precharge")) < change(edges, f"delay{chain.SLOWED}") / 4


def test_chain_with_a_slow_stage_gives_a_longer_pulse(edges):
    # stage 8 of the second chain carries a half-width output pfet on purpose
    slowed = change(edges, f"delay{chain.SLOWED}")
    following = change(edges, f"delay{chain.SLOWED + 1}")
    assert slowed > 0
    assert 0 <= following < slowed / 2

    # the slower edge of stage 8 also delays stage 9, through its own clock input
    assert change(edges, "pulse") == pytest.approx(slowed + following, abs=3 * PS)
    for stage in set(range(1, chain.STAGES + 1)) - {chain.SLOWED, chain.SLOWED + 1}:
        assert abs(change(edges, f"delay{stage}")) < 1 * PS, stage



# two-cell slice of the array at ff_100C_1v95

@pytest.fixture(scope="module")
def array(tmp_path_factory):
    present(*chain.SLICE_CELLS)
    where = chain.corner("ff_100C_1v95")
    deck, expected = chain.slice_deck(tmp_path_factory.mktemp("slice"), where)
    values = chain.simulate(deck, expected)
    return {key: value / where.vdd for key, value in values.items() if key[1] != "delay"}, values


def test_selected_cell_holds_through_the_long_evaluation(array):
    levels, _ = array
    assert levels["hold", "x_peak"] < 0.1
    assert levels["hold", "x_end"] < 0.1
    assert levels["hold", "out_peak"] < 0.1


def test_selected_cell_evaluates_to_the_output(array):
    levels, values = array
    assert levels["select", "x_low"] > 0.9
    assert levels["select", "out_low"] > 0.9
    assert 150 * PS < values["select", "delay"] < 600 * PS


def test_other_address_gates_the_first_cell_off(array):
    levels, _ = array
    assert levels["other", "clock_peak"] < 0.1
    assert levels["other", "x_peak"] < 0.1
    assert levels["other", "other_low"] > 0.9
    assert levels["other", "out_low"] > 0.9

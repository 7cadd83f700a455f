import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).with_name("cases")

CELLS = ("ilka_dor8_ck_1", "ilka_dor8_dk_1", "ilka_dao21_dk_1")
DUAL = CELLS[1:]
VDD = 1.8
EVALUATION = 3e-9

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
MEASURE = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+)\s.*failed!$)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# harness

def may_fail(bench):
    config = tomllib.loads((ROOT / "signoff" / "ilka.toml").read_text())
    for entry in config.get("bench", []):
        if entry["name"] == bench:
            return {name.lower() for name in entry.get("may_fail", [])}
    raise BenchError(f"signoff/ilka.toml has no bench {bench}")


def failures(text, allowed=()):
    """Error lines and failed measures. A measure that the bench lists may miss its crossing, but not its vector."""
    found = []
    for line in text.splitlines():
        if not (line.strip().lower().startswith("error") or line.rstrip().endswith("failed!")):
            continue
        match = MEASURE.match(line)
        if match and (match[1] or match[2]).lower() in allowed and "no such vector" not in line:
            continue
        found.append(line.strip())
    return found


class Printout:
    def __init__(self, text):
        self.text = text
        self.values = {}
        cell = None
        for line in text.splitlines():
            if line.strip() in CELLS:
                cell = line.strip()
            elif match := VALUE.match(line):
                self.values.setdefault(match[1].lower(), []).append((cell, match[2]))

    def figure(self, name, cells=CELLS):
        """One number for each cell, in the deck's order. A cell name echoed before it must agree."""
        printed = self.values.get(name, [])
        if len(printed) != len(cells):
            raise BenchError(f"{name} is printed {len(printed)} times, not once for each of {len(cells)} cells")
        figures = {}
        for cell, (echoed, value) in zip(cells, printed):
            if echoed not in (None, cell):
                raise BenchError(f"{name} of {cell} is printed under {echoed}")
            if not NUMBER.match(value):
                raise BenchError(f"{name} of {cell} is no number ({value!r})")
            figures[cell] = float(value)
        return figures


def run_bench(tmp_path, bench, standin, vdd=VDD, **params):
    title, _, body = (BENCHES / f"{bench}.sp").read_text().partition("\n")
    lines = [title, f".param vdd={vdd:g}"]
    lines += [f".param {name}={value:.6g}" for name, value in params.items()]
    lines += [".temp 25", f'.include "{CASES / standin}"', body]
    (tmp_path / "deck.sp").write_text("\n".join(lines))
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log = tmp_path / "deck.log"
    log.write_text(text)
    errors = failures(text, may_fail(bench))
    if errors:
        raise BenchError(f"ngspice reported {len(errors)} errors, the first: {errors[0]!r}; see {log}")
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped with exit code {done.returncode}, see {log}")
    return Printout(text)


# figures and failures

def test_missing_figure_fails():
    printout = Printout("ilka_dor8_ck_1\ndelay_ps = 1.0e+02\nilka_dor8_dk_1\ndelay_ps = 1.1e+02\n")
    with pytest.raises(BenchError, match="printed 2 times"):
        printout.figure("delay_ps")
    with pytest.raises(BenchError, match="printed 0 times"):
        printout.figure("precharge_ps")


@pytest.mark.parametrize("value", ["nan", "1.2e-1x0", "failed"])
def test_garbled_figure_fails(value):
    printout = Printout(f"leak_na = 1.0e+01\nleak_na = 2.0e+01\nleak_na = {value}\n")
    with pytest.raises(BenchError, match="no number"):
        printout.figure("leak_na")


def test_figure_under_another_cell_fails():
    printout = Printout("ilka_dor8_dk_1\nkeeper_margin_ps = 5\nilka_dor8_dk_1\nkeeper_margin_ps = 6\n")
    with pytest.raises(BenchError, match="printed under ilka_dor8_dk_1"):
        printout.figure("keeper_margin_ps", DUAL)


def test_listed_measures_may_miss_their_crossing_only():
    missed = ("Error: measure  keeper  when(WHEN) : out of interval\n"
              " meas tran keeper when v(xdk0.clkbd)=1.3 fall=1 from=5.3e-10 to=3.5e-09 failed!\n")
    unknown = ("Error: measure  crossing  when(WHEN) : no such vector as 'v(xdk0.dyn)'\n"
               " meas tran crossing when v(xdk0.dyn)=0.72 fall=1 from=5.3e-10 to=3.5e-09 failed!\n")
    allowed = may_fail("margin")
    assert allowed == {"keeper", "crossing"}
    assert failures(missed, allowed) == []
    assert len(failures(missed, may_fail("evaluate"))) == 2
    assert len(failures(unknown, allowed)) == 1
    assert len(failures("Error: RHS \"trip\" invalid\n meas dc trip when v(tdk)=vexprint1 failed!\n", allowed)) == 2


@pytest.mark.parametrize("bench", ["evaluate", "margin", "hold", "leakage", "noise"])
def test_cell_missing_from_the_netlist_fails(tmp_path, bench):
    with pytest.raises(BenchError, match="unknown subckt"):
        run_bench(tmp_path, bench, "standin_missing_cell.spice", tau0=1e-10, tau7=1e-10, keeper=1e-10, droop=VDD)


# evaluate.sp

@pytest.mark.parametrize("standin", ["standin_evaluate_slow_last.spice", "standin_evaluate_slow_first.spice"])
def test_evaluate_takes_the_slowest_path_in_either_order(tmp_path, standin):
    printout = run_bench(tmp_path, "evaluate", standin)
    assert printout.figure("delay_ps") == pytest.approx(dict(zip(CELLS, (170, 190, 160))), abs=1.5)
    assert printout.figure("precharge_ps") == pytest.approx(dict(zip(CELLS, (150, 160, 140))), abs=1.5)


def test_output_just_over_half_vdd_is_measured(tmp_path):
    printout = run_bench(tmp_path, "evaluate", "standin_evaluate_partial.spice", xtop=0.51)
    assert printout.figure("delay_ps") == pytest.approx(dict.fromkeys(CELLS, 100), abs=1.5)
    assert printout.figure("precharge_ps") == pytest.approx(dict.fromkeys(CELLS, 100), abs=1.5)


def test_output_just_under_half_vdd_prints_the_half_cycle(tmp_path):
    printout = run_bench(tmp_path, "evaluate", "standin_evaluate_partial.spice", xtop=0.49)
    assert printout.figure("delay_ps") == pytest.approx(dict.fromkeys(CELLS, EVALUATION * 1e12), abs=1.5)
    assert printout.figure("precharge_ps") == pytest.approx(dict.fromkeys(CELLS, EVALUATION * 1e12), abs=1.5)


def test_output_that_never_rises_prints_the_half_cycle(tmp_path):
    printout = run_bench(tmp_path, "evaluate", "standin_evaluate_stuck.spice")
    assert printout.figure("delay_ps") == pytest.approx(dict.fromkeys(CELLS, EVALUATION * 1e12), abs=1.5)


@pytest.mark.parametrize("first, last", [(10, 0.17), (0.10, 10)])
def test_dead_path_prints_the_half_cycle_in_either_place(tmp_path, first, last):
    printout = run_bench(tmp_path, "evaluate", "standin_evaluate_dead.spice", pfirst=first, plast=last)
    assert printout.figure("delay_ps") == pytest.approx(dict.fromkeys(CELLS, EVALUATION * 1e12), abs=1.5)
    assert printout.figure("precharge_ps") == pytest.approx(dict.fromkeys(CELLS, EVALUATION * 1e12), abs=1.5)


def test_live_paths_of_the_dead_path_case(tmp_path):
    printout = run_bench(tmp_path, "evaluate", "standin_evaluate_dead.spice", pfirst=0.10, plast=0.17)
    assert printout.figure("delay_ps") == pytest.approx(dict(zip(CELLS, (170, 180, 170))), abs=1.5)


@pytest.mark.parametrize("high, late, expected", [(0.35, 0.40, (400, 410, 420)), (0.40, 0.35, (400, 410, 420)),
                                                  (0.10, 0.12, (150, 160, 140))])
def test_precharge_takes_the_slowest_of_paths_and_every_input_states(tmp_path, high, late, expected):
    printout = run_bench(tmp_path, "evaluate", "standin_evaluate_states.spice", pall=high, plate=late)
    assert printout.figure("precharge_ps") == pytest.approx(dict(zip(CELLS, expected)), abs=1.5)
    assert printout.figure("delay_ps") == pytest.approx(dict(zip(CELLS, (170, 190, 160))), abs=1.5)


@pytest.mark.parametrize("high, late", [(10, 0.35), (0.35, 10)])
def test_every_input_state_whose_output_stays_high_prints_the_half_cycle(tmp_path, high, late):
    printout = run_bench(tmp_path, "evaluate", "standin_evaluate_states.spice", pall=high, plate=late)
    assert printout.figure("precharge_ps") == pytest.approx(dict.fromkeys(CELLS, EVALUATION * 1e12), abs=1.5)
    assert printout.figure("delay_ps") == pytest.approx(dict(zip(CELLS, (170, 190, 160))), abs=1.5)


# margin.sp

def crossing(tau, trip):
    """Time for dyn to fall from VPWR to the trip point, in ps."""
    return tau * math.log(1 / trip) * 1e12


def margin(tmp_path, standin="standin_margin.spice", tau0=100e-12, tau7=150e-12, keeper=400e-12, droop=VDD):
    printout = run_bench(tmp_path, "margin", standin, tau0=tau0, tau7=tau7, keeper=keeper, droop=droop)
    return printout.figure("keeper_margin_ps", DUAL)


@pytest.mark.parametrize("tau0, tau7", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_margin_takes_the_slowest_path_in_either_order(tmp_path, tau0, tau7):
    expected = {"ilka_dor8_dk_1": 400 - crossing(150e-12, 0.4), "ilka_dao21_dk_1": 400 - crossing(150e-12, 0.6)}
    assert margin(tmp_path, tau0=tau0, tau7=tau7) == pytest.approx(expected, abs=1.5)


@pytest.mark.parametrize("offset", [-5, 5])
def test_keeper_either_side_of_the_crossing(tmp_path, offset):
    keeper = (crossing(100e-12, 0.4) + offset) * 1e-12
    margins = margin(tmp_path, tau0=100e-12, tau7=100e-12, keeper=keeper)
    assert margins["ilka_dor8_dk_1"] == pytest.approx(offset, abs=1.5)
    assert margins["ilka_dao21_dk_1"] == pytest.approx(keeper * 1e12 - crossing(100e-12, 0.6), abs=1.5)


@pytest.mark.parametrize("droop, counted", [(0.55, True), (0.45, False)])
def test_keeper_counts_from_half_a_volt_below_vdd(tmp_path, droop, counted):
    margins = margin(tmp_path, droop=droop)
    keeper = 400 if counted else 0
    expected = {"ilka_dor8_dk_1": keeper - crossing(150e-12, 0.4), "ilka_dao21_dk_1": keeper - crossing(150e-12, 0.6)}
    assert margins == pytest.approx(expected, abs=1.5)


def test_keeper_that_never_falls_gives_the_crossing_time(tmp_path):
    expected = {"ilka_dor8_dk_1": -crossing(150e-12, 0.4), "ilka_dao21_dk_1": -crossing(150e-12, 0.6)}
    assert margin(tmp_path, "standin_margin_no_keeper.spice") == pytest.approx(expected, abs=1.5)


def test_path_without_keeper_after_one_with(tmp_path):
    expected = {"ilka_dor8_dk_1": -crossing(150e-12, 0.4), "ilka_dao21_dk_1": -crossing(150e-12, 0.6)}
    assert margin(tmp_path, "standin_margin_first_keeper.spice") == pytest.approx(expected, abs=1.5)


@pytest.mark.parametrize("offset, counted", [(-5e-12, True), (5e-12, False)])
def test_keeper_either_side_of_the_clock_fall(tmp_path, offset, counted):
    keeper = EVALUATION + offset
    margins = margin(tmp_path, keeper=keeper)
    assert margins["ilka_dor8_dk_1"] == pytest.approx((keeper * 1e12 if counted else 0) - crossing(150e-12, 0.4), abs=1.5)


@pytest.mark.parametrize("offset, counted", [(-5e-12, True), (5e-12, False)])
def test_crossing_either_side_of_the_clock_fall(tmp_path, offset, counted):
    tau = (EVALUATION + offset) / math.log(1 / 0.4)
    margins = margin(tmp_path, tau0=tau, tau7=tau)
    expected = 400 - crossing(tau, 0.4) if counted else -EVALUATION * 1e12
    assert margins["ilka_dor8_dk_1"] == pytest.approx(expected, abs=1.5)
    assert margins["ilka_dao21_dk_1"] == pytest.approx(400 - crossing(tau, 0.6), abs=1.5)


def test_dyn_that_never_crosses_gives_the_whole_evaluation(tmp_path):
    margins = margin(tmp_path, tau0=10e-9, tau7=10e-9)
    assert margins == pytest.approx(dict.fromkeys(DUAL, -EVALUATION * 1e12), abs=0.1)


def test_cell_without_dyn_fails(tmp_path):
    with pytest.raises(BenchError, match="trip|no such vector"):
        margin(tmp_path, "standin_margin_no_dyn.spice")


# hold.sp

# ten halvings of VDD
HOLD_STEP = 1 / 1024
LEVELS = {"ilka_dor8_ck_1": 0.3, "ilka_dor8_dk_1": 0.45, "ilka_dao21_dk_1": 0.6}


def hold_levels(tmp_path, xhigh, vdd=VDD, a1_level=0.9, a2_level=0.9):
    return run_bench(tmp_path, "hold", "standin_hold_level.spice", vdd=vdd, xhigh=xhigh,
                     ck_level=LEVELS["ilka_dor8_ck_1"], dk_level=LEVELS["ilka_dor8_dk_1"], ao_level=LEVELS["ilka_dao21_dk_1"],
                     a1_level=a1_level, a2_level=a2_level)


@pytest.mark.parametrize("vdd", [1.6, 1.95])
def test_hold_level_lies_within_one_step_below_the_threshold(tmp_path, vdd):
    printout = hold_levels(tmp_path, 0.5, vdd)
    for cell, level in printout.figure("level_vdd").items():
        assert LEVELS[cell] - HOLD_STEP <= level < LEVELS[cell], cell
    assert printout.figure("rest_vdd") == dict.fromkeys(CELLS, 0)


def test_output_just_over_a_tenth_of_vdd_counts(tmp_path):
    printout = hold_levels(tmp_path, 0.102)
    for cell, level in printout.figure("level_vdd").items():
        assert LEVELS[cell] - HOLD_STEP <= level < LEVELS[cell], cell
    assert "holds with every searched input at VDD" not in printout.text


def test_output_just_under_a_tenth_of_vdd_holds(tmp_path):
    printout = hold_levels(tmp_path, 0.098)
    assert printout.figure("level_vdd") == pytest.approx(dict.fromkeys(CELLS, 1 - HOLD_STEP), abs=1e-6)
    for short in ("ck", "dk", "ao", "a1", "a2"):
        assert f"{short} holds with every searched input at VDD" in printout.text


@pytest.mark.parametrize("a1_level, a2_level, least", [(0.41, 0.53, 0.41), (0.53, 0.41, 0.41)])
def test_weakest_false_state_sets_the_ao21_level(tmp_path, a1_level, a2_level, least):
    printout = hold_levels(tmp_path, 0.5, a1_level=a1_level, a2_level=a2_level)
    ao21 = ("ilka_dao21_dk_1",)
    states = {"level_none_vdd": LEVELS["ilka_dao21_dk_1"], "level_a1_vdd": a1_level, "level_a2_vdd": a2_level}
    for name, level in states.items():
        assert level - HOLD_STEP <= printout.figure(name, ao21)["ilka_dao21_dk_1"] < level, name
    assert least - HOLD_STEP <= printout.figure("level_vdd")["ilka_dao21_dk_1"] < least


@pytest.mark.parametrize("first, second", [(0.04, 0.07), (0.07, 0.04)])
def test_hold_at_rest_takes_the_highest_bump_in_evaluation(tmp_path, first, second):
    printout = run_bench(tmp_path, "hold", "standin_hold_rest.spice", first=first, second=second)
    expected = dict(zip(CELLS, (0.07, 0.08, 0.09)))
    assert printout.figure("rest_vdd") == pytest.approx(expected, abs=1e-4)


# leakage.sp

@pytest.mark.parametrize("current", [51e-9, 49e-9])
def test_leakage_either_side_of_the_limit(tmp_path, current):
    printout = run_bench(tmp_path, "leakage", "standin_leak_resistor.spice", rleak=VDD / current)
    for state in ("chil", "clil", "chih"):
        figures = printout.figure(f"{state}_na")
        assert figures == pytest.approx(dict.fromkeys(CELLS, current * 1e9), rel=1e-3)
        assert all((value > 50) == (current > 50e-9) for value in figures.values())


def test_leakage_states_of_clock_and_inputs(tmp_path):
    printout = run_bench(tmp_path, "leakage", "standin_leak_states.spice")
    assert printout.figure("clil_na") == pytest.approx(dict(zip(CELLS, (10, 11, 12))), rel=1e-3)
    assert printout.figure("chil_na") == pytest.approx(dict(zip(CELLS, (30, 31, 32))), rel=1e-3)
    assert printout.figure("chih_na") == pytest.approx(dict(zip(CELLS, (70, 71, 72))), rel=1e-3)


def test_leakage_averages_from_15_to_20_ns(tmp_path):
    printout = run_bench(tmp_path, "leakage", "standin_leak_step.spice")
    average = (30 * 2.5 + 45 * 0.1 + 60 * 2.4) / 5
    for state in ("chil", "clil", "chih"):
        assert printout.figure(f"{state}_na") == pytest.approx(dict.fromkeys(CELLS, average), rel=1e-3)


# noise.sp

# five halvings of a tenth of VDD
NOISE_STEP = 1 / 320


def unity_levels(early, late):
    """The unity amplitudes of the stand-in, the least over start times, for ck, dk and ao21."""
    least = min(early, late)
    return dict(zip(CELLS, (least, least - 0.1, least - 0.2)))


def assert_within_one_step_below(figures, levels):
    for cell, level in levels.items():
        assert level - NOISE_STEP <= figures[cell] < level, cell


@pytest.mark.parametrize("early, late", [(0.33, 0.47), (0.47, 0.33)])
def test_unity_gain_takes_the_worst_start_in_either_order(tmp_path, early, late):
    printout = run_bench(tmp_path, "noise", "standin_noise_gain.spice", early=early, late=late)
    assert_within_one_step_below(printout.figure("unity_gain_vdd"), unity_levels(early, late))
    assert "does not reach unity gain" not in printout.text


def test_unity_gain_just_under_vdd_is_found(tmp_path):
    printout = run_bench(tmp_path, "noise", "standin_noise_gain.spice", early=0.99, late=0.99)
    assert_within_one_step_below(printout.figure("unity_gain_vdd"), unity_levels(0.99, 0.99))
    assert "does not reach unity gain" not in printout.text


def test_unity_gain_just_over_vdd_gives_vdd(tmp_path):
    printout = run_bench(tmp_path, "noise", "standin_noise_gain.spice", early=1.01, late=1.01)
    figures = printout.figure("unity_gain_vdd")
    assert figures["ilka_dor8_ck_1"] == 1.0
    assert_within_one_step_below(figures, {cell: level for cell, level in unity_levels(1.01, 1.01).items() if cell != "ilka_dor8_ck_1"})
    assert "ilka_dor8_ck_1 does not reach unity gain below VDD" in printout.text
    assert "ilka_dor8_dk_1 does not reach" not in printout.text


def test_gain_of_a_half_never_reaches_unity(tmp_path):
    printout = run_bench(tmp_path, "noise", "standin_noise_weak.spice")
    assert printout.figure("unity_gain_vdd") == dict.fromkeys(CELLS, 1.0)
    for cell in CELLS:
        assert f"{cell} does not reach unity gain below VDD, so VDD is given" in printout.text
